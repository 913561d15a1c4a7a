* ============================================================================
* tune_bias.sp    Tuning-node hand-over and varactor well followers
* ============================================================================

.subckt tune_bias VTUNE TUNE TUNEM TUNED VCM_REF DONE EN NBIAS VDD VSS

* ----------------------------------------------------------------------------
* Tuning node hand-over
* ----------------------------------------------------------------------------
* TUNE sits on VCM_REF while DONE is low, so the search always calibrates at
* the same tuning point, and follows VTUNE from DONE on.
XMDN DONEB DONE  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP DONEB DONE  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Low-threshold devices: a gate of nfet_01v8 and pfet_01v8 on 1.62 V at
* ss_cold is open between 0.8 V and 1.1 V (400 kOhm at 0.9 V). These conduct
* over the whole range at every corner, most resistive near mid-range at
* ss_cold; the model counts their noise in the tuning node's term beside the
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
* Followers put the wells of the upper and middle groups one VGS below TUNE
* and draw no current from the pin. At 1 MHz their noise reaches the tank
* through their groups' KVCO. Each has 40 um2 of gate for its flicker noise,
* as much as TUNE can carry: at 160 um2 the two gates slowed TUNE behind the
* tune bench's ramp through the pin's 10 kOhm. About 90 uA keeps the channel
* noise of follower and sink down. 10 nV/rtHz (upper) and 8 nV/rtHz (middle) on
* the wells at ff_hot with TUNE at 1.45 V, against 21 for the first build's
* W = 40, L = 0.5 follower on its 20 uA sink (follower bench).

* shift about 0.72 V at tt
XMFU FD    TUNE  TUNED VSS   sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* drain switch for both followers; at 1.62 V with TUNE at 1.6 V the middle
* follower still has 0.5 V above its VDSAT
XMFD FD    ENB   VDD   VDD   sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ----------------------------------------------------------------------------
* Middle group wells
* ----------------------------------------------------------------------------
* Shift about 0.56 V at tt. An lvt device in an isolated p-well with its body
* on its source, so that the body effect does not crowd its step against the
* upper group's.
XMFM FD    TUNE  TUNEM TUNEM sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* ----------------------------------------------------------------------------
* Follower sinks
* ----------------------------------------------------------------------------
* 80 uA to 95 uA each: three times the reference's W/L, and L = 4 carries
* more per square than the reference's L = 1. The wells of a group, up to
* 0.25 pF, then follow a falling TUNE at about 0.3 V/ns.
XMEM  TUNEM EN    SM    VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSM  SM    NBM   VSS   VSS sky130_fd_pr__nfet_01v8 W=48 L=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMEU  TUNED EN    SU    VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU  SU    NBU   VSS   VSS sky130_fd_pr__nfet_01v8 W=48 L=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* Each sink's gate takes NBIAS through its own low-pass, corner about
* 20 kHz, so the DAC reference's flicker noise stays off the wells. NBIAS is
* up while EN is low, so the filters settle before EN if EN stays low some
* 35 us, five time constants, after VDD and IREF come up.
XRFM  NBIAS NBM   VSS sky130_fd_pr__res_high_po W=0.35 L=2000
XCFM1 NBM   VSS       sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCFM2 NBM   VSS       sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRFU  NBIAS NBU   VSS sky130_fd_pr__res_high_po W=0.35 L=2000
XCFU1 NBU   VSS       sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCFU2 NBU   VSS       sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ----------------------------------------------------------------------------
* Rest state
* ----------------------------------------------------------------------------
* Both wells rest on VSS while EN is low, with the followers' drain open
XMKM TUNEM ENB   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKU TUNED ENB   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN ENB   EN    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP ENB   EN    VDD   VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* TUNE, TUNEM and TUNED run some 60 um to the core
C1    TUNE     VSS    8f
C2    TUNED    VSS    8f
C3    DONEB    VSS    1f
C4    ENB      VSS    1f
C5    TUNEM    VSS    8f

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* Start the wells near their working levels. From ground, with the outputs
* set at VDD, the first Newton step at ss, 1.98 V, -20 C took the varactors'
* charge expression out of range for cosh.
.nodeset v(TUNE)=0.95 v(TUNEM)=0.4 v(TUNED)=0.25

.ends tune_bias
