#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   div bench: ring tap fit, then the divider sweep
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
here=$root/benches/div
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD; do
    if [ -z "${!v:-}" ]; then
        echo "div: $v is not set" >&2
        exit 2
    fi
done
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/circuits/ring.sp" \
         "$root/circuits/tdc.sp" "$here/fit.sp" "$here/div.sp"; do
    if [ ! -s "$f" ]; then
        echo "div: missing $f" >&2
        exit 1
    fi
done
dir=$SIGNOFF_DIR
mkdir -p "$dir"
cd "$dir"
printf 'set num_threads=1\n' > .spiceinit

deck() {
    sed -e "s#@HEADER@#$SIGNOFF_HEADER#g" -e "s#@NETLIST@#$SIGNOFF_NETLIST#g" \
        -e "s#@ROOT@#$root#g" -e "s#@DIR@#$dir#g" "$1" > "$2"
}

spice() {
    local rc=0
    ngspice -b "$1" > "$2" 2>&1 || rc=$?
    local bad="Fatal|simulation\(s\) aborted|Error on line|unknown subckt|Timestep too small"
    bad="$bad|singular matrix|Can't evaluate|argument out of range"
    if [ $rc -ne 0 ] || grep -q -E "$bad" "$2"; then
        echo "div: ngspice failed on $1 (exit $rc), see $dir/$2" >&2
        grep -E "Fatal|rror|aborted|unknown|Timestep|singular" "$2" | head -n 10 >&2
        exit 1
    fi
}

# ring fit at this corner
t_start=$(date +%s)
deck "$here/fit.sp" fit.sp
spice fit.sp fit.log
if grep -q FITERROR fit.log; then
    grep FITERROR fit.log | sed 's/^FITERROR/div: fit:/' >&2
    exit 1
fi
names="period dc c1 s1 c2 s2 c3 s3 c4 s4 c5 s5 high low"
: > fit.param
for n in $names; do
    value=$(awk -v n="$n" '$1 == "FIT" && $2 == n {print $3}' fit.log)
    if ! [[ "$value" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "div: fit value $n missing or unreadable ('$value'), see $dir/fit.log" >&2
        exit 1
    fi
    echo ".param f$n = $value" >> fit.param
done
t_fit=$(date +%s)

# divider sweep
deck "$here/div.sp" div.sp
spice div.sp div.log
grep -E "^(step at|note:)" div.log || true
figures=$(grep -E "^(f_max_ghz|div_power_mw|div_delay_ps|lane_duty_pct) = " div.log || true)
if ! grep -q "^f_max_ghz = " <<< "$figures"; then
    echo "div: no f_max_ghz in $dir/div.log" >&2
    exit 1
fi
echo "$figures"
awk '$1 == "FIT" && $2 == "high" {print "tap_high_v = " $3}
     $1 == "FIT" && $2 == "low"  {print "tap_low_v = " $3}' fit.log
echo "div: run times: fit $((t_fit - t_start)) s, sweep $(( $(date +%s) - t_fit )) s"
