#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Reset test of the logic in Icarus
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

# signoff's folder, else a temporary one
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# tools
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "reset: $tool not found" >&2; exit 1; }
done
echo "simulator: $(iverilog -V 2>&1 | head -n 1)"

# build
rtl=(tdc_decode phase_unwrap loop_filter div_count lock_det monitor regs seq band_search kdco_cal
     kusari_logic)
srcs=()
for m in "${rtl[@]}"; do srcs+=("$root/rtl/$m.sv"); done
if ! iverilog -g2012 -Wno-sensitivity-entire-vector -o "$work/reset.vvp" -s tb_reset \
        "${srcs[@]}" "$root/benches/reset/tb_reset.sv" > "$work/reset_build.log" 2>&1; then
    cat "$work/reset_build.log" >&2
    echo "reset: build failed" >&2
    exit 1
fi

# run, then require the figure
vvp -n -N "$work/reset.vvp" > "$work/reset.log" 2>&1
status=$?
cat "$work/reset.log"
if [ $status -ne 0 ]; then
    echo "reset: simulation exited with status $status" >&2
    exit 1
fi
if ! grep -Eq '^unknown_outputs = [0-9]+$' "$work/reset.log"; then
    echo "reset: no unknown_outputs figure printed" >&2
    exit 1
fi
