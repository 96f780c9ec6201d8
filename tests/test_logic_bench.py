import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import conftest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"

# load the script by path, since benches/logic/ is a folder of the same name
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def bench_output(frames=347, checks=184665, failures=0, extra=""):
    return ("reset test: RST_N low for 3 cycles\n"
            "frame 1: trim 8, ACT f96e, weights 9fd0, MAC 5, COUNT 20, decoded 5, OVF 0\n"
            f"{extra}frames = {frames}\nchecks = {checks}\nfailures = {failures}\n")


def test_summary_with_failures_is_a_figure():
    text = bench_output(failures=3, extra="FAIL at 21100 ns: VALID 0 where the reference gives 1\n")
    figures = logic_bench.judge(logic_bench.summary(text))
    assert figures == {"frames": 347, "checks": 184665, "failures": 3}


def test_clean_summary_passes():
    assert logic_bench.judge(logic_bench.summary(bench_output()))["failures"] == 0


def test_missing_failures_line_fails():
    text = bench_output().replace("failures = 0\n", "")
    with pytest.raises(logic_bench.BenchError, match="0 lines of failures"):
        logic_bench.summary(text)


def test_empty_output_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary("")


def test_garbled_or_repeated_summary_fails():
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.summary(bench_output().replace("failures = 0", "failures = none"))
    with pytest.raises(logic_bench.BenchError, match="2 lines of checks"):
        logic_bench.summary(bench_output() + "checks = 5\n")


def test_too_few_checks_fails():
    with pytest.raises(logic_bench.BenchError, match="checks, fewer than"):
        logic_bench.judge(logic_bench.summary(bench_output(checks=logic_bench.MIN_CHECKS - 1)))


def test_too_few_frames_fails():
    with pytest.raises(logic_bench.BenchError, match="frames, fewer than"):
        logic_bench.judge(logic_bench.summary(bench_output(frames=0)))


def test_missing_source_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "SOURCES", logic_bench.SOURCES + [ROOT / "rtl" / "absent_model.sv"])
    with pytest.raises(logic_bench.BenchError, match="absent_model.sv"):
        logic_bench.main()


def test_real_bench_has_no_failures(tmp_path):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH, so the logic bench cannot run")
    print("running benches/logic.py", flush=True)
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=600,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = logic_bench.summary(done.stdout)
    assert figures["failures"] == 0, done.stdout
    assert figures["frames"] >= logic_bench.MIN_FRAMES and figures["checks"] >= logic_bench.MIN_CHECKS
    assert re.search(r"(?m)^vvp: end .* s of CPU$", done.stdout)
    assert re.search(r"(?m)^frames after a burst: 96 in place, 32 with old or new rows, 32 after next$", done.stdout)
    conftest.BENCH_SUMMARIES.append(f"logic bench around the model: {figures['frames']} frames, "
                                    f"{figures['checks']} checks, {figures['failures']} failures")
