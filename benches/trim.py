"""Production trim of the whole column: counts at 0 and 16 cells at code 8, a code, and steps of one."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench, runs, trim  # noqa: E402


def trimmed(environment):
    """The trim procedure on the transistors; each reading is one ngspice run of its frames, largest
    count first, so that the run ends at the smallest one."""

    def read(code, cells):
        order = tuple(sorted(cells, reverse=True))
        return runs.counts(runs.run(environment, runs.reading(code, order), f"code{code:02d}"))

    result = trim.trim(read)
    for sample in result.readings:
        print(f"reading at code {sample.code}: COUNT(0) {sample.count0}, COUNT(16) {sample.count16}, slope {sample.slope}")
    return result


def figures(result):
    """The trim bench's figures, with the slope read at code 8 as the gain that production starts from."""
    start = trim.start_reading(result)
    return {"slope_code8": start.slope, "gain_code8": start.slope / trim.IDEAL_SLOPE, "code": result.code,
            "slope_counts": result.slope, "readings": len(result.readings), "gain_error_pct": result.gain_error_pct}


def main():
    environment = runs.Environment()
    print(f"trim at {environment.corner}" + f", sample {environment.seed}" * bool(environment.seed))
    for name, value in figures(trimmed(environment)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run_main(main)
