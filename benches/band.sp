* band: free-running frequency at full tail code on each band code
.include circuits/osc_core.sp
.include circuits/tune_bias.sp
.include circuits/tail_dac.sp
.include circuits/vbn_filter.sp
.include circuits/cm_loop.sp
.include circuits/peak_detector.sp
.include circuits/comparator.sp
.include circuits/out_buffer.sp
.include circuits/ikatank.sp
.include benches/coil.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/fixture.sp
.include benches/drivers.sp
.param t_en=2n

XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNE RST STROBE DEC DONE VCM_REF VPK_REF IREF VDD 0
+ ikatank_analog

* One start-up at band code 0, then band codes 1 to 7 in 40 ns segments
* from 100 ns and code 0 again from 380 ns, each read over the last 20 ns of
* its segment. Code 0 is read at the end, because 100 ns after EN its
* frequency is still settling (0.6 MHz in the last 10 ns at ss_cold).
.tran 5p 420n
.control
set num_threads=1
set filetype=binary

* band code sequence
let high = @vdd[dc]
compose b0_wave values 0 0 100n 0 100.2n $&high 140n $&high 140.2n 0 180n 0 180.2n $&high 220n $&high 220.2n 0 260n 0 260.2n $&high 300n $&high 300.2n 0 340n 0 340.2n $&high 380n $&high 380.2n 0
compose b1_wave values 0 0 140n 0 140.2n $&high 220n $&high 220.2n 0 300n 0 300.2n $&high 380n $&high 380.2n 0
compose b2_wave values 0 0 220n 0 220.2n $&high 380n $&high 380.2n 0
alter @vb0s[pwl] = b0_wave
alter @vb1s[pwl] = b1_wave
alter @vb2s[pwl] = b2_wave

save v(outp) v(outn)
run
write band.raw v(outp) v(outn)
.endc
.end
