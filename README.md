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
target, using a peak detector, a replica follower and a StrongARM comparator. The search logic is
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
               |  tail_dac <-- CODE[4:0], EN, IREF;  --> VBN, NBIAS     |
               |                                                        |
               |  peak_detector  OUTP, OUTN --> HOLD  <-- RST           |
               |  comparator     HOLD vs replica(VPK_REF) --> DEC       |
               |  cal_fsm        DEC --> CODE, RST, STROBE, DONE        |
               |                                                        |
               |  out_buffer     OUTP, OUTN --> LOP, LON (50 fF)        |
               +--------------------------------------------------------+
```

## 2. Results

The table below gives each figure with the run and bench that made it and its source. Unless a
row says otherwise, every figure comes from the CI run of commit 713362f on a clean clone with an
empty HOME, which ran `signoff run signoff/ikatank.toml` at the five corners with 10 fixed
mismatch samples at each corner for the calibrated amplitude. osc_core is simulated from its
extracted layout (capacitance only, with each varactor group's parallel fingers merged into one
instance) in every bench of the whole circuit, and the other blocks from their schematics with
junction areas and wire estimates. In that run the model bench failed at tt and one more corner
(an operating point of its noise deck) and the conduction bench at every corner (an outdated
port list). Both were mended in the next commit, and their figures come from `signoff sim` runs
of that commit, named in the table; CI was not run again on it. The model's figures are
estimates from ikatank/model.py with parameters that the model bench simulated at the same
corner. Rows not met stand in signoff/pending: the two conduction rows and kvco_max (out of
reach, with their records in doc/attempts), and amplitude_tuned_low and amplitude_tuned_high.

| Figure | Limit | tt | Five corners, worst | Bench | Source |
|---|---|---|---|---|---|
| Start-up, EN to 90 % of final amplitude, full code | at most 100 ns | 9.1 ns | 26.1 ns (ss_cold) | startup | extracted core |
| Envelope after the start-up allowance, full code | at most 5 % | 0.86 % | 2.85 % (ss_cold) | startup | extracted core |
| Amplitude at tail code 0, half the peak-to-peak swing | at least 0.1 V | 0.390 V | 0.290 V (ff_hot) | code0 | extracted core |
| Calibrated differential peak amplitude | 0.48 V to 0.72 V | 0.586 V | 0.565 V to 0.605 V | calibrate | extracted core |
| Calibrated amplitude, mean and three sigma of 10 mismatch samples | 0.48 V to 0.72 V | 0.527 V to 0.623 V | 0.498 V (ff_cold) to 0.668 V (ss_hot) | calibrate | extracted core |
| Amplitude after DONE with VTUNE at 0.2 V, mean and three sigma | 0.48 V to 0.72 V | 0.497 V to 0.581 V | 0.468 V (ff_cold), unmet | calibrate | extracted core |
| Amplitude after DONE with VTUNE at 1.6 V, mean and three sigma | 0.48 V to 0.72 V | 0.576 V to 0.667 V | 0.728 V (ff_hot), unmet | calibrate | extracted core |
| EN to DONE | at most 500 ns | 418.3 ns | 418.5 ns (ss_hot) | calibrate | extracted core |
| Supply power after DONE | at most 8 mW | 4.01 mW | tt only | calibrate | extracted core |
| Frequency at band code 7, full code, VTUNE node at 0.95 V | at most 2.40 GHz | 2.228 GHz | 2.302 GHz (ff_hot) | band | extracted core |
| Frequency at band code 0, full code, VTUNE node at 0.95 V | at least 2.48 GHz | 2.598 GHz | 2.536 GHz (ss_cold) | band | extracted core |
| Largest step between adjacent band codes | at most 80 MHz | 62.3 MHz | 63.8 MHz (ss_hot) | band | extracted core |
| Least overlap of adjacent band codes over VTUNE 0.2 V to 1.6 V | at least 15 MHz | 37.7 MHz | 17.7 MHz (ss_cold) | tune | extracted core |
| Margin of the eight ranges over 2.390 GHz to 2.490 GHz | at least 0 MHz | 203 MHz | 130 MHz (ff_cold) | tune | extracted core |
| Largest KVCO, any band code, VTUNE 0.2 V to 1.6 V | at most 150 MHz/V | 113.8 MHz/V | 158.1 MHz/V (ff_hot), out of reach | tune | extracted core |
| Supply pushing, worst of codes 0, 5 and 31 | at most 40 MHz/V | 16.4 MHz/V | tt only | pushing | extracted core |
| Common-mode loop phase margin | at least 45 deg | 49.5 deg | 47.4 deg (ss_cold) | cmloop | extracted core |
| Common-mode loop sign at 10 kHz (negative feedback) | at least 1 | 1 | 1 | cmloop | extracted core |
| LO differential peak into 50 fF a side | at least 0.42 V | 0.722 V | 0.682 V (ss_hot) | calibrate | extracted core |
| Envelope after DONE at the calibrated code | at most 5 % | 0.24 % | 0.24 % (tt) | calibrate | extracted core |
| Supply current with EN low (IREF excluded) | at most 5 uA | 0.53 uA | 0.89 uA (ff_hot) | standby | extracted core |
| NMOS pair above 10 % of peak drain current, code 5 | at most 150 deg | 155 deg (I1/I0 1.64) | 183 deg (ff_hot), out of reach | conduction | extracted core, commit 9a83425 |
| PMOS pair above 10 % of peak drain current, code 5 | at most 150 deg | 184 deg (I1/I0 1.49) | 234 deg (ff_hot), out of reach | conduction | extracted core, commit 9a83425 |
| Failed checks of the logic bench | 0 | 0 | RTL, no corner | logic | RTL |
| Outputs unknown after reset (Icarus) | 0 | 0 | RTL, no corner | logic | RTL |
| DRC errors, LVS of the core | 0, match | KLayout 0, Magic 92 licon.16 (tool row), LVS 35 devices and 12 ports | | signoff/osc_core.toml | layout |
| Phase noise at 1 MHz offset, estimate with FM terms | at most -110 dBc/Hz (stretch -116 at tt) | -114.2 dBc/Hz (stretch missed) | -111.0 dBc/Hz (ff_hot) | model | model, commit 9a83425 |
| Model against the whole circuit, calibrated amplitude | at most 10 % | 2.2 % | 5.9 % (ff_cold) | model | model, commit 9a83425 |
| Detailed-routing violations of the logic | 0 | 0 | flow's slow and fast corners | flow | routed cal_fsm |
| Worst setup slack of the logic, 5 % derate | at least 0 ns | 2.843 ns (slow) | flow's slow and fast corners | flow | routed cal_fsm |
| Worst hold slack of the logic, 5 % derate | at least 0 ns | 0.163 ns (fast) | flow's slow and fast corners | flow | routed cal_fsm |

The calibrate bench caps its step at 20 ps, which lowers the frequency that it prints by about
0.6 %, so frequencies come from the band bench (5 ps). The tune bench caps its step at 10 ps,
which lowers its frequencies by about 0.16 %, alike for adjacent codes. The conduction angles are
held at code 5, the calibrated code of tt, at every corner. The drawn core measures 140.5 um by
185.5 um, and extraction adds 1483 fF of wiring and MIM fringe. Magic's full DRC rules flag the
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
of the logic is repeated on the model's amplitude against code. Phase noise is Leeson's equation
at the calibrated amplitude plus an FM term for every node on the varactors' terminals. Leeson's
noise factor adds to the tank's 4kT/R_tank (which counts the varactors' loss, since their
behavioural series resistance makes no noise in ngspice) the drain noise of each pair at its
conduction point, weighted by an impulse sensitivity function taken from the held waveform, and
the tail DAC's noise near 2 f0. Each FM term is (K v)^2 / (2 fm^2), with v from one .noise run at
1 MHz and K the node's sensitivity: the tuning node (VTUNE's 10 kOhm and the hand-over switch),
the upper group's wells on the follower, and the output common mode inside the common-mode
loop's bandwidth. ngspice has no periodic noise analysis, so the figure is an estimate. `make pn
CORNER=ss_hot` prints it with every input. The model bench gave, in `signoff sim
signoff/ikatank.toml model` runs of commit 9a83425 on the extracted core:

| Corner | f0 | R_tank | Q | alpha_I | F | Model code and amplitude | Whole circuit | Error | Phase noise at 1 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.499 GHz | 313.9 ohm | 6.61 | 1.53 | 3.73 | 6, 0.573 V | 6, 0.586 V | 2.2 % | -114.2 dBc/Hz |
| ss_cold | 2.428 GHz | 297.6 ohm | 6.44 | 1.61 | 3.43 | 5, 0.565 V | 5, 0.565 V | 0.0 % | -116.0 dBc/Hz |
| ss_hot | 2.430 GHz | 287.3 ohm | 6.21 | 1.49 | 3.50 | 8, 0.565 V | 9, 0.600 V | 5.9 % | -113.6 dBc/Hz |
| ff_cold | 2.563 GHz | 336.3 ohm | 6.91 | 1.57 | 4.08 | 4, 0.566 V | 5, 0.601 V | 5.9 % | -112.7 dBc/Hz |
| ff_hot | 2.560 GHz | 327.1 ohm | 6.73 | 1.33 | 4.02 | 10, 0.573 V | 9, 0.605 V | 5.3 % | -111.0 dBc/Hz |

At tt the terms are -116.7 dBc/Hz (Leeson), -124.1 (tuning node), -130.9 (upper wells) and
-119.4 (output common mode), and at ff_hot -115.4, -119.1, -132.3 and -114.3. The common mode's
term took ff_hot to -109.9 dBc/Hz before the sense resistors and the OTA's input pair were changed
(Design notes, section 9.7). `make tones` at commit 878fa8a, before that change, found the FM
sidebands of 10 mV tones at 1 MHz on VTUNE and on VCM_REF within 0.15 dB and 0.76 dB of the
model's conversion.

Five planted faults are in place, each a patch applied to a copy by `signoff run`: the
common-mode OTA's inputs exchanged (caught by cm_loop_feedback), the tail DAC's base segment
drawn at a tenth of its width (caught by code0_oscillates, and the model's amplitude against code
moves with it), the logic's final code left at the search result (caught by the logic bench), a
band switch's drain bands cut short in the layout script (caught by LVS in signoff/osc_core.toml),
and the gates of the two hand-over switches exchanged, so that VTUNE no longer tunes after DONE
(aimed at tune_overlap). In the CI run of 713362f the first four were caught. The fifth was not:
the stuck tuning node left the tune bench without a curve, which signoff counts as no value
rather than a failed row. The tune bench now judges overlap and coverage on the frequencies of
the cycles when the node does not cover the range. Its post, run again on the tune record of that
fault at tt (patched copy of 9a83425), printed an overlap of -72.8 MHz and a coverage margin of
-50 MHz, which fail tune_overlap, and printed no KVCO; CI was not run again to show the catch.

`signoff run signoff/ikatank.toml --release` was not run on this commit. The IP is not released,
because rows stand in signoff/pending.

doc/datasheet.rst and its plots were written by `make datasheet` on a clean clone of commit
4a17aed, before the tuning mode, and were not written again. The generator now has the
fine-tuning section, the VTUNE pin and the measured conduction.

The review runs below are make targets outside CI. Each figure names its target and commit.

| Review run | Result |
|---|---|
| `make settle` (commit 37441af) | amplitude at 1.95 us to 2.00 us against calibrate's window: -0.05 % at ss_cold (code 5, 0.579 V) and -0.48 % at ff_hot (code 6, 0.606 V), within 1 % |
| `make mc` (commit 4a17aed, run by `make datasheet`) | trip over 100 samples: mean 0.557 V and sigma 15.2 mV at tt, 0.547 V and 14.6 mV at ss_cold; implied calibrated amplitude (lowest held-code amplitude at or above each trip, step 33.1 mV and 30.0 mV per LSB): mean 0.571 V and 0.563 V, three sigma 0.519 V to 0.623 V at tt and 0.513 V to 0.612 V at ss_cold. The whole-circuit search ends one code higher at tt (code 5) than this ideal search (code 4), as it does against the model |
| `make review` (commit 37441af, tt) | band 0 then EN pulse and band 7: codes 1 and 10, 0.616 V and 0.584 V; band 7 without the pulse: code kept at 1 and 0.322 V, out of the window as expected; a 22 ns EN pulse in the MSB window: the search restarts and ends at code 5 as undisturbed; EN 0.4 ns before and 0.6 ns after a CLK edge: code 5 both times |
| `make crossings` (commit b44e53c, VPK_REF 1.151 V) | every block within its row at the four crossings; the thinnest figure is the common-mode margin, 48.4 deg at ss, 1.98 V, -20 C (table in doc/design_review.rst) |
| `make blocks` (commit b44e53c) | held codes 16 and 13: envelope at most 2.6 % (ss_cold); code steps: common mode within 1.2 mV of settled at the strobe, HOLD within 6.6 mV (ff_hot) |

.ci/run on a clean clone with an empty HOME, with a copy of the shared folder beside it, at
commit 713362f took 35 min 23 s of wall time and 219 min 21 s of user CPU on this 8-core machine,
with other simulations of the same work running beside it for part of the time, and ended with
exit code 1. Both figures are over the project's bounds of 30 minutes and 200 CPU-minutes. The
calibrate bench's 55 whole-circuit runs took about 2 min of CPU each with eight at once, against
about 80 s with two at once. It failed on the model bench at two corners and the conduction bench
at every corner, and on the tune fault not counted as caught; the three were mended afterwards
(commits 9a83425 and after) and shown with `signoff sim` runs, but .ci/run was not run again.
signoff/osc_core.toml ended SIGNOFF OPEN in that run, with only the licon.16 tool row open. The
table below gives the CPU time of each bench run alone at tt with `signoff sim`; the older
figures were taken at commit 37441af and are kept where no run of this work replaced them.

| Bench | Runs in one call | CPU time at tt |
|---|---|---|
| calibrate | 1 | about 80 s, two at once |
| startup | 1 | 126 s (ss_cold, five at once) |
| code0 | 1 | 116 s (ss_hot, five at once) |
| band | 8 | 255 s |
| pushing | 6 | 456 s (five at once) |
| tune | 1 (eight segments) | 126 s (five at once) |
| conduction | 1 | 92 s |
| cmloop | 1 (AC) | 3 s |
| standby | 1 | 5 s |
| core (signoff/osc_core.toml) | 1 | 41 s |
| model (tank, DAC, trip, held code, noise, FM noise, calibrate) | 8 decks | about 200 s to 260 s, with about nine runs on eight cores |
| flow (ORFS, two cores) | 1 | 75 s (commit f013f82) |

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
| `make tones` | the model at ff_hot, then 10 mV tones at 1 MHz on VTUNE and on VCM_REF at the model's worst tuning point and band code, whose FM sidebands are compared with the model's conversion |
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
| EN | input | high runs the oscillator; every rising edge restarts the calibration, a low level resets the logic and puts the IP in standby at once |
| CLK | input | 32 MHz calibration clock; it may keep running in standby |
| B[2:0] | input | band code, 0 highest frequency; it must change only while EN is low, so that every band change is calibrated |
| VTUNE | input | fine tuning, 0.2 V to 1.6 V, frequency rising with VTUNE; while DONE is low the tuning node is held on VCM_REF and the pin carries leakage only, and from DONE on the node follows the pin through a switch of at most 1.3 kOhm |
| VCM_REF | input | output common-mode reference, 0.95 V; it must stay driven while EN is low, because VCAS and the tuning node rest on it |
| VPK_REF | input | amplitude reference, 1.142 V; the trip lies at A_diff = 2 (VPK_REF - VCM_REF) plus the detector's error. It must stay driven while EN is low, because VBN rests on it |
| IREF | input | 20 uA reference current into the IP; it keeps NBIAS up in standby and is not counted in the standby current |
| OUTP, OUTN | inout | tank nodes, to the 3 nH differential coil; they rest at VDD while EN is low |
| LOP, LON | output | LO outputs, up to 50 fF a side |
| CODE[4:0] | output | tail code, 31 while EN is low, final after DONE |
| DONE | output | calibration finished; the code then stays fixed until EN falls |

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
