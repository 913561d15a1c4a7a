* varactor_garbled: an extraction cut short inside a varactor line
.subckt core OUTP OUTN VTUNE VDD VSS
X0 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=0.18
X1 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=
