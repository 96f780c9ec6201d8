import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

from column_tally import stimulus

ROOT = Path(__file__).resolve().parents[1]


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_netlists_match_their_generator():
    maker = load(ROOT / "netlists" / "make_netlists.py")
    assert (ROOT / "netlists" / "column.spice").read_text() == maker.netlist()
    assert (ROOT / "netlists" / "macro.spice").read_text() == maker.macro()


def test_logic_ports_match_the_rtl():
    maker = load(ROOT / "netlists" / "make_netlists.py")
    text = (ROOT / "rtl" / "tally_ctrl.sv").read_text()
    declared = []
    for direction, width, name in __import__("re").findall(r"(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", text):
        bits = [f"{name}{bit}" for bit in range(int(width), -1, -1)] if width else [name]
        declared.append((direction, bits))
    inputs = [bit for direction, bits in declared if direction == "input" for bit in bits]
    outputs = [bit for direction, bits in declared if direction == "output" for bit in bits]
    assert maker.LOGIC_INPUTS == inputs
    assert maker.LOGIC_OUTPUTS == outputs


def test_stimulus_matches_its_plan():
    sys.path.insert(0, str(ROOT / "benches"))
    plan = stimulus.load(ROOT / "tests" / "cases" / "conversion_frames.toml")
    text = (ROOT / "benches" / "conversion_stimulus.sp").read_text()
    for line in [*stimulus.deck_lines(plan), *stimulus.pin_drivers()]:
        assert line in text.split("\n")


def pulse_of(text, name):
    """(delay, rise, fall, width, period) in ns of a pulse source of a deck."""
    match = re.search(rf"(?m)^{name} \S+ \S+ pulse\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$", text)
    if not match:
        raise ValueError(f"no pulse source {name}")
    times = match.groups()[2:]
    if not all(re.fullmatch(r"\d+(\.\d+)?n", time) for time in times):
        raise ValueError(f"{name} gives its times in other units than ns: {times}")
    return [float(time[:-1]) for time in times]


def on_same_phase(first, second, period):
    return math.isclose((first - second + period / 2) % period, period / 2, abs_tol=1e-6)


def test_pulse_of_reads_a_source():
    assert pulse_of("vs a 0 pulse(1 0 50n 0.2n 0.3n 49.8n 100n)", "vs") == [50, 0.2, 0.3, 49.8, 100]


def test_pulse_of_refuses_a_missing_or_garbled_source():
    with pytest.raises(ValueError):
        pulse_of("vs a 0 pulse(1 0 50n 0.2n 0.3n 49.8n 100n)", "vmark")
    with pytest.raises(ValueError):
        pulse_of("vs a 0 pulse(1 0 50n 0.2n 0.3n 49.8n 0.1u)", "vs")


def test_clock_marker_lands_on_the_end_of_each_rising_edge():
    text = (ROOT / "benches" / "column_bench.sp").read_text()
    delay, rise, fall, width, period = pulse_of(text, "vs_clk")
    mark_delay, mark_rise, _, _, mark_period = pulse_of(text, "vmark_clk")
    assert re.search(r"(?m)^vmark_clk \S+ 0 pulse\(0 0 ", text), "the marker must stay at 0 V"
    assert mark_period == period
    # CLK rises from the source's delay to the end of its edge
    assert on_same_phase(mark_delay + mark_rise, delay + rise, period)
    assert not on_same_phase(mark_delay + mark_rise, delay + rise + width + fall, period)
    assert not on_same_phase(mark_delay, delay, period), "the marker's own period must start off the clock edge"


def test_phase_check_tells_the_two_clock_edges_apart():
    assert on_same_phase(150.2, 50.2, 100)
    assert on_same_phase(0.0, 99.9999999, 100)
    assert not on_same_phase(100.2, 50.2, 100)
    assert not on_same_phase(50.2, 100.2, 100)


def test_every_digital_input_pin_gets_one_source_resistance():
    maker = load(ROOT / "netlists" / "make_netlists.py")
    outputs = {"COUNT6", "COUNT5", "COUNT4", "COUNT3", "COUNT2", "COUNT1", "COUNT0", "VALID", "OVF", "BUSY"}
    inputs = sorted(pin.lower() for pin in maker.PINS if pin not in {"VDDA", "VDD", "VSS", "IREF", "CLK"} | outputs)
    driven = {}
    for line in stimulus.pin_drivers():
        match = re.fullmatch(r"rpin_(\w+) s_(\w+) (\w+) (\d+)k", line)
        assert match and match[1] == match[2] == match[3], line
        driven[match[3]] = float(match[4]) * 1e3
    assert sorted(driven) == inputs
    # the output resistance of a small kit driver, not a short or an open
    assert all(300 <= ohms <= 10e3 for ohms in driven.values())


def test_pin_sources_give_the_pin_level():
    plan = stimulus.plan({"weights": 0xffff, "frame": [{"act": 0x0001, "trim": 9}]})
    lines = {line.split()[0]: line for line in stimulus.sources(plan)}
    release = stimulus.edge_ns(stimulus.RESET_RELEASE_EDGE) - stimulus.PERIOD_NS / 2
    # RST_N asserted by an edge at 0.1 ns, high from its release on
    assert lines["vs_rst_n"].startswith(
        f"vs_rst_n s_rst_n 0 pwl(0n {{vdd_dig}} 0.1n {{vdd_dig}} 0.3n 0 {release:g}n 0 {release + 0.2:g}n {{vdd_dig}}")
    # trim 9 holds TRIM3 and TRIM0 high and the others low
    assert lines["vs_trim0"] == "vs_trim0 s_trim0 0 {vdd_dig}"
    assert lines["vs_trim1"] == "vs_trim1 s_trim1 0 0"
    assert lines["vs_trim3"] == "vs_trim3 s_trim3 0 {vdd_dig}"
    # ACT1 never rises, ACT0 rises for the frame
    assert lines["vs_act1"] == "vs_act1 s_act1 0 0"
    assert "{vdd_dig}" in lines["vs_act0"]


def test_clock_rises_at_its_delay_behind_a_source_resistance():
    text = (ROOT / "benches" / "column_bench.sp").read_text()
    assert re.search(r"(?m)^vs_clk s_clk 0 pulse\(0 \{vdd_dig\} ", text), "CLK must rise at the source's delay"
    match = re.search(r"(?m)^rpin_clk s_clk clk (\d+)k$", text)
    assert match and 300 <= float(match[1]) * 1e3 <= 10e3


def test_whole_column_decks_allow_more_than_100_newton_iterations():
    text = (ROOT / "benches" / "column_bench.sp").read_text()
    match = re.search(r"(?m)^\.option .*\bitl4=(\d+)\b", text)
    assert match and int(match[1]) > 100, "at 100 or less the first clock edge stops the conversion"
