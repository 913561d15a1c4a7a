# ikatank

ikatank is the 2.44 GHz local oscillator of a Bluetooth Low Energy radio on SKY130. It is a
complementary cross-coupled class-C LC oscillator: both pairs' gates are AC-coupled through MIM
capacitors and biased through res_high_po, so each pair conducts only near the voltage peaks, and
a 3.6 pF MIM holds the NMOS common source. At every rising edge of EN the core starts at full tail
code, and a binary search then finds the lowest tail code whose differential peak amplitude
reaches the target, using a peak detector, a replica follower and a StrongARM comparator. The
search logic is synthesisable SystemVerilog and runs inside the ngspice transient through d_cosim
and Verilator. A resistor-loaded differential buffer drives the LO outputs.

## 1. Block diagram

```
                 VCM_REF    VPK_REF                 CLK   EN
                    |          |                      |    |
   OUTP, OUTN  +----+----------+----------------------+----+------------+
   coil <----->| osc_core  <-- VBP ---- cm_loop <-- OUTP, OUTN, CODE    |
   (off chip)  |  pairs, Cc, Rb, band bank <-- B[2:0]                   |
               |  Ctail on TAIL                                         |
               |     |                                                  |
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

The table below gives each figure with the run and bench that made it and its source. Every
figure comes from one run of `signoff run signoff/ikatank.toml` on the schematic of this commit,
with estimated wire loads, at the five corners and with 10 fixed mismatch samples at each corner
(report in build/signoff/ikatank/report.json). No block is drawn yet, so the rows that the
specification states on the extracted core (start-up, envelope, band and pushing) are met on the
schematic only. The logic rows come from the RTL benches. The model and the flow of the logic are
not built, and their rows are listed in signoff/pending with every other open item.

| Figure | Limit | tt | Five corners, worst | Run | Source |
|---|---|---|---|---|---|
| Start-up, EN to 90 % of final amplitude, full code | at most 100 ns | 19.7 ns | 55.5 ns (ss_cold) | signoff run, bench startup | schematic |
| Envelope after t90, full code | at most 5 % | 1.7 % | 3.9 % (ss_hot) | signoff run, bench startup | schematic |
| Amplitude at tail code 0 | at least 0.1 V | 0.388 V | 0.293 V (ss_hot) | signoff run, bench code0 | schematic |
| Calibrated differential peak amplitude | 0.48 V to 0.72 V | 0.582 V (code 6) | 0.582 V to 0.640 V | signoff run, bench calibrate | schematic |
| Calibrated amplitude, mean and three sigma of 10 mismatch samples | 0.48 V to 0.72 V | 0.550 V to 0.627 V | 0.543 V to 0.693 V (ff_hot) | signoff run, bench calibrate | schematic |
| EN to DONE | at most 500 ns | 417.9 ns | 418.0 ns (ss_hot) | signoff run, bench calibrate | schematic |
| Supply power after DONE | at most 8 mW | 3.73 mW (2.07 mA) | tt only | signoff run, bench calibrate | schematic |
| Frequency at band code 3, calibrated | no limit | 2.457 GHz | 2.333 GHz to 2.597 GHz | signoff run, bench calibrate | schematic |
| Frequency at band code 7, full code | at most 2.4 GHz | 2.243 GHz | 2.378 GHz (ff_cold) | signoff run, bench band | schematic |
| Frequency at band code 0, full code | at least 2.48 GHz | 2.659 GHz | 2.512 GHz (ss_hot) | signoff run, bench band | schematic |
| Largest step between adjacent band codes | at most 80 MHz | 72.9 MHz | 77.4 MHz (ff_cold) | signoff run, bench band | schematic |
| Supply pushing | at most 40 MHz/V | 7.9 MHz/V | tt only | signoff run, bench pushing | schematic |
| Common-mode loop phase margin | at least 45 deg | 77.6 deg | 76.0 deg (ss_cold) | signoff run, bench cmloop | schematic |
| LO differential peak into 50 fF a side | at least 0.42 V | 0.726 V | 0.718 V (ss_hot) | signoff run, bench calibrate | schematic |
| Envelope after DONE at the calibrated code | at most 5 % | 0.43 % | 0.60 % (ss_cold) | signoff run, bench calibrate | schematic |
| Failed checks of the logic bench | 0 | 0 | RTL, no corner | signoff run, bench logic | RTL |
| Outputs unknown after reset (Icarus) | 0 | 0 | RTL, no corner | signoff run, bench logic | RTL |
| Phase noise at 1 MHz offset | at most -110 dBc/Hz | not built | not built | none | not built |
| Model against the whole circuit | at most 10 % | not built | not built | none | not built |
| Flow routing, setup and hold of the logic | 0 violations, slack at least 0 | not built | not built | none | not built |

A whole-circuit calibrate run (600 ns, with the logic in d_cosim) took 84 s of one core at tt
(ngspice 45 run alone on the deck that `signoff sim` prepares).

## 3. Set-up

```
make build      # the d_cosim library of the logic and the GDS of the drawn core
make test       # measurement tests (pytest) and the logic benches (Verilator, Icarus)
```

The project needs ngspice 45, Verilator, Icarus Verilog, Magic with the sky130A PDK under
`$PDK_ROOT`, Python 3.11 with numpy and spicelib, and `signoff`, the sign-off tool of this project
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
| `make mc` | the threshold bench with 100 fixed-seed mismatch samples at tt and at ss_cold, and the calibrated amplitude that the trips imply, with the step per LSB from held-code runs |
| `make settle` | calibrate with a 2 us record at ss_cold and ff_hot, and the drift of the amplitude and of every bias node after DONE |
| `make review` | the band change with and without an EN pulse, a 22 ns EN pulse in the MSB window, and EN just before and after a CLK edge (`CORNERS="tt ss_cold ff_hot"` for more corners) |
| `make crossings`, `make blocks` | each block's shortest bench at the crossings of the ranges, and codestep, threshold and held codes at ss_cold and ff_hot |
| `make layout` | draws the core in Magic, runs `signoff run signoff/osc_core.toml`, then typ on the extracted core |
| `make layout-png` | doc/osc_core_layout.png from the GDS, through KLayout |
| `make pn`, `make datasheet` | not built yet, and they fail |
| `make signoff` | `signoff run signoff/ikatank.toml` |

## 4. Ports

The table below lists the pins of `ikatank` in circuits/ikatank.sp.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal, 1.62 V to 1.98 V |
| EN | input | high runs the oscillator; every rising edge restarts the calibration, a low level resets the logic and puts the IP in standby at once |
| CLK | input | 32 MHz calibration clock; it may keep running in standby |
| B[2:0] | input | band code, 0 highest frequency; it must change only while EN is low, so that every band change is calibrated |
| VCM_REF | input | output common-mode reference, 0.95 V; it must stay driven while EN is low, because VCAS rests on it |
| VPK_REF | input | amplitude reference, 1.142 V; the trip lies at A_diff = 2 (VPK_REF - VCM_REF) plus the detector's error. It must stay driven while EN is low, because VBN rests on it |
| IREF | input | 20 uA reference current into the IP; it keeps NBIAS up in standby and is not counted in the standby current |
| OUTP, OUTN | inout | tank nodes, to the 3 nH differential coil; they rest at VDD while EN is low |
| LOP, LON | output | LO outputs, up to 50 fF a side |
| CODE[4:0] | output | tail code, 31 while EN is low, final after DONE |
| DONE | output | calibration finished; the code then stays fixed until EN falls |

While EN is low every bias branch, the tail DAC, the common-mode OTA, the detector, the replica,
the comparator's sinks and the buffer are off. A keeper of about 0.5 uA holds VBP at its full-code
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
| layout/ | the Magic script that draws osc_core, and the script that writes its PNG |
| benches/ | plain ngspice decks, the coil model and the bench fixture |
| logic/ | the search logic, its d_cosim wrapper and its testbenches |
| ikatank/ | measurement code, the bench post-processing and the review-run tables |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| review/ | configurations of review runs outside CI (mismatch samples, crossings) |
| doc/ | design review, design notes and the layout plot |
| tests/ | pytest tests; tests/cases/ holds inputs written for them, tests/faults/ the planted faults |
