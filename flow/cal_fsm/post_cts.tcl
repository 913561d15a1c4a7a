# ============================================================================
# post_cts.tcl    Timing repair of cal_fsm after clock tree synthesis
# ============================================================================

set ::clock_tree_built 1
read_sdc $::env(CAL_FSM_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
