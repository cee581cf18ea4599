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

# the logic bench on the routed netlist
# The kit's models hold specify paths that Icarus cannot read, so -gno-specify skips them. Only the
# function is needed.
kit_verilog=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
if ! iverilog -g2012 -gno-specify -o "$work/tb_sar_logic.vvp" "$root/benches/tb_sar_logic.sv" \
        "$root/benches/ideal_loop.sv" "$root/model/dac_model.sv" "$root/model/comparator_model.sv" \
        "$results/6_final.v" "$kit_verilog/sg13g2_stdcell.v" "$kit_verilog/sg13g2_udp.v" \
        > "$work/routed_iverilog.log" 2>&1; then
    fail "iverilog failed on the routed netlist, see $work/routed_iverilog.log"
fi
vvp -n "$work/tb_sar_logic.vvp" > "$work/routed_logic.log" 2>&1 || fail "the routed logic bench stopped"

PYTHONPATH=$root${PYTHONPATH:+:$PYTHONPATH} python3 -m lentriadc.flow_report timing "$work"
