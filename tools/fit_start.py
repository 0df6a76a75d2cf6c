#!/usr/bin/env python3
"""Fit the start law of the steady benches to settle bench runs"""

import argparse
import itertools
import os
import sys

CPS = (1, 2, 3)
CODES = (0, 16, 31)
CORNERS = {"ss": 1.62, "tt": 1.8, "ff": 1.98}
TEMPERATURES = {1.62: 0, 1.8: 27, 1.98: 70}


def read_run(folder):
    """The figures that the settle deck and its post printed for one run, or None without a balance.

    A run whose windows did not bracket the balance gets one from the line through its two
    windows of least growth, so that a poor law can be refitted by running the fit again."""
    figures = {}
    for log in ("run.log", "post.log"):
        with open(os.path.join(folder, log)) as handle:
            for line in handle:
                name, _, value = line.partition(" = ")
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    continue
    if "balance_start_mv" in figures:
        figures["balance_amp_mv"] = figures.get("amp_mv", figures["balance_start_mv"])
        figures["bracketed"] = "amp_mv" in figures
        return figures
    windows = [(figures[f"window{k}_amp_mv"], figures[f"window{k}_rate_per_s"]) for k in (1, 2, 3)
               if f"window{k}_rate_per_s" in figures]
    if len(windows) < 2 or "start_mv" not in figures:
        return None

    # The balance lies above every growing window or below every decaying one; the line through
    # the two windows of least growth says how far, within 30 %
    (amp_a, rate_a), (amp_b, rate_b) = sorted(windows, key=lambda window: abs(window[1]))[:2]
    growing = rate_a > 0
    outer = max(amp for amp, _ in windows) if growing else min(amp for amp, _ in windows)
    balance = outer * (1.3 if growing else 0.7)
    if rate_a != rate_b:
        secant = amp_a - rate_a * (amp_b - amp_a) / (rate_b - rate_a)
        if (secant > outer) == growing:
            balance = min(max(secant, 0.7 * outer), 1.3 * outer)
    figures["balance_start_mv"] = figures["start_mv"] * balance / windows[0][0]
    figures["balance_amp_mv"] = balance
    figures["bracketed"] = False
    print(f"fit_start: {folder}: no bracket, balance taken as {balance:.1f} mV from the windows")
    return figures


def balance_start(runs):
    """The start that lands the first window on the balance, from every run of one point.

    The balance comes from a bracketed run where there is one, else from the run whose first
    window lies nearest its own estimate. The first window's amplitude is not proportional to
    the start (at tt with Cp 1 pF, starts of 92 and 180 mV gave 44 and 134 mV), so where two runs
    have first windows at least 2 % apart, the start is taken on the line through the two whose
    first windows lie nearest the balance."""
    if any("window1_amp_mv" not in run for run in runs):
        return next((run for run in runs if run["bracketed"]), runs[0])["balance_start_mv"]
    best = min(runs, key=lambda run: (not run["bracketed"],
                                      abs(run["window1_amp_mv"] - run["balance_amp_mv"])))
    balance = best["balance_amp_mv"]
    near = sorted(runs, key=lambda run: abs(run["window1_amp_mv"] - balance))[:2]
    if len(near) == 2:
        (start_a, amp_a), (start_b, amp_b) = [(run["start_mv"], run["window1_amp_mv"]) for run in near]
        if abs(amp_a - amp_b) >= 0.02 * max(amp_a, amp_b):
            return start_a + (start_b - start_a) * (balance - amp_a) / (amp_b - amp_a)
    return best["balance_start_mv"]


def collect(root):
    """Balance starts keyed by (supply, Cp in pF, code) from every run folder under root."""
    runs = {}
    for folder, _, files in os.walk(root, followlinks=True):
        if "post.log" not in files:
            continue
        figures = read_run(folder)
        if figures is None:
            print(f"fit_start: no balance in {folder}", file=sys.stderr)
            continue
        key = (figures["vdd"], round(figures["cp_pf"]), round(figures["code"]))
        if round(figures["temp"]) != TEMPERATURES.get(key[0]):
            continue
        runs.setdefault(key, []).append(figures)
    points = {}
    for key, group in sorted(runs.items()):
        points[key] = balance_start(group) * 1e-3
        print(f"fit_start: vdd {key[0]} V, Cp {key[1]} pF, code {key[2]}: start {points[key] * 1e3:.2f} mV "
              f"from {len(group)} runs")
    return points


def lagrange(variable, nodes, values):
    """A SPICE expression of the quadratic through three (node, value) pairs."""
    terms = []
    for index, (node, value) in enumerate(zip(nodes, values)):
        factors = [f"({variable}-{other})/({node}-{other})" for other in nodes if other != node]
        terms.append(f"{value:.6g}*" + "*".join(factors))
    return "(" + "+".join(terms) + ")"


def write_law(points, path, note=""):
    """Write the law: a quadratic in Cp for each corner at code 16, times a code factor from tt."""
    lines = ["* Start law of the steady benches",
             "* Generated by tools/fit_start.py from settle bench runs (make start-law); do not edit.",
             *([f"* Runs: {note}"] if note else []),
             "",
             ".param law_cp={cp*1e12}"]
    for name, supply in CORNERS.items():
        values = [points[(supply, cp, 16)] for cp in CPS]
        lines.append(f".param law_{name}={{{lagrange('law_cp', CPS, values)}}}")

    # Code factor at tt, relative to code 16, quadratic in code and in Cp
    factors = []
    for code in CODES:
        values = [points[(CORNERS["tt"], cp, code)] / points[(CORNERS["tt"], cp, 16)] for cp in CPS]
        factors.append(lagrange("law_cp", CPS, values))
    weights = []
    for code in CODES:
        others = [other for other in CODES if other != code]
        weights.append("*".join(f"(code-{other})/({code}-{other})" for other in others))
    code_law = "+".join(f"{factor}*{weight}" for factor, weight in zip(factors, weights))
    lines.append(f".param law_code={{{code_law}}}")
    lines.append(".param start_law={(vdd < 1.71 ? law_ss : (vdd > 1.89 ? law_ff : law_tt))*law_code}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of settle bench runs")
    parser.add_argument("--out", default="bench/start.spice")
    parser.add_argument("--note", default="", help="a comment line that names the runs")
    args = parser.parse_args(argv)

    points = collect(args.runs)
    wanted = [(supply, cp, 16) for supply in CORNERS.values() for cp in CPS]
    wanted += [(CORNERS["tt"], cp, code) for cp, code in itertools.product(CPS, CODES)]
    missing = sorted(set(wanted) - set(points))
    if missing:
        print(f"fit_start: no balance for {missing}", file=sys.stderr)
        return 1
    write_law(points, args.out, args.note)
    print(f"fit_start: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
