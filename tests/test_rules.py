"""Tests of the latch-up and wide-metal measures."""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import rules

ROOT = Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

# tie and a small Metal1 square, far from everything else
TIE = [(ACTIV, (-100, -100, -99, -99)), (PSD, (-100.5, -100.5, -98.5, -98.5))]
SPARE_METAL = [(METAL1, (-100, 100, -99.8, 100.2))]


def write_gds(path, shapes, tops=("top",)):
    """Write boxes given as (layer, (x1, y1, x2, y2) in um) into the first of the named top cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, (x1, y1, x2, y2) in shapes:
        cells[0].shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    for cell in cells[1:]:
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def counts(tmp_path, shapes):
    return rules.measure(write_gds(tmp_path / "case.gds", shapes))


def pair(layer, width, space, run, neighbour=0.2, length=None):
    """A wide line of width and run, and a line of neighbour width beside it at space."""
    length = length or run
    return [(layer, (0, 0, width, run)), (layer, (width + space, 0, width + space + neighbour, length))]


# Metal1 space, width and run
@pytest.mark.parametrize(
    "width, space, run, expected",
    [
        (0.31, 0.21, 5, 1),
        (0.31, 0.23, 5, 0),
        (0.29, 0.21, 5, 0),
        (0.31, 0.21, 0.9, 0),
        (0.31, 0.21, 1.1, 1),
    ],
)
def test_metal1_wide_space(tmp_path, width, space, run, expected):
    shapes = TIE + pair(METAL1, width, space, run, length=5)
    assert counts(tmp_path, shapes) == (0, expected)


# Metal2 and Metal4 space
@pytest.mark.parametrize("layer", [METAL2, METAL4])
@pytest.mark.parametrize("width, space, expected", [(0.4, 0.23, 1), (0.4, 0.25, 0), (0.35, 0.23, 0)])
def test_upper_metal_wide_space(tmp_path, layer, width, space, expected):
    shapes = TIE + SPARE_METAL + pair(layer, width, space, 5)
    assert counts(tmp_path, shapes) == (0, expected)


# 10 um width and run
@pytest.mark.parametrize("space, length, expected", [(0.59, 11, 1), (0.61, 11, 0), (0.59, 9, 0)])
def test_very_wide_space(tmp_path, space, length, expected):
    shapes = TIE + SPARE_METAL + pair(METAL2, 10.5, space, 11, length=length)
    assert counts(tmp_path, shapes) == (0, expected)


# TopMetal2 space and run
@pytest.mark.parametrize("space, run, expected", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 49, 0), (4.9, 51, 1)])
def test_top_metal_space(tmp_path, space, run, expected):
    shapes = TIE + SPARE_METAL + pair(TOPMETAL2, 5.5, space, run, neighbour=2, length=60)
    assert counts(tmp_path, shapes) == (0, expected)


def test_two_wide_lines_count_once(tmp_path):
    shapes = TIE + [(METAL1, (0, 0, 0.4, 5)), (METAL1, (0.61, 0, 1.0, 5))]
    assert counts(tmp_path, shapes) == (0, 1)


def test_notch_beside_wide_arm(tmp_path):
    shapes = TIE + [(METAL1, (0, 0, 0.4, 5)), (METAL1, (0.61, 0, 0.81, 5)), (METAL1, (0, 0, 0.81, 0.3))]
    assert counts(tmp_path, shapes) == (0, 1)


# N+ reach from a tie at (0, 0) to (1, 1)
NEAR_TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1.5, 1.5))] + SPARE_METAL


@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
def test_n_plus_along_axis(tmp_path, reach, expected):
    shapes = NEAR_TIE + [(ACTIV, (5, 0, 1 + reach, 1))]
    assert counts(tmp_path, shapes) == (expected, 0)


@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
def test_n_plus_on_diagonal(tmp_path, reach, expected):
    corner = 1 + round(reach / math.sqrt(2), 3)
    shapes = NEAR_TIE + [(ACTIV, (corner - 0.5, corner - 0.5, corner, corner))]
    assert counts(tmp_path, shapes) == (expected, 0)


def test_n_plus_partly_in_reach(tmp_path):
    shapes = NEAR_TIE + [(ACTIV, (3, 0, 40, 1))]
    assert counts(tmp_path, shapes) == (1, 0)


def test_n_plus_in_nwell(tmp_path):
    shapes = TIE + SPARE_METAL + [(NWELL, (0, 0, 10, 10)), (ACTIV, (2, 2, 8, 8))]
    assert counts(tmp_path, shapes) == (0, 0)


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = SPARE_METAL + [(NWELL, (-2, -2, 3, 3)), (ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1.5, 1.5))]
    assert counts(tmp_path, shapes + [(ACTIV, (5, 0, 6, 1))]) == (1, 0)


def test_p_plus_is_a_tie(tmp_path):
    shapes = TIE + SPARE_METAL + [(ACTIV, (0, 0, 5, 5)), (PSD, (-0.5, -0.5, 5.5, 5.5))]
    assert counts(tmp_path, shapes) == (0, 0)


@pytest.mark.parametrize("far_first", [False, True])
def test_far_area_is_the_one_flagged(tmp_path, far_first):
    near, far = (ACTIV, (5, 0, 6, 1)), (ACTIV, (30, 0, 31, 1))
    shapes = NEAR_TIE + ([far, near] if far_first else [near, far])
    _, dbu, regions = rules.load(write_gds(tmp_path / "case.gds", shapes))
    _, _, flagged = rules.latchup(regions, dbu)
    assert [polygon.bbox().to_dtype(dbu) for polygon in flagged.each()] == [db.DBox(30, 0, 31, 1)]


# Inputs with nothing to judge
def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no GDS file"):
        rules.measure(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream")
    with pytest.raises(ValueError, match="cannot read"):
        rules.measure(path)


@pytest.mark.parametrize(
    "shapes, missing", [(SPARE_METAL, "Activ"), (TIE, "Metal1")], ids=["without Activ", "without Metal1"]
)
def test_layer_missing(tmp_path, shapes, missing):
    with pytest.raises(ValueError, match=f"no {missing} shapes"):
        counts(tmp_path, shapes)


def test_two_top_cells(tmp_path):
    path = write_gds(tmp_path / "case.gds", TIE + SPARE_METAL, tops=("top", "other"))
    with pytest.raises(ValueError, match="2 top cells"):
        rules.measure(path)


# Command line
def run_command(path):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "rules.py"), str(path)], capture_output=True, text=True, cwd=ROOT
    )


def test_command_prints_figures(tmp_path):
    path = write_gds(tmp_path / "case.gds", NEAR_TIE + [(ACTIV, (30, 0, 31, 1))])
    result = run_command(path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["latchup_violations = 1", "wide_metal_violations = 0"]
    assert "Metal5: no shapes, nothing to check" in result.stdout


def test_command_fails_on_missing_file(tmp_path):
    result = run_command(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert result.stdout.strip().startswith("error: no GDS file")
