"""Offset of RWLH against RWLREF at the operating point of the offset deck."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench  # noqa: E402

LEVELS = ("rwlh_v", "rwlref_v")
LINE = re.compile(r"(?m)^\s*(rwlh_v|rwlref_v)\s*=\s*(\S+)\s*$")
FALLBACK = re.compile(r"(?i)transient op")


def levels(log):
    """RWLH and RWLREF in volts, as the deck printed them.

    ngspice falls back to a transient when gmin and source stepping fail, and its end need not be
    a DC solution, so a log that notes it gives no levels."""
    if FALLBACK.search(log):
        raise ValueError("the operating point came from ngspice's transient fallback, not from a DC solution")
    found = {}
    for name, text in LINE.findall(log):
        if name in found:
            raise ValueError(f"the log prints {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {text}")
        found[name] = value
    missing = [name for name in LEVELS if name not in found]
    if missing:
        raise ValueError(f"the log lacks {', '.join(missing)}")
    return found["rwlh_v"], found["rwlref_v"]


def offset_mv(rwlh, rwlref):
    """V(RWLH) - V(RWLREF) in mV."""
    return (rwlh - rwlref) * 1e3


def main():
    path = bench.run_folder() / "run.log"
    print(f"reading {path}")
    try:
        log = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    rwlh, rwlref = levels(log)
    offset = offset_mv(rwlh, rwlref)
    print(f"RWLH {rwlh:.6f} V, RWLREF {rwlref:.6f} V")
    print(f"rwlh_offset_mv = {offset:.5g}")
    print(f"rwlh_offset_abs_mv = {abs(offset):.5g}")


if __name__ == "__main__":
    bench.run_main(main)
