# ikatank

ikatank is the 2.44 GHz local oscillator of a Bluetooth Low Energy radio on SKY130. It is a
complementary cross-coupled LC oscillator whose pairs' gates are AC-coupled through MIM capacitors
and biased through res_high_po, and a 3.6 pF MIM holds the NMOS common source. As measured on the
extracted core at code 5, the calibrated code of tt (`make conduction` at commit 40157e0), the NMOS
pair stays above 10 % of its peak drain current for 150.6 deg of each period at tt (I1/I0 1.66), 137
deg at ff_cold and up to 175 deg at ff_hot, and the PMOS pair for 178 deg at tt (I1/I0 1.52), up to
220 deg at ff_hot, against 168.5 deg for a half sine. Neither pair runs in class C at every corner,
and the PMOS pair runs in class B. At every rising edge of EN the core starts at full tail code, and
a binary search then finds the lowest tail code whose differential peak amplitude reaches the
target, using a peak detector, a replica follower and a StrongARM comparator. The NMOS pair's gate
bias VBN reaches the core through a low-pass near 47 kHz (1.9 MOhm and 1.8 pF), which a switch
bypasses until DONE, so that VBN follows the start and the search's code steps and its reference
noise is filtered afterwards. The search logic is
synthesisable SystemVerilog and runs inside the ngspice transient through d_cosim and Verilator. A
resistor-loaded differential buffer drives the LO outputs.

A 3-bit switched-MIM bank sets the band in steps of about 40 MHz to 47 MHz, and three groups of
accumulation varactors on the tank tune the frequency continuously from the VTUNE pin, so that a
PLL can lock on every BLE channel between band codes. The lower group's wells sit on the tuning
node, and the middle and upper groups' wells on followers about 0.59 V and 0.74 V below it, so that
their C-V steps fall in turn across the tuning range. While DONE is low the tuning node is held on
VCM_REF, so the search always calibrates at the same tuning point, and from DONE on it follows
VTUNE. While EN is low every bias branch is off and the IP draws about 1 uA. The core (pairs,
coupling capacitors, bias resistors, tail capacitor, band bank and varactors) is drawn by a Magic
script, and every bench of the whole circuit simulates it from its extracted layout.

![Layout of osc_core](doc/osc_core_layout.png)

## 1. Block diagram

```
                 VCM_REF    VPK_REF                 CLK   EN   VTUNE
                    |          |                      |    |      |
   OUTP, OUTN  +----+----------+----------------------+----+------+-----+
   coil <----->| osc_core  <-- VBP ---- cm_loop <-- OUTP, OUTN, CODE    |
   (off chip)  |  pairs, Cc, Rb, band bank <-- B[2:0]                   |
               |  Ctail on TAIL                                         |
               |  varactors <-- TUNE, TUNEM, TUNED <-- tune_bias <--    |
               |     VTUNE, VCM_REF, DONE                               |
               |  tail_dac <-- CODE[4:0], EN, IREF;  --> VBNG, NBIAS    |
               |  vbn_filter VBNG --> VBN, bypassed while DONE is low   |
               |                                                        |
               |  peak_detector  OUTP, OUTN --> HOLD  <-- RST           |
               |  comparator     HOLD vs replica(VPK_REF) --> DEC       |
               |  cal_fsm        DEC --> CODE, RST, STROBE, DONE        |
               |                                                        |
               |  out_buffer     OUTP, OUTN --> LOP, LON (50 fF)        |
               +--------------------------------------------------------+
```

## 2. Results

The table below gives each figure with the bench that made it and its source. Every figure comes
from the CI run of commit 9036235 on a clean clone with an empty HOME, which ran `signoff run
signoff/ikatank.toml` at the five corners with 10 fixed mismatch samples at each corner for the
calibrated amplitude. osc_core is simulated from its extracted layout (capacitance only, with each
varactor group's parallel fingers merged into one instance) in every bench of the whole circuit,
and the other blocks from their schematics with junction areas and wire estimates. The model's
figures are estimates from ikatank/model.py with parameters that the model bench simulated at the
same corner. The benches feed IREF with 20 uA in parallel with 1 MOhm from the reference's own
supply, which is held at VDD, so the pin receives 20.8 uA to 21.2 uA over the corners (the
standby bench's operating point), and 1 uA/V of it follows VDD, in the pushing bench too. The
tune rows run at the corners where `make tune` found each worst, and the conduction rows at tt
and ff_hot (section 5 of doc/design_review.rst). Rows not met stand in
signoff/pending: the two conduction rows (out of reach, with their records in doc/attempts), and
amplitude_tuned_low and amplitude_tuned_high. It also holds the project's own make tones check at
the model's worst points (below).

| Figure | Limit | tt | Corners, worst | Bench | Source |
|---|---|---|---|---|---|
| Start-up, EN to 90 % of final amplitude, full code | at most 100 ns | 8.6 ns | 22.7 ns (ss_cold) | startup | extracted core |
| Envelope after the start-up allowance, full code | at most 5 % | 1.13 % | 3.18 % (ss_cold) | startup | extracted core |
| Amplitude at tail code 0, half the peak-to-peak swing | at least 0.1 V | 0.418 V | 0.331 V (ff_hot) | code0 | extracted core |
| Calibrated differential peak amplitude | 0.48 V to 0.72 V | 0.586 V (code 5) | 0.567 V (ff_cold) to 0.649 V (ff_hot) | calibrate | extracted core |
| Calibrated amplitude, mean and three sigma of 10 mismatch samples | 0.48 V to 0.72 V | 0.544 V to 0.624 V | 0.503 V (ss_cold) to 0.714 V (ff_hot) | calibrate | extracted core |
| Amplitude after DONE with VTUNE at 0.2 V, mean and three sigma | 0.48 V to 0.72 V | 0.507 V to 0.602 V | 0.465 V (ff_hot), 0.467 V (ss_hot), 0.474 V (ss_cold), unmet | calibrate | extracted core |
| Amplitude after DONE with VTUNE at 1.6 V, mean and three sigma | 0.48 V to 0.72 V | 0.580 V to 0.670 V | 0.781 V (ff_hot), 0.741 V (ss_hot), unmet | calibrate | extracted core |
| EN to DONE | at most 500 ns | 418.4 ns | 418.7 ns (ss_hot) | calibrate | extracted core |
| Supply power after DONE | at most 8 mW | 4.23 mW | tt only | calibrate | extracted core |
| Frequency at band code 7, full code, tuning node at 0.95 V | at most 2.40 GHz | 2.293 GHz | 2.374 GHz (ff_hot) | band | extracted core |
| Frequency at band code 0, full code, tuning node at 0.95 V | at least 2.48 GHz | 2.578 GHz | 2.506 GHz (ss_cold) | band | extracted core |
| Largest step between adjacent band codes | at most 80 MHz | 47.0 MHz | 47.7 MHz (ss_hot) | band | extracted core |
| Least overlap of adjacent band codes over VTUNE 0.2 V to 1.6 V | at least 15 MHz | ss_cold only | 18.6 MHz (ss_cold) | tune | extracted core |
| Margin of the eight ranges over 2.390 GHz to 2.490 GHz | at least 0 MHz | ff_cold and ff_hot only | 47.4 MHz (ff_cold) | tune | extracted core |
| Largest KVCO, any band code, VTUNE 0.2 V to 1.6 V | at most 150 MHz/V | ff_cold and ff_hot only | 122.7 MHz/V (ff_hot) | tune | extracted core |
| Supply pushing, worst of codes 0, 5 and 31 | at most 40 MHz/V | 16.2 MHz/V | tt only | pushing | extracted core |
| Common-mode loop phase margin | at least 45 deg | 49.7 deg | 47.6 deg (ss_cold) | cmloop | extracted core |
| Common-mode loop sign at 10 kHz (negative feedback) | at least 1 | 1 | 1 | cmloop | extracted core |
| LO differential peak into 50 fF a side | at least 0.42 V | 0.719 V | 0.698 V (ss_hot) | calibrate | extracted core |
| Envelope after DONE at the calibrated code | at most 5 % | 0.14 % | 0.16 % (ss_cold) | calibrate | extracted core |
| Supply current with EN low (IREF excluded) | at most 5 uA | 0.53 uA | 1.32 uA (ff_hot) | standby | extracted core |
| NMOS pair above 10 % of peak drain current, code 5 | at most 150 deg | 150.5 deg | 175 deg (ff_hot), out of reach | conduction | extracted core |
| PMOS pair above 10 % of peak drain current, code 5 | at most 150 deg | 178 deg | 220 deg (ff_hot), out of reach | conduction | extracted core |
| Failed checks of the logic bench | 0 | 0 | RTL, no corner | logic | RTL |
| Outputs unknown after reset (Icarus) | 0 | 0 | RTL, no corner | logic | RTL |
| DRC errors, LVS of the core | 0, match | KLayout 0, Magic licon.16 only (tool row), LVS match | | signoff/osc_core.toml | layout |
| Phase noise at 1 MHz, worst tuning point, estimate with FM terms, VBN's among them | at most -110 dBc/Hz (stretch -116 at tt) | -113.9 dBc/Hz (stretch missed) | -112.2 dBc/Hz (ff_hot) | model | model |
| Model against the whole circuit, calibrated amplitude | at most 10 % | 2.8 % | 8.6 % (ff_hot) | model | model |
| Detailed-routing violations of the logic | 0 | 0 | flow's slow and fast corners | flow | routed cal_fsm |
| Worst setup slack of the logic, 5 % derate | at least 0 ns | 2.843 ns (slow) | flow's slow and fast corners | flow | routed cal_fsm |
| Worst hold slack of the logic, 5 % derate | at least 0 ns | 0.163 ns (fast) | flow's slow and fast corners | flow | routed cal_fsm |

The calibrate bench caps its step at 20 ps, which lowers the frequency that it prints by about
0.6 %, so frequencies come from the band bench (5 ps), which starts the core at band code 0 and
steps through codes 1 to 7 and back to 0 in 40 ns segments, each read over its last 20 ns. The
tune bench caps its step at 10 ps, which lowers its frequencies by about 0.16 %, alike for adjacent
codes. The code 0 and pushing benches cap theirs at 10 ps (comparisons below). The conduction
angles are held at code 5, the calibrated code of tt, at every corner. The drawn core measures
140.5 um by 181.1 um. Magic's full DRC rules flag the
channel of every kit varactor as a tap without a contact (licon.16), one marker a unit, including
a lone unit from Magic's own generator; the kit's KLayout deck passes them, and the item stands in
signoff/pending with a reason that starts with 'tool:'.

`make flow` takes cal_fsm through the stock OpenROAD flow (ORFS) on sky130hd, from synthesis to
detailed routing and the final report, with timing repaired at the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) corners. It then prints three figures. route_violations is the detailed router's
count on the final route. setup_slack_ns and hold_slack_ns are the worst slack of the routed
design with the flow's extracted parasitics, timed in OpenSTA with one corner loaded at a time
and 5 % derates on cell and net delays. `signoff sim signoff/ikatank.toml flow` at commit f013f82
gave 0 violations, 2.843 ns of setup slack (slow, from dec into code_n) and 0.163 ns of hold slack
(fast, between the two synchroniser stages). That run took 62 s of wall time and 75 s of CPU
(user and system).

The model (ikatank/model.py) predicts the calibrated code and amplitude and estimates the phase
noise. Its class-C amplitude is A = alpha_I I_tail R_tank, where R_tank and the loaded Q come
from an AC run of the extracted core with its loads and both pairs held off, I_tail from DC
sweeps of the tail DAC (code 0 and each bit), and the current efficiency alpha_I from a held-code
run of the whole analog part. The trip is 2 (VPK_REF - VCM_REF) plus the detector's error and
twice the comparator's offset, both read from the threshold bench at the trip, and the search
of the logic is repeated on the model's amplitude against code. The detector's error adds the
deficit of the outputs' single-ended peaks below half the differential amplitude in the held run
(5 mV to 11 mV), since the detector's followers track those peaks and the threshold bench drives a
pure sine (Design notes, section 9.18). Phase noise is Leeson's equation plus an FM term for every node on the varactors' terminals,
evaluated at every tuning point from 0.2 V to 1.6 V in steps of 0.01 V on every band code whose
carrier there lies between 2.390 GHz and 2.490 GHz, where a loop locks a BLE channel. At each point
the tail code is the one that the search found at that band code with the tuning node at 0.95 V,
and the amplitude, the tank loss and the carrier follow from the tank's C-V and loss tables (AC
runs of the extracted core against the tuning node and the output common mode), each band code's
own loss and the coil's loss at the running frequency. Leeson's noise factor adds to the tank's
4kT/R_tank (which counts the varactors' loss, since their behavioural series resistance makes no
noise in ngspice) the drain noise of each pair at its conduction point, weighted by an impulse
sensitivity function taken from the held waveform, and the tail DAC's noise near 2 f0. Each FM
term is K' S K / (2 fm^2), with S the cross density of the nodes of one source group from one
.noise run at 1 MHz at the corner, and K the nodes' sensitivities at the point: the tuning node
(VTUNE's 10 kOhm and the hand-over switch), the middle and upper groups' wells on their followers,
the output common mode inside the common-mode loop's bandwidth, and the NMOS pair's gate bias VBN
at the core's port. The held run steps VCM_REF and then a source in series with the core's VBN
port, and the two steps give the carrier's partial slopes against the common mode and VBN, each
move taken less the drift of the window before its step (Design notes, section 7.3). The common
mode's sensitivity is the sum of the groups' gate-to-well slopes, scaled by the ratio of its
partial slope to that sum at 0.95 V. VBN's is the pairs' dC/dVBN from its partial slope, turned
into frequency at each point. The vbn source group holds the VBN generator, its mirror and the
reference that feeds them. The phase-noise figure is the worst point, printed with its
tuning voltage and band code, and `make pn` prints L(1 MHz) against VTUNE. ngspice has no periodic
noise analysis, so the figure is an estimate. The model bench gave, in the CI run
of 3b83f82 on the extracted core:

| Corner | f0 | R_tank | Q | alpha_I | F | Model code and amplitude | Whole circuit | Error | Worst point | VBN at 1 MHz, held slope | VBN's group | Phase noise at 1 MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.530 GHz | 327.3 ohm | 6.81 | 1.58 | 3.64 | 4, 0.570 V | 5, 0.586 V | 2.8 % | band 3, 0.68 V | 13.6 nV/rtHz, -16.0 MHz/V | -135.6 dBc/Hz | -113.9 dBc/Hz |
| ss_cold | 2.453 GHz | 310.0 ohm | 6.65 | 1.64 | 3.57 | 4, 0.575 V | 5, 0.594 V | 3.2 % | band 1, 0.55 V | 12.6 nV/rtHz, -15.1 MHz/V | -136.5 dBc/Hz | -114.9 dBc/Hz |
| ss_hot | 2.455 GHz | 300.6 ohm | 6.43 | 1.53 | 3.76 | 7, 0.586 V | 9, 0.632 V | 7.2 % | band 1, 0.56 V | 14.9 nV/rtHz, -28.0 MHz/V | -134.3 dBc/Hz | -113.8 dBc/Hz |
| ff_cold | 2.602 GHz | 349.8 ohm | 7.08 | 1.63 | 3.93 | 3, 0.583 V | 3, 0.567 V | 2.9 % | band 4, 0.79 V | 12.7 nV/rtHz, -8.7 MHz/V | -134.0 dBc/Hz | -113.6 dBc/Hz |
| ff_hot | 2.598 GHz | 342.6 ohm | 6.94 | 1.47 | 3.94 | 7, 0.594 V | 9, 0.649 V | 8.6 % | band 4, 0.80 V | 14.9 nV/rtHz, -11.3 MHz/V | -133.0 dBc/Hz | -112.2 dBc/Hz |

At the worst point of tt the terms are -116.2 dBc/Hz (Leeson), -121.9 (tuning node), -119.7
(output common mode), -135.6 (VBN), -155.7 (upper wells) and -161.0 (middle wells), and at ff_hot
-115.2, -120.0, -116.9, -133.0, -152.5 and -156.0. The worst points lie on the lower group's C-V step, where the
followers' groups are flat, and the output common mode (21.9 nV/rtHz at 1 MHz at ff_hot, from the
OTA's input pair and the sense resistors) gives the largest FM term. VBN's own group lies 20 dB or more
below the total at every corner. `make tones` at commit 9ebff21 ran 10 mV tones at 1 MHz at the
model's worst points of ss_hot and ff_hot and, for VBN, also at the held run's own point; their
sidebands against the model of the CI run of 3b83f82 (compared with tones.py's functions, since
make tones was not run again after the held run's windows changed) are:

| Corner, point | VTUNE, transistors against model | VCM_REF | VBN |
|---|---|---|---|
| ss_hot, worst point (band code 1, 0.56 V, tail code 4) | -8.51 dBc against -8.52 (+0.01 dB) | -7.92 against -11.13 (+3.21 dB) | -30.81 against -24.19 (-6.62 dB) |
| ss_hot, held run's point (band code 3, 0.95 V, tail code 9) | | | -24.92 against -25.03 (+0.11 dB) |
| ff_hot, worst point (band code 4, 0.80 V, tail code 8) | -5.51 against -5.79 (+0.28 dB) | -6.03 against -6.69 (+0.66 dB) | -37.75 against -33.79 (-3.96 dB) |
| ff_hot, held run's point (band code 3, 0.95 V, tail code 8) | | | -33.35 against -33.18 (-0.17 dB) |

At the held run's point the VBN tone agrees with the held run's slope. At the worst points the
model carries the held run's common-mode and VBN slopes to another band code and tail code as
capacitance slopes, and both slopes change with the tail code (Design notes, section 7.3), so
those two sources miss the 1 dB of `make tones`; the row stands in signoff/pending.

Six planted faults are in place, each a patch applied to a copy by `signoff run`: the
common-mode OTA's inputs exchanged (caught by cm_loop_feedback), the tail DAC's base segment
drawn at a tenth of its width (caught by code0_oscillates, and the model's amplitude against code
moves with it), the logic's final code left at the search result (caught by the logic bench), a
band switch's drain bands cut short in the layout script (caught by LVS in signoff/osc_core.toml),
the gates of the two hand-over switches exchanged, so that VTUNE no longer tunes after DONE
(caught by tune_overlap), and the middle follower's source left on the upper group's wells, so
that the middle group no longer tunes (caught by tune_overlap, 7.6 MHz at ss_cold in a `signoff
sim` run of the patched copy). In the CI runs of 3b83f82 and 9036235 all six were caught.

`signoff run signoff/ikatank.toml --release` was not run on this commit. The IP is not released,
because rows stand in signoff/pending.

doc/datasheet.rst and its plots were written by `make datasheet`'s generator (`python3 -m
ikatank.datasheet`) in the clean clone of the CI run of 9036235, from that run's
build/signoff/ikatank, with the tuning curves of `make tune` and the 100 samples a corner of
`make mc`, both run at commit 3f9e27b, whose circuits differ from 9036235's in comments only.

The review runs below are make targets outside CI. Each figure names its target and commit.

| Review run | Result |
|---|---|
| `make tune` (commit 3f9e27b) | least overlap 18.6 MHz (ss_cold), 20.5 MHz (ss_hot), 36.3 MHz (tt); coverage margin at least 47.4 MHz (ff_cold); largest KVCO 122.7 MHz/V (ff_hot, band code 0, 1.45 V), 115.7 MHz/V (ff_cold), 92.0 MHz/V (tt); 11 min 40 s of wall time, 1171 s of CPU |
| `make groups` (commit cedcaf7) | the chosen groups (17 units on TUNE, 13 on a follower 0.74 V below it and 8 on one 0.59 V below, a side) give 54.9 MHz of fine range at ss_cold for a KVCO peak of 119.2 MHz/V at ff_hot, against 120.7 MHz/V for the first build's arrangement scaled to the same range; table in doc/design_notes.rst, section 9.12 |
| `make conduction` (commit 40157e0) | NMOS pair 137 deg (ff_cold) to 175 deg (ff_hot), 150.6 deg at tt; PMOS pair 162.5 deg (ss_cold) to 220.3 deg (ff_hot), 178 deg at tt |
| `make tones` (commit 9ebff21, `TONE_CORNER=ss_hot` and `ff_hot`) | 3 tone runs at the model's worst point and one at the held run's point a corner; the comparison is the table of section 2; 5675 s and 5770 s of CPU |
| `make crossings` with `CORNERS="ss_1v98_cold ff_1v62_hot"` (commit f1d48e8, the model bench again at 5a1f8ae) | every bench with a row ran with no ngspice error and a value for each row; only the conduction rows (out of reach) are missed; phase noise -113.6 dBc/Hz and -111.9 dBc/Hz, overlap 18.2 MHz at ss, 1.98 V, -20 C, KVCO 129.0 MHz/V at ff, 1.62 V, 85 C; table in doc/design_review.rst, section 5 |
| `make settle` (circuits of 9ebff21, run before the commit) | amplitude at 1.95 us to 2.00 us against calibrate's window: -0.04 % at ss_cold (code 5, 0.594 V) and -0.07 % at ff_hot (code 9, 0.649 V); VBN moves by 0.6 mV at ss_cold between the two windows; 775 s of CPU |
| `make mc` (commit 3f9e27b) | trip over 100 samples: mean 0.557 V and sigma 15.2 mV at tt, 0.547 V and 14.6 mV at ss_cold; implied calibrated amplitude: mean 0.575 V and 0.563 V, three sigma 0.522 V to 0.627 V at tt and 0.511 V to 0.614 V at ss_cold, with 31.9 mV and 30.7 mV per LSB; 61 min 8 s of wall time, 7235 s of CPU |
| `make review` (commit 37441af, tt) | band 0 then EN pulse and band 7: codes 1 and 10, 0.616 V and 0.584 V; band 7 without the pulse: code kept at 1 and 0.322 V, out of the window as expected; a 22 ns EN pulse in the MSB window: the search restarts and ends at code 5 as undisturbed; EN 0.4 ns before and 0.6 ns after a CLK edge: code 5 both times; not run again on the present core |
| `make blocks` (commit b44e53c) | held codes 16 and 13: envelope at most 2.6 % (ss_cold); code steps: common mode within 1.2 mV of settled at the strobe, HOLD within 6.6 mV (ff_hot); not run again on the present core |

.ci/run on a clean clone with an empty HOME, with a copy of the shared folder beside it, at
commit 9036235 took 35 min 9 s of wall time and 235 min 39 s of user CPU on this 8-core machine,
with nothing else running, and ended with exit code 0: signoff/ikatank.toml SIGNOFF OPEN with
only the pending rows open, all six faults caught, and signoff/osc_core.toml SIGNOFF OPEN with
only the licon.16 tool row open. Both times are over the project's bounds of 30 minutes and 200
CPU-minutes. The run before it, at 3b83f82, took 38 min 1 s and 246 min 57 s, with the same
verdicts.

Before CI was run, each change of a bench's record or step was compared with the bench as it was,
on the same circuit and corner, with `signoff sim` runs (extracted core, no mismatch). The table
below gives the comparisons. The band bench's old runs read each code 60 ns to 100 ns after its own
start-up, when the frequency was still settling at ss_cold (band code 1 fell from 2474.9 MHz at
60 ns to 2471.3 MHz at 100 ns), while each 40 ns segment of the stepped record is flat within
0.1 MHz over its reading window, so the stepped record's figures are the settled ones.

| Bench | Change | Compared at | Figures, before and after | CPU time, before and after |
|---|---|---|---|---|
| band | eight start-ups of 100 ns, one record of 420 ns with the code stepped every 40 ns and code 0 read last | tt and ss_cold, commit 2620ebc circuits | tt: every code within 0.4 MHz, largest step 62.25 and 62.42 MHz; ss_cold: codes 1 to 7 0.7 MHz to 1.5 MHz lower, code 0 1.6 MHz lower, largest step 63.63 and 63.53 MHz | 419 s and 242 s (tt, two at once) |
| band | 30 ns segments instead of 40 ns (not taken) | ss_cold and ff_hot, commit 1ca03b9 | largest step 47.02 and 47.29 MHz (ss_cold), 45.35 and 45.92 MHz (ff_hot, 1.3 %) | |
| code0 | step cap 5 ps to 10 ps | tt, ss_cold, ff_hot, commit 2620ebc circuits | 0.38973 and 0.38954 V, 0.41326 and 0.41322 V, 0.29003 and 0.28956 V | 235 s and 85 s (tt, under load) |
| pushing | step cap 5 ps to 10 ps | tt, commit 2620ebc circuits | worst 16.385 and 16.507 MHz/V (0.7 %), code 0 11.475 and 11.396, code 5 11.176 and 11.127 | 709 s and 390 s |
| startup | step cap 5 ps to 10 ps (not taken) | tt, ss_cold, ff_hot, commit 2620ebc circuits | t90 at ss_cold 26.12 and 25.71 ns (1.6 %), envelope at ff_hot 0.349 and 0.360 % (3 %) | 235 s and 88 s (tt) |
| calibrate | step cap 20 ps to 25 ps and 30 ps (not taken) | tt, commit 2620ebc circuits | amplitude 0.5858, 0.5854 and 0.5851 V | 219 s, 206 s and 221 s of wall time with three at once, so no saving |
| model (held run) | DONE at 150 ns instead of 15 ns, windows 30 ns later, a step of VBN after that of VCM_REF, and the two partial slopes taken less each window's drift | ss_hot, circuits of commit 02eacfd | held amplitude 0.6347 and 0.6322 V, model code 7 and 7, error 7.02 and 7.38 %; common-mode slope -57.7 and -31.6 MHz/V, the first inflated by VBN's drift after the start | not measured |
| tune | DONE at 150 ns instead of 15 ns, record 130 ns later (680 ns) | ss_cold, circuits of 02eacfd and then with VBN's filter; ff_cold and ff_hot against the CI run of 4fdbba8 | ss_cold: overlap 18.58 and 18.62 MHz, largest KVCO 70.3 and 71.5 MHz/V, and with the filter and DONE at 15 ns 186.9 MHz/V (Design notes, section 7.3); coverage margin 47.4 and 47.4 MHz (ff_cold); largest KVCO 115.8 and 115.7 MHz/V (ff_cold), 123.4 and 122.7 MHz/V (ff_hot) | not measured |

## 3. Set-up

On a fresh clone two commands set the project up and check it:

```
make typ        # installs the Python packages, builds, then runs the whole oscillator at tt
make test       # model and measurement tests (pytest) and the logic benches (Verilator, Icarus)
```

`make typ` first runs `make build`, the step that CI calls too: `make install` (numpy, scipy,
spicelib, matplotlib and pytest through pip), the d_cosim library of the logic, the GDS of the
drawn core, and its netlist as Magic extracts it through `signoff extract`, with each varactor
group's parallel fingers merged into one instance, which every bench of the whole circuit
simulates. The project needs ngspice 45, Verilator, Icarus Verilog, Magic with the sky130A PDK
under `$PDK_ROOT`, Yosys, OpenROAD and KLayout with ORFS under `$FLOW_HOME`, Python 3.11, and
`signoff`, the sign-off tool of this project
(`signoff help`). `signoff run signoff/ikatank.toml` runs every bench of the whole circuit at every
corner and holds each figure to the specification, and `signoff run signoff/osc_core.toml` judges
the drawn core (DRC, LVS, extraction and its band row). Only a run whose last line reads SIGNOFF
PASS is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.

The targets below run the benches outside CI. Each prints its figures, and the review targets
print a table at the end.

| Target | What it runs |
|---|---|
| `make typ` | the whole oscillator at tt from EN to DONE: frequency, amplitude, final tail code, supply current |
| `make corners` | calibrate at band code 3 at the five corners, then the core (extracted) free-running at full code on all eight band codes at the same corners, with a table of frequencies |
| `make mc` | the threshold bench with 100 fixed-seed mismatch samples at tt and at ss_cold, and the calibrated amplitude that the trips imply, with the step per LSB from held-code runs, and each sample's trip, code and amplitude in build/mc/samples.csv |
| `make settle` | calibrate with a 2 us record at ss_cold and ff_hot, and the drift of the amplitude and of every bias node after DONE |
| `make review` | the band change with and without an EN pulse, a 22 ns EN pulse in the MSB window, and EN just before and after a CLK edge (`CORNERS="tt ss_cold ff_hot"` for more corners) |
| `make tune` | the tune bench at the five corners, a table of overlap, coverage and KVCO, and the curves in build/tune/curves.csv |
| `make railtune`, `make railband` | calibration, and the band change through an EN pulse, with the VTUNE pin at 0 V, 0.95 V and VDD from t = 0, at ss_cold and ff_hot |
| `make tones` | the model at one corner (`TONE_CORNER=ss_hot`; ff_hot unless given), then 10 mV tones at 1 MHz on VTUNE, on VCM_REF and in series with the core's VBN port at the model's worst tuning point and band code, whose FM sidebands are compared with the model's conversion |
| `make crossings` | every bench with a row, and the buffer and threshold benches, at the four crossings of the ranges (`CORNERS="ss_1v98_cold ff_1v62_hot"` for two), four benches at once |
| `make blocks` | codestep, threshold and held codes at ss_cold and ff_hot |
| `make groups` | one varactor finger and the candidate well followers at tt, ss_cold and ff_hot, then the search over group sizes and followers for the least KVCO peak at ff_hot at a given fine range at ss_cold |
| `make conduction` | the conduction angles of both pairs at the five corners |
| `make layout` | draws the core in Magic, runs `signoff run signoff/osc_core.toml`, then typ on the extracted core |
| `make layout-png` | doc/osc_core_layout.png from the GDS, through KLayout |
| `make flow` | cal_fsm through ORFS to a routed design, then its routing violations and worst setup and hold slack |
| `make pn` | the model bench at one corner (`CORNER=ss_hot` unless given), then the model's inputs, its estimate at the worst tuning point and L(1 MHz) against VTUNE for every band code in the lock range |
| `make datasheet` | doc/datasheet.rst and its eight plots from the sign-off run and the `make mc` samples, running either only when its results are absent |
| `make signoff` | `signoff run signoff/ikatank.toml` |

## 4. Ports

The table below lists the pins of `ikatank` in circuits/ikatank.sp.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal, 1.62 V to 1.98 V |
| EN | input | high runs the oscillator; every rising edge restarts the calibration, a low level resets the logic and puts the IP in standby at once. The logic has no power-on reset: EN must be low while VDD comes up and until VDD, IREF and CLK are present. Raise the first EN no sooner than 35 us after VDD and IREF are up, five time constants of the slowest bias filters (the well followers' sinks, 1.9 MOhm and 3.6 pF; the common-mode OTA's tail, 1 MOhm and 3.2 pF), which charge only once NBIAS is up; this wait comes from the time constants and was not simulated. An earlier EN can leave the code some steps high until the next rising edge |
| CLK | input | 32 MHz calibration clock; it may keep running in standby |
| B[2:0] | input | band code, 0 highest frequency; it must change only while EN is low, so that every band change is calibrated |
| VTUNE | input | fine tuning, 0.2 V to 1.6 V, frequency rising with VTUNE; while DONE is low the tuning node is held on VCM_REF and the pin carries leakage only, and from DONE on the node follows the pin through a low-threshold transmission gate, whose resistance is highest near mid-range at ss_cold |
| VCM_REF | input | output common-mode reference, 0.95 V. While EN is high it draws about 8 uA, the detector's sink through its drop resistor (0.2 V across 24.8 kOhm); drive it from a low impedance, alike with VPK_REF. It must stay driven while EN is low, because VCAS and the tuning node rest on it |
| VPK_REF | input | amplitude reference, 1.142 V; the trip lies at A_diff = 2 (VPK_REF - VCM_REF) plus the detector's error. While EN is high it draws about 8 uA, the replica's sink through its drop resistor (0.2 V across 24.8 kOhm), so a source resistance on one reference pin and not on the other moves the trip by twice its drop: drive both from a low impedance, alike. The benches drive each pin through 1 kOhm. It must stay driven while EN is low, because VBN rests on it |
| IREF | input | 20 uA reference current into the IP; it keeps NBIAS up in standby and is not counted in the standby current |
| OUTP, OUTN | inout | tank nodes, to the 3 nH differential coil; they rest at VDD while EN is low |
| LOP, LON | output | LO outputs, up to 50 fF a side |
| CODE[4:0] | output | tail code, 31 while EN is low, final after DONE |
| DONE | output | calibration finished; the code then stays fixed until EN falls, and VBN's filter holds the pair's gate bias |

While EN is low every bias branch, the tail DAC, the common-mode OTA, the detector, the replica,
the comparator's sinks, the buffer and the well followers of the middle and upper varactor groups
are off, and
the tuning node rests on VCM_REF. A keeper of about 0.5 uA holds VBP at its full-code
level, so the PMOS pair restarts from its working bias, and VCAS and VBN are parked on VCM_REF and
VPK_REF, which carry leakage only.

The logic reaches ngspice through d_cosim with one input vector and one output vector, whose bit
order is given below (most significant bit first).

| Vector | Bits |
|---|---|
| in[2:0] | dec, en, clk |
| out[7:0] | done, strobe, rst, code[4:0] |

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, the logic interface and the top level |
| layout/ | the Magic script that draws osc_core, the script that merges the extracted varactor fingers into one instance a group, and the script that writes the PNG |
| benches/ | plain ngspice decks, the coil model and the bench fixture |
| logic/ | the search logic, its d_cosim wrapper and its testbenches |
| flow/ | the ORFS configuration and constraints of cal_fsm, its run script and its slack script |
| ikatank/ | measurement code, the bench post-processing, the model and its bench, the review-run tables and the datasheet generator |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| review/ | configurations of review runs outside CI (mismatch samples, crossings) |
| doc/ | design review, design notes, the records of rows out of reach (doc/attempts), the layout plot and the generated datasheet |
| tests/ | pytest tests; tests/cases/ holds inputs written for them, tests/faults/ the planted faults |
