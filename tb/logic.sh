#!/bin/bash
# Trim engine testbench in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
sets=(tt_cp1 tt_cp2 tt_cp3 ss_cold_cp1 ss_cold_cp2 ss_cold_cp3 ff_hot_cp1 ff_hot_cp2 ff_hot_cp3)
TIMEFORMAT='logic: %U s of CPU'
mkdir -p "$work"

# Read the count of failed checks that a run printed under its case name
failed_checks() {
    local count
    count=$(sed -n "s/^$1: \([0-9][0-9]*\) failed checks\$/\1/p" "$2")
    if [ -z "$count" ]; then
        echo "logic: $1 printed no count of failed checks" >&2
        exit 1
    fi
    echo "$count"
}

# Every code, stuck and chattering flags, a reset in mid-search and a new start
echo "logic: compiling the codes bench"
iverilog -g2012 -Wall -o "$work/codes.vvp" "$root/tb/trim_checks.sv" "$root/rtl/tine_trim.sv" \
    "$root/tb/trim_case.sv" "$root/tb/tine_trim_codes_tb.sv"
echo "logic: simulating 40 searches on flag sources"
time vvp -n "$work/codes.vvp" | tee "$work/codes.log"
total=$(failed_checks "codes bench" "$work/codes.log")

# The search on the model at each corner and Cp, each started from 3 mV at power-up
echo "logic: compiling the model bench"
iverilog -g2012 -Wall -o "$work/model.vvp" "$root/tb/trim_checks.sv" "$root/rtl/tine_trim.sv" \
    "$root/model/tine_osc.sv" "$root/tb/tine_trim_tb.sv"
for set in "${sets[@]}"; do
    params=$root/tests/cases/model/$set.params
    if [ ! -f "$params" ]; then
        echo "logic: the parameter set $params is missing" >&2
        exit 1
    fi
    echo "logic: simulating the search on $set"
    time vvp -n "$work/model.vvp" +tine_params="$params" +tine_start=3e-3 +tine_case="$set" \
        | tee "$work/$set.log"
    count=$(failed_checks "$set" "$work/$set.log")
    total=$((total + count))
done

echo "failures = $total"
