* ============================================================================
* out_buffer.sp    LO output buffer, resistor-loaded NMOS pair
* ============================================================================

.subckt out_buffer OUTP OUTN LOP LON EN NBIAS VDD VSS

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 16 um keeps the input under 31 fF, and 0.48 V in still gives 0.62 V out
XM1  LON   OUTP   TAIL  VSS  sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2  LOP   OUTN   TAIL  VSS  sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 140 um at 5 uA/um gives 0.7 mA
XM3  SINK  NBIAS  VSS   VSS  sky130_fd_pr__nfet_01v8 W=140 L=1 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
* enable switch on the drain side, so the mirror keeps its source at VSS;
* about 20 ohm, 14 mV of the tail's headroom at 0.7 mA
XM4  TAIL  EN     SINK  VSS  sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* The MIM holds TAIL at RF, so each device conducts in class AB around the
* mirror's mean current. Without it TAIL dips to 0.13 V at twice the LO
* frequency at ss_cold, below the mirror's 0.16 V saturation voltage, and the
* gain is 0.8 dB lower.
XCT  TAIL  VSS  sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* about 820 ohm, so 0.7 mA gives about 0.7 V differential into 50 fF
XR1  VDD   LOP    VSS   sky130_fd_pr__res_high_po W=1 L=1.4
XR2  VDD   LON    VSS   sky130_fd_pr__res_high_po W=1 L=1.4

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
C1   OUTP  VSS  2f
C2   OUTN  VSS  2f
C3   LOP   VSS  3f
C4   LON   VSS  3f
C5   TAIL  VSS  5f

.ends out_buffer
