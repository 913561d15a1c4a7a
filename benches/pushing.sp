* pushing: frequency against supply at band code 3, tail codes 0, 6 and 31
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
.param t_en=2n code_a=31 code_b=31 t_step=60n

XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNE RST STROBE DEC DONE VCM_REF VPK_REF IREF VDD 0
+ ikatank_analog

* The core starts at full code and steps to the code under test, so that code 0
* need not start on its own. 5 is the calibrated code at tt.
* A 10 ps step cap lowers every frequency alike, and moved the pushing of
* each code by under 1 % against 5 ps at tt, at about half the CPU time.
.tran 10p 200n
.control
set num_threads=1
set filetype=binary
save v(outp) v(outn)
foreach code 0 5 31
  alterparam code_b=$code
  alterparam dvdd=-0.05
  reset
  run
  write pushing_{$code}_low.raw v(outp) v(outn)
  destroy all
  alterparam dvdd=0.05
  reset
  run
  write pushing_{$code}_high.raw v(outp) v(outn)
  destroy all
end
.endc
.end
