* ============================================================================
* drivers.sp    Tail code, reset and strobe through kit buffers
* ============================================================================

* The code steps from code_a to code_b at t_step. Each bit reaches the analog
* through sky130_fd_sc_hd__buf_2, as it does from the logic.
.param code_a=31 code_b=31 t_step=1
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

VC0S C0S 0 pwl(0 {vdd*bit(code_a,1)} {t_step} {vdd*bit(code_a,1)} {t_step+0.1n} {vdd*bit(code_b,1)})
VC1S C1S 0 pwl(0 {vdd*bit(code_a,2)} {t_step} {vdd*bit(code_a,2)} {t_step+0.1n} {vdd*bit(code_b,2)})
VC2S C2S 0 pwl(0 {vdd*bit(code_a,4)} {t_step} {vdd*bit(code_a,4)} {t_step+0.1n} {vdd*bit(code_b,4)})
VC3S C3S 0 pwl(0 {vdd*bit(code_a,8)} {t_step} {vdd*bit(code_a,8)} {t_step+0.1n} {vdd*bit(code_b,8)})
VC4S C4S 0 pwl(0 {vdd*bit(code_a,16)} {t_step} {vdd*bit(code_a,16)} {t_step+0.1n} {vdd*bit(code_b,16)})
XBC0 C0S 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_2
XBC1 C1S 0 0 VDD VDD D1 sky130_fd_sc_hd__buf_2
XBC2 C2S 0 0 VDD VDD D2 sky130_fd_sc_hd__buf_2
XBC3 C3S 0 0 VDD VDD D3 sky130_fd_sc_hd__buf_2
XBC4 C4S 0 0 VDD VDD D4 sky130_fd_sc_hd__buf_2

* Two decisions at the logic's timing, from t_decide and t_settled: reset for one
* clock period, 15.6 ns of tracking, then a strobe for half a period. By default
* they lie beyond every record, so the detector tracks and the comparator idles.
.param t_decide=1 t_settled=2 t_period=31.25n
VRSTS RSTS 0 pwl(0 0 {t_decide} 0 {t_decide+0.1n} {vdd} {t_decide+t_period} {vdd}
+ {t_decide+t_period+0.1n} 0 {t_settled} 0 {t_settled+0.1n} {vdd} {t_settled+t_period} {vdd}
+ {t_settled+t_period+0.1n} 0)
XBRST RSTS 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
VSTBS STBS 0 pwl(0 0 {t_decide+1.5*t_period} 0 {t_decide+1.5*t_period+0.1n} {vdd}
+ {t_decide+2*t_period} {vdd} {t_decide+2*t_period+0.1n} 0
+ {t_settled+1.5*t_period} 0 {t_settled+1.5*t_period+0.1n} {vdd}
+ {t_settled+2*t_period} {vdd} {t_settled+2*t_period+0.1n} 0)
XBSTB STBS 0 0 VDD VDD STROBE sky130_fd_sc_hd__buf_2

* DONE rises at t_done and hands the tuning node to VTUNE, as the logic does
* after its search. By default it stays low, so the node rests on VCM_REF.
.param t_done=1
VDONES DONES 0 pwl(0 0 {t_done} 0 {t_done+0.1n} {vdd})
XBDONE DONES 0 0 VDD VDD DONE sky130_fd_sc_hd__buf_2
