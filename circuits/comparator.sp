* ============================================================================
* comparator.sp    Replica follower and StrongARM comparator with latch
* ============================================================================

.subckt comparator HOLD VPK_REF STROBE DEC EN NBIAS VDD VSS

* ----------------------------------------------------------------------------
* Replica follower
* ----------------------------------------------------------------------------
* drop, sink, filter, follower and enable switches copy the detector's
XRD   VPK_REF  VRG    VSS  sky130_fd_pr__res_high_po W=1 L=77
XMD   SD       NBIAS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDE  VRG      EN     SD   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD   VRG      VSS    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XRB   VRG      RG     VSS  sky130_fd_pr__res_high_po W=0.35 L=7.5
XCG   RG       VSS    sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6 MF=1
XMF   VDD      RG     REPL VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* equal to the hold capacitor, so kickback is common to both inputs
XCH   REPL     VSS    sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XMS   SS       NBIAS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSE  REPL     EN     SS   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Strobe inverter
* ----------------------------------------------------------------------------
* inverted strobe drives the tail and the resets
XMSP  SB       STROBE VDD  VDD  sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN  SB       STROBE VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* StrongARM
* ----------------------------------------------------------------------------
* tail well above the input pair's need at 1.62 V
XMT   S        SB     VDD  VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long and wide inputs, offset sigma within 4 mV
XMIH  DH       HOLD   S    VDD  sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIR  DR       REPL   S    VDD  sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* small regeneration devices, fast latch
XMLH  OH       OR     DH   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLR  OR       OH     DR   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH  OH       OR     VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR  OR       OH     VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* resets while STROBE is low
XMRDH DH       SB     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRDR DR       SB     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMROH OH       SB     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMROR OR       SB     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* Both inverters sit in the same state at every strobe, so the StrongARM
* outputs see a load that does not depend on the previous decision.
XMHP  OHB      OH     VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN  OHB      OH     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP  ORB      OR     VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN  ORB      OR     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
XMQP1 Q        OHB    VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP2 Q        QB     VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN1 Q        OHB    NQ   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN2 NQ       QB     VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP1 QB       ORB    VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 QB       Q      VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN1 QB       ORB    NQB  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN2 NQB      Q      VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP  DEC      QB     VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON  DEC      QB     VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
C1    RG       VSS    2f
C2    REPL     VSS    5f
C3    S        VSS    2f
C4    DH       VSS    1f
C5    DR       VSS    1f
C6    OH       VSS    2f
C7    OR       VSS    2f

.ends comparator
