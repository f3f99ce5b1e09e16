#!/bin/sh
# usage: flow/run.sh [flow|report|netlist] [BUILD_DIR]
set -eu

case "${1:-flow}" in
    flow|report|netlist) mode=${1:-flow}; [ $# -gt 0 ] && shift ;;
    *) mode=flow ;;
esac

# yosys-abc hangs under a long TMPDIR when TERM is unset, as in CI
export TMPDIR=/tmp

source_dir=$(cd "$(dirname "$0")" && pwd)
build=${1:-build/flow}
mkdir -p "$build"
build=$(cd "$build" && pwd)
results=$build/results/ihp-sg13g2/sielu_ctrl/base
reports=$build/reports/ihp-sg13g2/sielu_ctrl/base

orfs() {
    (cd "$build" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$build" "$@")
}

run_flow() {
    rm -rf "$build/results" "$build/logs" "$build/reports" "$build/objects"
    start=$(date +%s)
    orfs
    echo "flow: routed and filled in $(( $(date +%s) - start )) s"
}

run_report() {
    for corner in slow fast; do
        CORNER=$corner RESULTS_DIR=$results REPORTS_DIR=$reports SOURCE_DIR=$source_dir \
            openroad -no_init -no_splash -exit "$source_dir/report.tcl" > "$build/report_$corner.log" 2>&1 || {
            echo "report: the $corner corner failed, see $build/report_$corner.log" >&2
            exit 1
        }
    done
    violations=$(grep -h '^violations = ' "$build/report_slow.log") || {
        echo "report: no violation count in $build/report_slow.log" >&2
        exit 1
    }
    echo "$violations"
    for corner in slow fast; do
        for check in setup hold; do
            grep -h "^${check}_slack_${corner}_ns = " "$build/report_$corner.log" || {
                echo "report: no $check slack in $build/report_$corner.log" >&2
                exit 1
            }
        done
    done
}

run_netlist() {
    tclsh "$source_dir/netlist.tcl" "$results/6_final.v" "$results/6_final.spef" "$build/sielu_ctrl.spice"
}

case $mode in
    flow) run_flow; run_netlist ;;
    report) run_report ;;
    netlist) run_netlist ;;
esac
