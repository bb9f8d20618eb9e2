#!/bin/sh
# Whole-column device stress
# usage: scripts/column_stress.sh OUT DOC
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
doc=$2
corner=ff_hot
run=$out/spec/column/$corner
cd "$root"

# record the commit, ignoring the report itself
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- . ":(exclude)$doc" || commit="$commit with uncommitted changes"

# bench deck and its figures
echo "column_stress: column bench at $corner in $out" >&2
start=$(date +%s)
# A run that signoff judges failed still leaves its deck, which is all that is needed here.
signoff sim signoff/navpix.toml column --corner "$corner" --out "$out" ||
    echo "column_stress: signoff sim exited with status $?, going on with its deck" >&2
bench_minutes=$(( ($(date +%s) - start + 30) / 60 ))
grep -E '^[a-z0-9_]+ = ' "$run/run.log" > "$out/bench_figures.txt" || {
    echo "column_stress: the bench printed no figures, see $run/run.log" >&2
    exit 1
}

# save every node and write a raw file
# The deck must hold exactly one .save line and one run command, or the edit would be wrong.
saves=$(grep -c '^\.save ' "$run/run.sp" || true)
runs=$(grep -c '^run$' "$run/run.sp" || true)
if [ "$saves" != 1 ] || [ "$runs" != 1 ]; then
    echo "column_stress: expected one .save line and one run command in $run/run.sp, found $saves and $runs" >&2
    exit 1
fi
sed -e 's/^\.save .*/.save all/' -e 's/^run$/run\nset filetype=binary\nwrite column_stress.raw/' "$run/run.sp" > "$run/column_stress.sp"

# rerun in the bench's folder with signoff's ngspice settings
if [ ! -f "$out/spice/.spiceinit" ]; then
    echo "column_stress: no $out/spice/.spiceinit from signoff sim" >&2
    exit 1
fi
echo "column_stress: rerunning $run/column_stress.sp" >&2
rm -f "$run/column_stress.raw"
start=$(date +%s)
(cd "$run" && SPICE_USERINIT_DIR="$out/spice" ngspice -b column_stress.sp > column_stress.log 2>&1) || {
    echo "column_stress: ngspice failed, see $run/column_stress.log" >&2
    exit 1
}
rerun_minutes=$(( ($(date +%s) - start + 30) / 60 ))

# the rerun must print the bench's figures unchanged
grep -E '^[a-z0-9_]+ = ' "$run/column_stress.log" > "$out/rerun_figures.txt" || true
if ! cmp -s "$out/bench_figures.txt" "$out/rerun_figures.txt"; then
    echo "column_stress: the rerun's figures differ from the bench's" >&2
    diff "$out/bench_figures.txt" "$out/rerun_figures.txt" >&2 || true
    exit 1
fi
echo "column_stress: the rerun printed the bench's $(wc -l < "$out/bench_figures.txt") figures unchanged" >&2

# terminal voltages of every device
python3 scripts/device_stress.py "$run/column_stress.sp" "$run/column_stress.raw" --top xcol \
    --log "$run/column_stress.log" --doc "$doc" --corner "$corner" --commit "$commit" \
    --command "make column_stress" --minutes "$bench_minutes" "$rerun_minutes"
