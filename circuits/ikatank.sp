* ============================================================================
* ikatank.sp    Top level: analog blocks and calibration logic
* ============================================================================

* ----------------------------------------------------------------------------
* Analog part, codes and strobes as pins
* ----------------------------------------------------------------------------
.subckt ikatank_analog OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNE RST STROBE DEC
+ DONE VCM_REF VPK_REF IREF VDD VSS
XDAC  TAIL IREF EN D0 D1 D2 D3 D4 VBNG VBN NBIAS VCM_REF VPK_REF VDD VSS tail_dac
XCORE OUTP OUTN TAIL VBP VBN TUNE TUNEM TUNED B0 B1 B2 VDD VSS osc_core
XTUNE VTUNE TUNE TUNEM TUNED VCM_REF DONE EN NBIAS VDD VSS tune_bias
XCM   OUTP OUTN VCM_REF VBP EN D0 D1 D2 D3 D4 NBIAS VDD VSS cm_loop
XDET  OUTP OUTN VCM_REF RST HOLD EN NBIAS VDD VSS peak_detector
XCMP  HOLD VPK_REF STROBE DEC EN NBIAS VDD VSS comparator
XBUF  OUTP OUTN LOP LON EN NBIAS VDD VSS out_buffer
XVBF  VBNG VBN DONE VSS vbn_filter
.ends ikatank_analog

* ----------------------------------------------------------------------------
* Whole IP
* ----------------------------------------------------------------------------
.subckt ikatank OUTP OUTN LOP LON EN CLK B0 B1 B2 VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 DONE
+ VCM_REF VPK_REF IREF VDD VSS
XANA OUTP OUTN LOP LON EN CODE0 CODE1 CODE2 CODE3 CODE4 B0 B1 B2 VTUNE RST STROBE DEC
+ DONE VCM_REF VPK_REF IREF VDD VSS ikatank_analog
XLOG CLK EN DEC CODE0 CODE1 CODE2 CODE3 CODE4 RST STROBE DONE VDD VSS cal_logic
.ends ikatank
