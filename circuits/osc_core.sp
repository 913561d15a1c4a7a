* ============================================================================
* osc_core.sp    Complementary LC core, band bank and varactors
* ============================================================================

.subckt osc_core OUTP OUTN TAIL VBP VBN VTUNE VTUNEM VTUNED B0 B1 B2 VDD VSS

* ----------------------------------------------------------------------------
* NMOS cross-coupled pair
* ----------------------------------------------------------------------------
* 128 um in 8 um fingers: at 0.25 V of gate swing the pair conducted for
* 149 deg at tt before the varactors (155 deg with them); twice the width
* of the first cut, which ran 158 deg
XMN1 OUTP GNP TAIL VSS sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
XMN2 OUTN GNN TAIL VSS sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
* 1.27 pF, coupling ratio near 0.8. More coupling narrows the angle, but
* drags the gates further below VBN when the outputs fall from VDD at EN
XCN1 OUTN GNP sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCN2 OUTP GNN sky130_fd_pr__cap_mim_m3_1 W=25 L=25
* 5 kOhm: the gates recover from that fall within about 8 ns, so the DAC
* does not sit in triode while the output common mode settles
XRN1 GNP VBN VSS sky130_fd_pr__res_high_po W=0.35 L=5
XRN2 GNN VBN VSS sky130_fd_pr__res_high_po W=0.35 L=5

* ----------------------------------------------------------------------------
* PMOS cross-coupled pair
* ----------------------------------------------------------------------------
* 192 um, 3x the NMOS density. Wider pairs and larger coupling narrow the
* angle a little, but the charge that VBP must move through the gate
* resistors grows with them and the common-mode loop slows (design notes)
XMP1 OUTP GPP VDD VDD sky130_fd_pr__pfet_01v8 W=192 L=0.15 nf=48 ad=27.84 as=29.0 pd=205.92 ps=214.5
XMP2 OUTN GPN VDD VDD sky130_fd_pr__pfet_01v8 W=192 L=0.15 nf=48 ad=27.84 as=29.0 pd=205.92 ps=214.5
XCP1 OUTN GPP sky130_fd_pr__cap_mim_m3_1 W=27 L=27
XCP2 OUTP GPN sky130_fd_pr__cap_mim_m3_1 W=27 L=27
* 6 kOhm: light tank loading, gate pole of the common-mode loop near 14 MHz
XRP1 GPP VBP VSS sky130_fd_pr__res_high_po W=0.35 L=6
XRP2 GPN VBP VSS sky130_fd_pr__res_high_po W=0.35 L=6

* ----------------------------------------------------------------------------
* Tail capacitor
* ----------------------------------------------------------------------------
* 3.6 pF total, so that 11 % high MIM still stays well below the squegging
* bound of about 5 pF
XCT1 TAIL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2 TAIL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ----------------------------------------------------------------------------
* Tuning varactors
* ----------------------------------------------------------------------------
* Gates on the outputs and wells on three quiet tuning nodes: VTUNE, and
* VTUNEM and VTUNED a follower VGS below it (about 0.59 V and 0.74 V at tt),
* so that the C-V steps of the groups fall in turn across the tuning range
* and need no bias network on the tank. Sizes come from make groups, which
* asks for 55 MHz of fine range at ss_cold on the lowest band code with the
* least KVCO peak at ff_hot. Units of W = 5, L = 0.18, since a wider finger
* loses its Q in the poly. m= on this kit subcircuit gives the admittance of
* as many copies in ngspice 45 at the cost of one.

* lower group, step near VTUNE = 0.67 V at tt
XVLP OUTP VTUNE  VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=17
XVLN OUTN VTUNE  VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=17

* middle group, step near VTUNE = 1.26 V at tt
XVMP OUTP VTUNEM VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=8
XVMN OUTN VTUNEM VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=8

* upper group, step near VTUNE = 1.49 V at tt
XVUP OUTP VTUNED VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=13
XVUN OUTN VTUNED VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=13

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
* sets band code 3 near 2.44 GHz at VTUNE = 0.95 V with device, load and
* drawn parasitics
XCF1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=24.01 L=24.01
XCF2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=24.01 L=24.01

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------
* One unit is about 95 fF a side when on with the drawn fringe, for steps
* of 40 MHz to 47 MHz. Band code 0 then stays at 2.508 GHz or above
* (ss_cold) and band code 7 at 2.374 GHz or below (ff_hot), 28 MHz and
* 26 MHz beyond band_high and band_low. Switch nodes rest at VSS, not VDD.
XCB0P OUTP SB0P sky130_fd_pr__cap_mim_m3_1 W=7.38 L=7.38
XCB0N OUTN SB0N sky130_fd_pr__cap_mim_m3_1 W=7.38 L=7.38
* 12 um per unit, scaled with the capacitor from 16 um, which gave Q above 40
* at 2.44 GHz
XMB0 SB0P B0 SB0N VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XRB0P SB0P VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRB0N SB0N VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20

XCB1P OUTP SB1P sky130_fd_pr__cap_mim_m3_1 W=10.47 L=10.47
XCB1N OUTN SB1N sky130_fd_pr__cap_mim_m3_1 W=10.47 L=10.47
XMB1 SB1P B1 SB1N VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XRB1P SB1P VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRB1N SB1N VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20

XCB2P OUTP SB2P sky130_fd_pr__cap_mim_m3_1 W=14.77 L=14.77
XCB2N OUTN SB2N sky130_fd_pr__cap_mim_m3_1 W=14.77 L=14.77
XMB2 SB2P B2 SB2N VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XRB2P SB2P VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRB2N SB2N VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20

.ends osc_core
