.. ==========================================================================
.. conduction_pmos_1.rst    Conduction of the PMOS pair, first attempt
.. ==========================================================================

==========================================
Conduction of the PMOS pair, first attempt
==========================================

The PMOS pair was widened from 192 um to 288 um and 384 um with coupling
capacitors of 27 um, 33 um and 38 um a side at tt, code 6: the angle fell from
175.5 deg to 168.0 deg and 166.5 deg. At about 5 uA per um of peak current the
short PMOS is in strong inversion, where its current rises nearly linearly
with the overdrive, and its drain-induced barrier lowering widens the pulse
(Design notes, section 2.6).
