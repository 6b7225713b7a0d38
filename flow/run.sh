#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  dc_seq through the stock ORFS flow and its checks
# ---------------------------------------------------------------------------
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
run_dir=${SIGNOFF_DIR:-$flow_dir/../build/flow}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)

# tools
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: no ORFS flow at FLOW_HOME='${FLOW_HOME:-}'" >&2
    exit 2
fi
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 2; }
done

# fresh run folder
rm -rf "$run_dir"/logs "$run_dir"/objects "$run_dir"/reports "$run_dir"/results \
       "$run_dir"/slack_*.rpt "$run_dir"/drc_final.rpt "$run_dir"/klayout_deck.txt \
       "$run_dir"/fill.log "$run_dir"/density.rpt "$run_dir"/density.log
cd "$run_dir"

# yosys-abc hangs when TMPDIR is long
export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$run_dir")
setting() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# synthesis to final report
"${orfs[@]}" finish
results=$(setting RESULTS_DIR)

# density fill
# The fill goes into the GDS only, after routing, so the database, netlist
# and parasitics stay those of the routed block. It is drawn against the
# first merged GDS and written as a cell of its own.
fill_gds=$results/6_density_fill.gds
klayout -e -zz -r "$flow_dir/fill.py" -rd out_gds="$fill_gds" \
    "$(setting GDS_MERGED_FILE)" > "$run_dir/fill.log" 2>&1

# the kit's KLayout deck on the filled GDS
# make drc merges the GDS again, and the platform's seal-ring input places
# any GDS given there as a child of the top cell, so the fill cell goes in
# through it. The density of the GDS that the deck checked is taken after.
"${orfs[@]}" drc SEAL_GDS="$fill_gds"
klayout -zz -r "$flow_dir/density.py" -rd report_file="$run_dir/density.rpt" \
    "$(setting GDS_FINAL_FILE)" > "$run_dir/density.log" 2>&1
setting KLAYOUT_DRC_FILE > "$run_dir/klayout_deck.txt"

# final design-rule check
FLOW_RESULTS=$results FLOW_DRC_REPORT="$run_dir/drc_final.rpt" \
    openroad -no_init -threads 2 -exit "$flow_dir/drc.tcl" > "$run_dir/drc_final.log"

# slack per corner
for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results \
    FLOW_SDC="$flow_dir/constraint.sdc" \
        openroad -no_init -exit "$flow_dir/slack.tcl" > "$run_dir/slack_$corner.rpt"
done
