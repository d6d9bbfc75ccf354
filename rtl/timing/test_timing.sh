#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_timing.sh   Tests of the logic timing script
# ----------------------------------------------------------------------------
# usage: test_timing.sh OUTDIR
set -uo pipefail
if [ $# -ne 1 ]; then echo "usage: $0 OUTDIR" >&2; exit 2; fi
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1" || exit 1
outdir=$(cd "$1" && pwd)

passed=0
failed=0

# slack printed for one library, or nothing
slack() {
    awk -v lib="$2" -v kind="$3" '$1 == "==" {here = ($2 == "sky130_fd_sc_hd__" lib)}
        here && $1 == "worst" && $2 == kind && $3 == "slack" {print $5}' "$1"
}

# value within [low, high]
within() {
    [ -n "$1" ] && awk -v v="$1" -v lo="$2" -v hi="$3" 'BEGIN {exit !(v >= lo && v <= hi)}'
}

result() {
    if [ "$1" = 0 ]; then
        passed=$((passed + 1)); echo "pass: $2"
    else
        failed=$((failed + 1)); echo "FAIL: $2"
    fi
}

# ---- known answer ------------------------------------------------------------

# tdc_q is captured on the falling edge, 5 ns after the rising edge it is launched from, with
# 4.0 ns of input delay, so the setup slack is 1 ns less the flop's setup time at both
# libraries. A rising-edge capture would read about 6 ns, no input delay about 5 ns, and a
# 20 ns period about 11 ns. The retime flop follows the capture flop directly, so the hold
# slack is a clock-to-output delay, under 1 ns.
cat > "$outdir/known.sv" <<'END'
module kusari_logic (
    input  logic        clk,
    input  logic        div_clk,
    input  logic [15:0] tdc_q,
    output logic [15:0] retimed,
    output logic        div_toggle
);
    logic [15:0] captured;
    always_ff @(negedge clk) captured <= tdc_q;
    always_ff @(posedge clk) retimed <= captured;
    always_ff @(posedge div_clk) div_toggle <= ~div_toggle;
endmodule
END
bash "$here/run_timing.sh" "$outdir/known" "$outdir/known.sv" > "$outdir/known.log" 2>&1
status=$?
result "$status" "known design runs (exit $status)"
for lib in ss_100C_1v60 ff_n40C_1v95; do
    s=$(slack "$outdir/known.log" "$lib" setup)
    h=$(slack "$outdir/known.log" "$lib" hold)
    within "$s" 0.5 1.0; result $? "$lib setup slack ${s:-missing} ns within 0.5..1.0"
    within "$h" 0.05 1.0; result $? "$lib hold slack ${h:-missing} ns within 0.05..1.0"
done

# ---- inputs that must fail ---------------------------------------------------

# no tdc_q port, so the input delays would constrain nothing
sed 's/tdc_q/tdc_x/g' "$outdir/known.sv" > "$outdir/renamed.sv"
bash "$here/run_timing.sh" "$outdir/renamed" "$outdir/renamed.sv" > "$outdir/renamed.log" 2>&1
status=$?
[ $status -ne 0 ] && ! grep -q 'worst setup slack' "$outdir/renamed.log"
result $? "a missing tdc_q port fails (exit $status)"

# garbled source
printf 'module kusari_logic (input logic clk); always_ff @(posedge clk) garbled endmodule\n' \
    > "$outdir/garbled.sv"
bash "$here/run_timing.sh" "$outdir/garbled" "$outdir/garbled.sv" > "$outdir/garbled.log" 2>&1
status=$?
[ $status -ne 0 ] && ! grep -q 'worst setup slack' "$outdir/garbled.log"
result $? "a garbled source fails (exit $status)"

# missing source
bash "$here/run_timing.sh" "$outdir/missing" "$outdir/no_such_file.sv" > "$outdir/missing.log" 2>&1
status=$?
[ $status -ne 0 ]
result $? "a missing source fails (exit $status)"

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
