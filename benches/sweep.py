"""Count against active cells after trim: the real-number model at every corner, the transistors at tt."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench, linearity, model, runs, trim  # noqa: E402

TRANSISTOR_CORNER = "tt_27C_1v20"
# Each run falls from its largest count to its smallest, so that it ends soonest after the last DIS.
GROUPS = ((16, 15, 14, 13, 12, 11), (10, 9, 8, 7, 6, 5), (4, 3, 2, 1, 0))
ALL_CELLS = tuple(range(16, -1, -1))


def print_counts(source, code, counts):
    for cells in linearity.CELLS:
        print(f"{source} at code {code}: COUNT({cells}) = {counts.get(cells)}")


def model_sweep(environment, parameters):
    """The model trimmed as production trims the column, then its counts at 0 to 16 cells."""
    folder = environment.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    image = model.build(folder)

    def read(code, cells):
        return model.sweep(image, parameters, code, cells, environment.vdd)

    result = trim.trim(read)
    for sample in result.readings:
        print(f"model reading at code {sample.code}: COUNT(0) {sample.count0}, COUNT(16) {sample.count16}, "
              f"slope {sample.slope}")
    print(f"model trim code {result.code}, slope {result.slope}", flush=True)
    counts = read(result.code, ALL_CELLS)
    print_counts("model", result.code, counts)
    return result.code, counts


def transistor_sweep(environment, code):
    """The whole column on transistors at the model's trim code, converted at 0 to 16 cells in three runs.

    The transistors take the model's code rather than a trim of their own, which would cost two more
    whole-column runs; the trim bench holds the transistors' own trim to the gain row."""
    plans = {f"cells{group[0]:02d}to{group[-1]:02d}": runs.reading(code, group) for group in GROUPS}
    counts = {}
    for found in runs.run_all(environment, plans).values():
        counts.update(runs.counts(found))
    print_counts("transistors", code, counts)
    return counts


def main():
    environment = runs.Environment()
    print(f"sweep at {environment.corner}", flush=True)

    # block runs and the model
    parameters, cpu = model.block_runs(environment)
    print(f"block runs: {cpu:.0f} s of CPU", flush=True)
    model_code, model_counts = model_sweep(environment, environment.folder / "column_params.txt")
    model_inl, model_where = linearity.endpoint_inl(model_counts)
    print(f"model: INL {model_inl:.4g} cells at code {model_code}, worst at {model_where} cells")
    print(f"model_trim_code = {model_code}")
    print(f"inl_cells_model = {model_inl:.4g}")
    if environment.corner != TRANSISTOR_CORNER:
        print(f"inl_cells = {model_inl:.4g}")
        return

    # transistors beside the model at the model's code
    counts = transistor_sweep(environment, model_code)
    transistor_inl, transistor_where = linearity.endpoint_inl(counts)
    print(f"transistors: INL {transistor_inl:.4g} cells at code {model_code}, worst at {transistor_where} cells")
    error, where = model.model_error(model_counts, counts)
    print(f"model against transistors at code {model_code}: largest difference {error} counts at {where} cells")
    print(f"inl_cells_transistors = {transistor_inl:.4g}")
    print(f"model_error_counts = {error}")
    print(f"inl_cells = {max(model_inl, transistor_inl):.4g}")


if __name__ == "__main__":
    bench.run_main(main)
