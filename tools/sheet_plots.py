#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a9d5b", "ff_hot": "#c0392b"}
CODES = range(32)

RNEG_MIN_MOHM = 1.65
DUTY_LIMITS = (40.0, 60.0)
DUTY_STRETCH = (45.0, 55.0)
TRIM_TARGET_MV = 80.0
TRIM_WINDOW_MV = 12.0
STARTUP_LIMIT_S = 3.0

FIGURE_SIZE = (6.4, 3.6)
DPI = 100


class PlotInputError(Exception):
    pass


# Readers

def read_table(path, header):
    """Rows of a CSV file with exactly the given header, as dictionaries of strings.

    Lines that begin with # ahead of the header are skipped, so that a made-up test input can
    say what it is."""
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = [line for line in handle]
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    reader = csv.reader(lines)
    names = next(reader, None)
    if names != list(header):
        raise PlotInputError(f"{path}: header {names} is not {','.join(header)}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise PlotInputError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
        rows.append(dict(zip(header, fields)))
    if not rows:
        raise PlotInputError(f"{path}: no data below the header")
    return rows


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotInputError(f"{path}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotInputError(f"{path}: {what} is {text}")
    return value


def parse_where(text, path):
    """Corner, sample and parameters of a values.csv place such as 'ss_cold amp=0.055 sample 2'."""
    words = text.split()
    if not words or "=" in words[0]:
        raise PlotInputError(f"{path}: place {text!r} names no corner")
    corner, sample, parameters = words[0], None, {}
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            count = next(rest, "")
            if not count.isdigit():
                raise PlotInputError(f"{path}: place {text!r} has no sample number")
            sample = int(count)
        elif "=" in word:
            name, _, value = word.partition("=")
            parameters[name] = number(value, path, f"parameter {name}")
        else:
            raise PlotInputError(f"{path}: place {text!r} has a stray word {word!r}")
    return corner, sample, parameters


def read_values(path, row, unit):
    """Points of one row of a sign-off run's spec/values.csv."""
    points = []
    for line in read_table(path, ("row", "where", "value", "unit", "netlist")):
        if line["row"] != row:
            continue
        if line["unit"] != unit:
            raise PlotInputError(f"{path}: row {row} is in {line['unit']!r}, not {unit!r}")
        corner, sample, parameters = parse_where(line["where"], path)
        points.append({"corner": corner, "sample": sample, "parameters": parameters,
                       "value": number(line["value"], path, f"{row} value"),
                       "netlist": line["netlist"]})
    if not points:
        raise PlotInputError(f"{path}: no figure of row {row}")
    return points


def require_corners(points, path, what):
    found = {point["corner"] for point in points}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotInputError(f"{path}: {what} has no figure at {', '.join(missing)}")


def corner_order(corners):
    return sorted(corners, key=lambda corner: (CORNERS.index(corner) if corner in CORNERS
                                               else len(CORNERS), corner))


def read_codes(path):
    """Model amplitude against code, as {corner: {cp_pf: [amp_mv for codes 0 to 31]}}."""
    table = defaultdict(lambda: defaultdict(dict))
    for line in read_table(path, ("corner", "cp_pf", "code", "amp_mv")):
        corner = line["corner"].strip()
        if not corner:
            raise PlotInputError(f"{path}: a line names no corner")
        cp = number(line["cp_pf"], path, "cp_pf")
        code = number(line["code"], path, "code")
        if code not in CODES:
            raise PlotInputError(f"{path}: code {line['code']} is not 0 to 31")
        amp = number(line["amp_mv"], path, "amp_mv")
        if amp < 0:
            raise PlotInputError(f"{path}: amplitude {amp} mV is negative")
        if int(code) in table[corner][cp]:
            raise PlotInputError(f"{path}: {corner} Cp {cp:g} pF code {int(code)} appears twice")
        table[corner][cp][int(code)] = amp
    curves = {}
    for corner, by_cp in table.items():
        curves[corner] = {}
        for cp, by_code in by_cp.items():
            missing = [code for code in CODES if code not in by_code]
            if missing:
                raise PlotInputError(f"{path}: {corner} Cp {cp:g} pF lacks codes {missing}")
            curves[corner][cp] = [by_code[code] for code in CODES]
    return curves


def read_startup(path):
    """Model envelope after the supply step, as {corner: (times_s, amps_mv)}."""
    table = defaultdict(list)
    for line in read_table(path, ("corner", "time_s", "amp_mv")):
        corner = line["corner"].strip()
        if not corner:
            raise PlotInputError(f"{path}: a line names no corner")
        time = number(line["time_s"], path, "time_s")
        amp = number(line["amp_mv"], path, "amp_mv")
        if time < 0 or amp < 0:
            raise PlotInputError(f"{path}: {corner} has a negative time or amplitude")
        table[corner].append((time, amp))
    curves = {}
    for corner, samples in table.items():
        if len(samples) < 2:
            raise PlotInputError(f"{path}: {corner} has fewer than two points")
        times = [time for time, _ in samples]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise PlotInputError(f"{path}: time of {corner} does not rise at every line")
        curves[corner] = (times, [amp for _, amp in samples])
    return curves


# Extremes named on the plots

def lowest(points):
    return min(points, key=lambda point: point["value"])


def span(points):
    values = [point["value"] for point in points]
    return min(values), max(values)


def describe(point):
    words = [point["corner"]]
    if "cp" in point["parameters"]:
        words.append(f"Cp {point['parameters']['cp'] * 1e12:g} pF")
    if point["sample"] is not None:
        words.append(f"seed {point['sample']}")
    return ", ".join(words)


# Plots

def figure(columns=1):
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    fig, axes = pyplot.subplots(1, columns, figsize=FIGURE_SIZE, dpi=DPI, sharey=True,
                                squeeze=False)
    return fig, axes[0]


def save(fig, png, source):
    fig.tight_layout()
    fig.savefig(png, dpi=DPI, metadata={"Comment": f"Written by make plots (tools/sheet_plots.py) from {source}"})
    pyplot.close(fig)
    print(f"sheet_plots: wrote {png} ({Path(png).stat().st_size // 1024} kB)")


def plot_rneg(values, png):
    points = read_values(values, "rneg", "MOhm")
    require_corners(points, values, "rneg")
    for point in points:
        if "cp" not in point["parameters"]:
            raise PlotInputError(f"{values}: an rneg figure at {point['corner']} has no Cp")
    print(f"sheet_plots: {len(points)} rneg figures from {values}")

    fig, (axes,) = figure()
    for corner in corner_order({point["corner"] for point in points}):
        line = sorted((point["parameters"]["cp"] * 1e12, point["value"])
                      for point in points if point["corner"] == corner)
        axes.plot([cp for cp, _ in line], [value for _, value in line], "o-", markersize=3,
                  color=COLOURS.get(corner, "grey"), label=corner)
    axes.axhline(RNEG_MIN_MOHM, color="black", linestyle="--", linewidth=1,
                 label=f"limit {RNEG_MIN_MOHM} MOhm")

    worst = lowest(points)
    axes.annotate(f"{worst['value']:.3f} MOhm", (worst["parameters"]["cp"] * 1e12, worst["value"]),
                  xytext=(8, -12), textcoords="offset points")
    axes.set_xlabel("Cp on each terminal (pF)")
    axes.set_ylabel("-Re(Z) at fs (MOhm)")
    axes.set_title(f"Negative resistance at start-up bias, code 16 (lowest {describe(worst)})")
    axes.set_ylim(bottom=min(1.0, worst["value"] - 0.2))
    axes.legend(loc="lower center", ncol=4)
    save(fig, png, values)


def plot_duty(values, png):
    nominal = read_values(values, "duty", "%")
    samples = read_values(values, "duty_mc", "%")
    require_corners(nominal, values, "duty")
    require_corners(samples, values, "duty_mc")
    print(f"sheet_plots: {len(nominal)} duty and {len(samples)} duty_mc figures from {values}")

    fig, (axes,) = figure()
    corners = corner_order({point["corner"] for point in nominal + samples})
    for position, corner in enumerate(corners):
        colour = COLOURS.get(corner, "grey")
        seeds = sorted((point["sample"] or 0, point["value"]) for point in samples
                       if point["corner"] == corner)
        offsets = [position - 0.3 + 0.6 * k / max(len(seeds) - 1, 1) for k in range(len(seeds))]
        axes.plot(offsets, [value for _, value in seeds], "o", markersize=3, color=colour,
                  alpha=0.7, label="10 seeds" if position == 0 else None)
        centre = [point["value"] for point in nominal if point["corner"] == corner]
        axes.plot([position] * len(centre), centre, "D", markersize=7, color=colour,
                  markeredgecolor="black", label="no mismatch" if position == 0 else None)
    for level in DUTY_LIMITS:
        axes.axhline(level, color="black", linewidth=1)
    for level in DUTY_STRETCH:
        axes.axhline(level, color="black", linestyle="--", linewidth=1)

    least, greatest = span(nominal + samples)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylim(DUTY_LIMITS[0] - 2, DUTY_LIMITS[1] + 2)
    axes.set_ylabel("CLK duty cycle (%)")
    axes.set_title(f"Duty cycle {least:.2f} to {greatest:.2f} % "
                   f"(limit 40 to 60 %, stretch 45 to 55 % dashed)")
    axes.legend(loc="lower right")
    save(fig, png, values)


def plot_codes(table, png):
    curves = read_codes(table)
    corners = corner_order(curves)
    print(f"sheet_plots: {sum(len(curves[corner]) for corner in corners)} code sweeps from {table}")

    fig, axes_list = figure(len(corners))
    for axes, corner in zip(axes_list, corners):
        for cp in sorted(curves[corner]):
            axes.plot(list(CODES), curves[corner][cp], ".-", markersize=3, label=f"Cp {cp:g} pF")
        axes.axhspan(TRIM_TARGET_MV - TRIM_WINDOW_MV, TRIM_TARGET_MV + TRIM_WINDOW_MV,
                     color="grey", alpha=0.15)
        axes.axhline(TRIM_TARGET_MV, color="black", linestyle="--", linewidth=1)
        axes.set_title(corner)
        axes.set_xlabel("TRIM code")
        axes.set_xlim(0, 31)
    axes_list[0].set_ylabel("gate amplitude (mV peak)")
    axes_list[0].legend(loc="upper right")
    fig.suptitle("Model amplitude against code (VREF 80 mV, trimmed limit shaded)")
    save(fig, png, table)


def plot_startup(table, png):
    curves = read_startup(table)
    print(f"sheet_plots: {len(curves)} start-up envelopes from {table}")

    fig, (axes,) = figure()
    for corner in corner_order(curves):
        times, amps = curves[corner]
        axes.plot(times, amps, color=COLOURS.get(corner, "grey"), label=corner)
    axes.axvline(STARTUP_LIMIT_S, color="black", linestyle="--", linewidth=1,
                 label=f"stretch limit {STARTUP_LIMIT_S:g} s")
    axes.set_xlabel("time after the supply step (s)")
    axes.set_ylabel("gate amplitude (mV peak)")
    axes.set_title("Model start-up envelope")
    axes.legend(loc="lower right")
    save(fig, png, table)


PLOTS = {"rneg": plot_rneg, "duty": plot_duty, "codes": plot_codes, "startup": plot_startup}


def main(argv):
    parser = argparse.ArgumentParser(prog="sheet_plots.py")
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("source", help="values.csv of a sign-off run, or a model CSV")
    parser.add_argument("png")
    arguments = parser.parse_args(argv[1:])
    try:
        PLOTS[arguments.kind](arguments.source, arguments.png)
    except PlotInputError as error:
        print(f"sheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
