import numpy as np
import pytest

import zero_offset_post
from column_tally import measure

VDD = 1.2
REFERENCE = 0.384
PERIOD = 100e-9
CHARGE_AT = 1.2e-6
RAMP_AT = 1.8e-6
FIRST_EDGE = 1.85e-6
LIFT = 5e-3
STEP = 0.5e-3


def record(reset, threshold, reference=REFERENCE, edges=21):
    """A zero offset record: INT at its reset level, lifted by CHG, then falling STEP a cycle from the
    ramp's start, and a comparator that decides at each falling clock edge whether INT is above
    threshold, its output holding until the next edge. The record ends just after the first decision
    below, as the deck's stop does."""
    time = np.arange(0, FIRST_EDGE + edges * PERIOD, 1e-9)
    lifted = reset + LIFT * np.clip((time - CHARGE_AT) / 400e-9, 0, 1)
    integrator = lifted - STEP * np.clip((time - RAMP_AT) / PERIOD, 0, None)
    clock = np.full_like(time, VDD)
    decision = np.full_like(time, VDD)
    for index in range(edges):
        edge = FIRST_EDGE + index * PERIOD
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = 0
        above = np.interp(edge - 1e-9, time, integrator) > threshold
        decision[time >= edge + 10e-9] = VDD if above else 0
        if not above:
            keep = time <= edge + 12e-9
            break
    else:
        keep = time >= 0
    charge = np.where((time >= CHARGE_AT) & (time < CHARGE_AT + 400e-9), VDD, 0.0)
    table = {"time": time, "int": integrator, "reference": np.full_like(time, reference), "charge": charge,
             "clock": clock, "decision": decision}
    return {name: values[keep] for name, values in table.items()}


def midpoint_threshold(decisions_above):
    """A threshold halfway between INT at two neighbouring decisions, which the midpoint rule reads to
    within the record's 1 ns sampling of the clock edge (2.5 uV)."""
    level = REFERENCE + LIFT - STEP * ((FIRST_EDGE - 1e-9 - RAMP_AT) / PERIOD)
    return level - STEP * (decisions_above - 0.5)


def test_count_is_four_units_for_a_period_on_8_pf():
    assert zero_offset_post.COUNT_VOLTS == pytest.approx(5e-3)


@pytest.mark.parametrize("reset_mv, decisions_above", [(0.3, 8), (-0.6, 13), (2.0, 4)])
def test_known_reset_and_threshold(reset_mv, decisions_above):
    threshold = midpoint_threshold(decisions_above)
    table = record(REFERENCE + reset_mv * 1e-3, threshold + reset_mv * 1e-3)
    values = zero_offset_post.figures(table, VDD)
    assert values["reset_offset_mv"] == pytest.approx(reset_mv, abs=1e-6)
    assert values["reset_offset_abs_mv"] == pytest.approx(abs(reset_mv), abs=1e-6)
    assert values["comparator_offset_mv"] == pytest.approx((threshold + reset_mv * 1e-3 - REFERENCE) * 1e3, abs=0.01)
    assert values["zero_offset_counts"] == pytest.approx(-(threshold - REFERENCE) / 5e-3, abs=0.002)


def test_threshold_below_the_reset_level_raises_the_zero_count():
    above = zero_offset_post.figures(record(REFERENCE, REFERENCE + 1.25e-3), VDD)["zero_offset_counts"]
    below = zero_offset_post.figures(record(REFERENCE, REFERENCE - 1.25e-3), VDD)["zero_offset_counts"]
    assert above == pytest.approx(-0.25, abs=0.051)
    assert below == pytest.approx(0.25, abs=0.051)


def test_reference_moves_the_reset_offset_but_not_the_zero_shift():
    table = record(REFERENCE, midpoint_threshold(8), reference=REFERENCE - 1e-3)
    values = zero_offset_post.figures(table, VDD)
    assert values["reset_offset_mv"] == pytest.approx(1.0, abs=1e-6)
    assert values["zero_offset_counts"] == pytest.approx(-(midpoint_threshold(8) - REFERENCE) / 5e-3, abs=0.002)


@pytest.mark.parametrize("fault, words", [
    ("never_below", "never fell through the threshold"),
    ("first_below", "above the ramp's start"),
    ("no_charge", "CHG never rises"),
    ("no_clock", "made no decision"),
    ("rising", "did not fall"),
    ("absent_reference", "lacks reference"),
])
def test_faults_fail(fault, words):
    table = record(REFERENCE, midpoint_threshold(8))
    if fault == "never_below":
        table = record(REFERENCE, REFERENCE - 20e-3)
    elif fault == "first_below":
        table = record(REFERENCE, REFERENCE + 20e-3)
    elif fault == "no_charge":
        table["charge"] = np.zeros_like(table["charge"])
    elif fault == "no_clock":
        table["clock"] = np.full_like(table["clock"], VDD)
    elif fault == "rising":
        table["int"] = table["int"][::-1].copy()
    else:
        del table["reference"]
    with pytest.raises(ValueError, match=words):
        zero_offset_post.figures(table, VDD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "zero_offset.txt"
    path.write_text(" time int reference\n 0 0.384 0.384\n 1e-9 0.38x4 0.384\n")
    with pytest.raises(ValueError, match="not a number"):
        measure.read_table(path)
