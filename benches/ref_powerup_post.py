"""Power-up of the comparator's inputs: when INT and VREF, held at VRST by RST, settle after the supplies rise."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench, measure, runs  # noqa: E402

# the level within which both inputs must sit before RST_N rises: a twentieth of a count (5 mV)
TOLERANCE_V = 0.25e-3
# the deck's supply ramp, from 0 V at time 0
RAMP_S = 1e-6


def figures(table):
    """name: value of each figure: the time from the start of the supplies' ramp until INT, and VREF,
    stay within TOLERANCE_V of their level at the end of the record, in us, the later of the two, and
    INT against VREF at the end in mV."""
    time, integrator, reference = measure.need(table, "time", "int", "reference")
    values = {}
    for name, signal in (("int", integrator), ("vref", reference)):
        final = float(signal[-1])
        if final <= 0:
            raise ValueError(f"{name} ends at {final:g} V, so it never rose from 0 V")
        values[f"settle_{name}_us"] = measure.settle_time(time, signal, time[0], TOLERANCE_V / final) * 1e6
    values["settle_us"] = max(values["settle_int_us"], values["settle_vref_us"])
    values["int_vref_mv"] = (float(integrator[-1]) - float(reference[-1])) * 1e3
    return values


def main():
    vdd, vdd_dig = bench.corner_supplies()
    table = bench.read_run_table("ref_powerup.txt")
    runs.check_supplies(table, vdd, vdd_dig, settled_from=RAMP_S)
    for name, value in figures(table).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    bench.run_main(main)
