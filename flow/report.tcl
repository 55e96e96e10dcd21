# ----------------------------------------------------------------------------
# report.tcl    worst slack of the routed controller at one corner
# ----------------------------------------------------------------------------

# One Liberty per session, so no corner's clock latency leaks into another.
read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_spef    $::env(FLOW_RESULTS)/6_final.spef

# The stock flow's global route stage rewrites the clock without its
# waveform, so the committed SDC is read here, not 6_final.sdc. Its port
# budgets count from the mean clock arrival of this corner's tree.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The SDC needs the parasitics to find the mean arrival, and its output
# loads are timed wrongly until the SPEF is read again after them.
read_spef $::env(FLOW_RESULTS)/6_final.spef

# ============================================================================
# Checks
# ============================================================================
set endpoints [sta::endpoint_count]
if {$endpoints == 0} {
    puts stderr "report: no timed endpoint"
    exit 1
}

report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ============================================================================
# Figures
# ============================================================================
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {$setup > 1e29 || $hold > 1e29} {
    puts stderr "report: no constrained setup or hold path"
    exit 1
}

puts [format "figure setup_slack_ns = %.4f" $setup]
puts [format "figure hold_slack_ns = %.4f" $hold]
