* ladder: amplitude and supply current with the tail code held, in calibrate's window

* ============================================================================
* ladder.sp    Amplitude at one held tail code
* ============================================================================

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

* Start-up at full code, then code_b from t_step on. The amplitude is read
* where calibrate reads it, 60 ns to 100 ns after its DONE at 423 ns. The
* cascode gates of the DAC still creep at ss_cold, so a bit that calibrate
* turns on late in its search reads a few mV lower there than here.
.param t_en=5n t_step=200n code_b=6

XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNE RST STROBE DEC DONE VCM_REF VPK_REF IREF VDD 0
+ ikatank_analog

.tran 20p 525n

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) i(vdd) v(vdd)
run
write ladder.raw v(outp) v(outn) i(vdd) v(vdd)
.endc
.end
