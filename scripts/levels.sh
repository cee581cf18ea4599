#!/bin/sh
# one corner of the levels bench for make, with its progress
set -u
corner=${1:-tt}
folder=build/signoff/lentriadc.sim.levels/spec/levels/$corner
log=build/levels.$corner.log
mkdir -p build

echo "levels at $corner: gain deck, nine conversions on transistors, then the model's block runs (about 20 minutes at tt)"
signoff sim signoff/lentriadc.toml levels --corner "$corner" > "$log" 2>&1 &
pid=$!
start=$(date +%s)
while kill -0 "$pid" 2>/dev/null; do
    sleep 30
    stage="gain deck"
    [ -f "$folder/levels.log" ] && stage="conversions"
    [ -f "$folder/array.log" ] && stage="model"
    echo "  $(( ($(date +%s) - start) / 60 )) min: $stage"
done
wait "$pid"
status=$?
cat "$log"
exit "$status"
