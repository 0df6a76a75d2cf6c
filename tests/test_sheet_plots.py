"""Tests of the datasheet plots"""

from pathlib import Path

import pytest

import sheet_plots
from sheet_plots import PlotInputError

CASES = Path(__file__).parent / "cases"


# Sign-off values

def test_place_with_corner_parameters_and_sample():
    corner, sample, parameters = sheet_plots.parse_where("ss_cold amp=0.055 sample 2", "x")
    assert (corner, sample, parameters) == ("ss_cold", 2, {"amp": 0.055})
    corner, sample, parameters = sheet_plots.parse_where("tt code=31 cp=1.5e-12", "x")
    assert (corner, sample) == ("tt", None)
    assert parameters == {"code": 31.0, "cp": pytest.approx(1.5e-12)}


@pytest.mark.parametrize("where", ["", "cp=1e-12", "tt sample", "tt sample x", "tt extra"])
def test_place_that_is_not_understood(where):
    with pytest.raises(PlotInputError):
        sheet_plots.parse_where(where, "x")


def test_rows_are_picked_by_name():
    rneg = sheet_plots.read_values(CASES / "sheet_values.csv", "rneg", "MOhm")
    assert [point["value"] for point in rneg] == [2.1, 2.0, 2.3, 1.9, 1.7, 1.8]
    assert rneg[4]["corner"] == "ff_hot"
    assert rneg[4]["parameters"]["cp"] == pytest.approx(1e-12)
    samples = sheet_plots.read_values(CASES / "sheet_values.csv", "duty_mc", "%")
    assert len(samples) == 9
    assert {point["sample"] for point in samples} == {1, 2, 3}


def test_worst_in_both_orders():
    points = sheet_plots.read_values(CASES / "sheet_values.csv", "rneg", "MOhm")
    for order in (points, points[::-1]):
        worst = sheet_plots.lowest(order)
        assert (worst["value"], sheet_plots.describe(worst)) == (1.7, "ff_hot, Cp 1 pF")
    samples = sheet_plots.read_values(CASES / "sheet_values.csv", "duty_mc", "%")
    for order in (samples, samples[::-1]):
        assert sheet_plots.span(order) == (45.5, 53.0)


def test_wrong_unit_or_absent_row_fails():
    with pytest.raises(PlotInputError, match="not 'uA'"):
        sheet_plots.read_values(CASES / "sheet_values.csv", "rneg", "uA")
    with pytest.raises(PlotInputError, match="no figure"):
        sheet_plots.read_values(CASES / "sheet_values.csv", "idd", "uA")


def test_garbled_value_fails():
    with pytest.raises(PlotInputError, match="not a number"):
        sheet_plots.read_values(CASES / "sheet_values_garbled.csv", "duty", "%")


def test_missing_corner_fails(tmp_path):
    with pytest.raises(PlotInputError, match="ff_hot"):
        sheet_plots.plot_duty(CASES / "sheet_values_no_ff_hot.csv", tmp_path / "duty.png")


def test_wrong_header_and_short_line_fail(tmp_path):
    lines = (CASES / "sheet_values.csv").read_text().splitlines()
    (tmp_path / "header.csv").write_text("\n".join(["row,where,value,unit"] + lines[2:]) + "\n")
    with pytest.raises(PlotInputError, match="header"):
        sheet_plots.read_values(tmp_path / "header.csv", "rneg", "MOhm")
    (tmp_path / "short.csv").write_text("\n".join(lines[1:3] + ["rneg,tt cp=2e-12,2.2,MOhm"]) + "\n")
    with pytest.raises(PlotInputError, match="4 fields"):
        sheet_plots.read_values(tmp_path / "short.csv", "rneg", "MOhm")
    (tmp_path / "empty.csv").write_text(lines[1] + "\n")
    with pytest.raises(PlotInputError, match="no data"):
        sheet_plots.read_values(tmp_path / "empty.csv", "rneg", "MOhm")


# Model tables

def test_codes_in_code_order():
    curves = sheet_plots.read_codes(CASES / "sheet_codes.csv")
    assert sorted(curves) == ["ff_hot", "tt"]
    assert sorted(curves["tt"]) == [1.0, 2.0, 3.0]
    assert curves["tt"][2.0][0] == pytest.approx(111.8)
    assert curves["tt"][2.0][31] == pytest.approx(111.8 - 1.5 * 31)


def test_codes_in_shuffled_lines(tmp_path):
    lines = (CASES / "sheet_codes.csv").read_text().splitlines()
    (tmp_path / "codes.csv").write_text("\n".join([lines[1]] + lines[:1:-1]) + "\n")
    assert sheet_plots.read_codes(tmp_path / "codes.csv") == sheet_plots.read_codes(CASES / "sheet_codes.csv")


def test_codes_with_a_gap_or_a_repeat_fail():
    with pytest.raises(PlotInputError, match=r"lacks codes \[17\]"):
        sheet_plots.read_codes(CASES / "sheet_codes_gap.csv")
    with pytest.raises(PlotInputError, match="twice"):
        sheet_plots.read_codes(CASES / "sheet_codes_twice.csv")


def test_code_out_of_range_fails(tmp_path):
    (tmp_path / "codes.csv").write_text("corner,cp_pf,code,amp_mv\ntt,1,32,70\n")
    with pytest.raises(PlotInputError, match="not 0 to 31"):
        sheet_plots.read_codes(tmp_path / "codes.csv")


def test_startup_curves():
    curves = sheet_plots.read_startup(CASES / "sheet_startup.csv")
    times, amps = curves["ss_cold"]
    assert len(times) == 61 and times[-1] == pytest.approx(3.0)
    assert amps[0] == 0 and amps[-1] == pytest.approx(80 * (1 - 2.718281828 ** -5), abs=1e-3)


def test_startup_time_backwards_fails():
    with pytest.raises(PlotInputError, match="does not rise"):
        sheet_plots.read_startup(CASES / "sheet_startup_backwards.csv")


# Whole plots

@pytest.mark.parametrize("kind, case", [("rneg", "sheet_values.csv"), ("duty", "sheet_values.csv"),
                                        ("codes", "sheet_codes.csv"), ("startup", "sheet_startup.csv")])
def test_plot_is_written_small(tmp_path, kind, case):
    png = tmp_path / f"{kind}.png"
    assert sheet_plots.main(["sheet_plots.py", kind, str(CASES / case), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < png.stat().st_size < 80_000


@pytest.mark.parametrize("kind, case", [("rneg", "absent.csv"), ("duty", "sheet_values_garbled.csv"),
                                        ("codes", "sheet_codes_gap.csv"),
                                        ("startup", "sheet_startup_backwards.csv"),
                                        ("codes", "sheet_values.csv")])
def test_plot_of_bad_input_exits_non_zero(tmp_path, capsys, kind, case):
    png = tmp_path / f"{kind}.png"
    assert sheet_plots.main(["sheet_plots.py", kind, str(CASES / case), str(png)]) == 1
    assert "sheet_plots:" in capsys.readouterr().err
    assert not png.exists()
