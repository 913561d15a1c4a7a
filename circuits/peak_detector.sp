* ============================================================================
* peak_detector.sp    Differential peak detector with reset
* ============================================================================

.subckt peak_detector OUTP OUTN VCM_REF RST HOLD EN NBIAS VDD VSS

* ----------------------------------------------------------------------------
* Gate bias drop
* ----------------------------------------------------------------------------
* drop of 0.2 V at the sink current, same as the replica's
XRD   VCM_REF  VDET   VSS  sky130_fd_pr__res_high_po W=1 L=77
* long channel, so the drop tracks the replica's
XMD   SD       NBIAS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* enable switches on the drain side, so the sinks keep their source at VSS;
* about 1 kOhm, 10 mV at the sink currents
XMDE  VDET     EN     SD   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD   VDET     VSS    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* 148 fF and 7 kOhm: high-pass near 150 MHz, far above the common-mode
* loop, so a slow common-mode move after a code step is not held
XCCP  GP       OUTP   sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6 MF=1
XCCN  GN       OUTN   sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6 MF=1
XRBP  VDET     GP     VSS  sky130_fd_pr__res_high_po W=0.35 L=7.5
XRBN  VDET     GN     VSS  sky130_fd_pr__res_high_po W=0.35 L=7.5

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* short enough to charge the hold node within a cycle, L as in the replica
XMFP  VDD      GP     HOLD VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFN  VDD      GN     HOLD VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Hold node
* ----------------------------------------------------------------------------
* about 1 pF, the ripple stays below the comparator's resolution
XCH   HOLD     VSS    sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
* small sink, so the hold node sits near the peak
XMS   SS       NBIAS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSE  HOLD     EN     SS   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum switch, clears the hold node within a clock half period
XMR   HOLD     RST    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
C1    GP       VSS    2f
C2    GN       VSS    2f
C3    HOLD     VSS    5f

.ends peak_detector
