* tune: tuning curves of the eight band codes from VTUNE ramps at a held tail code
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

* Tail code 6 from EN on, near the calibrated codes of the corners; the
* start takes up to 45 ns at ss_cold. DONE hands the node to VTUNE and closes
* VBN's filter at 150 ns, when VBN has recovered from the start's kick to
* within some 12 mV at ss_hot, as it has at the end of a search; a filter
* closed during the kick holds VBN low for microseconds. From 185 ns on, each
* 62 ns segment holds one band code, 0 to 7: 15 ns at
* VTUNE = 0 V, a ramp to 1.85 V over 40 ns and 5 ns there, so that the node
* itself covers 0.2 V to 1.6 V, then 2 ns back down while the band code
* steps. The ramps all run upwards, because the well follower pulls down only
* with its sink.
.param t_en=2n code_a=6 code_b=6 t_done=150n vtune=0

XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNE RST STROBE DEC DONE VCM_REF VPK_REF IREF VDD 0
+ ikatank_analog

* The 10 ps step cap lowers every frequency by about 0.16 % (4 MHz), alike
* for adjacent codes, so overlap and KVCO keep their values.
.tran 10p 680n
.control
set num_threads=1
set filetype=binary

* VTUNE and band code sequences
let high = @vdd[dc]
compose vt_wave values 0 0 200n 0 240n 1.85 245n 1.85 247n 0 262n 0 302n 1.85 307n 1.85 309n 0 324n 0 364n 1.85 369n 1.85 371n 0 386n 0 426n 1.85 431n 1.85 433n 0 448n 0 488n 1.85 493n 1.85 495n 0 510n 0 550n 1.85 555n 1.85 557n 0 572n 0 612n 1.85 617n 1.85 619n 0 634n 0 674n 1.85
compose b0_wave values 0 0 245n 0 245.2n $&high 307n $&high 307.2n 0 369n 0 369.2n $&high 431n $&high 431.2n 0 493n 0 493.2n $&high 555n $&high 555.2n 0 617n 0 617.2n $&high
compose b1_wave values 0 0 307n 0 307.2n $&high 431n $&high 431.2n 0 555n 0 555.2n $&high
compose b2_wave values 0 0 431n 0 431.2n $&high
alter @vtunes[pwl] = vt_wave
alter @vb0s[pwl] = b0_wave
alter @vb1s[pwl] = b1_wave
alter @vb2s[pwl] = b2_wave

save v(outp) v(outn) v(xdut.tune) v(xdut.tuned)
run
write tune.raw v(outp) v(outn) v(xdut.tune) v(xdut.tuned)
.endc
.end
