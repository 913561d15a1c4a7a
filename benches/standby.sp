* standby: supply current of the whole IP with EN held low

* ============================================================================
* standby.sp    Supply current with EN held low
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

* EN rises only after the record, and the seed with it
.param t_en=1

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* The clock keeps running, since the system need not stop it in standby.
VCLKS CLKS 0 pulse(0 {vdd+dvdd} 11.25n 0.2n 0.2n 15.425n 31.25n)
RCLKS CLKS CLK 50

XDUT OUTP OUTN LOP LON EN CLK B0 B1 B2 VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 DONE
+ VCM_REF VPK_REF IREF VDD 0 ikatank

* ----------------------------------------------------------------------------
* Record
* ----------------------------------------------------------------------------
* The current is read from a transient. A failed operating point would turn
* into a transient one, and its drift would then show in the window. The
* reference pins' currents are printed too, because VCAS and VBN rest on them.
.tran 1n 2u 0 5n
.control
set num_threads=1
save i(vdd) i(vcms) i(vpks)
run
meas tran supply avg i(vdd) from=1u to=2u
meas tran common_mode avg i(vcms) from=1u to=2u
meas tran peak avg i(vpks) from=1u to=2u
let i_standby_ua = -1e6*supply
let i_vcm_ref_ua = -1e6*common_mode
let i_vpk_ref_ua = -1e6*peak
echo "i_standby_ua = $&i_standby_ua"
echo "i_vcm_ref_ua = $&i_vcm_ref_ua"
echo "i_vpk_ref_ua = $&i_vpk_ref_ua"
.endc
.end
