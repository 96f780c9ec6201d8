"""Reset level and comparator threshold of the zero offset deck, and the shift that they give the zero count."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench, edges, measure, runs  # noqa: E402

# one count on INT: four unit currents of 100 nA for one 100 ns period on 8 pF
COUNT_VOLTS = 4 * 100e-9 * 100e-9 / 8e-12
# INT and the reference are read 1 ns before each decision edge, ahead of the edge's kickback
BEFORE_EDGE = 1e-9
RESET_BEFORE_CHARGE = 10e-9


def reset_level(table, vdd):
    """INT and the comparator's reference just before CHG first rises, after RST has opened."""
    time, integrator, reference, charge = measure.need(table, "time", "int", "reference", "charge")
    rises = edges.crossings(time, charge, vdd / 2, rising=True)
    if not len(rises):
        raise ValueError("CHG never rises, so the record holds no reset level")
    when = rises[0] - RESET_BEFORE_CHARGE
    if when <= time[0]:
        raise ValueError("CHG rises at the start of the record, before any reset level")
    return float(np.interp(when, time, integrator)), float(np.interp(when, time, reference))


def threshold(table, vdd):
    """INT and the reference where the comparator's decisions turn from above to below.

    The comparator decides at each falling edge of its clock while INT falls. A decision's outcome is
    its output just before the next edge, or at the end of the record for the last one, since the deck
    stops at the first decision below. The threshold is the midpoint of INT at the last decision above
    and at the first below, each read just before its edge."""
    time, integrator, reference, clock, decision = measure.need(
        table, "time", "int", "reference", "clock", "decision")
    time = np.asarray(time, float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("the record needs two or more samples at rising times")
    edge_times = edges.crossings(time, clock, vdd / 2, rising=False)
    if not len(edge_times):
        raise ValueError("the comparator's clock never falls, so it made no decision")
    read_at = np.append(edge_times[1:] - 2 * BEFORE_EDGE, time[-1])
    above = np.interp(read_at, time, decision) > vdd / 2
    if np.all(above):
        raise ValueError("no decision turned below: INT never fell through the threshold in the ramp")
    first_below = int(np.argmin(above))
    if first_below == 0:
        raise ValueError("the first decision was already below: the threshold lies above the ramp's start")
    at = edge_times[[first_below - 1, first_below]] - BEFORE_EDGE
    levels = np.interp(at, time, integrator)
    if not levels[0] > levels[1]:
        raise ValueError("INT did not fall between the last two decisions, so they bound no threshold")
    return float(levels.mean()), float(np.interp(at, time, reference).mean())


def figures(table, vdd):
    """name: value of each figure: the reset level against the reference in mV, the comparator's
    offset in mV, and the zero count's shift in counts, positive where INT starts above the threshold."""
    reset, reference_at_reset = reset_level(table, vdd)
    trip, reference_at_trip = threshold(table, vdd)
    reset_offset = (reset - reference_at_reset) * 1e3
    return {"reset_offset_mv": reset_offset, "reset_offset_abs_mv": abs(reset_offset),
            "comparator_offset_mv": (trip - reference_at_trip) * 1e3,
            "zero_offset_counts": (reset - trip) / COUNT_VOLTS}


def main():
    vdd, vdd_dig = bench.corner_supplies()
    table = bench.read_run_table("zero_offset.txt")
    runs.check_supplies(table, vdd, vdd_dig)
    for name, value in figures(table, vdd).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    bench.run_main(main)
