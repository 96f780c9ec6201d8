"""Crossings of the ranges: each block's shortest bench once at the corners that the lock leaves out."""

import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from column_tally import tables  # noqa: E402

CONFIG = "tools/crossings/crossings.toml"
TABLE = ROOT / "doc" / "crossings.rst"

# the blocks at slow and cold, fast and hot at the low supply, and passives against transistors
BLOCK_CROSSINGS = ["ff_70C_1v08", "ss_0C_1v08_bcs", "ff_70C_1v32_wcs"]
# the whole column inside the supply range at slow and cold, and fast and hot at the low supply
COLUMN_CROSSINGS = ["ss_0C_1v20", "ss_0C_1v32", "ff_70C_1v08"]

# block, bench, options, figures shown, checks that the crossing must pass as (figure, min, max), corners
BENCHES = [
    ("rwl_bias", "rwlh_offset", ["--samples", "0"], ["rwlh_offset_mv"], [("rwlh_offset_abs_mv", None, 6)],
     BLOCK_CROSSINGS),
    ("mirror_core, mirror_bias, ref_bank", "ratio", ["--samples", "0", "--at", "iref=95n"],
     ["ratio", "ratio_code0", "ratio_code15"], [("ratio", 0.92, 1.07)], BLOCK_CROSSINGS),
    ("mirror_core, mirror_bias, ref_bank", "ratio", ["--samples", "0", "--at", "iref=105n"],
     ["ratio", "ratio_code0", "ratio_code15"], [("ratio", 0.92, 1.07)], BLOCK_CROSSINGS),
    ("mirror_core, integrator", "compliance", [], ["headroom_mv"], [("headroom_mv", 0, None)], BLOCK_CROSSINGS),
    ("mirror_core, integrator", "settle", [], ["settle_ns"], [("settle_ns", None, 200)], BLOCK_CROSSINGS),
    ("every loop", "stability", [], ["phase_margin_deg"], [("phase_margin_deg", 45, None)], BLOCK_CROSSINGS),
    ("vr_ref, vr_buffer", "vr_corners", [], ["vr_ratio", "vrst_offset_mv", "vdmp_offset_mv"],
     [("vr_ratio", 0.31, 0.33)], BLOCK_CROSSINGS),
    ("vr_ref, integrator", "ref_powerup", [], ["settle_us", "int_vref_mv"], [("settle_us", None, 25)],
     BLOCK_CROSSINGS),
    ("comparator", "comparator_offset", [], ["offset_mv", "delay_ns", "kick_diff_mv"], [("offset_mv", -2, 2)],
     BLOCK_CROSSINGS),
    ("cim_cell, rwl_driver", "array_write_read", [], ["read_one_na", "read_zero_na", "write_ok"],
     [("write_ok", 1, 1)], BLOCK_CROSSINGS),
    ("whole column", "powerup", [], ["valid", "count", "mac_errors"],
     [("valid", 1, 1), ("ovf", 0, 0), ("mac_errors", 0, 0)], COLUMN_CROSSINGS),
]

SUMMARY = re.compile(r"^(\w+) (\S+?)((?: [^:\s]+)*): (.*)$")
PAIR = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?\d+)?)(?:\.\.(-?[0-9.]+(?:e[-+]?\d+)?))?")
SETTING = re.compile(r"(\w+)=(\S+)")
STOPPED = re.compile(r"(?i)timestep too small; time = (\S+?),")


def corners(path=ROOT / CONFIG):
    """{name: corner table} of the crossings configuration's own corners."""
    with open(path, "rb") as stream:
        return {corner["name"]: corner for corner in tomllib.load(stream).get("corner", [])}


def describe(corner):
    """Process, passives and temperature of a corner, without its supply."""
    return f"{corner['process']} MOS, {corner.get('res', 'typ')} passives, {corner['temp']} C"


def figures_of(bench, output):
    """[(settings, figures, text)] of every summary line that signoff sim prints for a bench, one a run.

    settings holds what the line's run set (vdd=1.08 for a row with at = {vdd = [...]}), figures is
    empty where the line holds none, as for a run that failed, and text is the rest of the line."""
    found = []
    for line in output.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match[1] == bench:
            settings = dict(SETTING.findall(match[3]))
            found.append((settings, {name: float(value) for name, value, _ in PAIR.findall(match[4])}, match[4]))
    if not found:
        raise ValueError(f"signoff sim printed no figures for {bench}")
    return found


def reason(text, error):
    """Where a failed run stopped, from its summary line, else the error of signoff sim."""
    stop = STOPPED.search(text)
    return f"stopped at {float(stop[1]) * 1e6:.4g} us, timestep too small" if stop else error or "no figures"


def supply(settings, corner):
    """VDDA of one run: the run's own vdd where it set one, else the corner's."""
    return float(settings.get("vdd", corner["vdd"]))


def run(bench, corner, options, number):
    # Give every run its own folder, because signoff sim empties its folder first.
    out = ROOT / "build" / "crossings" / f"{number:02d}_{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out), *options]
    began, clock = time.strftime("%H:%M:%S"), time.monotonic()
    print(f"{began} start {bench} at {corner} {' '.join(options)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"{time.strftime('%H:%M:%S')} end {bench} at {corner}, {time.monotonic() - clock:.0f} s", flush=True)
    try:
        lines = figures_of(bench, done.stdout)
    except ValueError as error:
        return [], f"signoff sim exited {done.returncode}: {error}"
    return lines, "" if done.returncode == 0 else f"signoff sim exited {done.returncode}"


def verdict(values, checks):
    """held, or the first check that a run's figures miss or lack."""
    for name, low, high in checks:
        if name not in values:
            return f"no {name}"
        value = values[name]
        if (low is not None and value < low) or (high is not None and value > high):
            return f"missed: {name} {value:.4g}"
    return "held"


def rows(block, bench, options, shown, checks, corner, result):
    """One table row for each summary line of a bench on one corner, in order of supply.

    A line that repeats another's supply and figures, as a row's own supply setting does at a corner
    already at that supply, gives no second row."""
    lines, error = result
    condition = describe(corner) + "".join(f", {option}" for option in options if "=" in option)
    if not lines:
        return [[block, bench, condition, f"{corner['vdd']:.2f} V", error, "failed"]]
    table = []
    for settings, values, message in sorted(lines, key=lambda line: supply(line[0], corner)):
        volts = supply(settings, corner)
        if not values:
            table.append([block, bench, condition, f"{volts:.2f} V", reason(message, error), "failed"])
            continue
        text = ", ".join(f"{name} {values[name]:.4g}" for name in shown if name in values)
        row = [block, bench, condition, f"{volts:.2f} V", text, verdict(values, checks)]
        if row not in table:
            table.append(row)
    return table


def table(lines):
    return tables.simple_table(["Block", "Bench", "Crossing", "Supply", "Figures", "State"], lines)


def main():
    known = corners()
    jobs = [(entry, name) for entry in BENCHES for name in entry[5]]
    missing = sorted({name for _, name in jobs} - set(known))
    if missing:
        print(f"error: {CONFIG} has no corner {', '.join(missing)}")
        return 1
    parallel = max(1, min(2, int(os.environ.get("COLUMN_TALLY_JOBS", "2"))))
    started = time.strftime("%H:%M:%S")
    print(f"{started} start: {len(jobs)} runs, {parallel} at once", flush=True)
    with ThreadPoolExecutor(parallel) as pool:
        results = list(pool.map(lambda job: run(job[1][0][1], job[1][1], job[1][0][2], job[0]), enumerate(jobs)))
    found = [line for (entry, name), result in zip(jobs, results) for line in rows(*entry[:5], known[name], result)]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime
    text = ["Crossings",
            "=========",
            "",
            "Generated by ``tools/crossings/run.py`` (``make crossings``), which runs each block's shortest bench",
            f"once with ``signoff sim {CONFIG}`` at the crossings of the specification's ranges that",
            "the locked corners leave out, and the whole column's power-up and first frame of 16 cells",
            "inside the supply range. Every figure is from the drawn core, mirror_core, as extracted",
            "(``make extracted``), with the other blocks as schematics and without mismatch. In the",
            "whole-column rows the logic runs in Icarus, and a row holds when the frame strobes VALID",
            "without OVF and its count decodes to 16 cells. Each line gives one supply, at which VDDA and",
            "VDD were both set. A bench that could not run is marked failed.",
            "",
            f"The runs took {cpu:.0f} s of CPU, {parallel} at a time.",
            "",
            *table(found), ""]
    TABLE.write_text("\n".join(text))
    missed = [line for line in found if line[-1] != "held"]
    print(f"wrote {TABLE.relative_to(ROOT)}: {len(found) - len(missed)} held, {len(missed)} missed or failed")
    print(f"{time.strftime('%H:%M:%S')} end, {cpu:.0f} s of CPU in the signoff sim runs")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
