import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

# bench summaries that the tests report, shown at the end of the run
BENCH_SUMMARIES = []


def pytest_terminal_summary(terminalreporter):
    for line in BENCH_SUMMARIES:
        terminalreporter.write_line(line)


@pytest.fixture
def scripted_ngspice():
    """Makes a stand-in for runs.ngspice that keeps each deck it is given in calls, writes its log, and
    fails with each given message in turn, or returns cpu on None."""
    def make(outcomes, calls, cpu=1.0):
        def run(path, log, label):
            calls.append(path.read_text())
            log.write_text(f"log of call {len(calls)}\n")
            outcome = outcomes[len(calls) - 1]
            if outcome:
                raise ValueError(f"ngspice failed on {path} (exit 1): {outcome}; see {log.name}")
            return cpu
        return run
    return make
