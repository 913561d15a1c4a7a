.. ==========================================================================
.. kvco_max_1.rst    KVCO bound, first attempt
.. ==========================================================================

=========================
KVCO bound, first attempt
=========================

Three varactor groups of 17 units a side (W = 5, L = 0.18): gates coupled
through 1.5 pF at VCM_REF less 0.45 V, gates on the outputs, and gates coupled
at VCM_REF plus 0.45 V, wells on the tuning node. The tune bench on the
schematic gave 203 MHz/V at ff_hot (band code 0) and only 4.3 MHz of overlap
at ss_cold, and the coupled gates lost their levels at every EN (Design notes,
sections 9.1 and 9.5).
