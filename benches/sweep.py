"""Count against active cells after trim: the real-number model from the corner's block runs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench, linearity, model, runs, trim  # noqa: E402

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
    start = trim.start_reading(result)
    print(f"model_gain_code8 = {start.slope / trim.IDEAL_SLOPE:.6g}")
    for sample in result.readings:
        print(f"model reading at code {sample.code}: COUNT(0) {sample.count0}, COUNT(16) {sample.count16}, "
              f"slope {sample.slope}")
    print(f"model trim code {result.code}, slope {result.slope}", flush=True)
    counts = read(result.code, ALL_CELLS)
    print_counts("model", result.code, counts)
    return result.code, counts


def model_at_corner(environment):
    """Block runs at the corner, then the model trimmed and swept; returns its code and counts."""
    parameters, cpu = model.block_runs(environment)
    print(f"block runs: {cpu:.0f} s of CPU", flush=True)
    code, counts = model_sweep(environment, environment.folder / "column_params.txt")
    inl, where = linearity.endpoint_inl(counts)
    print(f"model: INL {inl:.4g} cells at code {code}, worst at {where} cells")
    return code, counts, inl


def main():
    environment = runs.Environment()
    print(f"sweep at {environment.corner}", flush=True)
    code, _, inl = model_at_corner(environment)
    print(f"model_trim_code = {code}")
    print(f"inl_cells = {inl:.4g}")


if __name__ == "__main__":
    bench.run_main(main)
