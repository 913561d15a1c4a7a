* enpulse: EN low for 22 ns inside the MSB decision, against an undisturbed calibration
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

* 32 MHz bench clock, 0.2 ns edges, through 50 ohm; the first rising edge
* comes 11.25 ns after EN
VCLKS CLKS 0 pulse(0 {vdd+dvdd} {t_en+11.25n} 0.2n 0.2n 15.425n 31.25n)
RCLKS CLKS CLK 50

* The tank rings down while EN is low, so every later start gets the same
* seed as the first, 3 ns after EN rises.
IKICK2 OUTN OUTP pulse(0 {kick} 508n 1p 1p 10p 1)
IKICK3 OUTN OUTP pulse(0 {kick} 650n 1p 1p 10p 1)

XDUT OUTP OUTN LOP LON EN CLK B0 B1 B2 VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 DONE
+ VCM_REF VPK_REF IREF VDD 0 ikatank

.tran 20p 1180n
.control
set num_threads=1
set filetype=binary

* EN sequence
* The logic's state outlives a second transient in one ngspice run, so both
* calibrations share one record. The undisturbed one runs from 5 ns to DONE
* at 423 ns, and EN then stays low from 443 ns to 505 ns. The next search puts
* its first trial code at 610 ns and samples the MSB at 672.5 ns; EN is low
* from 625 ns to 647 ns inside that window.
let high = @vdd[dc]
compose en_wave values 0 0 5n 0 5.2n $&high 443n $&high 443.2n 0 505n 0 505.2n $&high
+ 625n $&high 625.2n 0 647n 0 647.2n $&high
alter @vens[pwl] = en_wave

save v(outp) v(outn) v(en) v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
run
write enpulse.raw v(outp) v(outn) v(en) v(clk) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(vdd)
.endc
.end
