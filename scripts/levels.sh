#!/bin/sh
# one corner of the levels bench for make, with its progress. signoff sim exits 1 while a row has
# no value, so the status here is 0 when every row is met or measured and each row without a value
# is on the pending list.
set -u
corner=${1:-tt}
folder=build/signoff/lentriadc.sim.levels/spec/levels/$corner
log=build/levels.$corner.log
mkdir -p build

echo "levels at $corner: gain deck, then nine conversions on transistors (about 20 minutes at tt)"
signoff sim signoff/lentriadc.toml levels --corner "$corner" > "$log" 2>&1 &
pid=$!
start=$(date +%s)
while kill -0 "$pid" 2>/dev/null; do
    sleep 30
    stage="gain deck"
    [ -f "$folder/levels.log" ] && stage="conversions"
    echo "  $(( ($(date +%s) - start) / 60 )) min: $stage"
done
wait "$pid"
status=$?
cat "$log"
[ "$status" -eq 0 ] && exit 0

# rows
grep -q '^row ' "$log" || { echo "levels: no rows printed, the run failed"; exit 1; }
if grep '^row ' "$log" | grep -v -E '^row [a-z0-9_]+, (met|measured) on the ' > build/levels.$corner.open; then
    while read -r line; do
        row=$(echo "$line" | sed -E 's/^row ([a-z0-9_]+),.*/\1/')
        case $line in
        *", not measured:"*)
            grep -q "^lentriadc:spec:$row " signoff/pending || { echo "levels: $row has no value"; exit 1; } ;;
        *)
            echo "levels: $line"; exit 1 ;;
        esac
        echo "levels: $row has no value and is pending"
    done < build/levels.$corner.open
fi
