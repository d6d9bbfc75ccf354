#!/usr/bin/env bash
# Build kusari_cosim (rtl/) as a shared library for ngspice's d_cosim code model.
#
# usage: scripts/build_cosim.sh OUTDIR [-GTARGET_CODE=N] [-GPRESET_TRACK_FRAC=N] ...
#
# Extra arguments go to Verilator (build-time parameters of kusari_cosim). The library is
# OUTDIR/kusari_cosim.so; load it with
#   .model logic d_cosim simulation="OUTDIR/kusari_cosim.so"
# Verilator's objects stay in OUTDIR; nothing is written into the work tree. Exits non-zero
# when a tool is missing or the library was not made.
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

# Sources in dependency order; the wrapper is the top.
sources=(tdc_decode phase_unwrap loop_filter div_count kusari_logic kusari_cosim)
paths=()
for s in "${sources[@]}"; do
    paths+=("$here/rtl/$s.sv")
done

mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
cd "$outdir"
# vlnggen names its products after the first *.v argument; with only *.sv sources the name is
# empty (".so" and "_obj_dir"). Remove earlier products so that a failed build cannot pass for
# a new one.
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
