* ============================================================================
* tail_dac.sp    5-bit cascoded NMOS tail current DAC
* ============================================================================

.subckt tail_dac TAIL IREF EN D0 D1 D2 D3 D4 VBNG VBN NBIAS VCM_REF VPK_REF VDD VSS

* ----------------------------------------------------------------------------
* Reference and bias branches
* ----------------------------------------------------------------------------
* NBIAS stays up while EN is low, because IREF feeds it from its own supply.
* Pulled to VSS, its 5 pF of mirror gates would take some 200 ns to recharge
* from 20 uA at every enable.
* 20 uA reference, 5 uA per um at L = 1
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* short link from the pin to the bias net, a few mV at 20 uA
XRNB IREF NBIAS VSS sky130_fd_pr__res_high_po W=1 L=0.5
XMBP PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD DPD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 uA and 100 uA: the cascode and pair gate nodes recover from code steps
* within a few ns, not tens
XMPC DPC PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMPN DPN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* While EN is low the three PMOS drains are open and XMBP holds PBIAS at VSS.
* At EN the diode pulls PBIAS up from below, its fast direction.
* 10 uA for a few mV, PBIAS sits low enough for an NMOS switch
XMSD DPD EN PBIAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS, because VCAS and VBN sit too high for an NMOS switch at 1.62 V. About
* 3 kOhm and 300 ohm at ss_cold (0.17 V and 30 mV), which the mirrors'
* headroom still absorbs. L = 0.18 leaks 300x less than 0.15 at ff_hot.
XMSPC DPC ENB VCAS VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMSPN DPN ENB VBNG VDD sky130_fd_pr__pfet_01v8 W=40 L=0.18 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* The diode stacks are opened at the bottom while EN is low, and VCAS and VBN
* are parked on the reference pins closest to their working levels, which
* carry leakage only. VBN then restarts within about 0.1 V of its level
* instead of charging its 1.8 pF from VSS at 100 uA.

* cascode gate: VGS of a cascode-density diode plus about 0.23 V, so the
* mirrors keep some 60 mV above their 0.16 V saturation voltage at ss_cold
XMCD VCAS VCAS SCAS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRCS SCAS SCASB VSS sky130_fd_pr__res_high_po W=1.41 L=21
* wide, so it adds 2 mV to VCAS; a few mV of VBN moves the calibrated amplitude
XMSC SCASB EN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* leakage only
XMKC VCAS ENB VCM_REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCCAS VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* pair gate bias near 1.12 V: VGS of a pair-density diode plus about 0.35 V,
* so TAIL sits near 0.4 V and the DAC keeps its compliance
XMND VBNG VBNG SVBN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRBN SVBN SVBNB VSS sky130_fd_pr__res_high_po W=2.82 L=34
XMSN SVBNB EN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMKN VBNG ENB VPK_REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 1.8 pF on the core's side of VBN's filter (vbn_filter), which holds VBN
* at RF and with the filter's 1.9 MOhm sets its pole near 47 kHz
XCVBN VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMEI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* At EN every sink on NBIAS leaves triode for saturation and hands back about
* a third of its channel charge, which lifted NBIAS by 50 mV for some 100 ns
* and the amplitude with it. The dummy's channel forms as KD falls and takes
* that charge back. 150 um2, a third of the gated sinks' gate area outside
* this block.
XMKD KD NBIAS KD VSS sky130_fd_pr__nfet_01v8 W=15 L=10 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* own inverter, so the 1.3 pF of the dummy does not slow ENB
XMKI1 KD EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKI2 KD EN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Enable and code gating of the cascode gates
* ----------------------------------------------------------------------------
* Transmission gates from VCAS. VCAS sits near 0.95 V, where an NMOS pass
* with its gate at 1.62 V ends 0.26 V below threshold at ss_cold and leaves
* the last 50 mV of a cascode gate to creep for microseconds. The NMOS
* charges the gate fast from VSS, and a PMOS in a well tied to VCAS, free of
* body effect, finishes it. L = 0.18 for leakage while EN is low.
* base segment, on with EN
XMGBA GBASE EN VCAS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGBE GBASE ENB VCAS VCAS sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMGBD GBASE ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit k: series gates on D and EN, parallel pull-down on either low; the
* inverter's PMOS at L = 0.18, since the code is held at 31 while EN is low
* and L = 0.15 leaks 44 nA per um at ff_hot
XMI0N D0B D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P D0B D0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0A G0 D0 P0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0B P0 EN VCAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0E G0 D0B Q0 VCAS sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG0F Q0 ENB VCAS VCAS sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG0C G0 D0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG0D G0 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMI1N D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P D1B D1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1A G1 D1 P1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1B P1 EN VCAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1E G1 D1B Q1 VCAS sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1F Q1 ENB VCAS VCAS sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1C G1 D1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1D G1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMI2N D2B D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P D2B D2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2A G2 D2 P2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2B P2 EN VCAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2E G2 D2B Q2 VCAS sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2F Q2 ENB VCAS VCAS sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2C G2 D2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2D G2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMI3N D3B D3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P D3B D3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3A G3 D3 P3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3B P3 EN VCAS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3E G3 D3B Q3 VCAS sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMG3F Q3 ENB VCAS VCAS sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMG3C G3 D3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3D G3 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMI4N D4B D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4P D4B D4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4A G4 D4 P4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG4B P4 EN VCAS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG4E G4 D4B Q4 VCAS sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMG4F Q4 ENB VCAS VCAS sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMG4C G4 D4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG4D G4 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Current segments
* ----------------------------------------------------------------------------
* mirrors at L = 1 for matching, 10 um per 50 uA LSB; the 0.9 mA base keeps code 0 oscillating
XMSB XB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=1 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8
XMS0 X0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS1 X1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMS2 X2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMS3 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMS4 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* cascodes at the mirror width and minimum length: low VDSAT for compliance
XMCB TAIL GBASE XB VSS sky130_fd_pr__nfet_01v8 W=180 L=0.15 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8
XMC0 TAIL G0 X0 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC1 TAIL G1 X1 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMC2 TAIL G2 X2 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMC3 TAIL G3 X3 VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMC4 TAIL G4 X4 VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* TAIL and VBN run some 100 um to the core, NBIAS to every block
C1    TAIL     VSS    20f
C2    VBN      VSS    10f
C3    NBIAS    VSS    10f
C4    VCAS     VSS    5f
C5    GBASE    VSS    2f
C6    G0       VSS    1f
C7    G1       VSS    1f
C8    G2       VSS    1f
C9    G3       VSS    1f
C10   G4       VSS    1f
C11   PBIAS    VSS    2f

.ends tail_dac
