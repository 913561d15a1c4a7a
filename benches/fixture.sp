* ============================================================================
* fixture.sp    Bench sources, references, coil and LO loads
* ============================================================================

* VPK_REF centres the calibrated amplitude at tt on 0.60 V (trip near 0.56 V)
.param b0=1 b1=1 b2=0 vpk_ref=1.142 t_en=20n dvdd=0 en0=0 kick=6u

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
VDD VDD 0 {vdd+dvdd}
* IREF has a supply of its own, so that i(VDD) is the IP's current alone
VIREFS IREFS 0 {vdd+dvdd}
IREF IREFS IREF 20u
RIREF IREFS IREF 1meg
VCMS VCMS 0 0.95
RCMS VCMS VCM_REF 1k
VPKS VPKS 0 {vpk_ref}
RPKS VPKS VPK_REF 1k

* ----------------------------------------------------------------------------
* Tuning voltage
* ----------------------------------------------------------------------------
* An unfiltered loop-filter resistor of 10 kOhm. VTUNE holds vtune, moves to
* vtune_low at t_low and to vtune_high at t_high, each over t_ramp.
.param vtune=0.95 vtune_low=0.2 vtune_high=1.6 t_low=1 t_high=2 t_ramp=1n
VTUNES VTUNES 0 pwl(0 {vtune} {t_low} {vtune} {t_low+t_ramp} {vtune_low} {t_high} {vtune_low}
+ {t_high+t_ramp} {vtune_high})
XRTUNE VTUNES VTUNE 0 sky130_fd_pr__res_high_po W=0.35 L=9.3

* ----------------------------------------------------------------------------
* Enable and band code
* ----------------------------------------------------------------------------
VENS ENS 0 pwl(0 {en0*(vdd+dvdd)} {t_en} {en0*(vdd+dvdd)} {t_en+0.2n} {vdd+dvdd})
RENS ENS EN 1k
VB0S B0S 0 {b0*(vdd+dvdd)}
RB0S B0S B0 1k
VB1S B1S 0 {b1*(vdd+dvdd)}
RB1S B1S B1 1k
VB2S B2S 0 {b2*(vdd+dvdd)}
RB2S B2S B2 1k

* The outputs rest at VDD while EN is low. Starting the operating point there
* keeps the varactors' charge expressions in range on the first iteration.
.param vrest={vdd+dvdd}
.nodeset v(outp)={vrest} v(outn)={vrest}

* ----------------------------------------------------------------------------
* Start-up seed
* ----------------------------------------------------------------------------
* 6 uA for 10 ps, 3 ns after EN: 60 aC, about 50 uV across the tank, near
* its kT/C level, so start-up does not ride on a large initial condition
IKICK OUTN OUTP pulse(0 {kick} {t_en+3n} 1p 1p 10p 1)

* ----------------------------------------------------------------------------
* Coil and LO loads
* ----------------------------------------------------------------------------
XL OUTP OUTN coil
* 50 fF a side
XCLP LOP 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCLN LON 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
