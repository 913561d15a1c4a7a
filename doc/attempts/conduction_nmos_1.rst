.. ==========================================================================
.. conduction_nmos_1.rst    Conduction of the NMOS pair, first attempt
.. ==========================================================================

==========================================
Conduction of the NMOS pair, first attempt
==========================================

The NMOS pair was widened from 64 um to 96 um and 128 um with coupling
capacitors of 17 um, 21 um and 24 um a side, with the tail code held at 6 at
tt (window 360 ns to 400 ns, conduction bench on the schematic). The angle
above 10 % of the peak drain current fell from 157.6 deg to 150.8 deg and
149.5 deg. The angle is set by the pair's I-V shape against about 0.24 V of
gate swing, which the 0.6 V differential amplitude fixes, so width alone
cannot take it far below 150 deg (Design notes, section 2.6).
