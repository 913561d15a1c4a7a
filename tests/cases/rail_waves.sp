rail_waves: synthetic records of the VTUNE rail benches, with known figures

* ----------------------------------------------------------------------------
* Events and waves
* ----------------------------------------------------------------------------
* Edges are 0.2 ns ramps, so each crossing lies 0.1 ns after its event. The
* tuning node rests at 0.95 V while DONE is low and sits at the pin level
* while DONE is high; the pin rises by 0.5 V after the first DONE, as a
* joined node would pull it, so it must be read before.
.param level=0 t_fall=1u t_rise2=2u t_done1=420n t_done2=3u t_trial=110n t_band=2u
.param amp_full=1.1 tau=4n freq1=2.4g amp_after=0.55 freq_after=2.5g
.param amp1=0.6 freq1b=2.6g amp2=0.55 freq2=2.2g code_trial=16 code1=5 code2=9

.func up(t0) {min(max((time - t0) / 0.2n, 0), 1)}
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
.func code_now() {(time >= t_fall && time < t_rise2) ? 31 : (time >= t_done2 ? code2 :
+ (time >= t_rise2 ? 31 : (time >= t_done1 ? code1 : (time >= t_trial ? code_trial : 31))))}
.func done_now() {up(t_done1) - up(t_fall) + up(t_done2)}

VVDD   vdd   0  1.8
BEN    en    0  V = 1.8 * (up(5n) - up(t_fall) + up(t_rise2))
BDONE  done  0  V = 1.8 * done_now()
BC0    code0 0  V = 1.8 * bit(code_now(), 1)
BC1    code1 0  V = 1.8 * bit(code_now(), 2)
BC2    code2 0  V = 1.8 * bit(code_now(), 4)
BC3    code3 0  V = 1.8 * bit(code_now(), 8)
BC4    code4 0  V = 1.8 * bit(code_now(), 16)
BPIN   vtune 0  V = level + 0.5 * up(t_done1)
BTUNE  xdut.xana.tune  0 V = 0.95 + (level - 0.95) * done_now()
BTUNED xdut.xana.tuned 0 V = max(v(xdut.xana.tune) - 0.65, 0)
BP     outp  0  V = 0.95 + 0.5 * (time < t_done1 ?
+ amp_full * (1 - exp(-max(time - 5n, 0) / tau)) * sin(2 * pi * freq1 * time) :
+ (time < t_band ? amp_after * sin(2 * pi * freq_after * time) : amp2 * sin(2 * pi * freq2 * time)))
BN     outn  0  V = 1.9 - v(outp)

.control
set num_threads=1
set filetype=binary

* railtune at 0 V: start, trial at 110 ns, DONE at 420 ns, node at the pin
reset
tran 10p 560n 0 10p
write railtune.raw v(outp) v(outn) v(en) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(vdd) v(vtune) v(xdut.xana.tune) v(xdut.xana.tuned)
destroy all

* railband at 1.8 V: band code 0 to DONE at 100 ns, EN low from 200 ns to
* 250 ns with the band step at 225 ns, band code 7 to DONE at 350 ns
alterparam level=1.8
alterparam t_trial=40n
alterparam t_done1=100n
alterparam t_fall=200n
alterparam t_band=225n
alterparam t_rise2=250n
alterparam t_done2=350n
alterparam amp_after=0.6
alterparam freq_after=2.6g
reset
tran 10p 420n 0 10p
write railband.raw v(outp) v(outn) v(en) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(vdd) v(vtune) v(xdut.xana.tune)
.endc
.end
