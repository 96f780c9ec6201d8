"""Figures of the conversion bench, from the pin waveforms that its deck wrote."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench, frames, measure, runs, stimulus  # noqa: E402

PLAN = Path(__file__).resolve().parents[1] / "tests" / "cases" / "conversion_frames.toml"
FULL = 0xFFFF


def figures(table, plan, vdd):
    """name: value of every figure, and the lines that describe each frame."""
    found = frames.results(table, plan, vdd)
    lines = [f"frame {result.index}: MAC {result.mac}, VALID {result.valid}, COUNT {result.count}, OVF {result.ovf}"
             + ", wrong" * result.error for result in found]
    extra = max(0, frames.strobes(table, vdd) - len(plan.frames))
    values = {"mac_errors": sum(result.error for result in found) + extra, "valid_strobes": frames.strobes(table, vdd)}

    no_activation = [result for result in found if plan.weights_of(result.index) == FULL
                     and plan.frames[result.index].act == 0]
    no_weight = [result for result in found if plan.weights_of(result.index) == 0
                 and plan.frames[result.index].act == FULL]
    if not no_activation or not no_weight:
        raise ValueError("the plan needs a frame with all weights 1 and no activation, and one with all activations and no weight")
    values["count_zero"] = max(result.count for result in no_activation + no_weight)
    residues = []
    for result in no_activation + no_weight:
        residue = frames.residue(table, plan, result.index)
        frames.check_residue(residue, result)
        residues.append(residue)
        lines.append(f"frame {result.index}: residue {residue:.3f} counts")
    values["count_zero_residue"] = max(residues)

    full = [result for result in found if result.mac == 16 and plan.frames[result.index].act == FULL]
    if not full:
        raise ValueError("the plan needs a frame with 16 cells active")
    time, current = measure.need(table, "time", "i_vdda")
    start, stop = frames.frame_window(plan, full[0].index)
    power = measure.average_power(time, current, vdd, start, stop)
    values["power_uw"] = power * 1e6
    values["energy_pj"] = power * (stop - start) * 1e12
    for result in found:
        values[f"count_frame{result.index}"] = result.count
    return values, lines


def main():
    vdd, vdd_dig = bench.corner_supplies()
    print(f"frames of {PLAN.name}")
    table = bench.read_run_table("conversion.txt")
    runs.check_supplies(table, vdd, vdd_dig)
    values, lines = figures(table, stimulus.load(PLAN), vdd)
    for line in lines:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run_main(main)
