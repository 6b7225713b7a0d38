# ---------------------------------------------------------------------------
# slack.tcl  worst setup and hold slack at one Liberty corner
# ---------------------------------------------------------------------------
foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS FLOW_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "slack.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)

# one corner's cells and the routed design
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics
# The flow's own OpenRCX extraction of the routed layout is read back. The
# platform has one nominal rule set, so wires get no RC corner beyond the
# SDC's derate.
read_spef $results/6_final.spef

# reports
puts "liberty corner: $::env(FLOW_CORNER)"
foreach liberty $::env(FLOW_LIBERTY) {
    puts "liberty file: $liberty"
}
foreach library [get_libs *] {
    puts "liberty library: [get_name $library]"
}
report_parasitic_annotation -report_unannotated
check_setup -verbose
puts "paths from asynchronous inputs:"
report_checks -from [get_ports {gain[*] test rstn}] -path_delay min_max -digits 4
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
