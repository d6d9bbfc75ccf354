#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# build_cosim.sh   The logic as a library for ngspice d_cosim
# ----------------------------------------------------------------------------
# usage: build_cosim.sh OUTDIR [Verilator -G options]; makes OUTDIR/kusari_cosim.so
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: $0 OUTDIR [verilator -G options]" >&2
    exit 2
fi
outdir=$1
shift

here=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
for tool in ngspice verilator g++; do
    command -v "$tool" >/dev/null || { echo "build_cosim: $tool not found" >&2; exit 1; }
done

# ---- sources, the wrapper last
sources=(tdc_decode phase_unwrap loop_filter div_count lock_det monitor regs seq band_search kdco_cal
         kusari_logic kusari_cosim)
paths=()
for s in "${sources[@]}"; do
    paths+=("$here/rtl/$s.sv")
done

mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
cd "$outdir"
# vlnggen names its products after the first *.v argument, so with only *.sv sources the
# library is ".so". Earlier products are removed so that a failed build cannot pass for a new one.
rm -rf _obj_dir .so verilated_obj_dir verilated.so kusari_cosim.so

# "--" keeps ngspice from reading Verilator's options as its own.
ngspice -b vlnggen -- --top-module kusari_cosim -Wno-fatal "$@" "${paths[@]}" > build.log 2>&1 || true

made=""
for f in .so verilated.so; do
    if [ -s "$f" ]; then made=$f; fi
done
if [ -z "$made" ]; then
    echo "build_cosim: no library made; see $outdir/build.log" >&2
    tail -n 30 build.log >&2
    exit 1
fi
mv "$made" kusari_cosim.so
echo "built $outdir/kusari_cosim.so"
