#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Flow bench: the routed kusari_logic judged at the slow and fast hd libraries
# ----------------------------------------------------------------------------
# The routed design comes from flow/route.sh; this bench judges it: antennas, slack at the slow
# and fast libraries, and power at typical with the activity of locked cycles. LVS is left out
# (route.sh says why).
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
here=$root/flow
work=${SIGNOFF_DIR:-$root/build/flow/run}

fail() { echo "flow: $*" >&2; exit 1; }

# run_openroad SCRIPT LOG NAME=VALUE...
run_openroad() {
    local script=$1 log=$2
    shift 2
    if ! env "$@" openroad -no_init -no_splash -exit "$script" > "$log" 2>&1 \
            || grep -q '^\[ERROR' "$log"; then
        tail -n 20 "$log" >&2
        fail "$(basename "$script") failed, see $log"
    fi
}

# ---- inputs ----------------------------------------------------------------

for tool in openroad iverilog vvp python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -s "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
for f in "$hd"/lib/sky130_fd_sc_hd__{ss_100C_1v60,ff_n40C_1v95,tt_025C_1v80}.lib \
         "$rules".{min,nom,max}.calibre "$hd"/verilog/{primitives,sky130_fd_sc_hd}.v \
         "$here"/{route.sh,kusari_logic.sdc,parasitics.tcl} \
         "$here"/{physical.tcl,corner.tcl,power.tcl} \
         "$here"/{lock_activity.sv,figures.py}; do
    [ -s "$f" ] || fail "missing $f"
done
mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd)

# ---- the routed design -------------------------------------------------------

# flow/route.sh builds it once for the same inputs (on NUM_CORES threads, or every core), or
# waits for the route that .ci/run started beside the tests, and says which.
route=$root/build/flow/route
results=$route/flow/results/sky130hd/kusari_logic/base
logs=$route/flow/logs/sky130hd/kusari_logic/base
rm -f "$work"/{route,physical,corner_slow,corner_fast,activity,power}.log "$work"/activity.vcd
bash "$here/route.sh" "$route" > "$work/route.log" 2>&1 || {
    tail -n 30 "$work/route.log" >&2
    fail "the route failed, see $work/route.log"
}
cat "$work/route.log"
routed=$results/5_route.odb
[ -s "$routed" ] || fail "no routed design $routed"

# ---- antennas, cells and netlist -------------------------------------------

export ROUTED_ODB=$routed LOGIC_SDC=$here/kusari_logic.sdc
run_openroad "$here/physical.tcl" "$work/physical.log" \
    ANTENNA_REPORT="$work/antennas.rpt" ROUTED_NETLIST="$work/routed.v"

# ---- slack at each corner, and locked activity ------------------------------

# Each corner is timed in its own session with its own library and RC rules, slow with the
# maximum and fast with the minimum.
run_openroad "$here/corner.tcl" "$work/corner_slow.log" \
    CORNER_LIBERTY="$hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib" RC_RULES="$rules.max.calibre" \
    CORNER_SPEF="$work/slow.spef" &
slow=$!
run_openroad "$here/corner.tcl" "$work/corner_fast.log" \
    CORNER_LIBERTY="$hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" RC_RULES="$rules.min.calibre" \
    CORNER_SPEF="$work/fast.spef" &
fast=$!

# Flops switch 0.1 ns after their clock, so the zero-delay gates of the routed netlist settle
# before any capture.
(
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o "$work/activity.vvp" -s lock_activity \
        "$hd/verilog/primitives.v" "$hd/verilog/sky130_fd_sc_hd.v" "$work/routed.v" \
        "$here/lock_activity.sv" && vvp -n "$work/activity.vvp" +vcd="$work/activity.vcd"
) > "$work/activity.log" 2>&1
activity=$?

status=0
wait $slow || status=1
wait $fast || status=1
[ $status -eq 0 ] || exit 1
[ $activity -eq 0 ] && [ -s "$work/activity.vcd" ] || fail "the activity run failed, see $work/activity.log"

# ---- power at typical ------------------------------------------------------

run_openroad "$here/power.tcl" "$work/power.log" \
    TYPICAL_LIBERTY="$hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" RC_RULES="$rules.nom.calibre" \
    POWER_SPEF="$work/typical.spef" ACTIVITY_VCD="$work/activity.vcd" VCD_SCOPE=lock_activity/dut

# ---- figures ---------------------------------------------------------------

python3 "$here/figures.py" "$work" "$logs/5_2_route.log"
