* tune: tuning curves of the eight band codes from VTUNE ramps at a held tail code
.include circuits/osc_core.sp
.include circuits/tune_bias.sp
.include circuits/tail_dac.sp
.include circuits/cm_loop.sp
.include circuits/peak_detector.sp
.include circuits/comparator.sp
.include circuits/out_buffer.sp
.include circuits/ikatank.sp
.include benches/coil.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/fixture.sp
.include benches/drivers.sp

* Tail code 6 from EN on, near the calibrated codes of the corners; the
* start takes up to 45 ns at ss_cold. DONE hands the node to VTUNE at 15 ns.
* From 55 ns on, each 62 ns segment holds one band code, 0 to 7: 15 ns at
* VTUNE = 0 V, a ramp to 1.85 V over 40 ns and 5 ns there, so that the node
* itself covers 0.2 V to 1.6 V, then 2 ns back down while the band code
* steps. The ramps all run upwards, because the well follower pulls down only
* with its sink.
.param t_en=2n code_a=6 code_b=6 t_done=15n vtune=0

XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNE RST STROBE DEC DONE VCM_REF VPK_REF IREF VDD 0
+ ikatank_analog

* The 10 ps step cap lowers every frequency by about 0.16 % (4 MHz), alike
* for adjacent codes, so overlap and KVCO keep their values.
.tran 10p 550n
.control
set num_threads=1
set filetype=binary

* VTUNE and band code sequences
let high = @vdd[dc]
compose vt_wave values 0 0 70n 0 110n 1.85 115n 1.85 117n 0 132n 0 172n 1.85 177n 1.85 179n 0 194n 0 234n 1.85 239n 1.85 241n 0 256n 0 296n 1.85 301n 1.85 303n 0 318n 0 358n 1.85 363n 1.85 365n 0 380n 0 420n 1.85 425n 1.85 427n 0 442n 0 482n 1.85 487n 1.85 489n 0 504n 0 544n 1.85
compose b0_wave values 0 0 115n 0 115.2n $&high 177n $&high 177.2n 0 239n 0 239.2n $&high 301n $&high 301.2n 0 363n 0 363.2n $&high 425n $&high 425.2n 0 487n 0 487.2n $&high
compose b1_wave values 0 0 177n 0 177.2n $&high 301n $&high 301.2n 0 425n 0 425.2n $&high
compose b2_wave values 0 0 301n 0 301.2n $&high
alter @vtunes[pwl] = vt_wave
alter @vb0s[pwl] = b0_wave
alter @vb1s[pwl] = b1_wave
alter @vb2s[pwl] = b2_wave

save v(outp) v(outn) v(xdut.tune) v(xdut.tuned)
run
write tune.raw v(outp) v(outn) v(xdut.tune) v(xdut.tuned)
.endc
.end
