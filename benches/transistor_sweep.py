"""Count against active cells on the whole column's transistors, beside the model at the same corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import sweep  # noqa: E402
from column_tally import bench, linearity, model, runs  # noqa: E402

# Each run falls from its largest count to its smallest, so that it ends soonest after the last DIS.
GROUPS = ((16, 15, 14, 13, 12, 11), (10, 9, 8, 7, 6, 5), (4, 3, 2, 1, 0))


def transistor_counts(environment, code):
    """The whole column on transistors at the model's trim code, converted at 0 to 16 cells in three runs.

    The transistors take the model's code rather than a trim of their own, which would cost two more
    whole-column runs; the trim bench holds the transistors' own trim to the gain row."""
    plans = {f"cells{group[0]:02d}to{group[-1]:02d}": runs.reading(code, group) for group in GROUPS}
    counts = {}
    for found in runs.run_all(environment, plans).values():
        counts.update(runs.counts(found))
    sweep.print_counts("transistors", code, counts)
    return counts


def main():
    environment = runs.Environment()
    print(f"transistor sweep at {environment.corner}", flush=True)
    code, model_counts, model_inl = sweep.model_at_corner(environment)

    counts = transistor_counts(environment, code)
    inl, where = linearity.endpoint_inl(counts)
    print(f"transistors: INL {inl:.4g} cells at code {code}, worst at {where} cells")
    error, at = model.model_error(model_counts, counts)
    print(f"model against transistors at code {code}: largest difference {error} counts at {at} cells")
    print(f"model_trim_code = {code}")
    print(f"inl_cells_model = {model_inl:.4g}")
    print(f"inl_cells = {inl:.4g}")
    print(f"model_error_counts = {error}")


if __name__ == "__main__":
    bench.run_main(main)
