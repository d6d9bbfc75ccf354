#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_patched.sh   Planted logic bugs must fail their testbenches
# ----------------------------------------------------------------------------
# usage: run_patched.sh OUTDIR [PATCH...]; every patch in tests/logic/patches by default
set -uo pipefail
if [ $# -lt 1 ]; then echo "usage: $0 OUTDIR [PATCH...]" >&2; exit 2; fi
here=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
outdir=$1
shift
patches=("$@")
if [ ${#patches[@]} -eq 0 ]; then
    shopt -s nullglob
    patches=("$here"/tests/logic/patches/*.patch)
    shopt -u nullglob
fi
if [ ${#patches[@]} -eq 0 ]; then echo "run_patched: no patches found"; echo "0 passed, 1 failed"; exit 1; fi

for tool in iverilog vvp patch; do
    command -v "$tool" >/dev/null || { echo "run_patched: $tool not found"; echo "0 passed, 1 failed"; exit 1; }
done

iverilog_cmd=(iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-timescale)
mkdir -p "$outdir" || exit 1
outdir=$(cd "$outdir" && pwd)

passed=0
failed=0

# header value of a patch, for example "testbench"
header() {
    awk -v key="$2:" '/^--- / {exit} $1 == key {$1 = ""; sub(/^ +/, ""); print; exit}' "$1"
}

# build and run one testbench on an rtl tree; prints its last line and returns vvp's status
run_tb() {
    local rtl=$1 tb=$2 log=$3
    shift 3
    local paths=()
    for s in "$@"; do paths+=("$rtl/$s.sv"); done
    if ! "${iverilog_cmd[@]}" -I "$here/tests/logic" -o "$log.vvp" -s "$tb" "${paths[@]}" \
            "$here/tests/logic/$tb.sv" > "$log.build" 2>&1; then
        echo "build failed"
        return 2
    fi
    vvp -n -N "$log.vvp" > "$log" 2>&1
    local status=$?
    tail -n 1 "$log"
    return $status
}

for p in "${patches[@]}"; do
    name=$(basename "$p" .patch)
    tb=$(header "$p" testbench)
    read -r -a sources <<< "$(header "$p" sources)"
    if ! head -n 1 "$p" | grep -q '^Deliberate test bug'; then
        failed=$((failed + 1)); echo "FAIL: $name: first line does not say it is a deliberate test bug"
        continue
    fi
    if [ -z "$tb" ] || [ ${#sources[@]} -eq 0 ]; then
        failed=$((failed + 1)); echo "FAIL: $name: no testbench or sources line"
        continue
    fi

    # pristine copy: the testbench must pass there, or a failure on the patched copy means nothing
    work="$outdir/$name"
    rm -rf "$work"
    mkdir -p "$work/clean" "$work/patched"
    cp -r "$here/rtl" "$work/clean/rtl"
    cp -r "$here/rtl" "$work/patched/rtl"
    last=$(run_tb "$work/clean/rtl" "$tb" "$work/clean/$tb.log" "${sources[@]}")
    status=$?
    if [ $status -ne 0 ] || ! echo "$last" | grep -Eq '^[0-9]+ passed, 0 failed$'; then
        failed=$((failed + 1)); echo "FAIL: $name: $tb does not pass on the clean copy ($last)"
        continue
    fi

    # patched copy: must build, run to its end and report failures
    if ! patch -s -p1 -d "$work/patched" < "$p" > "$work/patch.log" 2>&1; then
        failed=$((failed + 1)); echo "FAIL: $name: patch does not apply"; cat "$work/patch.log"
        continue
    fi
    last=$(run_tb "$work/patched/rtl" "$tb" "$work/patched/$tb.log" "${sources[@]}")
    status=$?
    if [ "$last" = "build failed" ]; then
        failed=$((failed + 1)); echo "FAIL: $name: patched copy did not build"
    elif [ $status -eq 1 ] && echo "$last" | grep -Eq '^[0-9]+ passed, [1-9][0-9]* failed$'; then
        passed=$((passed + 1)); echo "pass: $name: $tb fails on the patched copy ($last)"
        grep '^FAIL' "$work/patched/$tb.log" | head -n 3 | sed 's/^/    /'
    else
        failed=$((failed + 1)); echo "FAIL: $name: $tb does not catch the bug ($last)"
    fi
done

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
