* code0: amplitude after a step from full tail code to code 0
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
.param t_en=2n code_a=31 code_b=0 t_step=60n

XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNE RST STROBE DEC DONE VCM_REF VPK_REF IREF VDD 0
+ ikatank_analog

* A 10 ps step cap moved the amplitude by under 0.1 % against 5 ps at tt,
* ss_cold and ff_hot, and takes about 40 % of the CPU time.
.tran 10p 260n
.control
set num_threads=1
set filetype=binary
save v(outp) v(outn)
run
write code0.raw v(outp) v(outn)
.endc
.end
