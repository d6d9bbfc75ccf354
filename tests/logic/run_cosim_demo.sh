#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_cosim_demo.sh   Build kusari_cosim, run and check the demo deck
# ----------------------------------------------------------------------------
set -uo pipefail
if [ $# -ne 1 ]; then echo "usage: $0 OUTDIR" >&2; exit 2; fi
here=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
outdir=$1

# build and run
bash "$here/scripts/build_cosim.sh" "$outdir" || { echo "0 passed, 1 failed"; exit 1; }
cd "$outdir" || exit 1
ngspice -b "$here/tests/logic/cosim_demo.sp" > cosim_demo.log 2>&1
status=$?

# ---- checks ----------------------------------------------------------------

passed=0
failed=0

# measure printed and equal to a value
expect() {
    local got
    got=$(awk -v n="$1" '$1 == n && $2 == "=" {print $3}' cosim_demo.log | tail -n 1)
    if [ -n "$got" ] && awk -v g="$got" -v w="$2" 'BEGIN {exit !(g + 0 == w + 0)}'; then
        passed=$((passed + 1)); echo "pass: $1 = $got"
    else
        failed=$((failed + 1)); echo "FAIL: $1 = ${got:-missing}, expected $2"
    fi
}

if [ $status -ne 0 ]; then failed=$((failed + 1)); echo "FAIL: ngspice exit status $status"; fi

# presets in reset
expect coarse_rst 3
expect medium_rst 7
expect track_rst  7

# on the target, then 2 LSB ahead
expect code_a     8
expect e_a        1
expect code_b     10
expect e_b        5

# slip_b is printed but not judged because no 64-cycle window ends within the run.

# tracking code above the preset after a positive error
got=$(awk '$1 == "track_b" && $2 == "=" {print $3}' cosim_demo.log | tail -n 1)
if [ -n "$got" ] && awk -v g="$got" 'BEGIN {exit !(g + 0 > 7)}'; then
    passed=$((passed + 1)); echo "pass: track_b = $got > 7"
else
    failed=$((failed + 1)); echo "FAIL: track_b = ${got:-missing}, expected > 7"
fi

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
