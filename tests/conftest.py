import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

# bench summaries that the tests report, shown at the end of the run
BENCH_SUMMARIES = []


def pytest_terminal_summary(terminalreporter):
    for line in BENCH_SUMMARIES:
        terminalreporter.write_line(line)
