* ============================================================================
* osc_core.sp    Complementary LC core, band bank and varactors
* ============================================================================

.subckt osc_core OUTP OUTN TAIL VBP VBN VTUNE VTUNED B0 B1 B2 VDD VSS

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
* Gates on the outputs and wells on two quiet tuning nodes: VTUNE, and
* VTUNED one follower VGS below it, so that the C-V steps of the two groups
* fall in turn across the tuning range and need no bias network on the tank.
* Units of W = 5, L = 0.18, since a wider finger loses its Q in the poly.
* m= on this kit subcircuit gives the admittance of as many copies in
* ngspice 45 at the cost of one.

* lower group, step near VTUNE = 0.65 V at tt
XVLP OUTP VTUNE  VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=21
XVLN OUTN VTUNE  VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=21

* upper group, step near VTUNE = 1.3 V at tt
XVUP OUTP VTUNED VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=25
XVUN OUTN VTUNED VSS sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=25

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
* sets band code 3 near 2.43 GHz with device, load and drawn parasitics
XCF1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=22.7 L=22.7
XCF2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=22.7 L=22.7

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------
* one unit is 0.12 pF a side when on with the drawn fringe, so the top step
* stays below 80 MHz with MIM capacitance 11 % low; switch nodes rest at VSS,
* not VDD
XCB0P OUTP SB0P sky130_fd_pr__cap_mim_m3_1 W=8.53 L=8.53
XCB0N OUTN SB0N sky130_fd_pr__cap_mim_m3_1 W=8.53 L=8.53
* 16 um per unit gives Q above 40 at 2.44 GHz
XMB0 SB0P B0 SB0N VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRB0P SB0P VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRB0N SB0N VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20

XCB1P OUTP SB1P sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCB1N OUTN SB1N sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XMB1 SB1P B1 SB1N VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XRB1P SB1P VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRB1N SB1N VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20

XCB2P OUTP SB2P sky130_fd_pr__cap_mim_m3_1 W=17.05 L=17.05
XCB2N OUTN SB2N sky130_fd_pr__cap_mim_m3_1 W=17.05 L=17.05
XMB2 SB2P B2 SB2N VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XRB2P SB2P VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRB2N SB2N VSS VSS sky130_fd_pr__res_high_po W=0.35 L=20

.ends osc_core
