* cmloop: common-mode loop gain, broken at VBP by voltage and current injection
.include circuits/osc_core.sp
.include circuits/tune_bias.sp
.include circuits/tail_dac.sp
.include circuits/vbn_filter.sp
.include circuits/cm_loop.sp
.include circuits/peak_detector.sp
.include circuits/comparator.sp
.include circuits/out_buffer.sp
.include benches/coil.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/fixture.sp
.include benches/drivers.sp
.param t_en=1n en0=1 code_a=5 code_b=5

* blocks wired as in ikatank_analog, with VBP split into VBPA (amplifier) and VBPB (core)
XDAC  TAIL IREF EN D0 D1 D2 D3 D4 VBNG VBN NBIAS VCM_REF VPK_REF VDD 0 tail_dac
XCORE OUTP OUTN TAIL VBPB VBN TUNE TUNEM TUNED B0 B1 B2 VDD 0 osc_core
XTUNE VTUNE TUNE TUNEM TUNED VCM_REF DONE EN NBIAS VDD 0 tune_bias
XCM   OUTP OUTN VCM_REF VBPA EN D0 D1 D2 D3 D4 NBIAS VDD 0 cm_loop
XDET  OUTP OUTN VCM_REF RST HOLD EN NBIAS VDD 0 peak_detector
XCMP  HOLD VPK_REF STROBE DEC EN NBIAS VDD 0 comparator
XBUF  OUTP OUTN LOP LON EN NBIAS VDD 0 out_buffer
XVBF  VBNG VBN DONE 0 vbn_filter

* Middlebrook injection: series voltage, then shunt current into the core side
VINJ VBPB VBPA DC 0 AC 1
IINJ 0 VBPB DC 0 AC 0

* start the operating point at the regulated common mode, not the latched state near VDD,
* and by gmin stepping at once, since a first Newton iteration from there took a
* varactor's charge expression out of range at ff_hot
.param vrest=0.95
.option noopiter
* Gmin is stepped by 1.2, not 10. Coarser steps let a Newton iteration take
* the outputs out of the varactors' range at one corner or another (ss_cold,
* ss_hot, ff_cold), and the run is lost to that error though it converges.
.option gminfactor=1.2

.ac dec 40 10k 1g
.control
set num_threads=1
op
run
let tv = -v(vbpa)/v(vbpb)
alter vinj acmag=0
alter iinj acmag=1
run
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
let loop_re = real(loop)
meas ac dc_gain_db find loop_db at=10k
meas ac dc_deg find loop_deg at=10k
meas ac dc_re find loop_re at=10k
meas ac ugb when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugb

* The return ratio of a negative feedback loop is positive at low frequency.
* A loop whose phase starts at 180 deg is positive feedback with no margin
* left, so the margin printed is the phase change from there, negative for
* any lag.
let sign = 2*(dc_re gt 0) - 1
if sign > 0
  let pm = 180 + phase_deg
else
  let pm = phase_deg - dc_deg
end
let ugb_mhz = ugb/1e6
echo "loop_dc_sign = $&sign"
echo "pm_deg = $&pm"
echo "ugb_mhz = $&ugb_mhz"
echo "loop_dc_db = $&dc_gain_db"
.endc
.end
