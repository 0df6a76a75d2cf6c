#!/bin/bash
# Reset test of the trim engine in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
mkdir -p "$work"

# Map the engine to sky130hd cells, so that the test also sees the flops that synthesis picks
echo "reset: synthesising the engine on $(basename "$cells") with Yosys"
lib=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
yosys -q -l "$work/yosys.log" -p "read_slang $root/rtl/tine_trim.sv --top tine_trim; \
    synth -top tine_trim; dfflibmap -liberty $lib; abc -liberty $lib; opt_clean; \
    write_verilog -noattr $work/tine_trim_cells.v"

# Run the test on the RTL and on the cells
total=0
for view in rtl cells; do
    echo "reset: compiling the $view view"
    if [ "$view" = rtl ]; then
        sources=("$root/rtl/tine_trim.sv")
    else
        sources=(-DFUNCTIONAL -DUNIT_DELAY=#1 "$cells/verilog/primitives.v"
            "$cells/verilog/sky130_fd_sc_hd.v" "$work/tine_trim_cells.v")
    fi
    iverilog -g2012 -o "$work/reset_$view.vvp" "${sources[@]}" "$root/tb/tine_trim_reset_tb.sv"
    echo "reset: simulating the $view view"
    log=$work/reset_$view.log
    vvp -n "$work/reset_$view.vvp" | tee "$log"
    count=$(sed -n 's/^reset test: \([0-9][0-9]*\) unknown output bits$/\1/p' "$log")
    if [ -z "$count" ]; then
        echo "reset: the $view view printed no count of unknown output bits" >&2
        exit 1
    fi
    total=$((total + count))
done

echo "unknown_outputs = $total"
