"""Tests of the model benches' reading of printed figures"""

import pytest

from model_bench import BenchError, printed_values


def test_figures_are_read():
    values = printed_values("search: vvp\ncode = 21\namp_mv = 82.9877\nmodel: done\n", "search")
    assert values == {"code": 21.0, "amp_mv": 82.9877}


def test_garbled_figure_fails():
    with pytest.raises(BenchError):
        printed_values("amp_mv = 8x.3\n", "balance_post")
