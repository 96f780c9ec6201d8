import re

import numpy as np
import pytest

import transistor_sweep
from column_tally import frames, runs, stimulus


def test_environment_needs_signoff_variables():
    with pytest.raises(ValueError, match="SIGNOFF_HEADER"):
        runs.Environment({"SIGNOFF_DIR": "/tmp", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.2"})


def environment(tmp_path, cells=".subckt vr_buffer a b\n.ends\n.subckt vr_ref a b\nxb a b vr_buffer\n.ends\n"):
    (tmp_path / "cells.spice").write_text(cells)
    return runs.Environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                             "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.08",
                             "SIGNOFF_CORNER": "ss_0C_1v08"})


def test_cells_pattern_takes_the_lowest_rows():
    assert runs.cells_pattern(0) == 0
    assert runs.cells_pattern(3) == 0b111
    assert runs.cells_pattern(16) == 0xFFFF
    with pytest.raises(ValueError):
        runs.cells_pattern(17)


def test_reading_writes_in_the_wait_and_keeps_the_code():
    plan = runs.reading(11, (16, 0))
    assert plan.weights == 0xFFFF and [frame.act for frame in plan.frames] == [0xFFFF, 0]
    assert {frame.trim for frame in plan.frames} == {11} and all(frame.write is None for frame in plan.frames)
    assert [plan.mac(index) for index in range(2)] == [16, 0]


def test_sweep_runs_cover_every_cell_count_once():
    assert sorted(cells for group in transistor_sweep.GROUPS for cells in group) == list(range(17))
    assert all(list(group) == sorted(group, reverse=True) for group in transistor_sweep.GROUPS)


def test_reading_counts_and_their_failures():
    good = [frames.Result(0, 16, 1, 66, 0), frames.Result(1, 0, 1, 1, 0)]
    assert runs.counts(good) == {16: 66, 0: 1}
    for broken in (frames.Result(0, 16, 0, 66, 0), frames.Result(0, 16, 1, 127, 1)):
        with pytest.raises(ValueError, match="frame 0"):
            runs.counts([broken, good[1]])


def test_constants_match_the_rtl():
    text = (runs.ROOT / "rtl" / "tally_ctrl.sv").read_text()
    found = dict(re.findall(r"localparam int unsigned (\w+) = (\d+);", text))
    assert int(found["POWER_UP_CYCLES"]) == stimulus.POWER_UP_CYCLES
    assert int(found["COUNT_FIRST"]) == frames.COUNT_FIRST and int(found["PEDESTAL"]) == frames.PEDESTAL
    assert int(found["RESULT_CYCLE"]) == stimulus.FRAME_CYCLES - 1


def test_a_cell_defined_twice_fails(tmp_path):
    twice = ".subckt vr_buffer a b\n.ends\n.SUBCKT VR_BUFFER a b\n.ends\n"
    with pytest.raises(ValueError, match="vr_buffer is defined in cells.spice and again in cells.spice"):
        runs.deck(environment(tmp_path, twice), runs.reading(8, (16,)), tmp_path / "run")


def test_deck_holds_the_corner_files_the_logic_link_and_the_stop(tmp_path):
    if not (runs.ROOT / "build" / "rtl" / "tally_ctrl.vvp").is_file():
        pytest.fail("build/rtl/tally_ctrl.vvp is missing: make test builds it first")
    chosen = environment(tmp_path)
    plan = runs.reading(8, (16, 0))
    text = runs.deck(chosen, plan, tmp_path / "run").read_text()
    assert f".include {tmp_path / 'header.spice'}" in text and f".include {tmp_path / 'cells.spice'}" in text
    assert 'sim_args=["./tally_ctrl.vvp"]' in text and "$ROOT" not in text
    assert (tmp_path / "run" / "tally_ctrl.vvp").resolve() == (runs.ROOT / "build" / "rtl" / "tally_ctrl.vvp").resolve()
    assert ".subckt column " in text and "wrdata pins.txt" in text and "set num_threads=1" in text
    assert f".param t_stop={plan.stop_ns:g}n" in text
    # the last frame's DIS rises at its cycle 32, and the run stops once it has fallen
    count_edge = stimulus.edge_ns(plan.frame_edge(1) + 32)
    assert f"stop when time > {count_edge + 50:g}n when v(xdut.dis) < 0.54" in text


def supply_definitions(text):
    """(line number, vdd, vdd_dig) of every .param line that sets the supplies, in deck order."""
    found = []
    for number, line in enumerate(text.splitlines()):
        if re.match(r"(?i)\s*\.param\b", line):
            values = dict(re.findall(r"(?i)\b(vdd|vdd_dig)\s*=\s*(\S+)", line))
            if values:
                found.append((number, values.get("vdd"), values.get("vdd_dig")))
    return found


def test_deck_sets_the_corner_supplies_after_the_bench(tmp_path):
    if not (runs.ROOT / "build" / "rtl" / "tally_ctrl.vvp").is_file():
        pytest.fail("build/rtl/tally_ctrl.vvp is missing: make test builds it first")
    chosen = environment(tmp_path)
    chosen.vdd_dig = 1.07
    text = runs.deck(chosen, runs.reading(8, (16,)), tmp_path / "run").read_text()
    lines = text.splitlines()
    definitions = supply_definitions(text)
    assert definitions, "the deck sets no supplies"
    last, vdd, vdd_dig = definitions[-1]
    assert (vdd, vdd_dig) == ("1.08", "1.07")
    # after the bench circuit and its sources, and before the control block
    assert last > lines.index("* whole-column bench circuit")
    assert last > max(number for number, line in enumerate(lines) if line.startswith("vdda "))
    assert last < lines.index(".control")
    assert "save " in text and " v(vdda) v(vdd)" in text and "supply_analog supply_logic" in text


def test_bench_circuit_leaves_the_supplies_to_its_deck():
    text = (runs.ROOT / "benches" / "column_bench.sp").read_text()
    assert supply_definitions(text) == []
    assert re.search(r"(?m)^vdda vdda 0 \{vdd\}$", text) and re.search(r"(?m)^vdd vdd 0 \{vdd_dig\}$", text)


def test_bench_circuit_starts_every_cell_cleared():
    text = (runs.ROOT / "benches" / "column_bench.sp").read_text().replace("\n+", " ")
    start = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    for row in range(stimulus.ROWS):
        assert f"v(xdut.xcol.xcell{row}.q)=0 " in start + " "
        assert f"v(xdut.xcol.xcell{row}.qb)={{vdd_dig}}" in start


def test_deck_through_the_result_has_no_stop(tmp_path):
    if not (runs.ROOT / "build" / "rtl" / "tally_ctrl.vvp").is_file():
        pytest.fail("build/rtl/tally_ctrl.vvp is missing: make test builds it first")
    plan = runs.reading(8, (16,))
    text = runs.deck(environment(tmp_path), plan, tmp_path / "run", through_result=True).read_text()
    assert "stop when" not in text and f".param t_stop={plan.stop_ns:g}n" in text


def supplies(analog, logic, points=5):
    return {"time": np.linspace(0, 1e-6, points), "supply_analog": np.full(points, analog),
            "supply_logic": np.full(points, logic)}


def test_supplies_at_the_corner_pass():
    runs.check_supplies(supplies(1.08, 1.08), 1.08, 1.08)
    runs.check_supplies(supplies(1.3205, 1.3195), 1.32, 1.32)


@pytest.mark.parametrize("analog, logic, words", [(1.2, 1.08, "VDDA at 1.2000 V, not the corner's 1.08 V"),
                                                  (1.08, 1.2, "VDD at 1.2000 V, not the corner's 1.08 V"),
                                                  (1.08, 0.54, "VDD at 0.5400 V")])
def test_supplies_off_the_corner_fail(analog, logic, words):
    with pytest.raises(ValueError, match=words):
        runs.check_supplies(supplies(analog, logic), 1.08, 1.08)


def test_supply_swapped_or_off_for_one_sample_fails():
    with pytest.raises(ValueError, match="VDDA at 1.3200 V, not the corner's 1.08 V"):
        runs.check_supplies(supplies(1.32, 1.08), 1.08, 1.32)
    table = supplies(1.08, 1.08)
    table["supply_analog"][2] = 1.0
    with pytest.raises(ValueError, match="VDDA at 1.0000 V"):
        runs.check_supplies(table, 1.08, 1.08)


def test_missing_supply_record_fails():
    table = supplies(1.08, 1.08)
    del table["supply_logic"]
    with pytest.raises(ValueError, match="lacks supply_logic"):
        runs.check_supplies(table, 1.08, 1.08)


def ramped(level, points=21, ramp=1e-6):
    """Supplies that rise from 0 V to level over ramp seconds, then hold, over 2 ramps."""
    time = np.linspace(0, 2 * ramp, points)
    values = np.minimum(time / ramp, 1.0) * level
    return {"time": time, "supply_analog": values.copy(), "supply_logic": values.copy()}


def test_supplies_are_checked_from_the_end_of_the_ramp():
    table = ramped(1.08)
    runs.check_supplies(table, 1.08, 1.08, settled_from=1e-6)
    # the ramp itself is off the corner, so a check from 0 s fails on it
    with pytest.raises(ValueError, match="VDDA at 0.0000 V"):
        runs.check_supplies(table, 1.08, 1.08)
    # a sag after the ramp fails, in either supply
    for name, what in (("supply_analog", "VDDA"), ("supply_logic", "VDD")):
        sagged = ramped(1.08)
        sagged[name][-3] = 1.05
        with pytest.raises(ValueError, match=f"{what} at 1.0500 V"):
            runs.check_supplies(sagged, 1.08, 1.08, settled_from=1e-6)


def test_supplies_settled_after_the_record_or_without_time_fail():
    with pytest.raises(ValueError, match="ends before"):
        runs.check_supplies(ramped(1.08), 1.08, 1.08, settled_from=5e-6)
    table = ramped(1.08)
    del table["time"]
    with pytest.raises(ValueError, match="lacks time"):
        runs.check_supplies(table, 1.08, 1.08, settled_from=1e-6)


def test_a_stopped_run_is_made_again_with_the_other_shunt(tmp_path, monkeypatch, scripted_ngspice):
    if not (runs.ROOT / "build" / "rtl" / "tally_ctrl.vvp").is_file():
        pytest.fail("build/rtl/tally_ctrl.vvp is missing: make test builds it first")
    calls = []
    stop = "doAnalyses: TRAN:  Timestep too small; time = 2.4711e-05, timestep = 6.25e-20: cause unrecorded."
    monkeypatch.setattr(runs, "ngspice", scripted_ngspice([stop, None], calls))
    folder = tmp_path / "run"
    runs.simulate(environment(tmp_path), runs.reading(8, (16,)), folder, "run")
    assert len(calls) == 2
    assert runs.SHUNT in calls[0] and runs.RETRY_SHUNT not in calls[0]
    assert runs.RETRY_SHUNT in calls[1] and runs.SHUNT not in calls[1]
    assert (folder / "stopped.log").read_text() == "log of call 1\n"
    assert (folder / "run.log").read_text() == "log of call 2\n"


@pytest.mark.parametrize("outcomes, words", [
    (["Error: unknown subckt: column", None], "unknown subckt"),
    (["Timestep too small; time = 1e-6", "Timestep too small; time = 2e-6"], "time = 2e-6"),
])
def test_other_failures_and_a_second_stop_are_raised(tmp_path, monkeypatch, scripted_ngspice, outcomes, words):
    if not (runs.ROOT / "build" / "rtl" / "tally_ctrl.vvp").is_file():
        pytest.fail("build/rtl/tally_ctrl.vvp is missing: make test builds it first")
    calls = []
    monkeypatch.setattr(runs, "ngspice", scripted_ngspice(outcomes, calls))
    with pytest.raises(ValueError, match=words):
        runs.simulate(environment(tmp_path), runs.reading(8, (16,)), tmp_path / "run", "run")
    assert len(calls) == (1 if "subckt" in words else 2)


def test_the_bench_circuit_holds_the_shunt_once():
    text = (runs.ROOT / "benches" / "column_bench.sp").read_text()
    assert text.count(runs.SHUNT) == 1 and runs.RETRY_SHUNT not in text
