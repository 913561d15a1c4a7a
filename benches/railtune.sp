* railtune: whole circuit from enable to done and after, with VTUNE held at one level

* ============================================================================
* railtune.sp    Calibration with the VTUNE pin at a rail
* ============================================================================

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
.param t_en=5n

* The fixture's VTUNE source holds vtune for the whole record, since its
* steps lie beyond it. The review run sets vtune to 0 V, 0.95 V or VDD.

* ----------------------------------------------------------------------------
* Clock and device
* ----------------------------------------------------------------------------
* 32 MHz bench clock, 0.2 ns edges, through 50 ohm; the first rising edge
* comes 11.25 ns after EN
VCLKS CLKS 0 pulse(0 {vdd+dvdd} {t_en+11.25n} 0.2n 0.2n 15.425n 31.25n)
RCLKS CLKS CLK 50

XDUT OUTP OUTN LOP LON EN CLK B0 B1 B2 VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 DONE
+ VCM_REF VPK_REF IREF VDD 0 ikatank

* Same 20 ps step cap as calibrate, so the calibration matches it and the
* frequency reads about 0.6 % low.
.tran 20p 620n

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(en) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
save v(vtune) v(xdut.xana.tune) v(xdut.xana.tuned)
run
write railtune.raw v(outp) v(outn) v(en) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(vdd) v(vtune) v(xdut.xana.tune) v(xdut.xana.tuned)
.endc
.end
