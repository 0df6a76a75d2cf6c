"""Tests of the steady-run supply current and duty cycle"""

import math

import numpy as np
import pytest

import steady_post

FS = 107.874e3


def write(path, names, columns):
    lines = [" time " + " ".join(names)]
    table = np.column_stack(columns)
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def steady(cycles=50.37, points=100):
    time = 2.5e-3 + np.arange(int(cycles * points)) / (points * FS)
    phase = 2 * math.pi * FS * time
    return time, phase, 0.45 + 0.08 * np.sin(phase)


def figure(capsys, name):
    for line in capsys.readouterr().out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    return None


def test_supply_current_over_whole_cycles(tmp_path, monkeypatch, capsys):
    time, phase, gate = steady()
    current = -(0.5e-6 + 0.4e-6 * np.cos(phase))
    write(tmp_path / "idd.txt", ["v(xg)", "i(vsup)"], [time, gate, current])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert steady_post.main(["steady_post.py", "idd"]) == 0
    assert figure(capsys, "idd_ua") == pytest.approx(0.5, abs=0.002)


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values


def run_duty(tmp_path, monkeypatch, clock_of_phase, supply_of_phase=lambda phase: 1.8 + 0 * phase):
    """Write a duty run with a 0.3 V drain swing on 0.65 V and the given clock, and measure it."""
    time, phase, gate = steady()
    drain = 0.65 - 0.3 * np.sin(phase)
    write(tmp_path / "duty.txt", ["v(xg)", "v(xd)", "v(clk)", "v(vdd)"],
          [time, gate, drain, clock_of_phase(phase), supply_of_phase(phase)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return steady_post.main(["steady_post.py", "duty"])


def square(phase):
    return np.where(np.sin(phase) > 0, 1.8, 0.0)


def test_duty_of_the_clock(tmp_path, monkeypatch, capsys):
    def clock(phase):
        return np.where(np.sin(phase + 0.4) > math.sin(math.pi * 0.1), 1.8, 0.0)

    assert run_duty(tmp_path, monkeypatch, clock) == 0
    assert figure(capsys, "duty_pct") == pytest.approx(40.0, abs=0.3)


def test_drain_valley(tmp_path, monkeypatch, capsys):
    def clock(phase):
        return np.where(np.sin(phase) > 0, 1.8, 0.0)

    assert run_duty(tmp_path, monkeypatch, clock) == 0
    assert figure(capsys, "xd_valley_mv") == pytest.approx(350.0, abs=0.5)


def test_drain_peak_and_headroom(tmp_path, monkeypatch, capsys):
    assert run_duty(tmp_path, monkeypatch, square) == 0
    values = figures(capsys)
    assert values["xd_peak_mv"] == pytest.approx(950.0, abs=0.5)
    assert values["xd_headroom_mv"] == pytest.approx(850.0, abs=0.5)


def test_headroom_follows_the_supply(tmp_path, monkeypatch, capsys):
    # The supply dips a quarter cycle away from the drain's peak, so the least headroom (834 mV)
    # lies neither at the drain's peak (850 mV) nor at the supply's dip (750 mV)
    def supply(phase):
        return 1.8 + 0.1 * np.cos(phase)

    assert run_duty(tmp_path, monkeypatch, square, supply) == 0
    assert figures(capsys)["xd_headroom_mv"] == pytest.approx(1150.0 - 1e3 * math.sqrt(0.1), abs=1.0)


def test_duty_without_the_supply_fails(tmp_path, monkeypatch, capsys):
    time, phase, gate = steady()
    drain = 0.65 - 0.3 * np.sin(phase)
    write(tmp_path / "duty.txt", ["v(xg)", "v(xd)", "v(clk)"], [time, gate, drain, square(phase)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert steady_post.main(["steady_post.py", "duty"]) == 1
    assert figure(capsys, "duty_pct") is None


def test_duty_without_the_drain_fails(tmp_path, monkeypatch, capsys):
    time, phase, gate = steady()
    clock = np.where(np.sin(phase) > 0, 1.8, 0.0)
    write(tmp_path / "duty.txt", ["v(xg)", "v(clk)"], [time, gate, clock])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert steady_post.main(["steady_post.py", "duty"]) == 1
    assert figure(capsys, "duty_pct") is None


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert steady_post.main(["steady_post.py", "idd"]) == 1
    assert figure(capsys, "idd_ua") is None


def test_unknown_figure_fails():
    assert steady_post.main(["steady_post.py", "noise"]) == 2
