from pathlib import Path

import numpy as np
import pytest

import conversion_post
import stability_post
from column_tally import frames, measure, stimulus

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
VREF = 0.384
RESET_ABOVE_VREF = 0.3e-3
# four unit currents of 100 nA on 8 pF, in volts a period
SLOPE = 5e-3
PERIOD = stimulus.PERIOD_NS * 1e-9


def plan():
    return stimulus.load(ROOT / "tests" / "cases" / "conversion_frames.toml")


def pins(chosen, counts, valid_frames=None, current=-5e-6, residues=None):
    """A table of pin waveforms up to the run's stop, in which each frame shows counts[index] during its
    cycle 127 and a DIS pulse of counts[index] + 5 cycles from its cycle 32, and INT falls through VREF at
    residues[index] (counts[index] + 0.5 unless given) periods after the pedestal's last decision, as the
    comparator sees it."""
    stop = chosen.stop_ns * 1e-9
    time = np.append(np.arange(0, stop, 10e-9), stop)
    table = {"time": time, "valid": np.zeros_like(time), "ovf": np.zeros_like(time), "i_vdda": np.full_like(time, current),
             "dis": np.zeros_like(time), "reference": np.full_like(time, VREF), "int": np.full_like(time, VREF + RESET_ABOVE_VREF)}
    for bit in range(frames.BITS):
        table[f"count{bit}"] = np.zeros_like(time)
    valid_frames = range(len(chosen.frames)) if valid_frames is None else valid_frames
    for index, count in enumerate(counts):
        begin = stimulus.edge_ns(chosen.frame_edge(index) + 127) * 1e-9
        held = time >= begin
        for bit in range(frames.BITS):
            table[f"count{bit}"][held] = VDD * (count >> bit & 1)
        if index in valid_frames:
            table["valid"][held & (time < begin + 100e-9)] = VDD
        rise = stimulus.edge_ns(chosen.frame_edge(index) + 32) * 1e-9 + 1e-9
        table["dis"][(time > rise) & (time < rise + (count + 5) * 100e-9)] = VDD
        residue = count + 0.5 if residues is None else residues[index]
        ramp(table, chosen, index, residue + frames.PEDESTAL - frames.DECISION_PHASE + frames.DECISION_DELAY / PERIOD)
    return table


def ramp(table, chosen, index, periods):
    """INT charged from VRST over the integrate phase, then falling through VREF a number of periods after
    the count's start edge, and held at VRST from the edge after the first decision below VREF."""
    time = table["time"]
    begin = stimulus.edge_ns(chosen.frame_edge(index) + 32) * 1e-9
    charge = stimulus.edge_ns(chosen.frame_edge(index) + 16) * 1e-9
    stop = begin + (np.ceil(periods - frames.DECISION_PHASE) + 1) * PERIOD
    peak = VREF + SLOPE * periods
    rising = (time >= charge) & (time < begin)
    table["int"][rising] = VREF + RESET_ABOVE_VREF + (peak - VREF - RESET_ABOVE_VREF) * (time[rising] - charge) / (begin - charge)
    falling = (time >= begin) & (time < stop)
    table["int"][falling] = peak - SLOPE * (time[falling] - begin) / PERIOD


def test_plan_gives_the_written_macs():
    chosen = plan()
    assert [chosen.mac(index) for index in range(len(chosen.frames))] == [16, 0, 8, 0]
    assert chosen.weights_of(0) == 0xFFFF and chosen.weights_of(3) == 0
    assert chosen.frame_edge(0) == stimulus.RESET_RELEASE_EDGE + 80


@pytest.mark.parametrize("table, words", [
    ({"frame": [{"act": 1}]}, "weights written in the wait"),
    ({"weights": 1, "trim": 1, "frame": [{"act": 1}]}, "nothing else"),
    ({"weights": 1 << 16, "frame": [{"act": 1}]}, "weights must be"),
    ({"weights": 1, "frame": [{"act": 1 << 16}]}, "act must be"),
    ({"weights": 1, "frame": [{"write": 3}]}, "needs act"),
    ({"weights": 1, "frame": [{"act": 1, "trim": 16}]}, "trim must be"),
])
def test_plan_garbled_fails(table, words):
    with pytest.raises(ValueError, match=words):
        stimulus.plan(table)


def test_plan_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        stimulus.load(tmp_path / "absent.toml")


def test_stimulus_changes_half_a_period_before_each_edge():
    chosen = plan()
    lines = stimulus.sources(chosen)
    start = next(line for line in lines if line.startswith("vs_start"))
    first = stimulus.edge_ns(chosen.frame_edge(0)) - stimulus.PERIOD_NS / 2
    # the source gives the pin's own level, since a resistor drives the pin
    assert f"{first:g}n 0 {first + 0.2:g}n {{vdd_dig}}" in start
    act = next(line for line in lines if line.startswith("vs_act0 "))
    # ACT0 falls for frame 1 (no activation) and rises again for frame 2
    fall = stimulus.edge_ns(chosen.frame_edge(1)) - stimulus.PERIOD_NS / 2
    assert f"{fall:g}n {{vdd_dig}} {fall + 0.2:g}n 0" in act
    # the wait's write of all ones ends before the first frame
    wen = next(line for line in lines if line.startswith("vs_wen "))
    release = stimulus.edge_ns(stimulus.RESET_RELEASE_EDGE + 1) - stimulus.PERIOD_NS / 2
    assert f"{release:g}n 0 {release + 0.2:g}n {{vdd_dig}} {release + 1600:g}n {{vdd_dig}}" in wen


def test_frames_decode_the_right_counts():
    chosen = plan()
    found = frames.results(pins(chosen, [64, 0, 32, 1]), chosen, VDD)
    assert [result.count for result in found] == [64, 0, 32, 1]
    assert [result.error for result in found] == [False] * 4


def test_frames_catch_a_wrong_count_a_bit_swap_and_a_missing_strobe():
    chosen = plan()
    wrong = frames.results(pins(chosen, [64, 0, 29, 0]), chosen, VDD)
    assert [result.error for result in wrong] == [False, False, True, False]
    # bits 3 and 4 of 20 exchanged read 12
    swapped = pins(chosen, [64, 0, 20, 0])
    swapped["count3"], swapped["count4"] = swapped["count4"], swapped["count3"]
    assert frames.results(swapped, chosen, VDD)[2].count == 12
    silent = frames.results(pins(chosen, [64] * 4, valid_frames=[1, 2, 3]), chosen, VDD)
    assert silent[0].error


def test_frames_missing_pin_fails():
    chosen = plan()
    table = pins(chosen, [0] * 4)
    del table["count6"]
    with pytest.raises(ValueError, match="count6"):
        frames.results(table, chosen, VDD)


def test_dis_pulses_give_the_counts_floor_and_overflow():
    chosen = plan()
    table = pins(chosen, [64, 0, 32, 1])
    assert [(result.count, result.ovf) for result in frames.dis_results(table, chosen, VDD)] == [(64, 0), (0, 0), (32, 0), (1, 0)]
    # a pulse of 3 cycles (the pedestal less 2) floors at 0; one to the next frame's cycle 0 is OVF
    short = pins(chosen, [-2, 91, 0, 0])
    assert [(result.count, result.ovf) for result in frames.dis_results(short, chosen, VDD)[:2]] == [(0, 0), (127, 1)]


@pytest.mark.parametrize("fault, words", [("inverted", "does not rise once"), ("half", "not a whole number"),
                                          ("cut", "ends before DIS fell"), ("absent", "lacks dis")])
def test_dis_faults_fail(fault, words):
    chosen = plan()
    table = pins(chosen, [64, 0, 32, 30])
    if fault == "inverted":
        table["dis"] = VDD - table["dis"]
    elif fault == "half":
        # frame 1's pulse of 5 cycles made half a cycle longer
        rise = stimulus.edge_ns(chosen.frame_edge(1) + 32) * 1e-9 + 1e-9
        table["dis"][(table["time"] > rise) & (table["time"] < rise + 550e-9)] = VDD
    elif fault == "cut":
        keep = table["time"] < stimulus.edge_ns(chosen.frame_edge(3) + 50) * 1e-9
        table = {name: values[keep] for name, values in table.items()}
    else:
        del table["dis"]
    with pytest.raises(ValueError, match=words):
        frames.dis_results(table, chosen, VDD)


def test_conversion_figures():
    chosen = plan()
    values, lines = conversion_post.figures(pins(chosen, [64, 0, 32, 1]), chosen, VDD)
    assert values["mac_errors"] == 0
    assert values["count_zero"] == 1
    assert values["power_uw"] == pytest.approx(6.0, rel=1e-6)
    assert values["energy_pj"] == pytest.approx(6.0 * 12.8, rel=1e-6)
    assert values["count_zero_residue"] == pytest.approx(1.5, abs=1e-6)
    assert len(lines) == 6 and lines[4:] == ["frame 1: residue 0.500 counts", "frame 3: residue 1.500 counts"]


def test_power_of_a_last_16_cell_frame_is_measured():
    # the 16-cell frame last, drawing twice the current of the others over its own window
    chosen = stimulus.plan({"weights": 0xFFFF, "frame": [{"act": 0, "write": 0}, {"act": 0xFFFF, "write": 0xFFFF},
                                                        {"act": 0xFFFF}]})
    table = pins(chosen, [0, 0, 64])
    start, stop = frames.frame_window(chosen, 2)
    table["i_vdda"][(table["time"] >= start) & (table["time"] <= stop)] = -10e-6
    values, _ = conversion_post.figures(table, chosen, VDD)
    assert values["mac_errors"] == 0
    assert values["power_uw"] == pytest.approx(12.0, rel=2e-3)


@pytest.mark.parametrize("zeros", [(2, 0), (0, 2)])
def test_count_zero_is_the_larger_in_either_order(zeros):
    chosen = plan()
    values, _ = conversion_post.figures(pins(chosen, [64, zeros[0], 32, zeros[1]]), chosen, VDD)
    assert values["count_zero"] == 2


def test_conversion_counts_a_missing_strobe_and_an_extra_one():
    chosen = plan()
    missing, _ = conversion_post.figures(pins(chosen, [64, 0, 32, 0], valid_frames=[0, 1, 3]), chosen, VDD)
    assert missing["mac_errors"] == 1
    extra = pins(chosen, [64, 0, 32, 0])
    extra["valid"][(extra["time"] > 1e-6) & (extra["time"] < 1.1e-6)] = VDD
    values, _ = conversion_post.figures(extra, chosen, VDD)
    assert values["mac_errors"] == 1


def loops(margins):
    frequency = np.logspace(-2, 8, 201)
    table = {"frequency": frequency}
    for name, second in margins.items():
        table[f"loop_{name}"] = 1e4 / ((1 + 1j * frequency) * (1 + 1j * frequency / second))
    return table


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_stability_picks_the_least_margin_in_either_order(order):
    seconds = {"low": 3e3, "high": 1e6}
    found = stability_post.margins(loops({name: seconds[name] for name in order}))
    name, (margin, _) = stability_post.least(found)
    assert name == "low"
    assert margin == pytest.approx(found["low"][0]) and found["low"][0] < found["high"][0] - 20


def test_stability_without_loops_fails():
    with pytest.raises(ValueError, match="no loop"):
        stability_post.margins({"frequency": np.logspace(0, 3, 10)})


def test_stability_reads_its_file(tmp_path):
    path = tmp_path / "loops.txt"
    path.write_text(" frequency loop_a loop_a\n 1 100 0\n 10 50 -50\n 100 0.5 -0.5\n")
    found = stability_post.margins(measure.read_table(path))
    assert set(found) == {"a"}


@pytest.mark.parametrize("count, residue", [(1, 1.25), (2, 2.6), (0, -0.3), (0, 0.02)])
def test_residue_counts_periods_past_the_pedestals_last_decision(count, residue):
    chosen = plan()
    table = pins(chosen, [64, count, 32, 0], residues=[64.5, residue, 32.5, 0.5])
    assert frames.residue(table, chosen, 1) == pytest.approx(residue, abs=1e-6)


def test_residue_takes_the_falling_decision_edge_and_the_comparator_delay():
    chosen = plan()
    table = pins(chosen, [64, 1, 32, 0], residues=[64.5, 1.25, 32.5, 0.5])
    # INT falls through VREF 1.25 periods and the comparator's delay after the pedestal's decision at 3.5
    begin = stimulus.edge_ns(chosen.frame_edge(1) + 32) * 1e-9
    falls = frames.edges.crossings(table["time"], table["int"] - table["reference"], 0.0, rising=False)
    assert falls[falls > begin][0] == pytest.approx(begin + 4.75 * PERIOD + 6.1e-9, abs=1e-12)
    assert frames.residue(table, chosen, 1) == pytest.approx(1.25, abs=1e-6)
    # without the delay the same crossing reads 0.061 count more, and with 20 ns of it 0.139 less
    assert frames.residue(table, chosen, 1, delay=0.0) == pytest.approx(1.311, abs=1e-6)
    assert frames.residue(table, chosen, 1, delay=20e-9) == pytest.approx(1.111, abs=1e-6)


@pytest.mark.parametrize("residues", [(1.2, 1.7), (1.7, 1.2), (0.4, 1.3), (1.3, 0.4)])
def test_count_zero_residue_is_the_larger_in_either_order(residues):
    chosen = plan()
    counts = [int(np.floor(value)) for value in residues]
    table = pins(chosen, [64, counts[0], 32, counts[1]], residues=[64.5, residues[0], 32.5, residues[1]])
    values, lines = conversion_post.figures(table, chosen, VDD)
    assert values["count_zero"] == max(counts)
    assert values["count_zero_residue"] == pytest.approx(max(residues), abs=1e-6)
    assert f"frame 1: residue {residues[0]:.3f} counts" in lines


def test_residue_that_disagrees_with_count_fails():
    chosen = plan()
    # COUNT 1 with INT crossing where two more decisions would have seen it above VREF
    table = pins(chosen, [64, 1, 32, 0], residues=[64.5, 2.5, 32.5, 0.5])
    with pytest.raises(ValueError, match="disagrees with COUNT 1"):
        conversion_post.figures(table, chosen, VDD)
    # within the agreement band of a decision edge it stands
    near = pins(chosen, [64, 1, 32, 0], residues=[64.5, 0.97, 32.5, 0.5])
    assert conversion_post.figures(near, chosen, VDD)[0]["count_zero_residue"] == pytest.approx(0.97, abs=1e-6)


@pytest.mark.parametrize("fault, words", [
    ("no_crossing", "never falls through VREF"),
    ("below_at_start", "not above VREF at the count's start edge"),
    ("absent_int", "lacks int"),
    ("absent_reference", "lacks reference"),
    ("not_finite", "finite values"),
    ("short_column", "one for each time"),
    ("cut", "does not hold its count phase"),
])
def test_residue_faults_fail(fault, words):
    chosen = plan()
    table = pins(chosen, [64, 1, 32, 0])
    count = (table["time"] >= stimulus.edge_ns(chosen.frame_edge(1) + 32) * 1e-9) & (
        table["time"] < stimulus.edge_ns(chosen.frame_edge(2)) * 1e-9)
    if fault == "no_crossing":
        table["int"][count] = VREF + 10e-3
    elif fault == "below_at_start":
        table["int"][count] = VREF - 10e-3
    elif fault == "absent_int":
        del table["int"]
    elif fault == "absent_reference":
        del table["reference"]
    elif fault == "not_finite":
        table["int"][count.nonzero()[0][5]] = np.nan
    elif fault == "short_column":
        table["reference"] = table["reference"][:-1]
    else:
        keep = table["time"] < stimulus.edge_ns(chosen.frame_edge(1) + 100) * 1e-9
        table = {name: values[keep] for name, values in table.items()}
    with pytest.raises(ValueError, match=words):
        frames.residue(table, chosen, 1)
    with pytest.raises(ValueError):
        conversion_post.figures(table, chosen, VDD)


def test_residue_of_an_overflowed_frame_fails():
    with pytest.raises(ValueError, match="overflowed"):
        frames.check_residue(95.0, frames.Result(1, 0, 1, 127, 1))


def test_residue_from_a_garbled_file_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text(" time int reference\n 0 0.39 0.384\n 1e-9 0.3x9 0.384\n")
    with pytest.raises(ValueError, match="not a number"):
        measure.read_table(path)
