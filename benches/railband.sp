* railband: band change through an EN low pulse, with VTUNE held at one level

* ============================================================================
* railband.sp    Band change with the VTUNE pin at a rail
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
.param t_en=5n b0=0 b1=0 b2=0

* The fixture's VTUNE source holds vtune for the whole record, since its
* steps lie beyond it. The review run sets vtune to 0 V, 0.95 V or VDD.

* ----------------------------------------------------------------------------
* Clock, second seed and device
* ----------------------------------------------------------------------------
* 32 MHz bench clock, 0.2 ns edges, through 50 ohm; the first rising edge
* comes 11.25 ns after EN
VCLKS CLKS 0 pulse(0 {vdd+dvdd} {t_en+11.25n} 0.2n 0.2n 15.425n 31.25n)
RCLKS CLKS CLK 50

* The tank rings down while EN is low, so the second start gets the same
* seed as the first, 3 ns after EN rises again.
IKICK2 OUTN OUTP pulse(0 {kick} 608n 1p 1p 10p 1)

XDUT OUTP OUTN LOP LON EN CLK B0 B1 B2 VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 DONE
+ VCM_REF VPK_REF IREF VDD 0 ikatank

.tran 20p 1120n

.control
set num_threads=1
set filetype=binary

* EN and band steps
* The fixture's EN and band sources are steps, so they are replaced here by
* PWL waveforms: EN low from 505 ns to 605 ns, band code 0 to 7 at 555 ns.
let high = @vdd[dc]
compose en_wave values 0 0 5n 0 5.2n $&high 505n $&high 505.2n 0 605n 0 605.2n $&high
compose band_wave values 0 0 555n 0 555.2n $&high
alter @vens[pwl] = en_wave
alter @vb0s[pwl] = band_wave
alter @vb1s[pwl] = band_wave
alter @vb2s[pwl] = band_wave

save v(outp) v(outn) v(en) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
save v(vtune) v(xdut.xana.tune)
run
write railband.raw v(outp) v(outn) v(en) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(vdd) v(vtune) v(xdut.xana.tune)
.endc
.end
