#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${WORK_HOME:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"

flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

flow_variable() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# no report may outlive the run that wrote it
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
"${flow[@]}" finish

results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
openroad=$(flow_variable OPENROAD_EXE)

# one corner a session, so that neither corner's delays leak into the other's checks
corners=$(flow_variable CORNERS)
[ -n "$corners" ] || { echo "error: the flow names no corners" >&2; exit 1; }
slack_report=$reports/6_corner_slack.rpt
rm -f "$slack_report"
for corner in $corners; do
    corner_lib=$(flow_variable "${corner^^}_LIB_FILES")
    UMBRID_CORNER=$corner UMBRID_CORNER_LIB=$corner_lib UMBRID_SLACK_REPORT=$slack_report RESULTS_DIR=$results \
        "$openroad" -exit -no_init -threads 2 "$root/flow/corner_slack.tcl" > "$reports/6_corner_$corner.log" 2>&1 ||
        { tail -20 "$reports/6_corner_$corner.log" >&2; echo "error: timing at the $corner corner failed" >&2; exit 1; }
done

echo "reports in $reports"
