.. ==========================================================================
.. design_review.rst    Review findings and the runs that cover them
.. ==========================================================================

=============
Design review
=============

1. Findings
===========

The plan was reviewed before design by reading and hand calculation, and
rows S1 to S3 come from a second reading of the plan. The table below keeps
each finding with its severity, the fix taken, and the run that covers it
with its result. Corner figures come from ``signoff run
signoff/ikatank.toml`` of the commit named in the README, with the core
simulated from its extracted layout. Figures of review runs name their make
target, and the commit of the run where it differs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - A code step (31 to 16) moves the NMOS current at once and the PMOS only through the slow common-mode loop, so the MSB is judged on a moving common mode and a clipped amplitude.
     - serious
     - A 1/100 replica of the tail DAC in cm_loop sets VBP for each code, and the OTA only trims. RST is released one cycle after each step. The detector's high-pass (148 fF, 7 kOhm) is near 1 ns.
     - codestep (make blocks, commit b44e53c): for the steps 31 to 16, 16 to 24, 16 to 8 and 13 to 14, the common mode lies within 1.2 mV of settled at RST release and at STROBE at ss_cold and ff_hot, and HOLD within 2.2 mV at ss_cold and 6.6 mV at ff_hot.
   * - R2
     - With EN low the outputs park at VDD, so at EN the PMOS starts in triode and the common mode falls only as fast as the OTA allows.
     - serious
     - Replaced by T2: the outputs rest at VDD with no current, VBP is held at its full-code level, and the OTA brings the common mode down within about 50 ns.
     - startup: t90 9.0 ns at tt and at most 24.1 ns (ss_cold), envelope at most 2.69 % (ss_cold).
   * - R3
     - At code 0 the pairs' negative conductance barely covers the tank loss, so the core stops at ss.
     - serious
     - Base current 0.9 mA (0.65 mA in the plan did not oscillate, see the design notes), pairs of 128 um and 192 um.
     - code0: 0.426 V at tt, at least 0.346 V (ss_hot). The AC check of the core's conductance is not built.
   * - R4
     - Comparator kickback lifts a bare replica node far more than the held HOLD node, so the trip moves with the corner.
     - serious
     - The replica output carries a MIM equal to the hold capacitor and the same sink.
     - threshold: trip 0.571 V at ss_cold and 0.595 V at ff_hot (make blocks, commit b44e53c, VPK_REF 1.151 V); at VPK_REF 1.142 V the mean of 100 samples is 0.557 V at tt and 0.547 V at ss_cold (make mc, commit 37441af).
   * - R5
     - An EN low pulse shorter than a clock period is missed, and the search goes on from a restarted core.
     - serious
     - EN low resets the logic at once; the release passes two flip-flops.
     - logic bench: 240 EN low pulses of 1, 5 and 25 ns at several CLK phases in every state, 0 failures; reset test 0 unknown outputs. enpulse (make review, commit 37441af, tt): a 22 ns pulse 14.6 ns after the first trial code restarts the search, which ends at code 5 with 0.598 V, as the undisturbed run, 432.1 ns after the second rising edge.
   * - R6
     - A large tail capacitor makes the envelope squeg at the calibrated code, where start-up and code 0 would not show it.
     - serious
     - Tail capacitor 3.6 pF (see case S1).
     - held (make blocks, commit b44e53c): envelope 2.6 % and 2.1 % at ss_cold and 0.16 % and 0.14 % at ff_hot with the code held at 16 and 13, monotonic. calibrate envelope after DONE: at most 0.30 % (ff_hot).
   * - R7
     - The band rows had almost no margin, and the benches left out the buffer and detector loads.
     - serious
     - Range widened; every tank bench carries the buffer with 50 fF a side and the detector; the band is closed on the extracted core.
     - band: band code 0 at 2.601 GHz at tt and at least 2.497 GHz (ss_hot), band code 7 at most 2.346 GHz (ff_hot), largest step 62.6 MHz (ff_hot).
   * - R8
     - The search returns the lowest code at or above the trip, so quantisation is one-sided and the step per LSB can reach 44 mV.
     - serious
     - LSB 50 uA; VPK_REF set so that the calibrated amplitude at tt centres on 0.600 V (1.142 V).
     - calibrate: 0.598 V at tt (code 5), 0.579 V to 0.621 V over the corners. make mc (commit 37441af): trip sigma 15.2 mV (tt) and 14.6 mV (ss_cold) over 100 samples, implied amplitude 0.513 V to 0.624 V at three sigma with 30 mV to 33 mV per LSB. Run again at commit 4a17aed: the same trip means and sigmas, and 0.513 V to 0.623 V.
   * - R9
     - Ten mismatch samples give a noisy sigma, so the three-sigma row fails by chance.
     - moderate
     - Mismatch budget 14 mV sigma; comparator inputs 16 um by 1 um.
     - calibrate with 10 samples at every corner: mean less and plus three sigma 0.502 V (ff_cold) to 0.703 V (ss_hot) over the corners (CI run of commit 4a17aed, after the wire estimates of the tail DAC and the common-mode loop). make mc (commit 37441af): trip sigma 15.2 mV (tt) and 14.6 mV (ss_cold) over 100 samples, implied amplitude 0.513 V to 0.624 V at three sigma with 30 mV to 33 mV per LSB. Run again at commit 4a17aed: the same trip means and sigmas, and 0.513 V to 0.623 V.
   * - R10
     - The PMOS-input StrongARM has almost no overdrive at ss_cold and decides slowly.
     - moderate
     - Detector and replica gates biased 0.2 V below their references, so HOLD sits near 0.17 V.
     - compdelay at ss_cold on the first-cut comparator: 1.33 ns at 5 mV and 1.62 ns at 1 mV, right sign each time; not run again, since the comparator's signal path has not changed.
   * - R11
     - EN just before a CLK edge puts the first trial at 94 ns, before start-up has to be done.
     - moderate
     - Start-up within 70 ns at every corner; the first trial stays on the fourth rising edge.
     - startup: t90 9.0 ns at tt and at most 24.1 ns (ss_cold) from the 50 uV kick. enphase (make review, commit 37441af, tt): EN 0.4 ns before and 0.6 ns after a CLK edge both end at code 5, DONE 407.1 ns and 437.3 ns after EN.
   * - S1
     - At ss the planned 4.5 pF tail capacitor reaches the squegging bound, and no row gates the envelope at the calibrated code.
     - serious
     - Tail capacitor cut to 3.6 pF. A row of the project's own configuration gates the envelope after DONE at 5 % at each corner's calibrated code.
     - calibrate: envelope after DONE at most 0.30 % (ff_hot). Held codes 16 and 13 as in R6.
   * - S2
     - A band change after DONE keeps the old tail code, and the amplitude leaves its window.
     - serious
     - B[2:0] may change only while EN is low, so that every band change is calibrated (port table).
     - bandchange and bandmisuse (make review, commit 37441af, tt): with an EN pulse between them, band 0 calibrates to code 1 (0.616 V) and band 7 to code 10 (0.584 V); without it the code stays at 1 and the amplitude falls to 0.322 V at band 7, which is what the port table's rule prevents.
   * - S3
     - No bench looks at LOP and LON, so a dead buffer passes.
     - serious
     - calibrate measures the LO swing and frequency into 50 fF a side, and a row of the project's own configuration asks for at least 0.42 V at every corner.
     - calibrate: LO swing 0.728 V at tt and at least 0.701 V (ss_hot), at the tank frequency.

2. Second review
================

The landed circuit was run again in cases that were not part of the
project, and the plan for the class-C core, the standby state and the
layout was read once more. The table below keeps each finding of that
round with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - T1
     - At held code 6 the NMOS pair conducted for 158 deg of each period and the PMOS pair for 176 deg, against 168.5 deg for a half sine: class B, not class C.
     - serious
     - The conduction bench prints each pair's angle and I1/I0 from the extracted devices. A sweep of widths and coupling (design notes, section 2.6) set the NMOS pair at 128 um with a coupling ratio near 0.8. The PMOS pair stays at 192 um, because its angle hardly narrows with width, and the coupling that narrows it slowed the common-mode loop (section 2.7). Rows of the project's own gate both angles at 150 deg.
     - conduction at code 5: NMOS 149.0 deg at tt, 133.0 deg (ff_cold) to 166.6 deg (ff_hot), unmet at ss_hot and ff_hot; PMOS 176.9 deg at tt, 163.5 deg to 209.4 deg, unmet at every corner (listed, with three recorded attempts). I1/I0 is 1.67 (NMOS) and 1.52 (PMOS) at tt.
   * - T2
     - With EN low the IP drew 1009 uA (tt).
     - serious
     - Every bias branch, the DAC, the OTA, the detector, the replica and the buffer are gated by EN. The outputs rest at VDD, a 0.5 uA keeper holds VBP at its full-code level, and VCAS and VBN rest on the reference pins. The common-mode OTA runs at 128 uA, so the outputs fall to VCM_REF within about 50 ns of EN (design notes, sections 2.11 and 4).
     - standby: 0.53 uA at tt and at most 0.75 uA (ff_hot), IREF excluded; the reference pins carry under 5 nA. startup from that state: t90 9.0 ns at tt and at most 24.1 ns (ss_cold), envelope at most 2.69 % (ss_cold).
   * - T3
     - The calibrated amplitude rose by 4.8 % over 1.4 us at ss_cold after calibrate had read it.
     - moderate
     - The DAC's cascode gates are fed through transmission gates, and VCAS is 40 mV higher, so the mirrors leave triode (design notes, section 2.10).
     - make settle (commit 37441af): the amplitude at 1.95 us to 2.00 us lies 0.05 % (ss_cold) and 0.48 % (ff_hot) below calibrate's reading, against 6.1 % above it at ss_cold before the fix.
   * - T4
     - The MIM model has no bottom plate or fringe, so the drawn core would run below band_high at ss.
     - serious
     - Layout estimates in the schematic first, then the band closed on the extracted core, which adds about 0.088 fF/um2 of fringe to every MIM and about 115 fF of wiring to each output (design notes, section 2.9).
     - band on the extracted core: band code 0 at 2.601 GHz at tt and at least 2.497 GHz (ss_hot), band code 7 at most 2.346 GHz (ff_hot), largest step 62.6 MHz (ff_hot). core_band_high: 2.496 GHz at ss_hot, DRC clean, LVS 31 devices and 10 ports, 1194 fF of extracted wiring and fringe (signoff/osc_core.toml).
   * - T5
     - With the OTA's inputs swapped, cmloop read about 258 deg of margin and passed.
     - moderate
     - The bench prints the sign of the loop's return ratio at 10 kHz, and a loop that starts at 180 deg gets a negative margin. A row of the project's own asks a positive sign, and the planted fault cm_ota_inputs_swapped must fail it.
     - cmloop: sign 1 and margin 50.3 deg (ss_cold) to 56.0 deg at every corner. The fault is caught (faults check of the sign-off run).
   * - T6
     - Start-up rode on 20 mV across the coil at t = 0.
     - minor
     - Every oscillator bench starts from rest and pushes 60 aC across the tank 3 ns after EN, about 50 uV.
     - startup: t90 9.0 ns at tt and at most 24.1 ns (ss_cold) from the 50 uV kick.
   * - T7
     - Pushing was measured at code 16, not at the calibrated code.
     - moderate
     - pushing runs codes 0, 5 (the calibrated code of tt) and 31, and the row takes the worst.
     - pushing at tt: 12.1 MHz/V at code 0, 11.7 MHz/V at code 5 and 17.6 MHz/V at code 31.
   * - T8
     - CI took 45 min of wall time and 290 min of CPU, 220 of them in 55 whole-circuit runs.
     - serious
     - calibrate starts EN at 5 ns, stops 100 ns after DONE and caps the step at 20 ps (27 s alone at tt on the first-cut schematic core, from 134 s), and frequency is read from the band bench. The held codes, code steps, review cases and the 2 us record are make targets.
     - .ci/run on a clean clone: 19 min 6 s of wall time and 129 min 17 s of user CPU (8 cores); a calibrate run takes 61 s of one core alone at tt on the extracted core.

3. Crossings
============

Each block's shortest bench and the whole circuit's calibration were run
once, outside CI, at the crossings that the ranges allow, with ``make
crossings`` (review/crossings.toml) at commit b44e53c, where VPK_REF was
still 1.151 V. The table below gives the figures. Every figure lies within
its row, and no block stopped working. The calibrated amplitude is without
mismatch, and the common-mode margin at 1.98 V and -20 C is the thinnest
point.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss, 1.98 V, -20 C
     - ff, 1.62 V, 85 C
     - ss, R and C low, 1.62 V, 85 C
     - ff, R and C high, 1.98 V, -20 C
     - Limit
   * - standby, i_standby_ua
     - 0.45
     - 0.71
     - 0.47
     - 0.62
     - at most 5 uA
   * - buffer, lo_swing_v (0.6 V drive)
     - 0.710
     - 0.653
     - 0.629
     - 0.734
     - at least 0.42 V
   * - cmloop, pm_deg
     - 48.4
     - 57.0
     - 55.8
     - 49.5
     - at least 45 deg
   * - cmloop, loop_dc_sign
     - 1
     - 1
     - 1
     - 1
     - at least 1
   * - threshold, trip_v
     - 0.568
     - 0.597
     - 0.601
     - 0.566
     - no row
   * - startup, t90_ns
     - 8.9
     - 9.3
     - 12.2
     - 7.9
     - at most 100 ns
   * - startup, envelope_dev_pct
     - 2.77
     - 0.22
     - 0.56
     - 2.24
     - at most 5 %
   * - code0, amp_diff_v
     - 0.455
     - 0.323
     - 0.380
     - 0.434
     - at least 0.1 V
   * - calibrate, code
     - 5
     - 9
     - 9
     - 5
     - no row
   * - calibrate, amp_diff_v
     - 0.614
     - 0.646
     - 0.679
     - 0.599
     - 0.48 V to 0.72 V
   * - calibrate, t_done_ns
     - 417.9
     - 417.9
     - 418.0
     - 417.9
     - at most 500 ns
   * - calibrate, lo_swing_v
     - 0.763
     - 0.688
     - 0.677
     - 0.793
     - at least 0.42 V
   * - calibrate, envelope_dev_pct
     - 0.10
     - 0.15
     - 0.13
     - 0.13
     - at most 5 %
