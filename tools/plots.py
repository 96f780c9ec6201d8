"""Draws the datasheet's curves from the run folders of the last signoff run."""

import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settle_post  # noqa: E402
from column_tally import measure, stimulus  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "column_tally" / "spec"
CORNERS = ["tt_27C_1v20", "ss_0C_1v08", "ff_70C_1v32", "sf_0C_1v08", "fs_0C_1v08"]
DRIFT_POINTS = [("0c_1v08", "0 C, 1.08 V"), ("0c_1v32", "0 C, 1.32 V"), ("70c_1v08", "70 C, 1.08 V"),
                ("70c_1v32", "70 C, 1.32 V")]


def source(*parts):
    path = RUNS.joinpath(*parts)
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make signoff first")
    return path


def save(figure, target, origin):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target} from {origin}")


def figures(text, name):
    """Every value printed as 'name = number' in a log."""
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", text)]


def conversion(target):
    """INT and VREF over the frames of the conversion bench at tt_27C_1v20."""
    path = source("conversion", "tt_27C_1v20", "conversion.txt")
    table = measure.read_table(path)
    plan = stimulus.load(ROOT / "tests" / "cases" / "conversion_frames.toml")
    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    axis.plot(table["time"] * 1e6, table["int"], label="INT", linewidth=0.8)
    axis.plot(table["time"] * 1e6, table["reference"], label="VREF", linewidth=0.8)
    for index in range(len(plan.frames)):
        start = stimulus.edge_ns(plan.frame_edge(index)) * 1e-3
        axis.axvline(start, color="grey", linewidth=0.4)
        axis.text(start + 0.3, 0.75, f"MAC {plan.mac(index)}", fontsize=7)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Conversion bench, tt_27C_1v20, extracted core", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, target, path)


def sweep_counts(text, source_name):
    """{code: {cells: COUNT}} of the lines 'SOURCE at code C: COUNT(N) = X' in a sweep log."""
    found = {}
    pattern = rf"(?m)^{source_name} at code (\d+): COUNT\((\d+)\) = (\d+)$"
    for code, cells, count in re.findall(pattern, text):
        found.setdefault(int(code), {})[int(cells)] = int(count)
    return found


def sweep(target):
    """COUNT and its distance from the endpoint line against active cells after trim: the model at every
    corner (sweep bench), the transistors at tt_27C_1v20 (transistor sweep bench)."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), dpi=100, sharex=True)
    cells = list(range(17))
    for corner in CORNERS:
        path = source("sweep", corner, "command.log")
        text = path.read_text()
        trimmed = figures(text, "model_trim_code")
        counts = sweep_counts(text, "model").get(int(trimmed[0]) if trimmed else -1, {})
        if sorted(counts) != cells:
            raise SystemExit(f"{path} holds no model counts at 0 to 16 cells at the model's trim code")
        line = [(counts[16] - counts[0]) / 16 * n + counts[0] for n in cells]
        top.plot(cells, [counts[n] for n in cells], "-", linewidth=0.8, label=f"model, {corner}")
        bottom.plot(cells, [(counts[n] - line[n]) / ((counts[16] - counts[0]) / 16) for n in cells], "-",
                    linewidth=0.8)
        if corner == "tt_27C_1v20":
            path = source("transistor_sweep", corner, "command.log")
            transistors = sweep_counts(path.read_text(), "transistors")
            if len(transistors) != 1:
                raise SystemExit(f"{path} holds no transistor counts")
            counts = next(iter(transistors.values()))
            line = [(counts[16] - counts[0]) / 16 * n + counts[0] for n in cells]
            top.plot(cells, [counts[n] for n in cells], "ko", markersize=3, label="transistors, tt_27C_1v20")
            bottom.plot(cells, [(counts[n] - line[n]) / ((counts[16] - counts[0]) / 16) for n in cells], "ko",
                        markersize=3)
    top.set_ylabel("COUNT")
    top.legend(fontsize=6)
    top.set_title("Sweep bench after trim, extracted core", fontsize=9)
    bottom.set_xlabel("active cells")
    bottom.set_ylabel("INL (cells)")
    save(figure, target, RUNS / "sweep")


def settling(target):
    """I(OUTP) after the ninth row switches on at ss_0C_1v08, with the 1% band about its final value."""
    path = source("settle", "ss_0C_1v08", "settle.txt")
    table = measure.read_table(path)
    settle, start = settle_post.settle_ns(table)
    time = (table["time"] - start) * 1e9
    current = table["i_outp"] * 1e9
    final = current[-1]
    shown = (time > -50) & (time < 600)
    figure, axis = plt.subplots(figsize=(4.5, 3), dpi=100)
    axis.plot(time[shown], current[shown], linewidth=0.8, label="I(OUTP)")
    for edge in (1 - settle_post.BAND, 1 + settle_post.BAND):
        axis.axhline(final * edge, color="grey", linewidth=0.5, linestyle="--")
    axis.axvline(settle, color="grey", linewidth=0.5)
    axis.text(settle + 10, final * 0.96, f"{settle:.1f} ns", fontsize=7)
    axis.set_xlabel("time after the ninth EN edge (ns)")
    axis.set_ylabel("nA")
    axis.set_title("8 to 9 cells, ss_0C_1v08, extracted core", fontsize=9)
    save(figure, target, path)


def ratio_histogram(target):
    """The column-to-reference ratio at code 8 over the 30 mismatch samples at tt_27C_1v20."""
    logs = sorted(RUNS.glob("ratio/tt_27C_1v20_sample_*/run.log"))
    if len(logs) != 30:
        raise SystemExit(f"{RUNS / 'ratio'} holds {len(logs)} mismatch samples, not 30: run make signoff first")
    ratios = []
    for log in logs:
        found = figures(log.read_text(), "ratio")
        if not found:
            raise SystemExit(f"{log} prints no ratio")
        ratios.append(found[-1])
    spread = statistics.pstdev(ratios) / statistics.mean(ratios)
    figure, axis = plt.subplots(figsize=(4, 3), dpi=100)
    axis.hist(ratios, bins=12, edgecolor="white")
    axis.set_xlabel("ratio at code 8, before trim")
    axis.set_ylabel("samples")
    axis.set_title(f"30 mismatch samples, tt_27C_1v20, sigma/mean {spread:.4f}", fontsize=9)
    save(figure, target, RUNS / "ratio")


def drift(target):
    """The trimmed ratio at the four ends of temperature and supply, against its value at the trim point."""
    figure, axis = plt.subplots(figsize=(4.5, 3), dpi=100)
    for corner in CORNERS:
        path = source("drift", corner, "command.log")
        text = path.read_text()
        trimmed = figures(text, "ratio_trim")
        values = [figures(text, f"ratio_{point}") for point, _ in DRIFT_POINTS]
        if len(trimmed) != 1 or any(len(value) != 1 for value in values):
            raise SystemExit(f"{path} lacks ratio_trim or one of the four ends")
        axis.plot(range(4), [(value[0] / trimmed[0] - 1) * 100 for value in values], "o-", markersize=3,
                  linewidth=0.8, label=corner)
    axis.set_xticks(range(4), [label for _, label in DRIFT_POINTS], fontsize=7)
    axis.set_ylabel("ratio drift after trim (%)")
    axis.set_title("Drift bench, extracted core", fontsize=9)
    axis.legend(fontsize=6)
    save(figure, target, RUNS / "drift")


if __name__ == "__main__":
    doc = ROOT / "doc"
    conversion(doc / "conversion.png")
    sweep(doc / "sweep.png")
    settling(doc / "settling.png")
    ratio_histogram(doc / "ratio_histogram.png")
    drift(doc / "drift.png")
