* ============================================================================
* tune_bias.sp    Tuning-node hand-over and varactor well follower
* ============================================================================

.subckt tune_bias VTUNE TUNE TUNED VCM_REF DONE EN NBIAS VDD VSS

* ----------------------------------------------------------------------------
* Tuning node hand-over
* ----------------------------------------------------------------------------
* TUNE sits on VCM_REF while DONE is low, so the search always calibrates at
* the same tuning point, and follows VTUNE from DONE on.
XMDN DONEB DONE  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP DONEB DONE  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Low-threshold devices: a gate of nfet_01v8 and pfet_01v8 on 1.62 V at
* ss_cold is open between 0.8 V and 1.1 V (400 kOhm at 0.9 V). These stay
* under 1.7 kOhm over the whole range at every corner, 5.2 nV/rtHz beside the
* loop filter's 10 kOhm. Long channels, because at L = 0.35 the open PMOS let
* 1.9 uA from a pin at 1.98 V into VCM_REF at ff_hot, enough to flip a search
* decision; at L = 1 it lets 34 nA.
XMTN TUNE  DONE  VTUNE   VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XMTP TUNE  DONEB VTUNE   VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMHN TUNE  DONEB VCM_REF VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XMHP TUNE  DONE  VCM_REF VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* ----------------------------------------------------------------------------
* Upper group wells
* ----------------------------------------------------------------------------
* A follower puts the upper group's wells one VGS below TUNE and draws no
* current from the pin. The shift moves little over the corners (0.64 V at
* ff_hot to 0.75 V at ss_cold), so the group's step follows the varactor's.
* wide, for a shift of about 0.7 V
XMFL FD    TUNE  TUNED VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMFD FD    ENB   VDD   VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFE TUNED EN    SF    VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 uA, 5 uA per um at L = 1 as in the reference; the wells of the upper
* group, 0.3 pF, then follow a falling VTUNE at 65 mV/ns
XMFS SF    NBIAS VSS   VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TUNED rests on VSS while EN is low, with the follower's drain open
XMFK TUNED ENB   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN ENB   EN    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP ENB   EN    VDD   VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* TUNE and TUNED run some 60 um to the core
C1    TUNE     VSS    8f
C2    TUNED    VSS    8f
C3    DONEB    VSS    1f
C4    ENB      VSS    1f

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* Start the wells near their working levels. From ground, with the outputs
* set at VDD, the first Newton step at ss, 1.98 V, -20 C took the varactors'
* charge expression out of range for cosh.
.nodeset v(TUNE)=0.95 v(TUNED)=0.25

.ends tune_bias
