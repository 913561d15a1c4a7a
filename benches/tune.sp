* tune: tuning curve of each band code from a slow VTUNE ramp at a held tail code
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

* Tail code 6 from EN on, near the calibrated codes of the corners. DONE
* hands the node to VTUNE at 15 ns, and VTUNE ramps from 0.15 V to 1.65 V
* from 50 ns to 110 ns, so that the node itself covers 0.2 V to 1.6 V.
.param t_en=2n code_a=6 code_b=6 t_done=15n
.param vtune=0.15 vtune_low=1.65 t_low=50n t_ramp=60n

XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNE RST STROBE DEC DONE VCM_REF VPK_REF IREF VDD 0
+ ikatank_analog

.tran 5p 115n
.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(xdut.tune) v(xdut.tuned)
foreach band 0 1 2 3 4 5 6 7
  let k = $band
  let bit2 = floor(k/4)
  let bit1 = floor((k - 4*bit2)/2)
  let bit0 = k - 4*bit2 - 2*bit1
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  reset
  run
  write tune_{$band}.raw v(outp) v(outn) v(xdut.tune) v(xdut.tuned)
  destroy all
end
.endc
.end
