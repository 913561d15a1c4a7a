.. ==========================================================================
.. kvco_max_2.rst    KVCO bound, second attempt
.. ==========================================================================

==========================
KVCO bound, second attempt
==========================

Two groups with their gates on the outputs, 21 and 25 units a side, the upper
group's wells about 0.8 V below the tuning node through a follower (W = 20, L
= 0.5, 20 uA). The tune bench on the schematic gave 188 MHz/V at ff_hot and
18.6 MHz of overlap at ss_cold. A search over group sizes and positions, built
from tuning curves of each group alone at tt, ss_cold and ff_hot, found no
arrangement under 165 MHz/V at ff_hot with 15 MHz of overlap at ss_cold
(Design notes, section 9.5).
