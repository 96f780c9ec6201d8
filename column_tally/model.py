"""Block runs that give the real-number model its parameters, and the model's sweep in Icarus."""

import concurrent.futures
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, runs

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
CODES = range(16)
CODE_START = 8
GRAY_FROM_START = (9, 11, 10, 14, 15, 13, 12, 4, 5, 7, 6, 2, 3, 1, 0)
IREF = 100e-9
# both block decks ramp VDDA and VDD from 0 V over this time, after which their record is checked
SUPPLY_RAMP_S = 1e-6
# INT above VR at which the block runs hold both mirror outputs; the model's ratios are given at MIDDLE
LEVELS = (0.0, 0.1, 0.2, 0.3, 0.45)
MIDDLE = 0.2
STATE_S = 8e-6
START_S = 60e-6
# Frames: rows on at cycle 0, OUTP ramped as INT in cycles 16 to 31, rows off and OUTN stepped to the
# top of the ramp at cycle 32 and ramped down at the count's slope, at these cell counts
FRAME_CELLS = (0, 4, 8, 12, 16)
FRAME_S = 13.2e-6
INTEGRATE_S = 1.6e-6
COUNT_S = 3.2e-6
CAPACITANCE = 8e-12
# Each state is averaged over its last AVERAGE_S and must agree with the AVERAGE_S before it.
AVERAGE_S = 0.4e-6
SETTLED = 2e-4
PERIOD_S = 100e-9
# The comparator sees INP fall at the count's slope (4 units into 8 pF) in segments of six cycles,
# each starting 0.25 mV lower, so that the pooled decisions resolve the threshold to 0.25 mV.
SEGMENTS = 20
SEGMENT_CYCLES = 6
SEGMENT_FIRST_S = 12e-6
SEGMENT_TOP = 12.5e-3
SEGMENT_SHIFT = 0.25e-3
SLOPE = 4 * IREF / CAPACITANCE
MODEL_SOURCES = ("rtl/tally_ctrl.sv", "rtl/column_model.sv", "rtl/column_tally_model.sv",
                 "benches/model_sweep_tb.sv")
FRAME_LINE = re.compile(r"^frame (\d+): cells (\d+) count (\d+) ovf (\d)$", re.M)


@dataclass(frozen=True)
class State:
    cells: int
    code: int
    level: float


def schedule():
    """States of the mirror run in the order they are simulated, after the frames.

    The 0-cell window comes first, ten microseconds after the last frame's rows switched off, so that
    no state follows the 16 rows switching off together. The cell sweep then adds one row a state, and the codes change one bit a
    state, because each trim finger that switches kicks VBP and VBN, which take microseconds to settle."""
    states = [State(0, CODE_START, level) for level in LEVELS if level != MIDDLE]
    states += [State(cells, CODE_START, MIDDLE) for cells in range(ROWS + 1)]
    states += [State(ROWS, CODE_START, level) for level in LEVELS if level != MIDDLE]
    states += [State(ROWS, code, MIDDLE) for code in GRAY_FROM_START]
    return states


def frame_start(index):
    return START_S + index * FRAME_S


def state_start(index):
    return frame_start(len(FRAME_CELLS)) + index * STATE_S


def frame_top(cells):
    """Nominal INT above VR at the end of integration: 16 cycles of N + 1 units into 8 pF."""
    return 16 * PERIOD_S * (cells + 1) * IREF / CAPACITANCE


def _pwl(points):
    return "pwl(" + " ".join(f"{moment:.9g} {value:.9g}" for moment, value in points) + ")"


def _steps(values, initial, changes=()):
    """PWL points of a signal that follows changes [(time, value)] and then takes values[i] during
    state i, with 0.2 ns edges."""
    points = [(0, initial)]
    previous = initial
    timed = list(changes) + [(state_start(index), value) for index, value in enumerate(values)]
    for moment, value in timed:
        if value != previous:
            points += [(moment, previous), (moment + 0.2e-9, value)]
            previous = value
    return points


def output_levels(states):
    """PWL points of OUTP and OUTN above VR: the frames' ramps, then each state's level."""
    outp, outn = [(0, 0.0)], [(0, 0.0)]
    for index, cells in enumerate(FRAME_CELLS):
        top = frame_top(cells)
        integrate = frame_start(index) + INTEGRATE_S
        count = frame_start(index) + COUNT_S
        outp += [(integrate, 0.0), (count, top), (count + 0.2e-9, 0.0)]
        outn += [(count, 0.0), (count + 0.2e-9, top), (count + 0.2e-9 + top / SLOPE, 0.0)]
    levels = _steps([state.level for state in states], 0.0)[1:]
    return outp + levels, outn + levels


def row_changes(row):
    """Times at which a row switches in the frames: on at cycle 0 if the frame holds more than row cells."""
    changes = []
    for index, cells in enumerate(FRAME_CELLS):
        if cells > row:
            changes += [(frame_start(index), 1), (frame_start(index) + COUNT_S, 0)]
    return changes


def mirror_deck(header, netlist, kit, vdd, vdd_dig):
    """The mirror run: bias blocks, 16 rows, reference bank and mirror_core with ammeters on both
    bitlines and the pedestal, and both outputs held at VR plus a level."""
    states = schedule()
    stop = state_start(len(states))
    lines = ["* model blocks: mirror currents over cells, codes and the INT window",
             f".include {header}",
             f".include {netlist}",
             f".include {kit}",
             f".param iref={IREF:g}",
             "* A shunt of 1 TOhm on every node moves no current by more than 2 pA.",
             ".option method=gear reltol=1e-4 rshunt=1e12",
             "",
             "* supplies",
             f"vdda vdda 0 pwl(0 0 {SUPPLY_RAMP_S:g} {vdd})",
             f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP_S:g} {vdd_dig})",
             "",
             "* bench current source: 10 GOhm output resistance, 2 pF of pin and cable",
             f"vbench bench 0 {vdd}",
             "iref bench iref {iref}",
             "rref iref 0 10g",
             "cref iref 0 2p",
             "",
             "* biases, reference bank and read-out, with ammeters on RBL, the pedestal and RBLR",
             "xbias iref rwlref rwlh vdda 0 rwl_bias",
             "xmirror_bias rwlref vbp vbn vdda 0 mirror_bias",
             "xvr vr vrst vdmp vdda 0 vr_ref",
             "xref rwlh rblr_bank rbl_pedestal vdda 0 ref_bank",
             "vpedestal rbl rbl_pedestal 0",
             "vreference rblr rblr_bank 0",
             "vcells rbl rbl_cells 0",
             "xtrim trim3 trim2 trim1 trim0 vbp tg3 tg2 tg1 tg0 vdda 0 trim_switch",
             "xcore rbl rblr outp outn vbp vbn tg3 tg2 tg1 tg0 vdda 0 mirror_core",
             "cw_rbl rbl 0 20f",
             "cw_rblr rblr 0 8f",
             "cw_outp outp 0 8f",
             "cw_outn outn 0 8f",
             "",
             "* outputs held at VR plus a level each; the follower keeps their current off VR",
             "ewindow window_base 0 vr 0 1",
             "vlevelp window_p window_base " + _pwl(output_levels(states)[0]),
             "vleveln window_n window_base " + _pwl(output_levels(states)[1]),
             "voutp outp window_p 0",
             "voutn window_n outn 0",
             "",
             "* trim code through kit buffers"]
    for bit in range(4):
        values = [vdd_dig * (state.code >> bit & 1) for state in states]
        lines += [f"vs_trim{bit} s_trim{bit} 0 " + _pwl(_steps(values, vdd_dig * (CODE_START >> bit & 1))),
                  f"xpin_trim{bit} trim{bit} s_trim{bit} vdd 0 sg13g2_buf_1"]
    lines += ["",
              "* Hold every write wordline high with WBL at VDD, so each latch holds 1 from the start.",
              f"vs_wwl s_wwl 0 {vdd_dig}",
              f"vs_wbl s_wbl 0 {vdd_dig}",
              "vs_wblb s_wblb 0 0",
              "xpin_wwl wwl s_wwl vdd 0 sg13g2_buf_1",
              "xpin_wbl wbl s_wbl vdd 0 sg13g2_buf_16",
              "xpin_wblb wblb s_wblb vdd 0 sg13g2_buf_16",
              "",
              "* rows, row r on while a frame or a state holds more than r cells"]
    for row in range(ROWS):
        values = [vdd_dig if state.cells > row else 0 for state in states]
        changes = [(moment, vdd_dig * on) for moment, on in row_changes(row)]
        lines += [f"vs_en{row} s_en{row} 0 " + _pwl(_steps(values, 0, changes)),
                  f"xpin_en{row} en{row} s_en{row} vdd 0 sg13g2_buf_1",
                  f"xdriver{row} en{row} rwlh rwl{row} vdd 0 rwl_driver",
                  f"xcell{row} wwl wbl wblb rwl{row} rbl_cells vdd 0 cim_cell"]
    lines += ["",
              f".tran 20n {stop:.9g} 0 100n uic",
              "",
              ".control",
              "set num_threads=1",
              "save i(vcells) i(vpedestal) i(vreference) i(voutp) i(voutn) v(vdda) v(vdd) v(vr) v(vrst)",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "let cells = i(vcells)",
              "let pedestal = i(vpedestal)",
              "let reference = i(vreference)",
              "let outp = i(voutp)",
              "let outn = i(voutn)",
              "let supply_analog = v(vdda)",
              "let supply_logic = v(vdd)",
              "let vr_level = v(vr)",
              "let vrst_level = v(vrst)",
              "wrdata mirror.txt cells pedestal reference outp outn supply_analog supply_logic vr_level vrst_level",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def segment_starts():
    """Rising clock edges at which the discharge segments of the comparator run begin, in seconds."""
    return [SEGMENT_FIRST_S + index * SEGMENT_CYCLES * PERIOD_S for index in range(SEGMENTS)]


def segment_ramp():
    """PWL points of INP - VREF: each segment jumps to its top in the clock's high phase and falls at SLOPE."""
    points = [(0, SEGMENT_TOP)]
    length = SEGMENT_CYCLES * PERIOD_S
    for index, start in enumerate(segment_starts()):
        top = SEGMENT_TOP - index * SEGMENT_SHIFT
        if index:
            points.append((start + 4.5e-9, SEGMENT_TOP - (index - 1) * SEGMENT_SHIFT - SLOPE * (length - 0.5e-9)))
        points += [(start + 5e-9, top)]
    last = segment_starts()[-1] + length + 4.5e-9
    points.append((last, SEGMENT_TOP - (SEGMENTS - 1) * SEGMENT_SHIFT - SLOPE * (length - 0.5e-9)))
    return points


def comparator_deck(header, netlist, kit, vdd, vdd_dig):
    """The comparator alone, with VREF at VRST from vr_ref and INP falling across VREF as INT does in the count."""
    stop = segment_starts()[-1] + (SEGMENT_CYCLES + 1) * PERIOD_S
    lines = ["* model blocks: comparator offset at the count's slope",
             f".include {header}",
             f".include {netlist}",
             f".include {kit}",
             "* A raised itl4 and a shunt capacitor on every node let a failed time point retry at a smaller",
             "* step, as in the whole-column decks: the clock edge stopped the slow corners without them, and",
             "* with 1 aF a decision of the 48 um2 pair stopped the run at fs_0C_1v08.",
             f".option method=gear reltol=1e-4 rshunt=1e12 itl4=200 {runs.SHUNT}",
             "",
             "* supplies",
             f"vdda vdda 0 pwl(0 0 {SUPPLY_RAMP_S:g} {vdd})",
             f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP_S:g} {vdd_dig})",
             "",
             "* clock through the macro's gate, held high until a cycle before the first segment",
             f"vclk clk_source 0 pulse(0 {vdd_dig} 0 0.5n 0.5n 49.5n 100n)",
             "rclk clk_source clk_pin 1k",
             f"vhold hold_source 0 pwl(0 {vdd_dig} {SEGMENT_FIRST_S - 2 * PERIOD_S + 60e-9:.9g} {vdd_dig} "
             f"{SEGMENT_FIRST_S - 2 * PERIOD_S + 60.5e-9:.9g} 0)",
             "rhold hold_source hold 1k",
             "xclock cmpclk clk_pin hold vdd 0 sg13g2_or2_1",
             "cw_clk_pin clk_pin 0 10f",
             "cw_hold hold 0 10f",
             "cw_cmpclk cmpclk 0 6f",
             "",
             "* VREF at VRST, and INP at VRST plus the segments, each through 1 kOhm onto 8 pF",
             "xvr vr vrst vdmp vdda 0 vr_ref",
             "eref ref_base 0 vrst 0 1",
             "rref ref_base vref 1k",
             "cref vref 0 8p",
             "eramp ramp_base 0 vrst 0 1",
             "vramp ramp ramp_base " + _pwl(segment_ramp()),
             "rint ramp inp 1k",
             "cint inp 0 8p",
             "xcmp inp vref cmpclk out vdda 0 comparator",
             "xcompare out_logic out vdd 0 sg13g2_inv_1",
             "",
             f".tran 1n {stop:.9g} 0 2n uic",
             "",
             ".control",
             "set num_threads=1",
             "save v(inp) v(vref) v(out) v(cmpclk) v(vdda) v(vdd)",
             "run",
             "set wr_singlescale",
             "set wr_vecnames",
             "let input = v(inp) - v(vref)",
             "let output = v(out)",
             "let clock = v(cmpclk)",
             "let supply_analog = v(vdda)",
             "let supply_logic = v(vdd)",
             "wrdata comparator.txt input output clock supply_analog supply_logic",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# averaging and extraction

def window_average(time, signal, start, stop):
    """Mean of a signal over [start, stop], by the trapezoid rule on the samples, ends interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, signal), points) / (stop - start))


def state_averages(table, states, names=("cells", "pedestal", "reference", "outp", "outn", "supply_analog",
                                          "vr_level", "vrst_level")):
    """One {name: mean} for each state, which fails if a current that the model takes from the state
    still moves at its end.

    The reference chain is read at 0 cells alone, as in the count, so its slow recovery from a trim
    change at 16 cells is not waited for."""
    columns = measure.need(table, "time", *names)
    time, signals = columns[0], dict(zip(names, columns[1:]))
    found = []
    for index, state in enumerate(states):
        end = state_start(index + 1)
        used = ("cells", "outp") + (("pedestal", "reference", "outn") if state.cells == 0 else ())
        means = {}
        for name, signal in signals.items():
            late = window_average(time, signal, end - AVERAGE_S, end)
            early = window_average(time, signal, end - 2 * AVERAGE_S, end - AVERAGE_S)
            if name in used and abs(late - early) > SETTLED * max(abs(late), IREF):
                raise ValueError(f"{name} is still settling at the end of state {index} ({state}): "
                                 f"{early:.6g} then {late:.6g} A")
            means[name] = late
        found.append(means)
    return found


def mirror_parameters(averages, states, iref=IREF):
    """The model's mirror, bitline and reference parameters from the state averages of the mirror run."""
    if len(averages) != len(states):
        raise ValueError(f"{len(averages)} averaged states for {len(states)} scheduled")
    at = {(state.cells, state.code, state.level): means for state, means in zip(states, averages)}
    needed = {(cells, CODE_START, MIDDLE) for cells in range(ROWS + 1)} | \
        {(ROWS, code, MIDDLE) for code in CODES} | \
        {(cells, CODE_START, level) for cells in (0, ROWS) for level in LEVELS}
    missing = sorted(needed - set(at))
    if missing:
        raise ValueError(f"the mirror run lacks the states {missing}")
    for key, means in at.items():
        for name in ("cells", "pedestal", "reference", "outp", "outn"):
            if not means[name] > 0:
                raise ValueError(f"{name} is {means[name]:.4g} A at {key}, not a positive current")

    zero = at[(0, CODE_START, MIDDLE)]
    pedestal = zero["pedestal"]
    parameters = {"vr_fraction": zero["vr_level"] / zero["supply_analog"],
                  "vrst_offset_v": zero["vrst_level"] - zero["vr_level"],
                  "pedestal_units": pedestal / iref,
                  "reference_units": zero["reference"] / iref,
                  "nmos_ratio": zero["outn"] / zero["reference"]}

    # bitline and column mirror at code 8
    units = [at[(cells, CODE_START, MIDDLE)]["cells"] / iref for cells in range(ROWS + 1)]
    for cells in range(ROWS + 1):
        parameters[f"cell_units_{cells}"] = units[cells]
    for code in CODES:
        means = at[(ROWS, code, MIDDLE)]
        parameters[f"column_ratio_code_{code}"] = means["outp"] / (means["cells"] + pedestal)
    ratio = parameters[f"column_ratio_code_{CODE_START}"]
    for cells in range(ROWS + 1):
        parameters[f"column_level_{cells}"] = \
            at[(cells, CODE_START, MIDDLE)]["outp"] / (ratio * (units[cells] * iref + pedestal))

    # output currents over the window, relative to the middle
    for index, level in enumerate(LEVELS):
        parameters[f"window_v_{index}"] = level
        for cells in (ROWS, 0):
            parameters[f"column_window_{cells}_{index}"] = \
                at[(cells, CODE_START, level)]["outp"] / at[(cells, CODE_START, MIDDLE)]["outp"]
        parameters[f"nmos_window_{index}"] = at[(0, CODE_START, level)]["outn"] / zero["outn"]
    return parameters


def over_window(curve, level, levels=LEVELS):
    """A curve given at the window levels, linear between them and beyond the ends, as the model reads it."""
    k = 1
    while k < len(levels) - 1 and level > levels[k]:
        k += 1
    return curve[k - 1] + (curve[k] - curve[k - 1]) * (level - levels[k - 1]) / (levels[k] - levels[k - 1])


def frame_charges(table, averages, states, parameters, iref=IREF):
    """Charge, in unit-cycles, that each frame's outputs deliver beyond the static tables: the column
    over cycles 16 to 31 while the rows that switched on at cycle 0 settle, and the NMOS mirror from
    cycle 32 to the crossing, after the rows switch off and OUTN steps up to INT.

    The column's share holds the charge that its output node takes along the ramp and keeps when CHG
    opens, and the NMOS share the charge that OUTN takes from INT when DIS closes, as well as both
    biases recovering from the rows switching."""
    time, outp, outn = measure.need(table, "time", "outp", "outn")
    at = {(state.cells, state.code, state.level): means for state, means in zip(states, averages)}
    levels = [parameters[f"window_v_{index}"] for index in range(len(LEVELS))]

    def curve(prefix):
        return [parameters[f"{prefix}_{index}"] for index in range(len(LEVELS))]

    full, zero, nmos = curve("column_window_16"), curve("column_window_0"), curve("nmos_window")
    units = [parameters[f"cell_units_{cells}"] for cells in range(ROWS + 1)]
    nmos_middle = at[(0, CODE_START, MIDDLE)]["outn"]
    charges = {}
    for index, cells in enumerate(FRAME_CELLS):
        top = frame_top(cells)
        share = (units[cells] - units[0]) / (units[ROWS] - units[0])

        # column over the integration, against its ramp
        first, last = frame_start(index) + INTEGRATE_S, frame_start(index) + COUNT_S
        grid = np.linspace(first, last, 801)
        level = top * (grid - first) / (last - first)
        window = np.array([over_window(zero, v, levels) * (1 - share) + over_window(full, v, levels) * share
                           for v in level])
        static = at[(cells, CODE_START, MIDDLE)]["outp"] * window
        delivered = window_average(time, outp, first, last) * (last - first)
        charges[f"column_extra_{cells}"] = (delivered - np.trapezoid(static, grid)) / (iref * PERIOD_S)

        # NMOS mirror over the count, against its ramp down to VR, with the step onto OUTN inside
        first = frame_start(index) + COUNT_S
        last = first + 0.2e-9 + top / SLOPE
        grid = np.linspace(first + 0.2e-9, last, 801)
        level = top - SLOPE * (grid - grid[0])
        static = nmos_middle * np.array([over_window(nmos, v, levels) for v in level])
        delivered = window_average(time, outn, first, last) * (last - first)
        charges[f"nmos_extra_{cells}"] = (delivered - np.trapezoid(static, grid)) / (iref * PERIOD_S)
    return charges


def comparator_offset(table, vdd, vdd_dig):
    """INP minus VREF at which the comparator changes its decision while INP falls at the count's slope,
    and how many decisions contradict that threshold.

    Each decision is the output a little before the next falling edge, and its input is INP - VREF just
    before the falling edge that made it. The decisions of every segment are pooled."""
    time, difference, output, clock = measure.need(table, "time", "input", "output", "clock")
    falling = np.array(_falling_edges(time, clock, vdd_dig / 2))
    inputs, decisions = [], []
    for start in segment_starts():
        edges = falling[(falling > start) & (falling < start + SEGMENT_CYCLES * PERIOD_S)]
        edges = edges[edges + PERIOD_S - 5e-9 <= time[-1]]
        if len(edges) != SEGMENT_CYCLES:
            raise ValueError(f"the segment at {start:g} s holds {len(edges)} decisions, not {SEGMENT_CYCLES}")
        inputs += list(np.interp(edges - 1e-9, time, difference))
        decisions += list(np.interp(edges + PERIOD_S - 5e-9, time, output) > vdd / 2)
    threshold, high = decision_threshold(inputs, decisions, "the comparator's segments")
    contradictions = np.count_nonzero((np.array(inputs) > threshold) != (np.array(decisions) == high))
    return threshold, int(contradictions)


def decision_threshold(inputs, decisions, where, most_contradictions=2):
    """The input level that splits the decisions with the fewest contradicting them, and the decision
    above it. Fails if the decisions do not change between the ends or scatter over a wide band."""
    order = np.argsort(inputs)
    inputs, decisions = np.asarray(inputs, float)[order], np.asarray(decisions, bool)[order]
    high = decisions[-1]
    if decisions[0] == high:
        raise ValueError(f"the decision does not change on {where}")
    candidates = (inputs[1:] + inputs[:-1]) / 2
    contradictions = np.array([np.count_nonzero((inputs > level) != (decisions == high)) for level in candidates])
    fewest = contradictions.min()
    if fewest > most_contradictions:
        raise ValueError(f"on {where}, {fewest} decisions contradict any one threshold")
    return float(candidates[contradictions == fewest].mean()), bool(high)


def _falling_edges(time, signal, level):
    signal = np.asarray(signal, float)
    above = signal > level
    where = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[where]) / (signal[where + 1] - signal[where])
    return list(time[where] + share * (time[where + 1] - time[where]))


# parameter file

def parameter_names():
    """Every name of the parameter file, in the order the model lists them."""
    names = ["vr_fraction", "vrst_offset_v", "comparator_offset_v", "pedestal_units", "reference_units", "nmos_ratio"]
    names += [f"cell_units_{cells}" for cells in range(ROWS + 1)]
    names += [f"column_ratio_code_{code}" for code in CODES]
    names += [f"column_level_{cells}" for cells in range(ROWS + 1)]
    for prefix in ("window_v", "column_window_16", "column_window_0", "nmos_window"):
        names += [f"{prefix}_{index}" for index in range(len(LEVELS))]
    for prefix in ("column_extra", "nmos_extra"):
        names += [f"{prefix}_{cells}" for cells in FRAME_CELLS]
    return names


def write_parameters(path, parameters):
    """Write the parameter file, which must hold every name of the model and no other."""
    names = parameter_names()
    if set(parameters) != set(names):
        raise ValueError(f"the parameters lack {sorted(set(names) - set(parameters))} "
                         f"and hold {sorted(set(parameters) - set(names))} besides")
    lines = [f"{name} {parameters[name]:.9g}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """{name: value} of a parameter file, which fails on a line that is not one name and one number."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"{path} line {number} is not a name and a number: {line!r}") from None
        if not math.isfinite(value) or fields[0] in parameters:
            raise ValueError(f"{path} line {number} repeats a name or holds no finite number: {line!r}")
        parameters[fields[0]] = value
    return parameters


# block runs

def simulate(folder, name, text):
    """One ngspice run of a deck in the folder; returns its CPU time.

    A deck with the whole-column decks' node shunt that stops on "timestep too small" is run once more
    with their second shunt, as a whole-column run is (runs.simulate), its first log kept as
    NAME_stopped.log. Any other error, or a second stop, is raised."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        return runs.ngspice(deck, folder / f"{name}.log", f"block run {name}")
    except ValueError as error:
        if not runs.STOPPED.search(str(error)) or text.count(runs.SHUNT) != 1:
            raise
        (folder / f"{name}.log").replace(folder / f"{name}_stopped.log")
        print(f"block run {name} stopped short ({name}_stopped.log); running it again with {runs.RETRY_SHUNT}",
              flush=True)
        deck.write_text(text.replace(runs.SHUNT, runs.RETRY_SHUNT))
        return runs.ngspice(deck, folder / f"{name}.log", f"block run {name} with {runs.RETRY_SHUNT}")


def block_runs(environment):
    """Run the mirror and comparator decks side by side and write column_params.txt into the run folder.

    Returns the parameters and the CPU seconds of both runs."""
    folder = environment.folder / "model_blocks"
    folder.mkdir(parents=True, exist_ok=True)
    cells = (environment.header, environment.netlist, environment.kit, environment.vdd, environment.vdd_dig)
    decks = {"mirror": mirror_deck(*cells), "comparator": comparator_deck(*cells)}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(simulate, folder, name, text) for name, text in decks.items()}
        cpu = sum(future.result() for future in futures.values())

    states = schedule()
    table = measure.read_table(folder / "mirror.txt")
    runs.check_supplies(table, environment.vdd, environment.vdd_dig, SUPPLY_RAMP_S)
    averages = state_averages(table, states)
    parameters = mirror_parameters(averages, states)
    parameters.update(frame_charges(table, averages, states, parameters))
    print("frames, extra charge in unit-cycles: " + ", ".join(
        f"{cells} cells column {parameters[f'column_extra_{cells}']:+.3f} NMOS {parameters[f'nmos_extra_{cells}']:+.3f}"
        for cells in FRAME_CELLS), flush=True)
    comparator = measure.read_table(folder / "comparator.txt")
    runs.check_supplies(comparator, environment.vdd, environment.vdd_dig, SUPPLY_RAMP_S)
    offset, contradictions = comparator_offset(comparator, environment.vdd, environment.vdd_dig)
    parameters["comparator_offset_v"] = offset
    print(f"comparator: offset {offset * 1e3:.3f} mV at the count's slope, {contradictions} decisions "
          "off that threshold", flush=True)

    path = environment.folder / "column_params.txt"
    write_parameters(path, parameters)
    print(f"wrote {path}", flush=True)
    return parameters, cpu


# model in Icarus

def build(folder, overrides=None):
    """The model sweep testbench, compiled into the folder, with GAIN_ERROR, OFFSET or UNIT_SCALE
    set from overrides {name: value} where given."""
    overrides = overrides or {}
    name = "model_sweep" + "".join(f"_{key.lower()}{value:g}" for key, value in sorted(overrides.items()))
    image = Path(folder) / f"{name}.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    settings = [f"-Pmodel_sweep_tb.{key}={value!r}" for key, value in sorted(overrides.items())]
    done = subprocess.run(["iverilog", "-g2012", *settings, "-o", str(image), *sources], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise ValueError(f"iverilog failed on the model: {(done.stdout + done.stderr).strip()}")
    return image


def frame_counts(output, cells):
    """{cells: count} from the testbench's output for the frames asked, in order, none overflowed."""
    found = [(int(index), int(number), int(count), int(ovf)) for index, number, count, ovf in FRAME_LINE.findall(output)]
    if "model sweep done" not in output or len(found) != len(cells):
        raise ValueError(f"the model sweep gave {len(found)} of {len(cells)} frames")
    counts = {}
    for (index, number, count, ovf), wanted in zip(found, cells):
        if number != wanted:
            raise ValueError(f"model frame {index} ran {number} cells, not {wanted}")
        if ovf:
            raise ValueError(f"model frame {index} at {number} cells overflowed")
        if number in counts and counts[number] != count:
            raise ValueError(f"the model gave {counts[number]} and {count} counts at {number} cells")
        counts[number] = count
    return counts


def sweep(image, parameters, code, cells, vdd):
    """Counts of the model at one code, one frame for each entry of cells."""
    arguments = ["vvp", "-n", str(image), f"+column_params={parameters}", f"+code={code}",
                 "+cells=" + ",".join(str(number) for number in cells), f"+vdda={vdd}", f"+iref={IREF}"]
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^(fatal|error)", output):
        raise ValueError(f"the model sweep failed: {output.strip()[-400:]}")
    return frame_counts(output, list(cells))


def model_error(model_counts, transistor_counts, cells=range(ROWS + 1)):
    """Largest |model - transistors| in counts over the cell counts, and where it lies."""
    missing = [number for number in cells if number not in model_counts or number not in transistor_counts]
    if missing:
        raise ValueError(f"the model or the transistors lack the counts at {missing} cells")
    worst = max(cells, key=lambda number: (abs(model_counts[number] - transistor_counts[number]), -number))
    return abs(model_counts[worst] - transistor_counts[worst]), worst
