.. ==========================================================================
.. conduction_pmos_2.rst    Conduction of the PMOS pair, second attempt
.. ==========================================================================

===========================================
Conduction of the PMOS pair, second attempt
===========================================

768 um at L = 0.15, and 640 um at L = 0.25, each with 54 um coupling
capacitors, gave 177.5 deg and 169.7 deg at tt, with the common-mode crossover
down to 2.5 MHz and 2.8 MHz (Design notes, section 2.6).
