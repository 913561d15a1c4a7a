.. ==========================================================================
.. kvco_max_3.rst    KVCO bound, third attempt
.. ==========================================================================

=========================
KVCO bound, third attempt
=========================

The same two groups with the follower at W = 40, L = 0.5 and 20 uA, so that
the upper group's wells sit 0.64 V to 0.75 V below the tuning node. On the
extracted core the tune bench gave 115.4 MHz/V at tt and 146.7 MHz/V at
ff_cold, but 159.6 MHz/V at ff_hot (band code 0, 1.43 V), with 17.5 MHz of
overlap at ss_cold (make tune at commit ab8f223). The fine range that the
overlap needs is nearly the same at every corner, while the varactors' swing
at ff is 1.4 times that at ss, so the bound and the overlap cannot both be met
(Design notes, section 9.5).
