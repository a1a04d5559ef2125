#!/usr/bin/env bash
# Usage: tools/paired_cpu.sh BASE [FOLDER]
# Runs one side of channel_lock at tt (the 5 ms closed loop with its sweep and pre-run) on revision
# BASE and on the working tree at the same time, one ngspice thread each, and prints the CPU
# seconds of both and their ratio. The host's speed moves absolute CPU times by up to a factor of
# two, so only the ratio of a paired run is compared.
set -euo pipefail

base=${1:?usage: tools/paired_cpu.sh BASE [FOLDER]}
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$(realpath -m "${2:-$root/build/paired}")

# BASE REVISION
rm -rf "$folder"
mkdir -p "$folder"
git -C "$root" worktree prune
git clone --quiet --no-hardlinks "$root" "$folder/base"
git -C "$folder/base" checkout --quiet "$base"
make -C "$folder/base" all > "$folder/base_build.log" 2>&1 || { tail -n 20 "$folder/base_build.log"; exit 1; }
make -C "$root" all > "$folder/head_build.log" 2>&1 || { tail -n 20 "$folder/head_build.log"; exit 1; }

# PAIRED RUNS
run() {
    local tree=$1 name=$2
    (cd "$tree" && /usr/bin/time -f "%U %S" -o "$folder/$name.time" \
        signoff sim signoff/drawtune.toml channel_lock --corner tt --at sides=1 -j 1 \
        --out "$folder/$name.signoff" > "$folder/$name.log" 2>&1)
}
run "$folder/base" base &
base_job=$!
run "$root" head &
head_job=$!
status=0
wait "$base_job" || status=1
wait "$head_job" || status=1
for name in base head; do
    grep -q "^row lock, met" "$folder/$name.log" || { echo "error: the $name run did not meet lock"; cat "$folder/$name.log"; status=1; }
done
[ "$status" = 0 ] || exit 1

# RESULT
base_cpu=$(awk '{print $1 + $2}' "$folder/base.time")
head_cpu=$(awk '{print $1 + $2}' "$folder/head.time")
echo "base $(git -C "$folder/base" rev-parse --short HEAD): $base_cpu s of CPU"
echo "head $(git -C "$root" rev-parse --short HEAD) and working tree: $head_cpu s of CPU"
awk -v b="$base_cpu" -v h="$head_cpu" 'BEGIN {printf "ratio = %.3f\n", h / b}'
grep -h "^channel_lock" "$folder/base.log" "$folder/head.log"
