"""Count against active cells on the transistors, after trim: 0 to 16 cells in three runs of back-to-back frames."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import trim as trim_bench  # noqa: E402
from column_tally import bench, linearity, runs  # noqa: E402

TRANSISTOR_CORNER = "tt_27C_1v20"
# Each run falls from its largest count to its smallest, so that it ends soonest after the last DIS.
GROUPS = ((16, 15, 14, 13, 12, 11), (10, 9, 8, 7, 6, 5), (4, 3, 2, 1, 0))


def main():
    environment = runs.Environment()
    if environment.corner != TRANSISTOR_CORNER:
        raise ValueError(f"at {environment.corner} the linearity comes from the real-number model, which is not built yet")
    result = trim_bench.trimmed(environment)
    print(f"trim code {result.code}, slope {result.slope}")
    plans = {f"cells{group[0]:02d}to{group[-1]:02d}": runs.reading(result.code, group) for group in GROUPS}
    counts = {}
    for found in runs.run_all(environment, plans).values():
        counts.update(runs.counts(found))
    for cells in linearity.CELLS:
        print(f"COUNT({cells}) = {counts.get(cells)}")
    inl, where = linearity.endpoint_inl(counts)
    print(f"worst at {where} cells")
    print(f"inl_cells = {inl:.4g}")


if __name__ == "__main__":
    bench.run_main(main)
