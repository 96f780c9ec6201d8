"""The decode of trimmed parts: runs the decode bench over the trim bench's samples and writes doc/decode.rst."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from column_tally import tables  # noqa: E402

CONFIG = "tools/decode/decode.toml"
OUT = ROOT / "build" / "decode"
TABLE = ROOT / "doc" / "decode.rst"
SAMPLES = 10
CORNER = "tt_27C_1v20"
LINE = re.compile(r"^decode: code (\d+), COUNT\(0\) (\d+) at code 8, slope (\d+); counts ([\d ]+); wrong at (.+)$", re.M)
FIGURE = re.compile(r"^(gain_error_pct|decode_errors) = (\S+)$", re.M)


def sample_row(folder):
    """[sample, code, COUNT(0), slope, gain error, counts, wrong] of one sample's run folder."""
    number = int(folder.name.rsplit("_", 1)[1])
    log = folder / "command.log"
    text = log.read_text() if log.exists() else ""
    found, figures = LINE.search(text), dict(FIGURE.findall(text))
    if not found or set(figures) != {"gain_error_pct", "decode_errors"}:
        return [str(number), "", "", "", "", "the run gave no counts", "failed"]
    code, zero, slope, counts, wrong = found.groups()
    return [str(number), code, zero, slope, f"{float(figures['gain_error_pct']):.2f}", counts.strip(), wrong]


def table(rows):
    return tables.simple_table(["Sample", "Code", "COUNT(0)", "Slope", "Gain error %", "COUNT at 0 to 16 cells",
                                "Wrong at"], rows)


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    circuits = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    jobs = min(SAMPLES, os.cpu_count() or 1)
    command = ["signoff", "sim", CONFIG, "decode", "--corner", CORNER, "--samples", str(SAMPLES), "-j", str(jobs),
               "--out", str(OUT)]
    print(f"{time.strftime('%H:%M:%S')} start: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{time.strftime('%H:%M:%S')} end, exit {done.returncode}, {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU", flush=True)
    folders = sorted((OUT / "spec" / "decode").glob(f"{CORNER}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != SAMPLES:
        print(done.stdout[-2000:], done.stderr[-2000:])
        raise SystemExit(f"found {len(folders)} sample folders, not {SAMPLES}")
    rows = [sample_row(folder) for folder in folders]
    lines = ["Decode of trimmed parts",
             "=======================",
             "",
             f"Written by ``tools/decode/run.py`` (``make decode``) from ``signoff sim {CONFIG} decode`` on the circuits",
             f"of {circuits}, {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU. Each of the trim bench's {SAMPLES} mismatch",
             f"samples at {CORNER} is trimmed by the production procedure, converted at 0 to 16 cells at its code",
             "(all weights 1, the lowest rows active) on transistors, and each COUNT is decoded as the datasheet's",
             "Trim section states. COUNT(0) is the zero-cell count that the trim read at code 8, and the slope is",
             "the one at the code chosen. It is not part of CI.",
             "",
             *table(rows),
             ""]
    TABLE.write_text("\n".join(lines))
    print(f"wrote {TABLE}")
    failed = [row[0] for row in rows if row[-1] != "no cell count"]
    print(f"samples with a wrong decode or no counts: {', '.join(failed) or 'none'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
