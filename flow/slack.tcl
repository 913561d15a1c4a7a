# ============================================================================
# slack.tcl    Worst setup and hold slack of cal_fsm at one corner
# ============================================================================

foreach name {SLACK_CORNER SLACK_LIB SLACK_RESULTS} {
    if {![info exists ::env($name)]} {
        error "slack.tcl: $name is not set"
    }
}
set results $::env(SLACK_RESULTS)

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------

read_liberty $::env(SLACK_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_cmd_units -time ns

# The SDC carries the same derates, but they are set again so that the
# figures never depend on what the flow wrote back.
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

if {![check_setup -verbose]} {
    error "slack.tcl: check_setup found unconstrained or unclocked paths"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set corner $::env(SLACK_CORNER)
foreach {name side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "slack.tcl: no $name path at $corner"
    }
    puts [format "%s_slack_ns %s = %.3f" $name $corner $slack]
}
