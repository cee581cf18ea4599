#!/bin/sh
# usage: sh flow/flow.sh [work folder]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=ihp-sg13g2
results=$work/results/$platform/sar_logic/base
logs=$work/logs/$platform/sar_logic/base
reports=$work/reports/$platform/sar_logic/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# stock flow up to the final report, without the merged GDS
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        "$logs/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the stock flow stopped, see $work/flow.log"
fi
test -f "$results/6_final.odb" || fail "no routed database"

# slow with the RC raised, fast with it lowered, one corner per session
for corner in slow fast; do
    case $corner in
        slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib factor=1.11 ;;
        fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib factor=0.89 ;;
    esac
    if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_RC_FACTOR=$factor \
            TIMING_ODB=$results/6_final.odb TIMING_SPEF=$work/sar_logic_$corner.spef \
            TIMING_RCX_RULES=$FLOW_HOME/platforms/$platform/rcx_patterns.rules \
            LOGIC_SDC=$root/flow/sar_logic.sdc \
            openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        fail "timing at $corner stopped"
    fi
done

figure() {
    value=$(sed -n "s/^$1 = \([-0-9.e+]*\)$/\1/p" "$2" | tail -n 1)
    test -n "$value" || fail "no $1 in $2"
    echo "$value"
}

setup_slow=$(figure setup_slack_ns_slow "$work/timing_slow.log")
setup_fast=$(figure setup_slack_ns_fast "$work/timing_fast.log")
hold_slow=$(figure hold_slack_ns_slow "$work/timing_slow.log")
hold_fast=$(figure hold_slack_ns_fast "$work/timing_fast.log")
cells=$(figure cell_count_slow "$work/timing_slow.log")
area=$(figure area_um2_slow "$work/timing_slow.log")

# violations left by the detailed router, from its report and its own count
drc_report=$reports/5_route_drc.rpt
test -f "$drc_report" || fail "no detailed routing report"
listed=$(grep -c '^violation type' "$drc_report" || true)
counted=$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
test -n "$counted" || fail "no violation count in the detailed routing log"
test "$listed" -eq "$counted" || fail "the routing report lists $listed violations, the router counted $counted"

echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { print "setup_slack_ns = " (a < b ? a : b) }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { print "hold_slack_ns = " (a < b ? a : b) }'
echo "route_violations = $counted"
echo "cell_count = $cells"
echo "area_um2 = $area"
