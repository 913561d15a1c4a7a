* pair_netlist: core with pair devices named and oriented as an extraction may give them
.subckt osc_core OUTP OUTN TAIL VBP VBN B0 B1 B2 VDD VSS
XA OUTP GNP TAIL VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15
X7 TAIL GNP OUTP VSS sky130_fd_pr__nfet_01v8
+ w=32 l=0.15
X2 OUTN GNN TAIL VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15
X3 OUTP GPP VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=0.15
X4 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends osc_core
