#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out")

progress() { echo "flow: $*" >&2; }
fail() { echo "flow: $*" >&2; exit 1; }

setting() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: *//p"
}

# Find the flow's folders
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
reports=$(setting REPORTS_DIR)
objects=$(setting OBJECTS_DIR)
[[ -n $results && -n $logs && -n $reports && -n $objects ]] || fail "cannot read the flow's folders"

# Start from an empty run
# Remove the last run's products first, because the flow does not rebuild on a change of config.mk.
rm -rf "$results" "$logs" "$reports" "$objects"
mkdir -p "$out"

# Run the flow
progress "running the stock flow into $out (log: $out/make.log)"
started=$SECONDS
if ! "${flow[@]}" > "$out/make.log" 2>&1; then
    tail -n 30 "$out/make.log" >&2
    fail "the stock flow failed"
fi
progress "the stock flow took $((SECONDS - started)) s"

# Count routing and antenna violations
metrics=$logs/5_2_route.json
[[ -s $metrics ]] || fail "missing $metrics"
violations=$(python3 - "$metrics" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
drc = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
if drc < 0 or antenna < 0:
    sys.exit("a violation count is missing")
print(drc + antenna)
EOF
) || fail "cannot read the violation counts from $metrics"
progress "detailed routing left $violations violations (log: $logs/5_2_route.log)"

# Time each corner alone
# The platform extracts with one nominal rule set, so both corners read the same SPEF.
for product in 6_final.odb 6_final.spef; do
    [[ -s $results/$product ]] || fail "missing $results/$product"
done

cat > "$out/slack.tcl" <<'EOF'
foreach liberty $::env(LIBERTY) {
    read_liberty $liberty
}
read_db $::env(DESIGN_ODB)
read_sdc $::env(DESIGN_SDC)
set_propagated_clock [all_clocks]

# Hold the figures to 5% derates, whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

read_spef $::env(DESIGN_SPEF)
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
    error "no constrained path"
}
puts "setup slack [format %.3f $setup] ns"
puts "hold slack [format %.3f $hold] ns"
puts "worst slack [format %.3f [expr { min($setup, $hold) }]] ns"
EOF

declare -A slack
for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    [[ -n $liberty ]] || fail "the platform names no $corner Liberty"
    log=$out/slack_$corner.log
    progress "timing the $corner corner (log: $log)"
    LIBERTY=$liberty DESIGN_ODB=$results/6_final.odb DESIGN_SPEF=$results/6_final.spef \
        DESIGN_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit -threads 1 "$out/slack.tcl" > "$log" 2>&1 \
        || fail "timing failed at the $corner corner"
    slack[$corner]=$(sed -n 's/^worst slack \(-\?[0-9.]\+\) ns$/\1/p' "$log")
    [[ -n ${slack[$corner]} ]] || fail "no slack in $log"
    progress "$(grep -E '^(setup|hold) slack' "$log" | paste -sd ' ' -)"
done

# Report the figures
# The sign-off tool prefixes each name with the bench's, so these are flow.violations and so on.
echo "violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
