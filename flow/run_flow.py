"""Stock OpenROAD flow of tally_ctrl."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
DESIGN = "tally_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
DRC_DECKS = {
    "main": ("ihp-sg13g2.drc", r"DRC run for tables '[\w ]+' completed"),
    "extra": ("rule_decks/sg13g2_maximal.drc", r"maximum ruleSet completed"),
}
FLOW_MINUTES = 40
DRC_MINUTES = 15
SLACK_MINUTES = 5
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


# report parsing

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def parse_worst_slack(text, side):
    """The one 'worst slack max|min X' line of OpenSTA's report_worst_slack, in ns."""
    found = re.findall(rf"^worst slack {side} (\S+)[ \t]*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side} is not a number: {found[0]!r}") from None
    # OpenSTA gives an infinite or huge slack where nothing is constrained
    if not math.isfinite(value) or abs(value) > UNTIMED_NS:
        raise FlowError(f"worst slack {side} is {found[0]}, so no path was timed")
    return value


def worst(by_corner):
    """(corner, value) of the least value; several corners must be given."""
    if not by_corner:
        raise FlowError("no corner was timed")
    corner = min(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


def parse_router_violations(text):
    """Violations left by the detailed router, from the metrics of its step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"router metrics are not JSON: {error.msg}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"router metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"router metric {key} is not a count: {value!r}")
    return value


def parse_drc_report(text):
    """Markers in a KLayout report database; a report that declares no rule did not run."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not a report database: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"DRC report is a <{root.tag}>, not a report database")
    rules = root.findall("categories/category")
    items = root.find("items")
    if not rules or items is None:
        raise FlowError("DRC report lists no rules or has no item list")
    return len(items.findall("item"))


# tools

def tool_env():
    """The environment of every tool, with its scratch and state files kept under the work folder."""
    env = dict(os.environ)
    for name, folder in (("TMPDIR", "tmp"), ("XDG_RUNTIME_DIR", "runtime"), ("XDG_STATE_HOME", "state")):
        path = WORK / folder
        path.mkdir(mode=0o700, parents=True, exist_ok=True)
        env[name] = str(path)
    return env


def run(command, log, minutes, env, cwd=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                    timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(command[0]).name} timed out after {minutes} minutes; see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} stopped with exit code {result.returncode}; see {log}")
    return read_text(log)


def make(flow_home, targets, log, env, minutes=FLOW_MINUTES):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1", *targets]
    return run(command, log, minutes, env)


def flow_variable(flow_home, name, env):
    text = make(flow_home, [f"print-{name}"], WORK / f"print_{name}.log", env, minutes=2)
    found = re.findall(rf"^{name}: (.+)$", text, re.M)
    if len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow did not give {name}")
    return found[0].split()


# steps

def run_flow(flow_home, env):
    for stage in STAGES:
        started = time.monotonic()
        make(flow_home, [stage], WORK / f"make_{stage}.log", env)
        print(f"flow: {stage} done in {time.monotonic() - started:.0f} s", flush=True)


def time_corners(flow_home, results, env):
    for needed in ("6_final.odb", "6_final.spef"):
        if not (results / needed).is_file():
            raise FlowError(f"the flow wrote no {needed}")
    slacks = {}
    for corner in CORNERS:
        libraries = flow_variable(flow_home, f"{corner.upper()}_LIB_FILES", env)
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner has {len(libraries)} Liberty files, the slack script reads one")
        env_corner = dict(env, SLACK_LIBERTY=libraries[0], SLACK_ODB=str(results / "6_final.odb"),
                          SLACK_SPEF=str(results / "6_final.spef"), SLACK_SDC=str(SDC))
        log = WORK / f"slack_{corner}.log"
        text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW_DIR / "slack.tcl")], log,
                   SLACK_MINUTES, env_corner)
        slacks[corner] = {"setup": parse_worst_slack(text, "max"), "hold": parse_worst_slack(text, "min")}
        print(f"slack: {corner} setup {slacks[corner]['setup']:.3f} ns, hold {slacks[corner]['hold']:.3f} ns"
              f" ({Path(libraries[0]).name})", flush=True)
    return slacks


def run_drc(gds, env):
    kit = Path(env.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.tech" / "klayout" / "tech" / "drc"
    markers = {}
    for name, (deck, finished) in DRC_DECKS.items():
        report = WORK / "drc" / f"{name}.lyrdb"
        report.parent.mkdir(exist_ok=True)
        command = ["klayout", "-b", "-r", str(kit / deck), "-rd", f"input={gds}", "-rd", f"topcell={DESIGN}",
                   "-rd", f"report={report}", "-rd", f"log={report.with_suffix('.log')}",
                   "-rd", "run_mode=flat", "-rd", "threads=1"]
        started = time.monotonic()
        text = run(command, report.with_suffix(".out"), DRC_MINUTES, env)
        if not re.search(finished, text):
            raise FlowError(f"KLayout DRC deck {deck} did not finish; see {report.with_suffix('.out')}")
        markers[name] = parse_drc_report(read_text(report))
        print(f"drc: {name} deck {markers[name]} markers in {time.monotonic() - started:.0f} s", flush=True)
    return markers


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    started = time.time()
    print(f"flow: {DESIGN} on {PLATFORM}, started {time.strftime('%Y-%m-%d %H:%M:%S')}", flush=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")

    # Start from an empty work folder, so every step runs afresh
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = tool_env()

    run_flow(flow_home, env)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"

    # timing
    slacks = time_corners(flow_home, results, env)
    setup_corner, setup = worst({corner: value["setup"] for corner, value in slacks.items()})
    hold_corner, hold = worst({corner: value["hold"] for corner, value in slacks.items()})

    # violations
    router = parse_router_violations(read_text(logs / "5_2_route.json"))
    print(f"route: detailed router left {router} violations", flush=True)
    markers = run_drc(results / "6_final.gds", env)
    violations = router + sum(markers.values())

    cpu = cpu_seconds()
    summary = [
        "slow and fast corners, 5% derate, parasitics from the flow's 6_final.spef",
        f"worst setup slack {setup:.3f} ns ({setup_corner}), worst hold slack {hold:.3f} ns ({hold_corner})",
        f"router violations {router}, KLayout DRC markers main {markers['main']}, extra {markers['extra']} (no density)",
        f"CPU {cpu:.0f} s, wall {time.time() - started:.0f} s, one thread",
        f"layout {results / '6_final.gds'}",
    ]
    if os.environ.get("SIGNOFF_DIR"):
        Path(os.environ["SIGNOFF_DIR"], "flow_summary.txt").write_text("\n".join(summary) + "\n")
    for line in summary:
        print(f"flow: {line}")
    print(f"flow: ended {time.strftime('%Y-%m-%d %H:%M:%S')}, CPU {cpu:.0f} s", flush=True)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    bench.run_main(main, (FlowError,))
