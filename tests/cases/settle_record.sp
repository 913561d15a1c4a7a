settle_record: synthetic settle and ladder records with known figures

* ============================================================================
* settle_record.sp    Known amplitude step, node ramp, code and current
* ============================================================================

* 500 MHz differential sine of 0.6 V peak, 0.66 V from 1.2 us on; DONE rises
* at 400 ns, the code reads 5 and a 1 kOhm load draws 1.8 mA
.subckt dac
Vg0 g0 0 pwl(0 0.9 2u 0.95)
.ends dac
.subckt ana
Xdac dac
Vbn vbn 0 1.1
.ends ana
.subckt top
Xana ana
.ends top
Xdut top

Vdd  vdd  0 1.8
Rload vdd 0 1k
Bp   outp 0 v = 0.9 + (0.3 + 0.03 * (time > 1.2u)) * sin(2 * pi * 500meg * time)
Bn   outn 0 v = 0.9 - (0.3 + 0.03 * (time > 1.2u)) * sin(2 * pi * 500meg * time)
Vdone done 0 pwl(0 0 399.9n 0 400.1n 1.8)
Vc0  code0 0 1.8
Vc1  code1 0 0
Vc2  code2 0 1.8
Vc3  code3 0 0
Vc4  code4 0 0

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd) v(vdd)
save v(xdut.xana.xdac.g0) v(xdut.xana.vbn)
tran 50p 2u 0 50p
write settle.raw all
write ladder.raw v(outp) v(outn) i(vdd) v(vdd)
.endc
.end
