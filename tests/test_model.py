"""The real-number model in Icarus on known parameters, and its failures."""

import shutil
import subprocess

import pytest

from column_tally import model

VDD = 1.2
CELLS = (16, 12, 8, 4, 1, 0)


def ideal_parameters():
    """A column with exact unit currents, the nominal ratios, no output conductance and no offsets."""
    parameters = {"vr_fraction": 0.32, "vrst_offset_v": 0.0, "comparator_offset_v": 0.0, "pedestal_units": 1.0,
                  "reference_units": 4.0, "nmos_ratio": 1.0}
    for cells in range(17):
        parameters[f"cell_units_{cells}"] = float(cells)
        parameters[f"column_level_{cells}"] = 1.0
    for code in model.CODES:
        parameters[f"column_ratio_code_{code}"] = 0.92 + 0.01 * code
    for index, level in enumerate(model.LEVELS):
        parameters[f"window_v_{index}"] = level
        for prefix in ("column_window_16", "column_window_0", "nmos_window"):
            parameters[f"{prefix}_{index}"] = 1.0
    for cells in model.FRAME_CELLS:
        parameters[f"column_extra_{cells}"] = 0.0
        parameters[f"nmos_extra_{cells}"] = 0.0
    return parameters


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    print("compiling the model sweep testbench", flush=True)
    return {"plain": model.build(folder), "gain": model.build(folder, {"GAIN_ERROR": 0.02}),
            "offset_up": model.build(folder, {"OFFSET": 0.010}), "offset_down": model.build(folder, {"OFFSET": -0.010})}


@pytest.fixture
def ideal_file(tmp_path):
    path = tmp_path / "column_params.txt"
    model.write_parameters(path, ideal_parameters())
    return path


def test_ideal_parameters_give_four_counts_a_cell(images, ideal_file):
    counts = model.sweep(images["plain"], ideal_file, 8, tuple(range(16, -1, -1)), VDD)
    assert counts == {cells: 4 * cells for cells in range(17)}


def test_code_moves_the_slope_by_its_ratio(images, ideal_file):
    # code 0 is a ratio of 0.92: 17 units keep INT above VR for 62.6 cycles, so 63 counts less the pedestal's 4
    counts = model.sweep(images["plain"], ideal_file, 0, (16, 0), VDD)
    assert counts == {16: 59, 0: 0}


def test_gain_error_of_two_percent_adds_about_one_count_at_16_cells(images, ideal_file):
    counts = model.sweep(images["gain"], ideal_file, 8, (16, 0), VDD)
    assert counts == {16: 65, 0: 0}


@pytest.mark.parametrize("image, shift", [("offset_up", -2), ("offset_down", 2)])
def test_comparator_offset_shifts_every_count_alike(images, ideal_file, image, shift):
    # 10 mV is two counts of 5 mV: a threshold above VR ends the count two cycles early
    counts = model.sweep(images[image], ideal_file, 8, CELLS[:-1], VDD)
    assert counts == {cells: 4 * cells + shift for cells in CELLS[:-1]}


def test_offset_from_the_file_acts_as_the_parameter(images, tmp_path):
    parameters = ideal_parameters()
    parameters["comparator_offset_v"] = 0.010
    path = tmp_path / "offset.txt"
    model.write_parameters(path, parameters)
    assert model.sweep(images["plain"], path, 8, (16, 4), VDD) == {16: 62, 4: 14}


def test_nmos_output_conductance_bends_the_line(images, tmp_path):
    # A discharge current of 1 + 0.5 (v - 0.2) over INT = VR + v slows most near VR, so the middle of
    # the line bows up: 16 cells discharge in 2 ln(1.07 / 0.9) / 0.34 = 1.018 of the ideal time,
    # 8 cells in 2 ln(0.99 / 0.9) / 0.18 = 1.059 of it.
    parameters = ideal_parameters()
    for index, level in enumerate(model.LEVELS):
        parameters[f"nmos_window_{index}"] = 1.0 + 0.5 * (level - model.MIDDLE)
    path = tmp_path / "bent.txt"
    model.write_parameters(path, parameters)
    assert model.sweep(images["plain"], path, 8, (16, 8, 0), VDD) == {16: 65, 8: 34, 0: 0}


@pytest.mark.parametrize("prefix, shift", [("nmos_extra", -1), ("column_extra", 1)])
def test_frame_extra_charge_of_one_count_moves_every_count_by_one(images, tmp_path, prefix, shift):
    # one count is 4 unit-cycles; the NMOS charge removes it, the column's adds it
    parameters = ideal_parameters()
    for cells in model.FRAME_CELLS:
        parameters[f"{prefix}_{cells}"] = 4.0
    path = tmp_path / "extra.txt"
    model.write_parameters(path, parameters)
    assert model.sweep(images["plain"], path, 8, (16, 10, 3), VDD) == {16: 64 + shift, 10: 40 + shift, 3: 12 + shift}


def test_frame_extra_charge_is_read_between_the_frames_run(images, tmp_path):
    # 8 unit-cycles at 8 cells and none at 12 give 4 unit-cycles, one count, at 10 cells
    parameters = ideal_parameters()
    parameters["nmos_extra_8"] = 8.0
    path = tmp_path / "extra.txt"
    model.write_parameters(path, parameters)
    assert model.sweep(images["plain"], path, 8, (16, 10, 8), VDD) == {16: 64, 10: 39, 8: 30}


def test_defaults_run_without_a_file(images):
    arguments = ["vvp", "-n", str(images["plain"]), "+code=8", "+cells=16,0"]
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout
    counts = model.frame_counts(done.stdout, [16, 0])
    assert 60 <= counts[16] <= 66 and counts[0] <= 1


def test_missing_file_fails(images, tmp_path):
    with pytest.raises(ValueError, match="cannot open the parameter file"):
        model.sweep(images["plain"], tmp_path / "absent.txt", 8, (16,), VDD)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("nmos_ratio 1", "nmos_ratio one"), "not a name and a number"),
    (lambda text: text.replace("pedestal_units 1\n", "pedestal_units 1 2\n"), "not a name and a number"),
    (lambda text: text.replace("reference_units 4\n", ""), "lacks reference_units"),
    (lambda text: text + "cell_units_3 3\n", "gives cell_units_3 twice"),
    (lambda text: text + "cell_units_17 17\n", "names no parameter"),
    (lambda text: text.replace("window_v_3 0.3", "window_v_3 0.1"), "window levels do not rise"),
])
def test_garbled_file_fails(images, ideal_file, change, message):
    ideal_file.write_text(change(ideal_file.read_text()))
    with pytest.raises(ValueError, match=message):
        model.sweep(images["plain"], ideal_file, 8, (16,), VDD)
