"""Results of a run of frames, read off the macro's output pins or its DIS pulses."""

import dataclasses

import numpy as np

from . import edges, measure, stimulus

BITS = 7
COUNT_FIRST = 32
PEDESTAL = 4
OVERFLOW_CYCLES = stimulus.FRAME_CYCLES - COUNT_FIRST


@dataclasses.dataclass
class Result:
    index: int
    mac: int
    valid: int
    count: int
    ovf: int

    @property
    def error(self):
        """A frame is wrong if it does not strobe, overflows or decodes wrongly."""
        return not self.valid or bool(self.ovf) or round(self.count / 4) != self.mac


def _result_time(plan, index):
    """Middle of the frame's cycle 127, in seconds."""
    return (stimulus.edge_ns(plan.frame_edge(index) + stimulus.FRAME_CYCLES - 1) + stimulus.PERIOD_NS / 2) * 1e-9


def results(table, plan, vdd, indices=None):
    """VALID, COUNT and OVF of each frame (or of the frames listed), sampled in the middle of its cycle 127."""
    time, valid, ovf = measure.need(table, "time", "valid", "ovf")
    bits = measure.need(table, *(f"count{bit}" for bit in range(BITS)))
    found = []
    for index in range(len(plan.frames)) if indices is None else indices:
        when = _result_time(plan, index)
        level = [measure.level_at(time, bit, when, vdd / 2) for bit in bits]
        count = sum(value << bit for bit, value in enumerate(level))
        found.append(Result(index, plan.mac(index), measure.level_at(time, valid, when, vdd / 2), count,
                            measure.level_at(time, ovf, when, vdd / 2)))
    return found


def dis_results(table, plan, vdd):
    """Each frame's count from its DIS pulse, which the counter counts less one cycle.

    DIS rises at cycle 32 and falls at the first edge after the crossing, or at the next frame's cycle 0
    when INT never crossed (OVF). A pulse that is not a whole number of cycles, or that the record ends
    inside before cycle 127, is an error."""
    time, dis = measure.need(table, "time", "dis")
    time, dis = np.asarray(time, float), np.asarray(dis, float)
    rises = edges.crossings(time, dis, vdd / 2, rising=True)
    falls = edges.crossings(time, dis, vdd / 2, rising=False)
    period = stimulus.PERIOD_NS * 1e-9
    found = []
    for index in range(len(plan.frames)):
        begin = stimulus.edge_ns(plan.frame_edge(index) + COUNT_FIRST) * 1e-9
        end = stimulus.edge_ns(plan.frame_edge(index) + stimulus.FRAME_CYCLES) * 1e-9
        rise = rises[np.abs(rises - begin) < period / 4]
        if len(rise) != 1:
            raise ValueError(f"frame {index}: DIS does not rise once at cycle 32")
        fall = falls[(falls > rise[0]) & (falls < end + period / 4)]
        if not len(fall):
            if time[-1] < _result_time(plan, index):
                raise ValueError(f"frame {index}: the record ends before DIS fell")
            found.append(Result(index, plan.mac(index), 1, 2 ** BITS - 1, 1))
            continue
        width = (fall[0] - rise[0]) / period
        cycles = round(width)
        if abs(width - cycles) > 0.25:
            raise ValueError(f"frame {index}: DIS is high for {width:.2f} cycles, not a whole number")
        if cycles >= OVERFLOW_CYCLES:
            found.append(Result(index, plan.mac(index), 1, 2 ** BITS - 1, 1))
        else:
            found.append(Result(index, plan.mac(index), 1, max(0, cycles - 1 - PEDESTAL), 0))
    return found


def strobes(table, vdd):
    """How many times VALID rose."""
    (valid,) = measure.need(table, "valid")
    high = np.asarray(valid) > vdd / 2
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def frame_window(plan, index):
    """Start and end of a frame's 128 periods, in seconds, a quarter period before its edges."""
    start = stimulus.edge_ns(plan.frame_edge(index)) - stimulus.WINDOW_BEFORE_EDGE_NS
    return start * 1e-9, (start + stimulus.PERIOD_NS * stimulus.FRAME_CYCLES) * 1e-9


# The comparator decides at each falling edge of the count, half a period after the rising edge that
# the counter counts on, so a crossing just after the pedestal's fourth decision reads a residue of 0.
DECISION_PHASE = 0.5
# The comparator reads INT as it stands about 6 ns after the falling edge of CLK, 0.06 count. Copies of
# the comparator behind the macro's clock gate, each with its input falling through its reference at the
# count's slope 1 ns later than the last, read a crossing 5.6 ns after an edge as already below and one
# 6.6 ns after it as above at tt_27C_1v20; the same step lies at 5.2 ns at ff_70C_1v32 and 10.0 ns at
# ss_0C_1v08, within AGREEMENT_COUNTS of this value.
DECISION_DELAY = 6.1e-9
# Accept a residue this far outside the count it should give, because the comparator's kickback moves
# INT against VREF by about 0.2 mV, 0.04 count, for a few ns after each decision edge.
AGREEMENT_COUNTS = 0.05


def residue(table, plan, index, delay=DECISION_DELAY):
    """The count that a frame's discharge represents, to a fraction of a count, less the pedestal.

    INT falls through VREF x periods after the count's start edge (cycle 32). The comparator samples INT
    at the falling edges x = 0.5, 1.5, ... (each late by delay seconds) and the counter adds one for
    each sample above VREF, so the counter reads the integer part of x + 0.5 less the delay, and the
    residue is that value less the pedestal's 4. Its integer part is COUNT before the floor at 0."""
    time, integrator, reference = measure.need(table, "time", "int", "reference")
    time, integrator, reference = (np.asarray(values, float) for values in (time, integrator, reference))
    if len(time) < 2 or len(integrator) != len(time) or len(reference) != len(time):
        raise ValueError("INT and VREF need two or more samples, one for each time")
    if not (np.all(np.isfinite(integrator)) and np.all(np.isfinite(reference))) or np.any(np.diff(time) <= 0):
        raise ValueError("INT and VREF need finite values at rising times")
    period = stimulus.PERIOD_NS * 1e-9
    begin = stimulus.edge_ns(plan.frame_edge(index) + COUNT_FIRST) * 1e-9
    end = _result_time(plan, index)
    if not (time[0] <= begin and end <= time[-1]):
        raise ValueError(f"frame {index}: the record does not hold its count phase")
    above = integrator - reference
    if np.interp(begin, time, above) <= 0:
        raise ValueError(f"frame {index}: INT is not above VREF at the count's start edge")
    falls = edges.crossings(time, above, 0.0, rising=False)
    falls = falls[(falls > begin) & (falls < end)]
    if not len(falls):
        raise ValueError(f"frame {index}: INT never falls through VREF in its count")
    return float((falls[0] - delay - begin) / period + DECISION_PHASE - PEDESTAL)


def check_residue(value, result):
    """Raise unless a residue's integer part, floored at 0, is the frame's COUNT, or the residue lies
    within AGREEMENT_COUNTS of the count's bounds."""
    if result.ovf:
        raise ValueError(f"frame {result.index} overflowed, so it has no residue")
    low, high = (result.count, result.count + 1) if result.count else (-np.inf, 1)
    if not low - AGREEMENT_COUNTS <= value < high + AGREEMENT_COUNTS:
        raise ValueError(f"frame {result.index}: the residue {value:.3f} disagrees with COUNT {result.count}")
