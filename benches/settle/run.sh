#!/usr/bin/env bash
# settle: closed-loop settling bench of Kusari-Ring, one corner a run.
#
# Started by signoff in the project root with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP,
# SIGNOFF_DIR, SIGNOFF_HEADER (models, .temp, vdd) and SIGNOFF_NETLIST (the cells) set; works in
# SIGNOFF_DIR only. Prints its figures as "name = number":
#   final_err_lsb         largest |e| over the last 50 reference cycles (TDC LSB, 19.53 ps),
#                         e = unwrapped TDC code - target + 1/2 as the logic computes it
#   phase_pp_lsb          peak-to-peak of the oscillator's phase at the CKREF edges against the
#                         ideal 32x reference phase, over the same 50 cycles (LSB)
#   settle_cycles         the first reference cycle (counted from the first CKREF edge) after
#                         which |e| stays <= 1 LSB
#   fit_kdco_mhz_per_lsb, fit_f_center_ghz, fit_div_delay_ps   the fit the run used
# Steps:
#   1. fit.sp: the ring on transistors (ring, bias_beta, bank_drv; taps loaded by tap_buf and
#      lane_load, smp by the TDC, div32 and div32_dummy; ref_rx clocking the TDC), one transient
#      that finds the coarse and medium codes nearest 3.2 GHz and steps the tracking code 0, 8,
#      15 there; fit.py fits f(track), the smp edge time, div32's delay and the starting phase
#   2. start.sp: the behavioural oscillator into the transistor TDC up to the second CKREF edge;
#      the target is five codes below the code read there ("fit.py target"; a code below 8
#      moves the starting phase by whole codes and the start run runs again)
#   3. scripts/build_cosim.sh: the logic for d_cosim, with the target and the preset fraction
#   4. settle.sp: behavioural oscillator and divider (osc_beh.sp) with those parameters, the
#      transistor TDC and ref_rx, the logic through d_cosim, NCYC reference cycles from the
#      preset codes with a starting phase error of about 5 LSB, loop enabled
#   5. figures.py: e at each CKREF edge from the logic's outputs (wrdata), and the figures
# Exits non-zero when a simulation fails or a figure can't be made. One ngspice at a time.
set -euo pipefail

NCYC=150          # reference cycles of the settling run: settling plus at least 50 (fixed)
TMAX=500e-12      # settling run's largest time step (see settle.sp)

root=$(pwd)
here=$root/benches/settle
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER; do
    if [ -z "${!v:-}" ]; then
        echo "settle: $v is not set" >&2
        exit 2
    fi
done
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/circuits/ring.sp" \
         "$root/circuits/ring_active.sp" "$root/circuits/tdc.sp" "$here/fit.sp" \
         "$here/settle.sp" "$here/settle_core.sp" "$here/start.sp" "$here/osc_beh.sp" \
         "$here/fit.py" "$here/figures.py" \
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

deck() {   # deck TEMPLATE OUT: the template with this run's paths and values
    sed -e "s#@HEADER@#$SIGNOFF_HEADER#g" -e "s#@NETLIST@#$SIGNOFF_NETLIST#g" \
        -e "s#@ROOT@#$root#g" -e "s#@DIR@#$dir#g" -e "s#@VDD@#$SIGNOFF_VDD#g" \
        -e "s#@TSTOP@#${tstop:-0}#g" -e "s#@TMAX@#$TMAX#g" "$1" > "$2"
}

spice() {  # spice DECK LOG: run ngspice, fail on its errors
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
# ---- 1. fit at this corner, on transistors
deck "$here/fit.sp" fit.sp
spice fit.sp fit.log
/usr/bin/python3 "$here/fit.py" "$dir" "$SIGNOFF_VDD" "$NCYC" > fit.txt
cat fit.txt
t_fit=$(date +%s)

# ---- 2. the first TDC code on the behavioural taps, and the target from it (at most three
# start runs: a code below 8 moves the starting phase and runs again)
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

# ---- 3. the logic, with the target code and the preset word's fraction from the fit
# shellcheck disable=SC2046
bash "$root/scripts/build_cosim.sh" "$dir/cosim" $(cat cosim_args.txt) > build.txt 2>&1 || {
    echo "settle: building the logic failed; see $dir/build.txt" >&2
    tail -n 20 build.txt >&2
    exit 1
}
t_build=$(date +%s)

# ---- 4. the settling run
tstop=$(/usr/bin/python3 -c "import json; print('%.6g' % json.load(open('fit.json'))['info']['tstop'])")
deck "$here/settle.sp" settle.sp
spice settle.sp settle.log
t_loop=$(date +%s)

# ---- 5. figures
/usr/bin/python3 "$here/figures.py" "$dir" "$SIGNOFF_VDD"
echo "settle: run times: fit $((t_fit - t_all)) s, start run and logic build" \
     "$((t_build - t_fit)) s, settling run $((t_loop - t_build)) s," \
     "total $(( $(date +%s) - t_all )) s"
