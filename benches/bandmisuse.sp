* bandmisuse: band code 0 to 7 after DONE, with EN held high
.include circuits/osc_core.sp
.include circuits/tune_bias.sp
.include circuits/tail_dac.sp
.include circuits/vbn_filter.sp
.include circuits/cm_loop.sp
.include circuits/peak_detector.sp
.include circuits/comparator.sp
.include circuits/out_buffer.sp
.include circuits/cal_logic.sp
.include circuits/ikatank.sp
.include benches/coil.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/fixture.sp
.param t_en=5n b0=0 b1=0 b2=0

* 32 MHz bench clock, 0.2 ns edges, through 50 ohm; the first rising edge
* comes 11.25 ns after EN
VCLKS CLKS 0 pulse(0 {vdd+dvdd} {t_en+11.25n} 0.2n 0.2n 15.425n 31.25n)
RCLKS CLKS CLK 50

XDUT OUTP OUTN LOP LON EN CLK B0 B1 B2 VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 DONE
+ VCM_REF VPK_REF IREF VDD 0 ikatank

.tran 20p 605n
.control
set num_threads=1
set filetype=binary

* Band step
* The fixture's band sources are constant, so they are replaced here by a
* PWL step at 505 ns, about 80 ns after DONE.
let high = @vdd[dc]
compose band_wave values 0 0 505n 0 505.2n $&high
alter @vb0s[pwl] = band_wave
alter @vb1s[pwl] = band_wave
alter @vb2s[pwl] = band_wave

save v(outp) v(outn) v(en) v(done) v(b0) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
run
write bandmisuse.raw v(outp) v(outn) v(en) v(done) v(b0) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(vdd)
.endc
.end
