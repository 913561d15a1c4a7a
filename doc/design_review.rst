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

4. Fine tuning
==============

The plan of the fine-tuning mode was read by a third reviewer. The table
below keeps its findings V1 to V4 and later ones, V5 and V6, the fix taken and
the run that covers each. Figures of sign-off rows come from the CI run named in
the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - V1
     - One varactor pair on the outputs cannot meet both the overlap at ss and a KVCO of at most 150 MHz/V at ff.
     - serious
     - Two groups a side, gates on the outputs, wells on the tuning node and one follower VGS below it, so that their C-V steps fall in turn across the range; a first cut with gates coupled through MIM lost its levels at every EN (Design notes 9.1).
     - tune bench and ``make tune``: overlap 17.5 MHz at ss_cold and 37.4 MHz at tt; KVCO 115.4 MHz/V at tt and 146.7 MHz/V at ff_cold, but 159.6 MHz/V at ff_hot. kvco_max is unmet there after three arrangements (Design notes 9.5).
   * - V2
     - The varactors convert the noise of VTUNE's resistor and of the output common mode with the full KVCO.
     - serious
     - The model adds an FM term for every node on the varactors' terminals from .noise at the corner, and the phase_noise row holds with them. The tuning node's hand-over switch, a low-threshold transmission gate most resistive near mid-range at ss_cold, is part of the tuning node's term.
     - model bench at five corners; ``make tones`` at ff_hot (commit 878fa8a): the sidebands of 10 mV tones at 1 MHz on VTUNE and on VCM_REF agree with the model within 0.15 dB and 0.76 dB. The output common mode's term first took the total to -109.9 dBc/Hz at ff_hot; the sense resistors and the OTA pair were changed for it (Design notes 9.7).
   * - V3
     - With the code frozen, the amplitude follows the tank resistance over the tuning range, and calibrating at whatever the loop filter holds widens the spread further.
     - serious
     - The tuning node is held on VCM_REF until DONE and then handed to VTUNE; the amplitude after steps of VTUNE to 0.2 V and 1.6 V is judged on the ten mismatch samples.
     - ``make railtune``: start-up, DONE and the code are the same with the pin at 0 V, 0.95 V and VDD. calibrate: amplitude_tuned_low and amplitude_tuned_high, figures in the README; they miss the window by a few millivolts at some corners with the present mismatch spread (Design notes 9.6).
   * - V4
     - A tune transient for each band code at each corner costs about 50 CPU-minutes of CI.
     - moderate
     - One tune transient a corner with eight ramped segments at a 10 ps step (126 s of CPU a corner), and the calibrate record extended by 75 ns for the two tuning steps.
     - .ci/run on a clean clone, wall and CPU time in the README.
   * - V5
     - VBN's reference noise, 230 nV/rtHz at 1 MHz, was left out of the model: -106.0 dBc/Hz at ss_hot.
     - serious
     - 47 kHz low-pass on VBN, bypassed until DONE; the model adds VBN's term.
     - Model bench, five corners; Design notes 7.3.
   * - V6
     - The pin table gave a switch figure that fails at ss_cold, and omitted the reference pins' load, the wait before EN, EN at power-up and the benches' IREF.
     - moderate
     - Pin table and conditions corrected.
     - No run; netlist values, standby bench.

The tuning curves and the hand-over of the tuning node were run outside CI
with the commands of ``make tune``, ``make railtune`` and ``make railband``
at commit ab8f223 with the review decks of this section, the core simulated
from its extracted layout, the other blocks from their schematics, and no
mismatch.

``make tune`` runs the tune bench at the five corners. The whole analog
part is held at tail code 6, and in one transient each band code in turn
sees a VTUNE ramp that takes the tuning node over 0.2 V to 1.6 V. The
frequency of every cycle is fitted against the node's voltage, and the
curves go to build/tune/curves.csv for the datasheet. The 10 ps step of the
bench lowers every frequency by about 0.16 %. The table below gives, at each
corner, the least overlap of adjacent band codes, the margin by which the
union of the eight ranges covers 2.390 GHz to 2.490 GHz, and the largest
KVCO with its band code and tuning voltage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least overlap
     - Coverage margin
     - Union of the ranges
     - Largest KVCO
   * - tt
     - 37.4 MHz (codes 6 and 7)
     - 203.2 MHz
     - 2.187 GHz to 2.710 GHz
     - 115.4 MHz/V (code 0, 1.34 V)
   * - ss_cold
     - 17.5 MHz (codes 5 and 6)
     - 151.0 MHz
     - 2.119 GHz to 2.641 GHz
     - 90.4 MHz/V (code 0, 0.39 V)
   * - ss_hot
     - 20.0 MHz (codes 5 and 6)
     - 146.3 MHz
     - 2.118 GHz to 2.636 GHz
     - 89.4 MHz/V (code 0, 0.51 V)
   * - ff_cold
     - 50.0 MHz (codes 6 and 7)
     - 129.5 MHz
     - 2.260 GHz to 2.778 GHz
     - 146.7 MHz/V (code 0, 1.60 V)
   * - ff_hot
     - 56.9 MHz (codes 6 and 7)
     - 135.8 MHz
     - 2.254 GHz to 2.776 GHz
     - 159.6 MHz/V (code 0, 1.43 V)
   * - Limit
     - at least 15 MHz
     - at least 0 MHz
     -
     - at most 150 MHz/V

The overlap is least at ss_cold and the coverage margin at ff_cold, and
both rows hold at every corner. KVCO is largest at ff_hot, where band
code 0 reaches 159.6 MHz/V at 1.43 V, so kvco_max is missed there and the
target fails. At ff_cold code 0 reaches 146.7 MHz/V at the top of the
range.

``make railtune`` holds the VTUNE pin at 0 V, at 0.95 V and at VDD from
t = 0 and runs the whole circuit with its logic from EN at band code 3, at
ss_cold and ff_hot, over 620 ns at calibrate's 20 ps step, which reads the
frequency about 0.6 % low. Until DONE the tuning node stays on VCM_REF, so
start-up and the search must not depend on the pin. After DONE the node
follows the pin to a rail, outside its range of 0.2 V to 1.6 V. The table
below gives t90 against the full-code amplitude of the 30 ns before the
first trial, that amplitude, the time from EN to DONE, the final code and
the node during the search, and then the amplitude, frequency, envelope
deviation and node from 60 ns after DONE to the end of the record.

.. list-table::
   :header-rows: 1

   * - Corner, VTUNE
     - t90
     - Code 31
     - DONE
     - Code
     - Node in search
     - Amplitude after DONE
     - Frequency
     - Envelope
     - Node after DONE
   * - ss_cold, 0 V
     - 25.7 ns
     - 1.104 V
     - 418.0 ns
     - 5
     - 0.940 V
     - 0.538 V
     - 2.313 GHz
     - 0.17 %
     - 0.000 V
   * - ss_cold, 0.95 V
     - 25.8 ns
     - 1.104 V
     - 418.0 ns
     - 5
     - 0.940 V
     - 0.567 V
     - 2.357 GHz
     - 0.17 %
     - 0.950 V
   * - ss_cold, 1.62 V
     - 25.6 ns
     - 1.103 V
     - 418.0 ns
     - 5
     - 0.940 V
     - 0.603 V
     - 2.401 GHz
     - 0.21 %
     - 1.620 V
   * - ff_hot, 0 V
     - 7.3 ns
     - 1.062 V
     - 417.9 ns
     - 9
     - 0.941 V
     - 0.576 V
     - 2.432 GHz
     - 0.21 %
     - 0.000 V
   * - ff_hot, 0.95 V
     - 7.3 ns
     - 1.062 V
     - 417.9 ns
     - 9
     - 0.941 V
     - 0.609 V
     - 2.488 GHz
     - 0.15 %
     - 0.950 V
   * - ff_hot, 1.98 V
     - 7.3 ns
     - 1.063 V
     - 417.9 ns
     - 9
     - 0.942 V
     - 0.715 V
     - 2.586 GHz
     - 0.24 %
     - 1.967 V

The pin moves neither start-up nor the search at either corner. t90, the
full-code amplitude, DONE and the code are those of the 0.95 V run. At the
rails the amplitude after DONE moves by -5.1 % and +6.3 % at ss_cold and
by -5.4 % and +17.4 % at ff_hot, where 0.715 V at 1.98 V lies near the top
of the amplitude window. The rows amplitude_tuned_low and
amplitude_tuned_high judge the ends of the range, 0.2 V and 1.6 V.

``make railband`` repeats the band change of the bandchange bench (band
code 0, EN low from 505 ns to 605 ns, then band code 7) with the pin at the
same three levels and corners. The table below gives the code and the
amplitude of both calibrations, read with the node at the pin after each
DONE, and the node when EN rises again.

.. list-table::
   :header-rows: 1

   * - Corner, VTUNE
     - Band code 0
     - Node at the second EN
     - Band code 7
   * - ss_cold, 0 V
     - code 1, 0.551 V
     - 0.951 V
     - code 11, 0.552 V
   * - ss_cold, 0.95 V
     - code 1, 0.593 V
     - 0.951 V
     - code 11, 0.574 V
   * - ss_cold, 1.62 V
     - code 1, 0.645 V
     - 0.951 V
     - code 11, 0.601 V
   * - ff_hot, 0 V
     - code 5, 0.575 V
     - 0.952 V
     - code 17, 0.644 V
   * - ff_hot, 0.95 V
     - code 5, 0.616 V
     - 0.952 V
     - code 17, 0.673 V
   * - ff_hot, 1.98 V
     - code 5, 0.749 V
     - 0.953 V
     - code 14, 0.682 V

The node is back on VCM_REF whenever EN rises again, and band code 0
calibrates to the same code at every level. At ff_hot with the pin at
1.98 V, band code 7 ends at code 14 instead of 17, three codes away, so the
target fails and the case stays open. The same case with more nodes saved
shows the cause. While DONE is low, 1.40 uA flows from the pin through the
open hand-over switch, whose low-threshold devices have 1.03 V across them
at 85 C, and on through the hold switch into VCM_REF. The bench's 1 kOhm
source of VCM_REF rises by 1.4 mV, and HOLD by 1.2 mV with it. At code 16,
the MSB trial, HOLD lay within 0.1 mV of the replica around the decision in
the 0.95 V run, so the shift turns that decision, and the search ends three codes away from
the undisturbed run. At 0 V the current flows the other way and turns no
decision in these runs. The switches were then given long channels, which
pass 34 nA in the same case (Design notes 9.2), and the ff_hot case with the
pin at 1.98 V was run again at commit 7e19299 (``signoff sim
signoff/ikatank.toml railband --corner ff_hot --at vtune=1.98``). Band
code 0 ends at code 5 and band code 7 at code 17, as with the pin at
0.95 V. The other five cases were not run again.

The three targets took, with two runs at a time beside other work on the
machine, 6 min 12 s of wall time and 633 s of CPU (``make tune``), 5 min
43 s and 517 s (``make railtune``) and 9 min 38 s and 888 s (``make
railband``).

The model estimates how the noise on the varactors' terminals modulates
the frequency. Each terminal node (the tuning node, the upper group's wells
on VTUNED and the output common mode) has a sensitivity in Hz/V, and one
.noise run at 1 MHz gives the frequency noise that every device puts on the
sum of the node voltages, each weighted by its sensitivity. The tuning
nodes' sensitivities come from AC runs of the tank with both pairs off, at
stepped tuning voltages and common modes, averaged over the swing. The
output common mode takes its sensitivity from a 20 mV step of VCM_REF in
the held transient, because the common-mode loop moves the pairs' bias with
it, which the tank with its pairs off leaves out.

``make tones`` checks these conversions against the transistors at ff_hot.
It runs the model bench, then holds the model's calibrated tail code in the
whole analog part at band code 3, with DONE raised at 15 ns, and adds a
10 mV tone at 1 MHz to the VTUNE source in one transient and to the VCM_REF
source in another (2.2 us at a 5 ps step). The frequency of every cycle
from 195 ns to 2195 ns is fitted by a drifting carrier and a 1 MHz sine,
and the deviation is given as the sideband level 20 log10(beta/2), with
beta the deviation over 1 MHz. The model converts the same tone through the
AC gain of the weighted sum. The two must agree within 1 dB. The table
below gives the run, with the core simulated from its extracted layout.

.. list-table::
   :header-rows: 1

   * - Command
     - Commit
     - Tone on
     - Model
     - Transistors
     - Difference
   * - ``python3 -m ikatank.tones`` (``make tones``)
     - 878fa8a
     - VTUNE
     - -4.92 dBc
     - -5.07 dBc
     - -0.15 dB
   * - same run
     - 878fa8a
     - VCM_REF
     - -5.26 dBc
     - -6.02 dBc
     - -0.76 dB

At tail code 10 the transistors deviated by 1.116 MHz and 1.000 MHz about a
2.507 GHz carrier. The run took 20 min 42 s of wall time and 2196 s of CPU,
of which each transient took about 1000 s. The tank alone gives the output
common mode -117 MHz/V against -110 MHz/V from the held step, and with it
the VCM_REF sideband would read 1.4 dB high, outside the bound. The run
predates the common-mode loop's change of Design notes 9.7 (commit 713362f),
and ``make tones`` was not run again after it.

5. Tuning mode after its first build
====================================

The first build of the tuning mode was measured on its extracted core, and
its revised plan was then reviewed by hand calculation. Findings R1 to R5
below come from the measurements and W1 to W5 from the calculation.
The table gives each finding, the fix and the run that covers it. Figures
of sign-off rows come from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - The phase-noise estimate was taken at VTUNE 0.95 V only, in the valley between the KVCO humps at ff_hot; at 1.45 V the same model gave -109.1 dBc/Hz at ff_hot.
     - serious
     - The model sweeps every band code and tuning point from 0.2 V to 1.6 V (0.01 V steps) whose carrier lies between 2.390 GHz and 2.490 GHz, with the frozen-code amplitude, the tank loss and every node's sensitivity at each point, and the phase_noise row judges the worst point.
     - Model bench in the CI run of 4fdbba8: worst points -113.6 dBc/Hz at tt (band code 3, 0.68 V), -114.0 at ss_cold, -112.7 at ss_hot, -113.6 at ff_cold and -112.1 at ff_hot (band code 4, 0.80 V), so phase_noise and the design target of -111.5 dBc/Hz are met at every corner. ``make pn`` prints L(1 MHz) against VTUNE; the datasheet plots it at tt and ff_hot.
   * - R2
     - The held transient left VTUNE at 0.95 V whatever tuning point was modelled, so the common mode's slope was always the one at 0.95 V (1.06 dB low against a tone at 1.45 V).
     - moderate
     - The held run takes VTUNE from the point that it models. The common mode's slope at each point is the sum of the groups' gate-to-well slopes, scaled by the ratio of the held run's VCM_REF step to that sum at the tuning point (0.91 at ff_hot).
     - ``make tones`` at commit 40157e0, at the model's worst point of ff_hot (VTUNE 0.80 V, band code 4, tail code 8): the sidebands of 10 mV at 1 MHz agree with the model within 0.26 dB (VTUNE) and 0.25 dB (VCM_REF).
   * - R3
     - kvco_max was marked out of reach on an estimate of 140 MHz/V for a flat curve at ff_hot, which the build's own records disproved.
     - serious
     - The mark is withdrawn (Design notes 9.5), the bank re-spanned and the groups placed by ``make groups`` (Design notes 9.11 and 9.12).
     - ``make tune`` at five corners: KVCO at most 123.4 MHz/V (ff_hot, band code 0, 1.45 V), 92.1 MHz/V at tt; overlap at least 18.6 MHz (ss_cold). kvco_max is met.
   * - R4
     - At ss, 1.98 V, -20 C the tune and model benches logged "out of range for cosh" in the first operating point.
     - serious
     - The tuning block sets TUNE, TUNEM and TUNED for the operating point (Design notes 9.10), and the common-mode benches step gmin more finely (9.16).
     - ``python3 -m ikatank.crossings`` (the command of ``make crossings``) at ss_1v98_cold and ff_1v62_hot, commit f1d48e8, the model bench run again at 5a1f8ae after its fix: every bench ran with no ngspice error and a value for each row, and only the conduction rows, out of reach, are missed (table below).
   * - R5
     - .ci/run took 37 min 42 s and 243 CPU-minutes.
     - serious
     - The band bench steps the band code in one record, code 0 and pushing run at a 10 ps step cap, the tune and conduction rows run at the corners that their five-corner review runs showed worst, and the drawn core's configuration runs beside the whole circuit's. Each change was compared with the old bench first (README, section 2).
     - Two runs of .ci/run on a clean clone: 6e9d8a8 took 38 min 21 s and 258 CPU-minutes, 4fdbba8 took 41 min 47 s and 248 CPU-minutes with a mismatch run beside it (README, section 2). Both are over the bounds, which stay open; 148 of the 258 CPU-minutes are the calibrate bench's 55 runs.
   * - W1
     - A common-mode loop slowed after DONE would let a TUNE move sit on the output common mode for microseconds, and the tune ramp and the amplitude windows would read it.
     - serious
     - The loop is not slowed. The OTA was quietened at full speed (Design notes 9.15), so the benches read a common mode that settles within nanoseconds, as before.
     - cmloop at five corners: margin 47.6 deg (ss_cold) to 52.7 deg, crossover about 24 MHz to 35 MHz.
   * - W2
     - C-V steps slide with the corner by as much as a 0.35 V spacing, and with 62 MHz band steps no arrangement reached the 133 MHz/V target.
     - serious
     - The bank steps are about 40 MHz to 47 MHz, and ``make groups`` chose three groups (17, 8 and 13 units a side) from per-group curves at ss_cold and ff_hot.
     - ``make groups`` (table in Design notes 9.12); band bench: band_high 26.4 MHz beyond its limit at ss_cold and band_low 25.6 MHz at ff_hot; ``make tune`` as in R3.
   * - W3
     - A low-pass on a well node does nothing at 1 MHz, and one low enough to matter lies inside a loop's bandwidth.
     - serious
     - No filter on the wells. The followers have 40 um2 of gate, their sinks about 90 uA, and each sink's gate takes NBIAS through 1.9 MOhm and 3.6 pF (Design notes 9.14).
     - Model bench at ff_hot in the CI run of 4fdbba8: 13.5 nV/rtHz on the upper wells and 15.6 on the middle wells at 1 MHz; at the worst point their terms are -152.5 and -156.0 dBc/Hz, because that point lies on the lower group's step. The follower bench gives 10 and 8 nV/rtHz for the followers alone at 1.45 V.
   * - W4
     - At about 6.5 busy cores, 30 minutes allow about 193 CPU-minutes, before the sweep over tuning points adds any work.
     - serious
     - As R5. The sweep over tuning points and the common mode's slope are computed by the model from the tank's AC runs and the one held run, with no extra transient.
     - as R5.
   * - W5
     - The first budget took VTUNE's noise at 27 C, the common mode's slope equal to KVCO and Leeson's term at the calibrated amplitude, about 1 dB optimistic.
     - moderate
     - The model takes every density from .noise at the corner's temperature, the common mode's slope from the groups (R2), and Leeson's term at the frozen-code amplitude of each point.
     - Model bench at ff_hot in the CI run of 4fdbba8: at the worst point (0.80 V, band code 4) Leeson's term at the frozen-code amplitude of 0.577 V is -115.2 dBc/Hz, VTUNE's node (13.7 nV/rtHz at 85 C) -120.0 and the output common mode -116.7, for -112.1 dBc/Hz in total.

``make tune`` at commit 1ca03b9 ran the tune bench at the five corners on
the extracted core of the re-spanned bank and three groups. The table below
gives its figures, which also choose the corners of the tune rows in CI
(the overlap at ss_cold, the coverage and KVCO at ff_cold and ff_hot). The
run took 1192 s of CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least overlap
     - Coverage margin
     - Union of the ranges
     - Largest KVCO
   * - tt
     - 36.3 MHz (codes 5 and 6)
     - 126.5 MHz
     - 2.263 GHz to 2.677 GHz
     - 92.1 MHz/V (code 0, 1.37 V)
   * - ss_cold
     - 18.6 MHz (codes 5 and 6)
     - 111.0 MHz
     - 2.191 GHz to 2.601 GHz
     - 70.3 MHz/V (code 0, 1.27 V)
   * - ss_hot
     - 20.5 MHz (codes 5 and 6)
     - 105.3 MHz
     - 2.190 GHz to 2.595 GHz
     - 71.1 MHz/V (code 0, 1.25 V)
   * - ff_cold
     - 50.3 MHz (codes 5 and 6)
     - 47.4 MHz
     - 2.343 GHz to 2.757 GHz
     - 115.8 MHz/V (code 0, 1.49 V)
   * - ff_hot
     - 53.9 MHz (codes 6 and 7)
     - 53.7 MHz
     - 2.336 GHz to 2.753 GHz
     - 123.4 MHz/V (code 0, 1.45 V)

``make conduction`` at commit 40157e0 gave the NMOS pair 150.6 deg at tt,
139.1 deg at ss_cold, 160.7 deg at ss_hot, 137.0 deg at ff_cold and
175.0 deg at ff_hot, and the PMOS pair 178.0, 162.5, 199.0, 167.5 and
220.3 deg, so the conduction rows run at tt and ff_hot in CI.

The crossings of section 3 were run again with every bench that has a row,
with the command of ``make crossings`` and
``--corners "ss_1v98_cold ff_1v62_hot"``, three benches at once, at commit
f1d48e8 on the extracted core, without mismatch. At ss, 1.98 V, -20 C the
first run of the model bench failed its FM deck's operating point (Design
notes 9.17), and that bench was run again at 5a1f8ae with ``--benches
model``. The table below gives the figures of the rows. The buffer and
threshold benches ran too (LO swing 0.710 V and 0.653 V, trip 0.546 V and
0.573 V).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss, 1.98 V, -20 C
     - ff, 1.62 V, 85 C
     - Row
   * - standby
     - supply current with EN low
     - 0.455 uA
     - 0.946 uA
     - at most 5 uA
   * - cmloop
     - common-mode margin
     - 46.6 deg
     - 53.2 deg
     - at least 45 deg
   * - startup
     - EN to 90 % of final amplitude
     - 8.6 ns
     - 9.3 ns
     - at most 100 ns
   * - startup
     - envelope after the allowance
     - 3.32 %
     - 0.41 %
     - at most 5 %
   * - code0
     - amplitude at code 0
     - 0.468 V
     - 0.282 V
     - at least 0.1 V
   * - conduction
     - NMOS pair's angle
     - 138.4 deg
     - 182.6 deg
     - at most 150 deg, out of reach
   * - conduction
     - PMOS pair's angle
     - 156.5 deg
     - 236.4 deg
     - at most 150 deg, out of reach
   * - calibrate
     - calibrated amplitude (code)
     - 0.566 V (3)
     - 0.595 V (9)
     - 0.48 V to 0.72 V
   * - calibrate
     - EN to DONE
     - 418.2 ns
     - 418.5 ns
     - at most 500 ns
   * - calibrate
     - LO swing
     - 0.728 V
     - 0.666 V
     - at least 0.42 V
   * - calibrate
     - power after DONE
     - 4.58 mW
     - 3.89 mW
     - at most 8 mW
   * - calibrate
     - amplitude after VTUNE steps to 0.2 V and 1.6 V
     - 0.539 V, 0.594 V
     - 0.561 V, 0.649 V
     - no row without samples
   * - tune
     - least overlap
     - 18.2 MHz
     - 53.9 MHz
     - at least 15 MHz
   * - tune
     - coverage margin
     - 114.7 MHz
     - 57.3 MHz
     - at least 0 MHz
   * - tune
     - largest KVCO
     - 71.5 MHz/V
     - 129.0 MHz/V
     - at most 150 MHz/V
   * - band
     - band code 7, band code 0
     - 2.211 GHz, 2.503 GHz
     - 2.377 GHz, 2.655 GHz
     - at most 2.40 GHz, at least 2.48 GHz
   * - band
     - largest step
     - 48.5 MHz
     - 45.2 MHz
     - at most 80 MHz
   * - model
     - phase noise at 1 MHz, worst tuning point
     - -113.6 dBc/Hz
     - -111.9 dBc/Hz
     - at most -110 dBc/Hz
   * - model
     - model against the whole circuit
     - 2.8 %
     - 0.3 %
     - at most 10 %
   * - pushing
     - supply pushing
     - 14.3 MHz/V
     - 13.2 MHz/V
     - at most 40 MHz/V

``make tones`` at commit 40157e0 ran the model bench at ff_hot, took its
worst tuning point (VTUNE 0.80 V, band code 4, tail code 8, carrier
2.4841 GHz in the model and 2.4829 GHz in the transient), and put 10 mV at
1 MHz on VTUNE and on VCM_REF in two transients of the whole analog part.
The table below compares the first FM sideband. The run took 3876 s of CPU.
The stretch row of the model bench is missed in that run, which is only
printed.

.. list-table::
   :header-rows: 1

   * - Tone on
     - Model
     - Transistors
     - Difference
   * - VTUNE
     - -5.78 dBc
     - -5.51 dBc
     - +0.26 dB
   * - VCM_REF
     - -6.62 dBc
     - -6.36 dBc
     - +0.25 dB
