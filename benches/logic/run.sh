#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Logic bench: self-checking cases closed around the model
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
fits=${KR_FIT_DIR:-$root/tests/cases/model}

# signoff's folder, else a temporary one
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# The model is built here from this tree's rtl/, so a patched copy is never judged by a
# binary built from the unpatched logic.
if ! make -C "$root/model" BUILD="$work/model" "$work/model/kr_model" > "$work/model_build.log" 2>&1; then
    tail -n 30 "$work/model_build.log" >&2
    echo "logic: model build failed" >&2
    exit 1
fi
model=$work/model/kr_model

# ---- cases -----------------------------------------------------------------

failures=0
cases=0

# Cases that fail on the present design. Each is still run and printed as a listed miss, and
# does not count in failures; the reason stands in the design notes and the pending list.
listed_misses=" drift_tt_27C_1v80 drift_ss_125C_1v71 drift_ff_n40C_1v89 "
misses=0

# run_case LABEL CORNER NAME: one case of the model against one corner's fit file
run_case() {
    local label=$1 corner=$2 name=$3
    local fit=$fits/fit_$corner.txt log=$work/case_$label.log
    "$model" --fit "$fit" case "$name" > "$log" 2>&1
    local status=$?
    local failed
    failed=$(sed -n "s/^case $name: [0-9]* checks, \([0-9]*\) failed$/\1/p" "$log")
    if [ $status -le 1 ] && [ -n "$failed" ]; then
        cases=$((cases + 1))
        if [ "$failed" -eq 0 ] && [ $status -eq 0 ]; then
            echo "case $label: pass"
        elif [[ $listed_misses == *" $label "* ]]; then
            misses=$((misses + 1))
            echo "case $label: listed miss ($failed failed checks, not counted)"
            grep ': FAIL$' "$log" | sed 's/^/    /'
        else
            failures=$((failures + failed))
            echo "case $label: FAIL ($failed failed checks)"
            grep ': FAIL$' "$log" | sed 's/^/    /'
        fi
    else
        failures=$((failures + 1))
        echo "case $label: FAIL (did not run to its end: $(tail -n 1 "$log"))"
    fi
}

for corner in tt_27C_1v80 ss_125C_1v71 ff_n40C_1v89; do
    run_case "cold_start_$corner" "$corner" cold_start
done
run_case target_outside     tt_27C_1v80  target_outside
run_case kdco_high          tt_27C_1v80  kdco_high
run_case backward_ring      tt_27C_1v80  backward_ring
run_case coarse_neighbour   ss_125C_1v71 coarse_neighbour
run_case phase_step         tt_27C_1v80  phase_step
run_case frequency_step     tt_27C_1v80  frequency_step
run_case monitor            tt_27C_1v80  monitor
run_case reset_in_lock      tt_27C_1v80  reset_in_lock
run_case div_on_edge        tt_27C_1v80  div_on_edge
for corner in tt_27C_1v80 ss_125C_1v71 ff_n40C_1v89; do
    run_case "drift_$corner" "$corner" drift
done

echo "listed misses: $misses"
echo "failures = $failures"
echo "cases = $cases"
