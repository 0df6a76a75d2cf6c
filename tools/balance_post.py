#!/usr/bin/env python3
"""Gate amplitude and clock duty by envelope balance from the windows of the balance bench"""

import os
import sys

import numpy as np

from osc_post import extrapolate, window_cycles
from waves import WaveError, check_one_edge_per_cycle, duty_cycle, growth_rate, read_wrdata, zero_growth

COLUMNS = ["v(xg)", "v(clk)", "motional", "windowcolumn", "startcolumn"]
MAX_WINDOWS = 3


def measure_windows(path):
    """Gate amplitude, growth rate, cycle count and clock duty of every marked window.

    The growth comes from the motional current, as in the osc bench. The duty is taken over the
    window's whole cycles of the gate."""
    time, columns = read_wrdata(path, COLUMNS)
    marks = columns["windowcolumn"]
    count = int(round(float(marks.max())))
    if count < 2 or count > MAX_WINDOWS:
        raise WaveError(f"{path}: {count} windows marked, not 2 or 3")
    results = []
    for window in range(1, count + 1):
        _, gate, edges = window_cycles(time, columns["v(xg)"], marks, window)
        check_one_edge_per_cycle(edges, time, columns["v(clk)"])
        middles, motional, _ = window_cycles(time, columns["motional"], marks, window)
        inside = (time >= edges[0]) & (time <= edges[-1])
        duty = duty_cycle(time[inside], columns["v(clk)"][inside])
        results.append((float(gate.mean()), growth_rate(middles, motional), len(gate), duty))
    return results


def main(folder):
    """Zero growth between the closest growing and decaying windows, or just beyond the windows
    where none brackets it, and the duty of the window nearest that balance."""
    results = measure_windows(os.path.join(folder, "balance.txt"))
    growing, decaying = [], []
    for window, (amplitude, rate, cycles, _) in enumerate(results, 1):
        print(f"window{window}_amp_mv = {amplitude * 1e3:.3f}")
        print(f"window{window}_rate_per_s = {rate:.4g}")
        print(f"window{window}_cycles = {cycles}")
        (growing if rate > 0 else decaying).append((amplitude, rate))

    if growing and decaying:
        low = max(growing)
        high = min(decaying)
        if low[0] >= high[0]:
            raise WaveError(f"a growing window ({low[0] * 1e3:.1f} mV) lies above a decaying one ({high[0] * 1e3:.1f} mV)")
        balance = zero_growth(low, high)
        print("extrapolated = 0")
    else:
        low, high, balance = extrapolate([(amplitude, rate) for amplitude, rate, _, _ in results])
        print("extrapolated = 1")
    print(f"low_amp_mv = {low[0] * 1e3:.3f}")
    print(f"high_amp_mv = {high[0] * 1e3:.3f}")
    print(f"amp_mv = {balance * 1e3:.2f}")

    nearest = min(results, key=lambda result: abs(result[0] - balance))
    print(f"duty_pct = {nearest[3]:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as error:
        print(f"balance_post: {error}", file=sys.stderr)
        sys.exit(1)
