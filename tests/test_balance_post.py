"""Tests of the balance bench's measurement"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import balance_post
from waves import WaveError

CASES = Path(__file__).parent / "cases"
FS = 107.874e3


def write_run(path, windows, duties=None, points=100, cycles=48, gap=20, clock_factor=1):
    """Write one run of windows, each given as (gate amplitude, growth rate), with gaps between.

    The motional current grows at the window's rate, and the clock has the window's duty (in %),
    50 % unless duties says otherwise."""
    duties = duties or [50.0] * len(windows)
    total = len(windows) * (gap + cycles)
    time = np.arange(total * points) / (points * FS)
    phase = 2 * math.pi * FS * time
    envelope = np.zeros_like(time)
    duty = np.full_like(time, 50.0)
    marks = np.zeros_like(time)
    for index, ((amplitude, rate), high) in enumerate(zip(windows, duties)):
        begin = (index * (gap + cycles) + gap) / FS
        stop = begin + cycles / FS
        before = (time >= begin - gap / FS) & (time < begin)
        inside = (time >= begin) & (time < stop)
        envelope[before] = amplitude
        envelope[inside] = amplitude * np.exp(rate * (time[inside] - begin))
        duty[before | inside] = high
        marks[inside] = index + 1
    gate = 0.45 + envelope * np.sin(phase)
    motional = 0.05 * envelope * np.sin(phase + 1.0)
    # The clock rises a little after the gate, as a comparator's does
    fraction = (clock_factor * (phase - 0.1) / (2 * math.pi)) % 1.0
    clock = np.where(fraction < duty / 100, 1.8, 0.0)
    lines = [" time v(xg) v(clk) motional windowcolumn startcolumn"]
    lines += [f" {t:.12e} {g:.9e} {c:.3e} {i:.9e} {m:.0f} 8.0e-02"
              for t, g, c, i, m in zip(time, gate, clock, motional, marks)]
    path.write_text("\n".join(lines) + "\n")


def printed(capsys, name):
    for line in capsys.readouterr().out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    return None


def test_balance_between_two_windows(tmp_path, capsys):
    write_run(tmp_path / "balance.txt", [(0.076, 0.8), (0.079, -0.25)])
    balance_post.main(tmp_path)
    # Zero growth at 76 + 3 * 0.8 / 1.05 mV
    assert printed(capsys, "amp_mv") == pytest.approx(78.29, abs=0.05)


def test_duty_comes_from_the_window_nearest_the_balance(tmp_path, capsys):
    write_run(tmp_path / "balance.txt", [(0.076, 0.8), (0.079, -0.25)], duties=[47.0, 53.0])
    balance_post.main(tmp_path)
    assert printed(capsys, "duty_pct") == pytest.approx(53.0, abs=0.1)


def test_third_window_brackets_the_balance(tmp_path, capsys):
    write_run(tmp_path / "balance.txt", [(0.070, 3.0), (0.074, 1.5), (0.080, -1.5)])
    balance_post.main(tmp_path)
    out = capsys.readouterr().out
    assert "extrapolated = 0" in out
    amp = [line for line in out.splitlines() if line.startswith("amp_mv = ")][0]
    assert float(amp.split("=")[1]) == pytest.approx(77.0, abs=0.05)


def test_latest_pair_in_order_is_taken(tmp_path, capsys):
    write_run(tmp_path / "balance.txt", [(0.077, 0.5), (0.078, -0.2), (0.0765, 0.1), (0.0784, -0.6)])
    balance_post.main(tmp_path)
    # Zero growth at 76.5 + 1.9 * 0.1 / 0.7 mV, from the fourth window and the third
    assert printed(capsys, "amp_mv") == pytest.approx(76.77, abs=0.05)


def test_pair_in_the_wrong_order_is_passed_over(tmp_path, capsys):
    windows = [(0.080, -0.3), (0.0765, 0.8), (0.081, -0.2), (0.079, 0.3), (0.078, -0.4)]
    write_run(tmp_path / "balance.txt", windows)
    balance_post.main(tmp_path)
    # The fifth window decays below the fourth, which grows, so the second pairs with it:
    # 76.5 + 1.5 * 0.8 / 1.2 mV
    assert printed(capsys, "amp_mv") == pytest.approx(77.5, abs=0.05)


def test_balance_just_past_the_windows_is_extrapolated(tmp_path, capsys):
    write_run(tmp_path / "balance.txt", [(0.080, -0.4), (0.084, -1.2), (0.090, -2.4)])
    balance_post.main(tmp_path)
    out = capsys.readouterr().out
    assert "extrapolated = 1" in out
    amp = [line for line in out.splitlines() if line.startswith("amp_mv = ")][0]
    assert float(amp.split("=")[1]) == pytest.approx(78.0, abs=0.2)


def test_balance_far_past_the_windows_fails(tmp_path, capsys):
    write_run(tmp_path / "balance.txt", [(0.080, 3.0), (0.083, 2.9)])
    with pytest.raises(WaveError):
        balance_post.main(tmp_path)
    assert printed(capsys, "amp_mv") is None


def test_growth_above_decay_fails(tmp_path, capsys):
    write_run(tmp_path / "balance.txt", [(0.076, -0.8), (0.079, 0.25)])
    with pytest.raises(WaveError):
        balance_post.main(tmp_path)
    assert printed(capsys, "amp_mv") is None


def test_double_clock_fails(tmp_path, capsys):
    write_run(tmp_path / "balance.txt", [(0.076, 0.8), (0.079, -0.25)], clock_factor=2)
    with pytest.raises(WaveError):
        balance_post.main(tmp_path)
    assert printed(capsys, "amp_mv") is None


def test_one_window_fails(tmp_path, capsys):
    write_run(tmp_path / "balance.txt", [(0.076, 0.8)])
    with pytest.raises(WaveError):
        balance_post.main(tmp_path)
    assert printed(capsys, "amp_mv") is None


def test_missing_run_fails(tmp_path):
    with pytest.raises(WaveError):
        balance_post.main(tmp_path)


def test_garbled_run_fails(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "balance.txt")
    with pytest.raises(WaveError):
        balance_post.main(tmp_path)


def test_run_without_motional_current_fails(tmp_path):
    write_run(tmp_path / "balance.txt", [(0.076, 0.8), (0.079, -0.25)])
    text = (tmp_path / "balance.txt").read_text().replace("motional", "other")
    (tmp_path / "balance.txt").write_text(text)
    with pytest.raises(WaveError):
        balance_post.main(tmp_path)
