"""Parameter extraction of the model's block runs, and the model's comparison with the transistors."""

import numpy as np
import pytest

from column_tally import model

IREF = model.IREF


def known_column(state):
    """Currents of a made-up column: cells of 0.99 units, a pedestal of 1.02, a reference of 3.96, a
    column ratio of 0.95 + 0.01 code that bends by 0.1% a cell, outputs that fall 2% (column) and rise 4%
    (NMOS) per 0.45 V."""
    cells = (0.01 + 0.99 * state.cells) * IREF
    pedestal = 1.02 * IREF
    reference = 3.96 * IREF
    ratio = (0.95 + 0.01 * state.code) * (1 + 0.001 * (16 - state.cells))
    outp = ratio * (cells + pedestal) * (1 - 0.02 * (state.level - model.MIDDLE) / 0.45)
    outn = 1.01 * reference * (1 + 0.04 * (state.level - model.MIDDLE) / 0.45)
    return {"cells": cells, "pedestal": pedestal, "reference": reference, "outp": outp, "outn": outn,
            "supply_analog": 1.2, "vr_level": 0.384, "vrst_level": 0.3835}


def test_parameters_come_back_from_a_known_column():
    states = model.schedule()
    parameters = model.mirror_parameters([known_column(state) for state in states], states)
    assert parameters["vr_fraction"] == pytest.approx(0.32)
    assert parameters["vrst_offset_v"] == pytest.approx(-0.0005)
    assert parameters["pedestal_units"] == pytest.approx(1.02)
    assert parameters["reference_units"] == pytest.approx(3.96)
    assert parameters["nmos_ratio"] == pytest.approx(1.01)
    assert parameters["cell_units_0"] == pytest.approx(0.01)
    assert parameters["cell_units_16"] == pytest.approx(15.85)
    assert parameters["column_ratio_code_0"] == pytest.approx(0.95)
    assert parameters["column_ratio_code_15"] == pytest.approx(1.10)
    assert parameters["column_level_0"] == pytest.approx(1.016)
    assert parameters["column_level_16"] == pytest.approx(1.0)
    assert parameters["column_window_16_0"] == pytest.approx(1 + 0.02 * 0.2 / 0.45)
    assert parameters["column_window_0_4"] == pytest.approx(1 - 0.02 * 0.25 / 0.45)
    assert parameters["nmos_window_0"] == pytest.approx(1 - 0.04 * 0.2 / 0.45)
    assert parameters["nmos_window_4"] == pytest.approx(1 + 0.04 * 0.25 / 0.45)
    extras = {f"{prefix}_{cells}" for prefix in ("column_extra", "nmos_extra") for cells in model.FRAME_CELLS}
    assert set(parameters) | {"comparator_offset_v"} | extras == set(model.parameter_names())


def frame_record(states, parameters, column_bump, nmos_bump):
    """Outputs that follow the static tables over each frame's ramps, plus a bump of known charge:
    column_bump amperes over cycles 16 to 23 and nmos_bump amperes over the first 200 ns of the count."""
    time = np.arange(0, model.state_start(0), 5e-9)
    outp, outn = np.zeros_like(time), np.zeros_like(time)
    levels = list(model.LEVELS)
    middle = {cells: known_column(model.State(cells, model.CODE_START, model.MIDDLE)) for cells in range(17)}
    for index, cells in enumerate(model.FRAME_CELLS):
        top = model.frame_top(cells)
        share = (parameters[f"cell_units_{cells}"] - parameters["cell_units_0"]) / \
            (parameters["cell_units_16"] - parameters["cell_units_0"])
        first, count = model.frame_start(index) + model.INTEGRATE_S, model.frame_start(index) + model.COUNT_S
        inside = (time >= first - 10e-9) & (time <= count + 10e-9)
        for position in np.nonzero(inside)[0]:
            level = min(max(top * (time[position] - first) / (count - first), 0), top)
            window = model.over_window([parameters[f"column_window_0_{k}"] for k in range(5)], level, levels) * (1 - share) \
                + model.over_window([parameters[f"column_window_16_{k}"] for k in range(5)], level, levels) * share
            outp[position] = middle[cells]["outp"] * window + (column_bump if first <= time[position] < first + 0.8e-6 else 0)
        start = count + 0.2e-9
        inside = (time >= start - 10e-9) & (time <= start + top / model.SLOPE + 10e-9)
        for position in np.nonzero(inside)[0]:
            level = min(max(top - model.SLOPE * (time[position] - start), 0), top)
            outn[position] = middle[0]["outn"] * model.over_window(
                [parameters[f"nmos_window_{k}"] for k in range(5)], level, levels) + \
                (nmos_bump if start <= time[position] < start + 0.2e-6 else 0)
    return {"time": time, "outp": outp, "outn": outn}


def test_frame_charges_find_a_known_bump():
    states = model.schedule()
    averages = [known_column(state) for state in states]
    parameters = model.mirror_parameters(averages, states)
    # 10 nA over 8 cycles is 0.8 unit-cycles, 20 nA over 2 cycles 0.4
    table = frame_record(states, parameters, 10e-9, 20e-9)
    charges = model.frame_charges(table, averages, states, parameters)
    for cells in model.FRAME_CELLS:
        assert charges[f"column_extra_{cells}"] == pytest.approx(0.8, abs=0.02)
        assert charges[f"nmos_extra_{cells}"] == pytest.approx(0.4, abs=0.02)
    table = frame_record(states, parameters, -10e-9, 0.0)
    assert model.frame_charges(table, averages, states, parameters)["column_extra_16"] == pytest.approx(-0.8, abs=0.02)


def test_a_missing_state_or_a_reversed_current_fails():
    states = model.schedule()
    averages = [known_column(state) for state in states]
    with pytest.raises(ValueError, match="lacks the states"):
        model.mirror_parameters(averages[:-1], states[:-1])
    averages[3]["outn"] = -averages[3]["outn"]
    with pytest.raises(ValueError, match="outn is .* not a positive current"):
        model.mirror_parameters(averages, states)


def test_schedule_holds_every_state_once_and_changes_one_trim_bit_at_a_time():
    states = model.schedule()
    assert len(set(states)) == len(states)
    codes = [state.code for state in states if state.cells == 16 and state.level == model.MIDDLE]
    assert sorted(codes) == list(model.CODES)
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(codes, codes[1:]))
    cells = [state.cells for state in states if state.code == model.CODE_START and state.level == model.MIDDLE]
    assert cells == list(range(17))


def record(states, signal):
    """A table sampled every 10 ns, each signal given as a function of (state, seconds into it)."""
    time = np.arange(0, model.state_start(len(states)) + 1e-12, 10e-9)
    index = np.minimum(((time - model.state_start(0) - 1e-12) // model.STATE_S).astype(int), len(states) - 1)
    index = np.maximum(index, 0)
    into = np.maximum(time - np.array([model.state_start(i) for i in index]), 0)
    table = {"time": time}
    for name in ("cells", "pedestal", "reference", "outp", "outn", "supply_analog", "vr_level", "vrst_level"):
        table[name] = np.array([signal(name, states[i], t) for i, t in zip(index, into)])
    return table


def test_state_averages_read_the_end_of_each_state():
    states = model.schedule()[:6]
    table = record(states, lambda name, state, into: known_column(state)[name] * (1 + 0.01 * np.exp(-into / 0.3e-6)))
    averages = model.state_averages(table, states)
    assert averages[5]["outp"] == pytest.approx(known_column(states[5])["outp"], rel=1e-5)
    assert averages[0]["outn"] == pytest.approx(known_column(states[0])["outn"], rel=1e-5)


def test_a_current_still_moving_fails():
    states = model.schedule()[:6]

    def slow(name, state, into):
        return known_column(state)[name] * (1 + (0.1 * np.exp(-into / 3e-6) if name == "outp" else 0))

    with pytest.raises(ValueError, match="outp is still settling at the end of state 0"):
        model.state_averages(record(states, slow), states)


def comparator_record(threshold, inverted=False, vdd=1.2):
    """INP - VR of the block run's segments, and an output that the comparator sets at each falling
    edge to whether INP is above the threshold (or below it, when inverted)."""
    points = model.segment_ramp()
    time = np.arange(0, points[-1][0] + 2 * model.PERIOD_S, 1e-9)
    ramp = np.interp(time, [moment for moment, _ in points], [value for _, value in points])
    clock = np.where((time % model.PERIOD_S) < model.PERIOD_S / 2, vdd, 0.0)
    output = np.zeros_like(time)
    state = False
    for index in range(1, len(time)):
        if clock[index - 1] > 0 and clock[index] == 0:
            state = (ramp[index - 1] > threshold) != inverted
        output[index] = vdd * state
    return {"time": time, "input": ramp, "output": output, "clock": clock}


def test_segments_fall_at_the_count_slope_and_step_down_by_their_shift():
    points = model.segment_ramp()
    first, second = points[1], points[2]
    assert (first[1] - second[1]) / (second[0] - first[0]) == pytest.approx(model.SLOPE, rel=1e-3)
    assert model.SLOPE == pytest.approx(5e-3 / model.PERIOD_S)
    tops = [value for moment, value in points[1:] if any(abs(moment - start - 5e-9) < 1e-12 for start in model.segment_starts())]
    assert np.allclose(np.diff(tops), -model.SEGMENT_SHIFT)


@pytest.mark.parametrize("threshold", [0.8e-3, -2.1e-3, 0.0])
def test_comparator_offset_finds_a_known_threshold(threshold):
    offset, contradictions = model.comparator_offset(comparator_record(threshold), 1.2, 1.2)
    assert offset == pytest.approx(threshold, abs=0.2e-3) and contradictions == 0


def test_comparator_offset_holds_for_either_output_polarity():
    offset, _ = model.comparator_offset(comparator_record(1.5e-3, inverted=True), 1.2, 1.2)
    assert offset == pytest.approx(1.5e-3, abs=0.2e-3)


def test_comparator_that_never_changes_fails():
    with pytest.raises(ValueError, match="does not change"):
        model.comparator_offset(comparator_record(0.05), 1.2, 1.2)


def test_a_short_comparator_record_fails():
    table = comparator_record(0.0)
    cut = table["time"] < model.segment_starts()[-1]
    with pytest.raises(ValueError, match=r"holds \d decisions, not 6"):
        model.comparator_offset({name: values[cut] for name, values in table.items()}, 1.2, 1.2)


def test_threshold_rides_over_one_alternating_decision_and_fails_on_scatter():
    inputs = np.arange(-10, 11) * 0.25e-3
    decisions = inputs > 0.1e-3
    decisions[9] = True
    assert model.decision_threshold(inputs, decisions, "a ramp")[0] == pytest.approx(0.125e-3, abs=0.25e-3)
    assert model.decision_threshold(inputs[::-1], decisions[::-1], "a ramp")[0] == pytest.approx(0.125e-3, abs=0.25e-3)
    scattered = inputs > 0.1e-3
    scattered[[2, 5, 8]] = True
    with pytest.raises(ValueError, match="3 decisions contradict"):
        model.decision_threshold(inputs, scattered, "a ramp")


def test_parameter_file_round_trip_and_its_failures(tmp_path):
    parameters = {name: 0.5 + index for index, name in enumerate(model.parameter_names())}
    path = tmp_path / "column_params.txt"
    model.write_parameters(path, parameters)
    assert model.read_parameters(path) == parameters
    with pytest.raises(ValueError, match="lack"):
        model.write_parameters(path, {name: 1.0 for name in model.parameter_names()[1:]})
    path.write_text("nmos_ratio 1.0\nnmos_ratio 1.0\n")
    with pytest.raises(ValueError, match="repeats a name"):
        model.read_parameters(path)
    path.write_text("nmos_ratio one\n")
    with pytest.raises(ValueError, match="not a name and a number"):
        model.read_parameters(path)


def test_model_error_picks_the_worst_in_both_orders():
    transistors = {cells: 4 * cells for cells in range(17)}
    early = {**transistors, 3: 14, 12: 47}
    late = {**transistors, 3: 13, 12: 46}
    assert model.model_error(early, transistors) == (2, 3)
    assert model.model_error(transistors, early) == (2, 3)
    assert model.model_error(late, transistors) == (2, 12)
    assert model.model_error(transistors, late) == (2, 12)
    assert model.model_error(transistors, transistors) == (0, 0)


def test_model_error_fails_on_a_missing_count():
    transistors = {cells: 4 * cells for cells in range(17)}
    partial = {cells: count for cells, count in transistors.items() if cells != 9}
    with pytest.raises(ValueError, match=r"\[9\]"):
        model.model_error(partial, transistors)
    with pytest.raises(ValueError, match=r"\[9\]"):
        model.model_error(transistors, partial)


def test_frame_counts_read_the_testbench_and_fail_on_a_gap():
    output = "frame 0: cells 16 count 64 ovf 0\nframe 1: cells 0 count 0 ovf 0\nmodel sweep done\n"
    assert model.frame_counts(output, [16, 0]) == {16: 64, 0: 0}
    with pytest.raises(ValueError, match="1 of 2 frames"):
        model.frame_counts(output.replace("frame 1: cells 0 count 0 ovf 0\n", ""), [16, 0])
    with pytest.raises(ValueError, match="0 of 2 frames"):
        model.frame_counts("", [16, 0])
    with pytest.raises(ValueError, match="overflowed"):
        model.frame_counts(output.replace("count 64 ovf 0", "count 127 ovf 1"), [16, 0])
    with pytest.raises(ValueError, match="ran 0 cells, not 4"):
        model.frame_counts(output, [16, 4])


@pytest.mark.parametrize("deck", [model.mirror_deck, model.comparator_deck])
def test_block_decks_record_both_supplies_after_their_ramp(deck):
    text = deck("header.spice", "cells.spice", "kit.spice", 1.08, 1.32)
    assert f"vdda vdda 0 pwl(0 0 {model.SUPPLY_RAMP_S:g} 1.08)" in text
    assert f"vdd vdd 0 pwl(0 0 {model.SUPPLY_RAMP_S:g} 1.32)" in text
    assert "let supply_analog = v(vdda)" in text and "let supply_logic = v(vdd)" in text
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata "))
    assert wrdata.endswith("supply_analog supply_logic") or " supply_analog supply_logic " in wrdata


def test_a_stopped_block_run_is_made_again_with_the_other_shunt(tmp_path, monkeypatch, scripted_ngspice):
    calls = []
    monkeypatch.setattr(model.runs, "ngspice", scripted_ngspice(["Timestep too small; time = 1.8e-05", None], calls, 2.0))
    text = model.comparator_deck("h.spice", "c.spice", "k.spice", 1.08, 1.08)
    assert model.simulate(tmp_path, "comparator", text) == 2.0
    assert model.runs.SHUNT in calls[0] and model.runs.RETRY_SHUNT in calls[1]
    assert model.runs.SHUNT not in calls[1]
    assert (tmp_path / "comparator_stopped.log").read_text() == "log of call 1\n"


@pytest.mark.parametrize("outcomes, calls_made", [(["Error: no such vector vref", None], 1),
                                                  (["Timestep too small; a", "Timestep too small; b"], 2)])
def test_other_block_run_failures_and_a_second_stop_are_raised(tmp_path, monkeypatch, scripted_ngspice, outcomes,
                                                                 calls_made):
    calls = []
    monkeypatch.setattr(model.runs, "ngspice", scripted_ngspice(outcomes, calls))
    with pytest.raises(ValueError):
        model.simulate(tmp_path, "comparator", model.comparator_deck("h", "c", "k", 1.2, 1.2))
    assert len(calls) == calls_made


def test_a_deck_without_the_shunt_is_not_run_again(tmp_path, monkeypatch, scripted_ngspice):
    calls = []
    monkeypatch.setattr(model.runs, "ngspice", scripted_ngspice(["Timestep too small; a", None], calls))
    with pytest.raises(ValueError, match="Timestep too small"):
        model.simulate(tmp_path, "mirror", "* a deck\n.option method=gear\n")
    assert len(calls) == 1
