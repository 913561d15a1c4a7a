* ============================================================================
* cm_loop.sp    Output common-mode loop with code-driven replica
* ============================================================================

.subckt cm_loop OUTP OUTN VCM_REF VBP EN D0 D1 D2 D3 D4 NBIAS VDD VSS

* ----------------------------------------------------------------------------
* Common-mode sense
* ----------------------------------------------------------------------------
* 20 kOhm a side, about 100x the tank's half. Their thermal noise sets the
* output common mode inside the loop's bandwidth, which the varactors turn
* into phase noise; 40 kOhm gave 1 dB more at ff_hot.
XRSP OUTP CMS VSS sky130_fd_pr__res_high_po W=0.35 L=21
XRSN OUTN CMS VSS sky130_fd_pr__res_high_po W=0.35 L=21

* ----------------------------------------------------------------------------
* Replica of the tail DAC, 1/100 scale, and its diode
* ----------------------------------------------------------------------------
* long devices keep the small replica currents matched to the code
XMRB RB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMR0 R0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR1 R1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 R2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 R3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 R4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* code switches, ample headroom below VFF
XMWB VFS VDD RB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW0 VFS D0 R0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW1 VFS D1 R1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2 VFS D2 R2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3 VFS D3 R3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4 VFS D4 R4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable switch, about 1 kOhm at ss_cold, 25 mV at full code, well within
* the headroom of the L = 5 mirrors below VFF
XMWE VFF EN VFS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica diode at about 0.5 uA per um: its VSG is the pair's class-C bias near the
* calibrated code; in class C the needed bias moves only 80 mV over the codes
XMRP VFF VFF SRP VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XCVFF VFF VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
* about 1 kOhm at ss_cold, 25 mV at full code; L = 0.18 leaks 300x less
* than 0.15 at ff_hot
XMRE SRP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* 60 kOhm from the replica to VBP: the OTA trims by up to 0.9 V with loop gain to spare
XRFF VFF VBP VSS sky130_fd_pr__res_high_po W=0.35 L=63

* While EN is low the keeper alone holds VFF, and through the resistor VBP,
* at the full-code level, so the core restarts from its working bias. Its
* diode runs at the replica's full-code density, 1 uA per um, from a sink
* at the replica mirrors' length.
XMKP VFF VFF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKS VFF NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable inverter
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Trim amplifier
* ----------------------------------------------------------------------------
* 128 uA tail, off while EN is low. At EN the outputs fall from VDD to
* VCM_REF and the PMOS coupling capacitors hand about 2 pC to VBP, which a
* 32 uA tail took some 100 ns to restore, long enough to hold the start-up
* envelope 6 % to 9 % away from its final value.
XMTL OTAT NBIASF TS VSS sky130_fd_pr__nfet_01v8 W=25.6 L=1 nf=4 ad=3.712 as=5.568 pd=26.76 ps=40.14
XMTE TS EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail gate filter, 1 MOhm and 3.2 pF, corner near 50 kHz
* It keeps the flicker noise of NBIAS out of the tail current. NBIAS stays up
* while EN is low, so the capacitor is charged before an EN that comes some
* 16 us, five time constants, after VDD and IREF, and the tail starts at its
* full current.
XRTG NBIAS NBIASF VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCTG NBIASF VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* sensed common mode on the diode side, so a high common mode pushes VBP up.
* 48 um2 each against flicker noise. The gates load the 10 kOhm sense node,
* and every doubling of their area cost some 10 deg of margin at ss_cold.
XMI1 OD CMS OTAT VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMI2 VBP VCM_REF OTAT VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* 4 uA per um keeps OD 0.3 V above the pair's source at ss_cold and 1.62 V;
* at W = 2 the diode took 1.4 V and the OTA latched. Their noise is mostly
* thermal, so short loads cost little of it and move the mirror pole up.
XML1 OD OD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XML2 VBP OD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* the PMOS gate network behind the gate resistors sets the dominant pole;
* this capacitor only holds VBP against the 2f0 current of those resistors.
* At 0.5 pF its pole with the OTA's output took 10 deg of margin.
XCVBP VBP VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* VBP runs some 80 um to the core's gate resistors
C1    OUTP     VSS    1f
C2    OUTN     VSS    1f
C3    CMS      VSS    3f
C4    VBP      VSS    15f
C5    OD       VSS    2f
C6    OTAT     VSS    2f
C7    VFF      VSS    3f
C8    VFS      VSS    1f

.ends cm_loop
