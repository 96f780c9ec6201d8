"""Pin stimulus of a whole-column conversion: writes, frames and trim, as PWL sources."""

import dataclasses
import tomllib

PERIOD_NS = 100.0
FIRST_EDGE_NS = 50.0
FRAME_CYCLES = 128
POWER_UP_CYCLES = 80
RESET_RELEASE_EDGE = 2
FIRST_FRAME_EDGE = RESET_RELEASE_EDGE + POWER_UP_CYCLES
ROWS = 16
PINS = ["rst_n", "start", "wen", "wdata", *(f"waddr{bit}" for bit in range(4)), *(f"trim{bit}" for bit in range(4)),
        *(f"act{row}" for row in range(ROWS))]
# Runs stop an eighth of a period before a rising edge, and each frame's power window lies a quarter
# period before its edges, so the last frame's window ends inside the record.
STOP_BEFORE_EDGE_NS = PERIOD_NS / 8
WINDOW_BEFORE_EDGE_NS = PERIOD_NS / 4


@dataclasses.dataclass
class Frame:
    act: int
    write: int | None = None
    trim: int = 8


@dataclasses.dataclass
class Plan:
    """Weights written in the power-up wait, then frames back to back, each of them VALID."""

    frames: list
    weights: int
    start_edge: int = FIRST_FRAME_EDGE
    write_cycle: int = 5

    def frame_edge(self, index):
        """Edge number at which frame index begins its cycle 0."""
        return self.start_edge + FRAME_CYCLES * index

    def weights_of(self, index):
        """Weights that frame index reads: the pattern written in the wait or during an earlier frame."""
        weights = self.weights
        for frame in self.frames[:index]:
            if frame.write is not None:
                weights = frame.write
        return weights

    def mac(self, index):
        return bin(self.weights_of(index) & self.frames[index].act).count("1")

    @property
    def end_edge(self):
        return self.frame_edge(len(self.frames) - 1) + FRAME_CYCLES

    @property
    def stop_ns(self):
        """End of a run: after the last frame's cycle 127 and before the edge that would begin the next."""
        return edge_ns(self.end_edge) - STOP_BEFORE_EDGE_NS


def edge_ns(edge):
    return FIRST_EDGE_NS + PERIOD_NS * edge


def _check_word(value, bits, what):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 1 << bits:
        raise ValueError(f"{what} must be a whole number from 0 to {(1 << bits) - 1}, not {value!r}")
    return value


def load(path):
    """A plan from a TOML file: the weights written in the wait, and one [[frame]] table a frame."""
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the frame plan {path}: {error}") from None
    return plan(table)


def plan(table):
    if set(table) - {"weights", "frame"} or "weights" not in table or not table.get("frame"):
        raise ValueError("a frame plan holds the weights written in the wait and one [[frame]] table a frame, and nothing else")
    frames = []
    for number, entry in enumerate(table["frame"]):
        unknown = set(entry) - {"act", "write", "trim"}
        if unknown or "act" not in entry:
            raise ValueError(f"frame {number} needs act and may have write and trim, not {sorted(unknown)}")
        write = entry.get("write")
        frames.append(Frame(_check_word(entry["act"], ROWS, f"frame {number} act"),
                            None if write is None else _check_word(write, ROWS, f"frame {number} write"),
                            _check_word(entry.get("trim", 8), 4, f"frame {number} trim")))
    return Plan(frames, _check_word(table["weights"], ROWS, "weights"))


class _Wave:
    """One PWL source whose level changes only half a period before a rising edge."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    def set(self, edge, level):
        if level == self.points[-1][1]:
            return
        time = edge_ns(edge) - PERIOD_NS / 2
        if time <= self.points[-1][0]:
            raise ValueError(f"stimulus changes out of order at edge {edge}")
        self.points += [(time, self.points[-1][1]), (time + 0.2, level)]

    def text(self, name, node):
        """The source at the pin's own level, since a resistor drives the pin."""
        if len(self.points) == 1:
            return f"v{name} {node} 0 {'{vdd_dig}' if self.points[0][1] else '0'}"
        pairs = " ".join(f"{time:g}n {'{vdd_dig}' if level else '0'}" for time, level in self.points)
        return f"v{name} {node} 0 pwl({pairs})"


def _write_burst(waves, first_edge, pattern):
    for row in range(ROWS):
        edge = first_edge + row
        waves["wen"].set(edge, 1)
        waves["wdata"].set(edge, pattern >> row & 1)
        for bit in range(4):
            waves[f"waddr{bit}"].set(edge, row >> bit & 1)
    waves["wen"].set(first_edge + ROWS, 0)


def sources(plan):
    """The PWL sources, on nodes s_PIN, that drive the macro's digital pins through pin_drivers()."""
    waves = {name: _Wave() for name in PINS}
    for bit in range(4):
        waves[f"trim{bit}"] = _Wave(plan.frames[0].trim >> bit & 1)
    # Assert RST_N by an edge at 0.1 ns rather than holding it low from 0. d_cosim runs the logic on an
    # input event only, so until then its outputs rest at 0, RST is open and INT floats at 0 V under the
    # comparator's first clock, where Newton failed in mismatch samples.
    waves["rst_n"] = _Wave(1)
    waves["rst_n"].points += [(0.1, 1), (0.3, 0)]
    waves["rst_n"].set(RESET_RELEASE_EDGE, 1)
    _write_burst(waves, RESET_RELEASE_EDGE + 1, plan.weights)

    for index, frame in enumerate(plan.frames):
        edge = plan.frame_edge(index)
        waves["start"].set(edge, 1)
        for row in range(ROWS):
            waves[f"act{row}"].set(edge, frame.act >> row & 1)
        for bit in range(4):
            waves[f"trim{bit}"].set(edge, frame.trim >> bit & 1)
        if frame.write is not None:
            _write_burst(waves, edge + plan.write_cycle, frame.write)
    waves["start"].set(plan.frame_edge(len(plan.frames) - 1) + 1, 0)
    return [wave.text(f"s_{name}", f"s_{name}") for name, wave in waves.items()]


def deck_lines(plan):
    """Sources and the tran length, as lines for a deck."""
    return [*sources(plan), f".param t_stop={plan.stop_ns:g}n"]


def pin_drivers():
    """1 kOhm, about the output resistance of a small kit driver, from each source node s_PIN onto the macro's pin.

    A resistor rather than a kit inverter: the pins feed the logic's bridge, which draws no current, and
    an inverter a pin made a tenth of the devices evaluated at every Newton iteration."""
    return [f"rpin_{name} s_{name} {name} 1k" for name in PINS]
