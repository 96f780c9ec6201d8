"""Production gain trim of the column from counts at 0 and 16 active cells, and the decode of a trimmed part."""

import math
from dataclasses import dataclass
from numbers import Integral
from typing import Callable, Mapping, Tuple

CODE_MIN = 0
CODE_MAX = 15
CODE_START = 8
ROWS = 16
IDEAL_SLOPE = 64
SLOPE_LOW = 63
SLOPE_HIGH = 65
MAX_READINGS = 3

Reading = Mapping


def ratio(code):
    """Mirror ratio that a trim code selects (0.92 + 0.01 code)."""
    return 0.92 + 0.01 * code


def clamp(code):
    return max(CODE_MIN, min(CODE_MAX, code))


@dataclass(frozen=True)
class Sample:
    code: int
    count0: int
    count16: int

    @property
    def slope(self):
        return self.count16 - self.count0

    @property
    def in_band(self):
        return SLOPE_LOW <= self.slope <= SLOPE_HIGH


@dataclass(frozen=True)
class TrimResult:
    code: int
    slope: int
    readings: Tuple[Sample, ...]
    gain_error_pct: float


def _count(code, cells, value):
    if value is None:
        raise ValueError(f"code {code}: the count at {cells} cells is missing")
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"code {code}: the count at {cells} cells is not an integer ({value!r})")
    if value < 0:
        raise ValueError(f"code {code}: the count at {cells} cells is negative ({value})")
    return int(value)


def check_reading(code, reading, cells):
    """{cells: count} of one reading, a mapping that holds a count for each entry of cells.

    Raises ValueError naming the code and the fault."""
    if reading is None:
        raise ValueError(f"code {code}: the reading is missing")
    if not isinstance(reading, Mapping):
        raise ValueError(f"code {code}: a reading must be a mapping, got {type(reading).__name__}")
    extra = sorted(set(reading) - set(cells), key=str)
    if extra:
        raise ValueError(f"code {code}: the reading holds counts at {extra} cells, which were not asked")
    return {number: _count(code, number, reading.get(number)) for number in cells}


def sample(code, count0, count16):
    """Sample of one code, which fails if the 16-cell count is not above the 0-cell count."""
    if count16 <= count0:
        raise ValueError(
            f"code {code}: the 16-cell count ({count16}) is not above the 0-cell count ({count0}),"
            " so the pattern order looks swapped")
    return Sample(code, count0, count16)


def pick_code(slope):
    """Code whose ratio brings the slope read at code 8 closest to 64 counts."""
    wanted = IDEAL_SLOPE / slope * ratio(CODE_START)
    return clamp(math.floor((wanted - ratio(CODE_MIN)) / 0.01 + 0.5))


def best(samples):
    """Sample whose slope is nearest 64 counts.

    A tie goes to the slope below 64 (the lower gain), and then to the lower code, so the
    choice does not depend on the order of the samples."""
    return min(samples, key=lambda s: (abs(s.slope - IDEAL_SLOPE), s.slope > IDEAL_SLOPE, s.code))


def start_reading(result: TrimResult) -> Sample:
    """The one reading at code 8, where production starts, whose slope over 64 is the untrimmed gain."""
    start = [reading for reading in result.readings if reading.code == CODE_START]
    if len(start) != 1:
        raise ValueError(f"the trim holds {len(start)} readings at code {CODE_START}, not one")
    return start[0]


def trim(read: Callable[[int, Tuple[int, ...]], Reading]) -> TrimResult:
    """Set the trim code from at most three readings.

    read(code, cells) returns {cells: count} for each entry of cells, with that code applied. The
    0-cell count is read once, at code 8, and stands for every code: the trim moves it by 4 (ratio - 1)
    counts, at most 0.32 of a count across the codes."""
    samples = {}

    # read at code 8 and pick a code
    counts = check_reading(CODE_START, read(CODE_START, (16, 0)), (16, 0))
    count0 = counts[0]
    current = samples[CODE_START] = sample(CODE_START, count0, counts[16])

    def take(code):
        samples[code] = sample(code, count0, check_reading(code, read(code, (16,)), (16,))[16])
        return samples[code]

    code = pick_code(current.slope)
    if code not in samples:
        current = take(code)

    # step by one toward 64 counts
    while not current.in_band and len(samples) < MAX_READINGS:
        step = 1 if current.slope < SLOPE_LOW else -1
        code = clamp(current.code + step)
        if code in samples:
            break
        current = take(code)

    chosen = current if current.in_band else best(samples.values())
    error = abs(chosen.slope / IDEAL_SLOPE - 1) * 100
    return TrimResult(chosen.code, chosen.slope, tuple(samples.values()), error)


def decode(count, result: TrimResult):
    """The MAC that a trimmed part's COUNT stands for: 16 (COUNT - COUNT(0)) / S rounded to the nearest
    integer, a half upward, and held within 0 to 16, where COUNT(0) is the zero-cell count that the
    trim read at code 8 and S the slope at the code that it chose."""
    if isinstance(count, bool) or not isinstance(count, Integral) or count < 0:
        raise ValueError(f"COUNT must be a whole number of 0 or more, not {count!r}")
    if result.slope <= 0:
        raise ValueError(f"the trim's slope {result.slope} is not positive")
    zero = start_reading(result).count0
    return max(0, min(ROWS, math.floor(ROWS * (count - zero) / result.slope + 0.5)))
