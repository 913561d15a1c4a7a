* tones: FM sidebands of a 1 MHz tone on VTUNE or on VCM_REF at a held tail code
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

* Start at full code, then hold code_b. DONE hands the tuning node to VTUNE
* at 15 ns, and the tone runs from t = 0: tone_node 1 puts it on the VTUNE
* source, 2 on the VCM_REF source.
.param t_en=2n code_a=31 code_b=6 t_step=20n t_done=15n
.param tone_node=1 tone_v=10m tone_f=1meg
.csparam tone_node={tone_node}

* Each tone source sits in series with the fixture's source, between its
* resistor and the pin, which is the same as adding the tone to the source.
XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNEP RST STROBE DEC DONE VCM_REFP VPK_REF IREF VDD 0
+ ikatank_analog
VTONET VTUNEP  VTUNE   sin(0 {tone_node == 1 ? tone_v : 0} {tone_f})
VTONEC VCM_REFP VCM_REF sin(0 {tone_node == 2 ? tone_v : 0} {tone_f})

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
