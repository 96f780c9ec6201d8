"""Whole-column conversions run from a command bench: one ngspice run a folder, side by side."""

import concurrent.futures
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from . import frames, measure, stimulus

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# A whole-column run can stop inside or just after a comparator decision on "timestep too small" at a
# point that any change of the numerics moves (design notes), so such a run is made once more with the
# node shunt of the bench circuit at RETRY_SHUNT in place of SHUNT, and says so.
SHUNT = "cshunt=3e-17"
RETRY_SHUNT = "cshunt=4e-17"
STOPPED = re.compile(r"(?i)timestep too small")
FAILED = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such vector|interrupted due to error|can't evaluate|undefined parameter")


class Environment:
    """What signoff hands a command bench: its folder, the corner's header and the cells' netlist."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise ValueError(f"{', '.join(missing)} not set: run this bench through signoff")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.vdd_dig = float(environ.get("SIGNOFF_VDD_DIG") or environ["SIGNOFF_VDD"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.process = environ.get("SIGNOFF_PROCESS", "")
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.kit = Path(environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
        self.jobs = max(1, int(environ.get("COLUMN_TALLY_JOBS", "3")))


def macro_text(folder):
    """macro.spice and column.spice as one text, with the logic image linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the image is reached by a short lower-case name."""
    image = ROOT / "build" / "rtl" / "tally_ctrl.vvp"
    if not image.is_file():
        raise ValueError(f"{image} is missing: build it with make rtl")
    link = folder / "tally_ctrl.vvp"
    if not link.exists():
        link.symlink_to(image)
    column = (ROOT / "netlists" / "column.spice").read_text()
    macro = (ROOT / "netlists" / "macro.spice").read_text().replace(".include column.spice", column)
    if "$ROOT/build/rtl/tally_ctrl.vvp" not in macro:
        raise ValueError("macro.spice no longer loads $ROOT/build/rtl/tally_ctrl.vvp")
    return macro.replace("$ROOT/build/rtl/tally_ctrl.vvp", "./tally_ctrl.vvp")


def single_definitions(texts):
    """Raise if a subcircuit is defined twice among the texts {source: text} that one deck includes."""
    seen = {}
    for source, text in texts.items():
        for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text):
            name = name.lower()
            if name in seen:
                raise ValueError(f".subckt {name} is defined in {seen[name]} and again in {source}")
            seen[name] = source


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the {what} {path}: {error}") from None


def supply_lines(environment):
    """The corner's supplies, as the last .param of a deck, so that they override the bench's own."""
    return ["* corner supplies, last so that they hold",
            f".param vdd={environment.vdd:g} vdd_dig={environment.vdd_dig:g}"]


def deck(environment, plan, folder, through_result=False, shunt=SHUNT):
    """A conversion deck for one plan, written into its own folder.

    The run stops once the last frame's DIS has fallen, since its count is then held, or with
    through_result after the last frame's cycle 127. It saves only DIS, the supplies and the result
    pins. shunt replaces the bench circuit's node shunt."""
    folder.mkdir(parents=True, exist_ok=True)
    macro = macro_text(folder)
    bench = (ROOT / "benches" / "column_bench.sp").read_text()
    if bench.count(SHUNT) != 1:
        raise ValueError(f"column_bench.sp holds {SHUNT} {bench.count(SHUNT)} times, not once")
    bench = bench.replace(SHUNT, shunt)
    single_definitions({environment.netlist.name: _read(environment.netlist, "cells' netlist"),
                        environment.kit.name: _read(environment.kit, "kit's standard cells"),
                        "the macro and column netlists": macro, "column_bench.sp": bench})
    last_count = stimulus.edge_ns(plan.frame_edge(len(plan.frames) - 1) + frames.COUNT_FIRST) + stimulus.PERIOD_NS / 2
    pins = [f"count{bit}" for bit in range(frames.BITS)] + ["valid", "ovf"]
    stop = "" if through_result else f"stop when time > {last_count:g}n when v(xdut.dis) < {environment.vdd_dig / 2:g}"
    lines = ["column-tally conversion run",
             f".include {environment.header}",
             f".include {environment.netlist}",
             f".include {environment.kit}",
             macro,
             bench,
             *stimulus.deck_lines(plan),
             *stimulus.pin_drivers(),
             "* power-up with the integrator discharged",
             ".ic v(xdut.xcol.int)=0",
             *supply_lines(environment),
             ".control",
             "set num_threads=1",
             "save " + " ".join(f"v({pin})" for pin in pins) + " v(xdut.dis) v(vdda) v(vdd)",
             *[stop] * bool(stop),
             "run",
             "set wr_singlescale",
             "set wr_vecnames",
             "let dis = v(xdut.dis)",
             "let supply_analog = v(vdda)",
             "let supply_logic = v(vdd)",
             "wrdata pins.txt " + " ".join(pins) + " dis supply_analog supply_logic",
             ".endc",
             ".end"]
    path = folder / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def _clock(moment):
    return time.strftime("%H:%M:%S", time.localtime(moment))


def ngspice(path, log, label):
    """Run one deck in its own folder, reporting its start, end and CPU time; returns the CPU seconds.

    Any ngspice error is raised, so that no figure is read from a failed run."""
    started = time.time()
    print(f"{label}: start {_clock(started)}", flush=True)
    with open(log, "w") as stream:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                 stderr=subprocess.STDOUT)
        # wait4 gives the CPU time of this child alone, while other runs go on beside it
        _, status, usage = os.wait4(child.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{label}: end {_clock(time.time())}, {time.time() - started:.0f} s, {cpu:.0f} s of CPU", flush=True)
    code = os.waitstatus_to_exitcode(status)
    errors = [line.strip() for line in log.read_text().splitlines() if FAILED.search(line)]
    if code != 0 or errors:
        raise ValueError(f"ngspice failed on {path} (exit {code}): {'; '.join(errors[:2])}; see {log.name}")
    return cpu


def check_supplies(table, vdd, vdd_dig, settled_from=0.0, tolerance=1e-3):
    """Raise unless the recorded VDDA (supply_analog) and VDD (supply_logic) held the corner's levels,
    at every sample from settled_from seconds on (the end of a deck's supply ramp, where it has one)."""
    kept = slice(None)
    if settled_from > 0:
        (time,) = measure.need(table, "time")
        kept = np.asarray(time, float) >= settled_from
        if not np.any(kept):
            raise ValueError(f"the record ends before {settled_from:g} s, where its supplies have settled")
    for name, level, what in (("supply_analog", vdd, "VDDA"), ("supply_logic", vdd_dig, "VDD")):
        (values,) = measure.need(table, name)
        worst = max(np.asarray(values, float)[kept], key=lambda value: abs(value - level))
        if abs(worst - level) > tolerance:
            raise ValueError(f"the run held {what} at {worst:.4f} V, not the corner's {level:g} V")


def simulate(environment, plan, folder, name, through_result=False):
    """Write and run one plan's deck; a run that stops on "timestep too small" is made once more with
    RETRY_SHUNT, its first log kept as stopped.log. Any other failure, or a second stop, is raised."""
    path = deck(environment, plan, folder, through_result)
    try:
        ngspice(path, folder / "run.log", f"run {name}")
    except ValueError as error:
        if not STOPPED.search(str(error)):
            raise
        (folder / "run.log").replace(folder / "stopped.log")
        # Print no line of the stopped log, which signoff would take for the bench's own failure.
        print(f"run {name} stopped short (stopped.log); running it again with {RETRY_SHUNT}", flush=True)
        path = deck(environment, plan, folder, through_result, RETRY_SHUNT)
        ngspice(path, folder / "run.log", f"run {name} with {RETRY_SHUNT}")


def run(environment, plan, name, through_result=False):
    """Run one plan and return each frame's count from its DIS pulse, checked against the pins where
    the run held them. Any ngspice error, or a supply other than the corner's, is raised, never read as
    a count."""
    folder = environment.folder / name
    print(f"run {name}: {len(plan.frames)} frames", flush=True)
    simulate(environment, plan, folder, name, through_result)
    table = measure.read_table(folder / "pins.txt")
    check_supplies(table, environment.vdd, environment.vdd_dig)
    found = frames.dis_results(table, plan, environment.vdd_dig)
    held = range(len(plan.frames) if through_result else len(plan.frames) - 1)
    for pin, pulse in zip(frames.results(table, plan, environment.vdd_dig, held), found):
        if (pin.valid, pin.count, pin.ovf) != (1, pulse.count, pulse.ovf):
            raise ValueError(f"run {name}, frame {pin.index}: the pins read VALID {pin.valid}, COUNT {pin.count}, "
                             f"OVF {pin.ovf}, and the DIS pulse COUNT {pulse.count}, OVF {pulse.ovf}")
    print(f"run {name}: counts {[result.count for result in found]}", flush=True)
    return found


def run_all(environment, named_plans):
    """{name: results} of several plans, at most environment.jobs at once."""
    with concurrent.futures.ThreadPoolExecutor(environment.jobs) as pool:
        futures = {name: pool.submit(run, environment, plan, name) for name, plan in named_plans.items()}
        return {name: future.result() for name, future in futures.items()}


def cells_pattern(cells):
    """Activations of the lowest rows."""
    if not 0 <= cells <= stimulus.ROWS:
        raise ValueError(f"{cells} cells is outside 0 to {stimulus.ROWS}")
    return (1 << cells) - 1


def reading(code, cells):
    """All weights 1 written in the power-up wait, then one frame for each entry of cells, at one code."""
    return stimulus.Plan([stimulus.Frame(cells_pattern(number), None, code) for number in cells], 0xFFFF)


def counts(results):
    """{cells: count} of a run of reading(), which fails if a frame did not strobe or overflowed."""
    for result in results:
        if not result.valid or result.ovf:
            raise ValueError(f"frame {result.index} of a reading gave VALID {result.valid}, OVF {result.ovf}")
    return {result.mac: result.count for result in results}
