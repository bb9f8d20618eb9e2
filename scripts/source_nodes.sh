#!/bin/sh
# Reads against the deselected pixels' source nodes
# usage: scripts/source_nodes.sh OUT
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
corner=tt
run=$out/spec/column/$corner
cd "$root"

# run the column bench as CI does
echo "source_nodes: column bench at $corner in $out" >&2
signoff sim signoff/navpix.toml column --corner "$corner" --out "$out" ||
    echo "source_nodes: signoff sim exited with status $?, going on with its deck" >&2
grep -E '^[a-z0-9_]+ = ' "$run/run.log" > "$out/plain_figures.txt" || {
    echo "source_nodes: the bench printed no figures, see $run/run.log" >&2
    exit 1
}
if [ ! -f "$out/spice/.spiceinit" ]; then
    echo "source_nodes: no $out/spice/.spiceinit from signoff sim" >&2
    exit 1
fi

# start every pixel's source node at a level far from TAIL, where its input device holds it
for level in 0.9 3.3; do
    deck=$run/source_nodes_$level.sp
    awk -v level="$level" '
        /^\.control$/ && !done {
            for (p = 0; p < 4; p++) for (k = 0; k < 4; k++)
                printf ".ic v(xcol.xcore.xpix%d.d%d)=%s\n", p, k, level
            done = 1
        }
        { print }' "$run/run.sp" > "$deck"
    count=$(grep -c '^\.ic v(xcol.xcore.xpix' "$deck" || true)
    if [ "$count" != 16 ]; then
        echo "source_nodes: expected 16 .ic lines in $deck, found $count" >&2
        exit 1
    fi
done

# rerun both side by side
echo "source_nodes: rerunning with every source node at 0.9 V and at 3.3 V" >&2
for level in 0.9 3.3; do
    (cd "$run" && SPICE_USERINIT_DIR="$out/spice" ngspice -b "source_nodes_$level.sp" > "source_nodes_$level.log" 2>&1) &
done
wait
failed=0
for level in 0.9 3.3; do
    grep -E '^[a-z0-9_]+ = ' "$run/source_nodes_$level.log" > "$out/figures_$level.txt" || {
        echo "source_nodes: the rerun at $level V printed no figures, see $run/source_nodes_$level.log" >&2
        failed=1
    }
done
[ "$failed" = 0 ] || exit 1

# compare the three reads
python3 - "$out" <<'EOF'
import sys
from pathlib import Path

out = Path(sys.argv[1])


def figures(name):
    values = {}
    for line in (out / name).read_text().splitlines():
        key, _, value = line.partition(" = ")
        values[key] = float(value)
    return values


plain = figures("plain_figures.txt")
worst = 0.0
for level in ("0.9", "3.3"):
    moved = figures(f"figures_{level}.txt")
    for read in ("dark_ua", "read50_ua", "read100_ua"):
        if read not in plain or read not in moved:
            sys.exit(f"source_nodes: {read} is missing from a run")
        change = (moved[read] - plain[read]) * 1e3
        worst = max(worst, abs(change))
        print(f"{read} with source nodes at {level} V: {moved[read]:.6f} uA, {change:+.4f} nA from {plain[read]:.6f} uA")
print(f"largest change of a read: {worst:.4f} nA")
EOF
