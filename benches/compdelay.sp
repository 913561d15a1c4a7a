* compdelay: comparator decision time at 5 mV and 1 mV

* ============================================================================
* compdelay.sp    Comparator delay and sign at small inputs
* ============================================================================

.include circuits/comparator.sp

.param vpk = 1.142
.param level = 0.2

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
Vsupply  VDD      0        {vdd}
Iref     0        NBIAS    20u
Rref     NBIAS    0        1meg
XMref    NBIAS    NBIAS    0  0  sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vpk      VPKS     0        {vpk}
Rpk      VPKS     VPK_REF  1k

* ----------------------------------------------------------------------------
* Hold input
* ----------------------------------------------------------------------------
* HOLD is driven like the detector's hold node, by a follower with the hold
* sink, its enable switch and capacitor, so that the kickback sees the same impedance on both
* inputs. The follower equals the replica, so HOLD lies exactly as far above
* the replica as its gate lies above the replica's gate.
Vgate    GATES    0        pwl(0 {level-5m} 80n {level-5m} 81n {level+5m}
+                              180n {level+5m} 181n {level-5m}
+                              280n {level-5m} 281n {level+1m}
+                              380n {level+1m} 381n {level-1m})
Rgate    GATES    GATE     8.3k
XCgate   GATE     0        sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6 MF=1
XMfollow VDD      GATE     HOLD  0  sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsink   SINK     NBIAS    0     0  sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsinkE  HOLD     VDD      SINK  0  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XChold   HOLD     0        sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* Strobes at 50, 150, 250, 350 and 450 ns. The first one presets DEC high,
* so every later decision toggles DEC.
Vstb     STBS     0        pulse(0 {vdd} 50n 0.1n 0.1n 15.525n 100n)
Rstb     STBS     STROBE   100

Xcomp    HOLD VPK_REF STROBE DEC VDD NBIAS VDD 0 comparator
* wire estimate and logic input
CDEC     DEC      0        5f

.control
set num_threads=1
save v(strobe) v(dec) v(vdd) v(xcomp.repl) v(xcomp.rg)

* ----------------------------------------------------------------------------
* Replica level
* ----------------------------------------------------------------------------
* The static replica output is where the detector's HOLD sits at the trip.
op
let replica = v(xcomp.repl)
let gate = v(xcomp.rg)
set replica_level = "$&replica"
set gate_level = "$&gate"
alterparam level = $gate_level
reset

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
tran 5p 470n 0 5p
meas tran supply find v(vdd) at=1n
let half = supply / 2
let low = supply / 10
let high = supply * 0.9
meas tran delay_p5 trig v(strobe) val=$&half rise=1 td=140n targ v(dec) val=$&low fall=1 td=140n
meas tran delay_m5 trig v(strobe) val=$&half rise=1 td=240n targ v(dec) val=$&high rise=1 td=240n
meas tran delay_p1 trig v(strobe) val=$&half rise=1 td=340n targ v(dec) val=$&low fall=1 td=340n
meas tran delay_m1 trig v(strobe) val=$&half rise=1 td=440n targ v(dec) val=$&high rise=1 td=440n
meas tran dec_p5 find v(dec) at=165n
meas tran dec_m5 find v(dec) at=265n
meas tran dec_p1 find v(dec) at=365n
meas tran dec_m1 find v(dec) at=465n

* ----------------------------------------------------------------------------
* Result
* ----------------------------------------------------------------------------
* p means HOLD above the replica (DEC 0 expected), m below it (DEC 1).
let delay = delay_p5 * 1e9
if delay_m5 > delay_p5
  let delay = delay_m5 * 1e9
end
let delay_1mv = delay_p1 * 1e9
if delay_m1 > delay_p1
  let delay_1mv = delay_m1 * 1e9
end
let sign_p5 = dec_p5 gt half
let sign_m5 = dec_m5 gt half
let sign_p1 = dec_p1 gt half
let sign_m1 = dec_m1 gt half
echo "hold_level_v = $replica_level"
echo "delay_ns = $&delay"
echo "delay_1mv_ns = $&delay_1mv"
echo "dec_p5mv = $&sign_p5"
echo "dec_m5mv = $&sign_m5"
echo "dec_p1mv = $&sign_p1"
echo "dec_m1mv = $&sign_m1"
.endc

.end
