* cmnoise: output common-mode noise at 1 MHz, DONE high, held tail code
.include circuits/osc_core.sp
.include circuits/tune_bias.sp
.include circuits/tail_dac.sp
.include circuits/vbn_filter.sp
.include circuits/cm_loop.sp
.include circuits/peak_detector.sp
.include circuits/comparator.sp
.include circuits/out_buffer.sp
.include benches/coil.sp
.include benches/fixture.sp
* VTUNE level, 0.95 V or 1.45 V
.param en0=1 code=5 vtune=0.95

* held code, detector tracking, comparator idle, DONE high
VD0    D0     0 {vdd*(code - 2*floor(code/2))}
VD1    D1     0 {vdd*(floor(code/2) - 2*floor(code/4))}
VD2    D2     0 {vdd*(floor(code/4) - 2*floor(code/8))}
VD3    D3     0 {vdd*(floor(code/8) - 2*floor(code/16))}
VD4    D4     0 {vdd*floor(code/16)}
VRST   RST    0 0
VSTB   STROBE 0 0
VDONE  DONE   0 {vdd}

XDAC  TAIL IREF EN D0 D1 D2 D3 D4 VBNG VBN NBIAS VCM_REF VPK_REF VDD 0 tail_dac
XCORE OUTP OUTN TAIL VBP VBN TUNE TUNEM TUNED B0 B1 B2 VDD 0 osc_core
XTUNE VTUNE TUNE TUNEM TUNED VCM_REF DONE EN NBIAS VDD 0 tune_bias
XCM   OUTP OUTN VCM_REF VBP EN D0 D1 D2 D3 D4 NBIAS VDD 0 cm_loop
XDET  OUTP OUTN VCM_REF RST HOLD EN NBIAS VDD 0 peak_detector
XCMP  HOLD VPK_REF STROBE DEC EN NBIAS VDD 0 comparator
XBUF  OUTP OUTN LOP LON EN NBIAS VDD 0 out_buffer
XVBF  VBNG VBN DONE 0 vbn_filter

* output common mode, and a dummy input for the noise analysis
BCM  CM 0 V = (v(outp) + v(outn)) / 2
VNIN NIN 0 DC 0 AC 1

* operating point from the regulated common mode, by gmin stepping at once,
* as in the loop-gain bench
.param vrest=0.95
.option noopiter
* Gmin is stepped by 1.2, not 10. Coarser steps let a Newton iteration take
* the outputs out of the varactors' range at one corner or another (ss_cold,
* ss_hot, ff_cold), and the run is lost to that error though it converges.
.option gminfactor=1.2

.control
set num_threads=1
op
let level = (v(outp) + v(outn)) / 2
echo "cm_v = $&level"
let tuning = v(vtune)
echo "vtune_v = $&tuning"
noise v(cm) vnin lin 1 1meg 1meg 1
print all > cmnoise_sources.txt
let density_nv = 1e9*onoise_spectrum
echo "cm_1mhz_nv = $&density_nv"
noise v(cm) vnin dec 5 10k 10meg
setplot noise2
wrdata cmnoise_spectrum.txt onoise_spectrum
.endc
.end
