"""Tests of the envelope-balance measurement"""

import math

import numpy as np
import pytest

import osc_post
from waves import WaveError

FS = 107.874e3


def write_run(path, windows, clock_factor=1, start=0.1, points=100, cycles=108, gap=20, gate_drift=0.0,
              move=1.0):
    """Write one run of windows, each given as (amplitude, growth rate), with gaps between them.

    The motional current grows at the given rate; the gate's envelope drifts by gate_drift (1/s)
    more, as it does while the regulator settles. The motional trace is scaled by move for the
    half cycle that follows each window, as a step of the motional resistance there does."""
    total = len(windows) * (gap + cycles)
    time = np.arange(total * points) / (points * FS)
    phase = 2 * math.pi * FS * time
    envelope = np.zeros_like(time)
    drift = np.ones_like(time)
    marks = np.zeros_like(time)
    for index, (amplitude, rate) in enumerate(windows):
        begin = (index * (gap + cycles) + gap) / FS
        stop = begin + cycles / FS
        before = (time >= begin - gap / FS) & (time < begin)
        inside = (time >= begin) & (time < stop)
        envelope[before] = amplitude
        envelope[inside] = amplitude * np.exp(rate * (time[inside] - begin))
        drift[inside] = np.exp(gate_drift * (time[inside] - begin))
        marks[inside] = index + 1
    gate = 0.45 + envelope * drift * np.sin(phase)
    motional = 0.05 * envelope * np.sin(phase + 1.0)
    for index in range(len(windows)):
        stop = (index + 1) * (gap + cycles) / FS
        motional[(time >= stop) & (time < stop + 0.5 / FS)] *= move
    # The clock rises a little after the gate, as a comparator's does
    clock = np.where(np.sin(clock_factor * (phase - 0.1)) > 0, 1.8, 0.0)
    lines = [" time v(xg) v(clk) motional windowcolumn startcolumn"]
    lines += [f" {t:.12e} {g:.9e} {c:.3e} {i:.9e} {m:.0f} {start:.9e}"
              for t, g, c, i, m in zip(time, gate, clock, motional, marks)]
    path.write_text("\n".join(lines) + "\n")


def printed(capsys, name):
    for line in capsys.readouterr().out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    return None


def amp_printed(capsys):
    return printed(capsys, "amp_mv")


def test_balance_between_the_windows(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.060, 3.0), (0.100, -1.0), (0.120, -4.0)])
    osc_post.main(tmp_path)
    assert amp_printed(capsys) == pytest.approx(90.0, abs=0.2)


def test_growth_comes_from_the_motional_current(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.060, 3.0), (0.100, -1.0), (0.120, -4.0)], gate_drift=5.0)
    osc_post.main(tmp_path)
    assert amp_printed(capsys) == pytest.approx(90.0, abs=0.3)


def test_a_move_after_a_window_is_left_out(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.060, 3.0), (0.100, -1.0), (0.120, -4.0)], move=-100.0)
    osc_post.main(tmp_path)
    assert amp_printed(capsys) == pytest.approx(90.0, abs=0.2)


def test_unequal_rates_the_other_way(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.100, -3.0), (0.060, 1.0), (0.050, 2.0)])
    osc_post.main(tmp_path)
    assert amp_printed(capsys) == pytest.approx(70.0, abs=0.2)


def test_closest_bracket_is_used(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.040, 8.0), (0.130, -15.0), (0.100, 7.0)])
    osc_post.main(tmp_path)
    assert amp_printed(capsys) == pytest.approx(109.5, abs=0.3)


def test_closest_bracket_in_the_other_order(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.100, 7.0), (0.040, 8.0), (0.130, -15.0)])
    osc_post.main(tmp_path)
    assert amp_printed(capsys) == pytest.approx(109.5, abs=0.3)


def test_growth_above_decay_fails(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.060, -1.0), (0.100, 3.0), (0.110, 2.0)])
    with pytest.raises(WaveError):
        osc_post.main(tmp_path)
    assert amp_printed(capsys) is None


def test_all_growing_fails(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.060, 3.0), (0.100, 1.0), (0.110, 0.5)])
    with pytest.raises(WaveError):
        osc_post.main(tmp_path)
    assert amp_printed(capsys) is None


def test_double_clock_fails(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.060, 3.0), (0.100, -1.0), (0.080, 1.0)], clock_factor=2)
    with pytest.raises(WaveError):
        osc_post.main(tmp_path)
    assert amp_printed(capsys) is None


def test_missing_window_fails(tmp_path):
    write_run(tmp_path / "osc.txt", [(0.060, 3.0), (0.100, -1.0)])
    with pytest.raises(WaveError):
        osc_post.main(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(WaveError):
        osc_post.main(tmp_path)


def test_balance_start_scales_with_the_first_window(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.080, 1.0), (0.100, -1.0), (0.120, -4.0)], start=0.100)
    osc_post.main(tmp_path)
    # Zero growth at 90 mV against 80 mV in the first window
    assert printed(capsys, "balance_start_mv") == pytest.approx(112.5, abs=0.3)


def test_run_without_start_fails(tmp_path):
    write_run(tmp_path / "osc.txt", [(0.060, 3.0), (0.100, -1.0), (0.080, 1.0)])
    text = (tmp_path / "osc.txt").read_text().replace("startcolumn", "other")
    (tmp_path / "osc.txt").write_text(text)
    with pytest.raises(WaveError):
        osc_post.main(tmp_path)


def test_balance_just_above_every_growing_window_is_extrapolated(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.070, 1.0), (0.074, 0.3), (0.073, 0.5)])
    osc_post.main(tmp_path)
    out = capsys.readouterr().out
    assert "extrapolated = 1" in out
    # The line fitted to the three windows crosses zero at 75.8 mV
    amp = [line for line in out.splitlines() if line.startswith("amp_mv = ")][0]
    assert float(amp.split("=")[1]) == pytest.approx(75.8, abs=0.2)


def test_balance_just_below_every_decaying_window_is_extrapolated(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.080, -0.4), (0.084, -1.2), (0.090, -2.4)])
    osc_post.main(tmp_path)
    assert amp_printed(capsys) == pytest.approx(78.0, abs=0.2)


def test_rate_rising_with_amplitude_is_not_extrapolated(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.044, 10.8), (0.048, 10.0), (0.064, 10.4)])
    with pytest.raises(WaveError):
        osc_post.main(tmp_path)
    assert amp_printed(capsys) is None


def test_bracket_is_not_marked_extrapolated(tmp_path, capsys):
    write_run(tmp_path / "osc.txt", [(0.060, 3.0), (0.100, -1.0), (0.120, -4.0)])
    osc_post.main(tmp_path)
    assert "extrapolated = 0" in capsys.readouterr().out
