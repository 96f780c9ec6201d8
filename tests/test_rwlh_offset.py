import pytest

import rwlh_offset_post
from rwlh_offset_post import levels, offset_mv

LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
rwlh_v = {rwlh}
rwlref_v = {rwlref}
vdda_ua = 3.27215
"""


def log(rwlh="0.385298", rwlref="0.387239"):
    return LOG.format(rwlh=rwlh, rwlref=rwlref)


# levels and offset

def test_offset_of_rwlh_below_rwlref_is_negative():
    rwlh, rwlref = levels(log())
    assert offset_mv(rwlh, rwlref) == pytest.approx(-1.941, abs=1e-6)


def test_offset_of_rwlh_above_rwlref_is_positive():
    rwlh, rwlref = levels(log(rwlh="0.387239", rwlref="0.385298"))
    assert offset_mv(rwlh, rwlref) == pytest.approx(1.941, abs=1e-6)


def test_levels_are_read_by_name_in_either_order():
    swapped = "rwlref_v = 0.387239\nrwlh_v = 0.385298\n"
    assert levels(swapped) == (0.385298, 0.387239)


def test_transient_fallback_is_refused():
    noted = "Warning: source stepping failed\nNote: Transient op started\n" + log()
    with pytest.raises(ValueError, match="transient fallback"):
        levels(noted)


@pytest.mark.parametrize("text, words", [
    ("rwlref_v = 0.387239\n", "lacks rwlh_v"),
    ("", "lacks rwlh_v, rwlref_v"),
    (log(rwlh="0.38x"), "not a number"),
    (log(rwlh="nan"), "not finite"),
    (log() + "rwlh_v = 0.3\n", "twice"),
])
def test_garbled_log_fails(text, words):
    with pytest.raises(ValueError, match=words):
        levels(text)


# the script in a run folder

def test_script_prints_the_offset_and_its_size(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rwlh_offset_post.main()
    out = capsys.readouterr().out
    assert "rwlh_offset_mv = -1.941\n" in out
    assert "rwlh_offset_abs_mv = 1.941\n" in out


def test_script_without_a_log_exits_with_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as ended:
        rwlh_offset_post.bench.run_main(rwlh_offset_post.main)
    assert ended.value.code == 1
    assert "cannot read" in capsys.readouterr().out
