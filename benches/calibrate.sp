* calibrate: whole circuit from enable to done, with the logic in the transient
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

* After the calibrated window VTUNE steps to 0.2 V at 530 ns and to 1.6 V at
* 565 ns, as a PLL may move it, and the amplitude is read after each step.
.param t_low=530n t_high=565n

* 32 MHz bench clock, 0.2 ns edges, through 50 ohm; the first rising edge
* comes 11.25 ns after EN
VCLKS CLKS 0 pulse(0 {vdd+dvdd} {t_en+11.25n} 0.2n 0.2n 15.425n 31.25n)
RCLKS CLKS CLK 50

XDUT OUTP OUTN LOP LON EN CLK B0 B1 B2 VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 DONE
+ VCM_REF VPK_REF IREF VDD 0 ikatank

* The 20 ps step cap lowers the frequency by about 0.6 %, so frequency is
* read from the band bench; the amplitude moves by well under 1 mV.
.tran 20p 600n
.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(lop) v(lon) v(done) v(en) v(code0) v(code1) v(code2) v(code3) v(code4)
+ i(vdd) v(vdd)
run
write calibrate.raw v(outp) v(outn) v(lop) v(lon) v(done) v(en) v(code0) v(code1) v(code2)
+ v(code3) v(code4) i(vdd) v(vdd)
.endc
.end
