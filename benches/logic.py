"""Self-checking logic bench around the column's model, in Icarus."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tally_ctrl.sv", ROOT / "rtl" / "column_model.sv", ROOT / "rtl" / "column_tally_model.sv",
           ROOT / "benches" / "logic" / "tb_column_tally.sv"]
IMAGE = "tb_column_tally.vvp"
LOG = "tb_column_tally.log"

# The bench checks 347 frames and about 185,000 conditions, so a run that checks far fewer stopped early.
MIN_FRAMES = 300
MIN_CHECKS = 150000

# Stop a hung simulator after 10 minutes. The bench ends itself by its cycle count in about 13 s.
GUARD_SECONDS = 600

SUMMARY = ("frames", "checks", "failures")


class BenchError(Exception):
    pass


def clock(moment):
    return time.strftime("%H:%M:%S", time.localtime(moment))


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def summary(text):
    """frames, checks and failures from the bench's own summary lines, each given exactly once."""
    figures = {}
    for name in SUMMARY:
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(found) != 1:
            raise BenchError(f"the bench printed {len(found)} lines of {name}, not exactly one")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"the bench's {name} line reads '{found[0]}', not a count")
        figures[name] = int(found[0])
    return figures


def judge(figures):
    """Refuse a run that checked too little to stand for the bench."""
    if figures["frames"] < MIN_FRAMES:
        raise BenchError(f"the bench checked {figures['frames']} frames, fewer than {MIN_FRAMES}")
    if figures["checks"] < MIN_CHECKS:
        raise BenchError(f"the bench made {figures['checks']} checks, fewer than {MIN_CHECKS}")
    if figures["failures"] > figures["checks"]:
        raise BenchError(f"the bench counts {figures['failures']} failures in {figures['checks']} checks")
    return figures


def step(name, command, folder, log):
    """Run one tool in the run folder, reporting its start, end and CPU time."""
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{name}: start {clock(started)}", flush=True)
    try:
        with open(folder / log, "w") as stream:
            done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} still ran after {GUARD_SECONDS} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"{name}: end {clock(time.time())}, {time.time() - started:.1f} s, {cpu:.1f} s of CPU", flush=True)
    text = (folder / log).read_text()
    if done.returncode:
        shown = "\n".join(text.strip().split("\n")[-10:])
        raise BenchError(f"{name} failed with exit {done.returncode}:\n{shown}")
    return text


def main():
    folder = run_folder()
    missing = [str(path.relative_to(ROOT)) for path in SOURCES if not path.is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    print(f"run folder {folder}")

    # compile, then simulate
    step("iverilog", ["iverilog", "-g2012", "-o", IMAGE] + [str(path) for path in SOURCES], folder, "iverilog.log")
    text = step("vvp", ["vvp", "-n", IMAGE], folder, LOG)

    # show what the bench reports, except its line for each frame and burst
    for line in text.split("\n"):
        if line and not re.match(r"frame \d+:|burst from cycle \d+,|(frames|checks|failures) = ", line):
            print(line)
    figures = judge(summary(text))
    print(f"log of every frame in {folder / LOG}")
    for name in SUMMARY:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
