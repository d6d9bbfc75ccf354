#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# route.sh   kusari_logic through the stock OpenROAD flow on sky130hd to the routed design
# ----------------------------------------------------------------------------
# bash flow/route.sh [DIR]     the routed design in DIR (default build/flow/route)
#
# The routed design is a build product of the logic's sources, like the extracted ring: the
# flow bench (flow/run.sh) calls this script and judges what it built. DIR/inputs.sha256 holds
# the digest of every input of the route in DIR (the logic's sources, the flow's settings,
# constraints and hooks, this script, the tools' versions and the kit's path) and is written
# only when the route has ended. A call whose inputs match it does nothing; any other call
# routes again from nothing. A second call waits for a running one (flock on DIR.lock), so
# .ci/run can start the route beside the tests while the bench that needs it is still queued.
# The flow's own `make lvs` fails as installed (its deck cannot read a resistor of the cells'
# CDL), so the route stops at the routed design and LVS is left out.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
here=$root/flow
dir=${1:-$root/build/flow/route}
# signoff sets OMP_NUM_THREADS=1 for the commands it runs, and nproc honours it: the machine's
# cores are counted without it.
cores=${NUM_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}

fail() { echo "flow route: $*" >&2; exit 1; }

for tool in make openroad yosys flock sha256sum; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -s "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[[ $cores =~ ^[1-9][0-9]*$ ]] || fail "NUM_CORES is not a count: $cores"

modules=$(sed -n '/^LOGIC_MODULES *=/,/^$/p' "$here/config.mk" | sed 's/^LOGIC_MODULES *=//; s/\\//g')
[ -n "$(echo "$modules" | tr -d '[:space:]')" ] || fail "flow/config.mk names no LOGIC_MODULES"
inputs=()
for m in $modules; do
    inputs+=("$root/rtl/$m.sv")
done
inputs+=("$here"/{config.mk,fastroute.tcl,kusari_logic.sdc,post_cts.tcl,route.sh})
for f in "${inputs[@]}"; do
    [ -s "$f" ] || fail "missing $f"
done

mkdir -p "$(dirname "$dir")" || fail "cannot make $(dirname "$dir")"
dir=$(cd "$(dirname "$dir")" && pwd)/$(basename "$dir")
exec 9> "$dir.lock" || fail "cannot open $dir.lock"
flock 9 || fail "cannot lock $dir.lock"

digest=$( { for f in "${inputs[@]}"; do echo "${f#"$root"/}"; cat "$f"; done
            openroad -version 2>&1; yosys -V 2>&1; echo "$FLOW_HOME $PDK_ROOT"; } | sha256sum | cut -d' ' -f1)
[ -n "$digest" ] || fail "no digest of the inputs"
if [ -s "$dir/inputs.sha256" ] && [ "$(cat "$dir/inputs.sha256")" = "$digest" ] \
        && [ -s "$dir/flow/results/sky130hd/kusari_logic/base/5_route.odb" ]; then
    echo "flow route: the routed design in $dir is of the same inputs"
    exit 0
fi

rm -rf "$dir"
mkdir -p "$dir/flow" || fail "cannot make $dir"
echo "flow route: routing into $dir on $cores threads"
began=$(date +%s)
# abc hangs where TMPDIR is long.
if ! (cd "$dir/flow" && TMPDIR=/tmp PROJECT_ROOT=$root \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$dir/flow" \
        NUM_CORES="$cores" route) > "$dir/flow.log" 2>&1; then
    tail -n 30 "$dir/flow.log" >&2
    fail "the flow stopped, see $dir/flow.log"
fi
[ -s "$dir/flow/results/sky130hd/kusari_logic/base/5_route.odb" ] || fail "no routed design in $dir"
echo "$digest" > "$dir/inputs.sha256"
echo "flow route: routed in $(( $(date +%s) - began )) s"
