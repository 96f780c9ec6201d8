import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / "decode" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run = load("run")
decode = load("decode")

LOG = """decode at tt_27C_1v20, sample 3
decode: code 7, COUNT(0) 1 at code 8, slope 64; counts 1 5 9 13 17 21 25 30 34 37 41 45 49 53 57 61 65; wrong at no cell count
code = 7
gain_error_pct = 0
count_zero = 1
decode_errors = 0
"""


def folder(tmp_path, number, text):
    path = tmp_path / f"tt_27C_1v20_sample_{number}"
    path.mkdir()
    if text is not None:
        (path / "command.log").write_text(text)
    return path


def test_sample_row_reads_the_bench_line(tmp_path):
    row = run.sample_row(folder(tmp_path, 3, LOG))
    assert row == ["3", "7", "1", "64", "0.00", "1 5 9 13 17 21 25 30 34 37 41 45 49 53 57 61 65", "no cell count"]


def test_sample_row_keeps_the_wrong_cell_counts(tmp_path):
    text = LOG.replace("wrong at no cell count", "wrong at 1, 2").replace("decode_errors = 0", "decode_errors = 2")
    assert run.sample_row(folder(tmp_path, 4, text))[-1] == "1, 2"


@pytest.mark.parametrize("text", [None, "", LOG.replace("gain_error_pct = 0\n", ""), LOG.replace("slope 64", "slope x")])
def test_sample_row_of_a_failed_or_garbled_run_is_failed(tmp_path, text):
    assert run.sample_row(folder(tmp_path, 5, text))[-1] == "failed"


def test_decoded_compares_with_the_datasheet_rule():
    from column_tally.trim import Sample, TrimResult
    result = TrimResult(7, 64, (Sample(8, 1, 63), Sample(7, 1, 65)), 0.0)
    counts = {0: 1, 1: 5, 2: 9, 8: 34, 16: 65}
    assert decode.decoded(result, counts) == {0: 0, 1: 1, 2: 2, 8: 8, 16: 16}
    # a part whose zero count fell to the floor reads one cell low at two cells
    floored = TrimResult(15, 61, (Sample(8, 0, 58), Sample(15, 0, 61)), 4.69)
    assert decode.decoded(floored, {2: 4, 1: 0})[2] == 1


def test_table_pads_each_column_to_its_widest_cell():
    from column_tally.tables import simple_table
    assert simple_table(["A", "Bee"], [["long", "1"], ["x", "22"]]) == [
        "====  ===", "A     Bee", "====  ===", "long  1", "x     22", "====  ==="]
    with pytest.raises(ValueError, match="2 cells"):
        simple_table(["A", "Bee"], [["only one"]])
