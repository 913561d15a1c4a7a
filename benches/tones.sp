* tones: FM sidebands of a 1 MHz tone on VTUNE, VCM_REF or VBN at a held tail code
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

* Start at full code, then hold code_b. DONE hands the tuning node to VTUNE
* and closes VBN's filter at 150 ns, when VBN lies within some 12 mV of its
* settled level, and the tone runs from t = 0: tone_node 1 puts it on the
* VTUNE source, 2 on the VCM_REF source, 3 on the core's VBN port.
.param t_en=2n code_a=31 code_b=6 t_step=20n t_done=150n
.param tone_node=1 tone_v=10m tone_f=1meg
.csparam tone_node={tone_node}

* The blocks of ikatank_analog as the top level wires them, so that a tone can
* sit in series with the core's VBN port, which is no pin. Each tone source
* sits in series with the fixture's source, between its resistor and the pin
* (the same as adding the tone to the source), or between the DAC's VBN and
* the core. tests/test_tones.py holds these lines to the top level's.
XDAC  TAIL IREF EN D0 D1 D2 D3 D4 VBNG VBN NBIAS VCM_REFP VPK_REF VDD 0 tail_dac
XCORE OUTP OUTN TAIL VBP VBNP TUNE TUNEM TUNED B0 B1 B2 VDD 0 osc_core
XTUNE VTUNEP TUNE TUNEM TUNED VCM_REFP DONE EN NBIAS VDD 0 tune_bias
XCM   OUTP OUTN VCM_REFP VBP EN D0 D1 D2 D3 D4 NBIAS VDD 0 cm_loop
XDET  OUTP OUTN VCM_REFP RST HOLD EN NBIAS VDD 0 peak_detector
XCMP  HOLD VPK_REF STROBE DEC EN NBIAS VDD 0 comparator
XBUF  OUTP OUTN LOP LON EN NBIAS VDD 0 out_buffer
XVBF  VBNG VBN DONE 0 vbn_filter
VTONET VTUNEP  VTUNE   sin(0 {tone_node == 1 ? tone_v : 0} {tone_f})
VTONEC VCM_REFP VCM_REF sin(0 {tone_node == 2 ? tone_v : 0} {tone_f})
VTONEB VBNP    VBN     sin(0 {tone_node == 3 ? tone_v : 0} {tone_f})

* Two tone periods after 195 ns of settling, at the 5 ps step that
* frequency needs
.tran 5p 2.2u
.control
set num_threads=1
set filetype=binary
save v(outp) v(outn)
run
write tones.raw v(outp) v(outn)
echo "tone_node = $&tone_node"
.endc
.end
