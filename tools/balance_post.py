#!/usr/bin/env python3
"""Gate amplitude and clock duty by envelope balance from the windows of the balance bench"""

import os
import sys

import numpy as np

from osc_post import extrapolate, window_cycles
from waves import WaveError, check_one_edge_per_cycle, duty_cycle, growth_rate, read_wrdata, zero_growth

COLUMNS = ["v(xg)", "v(clk)", "motional", "windowcolumn", "startcolumn"]
MAX_WINDOWS = 6


def measure_windows(path):
    """Gate amplitude, growth rate, cycle count and clock duty of every marked window.

    The growth comes from the motional current, as in the osc bench. The duty is taken over the
    window's whole cycles of the gate."""
    time, columns = read_wrdata(path, COLUMNS)
    marks = columns["windowcolumn"]
    count = int(round(float(marks.max())))
    if count < 2 or count > MAX_WINDOWS:
        raise WaveError(f"{path}: {count} windows marked, not 2 to {MAX_WINDOWS}")
    results = []
    for window in range(1, count + 1):
        _, gate, edges = window_cycles(time, columns["v(xg)"], marks, window)
        check_one_edge_per_cycle(edges, time, columns["v(clk)"])
        middles, motional, _ = window_cycles(time, columns["motional"], marks, window)
        inside = (time >= edges[0]) & (time <= edges[-1])
        duty = duty_cycle(time[inside], columns["v(clk)"][inside])
        results.append((float(gate.mean()), growth_rate(middles, motional), len(gate), duty))
    return results


def latest_bracket(points):
    """The latest pair of windows that brackets the balance in order, a growing window below a
    decaying one, as (growing, decaying), or None.

    The later windows have settled longest, so the pair with the latest window is taken, and of
    those the one with the latest partner."""
    for last in range(len(points) - 1, 0, -1):
        for other in range(last - 1, -1, -1):
            pair = sorted([points[last], points[other]])
            if pair[0][1] > 0 > pair[1][1]:
                return pair[0], pair[1]
    return None


def main(folder):
    """Zero growth between the latest growing and decaying windows in order, or just beyond the
    windows where none brackets it, and the duty of the window nearest that balance."""
    results = measure_windows(os.path.join(folder, "balance.txt"))
    for window, (amplitude, rate, cycles, _) in enumerate(results, 1):
        print(f"window{window}_amp_mv = {amplitude * 1e3:.3f}")
        print(f"window{window}_rate_per_s = {rate:.4g}")
        print(f"window{window}_cycles = {cycles}")

    points = [(amplitude, rate) for amplitude, rate, _, _ in results]
    pair = latest_bracket(points)
    if pair:
        low, high = pair
        balance = zero_growth(low, high)
        print("extrapolated = 0")
    elif all(rate > 0 for _, rate in points) or all(rate < 0 for _, rate in points):
        low, high, balance = extrapolate(points)
        print("extrapolated = 1")
    else:
        raise WaveError("the windows change sign with the amplitude only in the wrong order")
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
