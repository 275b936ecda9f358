# ---- seq_flow_sta.tcl : wake_seq slack at one Liberty corner ----
# usage: SEQ_FLOW_LIBERTY=... SEQ_FLOW_RESULTS=... SEQ_FLOW_SDC=... SEQ_FLOW_SLACK=... openroad -exit seq_flow_sta.tcl
foreach name {SEQ_FLOW_LIBERTY SEQ_FLOW_RESULTS SEQ_FLOW_SDC SEQ_FLOW_SLACK} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "seq_flow_sta: $name is not set" }
}
set results $::env(SEQ_FLOW_RESULTS)

# Layout, one corner's Liberty and the extracted parasitics
read_liberty $::env(SEQ_FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Constraints after the tree
set ::clock_tree_built 1
read_sdc $::env(SEQ_FLOW_SDC)
if {![check_setup -verbose]} { error "seq_flow_sta: check_setup found unconstrained or unclocked paths" }

# Worst paths and slack
report_checks -path_delay min_max -format full_clock_expanded -digits 4
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
set out [open $::env(SEQ_FLOW_SLACK) w]
puts $out "setup_ns $setup"
puts $out "hold_ns $hold"
close $out
