"""Tests of the start-law fit"""

import itertools

import pytest

import fit_start


def write_point(folder, vdd, cp, code, balance=None, windows=(), start=100.0, temp=None):
    folder.mkdir(parents=True)
    temp = {1.62: 0, 1.8: 27, 1.98: 70}[vdd] if temp is None else temp
    (folder / "run.log").write_text(f"start_mv = {start}\ncp_pf = {cp}\ncode = {code}\nvdd = {vdd}\ntemp = {temp}\n")
    lines = [f"window{k}_amp_mv = {amp}\nwindow{k}_rate_per_s = {rate}\n" for k, (amp, rate) in enumerate(windows, 1)]
    if balance is not None:
        lines.append(f"balance_start_mv = {balance}\n")
    (folder / "post.log").write_text("".join(lines))


def law(vdd, cp, code):
    """A made-up law with unequal dependences on every input."""
    return 100 + {1.62: -20, 1.8: 0, 1.98: 15}[vdd] + 7 * cp - 3 * cp * cp + 0.4 * code


def evaluate(expression, **values):
    """Evaluate a generated SPICE expression with Python."""
    text = expression
    for name, value in values.items():
        text = text.replace(name, repr(value))
    return eval(text)


def test_lagrange_goes_through_its_nodes():
    expression = fit_start.lagrange("x", (1, 2, 3), (5.0, 2.0, 7.0))
    for node, value in ((1, 5.0), (2, 2.0), (3, 7.0)):
        assert evaluate(expression, x=node) == pytest.approx(value)
    assert evaluate(expression, x=2.5) == pytest.approx(3.5)


def test_fitted_law_reproduces_the_runs(tmp_path):
    for vdd, cp in itertools.product(fit_start.CORNERS.values(), fit_start.CPS):
        write_point(tmp_path / f"c{vdd}_{cp}", vdd, cp, 16, law(vdd, cp, 16))
    for cp, code in itertools.product(fit_start.CPS, (0, 31)):
        write_point(tmp_path / f"k{cp}_{code}", 1.8, cp, code, law(1.8, cp, code))
    out = tmp_path / "start.spice"
    assert fit_start.main([str(tmp_path), "--out", str(out)]) == 0

    params = {}
    for line in out.read_text().splitlines():
        if line.startswith(".param "):
            name, _, value = line[7:].partition("=")
            params[name] = value.strip("{}")
    for cp, code in ((1, 16), (3, 0), (2, 31)):
        factor = evaluate(params["law_code"].replace("law_cp", str(cp)), code=code)
        start = evaluate(params["law_tt"], law_cp=cp) * factor
        assert start == pytest.approx(law(1.8, cp, code) * 1e-3, rel=1e-4)


def test_missing_point_fails(tmp_path):
    write_point(tmp_path / "one", 1.8, 2, 16, 100.0)
    assert fit_start.main([str(tmp_path), "--out", str(tmp_path / "start.spice")]) == 1
    assert not (tmp_path / "start.spice").exists()


def test_unbracketed_run_is_extrapolated(tmp_path):
    # Both windows grow, the line through them reaches zero growth at 90 mV
    write_point(tmp_path / "run", 1.8, 2, 16, windows=((80.0, 2.0), (85.0, 1.0)), start=100.0)
    figures = fit_start.read_run(str(tmp_path / "run"))
    assert figures["balance_start_mv"] == pytest.approx(100.0 * 90.0 / 80.0)


def test_run_without_windows_gives_nothing(tmp_path):
    write_point(tmp_path / "run", 1.8, 2, 16)
    assert fit_start.read_run(str(tmp_path / "run")) is None


def test_growth_rising_with_amplitude_is_extrapolated_upwards(tmp_path):
    # Growth that rises with amplitude points the line below the windows; the balance must still
    # lie above every growing window
    write_point(tmp_path / "run", 1.8, 1, 16, windows=((80.0, 1.0), (85.0, 2.0)), start=100.0)
    figures = fit_start.read_run(str(tmp_path / "run"))
    assert figures["balance_start_mv"] == pytest.approx(100.0 * 85.0 * 1.3 / 80.0)


def test_runs_away_from_the_corner_temperature_are_left_out(tmp_path):
    for vdd, cp in itertools.product(fit_start.CORNERS.values(), fit_start.CPS):
        write_point(tmp_path / f"c{vdd}_{cp}", vdd, cp, 16, law(vdd, cp, 16))
    for cp, code in itertools.product(fit_start.CPS, (0, 31)):
        write_point(tmp_path / f"k{cp}_{code}", 1.8, cp, code, law(1.8, cp, code))
    # The same slow point at 27 C must not replace the one at the corner's 0 C
    write_point(tmp_path / "warm", 1.62, 2, 16, 999.0, temp=27)
    points = fit_start.collect(str(tmp_path))
    assert points[(1.62, 2, 16)] == pytest.approx(law(1.62, 2, 16) * 1e-3)


def test_two_runs_give_the_start_on_their_line(tmp_path):
    # Starts of 92 and 140 mV put the first window at 44 and 100.7 mV; the second run brackets
    # the balance at 85 mV, which the line through both reaches at a start of 126.7 mV
    write_point(tmp_path / "low", 1.8, 1, 16, windows=((44.0, 10.0), (48.0, 9.8), (64.0, 9.3)), start=92.0)
    write_point(tmp_path / "high", 1.8, 1, 16, windows=((100.7, -4.9), (95.0, 0.5), (80.0, 2.0)), start=140.0)
    text = (tmp_path / "high" / "post.log").read_text()
    (tmp_path / "high" / "post.log").write_text(text + "amp_mv = 85.0\nbalance_start_mv = 118.2\n")
    points = fit_start.collect(str(tmp_path))
    assert points[(1.8, 1, 16)] * 1e3 == pytest.approx(92.0 + (85.0 - 44.0) * 48.0 / 56.7, rel=1e-4)


def test_one_bracketed_run_keeps_its_own_start(tmp_path):
    write_point(tmp_path / "run", 1.8, 2, 16, windows=((80.0, 1.0), (84.0, -1.0), (82.0, 0.1)), start=100.0)
    text = (tmp_path / "run" / "post.log").read_text()
    (tmp_path / "run" / "post.log").write_text(text + "amp_mv = 82.1\nbalance_start_mv = 102.6\n")
    assert fit_start.collect(str(tmp_path))[(1.8, 2, 16)] == pytest.approx(0.1026)
