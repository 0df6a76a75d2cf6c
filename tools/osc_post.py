#!/usr/bin/env python3
"""Gate amplitude by envelope balance from the windows of the osc bench"""

import os
import sys

import numpy as np

from waves import (WaveError, check_one_edge_per_cycle, cycle_amplitudes, growth_rate,
                   read_wrdata, zero_growth)

WINDOWS = 3
EXTRAPOLATION = 0.05


def window_cycles(time, value, marks, window):
    """Mid times, amplitudes and edges of the whole cycles of value that lie inside window."""
    middles, amplitudes, edges = cycle_amplitudes(time, value)
    at_edges = np.isclose(np.interp(edges, time, marks), window)
    inside = np.nonzero(at_edges[:-1] & at_edges[1:])[0]
    if len(inside) < 10:
        raise WaveError(f"window {window} holds {len(inside)} cycles")
    return middles[inside], amplitudes[inside], edges[inside[0]:inside[-1] + 2]


def measure_windows(path, windows=WINDOWS):
    """Start, and gate amplitude, growth rate and cycle count of every marked window.

    The growth comes from the motional current, whose envelope moves only with the resonator's
    energy; the gate's amplitude also follows the core's current through the load network."""
    time, columns = read_wrdata(path, ["v(xg)", "v(clk)", "motional", "windowcolumn", "startcolumn"])
    marks = columns["windowcolumn"]
    results = []
    for window in range(1, windows + 1):
        _, gate, edges = window_cycles(time, columns["v(xg)"], marks, window)
        check_one_edge_per_cycle(edges, time, columns["v(clk)"])
        middles, motional, _ = window_cycles(time, columns["motional"], marks, window)
        results.append((float(gate.mean()), growth_rate(middles, motional), len(gate)))
    return float(columns["startcolumn"][0]), results


def extrapolate(points, reach=EXTRAPOLATION):
    """Zero growth on the line fitted to every window, where no window brackets it.

    The deck steers its moves by a quick rate from each window's first and last ten cycles, which
    differed from this fit by up to 0.28 /s near the balance (ff_hot, Cp 3 pF, on 2026-12-24), so
    the deck can end beside a bracket that the fit does not see. The zero is taken only where the
    windows span at least 2 % of amplitude, the fitted rate falls with the amplitude, and the zero
    lies within reach (a fraction) of the outermost window on its side; otherwise the run has no
    balance."""
    growing = points[0][1] > 0
    side = "grows" if growing else "decays"
    amplitudes = np.array([amp for amp, _ in points])
    rates = np.array([rate for _, rate in points])
    if amplitudes.max() - amplitudes.min() < 0.02 * amplitudes.max():
        raise WaveError(f"the envelope {side} in every window, and the windows lie too close to extrapolate")
    slope, offset = np.polyfit(amplitudes, rates, 1)
    if slope >= 0:
        raise WaveError(f"the envelope {side} in every window, and its rate does not fall with the amplitude")
    balance = float(-offset / slope)
    outer = float(amplitudes.max() if growing else amplitudes.min())
    if abs(balance - outer) > reach * outer:
        raise WaveError(f"the envelope {side} in every window, and the balance lies "
                        f"{abs(balance / outer - 1) * 100:.0f} % beyond the outermost window")
    ordered = sorted(points)
    return ordered[0], ordered[-1], balance


def main(folder, windows=WINDOWS):
    """Zero growth between the closest growing and decaying windows, each with its clock checked,
    or just beyond the windows where none brackets it (extrapolate)."""
    start, results = measure_windows(os.path.join(folder, "osc.txt"), windows)
    growing, decaying = [], []
    for window, (amplitude, rate, cycles) in enumerate(results, 1):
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
        low, high, balance = extrapolate([(amplitude, rate) for amplitude, rate, _ in results])
        print("extrapolated = 1")
    print(f"low_amp_mv = {low[0] * 1e3:.3f}")
    print(f"high_amp_mv = {high[0] * 1e3:.3f}")
    print(f"amp_mv = {balance * 1e3:.2f}")

    # Scale the start by the first window's amplitude, for the start law of the steady benches
    print(f"balance_start_mv = {start * balance / results[0][0] * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        sys.exit(1)
