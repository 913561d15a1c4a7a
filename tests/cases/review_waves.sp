review_waves: synthetic records of the review benches, with known figures

* ----------------------------------------------------------------------------
* Events and waves
* ----------------------------------------------------------------------------
* Edges are 0.2 ns ramps, so each crossing lies 0.1 ns after its event. An
* event beyond the record leaves its edge out.
.param t_rise1=5n t_fall1=1u t_rise2=2u t_fall2=3u t_rise3=4u
.param t_trial1=40n t_done1=100n t_done_fall=1u t_trial2=2u t_done2=2u
.param t_band=1u clk_delay=16.25n
.param code_trial=16 code1=2 code2=5 amp1=0.6 freq1=2.6g amp2=0.55 freq2=2.2g

.func up(t0) {min(max((time - t0) / 0.2n, 0), 1)}
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

* code 31 while EN is low, otherwise the latest trial or result
.func code_now() {(time >= t_fall2 && time < t_rise3) ? 31 : (time >= t_done2 ? code2 :
+ (time >= t_trial2 ? code_trial : (time >= t_fall1 ? 31 : (time >= t_done1 ? code1 :
+ (time >= t_trial1 ? code_trial : 31)))))}

VVDD  vdd   0  1.8
VCLK  clk   0  pulse(0 1.8 {clk_delay} 0.2n 0.2n 15.425n 31.25n)
BEN   en    0  V = 1.8 * (up(t_rise1) - up(t_fall1) + up(t_rise2) - up(t_fall2) + up(t_rise3))
BDONE done  0  V = 1.8 * (up(t_done1) - up(t_done_fall) + up(t_done2))
BB0   b0    0  V = 1.8 * up(t_band)
BC0   code0 0  V = 1.8 * bit(code_now(), 1)
BC1   code1 0  V = 1.8 * bit(code_now(), 2)
BC2   code2 0  V = 1.8 * bit(code_now(), 4)
BC3   code3 0  V = 1.8 * bit(code_now(), 8)
BC4   code4 0  V = 1.8 * bit(code_now(), 16)
BP    outp  0  V = 0.95 + (time < t_band ? amp1 * sin(2 * pi * freq1 * time)
+ : amp2 * sin(2 * pi * freq2 * time)) / 2
BN    outn  0  V = 1.9 - v(outp)

.control
set num_threads=1
set filetype=binary

* bandchange: EN pulse with a band step inside it
alterparam t_fall1=200n
alterparam t_done_fall=200n
alterparam t_band=225n
alterparam t_rise2=250n
alterparam t_done2=350n
reset
tran 5p 420n 0 5p
write bandchange.raw v(outp) v(outn) v(en) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(vdd)
write bandchange_nodone.raw v(outp) v(outn) v(en) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(vdd)
destroy all

* bandmisuse: band step after DONE, EN held high
alterparam t_fall1=1u
alterparam t_done_fall=1u
alterparam t_band=200n
alterparam t_rise2=2u
alterparam t_done2=2u
alterparam amp2=0.3
reset
tran 5p 280n 0 5p
write bandmisuse.raw v(outp) v(outn) v(en) v(done) v(b0) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(vdd)
destroy all

* enpulse: undisturbed calibration to 100 ns, EN low from 120 ns to 150 ns,
* trial at 180 ns, EN low from 190 ns to 212 ns, MSB sample at 235.1 ns
alterparam t_band=1u
alterparam code1=6
alterparam code2=6
alterparam amp1=0.58
alterparam freq1=2.44g
alterparam t_fall1=120n
alterparam t_done_fall=120n
alterparam t_rise2=150n
alterparam t_trial2=180n
alterparam t_fall2=190n
alterparam t_rise3=212n
alterparam t_done2=300n
reset
tran 5p 400n 0 5p
write enpulse.raw v(outp) v(outn) v(en) v(clk) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(vdd)
destroy all

* enphase: clock edges 0.5 ns after the first rise of EN and 0.5 ns before
* the second; the last record ends on another code
alterparam t_trial2=2u
alterparam t_fall2=3u
alterparam t_rise3=4u
alterparam t_rise2=162.25n
alterparam t_done2=290n
alterparam clk_delay=5.5n
reset
tran 5p 300n 0 5p
write enphase.raw v(en) v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
destroy all
alterparam code2=7
reset
tran 5p 300n 0 5p
write enphase_other.raw v(en) v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(vdd)
.endc
.end
