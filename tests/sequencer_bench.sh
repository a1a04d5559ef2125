#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:-${SIGNOFF_DIR:-$root/build/sequencer_bench}}
mkdir -p "$folder" || exit 1
folder=$(cd "$folder" && pwd)

# COMPILE
if ! iverilog -g2012 -Wall -s sequencer_bench -o "$folder/sequencer_bench.vvp" \
        "$root/model/drawtune.sv" "$root/rtl/sequencer.sv" "$root/tests/sequencer_bench.sv" \
        > "$folder/compile.log" 2>&1; then
    cat "$folder/compile.log" >&2
    echo "sequencer_bench: compilation failed" >&2
    exit 1
fi
cat "$folder/compile.log" >&2

# RUN
# The run is about 6 s, so a time-out means a hung simulation.
cd "$folder" || exit 1
timeout 600 vvp -n sequencer_bench.vvp > run.log 2>&1
status=$?
grep -v '^\(unknowns\|failures\) = ' run.log
if [ "$status" -ne 0 ]; then
    echo "sequencer_bench: vvp ended with status $status" >&2
    exit 1
fi

# FIGURES
# Each figure must appear exactly once, or the run did not reach its end.
for name in unknowns failures; do
    lines=$(grep -c "^$name = [0-9][0-9]*\$" run.log)
    if [ "$lines" -ne 1 ]; then
        echo "sequencer_bench: $lines lines of $name in run.log" >&2
        exit 1
    fi
    grep "^$name = " run.log
done
