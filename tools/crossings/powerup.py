"""Power-up and first frame of the whole column."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from column_tally import bench, runs  # noqa: E402

# a full-scale frame at code 8, the trim's centre, so that the frame needs no trim of its own
CELLS = 16
CODE = 8


def main():
    environment = runs.Environment()
    print(f"power-up and first frame at {environment.corner}, VDDA {environment.vdd} V, VDD {environment.vdd_dig} V",
          flush=True)

    # Run all weights 1 written in the wait, then one frame of 16 cells
    plan = runs.reading(CODE, (CELLS,))
    (result,) = runs.run(environment, plan, "powerup", through_result=True)

    # Print the frame as figures, which run() has checked on the pins at cycle 127
    print(f"valid = {result.valid}")
    print(f"count = {result.count}")
    print(f"ovf = {result.ovf}")
    print(f"mac_errors = {int(result.error)}")


if __name__ == "__main__":
    bench.run_main(main)
