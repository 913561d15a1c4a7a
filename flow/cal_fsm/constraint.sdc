# ============================================================================
# constraint.sdc    Clock and port constraints of cal_fsm
# ============================================================================

current_design cal_fsm

set period 31.25

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# dec comes from the comparator's SR latch, which changes only after strobe
# rises on the falling clock edge. It is timed from that edge with a 10 ns
# decision budget, and sampled on the next rising edge.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.0  [get_ports dec]

# en is the asynchronous active-low reset and is released with no relation
# to clk. Recovery keeps a bound on the reset tree. Removal is not checked,
# because the two-flop synchroniser holds the search for two edges after
# release and every other flop then loads its own value.
set_input_delay -clock clk -max 6.0 [get_ports en]
set_input_delay -clock clk -min 0.0 [get_ports en]
set_false_path -hold -from [get_ports en]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# The tail DAC, the detector reset and the comparator strobe load each
# output with some 20 fF of gate and wire.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
