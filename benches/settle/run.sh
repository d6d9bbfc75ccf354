#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Settle bench: closed-loop settling at one corner
# ----------------------------------------------------------------------------
set -euo pipefail

NCYC=100          # settling (26 to 29 cycles at the corners) with margin, then the 50 judged cycles
TMAX=500e-12

root=$(pwd)
here=$root/benches/settle
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP; do
    if [ -z "${!v:-}" ]; then
        echo "settle: $v is not set" >&2
        exit 2
    fi
done
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/circuits/ring.sp" \
         "$root/circuits/tdc.sp" "$here/fit.sp" \
         "$here/settle.sp" "$here/settle_core.sp" "$here/start.sp" "$here/osc_beh.sp" \
         "$here/fit.py" "$here/figures.py" "$root/benches/kusari_top.py" \
         "$root/scripts/build_cosim.sh"; do
    if [ ! -s "$f" ]; then
        echo "settle: missing $f" >&2
        exit 1
    fi
done
dir=$SIGNOFF_DIR
mkdir -p "$dir"
cd "$dir"
printf 'set num_threads=1\n' > .spiceinit

# ---- the ring's running vr and the fit's first codes at this corner
start=$(/usr/bin/python3 "$here/fit.py" start "$SIGNOFF_CORNER" "$SIGNOFF_TEMP" "$SIGNOFF_VDD")
read -r vr_run coarse medium stage <<< "$start"
if [ "$vr_run" = none ]; then
    vr_ic="* no running vr at this corner: vr starts from the operating point"
else
    vr_ic=".ic v(vr)=$vr_run"
fi

deck() {
    sed -e "s#@HEADER@#$SIGNOFF_HEADER#g" -e "s#@NETLIST@#$SIGNOFF_NETLIST#g" \
        -e "s#@ROOT@#$root#g" -e "s#@DIR@#$dir#g" -e "s#@VDD@#$SIGNOFF_VDD#g" \
        -e "s#@TSTOP@#${tstop:-0}#g" -e "s#@TMAX@#$TMAX#g" -e "s#@VR_IC@#$vr_ic#g" \
        -e "s#@COARSE@#$coarse#g" -e "s#@MEDIUM@#$medium#g" -e "s#@STAGE@#$stage#g" "$1" > "$2"
}

spice() {
    local rc=0
    ngspice -b "$1" > "$2" 2>&1 || rc=$?
    local bad="Fatal|simulation\(s\) aborted|Simulation interrupted|Error on line"
    bad="$bad|unknown subckt|Timestep too small|singular matrix"
    if [ $rc -ne 0 ] || grep -q -E "$bad" "$2"; then
        echo "settle: ngspice failed on $1 (exit $rc); see $2:" >&2
        grep -E "Fatal|rror|aborted|interrupted|unknown|Timestep|singular" "$2" | head -n 10 >&2
        exit 1
    fi
}

t_all=$(date +%s)
# ---- fit on transistors
# Codes from the table that put the preset word out of range (exit 4) run the fit again with the
# search from the centre code.
deck "$here/fit.sp" fit.sp
spice fit.sp fit.log
rc=0
/usr/bin/python3 "$here/fit.py" "$dir" "$SIGNOFF_VDD" "$NCYC" > fit.txt || rc=$?
cat fit.txt
if [ $rc = 4 ]; then
    start=$(/usr/bin/python3 "$here/fit.py" start "$SIGNOFF_CORNER" "$SIGNOFF_TEMP" \
            "$SIGNOFF_VDD" search)
    read -r vr_run coarse medium stage <<< "$start"
    deck "$here/fit.sp" fit.sp
    spice fit.sp fit.log
    rc=0
    /usr/bin/python3 "$here/fit.py" "$dir" "$SIGNOFF_VDD" "$NCYC" > fit.txt || rc=$?
    cat fit.txt
fi
if [ $rc != 0 ]; then
    exit 1
fi
t_fit=$(date +%s)

# ---- first code and target
# A first code below 8 moves the starting phase and the start run runs again, three times at most.
deck "$here/start.sp" start.sp
for try in 1 2 3 4; do
    if [ "$try" = 4 ]; then
        echo "settle: three start runs found no first code of 8 or more" >&2
        exit 1
    fi
    spice start.sp start.log
    rc=0
    /usr/bin/python3 "$here/fit.py" target "$dir" "$SIGNOFF_VDD" > target.txt || rc=$?
    cat target.txt
    if [ $rc = 0 ]; then
        break
    elif [ $rc != 3 ]; then
        exit 1
    fi
done

# ---- logic with the fitted target and preset
# shellcheck disable=SC2046
bash "$root/scripts/build_cosim.sh" "$dir/cosim" $(cat cosim_args.txt) > build.txt 2>&1 || {
    echo "settle: building the logic failed; see $dir/build.txt" >&2
    tail -n 20 build.txt >&2
    exit 1
}
t_build=$(date +%s)

# ---- settling run
tstop=$(/usr/bin/python3 -c "import json; print('%.6g' % json.load(open('fit.json'))['info']['tstop'])")
deck "$here/settle.sp" settle.sp
spice settle.sp settle.log
t_loop=$(date +%s)

# ---- figures
/usr/bin/python3 "$here/figures.py" "$dir" "$SIGNOFF_VDD"
echo "settle: run times: fit $((t_fit - t_all)) s, start run and logic build" \
     "$((t_build - t_fit)) s, settling run $((t_loop - t_build)) s," \
     "total $(( $(date +%s) - t_all )) s"
times > times.txt
awk 'NR == 2 { split($1, u, "m"); sub("s", "", u[2]); split($2, s, "m"); sub("s", "", s[2])
               printf "settle: CPU time %.1f min\n", (u[1] * 60 + u[2] + s[1] * 60 + s[2]) / 60 }' times.txt
