#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_timing.sh   Logic synthesis and slack at slow and fast libraries
# ----------------------------------------------------------------------------
# usage: run_timing.sh OUTDIR SOURCE.sv...; kusari_logic is the top
set -uo pipefail
if [ $# -lt 2 ]; then echo "usage: $0 OUTDIR SOURCE.sv..." >&2; exit 2; fi
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
outdir=$1
shift

# ---- inputs --------------------------------------------------------------------

sources=()
for s in "$@"; do
    [ -s "$s" ] || { echo "logic-timing: missing $s" >&2; exit 1; }
    sources+=("$(cd "$(dirname "$s")" && pwd)/$(basename "$s")")
done
for tool in yosys openroad sta; do
    command -v "$tool" >/dev/null || { echo "logic-timing: $tool not found" >&2; exit 1; }
done
if [ -z "${PDK_ROOT:-}" ]; then echo "logic-timing: PDK_ROOT is not set" >&2; exit 1; fi
hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
map_lib=$hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
corners=(ss_100C_1v60 ff_n40C_1v95)
for f in "${corners[@]/#/$hd/lib/sky130_fd_sc_hd__}" ; do
    [ -s "$f.lib" ] || { echo "logic-timing: missing $f.lib" >&2; exit 1; }
done
for f in "$hd/techlef/sky130_fd_sc_hd__nom.tlef" "$hd/lef/sky130_fd_sc_hd.lef" "$here/kusari_logic.sdc"; do
    [ -s "$f" ] || { echo "logic-timing: missing $f" >&2; exit 1; }
done

mkdir -p "$outdir" || exit 1
outdir=$(cd "$outdir" && pwd)
rm -f "$outdir"/synth.v "$outdir"/netlist.v "$outdir"/*.log

# ---- synthesis -----------------------------------------------------------------

# Power, probe and spare cells are kept out of the mapping because no flow would place them in
# plain logic. ABC sizes and buffers the logic between flops toward a 9.5 ns target. The
# three-input majority and parity cells are kept out too, because ABC's delay model reads them
# about 25% faster than STA does at ss and builds slow ripple carries from them.
dont_use="-dont_use *lpflow* -dont_use *probe* -dont_use *sparecell* -dont_use *dlygate* -dont_use *clkdlybuf* -dont_use *maj3* -dont_use *xor3* -dont_use *xnor3*"
printf 'set_driving_cell sky130_fd_sc_hd__inv_2\nset_load 0.005\n' > "$outdir/abc.constr"
cat > "$outdir/synth.ys" <<END
read_liberty -lib $map_lib
read_slang --top kusari_logic ${sources[*]}
synth -top kusari_logic -flatten
dfflibmap -liberty $map_lib $dont_use
abc -D 9500 -constr $outdir/abc.constr -liberty $map_lib $dont_use
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean
check -assert
stat -liberty $map_lib
write_verilog -noattr -noexpr -nohex -nodec $outdir/synth.v
END
if ! yosys -q -l "$outdir/synth.log" -s "$outdir/synth.ys" > /dev/null 2>&1 || [ ! -s "$outdir/synth.v" ]; then
    echo "logic-timing: synthesis failed, see $outdir/synth.log" >&2
    tail -n 20 "$outdir/synth.log" >&2
    exit 1
fi
if grep -q '\$_' "$outdir/synth.v"; then
    echo "logic-timing: unmapped generic cells left in the netlist" >&2
    exit 1
fi
grep -E 'Chip area|cells$' "$outdir/synth.log" | tail -n 2

# ---- fanout buffering ----------------------------------------------------------

# Yosys leaves wide nets such as the synchronised reset (about 1,900 loads) on one flop output,
# which no flow would build. They are buffered before placement with zero wire resistance and
# capacitance, so that the slack reads the logic and not a missing buffer tree.
cat > "$outdir/buffer.tcl" <<END
read_lef $hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $hd/lef/sky130_fd_sc_hd.lef
read_liberty $map_lib
read_verilog $outdir/synth.v
link_design kusari_logic
read_sdc $here/kusari_logic.sdc
initialize_floorplan -utilization 30 -aspect_ratio 1 -core_space 2 -site unithd
set_wire_rc -signal -resistance 0 -capacitance 0
set_wire_rc -clock -resistance 0 -capacitance 0
set_dont_use {*lpflow* *probe* *sparecell* *dlygate* *clkdlybuf* *maj3* *xor3* *xnor3*}
set_max_fanout 16 [current_design]
repair_design -pre_placement -buffer_gain 4.0
write_verilog $outdir/netlist.v
exit
END
if ! openroad -no_init -no_splash -exit "$outdir/buffer.tcl" > "$outdir/buffer.log" 2>&1 \
        || [ ! -s "$outdir/netlist.v" ] || grep -q '^\[ERROR' "$outdir/buffer.log"; then
    echo "logic-timing: buffering failed, see $outdir/buffer.log" >&2
    tail -n 20 "$outdir/buffer.log" >&2
    exit 1
fi
grep 'RSZ-0038' "$outdir/buffer.log" | sed 's/^\[INFO RSZ-0038\] //'

# ---- static timing -------------------------------------------------------------

# Plain sta applies no wire load model, so every wire is ideal.
status=0
number='^-?[0-9]+\.[0-9]+$'
for c in "${corners[@]}"; do
    log=$outdir/sta_$c.log
    cat > "$outdir/sta_$c.tcl" <<END
read_liberty $hd/lib/sky130_fd_sc_hd__$c.lib
read_verilog $outdir/netlist.v
link_design kusari_logic
read_sdc $here/kusari_logic.sdc
check_setup -verbose

# register name of a path end: the net on its flop's output, or the port
proc register_name {pin} {
    if {[get_property \$pin is_port]} { return [get_full_name \$pin] }
    set cell [get_cells -of_objects \$pin]
    foreach out {Q Q_N} {
        set q [get_pins -quiet [get_full_name \$cell]/\$out]
        if {[llength \$q]} { return [get_full_name [get_nets -of_objects \$q]] }
    }
    return [get_full_name \$pin]
}

# worst paths, one an endpoint
proc worst_paths {delay title} {
    set rows {}
    foreach path [find_timing_paths -path_delay \$delay -group_path_count 8 -endpoint_path_count 1] {
        lappend rows [list [get_property \$path slack] \
                          [register_name [get_property \$path startpoint]] \
                          [register_name [get_property \$path endpoint]]]
    }
    puts "worst \$title paths (slack ns, from, to):"
    foreach row [lrange [lsort -real -index 0 \$rows] 0 7] {
        puts [format "  %8.3f  %s -> %s" {*}\$row]
    }
}

puts "worst setup slack = [format %.3f [worst_slack -max]] ns"
puts "worst hold slack = [format %.3f [worst_slack -min]] ns"
worst_paths max setup
worst_paths min hold
report_checks -path_delay max -digits 3 -fields {net fanout}
report_checks -path_delay min -digits 3 -fields {net fanout}
exit
END
    if ! sta -no_init -no_splash -exit "$outdir/sta_$c.tcl" > "$log" 2>&1; then
        echo "logic-timing: sta failed at $c, see $log" >&2
        status=1
        continue
    fi
    setup=$(awk '$1 == "worst" && $2 == "setup" && $3 == "slack" && $4 == "=" {print $5}' "$log")
    hold=$(awk '$1 == "worst" && $2 == "hold" && $3 == "slack" && $4 == "=" {print $5}' "$log")
    if grep -q 'not found' "$log"; then
        echo "logic-timing: a constraint names a missing object at $c, see $log" >&2
        status=1
        continue
    fi
    if ! [[ $setup =~ $number ]] || ! [[ $hold =~ $number ]] || grep -qi '^error' "$log"; then
        echo "logic-timing: no slack read at $c, see $log" >&2
        status=1
        continue
    fi
    # sta reports an infinite slack when no path is constrained
    if ! awk -v s="$setup" -v h="$hold" 'BEGIN {exit !(s < 10 && h < 10)}'; then
        echo "logic-timing: no constrained path at $c (slack $setup, $hold ns)" >&2
        status=1
        continue
    fi
    echo "== sky130_fd_sc_hd__$c (full paths in $log)"
    echo "worst setup slack = $setup ns"
    echo "worst hold slack = $hold ns"
    awk '/^worst (setup|hold) paths/ {show = 1} show && /^Startpoint/ {exit} show' "$log"
done
exit $status
