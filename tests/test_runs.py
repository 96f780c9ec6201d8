import re

import pytest

import sweep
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
    assert sorted(cells for group in sweep.GROUPS for cells in group) == list(range(17))
    assert all(list(group) == sorted(group, reverse=True) for group in sweep.GROUPS)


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
