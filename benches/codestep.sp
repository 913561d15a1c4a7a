* codestep: common mode and HOLD after a tail-code step, against their settled values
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
.param t_en=2n t_step=150n t_decide=150n t_settled=400n

XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNE RST STROBE DEC DONE VCM_REF VPK_REF IREF VDD 0
+ ikatank_analog

.tran 8p 470n
.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(xdut.hold)
* each case is written as code_a * 100 + code_b
foreach step 3116 1624 1608 1314
  let code_from = floor($step/100)
  let code_to = $step - 100*code_from
  alterparam code_a=$&code_from
  alterparam code_b=$&code_to
  reset
  run
  write codestep_{$step}.raw v(outp) v(outn) v(xdut.hold)
  destroy all
end
.endc
.end
