#!/bin/bash
# Trim engine through the stock OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/tine_trim/base
flow=(make -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
    WORK_HOME="$work")
export TINE_ROOT=$root TMPDIR=/tmp

# Test the report reader before trusting it
echo "flow: testing the report reader"
python3 -m pytest -q -p no:cacheprovider "$root/flow/test_reports.py"

# Synthesise, place and route
rm -rf "$work"
mkdir -p "$work"
cores=$(nproc)
echo "flow: synthesis to final report on $cores cores, log in $work/flow.log"
if ! "${flow[@]}" NUM_CORES="$cores" >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed" >&2
    exit 1
fi

# Time each corner with only its own Liberty loaded
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    lib=$("${flow[@]}" -s "print-$name" | sed -n "s/^$name: //p")
    [ -f "$lib" ] || { echo "flow: no Liberty file for the $corner corner" >&2; exit 1; }
    echo "flow: report_checks at the $corner corner ($(basename "$lib"))"
    RESULTS_DIR=$results CORNER_LIB=$lib openroad -no_init -exit "$root/flow/slack.tcl" \
        >"$work/slack_$corner.rpt" 2>&1
done

python3 "$root/flow/reports.py" "$work"
