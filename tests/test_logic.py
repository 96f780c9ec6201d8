import re
import shutil
import subprocess
from pathlib import Path

import pytest

import conftest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tally_ctrl.sv"


def tool(name):
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not on PATH, so this check cannot run")
    return found


def test_bench_and_reset_test_pass_in_icarus(tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", image, RTL, ROOT / "tests" / "logic" / "tb_tally_ctrl.sv"], check=True)
    done = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True, timeout=300)
    print(done.stdout)
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert done.returncode == 0 and summary, "the bench ended without its summary line"
    assert int(summary[1]) > 0 and int(summary[2]) == 0, done.stdout
    for start in (95, 96):
        assert f"frame after a burst from cycle {start}:" in done.stdout, f"no burst from cycle {start} was checked"
    conftest.BENCH_SUMMARIES.append(f"RTL bench of tally_ctrl: {summary[1]} checks passed, {summary[2]} failed")


def test_synthesises_without_latches(tmp_path):
    report = tmp_path / "stat.txt"
    done = subprocess.run([tool("yosys"), "-q", "-p", f"read_slang {RTL}; synth -top tally_ctrl; tee -o {report} stat"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    text = report.read_text()
    assert "DFF" in text.upper()
    assert not re.search(r"\$_?D?LATCH", text, re.I), text
