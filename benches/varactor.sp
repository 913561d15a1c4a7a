* varactor: large-signal admittance of one varactor finger against its well voltage

* ----------------------------------------------------------------------------
* Tank node and well
* ----------------------------------------------------------------------------
* The gate swings as a tank node does, 0.3 V peak at 2.44 GHz on the output
* common mode. The tank holds that node sinusoidal at its resonance, so a
* stiff source stands in for it and the fundamental of its current gives the
* capacitance and loss. The well ramps slowly enough (5 mV/ns, about 2 mV a
* cycle) that each cycle sees a fixed well voltage.
.param vcm=0.95 swing=0.3 ftank=2.44g well_start=-0.3 well_stop=2.1 t_ramp=480n
VG  GATE 0 sin({vcm} {swing} {ftank})
VW  WELL 0 pwl(0 {well_start} 10n {well_start} {10n+t_ramp} {well_stop})

* ten fingers, so the current stays well above the solver's tolerance
XV  GATE WELL 0 sky130_fd_pr__cap_var_lvt W=5 L=0.18 m=10

.tran 1p {10n+t_ramp}
.control
set num_threads=1
set filetype=binary
save v(well) i(vg)
run
write varactor.raw v(well) i(vg)
.endc
.end
