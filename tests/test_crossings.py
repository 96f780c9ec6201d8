import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools" / "crossings"))

import run as crossings  # noqa: E402

LINE = "ratio ff_70C_1v08 iref=95n: outp_full=1.5411e-06, ratio=0.98012, ratio_code0=0.9021"
HOT = {"name": "ff_70C_1v32_wcs", "process": "ff", "vdd": 1.32, "temp": 70, "res": "wcs"}
COMPLIANCE = ["compliance ff_70C_1v32_wcs vdd=1.08: window_top_v=0.4486, headroom_mv=5.914",
              "compliance ff_70C_1v32_wcs vdd=1.32: window_top_v=0.4486, headroom_mv=150.2"]
COMPLIANCE_ENTRY = ("mirror_core, integrator", "compliance", [], ["headroom_mv"], [("headroom_mv", 0, None)])


def test_summary_line_gives_each_figure():
    found = crossings.figures_of("ratio", "some log\n" + LINE + "\nNot a sign-off.")
    assert [line[:2] for line in found] == [({"iref": "95n"}, {"outp_full": 1.5411e-06, "ratio": 0.98012,
                                                               "ratio_code0": 0.9021})]


def test_negative_and_plain_numbers():
    found = crossings.figures_of("vr_corners", "vr_corners ss_0C_1v08_bcs: vrst_offset_mv=-0.61, vr_ratio=0.32")
    assert [line[:2] for line in found] == [({}, {"vrst_offset_mv": -0.61, "vr_ratio": 0.32})]


def test_other_bench_or_no_summary_fails():
    with pytest.raises(ValueError, match="no figures for settle"):
        crossings.figures_of("settle", LINE)
    with pytest.raises(ValueError):
        crossings.figures_of("ratio", "")


def test_a_failed_run_gives_a_line_without_figures():
    line = ("powerup ss_0C_1v20: the command of bench powerup exited with 1: error: ngspice failed (exit 1): "
            "doAnalyses: TRAN:  Timestep too small; time = 1.85968e-09, timestep = 6.25e-20")
    assert [found[:2] for found in crossings.figures_of("powerup", line)] == [({}, {})]
    entry = ("whole column", "powerup", [], ["valid", "count"], [("valid", 1, 1)])
    corner = {"process": "ss", "vdd": 1.2, "temp": 0, "res": "wcs"}
    (row,) = crossings.rows(*entry, corner, (crossings.figures_of("powerup", line), "signoff sim exited 1"))
    assert row[3:] == ["1.20 V", "stopped at 0.00186 us, timestep too small", "failed"]
    other = "powerup ss_0C_1v20: the command of bench powerup exited with 1: error: cannot read pins.txt"
    (row,) = crossings.rows(*entry, corner, (crossings.figures_of("powerup", other), "signoff sim exited 1"))
    assert row[3:] == ["1.20 V", "signoff sim exited 1", "failed"]


@pytest.mark.parametrize("order", [COMPLIANCE, COMPLIANCE[::-1]])
def test_each_supply_gets_its_own_line_and_figure(order):
    found = crossings.figures_of("compliance", "\n".join(order))
    table = crossings.rows(*COMPLIANCE_ENTRY, HOT, (found, ""))
    assert [row[3:] for row in table] == [["1.08 V", "headroom_mv 5.914", "held"], ["1.32 V", "headroom_mv 150.2", "held"]]
    assert {row[2] for row in table} == {"ff MOS, wcs passives, 70 C"}


def test_a_run_without_a_supply_setting_is_at_the_corner_supply():
    found = crossings.figures_of("settle", "settle ff_70C_1v32_wcs: settle_ns=93.67")
    entry = ("mirror_core, integrator", "settle", [], ["settle_ns"], [("settle_ns", None, 200)])
    (row,) = crossings.rows(*entry, HOT, (found, ""))
    assert row[3:] == ["1.32 V", "settle_ns 93.67", "held"]


def test_a_bench_that_did_not_run_is_failed():
    (row,) = crossings.rows(*COMPLIANCE_ENTRY, HOT, ([], "signoff sim exited 2: no figures"))
    assert row[3:] == ["1.32 V", "signoff sim exited 2: no figures", "failed"]


def test_options_with_a_setting_go_in_the_crossing():
    found = crossings.figures_of("ratio", LINE)
    entry = ("mirror_core", "ratio", ["--samples", "0", "--at", "iref=95n"], ["ratio"], [("ratio", 0.92, 1.07)])
    corner = {"process": "ff", "vdd": 1.08, "temp": 70, "res": "bcs"}
    (row,) = crossings.rows(*entry, corner, (found, ""))
    assert row[2:] == ["ff MOS, bcs passives, 70 C, iref=95n", "1.08 V", "ratio 0.9801", "held"]


@pytest.mark.parametrize("value, state", [(0.5, "held"), (-0.1, "missed: headroom_mv -0.1")])
def test_verdict_against_a_minimum(value, state):
    assert crossings.verdict({"headroom_mv": value}, [("headroom_mv", 0, None)]) == state


@pytest.mark.parametrize("value, state", [(199.0, "held"), (201.0, "missed: settle_ns 201")])
def test_verdict_against_a_maximum(value, state):
    assert crossings.verdict({"settle_ns": value}, [("settle_ns", None, 200)]) == state


@pytest.mark.parametrize("values, state", [({"valid": 1, "mac_errors": 0}, "held"),
                                           ({"valid": 0, "mac_errors": 0}, "missed: valid 0"),
                                           ({"valid": 1, "mac_errors": 1}, "missed: mac_errors 1")])
def test_every_check_must_hold(values, state):
    assert crossings.verdict(values, [("valid", 1, 1), ("mac_errors", 0, 0)]) == state


def test_missing_figure_is_no_pass():
    assert crossings.verdict({}, [("settle_ns", None, 200)]) == "no settle_ns"
    assert crossings.verdict({"valid": 1}, [("valid", 1, 1), ("mac_errors", 0, 0)]) == "no mac_errors"


def test_every_crossing_is_a_corner_of_the_configuration():
    known = crossings.corners()
    for entry in crossings.BENCHES:
        assert set(entry[5]) <= set(known), entry[1]
    # the whole column at one supply, logic and analog alike
    for name in crossings.COLUMN_CROSSINGS:
        assert known[name]["params"]["vdd_dig"] == known[name]["vdd"]
    assert sorted(known[name]["vdd"] for name in crossings.COLUMN_CROSSINGS) == [1.08, 1.2, 1.32]


def test_two_lines_at_one_supply_both_stand():
    lines = ["compliance ff_70C_1v32_wcs vdd=1.08: headroom_mv=5.914",
             "compliance ff_70C_1v32_wcs vdd=1.08: headroom_mv=-0.2"]
    table = crossings.rows(*COMPLIANCE_ENTRY, HOT, (crossings.figures_of("compliance", "\n".join(lines)), ""))
    assert [row[3:] for row in table] == [["1.08 V", "headroom_mv 5.914", "held"],
                                          ["1.08 V", "headroom_mv -0.2", "missed: headroom_mv -0.2"]]


def test_a_repeat_of_the_corner_supply_gives_one_row():
    lines = ["settle ss_0C_1v08_bcs: settle_ns=112.7",
             "settle ss_0C_1v08_bcs vdd=1.08 vdd_dig=1.08: settle_ns=112.7"]
    entry = ("mirror_core, integrator", "settle", [], ["settle_ns"], [("settle_ns", None, 200)])
    corner = {"process": "ss", "vdd": 1.08, "temp": 0, "res": "bcs"}
    for order in (lines, lines[::-1]):
        table = crossings.rows(*entry, corner, (crossings.figures_of("settle", "\n".join(order)), ""))
        assert [row[3:] for row in table] == [["1.08 V", "settle_ns 112.7", "held"]]
    # the same setting at another supply keeps both
    other = ["settle ff_70C_1v32_wcs: settle_ns=126.9", "settle ff_70C_1v32_wcs vdd=1.08 vdd_dig=1.08: settle_ns=129.2"]
    table = crossings.rows(*entry, HOT, (crossings.figures_of("settle", "\n".join(other)), ""))
    assert [row[3:] for row in table] == [["1.08 V", "settle_ns 129.2", "held"], ["1.32 V", "settle_ns 126.9", "held"]]
