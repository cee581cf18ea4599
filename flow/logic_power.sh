#!/bin/sh
# usage: sh flow/logic_power.sh [work folder]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-build/logic_power}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/sar_logic/base
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell

fail() {
    echo "logic_power: $*" >&2
    exit 1
}

# routed logic
sh "$root/flow/flow.sh" "$work" > "$work/flow_figures.log" || fail "the flow failed"

# activity from the routed netlist over 40 conversions at 1 MS/s
# The kit's models hold specify paths that Icarus cannot read, so -gno-specify skips them. Only the
# function is needed.
iverilog -g2012 -gno-specify -o "$work/tb_logic_power.vvp" "$root/benches/tb_logic_power.sv" \
    "$root/benches/ideal_loop.sv" "$root/model/dac_model.sv" "$root/model/comparator_model.sv" \
    "$results/6_final.v" "$kit/verilog/sg13g2_stdcell.v" "$kit/verilog/sg13g2_udp.v" \
    > "$work/iverilog.log" 2>&1 || fail "iverilog failed, see $work/iverilog.log"
rm -f "$work/logic_power.vcd"
vvp -n "$work/tb_logic_power.vvp" "+vcd=$work/logic_power.vcd" > "$work/activity.log" 2>&1 \
    || fail "the activity run failed"
grep -q '^failures = 0$' "$work/activity.log" || fail "the routed netlist converted wrongly, see $work/activity.log"
test -s "$work/logic_power.vcd" || fail "no VCD"

# power at typical with that activity
if ! POWER_LIBERTY=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib POWER_ODB=$results/6_final.odb \
        POWER_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
        POWER_SPEF=$work/sar_logic_typ.spef POWER_VCD=$work/logic_power.vcd \
        POWER_SCOPE=tb_logic_power/dut LOGIC_SDC=$root/flow/sar_logic.sdc \
        openroad -no_init -threads 1 -exit "$root/flow/power.tcl" > "$work/power.log" 2>&1; then
    tail -n 20 "$work/power.log" >&2
    fail "the power run stopped"
fi

PYTHONPATH=$root${PYTHONPATH:+:$PYTHONPATH} python3 -m lentriadc.flow_report power "$work"
