"""Phase margins of the three mirror loops from their closed-loop port responses, and of the buffer loops."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import stability_post  # noqa: E402
from column_tally import bench, measure  # noqa: E402

LOOP_DECKS = [ROOT / "benches" / "vrst_loop.sp"]
PARALLEL = 2
MAX_PHASE_STEP = 60
SUPPLIES = {"VDDA", "VSS"}
TERMINALS = ("drain", "gate", "source", "bulk")
MOS_MODEL = re.compile(r"(?i)^sg13_(lv|hv)_[np]mos$")

# case name, units on RBL, units on RBLR, port that takes the test current, responses written
MIRROR_CASES = [("col_1", 1, 4, "RBL", ("outp",)), ("col_17", 17, 4, "RBL", ("outp",)),
                ("rblr_1", 1, 1, "RBLR", ("rblr", "outn")), ("rblr_4", 1, 4, "RBLR", ("rblr", "outn"))]
CORE_PORTS = ["RBL", "RBLR", "OUTP", "OUTN", "VBP", "VBN", "TG3", "TG2", "TG1", "TG0", "VDDA", "VSS"]
SWEEP = "ac dec 100 10k 1g"

# loop name, wordlines on
RWLH_LOOPS = [("rwlh_0", 0), ("rwlh_16", 16)]
ROWS = 16
BITLINE_VOLTS = 0.65
BIAS_PORTS = ["IREF", "RWLREF", "RWLH", "VDDA", "VSS"]
SENSE = {"rwlh": ("XMB", "sg13_lv_pmos", {"drain": "NB", "gate": "RWLH", "source": "TAIL", "bulk": "TAIL"})}

KIT_LINE = re.compile(r"(?i)^\.(lib|include)\s+\S*(/libs\.tech/|sg13g2_stdcell\.spice|\.\./cells/)")
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|^warning from checkvalid|can't evaluate|undefined parameter")


class BenchError(Exception):
    pass


def environment(name, default=None):
    value = os.environ.get(name, default)
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff or with its variables set by hand")
    return value


# opening a gate inside a cell

def joined_lines(text):
    """Lines with continuations joined and end-of-line comments taken off."""
    lines = text.replace("\r", "").replace("\n+", " ").split("\n")
    return [re.sub(r"\s\$(\s.*)?$|;.*$", "", line).rstrip() for line in lines]


def definition(lines, cell, ports):
    """First and last line of the one definition of cell, which must have exactly the given ports."""
    starts = [n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}(\s|$)", line.strip())]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} definitions of {cell}, not exactly one")
    start = starts[0]
    end = next((n for n in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[n].strip())), None)
    if end is None:
        raise BenchError(f"{cell} has no .ends in the netlist")
    found = lines[start].split()[2:]
    if [port.upper() for port in found] != [port.upper() for port in ports]:
        raise BenchError(f"{cell} has the ports {' '.join(found)}, not {' '.join(ports)}")
    return start, end


def open_gates(netlist_text, cell, ports, devices):
    """cell from the netlist as {cell}_open, with the gate of each listed device on a port of its own.

    devices maps a key to the device's name, its model and the nets that its terminals must be on. Returns the
    subcircuit's text, its ports, and for each key the device line's words, the new gate port and the nets of
    its drain, gate, source and bulk. The device's other terminals, where inside the cell, become ports too."""
    lines = joined_lines(netlist_text)
    start, end = definition(lines, cell, ports)
    ports = lines[start].split()[2:]
    body = lines[start + 1:end]
    split = [line.split() for line in body]
    opened, extra = {}, []
    for key, (device, model, expected) in devices.items():
        found = [n for n, words in enumerate(split) if words and words[0].lower() == device.lower()]
        if len(found) != 1:
            raise BenchError(f"{cell} holds {len(found)} devices named {device}, not exactly one")
        row = found[0]
        words = split[row]
        if len(words) < 6 or words[5].lower() != model.lower():
            raise BenchError(f"{device} in {cell} is not a {model} with drain, gate, source and bulk: {body[row]}")
        nets = dict(zip(TERMINALS, words[1:5]))
        for terminal, net in expected.items():
            if nets[terminal].upper() != net.upper():
                raise BenchError(f"{device} in {cell} has its {terminal} on {nets[terminal]}, not on {net}")
        gate = nets["gate"]

        # refuse a net that another gate also senses, or that leads nowhere
        sensing = [other[0] for n, other in enumerate(split) if n != row and len(other) >= 6 and other[0][0] not in "*."
                   and MOS_MODEL.match(other[5]) and other[2].upper() == gate.upper()]
        if sensing:
            raise BenchError(f"{gate} in {cell} also drives the gate of {' '.join(sensing)}, so opening {device} "
                             "leaves a loop closed")
        users = [n for n, other in enumerate(split) if n != row and other and other[0][0] not in "*." and
                 gate.upper() in (word.upper() for word in other[1:])]
        if not users and gate.upper() not in (port.upper() for port in ports):
            raise BenchError(f"nothing but {device} is on its gate net {gate}, so no loop passes through it")

        # move the gate onto a new port
        port = f"{device.upper()}_GATE"
        taken = {word.upper() for other in split for word in other[1:]} | {p.upper() for p in ports + extra}
        if port in taken:
            raise BenchError(f"{cell} already holds a net named {port}")
        split[row] = [words[0], nets["drain"], port, *words[3:]]
        body[row] = " ".join(split[row])
        opened[key] = {"words": words, "port": port, "nets": nets}
        extra.append(port)
        for net in nets.values():
            if net.upper() not in SUPPLIES and net.upper() not in (p.upper() for p in ports + extra):
                extra.append(net)
    text = "\n".join([f".subckt {cell}_open {' '.join(ports + extra)}", *body, f".ends {cell}_open", ""])
    return text, ports + extra, opened


def cell_nets(ports, opened, fixed, name, key):
    """Deck nets of every port of an opened cell in one loop, where key names the device opened in this loop."""
    nets = {port.upper(): net for port, net in fixed.items()}
    for info in opened.values():
        for net in info["nets"].values():
            nets.setdefault(net.upper(), f"{net.lower()}_{name}")
    for other, info in opened.items():
        nets[info["port"]] = f"gate_{name}" if other == key else nets[info["nets"]["gate"].upper()]
    missing = [port for port in ports if port.upper() not in nets]
    if missing:
        raise BenchError(f"the loop {name} connects no net to {' '.join(missing)}")
    return nets


def loop_break(name, info, nets):
    """The opened gate held at its input's DC level, the test signal on top, and a copy of the device as load."""
    words, terminals = info["words"], info["nets"]
    node = nets[terminals["gate"].upper()]
    lines = ["* The gate follows the input at DC through a low-pass of 1e6 s, with the test signal on top.",
             f"ebuffer_{name} follow_{name} 0 {node} 0 1", f"rhold_{name} follow_{name} hold_{name} 1meg",
             f"chold_{name} hold_{name} 0 1", f"egate_{name} gate_{name} inject_{name} hold_{name} 0 1",
             f"vinject_{name} inject_{name} 0 dc 0 ac 1",
             "* Copy the opened gate onto the input, its other terminals following the device's, so the input keeps"
             " its load."]
    copies, pins = {}, []
    for terminal in ("drain", "source", "bulk"):
        net = nets[terminals[terminal].upper()]
        if terminals[terminal].upper() in SUPPLIES:
            pins.append(net)
            continue
        if net not in copies:
            copies[net] = f"{terminal}_copy_{name}"
            lines.append(f"e{terminal}_{name} {copies[net]} 0 {net} 0 1")
        pins.append(copies[net])
    lines.append(" ".join([f"xload_{name}", pins[0], node, *pins[1:], *words[5:]]))
    return lines, node


# the mirror response deck

def read_port_rows(tag, bitline, count, rwlh):
    """Read ports of cim_cell on a bitline, each behind its own rwl_driver and holding 1."""
    rows = []
    for row in range(count):
        name = f"{tag}_{row}"
        rows.append(f"xdriver_{name} en {rwlh} rwl_{name} vdd 0 rwl_driver")
        rows.append(f"xcell_{name} wwl wbl wblb rwl_{name} {bitline} vdd 0 cim_cell")
    return rows


def mirror_deck(netlist_text):
    """Closed-loop responses of the three mirrors to a test current at RBL or RBLR, through the ports alone."""
    lines = joined_lines(netlist_text)
    definition(lines, "mirror_core", CORE_PORTS)
    lines = ["* mirror responses", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", ".option method=gear", "",
             "* supplies",
             "vdda vdda 0 {vdd}", "vdd vdd 0 {vdd_dig}", "vbench bench 0 {vdd}",
             "", "* rows on, latches held at 1 by the write port",
             "ven en 0 {vdd_dig}", "vwwl wwl 0 {vdd_dig}", "vwbl wbl 0 {vdd_dig}", "vwblb wblb 0 0"]
    written = []
    for name, units_rbl, units_rblr, port, responses in MIRROR_CASES:
        nets = {"RBL": f"rbl_{name}", "RBLR": f"rblr_{name}", "OUTP": f"outp_{name}", "OUTN": f"outn_{name}",
                "VBP": f"vbp_{name}", "VBN": f"vbn_{name}", "TG3": f"vbp_{name}", "TG2": "vdda", "TG1": "vdda",
                "TG0": "vdda", "VDDA": "vdda", "VSS": "0"}
        rwlh = f"rwlh_{name}"
        lines += ["", f"* case {name}: {units_rbl} units on RBL, {units_rblr} on RBLR, test current into {port}",
                  "* Give every case its own bias chain, because the AC run drives every test source at once and a",
                  "* shared VBP, VBN or RWLH would couple the loops.",
                  f"iref_{name} bench iref_{name} 100n", f"rref_{name} iref_{name} 0 10g",
                  f"cref_{name} iref_{name} 0 2p", f"xbias_{name} iref_{name} rwlref_{name} {rwlh} vdda 0 rwl_bias",
                  f"xmirror_bias_{name} rwlref_{name} {nets['VBP']} {nets['VBN']} vdda 0 mirror_bias",
                  "* code 8, TG3 on VBP and the other trim gates off at VDDA, outputs held at VR + 0.19 V",
                  f"xcore_{name} {' '.join(nets[port_name] for port_name in CORE_PORTS)} mirror_core",
                  f"voutp_{name} {nets['OUTP']} 0 {{0.32*vdd+0.19}}", f"voutn_{name} {nets['OUTN']} 0 {{0.32*vdd+0.19}}",
                  f"itest_{name} 0 {nets[port]} dc 0 ac 1"]
        if units_rblr == 4:
            lines.append(f"xref_{name} {rwlh} {nets['RBLR']} {nets['RBL']} vdda 0 ref_bank")
            lines += read_port_rows(f"{name}_col", nets["RBL"], units_rbl - 1, rwlh)
        else:
            lines += read_port_rows(f"{name}_col", nets["RBL"], units_rbl, rwlh)
            lines += read_port_rows(f"{name}_ref", nets["RBLR"], units_rblr, rwlh)
        written += [(f"{response}_{name}", f"i(v{response}_{name})" if response.startswith("out")
                     else f"v({nets[response.upper()]})") for response in responses]
    lines += ["", ".control", "set num_threads=1", SWEEP]
    lines += [f"let {vector} = {expression}" for vector, expression in written]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata responses.txt " + " ".join(vector for vector, _ in written), ".endc", ".end", ""]
    return "\n".join(lines)


# the RWLH buffer loop deck

def closing(loops):
    """The AC run and the loops file of a deck whose loops were opened by loop_break."""
    lines = ["", ".control", "set num_threads=1", "ac dec 40 10 1g"]
    lines += [f"let loop_{name} = -v({node}) / v(gate_{name})" for name, node in loops]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata loops.txt " + " ".join(f"loop_{name}" for name, _ in loops), ".endc", ".end", ""]
    return lines


def rwlh_deck(ports, opened, bias_file):
    """The RWLH buffer opened at its input in a rwl_bias of its own, loaded by the reference bank and every row."""
    lines = ["* RWLH buffer loops", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", f".include {bias_file}", ".option method=gear", "",
             "* supplies and unit current source",
             "vdda vdda 0 {vdd}", "vdd vdd 0 {vdd_dig}", "vbench bench 0 {vdd}",
             "", "* latches held at 1 by the write port, bitlines held",
             "vwwl wwl 0 {vdd_dig}", "vwbl wbl 0 {vdd_dig}", "vwblb wblb 0 0", f"vbitline bitline 0 {BITLINE_VOLTS}"]
    loops = []
    for name, rows_on in RWLH_LOOPS:
        fixed = {"IREF": f"iref_{name}", "RWLREF": f"rwlref_{name}", "RWLH": f"rwlh_{name}", "VDDA": "vdda",
                 "VSS": "0"}
        nets = cell_nets(ports, opened, fixed, name, "rwlh")
        opening, node = loop_break(name, opened["rwlh"], nets)
        enable = "{vdd_dig}" if rows_on else "0"
        lines += ["", f"* loop {name}: {rows_on} wordlines on, {opened['rwlh']['words'][0]} opened",
                  f"iref_{name} bench iref_{name} 100n", f"rref_{name} iref_{name} 0 10g",
                  f"cref_{name} iref_{name} 0 2p",
                  f"xbias_{name} {' '.join(nets[port.upper()] for port in ports)} rwl_bias_open", *opening,
                  f"xref_{name} {node} bitline bitline vdda 0 ref_bank", f"ven_{name} en_{name} 0 {enable}"]
        for row in range(ROWS):
            tag = f"{name}_{row}"
            lines += [f"xbuffer_{tag} enable_{tag} en_{name} vdd 0 sg13g2_buf_1",
                      f"xdriver_{tag} enable_{tag} {node} rwl_{tag} vdd 0 rwl_driver",
                      f"xcell_{tag} wwl wbl wblb rwl_{tag} bitline vdd 0 cim_cell"]
        loops.append((name, node))
    return "\n".join(lines + closing(loops))


# loop decks of other blocks

def loop_deck(path, vdd, vdd_dig):
    """A loop deck of another block with the run's models and cells in place of its own lines."""
    if not path.exists():
        raise BenchError(f"{path.relative_to(ROOT)} does not exist, so its loops cannot be measured")
    lines = path.read_text().replace("\r", "").replace("\n+", " ").split("\n")
    body = []
    for line in lines[1:]:
        word = line.strip()
        if KIT_LINE.match(word):
            continue
        if re.match(r"(?i)\.temp\b", word):
            raise BenchError(f"{path.name} sets its own temperature: {word}")
        if re.match(r"(?i)\.end$", word):
            continue
        include = re.match(r"""(?i)^\.include\s+['"]?([^'"\s]+)""", word)
        if include and not Path(include[1]).is_absolute():
            word = f".include {(path.parent / include[1]).resolve()}"
        body.append(word)
    if not any("wrdata loops.txt" in line for line in body):
        raise BenchError(f"{path.name} writes no loops.txt")
    # The last .param wins, so the run's supplies go after the deck's own defaults.
    spare = " ".join(f"stability_spare{n}=0" for n in range(100))
    return "\n".join([f"{lines[0]}", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", *body,
                      f".param vdd={vdd} vdd_dig={vdd_dig}", f".param {spare}", ".end", ""])


def check_smooth(deck, table):
    """Fail on a loop whose phase jumps between neighbouring points, as an ill-conditioned AC solution does.

    The check ends where |T| first falls below 0.1, because a real zero far above the crossing may turn the
    phase quickly."""
    for name, gain in table.items():
        if not name.startswith("loop_"):
            continue
        if np.any(np.abs(gain) == 0):
            raise BenchError(f"{deck}: {name} is exactly 0 somewhere, so its AC solution is not to be trusted")
        small = np.nonzero(np.abs(gain) < 0.1)[0]
        end = small[0] + 1 if len(small) else len(gain)
        steps = np.abs(np.diff(np.degrees(np.unwrap(np.angle(gain[:end])))))
        if not len(steps):
            continue
        if steps.max() > MAX_PHASE_STEP:
            where = table["frequency"][int(np.argmax(steps))]
            raise BenchError(f"{deck}: the phase of {name} jumps by {steps.max():.0f} degrees near {where:.3g} Hz")


def clock(moment):
    return time.strftime("%H:%M:%S", time.localtime(moment))


def simulate(folder, name, text, table):
    """Run one deck in a folder of its own and return the path of the table that it writes."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / table).unlink(missing_ok=True)
    (place / f"{name}.sp").write_text(text)
    started = time.time()
    print(f"ngspice {name}: start {clock(started)}", flush=True)
    with open(place / f"{name}.log", "w") as stream:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives the CPU time of this child alone, while the other deck runs beside it
        _, status, usage = os.wait4(child.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"ngspice {name}: end {clock(time.time())}, {time.time() - started:.1f} s, {cpu:.1f} s of CPU", flush=True)
    log = (place / f"{name}.log").read_text()
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if code or errors:
        raise BenchError(f"ngspice failed on {name} (exit {code}): {'; '.join(errors[:2])}")
    if not (place / table).exists():
        raise BenchError(f"{name} wrote no {table}")
    target = folder / f"{Path(table).stem}_{name}.txt"
    (place / table).replace(target)
    return target, cpu


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    environment("SIGNOFF_HEADER")
    vdd = environment("SIGNOFF_VDD")
    vdd_dig = environment("SIGNOFF_VDD_DIG", vdd)

    # open the RWLH buffer's input as supplied, and keep mirror_core closed
    text = netlist.read_text()
    bias, bias_ports, sense = open_gates(text, "rwl_bias", BIAS_PORTS, SENSE)
    bias_file = folder / "rwl_bias_open.spice"
    bias_file.write_text(bias)
    print("opened in rwl_bias: " + ", ".join(f"{info['words'][0]} (gate {info['nets']['gate']})"
                                              for info in sense.values()))

    # run the decks two at a time
    decks = [("mirror_responses", mirror_deck(text), "responses.txt"),
             ("rwlh_loops", rwlh_deck(bias_ports, sense, bias_file), "loops.txt")]
    decks += [(path.stem, loop_deck(path, vdd, vdd_dig), "loops.txt") for path in LOOP_DECKS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = list(pool.map(lambda deck: simulate(folder, *deck), decks))
    print(f"ngspice in all: {sum(cpu for _, cpu in runs):.1f} s of CPU")

    # mirror margins from their closed-loop pairs
    found = {}
    for loop, result in stability_post.mirror_margins(measure.read_table(runs[0][0])).items():
        print(stability_post.describe(loop, result))
        found[loop] = result["margin"]

    # buffer margins from their loop gains
    for (name, _, _), (path, _) in zip(decks[1:], runs[1:]):
        table = measure.read_table(path)
        check_smooth(name, table)
        for loop, (margin, crossing) in stability_post.margins(table).items():
            if loop in found:
                raise BenchError(f"two decks write the loop {loop}")
            found[loop] = margin
            print(f"{name}: loop {loop} {margin:.1f} degrees at {crossing / 1e6:.3g} MHz")

    for loop, margin in found.items():
        print(f"pm_{loop} = {margin:.4g}")
    loop, margin = stability_post.least(found)
    print(f"least margin: loop {loop}")
    print(f"phase_margin_deg = {margin:.4g}")


if __name__ == "__main__":
    bench.run_main(main, (BenchError, ValueError))
