#!/usr/bin/env bash
# Sequencer benches in Icarus

set -u

iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
work=${SIGNOFF_DIR:-build/sequencer}
params=${MODEL_PARAMS:-model/column_model_tt.txt}

fail() {
    echo "sequencer_bench: $*" >&2
    exit 1
}

# Check the inputs
[ -f "$params" ] || fail "model parameter file $params not found"
mkdir -p "$work" || fail "cannot make $work"

# Compile both benches
echo "sequencer_bench: compiling in $work"
"$iverilog" -g2012 -Wall -s sequencer_check -o "$work/sequencer_check.vvp" \
    rtl/sequencer.sv model/column_model.sv benches/sequencer_check.sv \
    || fail "sequencer_check did not compile"
"$iverilog" -g2012 -Wall -s sequencer_reset -o "$work/sequencer_reset.vvp" \
    rtl/sequencer.sv benches/sequencer_reset.sv \
    || fail "sequencer_reset did not compile"

# Run one bench, keep its log and check its figure line
# The figure must appear exactly once, so that a bench that stopped early or printed twice is never read.
run() {
    local name=$1 figure=$2 status
    shift 2
    echo "sequencer_bench: running $name"
    "$vvp" -n "$work/$name.vvp" "$@" | tee "$work/$name.log"
    status=${PIPESTATUS[0]}
    [ "$status" -eq 0 ] || fail "$name exited with status $status, see $work/$name.log"
    [ "$(grep -c "^$figure = " "$work/$name.log")" -eq 1 ] \
        && grep -Eq "^$figure = [0-9]+$" "$work/$name.log" \
        || fail "$name printed no single '$figure' line, see $work/$name.log"
}

run sequencer_check failures "+model_params=$params"
run sequencer_reset unknown_outputs
echo "sequencer_bench: done"
