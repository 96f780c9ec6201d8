"""A mismatch sample trimmed as production trims it, then converted at 0 to 16 cells at its code and decoded."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import transistor_sweep  # noqa: E402
import trim as trim_bench  # noqa: E402
from column_tally import bench, runs, trim  # noqa: E402


def decoded(result, counts):
    """{cells: MAC} by the datasheet's decode of a trimmed part, for every count of the sweep."""
    return {cells: trim.decode(count, result) for cells, count in counts.items()}


def main():
    environment = runs.Environment()
    print(f"decode at {environment.corner}" + f", sample {environment.seed}" * bool(environment.seed), flush=True)
    result = trim_bench.trimmed(environment)
    start = trim.start_reading(result)
    counts = transistor_sweep.transistor_counts(environment, result.code)
    macs = decoded(result, counts)
    wrong = [cells for cells, mac in sorted(macs.items()) if mac != cells]
    print(f"decode: code {result.code}, COUNT(0) {start.count0} at code 8, slope {result.slope}; "
          f"counts {' '.join(str(counts[cells]) for cells in sorted(counts))}; "
          f"wrong at {', '.join(map(str, wrong)) or 'no cell count'}")
    print(f"code = {result.code}")
    print(f"gain_error_pct = {result.gain_error_pct:.6g}")
    print(f"count_zero = {counts[0]}")
    print(f"decode_errors = {len(wrong)}")


if __name__ == "__main__":
    bench.run_main(main)
