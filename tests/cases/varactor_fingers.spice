* varactor_fingers: kit varactors written finger by finger, as Magic extracts them
.subckt core OUTP OUTN VTUNE VDD VSS
X0 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=0.18
X1 OUTP GP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 OUTN VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=0.18
X3 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt
+ l=0.18 w=5.0
X4 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=2
X5 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=0.5
X6 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 OUTN VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=0.18
Cw0 OUTP VSS 1.2e-13
Cw1 OUTN VTUNE 1.8e-14
.ends core
