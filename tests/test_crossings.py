import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools" / "crossings"))

import run as crossings  # noqa: E402

LINE = "ratio ff_70C_1v08 iref=95n: outp_full=1.5411e-06, ratio=0.98012, ratio_code0=0.9021"


def test_summary_line_gives_each_figure():
    values = crossings.figures_of("ratio", "some log\n" + LINE + "\nNot a sign-off.")
    assert values == {"outp_full": 1.5411e-06, "ratio": 0.98012, "ratio_code0": 0.9021}


def test_negative_and_plain_numbers():
    values = crossings.figures_of("vr_corners", "vr_corners ss_0C_1v08_bcs: vrst_offset_mv=-0.61, vr_ratio=0.32")
    assert values == {"vrst_offset_mv": -0.61, "vr_ratio": 0.32}


def test_other_bench_or_no_summary_fails():
    with pytest.raises(ValueError, match="no figures for settle"):
        crossings.figures_of("settle", LINE)
    with pytest.raises(ValueError):
        crossings.figures_of("ratio", "")


@pytest.mark.parametrize("value, state", [(0.5, "held"), (-0.1, "missed: headroom_mv -0.1")])
def test_verdict_against_a_minimum(value, state):
    assert crossings.verdict({"headroom_mv": value}, ("headroom_mv", 0, None)) == state


@pytest.mark.parametrize("value, state", [(199.0, "held"), (201.0, "missed: settle_ns 201")])
def test_verdict_against_a_maximum(value, state):
    assert crossings.verdict({"settle_ns": value}, ("settle_ns", None, 200)) == state


def test_missing_figure_is_no_pass():
    assert crossings.verdict({}, ("settle_ns", None, 200)) == "no settle_ns"
