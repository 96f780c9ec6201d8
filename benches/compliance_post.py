"""Compliance of the column mirror's output at the top of the integrator window."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench, measure  # noqa: E402

# line through the output current at VR + 0.09 V and VR + 0.29 V; the knee is 1% below it
LOW, HIGH, SHARE = 0.09, 0.29, 0.01


def main():
    table = bench.read_run_table("compliance.txt")
    level, current, window_top = measure.need(table, "above_vr", "i_outp", "window_top")
    top = float(window_top[0])
    found = measure.knee(level, current, LOW, HIGH, SHARE)
    at_low, at_top = np.interp([LOW, top], level, current)
    line_top = measure.line_through(level, current, LOW, HIGH)(top)
    print(f"I(OUTP) {at_low * 1e9:.1f} nA at VR + {LOW} V, {at_top * 1e9:.1f} nA at VR + {top:.3f} V")
    print(f"window_top_v = {top:.4g}")
    print(f"knee_above_vr_v = {found:.4g}")
    print(f"top_short_pct = {100 * (1 - at_top / line_top):.3g}")
    print(f"headroom_mv = {1000 * (found - top):.4g}")


if __name__ == "__main__":
    bench.run_main(main)
