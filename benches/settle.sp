* settle: whole circuit from enable to done, continued to 2 us, with the bias nodes saved

* ============================================================================
* settle.sp    Calibrated amplitude and bias nodes over 2 us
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
.param t_en=5n

* ----------------------------------------------------------------------------
* Clock and device
* ----------------------------------------------------------------------------
* 32 MHz bench clock, 0.2 ns edges, through 50 ohm; the first rising edge
* comes 11.25 ns after EN
VCLKS CLKS 0 pulse(0 {vdd+dvdd} {t_en+11.25n} 0.2n 0.2n 15.425n 31.25n)
RCLKS CLKS CLK 50

XDUT OUTP OUTN LOP LON EN CLK B0 B1 B2 VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 DONE
+ VCM_REF VPK_REF IREF VDD 0 ikatank

* Same 20 ps step cap as calibrate, so that the first 525 ns match it.
.tran 20p 2u

.control
set num_threads=1
set filetype=binary

* ----------------------------------------------------------------------------
* Saved nodes
* ----------------------------------------------------------------------------
save v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd) v(vdd)

* tail DAC
save v(xdut.xana.vbn) v(xdut.xana.vbng) v(xdut.xana.tail) v(xdut.xana.nbias) v(xdut.xana.xdac.pbias)
save v(xdut.xana.xdac.vcas) v(xdut.xana.xdac.scas) v(xdut.xana.xdac.svbn)
save v(xdut.xana.xdac.gbase) v(xdut.xana.xdac.g0) v(xdut.xana.xdac.g1) v(xdut.xana.xdac.g2)
save v(xdut.xana.xdac.g3) v(xdut.xana.xdac.g4)
save v(xdut.xana.xdac.xb) v(xdut.xana.xdac.x0) v(xdut.xana.xdac.x1) v(xdut.xana.xdac.x2)
save v(xdut.xana.xdac.x3) v(xdut.xana.xdac.x4)

* core
save v(xdut.xana.vbp) v(xdut.xana.xcore.gnp) v(xdut.xana.xcore.gnn)
save v(xdut.xana.xcore.gpp) v(xdut.xana.xcore.gpn)
save v(xdut.xana.xcore.sb2p) v(xdut.xana.xcore.sb2n)

* common-mode loop
save v(xdut.xana.xcm.vff) v(xdut.xana.xcm.cms) v(xdut.xana.xcm.od) v(xdut.xana.xcm.otat)

* detector, comparator, buffer
save v(xdut.xana.hold) v(xdut.xana.xdet.vdet) v(xdut.xana.xdet.gp) v(xdut.xana.xdet.gn)
save v(xdut.xana.xcmp.repl) v(xdut.xana.xbuf.tail)

* supply current of each block, from the devices that connect to VDD
save @m.xdut.xana.xcore.xmp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xana.xcore.xmp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xana.xdac.xmpd.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xana.xdac.xmpc.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xana.xdac.xmpn.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xana.xcm.xmrp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xana.xcm.xml1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xana.xcm.xml2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xana.xdet.xmfp.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xdet.xmfn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xcmp.xmf.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xbuf.xm1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xbuf.xm2.msky130_fd_pr__nfet_01v8[id]

* tail current of each DAC segment
save @m.xdut.xana.xdac.xmcb.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xdac.xmc0.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xdac.xmc1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xdac.xmc2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xdac.xmc3.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xana.xdac.xmc4.msky130_fd_pr__nfet_01v8[id]

* enable and code switches of the cascode gates, and the mirrors below them
save @m.xdut.xana.xdac.xmgba.msky130_fd_pr__nfet_01v8[id] @m.xdut.xana.xdac.xmgba.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xana.xdac.xmgba.msky130_fd_pr__nfet_01v8[vgs]
save @m.xdut.xana.xdac.xmg0a.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xana.xdac.xmg0a.msky130_fd_pr__nfet_01v8[vgs]
save @m.xdut.xana.xdac.xmg3a.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xana.xdac.xmg3a.msky130_fd_pr__nfet_01v8[vgs]
save @m.xdut.xana.xdac.xmsb.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xana.xdac.xms0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xana.xdac.xms3.msky130_fd_pr__nfet_01v8[vdsat]

run
write settle.raw all
.endc
.end
