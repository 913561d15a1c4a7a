* enphase: EN rising 0.5 ns before and 0.5 ns after a rising clock edge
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
* comes 0.5 ns after EN
VCLKS CLKS 0 pulse(0 {vdd+dvdd} {t_en+0.5n} 0.2n 0.2n 15.425n 31.25n)
RCLKS CLKS CLK 50

* The tank rings down while EN is low, so the second start gets the same
* seed as the first, 3 ns after EN rises again.
IKICK2 OUTN OUTP pulse(0 {kick} 540.25n 1p 1p 10p 1)

XDUT OUTP OUTN LOP LON EN CLK B0 B1 B2 VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 DONE
+ VCM_REF VPK_REF IREF VDD 0 ikatank

.tran 20p 995n
.control
set num_threads=1
set filetype=binary

* EN sequence
* The logic's state outlives a second transient in one ngspice run, so both
* phases share one record. EN rises 0.5 ns before the clock edge at 5.5 ns,
* falls 18 ns after DONE at 412 ns, and rises again 0.5 ns after the clock
* edge at 536.75 ns. The code is final at DONE, so the record stops 20 ns
* after the second DONE near 975 ns.
let high = @vdd[dc]
compose en_wave values 0 0 5n 0 5.2n $&high 430n $&high 430.2n 0 537.25n 0 537.45n $&high
alter @vens[pwl] = en_wave

save v(en) v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
run
write enphase.raw v(en) v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
.endc
.end
