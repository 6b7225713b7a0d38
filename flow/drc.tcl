# ---------------------------------------------------------------------------
# drc.tcl  detailed-router design-rule check of the final database
# ---------------------------------------------------------------------------
foreach name {FLOW_RESULTS FLOW_DRC_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "drc.tcl: $name is not set"
        exit 1
    }
}

# Fill cells go in after detailed routing, so the router's own count does not
# cover them. The final database is checked again with the same rules.
read_db $::env(FLOW_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
