* ============================================================================
* vbn_filter.sp    Low-pass from the VBN generator to the pair's gate bias
* ============================================================================

* The tail DAC's generator VBNG reaches the core's VBN through 1.9 MOhm, with
* the tail DAC's 1.8 pF on VBN: a pole near 47 kHz. The reference branch,
* mirrored ten times into the generator's diode, puts some 230 nV/rtHz at
* 1 MHz on VBNG, and the carrier moves with VBN by 9 MHz/V to 28 MHz/V; the
* filter leaves a twentieth of that noise at 1 MHz, and the resistor's own
* noise is some 8 nV/rtHz there. The block stands last in the top level, so
* that the mismatch samples of every other device draw as they did before
* it.
.subckt vbn_filter VBNG VBN DONE VSS

XRFN VBNG VBN VSS sky130_fd_pr__res_high_po W=0.35 L=2000

* While DONE is low the PMOS bypasses the resistor, so VBN follows the
* generator through the start and the kicks of every code step; from DONE on
* the code holds and the filter takes over at VBNG's level. Its well on VBNG
* spares it the body effect. Wide, so that its 0.4 kOhm at ss_cold adds only
* 7 % to the generator's 5.7 kOhm, since the start-up envelope follows VBN's
* recovery from the start's kick. Its channel and overlap charge lift VBN by
* 1 mV to 3 mV as it opens.
XMBY VBNG DONE VBN VBNG sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* VBNG runs a few um from the tail DAC's diode
C1    VBNG     VSS    5f

.ends vbn_filter
