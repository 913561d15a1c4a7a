* ladder: amplitude and supply current with the tail code held, in calibrate's window

* ============================================================================
* ladder.sp    Amplitude at one held tail code
* ============================================================================

.include circuits/osc_core.sp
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

* Start-up at full code, then code_b from t_step on. Enable, step and record
* follow calibrate, whose search ends near code_b from about 200 ns, so the
* window of 483 ns to 523 ns sees the same slow bias history.
.param t_en=5n t_step=200n code_b=6

XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 RST STROBE DEC VCM_REF VPK_REF IREF VDD 0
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
