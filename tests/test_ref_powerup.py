"""The reference power-up measure and the corner's supplies that posts check against."""

import math

import numpy as np
import pytest

import ref_powerup_post
from column_tally import bench

LEVEL = 0.384


def record(tau_int, tau_vref, stop=60e-6):
    """INT and VREF rising from 0 V to LEVEL with their own time constants from time 0."""
    time = np.linspace(0, stop, 6001)
    return {"time": time, "int": LEVEL * (1 - np.exp(-time / tau_int)),
            "reference": LEVEL * (1 - np.exp(-time / tau_vref))}


def known_settle_us(tau):
    """Where LEVEL exp(-t / tau) falls to the tolerance."""
    return tau * math.log(LEVEL / ref_powerup_post.TOLERANCE_V) * 1e6


@pytest.mark.parametrize("tau_int, tau_vref", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_settling_is_the_later_input_in_either_order(tau_int, tau_vref):
    values = ref_powerup_post.figures(record(tau_int, tau_vref))
    assert values["settle_int_us"] == pytest.approx(known_settle_us(tau_int), rel=0.01)
    assert values["settle_vref_us"] == pytest.approx(known_settle_us(tau_vref), rel=0.01)
    assert values["settle_us"] == pytest.approx(known_settle_us(2e-6), rel=0.01)


def test_int_against_vref_keeps_its_sign():
    table = record(1e-6, 1e-6)
    table["int"] = table["int"] + 0.5e-3
    assert ref_powerup_post.figures(table)["int_vref_mv"] == pytest.approx(0.5, abs=1e-6)


def test_unsettled_missing_or_dead_inputs_fail():
    with pytest.raises(ValueError, match="outside its band"):
        ref_powerup_post.figures(record(2e-6, 10e-6, stop=30e-6))
    table = record(1e-6, 1e-6)
    del table["reference"]
    with pytest.raises(ValueError, match="reference"):
        ref_powerup_post.figures(table)
    table = record(1e-6, 1e-6)
    table["reference"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="never rose"):
        ref_powerup_post.figures(table)


def test_corner_supplies_come_from_signoff_and_fail_when_missing_or_garbled():
    assert bench.corner_supplies({"SIGNOFF_VDD": "1.08"}) == (1.08, 1.08)
    assert bench.corner_supplies({"SIGNOFF_VDD": "1.08", "SIGNOFF_VDD_DIG": "1.32"}) == (1.08, 1.32)
    with pytest.raises(ValueError, match="SIGNOFF_VDD is not set"):
        bench.corner_supplies({})
    with pytest.raises(ValueError, match="not a number"):
        bench.corner_supplies({"SIGNOFF_VDD": "1v2"})
