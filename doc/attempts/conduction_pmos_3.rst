.. ==========================================================================
.. conduction_pmos_3.rst    Conduction of the PMOS pair, third attempt
.. ==========================================================================

==========================================
Conduction of the PMOS pair, third attempt
==========================================

384 um with 50 um coupling capacitors, a coupling ratio of 0.87, gave 162.5
deg at tt, but the common-mode crossover fell to 3 MHz, the output common mode
took 480 ns to settle after EN and the envelope deviated by 21.8 % after DONE
(Design notes, sections 2.6 and 2.7). The drawn pair (192 um, 27 um) conducts
for 177 deg at tt and 163.5 deg to 209.4 deg over the corners.
