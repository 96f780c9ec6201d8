import importlib
import itertools
import math

import pytest

from column_tally.trim import Sample, TrimResult, best, check_reading, decode, pick_code, ratio, start_reading, trim


class Column:
    """Counts of an ideal column at a given raw gain, one conversion after another.

    Each conversion reads floor(base + phase + 4 N gain ratio), where phase steps through a
    fixed list, so a reading can land a count either side of the ideal slope."""

    def __init__(self, gain, phases=(0.5,), base=3):
        self.gain = gain
        self.phases = list(phases)
        self.base = base
        self.conversions = 0
        self.codes = []

    def convert(self, cells, code):
        phase = self.phases[self.conversions % len(self.phases)]
        self.conversions += 1
        return math.floor(self.base + phase + 4 * cells * self.gain * ratio(code))

    def __call__(self, code, cells):
        assert 0 <= code <= 15, f"code {code} asked outside 0..15"
        self.codes.append(code)
        return {number: self.convert(number, code) for number in sorted(cells)}


def report(name, result):
    steps = ", ".join(f"code {s.code}: {s.slope}" for s in result.readings)
    print(f"{name}: {steps} -> code {result.code}, slope {result.slope}, "
          f"gain error {result.gain_error_pct:.2f}%")


def test_gain_0977_picks_code_10():
    # slope 62.5 at code 8 reads 63, and code 10 (ratio 1.02) is nearest 64 counts
    column = Column(0.977, phases=(0.0, 0.5, 0.5))
    result = trim(column)
    report("gain 0.977", result)
    assert result.readings[0].slope == 63
    assert result.code == 10
    assert result.slope == 64
    assert len(result.readings) == 2
    assert result.gain_error_pct == pytest.approx(0.0)


def test_gain_error_is_percent_of_64():
    # code 8 reads 65, code 6 reads 65 again and is in band
    result = trim(lambda code, cells: {number: 4 + 65 * (number == 16) for number in cells})
    report("slope 65 throughout", result)
    assert [s.code for s in result.readings] == [8, 6]
    assert result.code == 6
    assert result.gain_error_pct == pytest.approx(100 / 64)


def test_gain_1000_needs_one_reading():
    column = Column(1.0)
    result = trim(column)
    report("gain 1.000", result)
    assert column.codes == [8]
    assert (result.code, result.slope, result.gain_error_pct) == (8, 64, 0.0)


@pytest.mark.parametrize("gain, code, in_band", [(1.087, 0, True), (0.93, 15, True), (0.90, 15, False),
                                                   (1.15, 0, False)],
                         ids=["needs code 0", "needs code 15", "clamped below", "clamped above"])
def test_gain_at_and_beyond_the_ends_of_the_range(gain, code, in_band):
    column = Column(gain)
    result = trim(column)
    report(f"gain {gain:.3f}", result)
    assert result.code == code
    assert all(0 <= c <= 15 for c in column.codes)
    assert len(result.readings) <= 3
    assert (63 <= result.slope <= 65) == in_band


def test_rounded_slope_two_steps_off_is_fixed_by_one_step():
    # true slope 63.9 at code 8 reads 63, so code 10 is picked, two steps above the best
    # code 8; code 10 then reads 66, and one step down to 9 reads 65
    column = Column(63.9 / 64, phases=(0.05, 0.05, 0.9, 0.5))
    result = trim(column)
    report("gain 0.998, two steps off", result)
    assert [s.code for s in result.readings] == [8, 10, 9]
    assert result.readings[1].slope == 66
    assert result.code == 9
    assert result.slope == 65
    assert result.gain_error_pct < 3


def recorded(slopes):
    """A reading that gives the slope listed for each code, and the list of codes it was asked for."""
    asked = []

    def read(code, cells):
        asked.append(code)
        return {number: 10 + slopes[code] * (number == 16) for number in cells}

    return read, asked


def test_at_most_three_readings():
    # no reading lands in 63..65, so the third reading ends the search
    read, asked = recorded({8: 62, 11: 67, 10: 61, 9: 64})
    result = trim(read)
    report("no reading in band", result)
    assert asked == [8, 11, 10]
    assert (result.code, result.slope) == (8, 62)


def test_step_stops_at_the_clamp():
    read, asked = recorded({8: 60, 15: 62})
    result = trim(read)
    report("clamped at code 15", result)
    assert asked == [8, 15]
    assert (result.code, result.slope) == (15, 62)


def test_zero_cells_are_read_once_at_code_8():
    asked = []

    def read(code, cells):
        asked.append((code, cells))
        return {number: 4 + (62 if code == 8 else 64) * (number == 16) for number in cells}

    result = trim(read)
    assert asked == [(8, (16, 0)), (11, (16,))]
    assert [(s.code, s.count0, s.slope) for s in result.readings] == [(8, 4, 62), (11, 4, 64)]


@pytest.mark.parametrize("counts, code", [({0: 70, 16: 6}, 8), ({0: 4, 16: 6}, 11)], ids=["code 8", "second code"])
def test_swapped_pattern_order_fails(counts, code):
    # a swapped pair at code 8, or a 16-cell count under the 0-cell count of code 8
    def read(asked, cells):
        values = counts if asked == code else {0: 10, 16: 10 + 62}
        return {number: values[number] for number in cells}

    with pytest.raises(ValueError, match=rf"code {code}: .*swapped"):
        trim(read)
    print(f"swapped pattern order at code {code} raised ValueError")


def test_missing_count_fails():
    with pytest.raises(ValueError, match=r"code 8: the count at 16 cells is missing"):
        trim(lambda code, cells: {0: 6})
    print("missing 16-cell count raised ValueError")


def test_missing_reading_fails():
    with pytest.raises(ValueError, match=r"code 8: the reading is missing"):
        trim(lambda code, cells: None)
    print("missing reading raised ValueError")


def test_missing_reading_at_second_code_names_that_code():
    def read(code, cells):
        return {0: 4, 16: 67} if code == 8 else {16: None}

    with pytest.raises(ValueError, match=r"code 10: the count at 16 cells is missing"):
        trim(read)
    print("missing count at code 10 raised ValueError")


@pytest.mark.parametrize("reading, fault", [
    ({0: 4, 16: 66.5}, "not an integer"),
    ({0: 4.0, 16: 66}, "not an integer"),
    ({0: "4", 16: 66}, "not an integer"),
    ({0: True, 16: 66}, "not an integer"),
    ({0: -1, 16: 66}, "negative"),
    ({0: 4, 16: 66, 8: 35}, "not asked"),
    ((4, 66), "must be a mapping"),
])
def test_garbled_reading_fails(reading, fault):
    with pytest.raises(ValueError, match=fault):
        check_reading(8, reading, (16, 0))
    print(f"{reading!r} raised ValueError ({fault})")


def test_reading_keeps_the_counts_asked():
    assert check_reading(3, {0: 4, 16: 66}, (16, 0)) == {16: 66, 0: 4}
    assert check_reading(3, {16: 66}, (16,)) == {16: 66}


@pytest.mark.parametrize("slope, code", [(64, 8), (63, 10), (65, 6), (62, 11), (66, 5), (70, 0), (58, 15)])
def test_pick_code(slope, code):
    assert pick_code(slope) == code


def sample(code, slope):
    return Sample(code, 4, 4 + slope)


@pytest.mark.parametrize("candidates, chosen", [
    ([sample(9, 62), sample(10, 63), sample(8, 61)], 10),
    ([sample(9, 62), sample(11, 58)], 9),
    ([sample(7, 57), sample(6, 64), sample(5, 66)], 6),
    ([sample(10, 62), sample(12, 66)], 10),
    ([sample(10, 66), sample(12, 62)], 12),
    ([sample(10, 65), sample(12, 65)], 10),
])
def test_best_does_not_depend_on_order(candidates, chosen):
    for order in itertools.permutations(candidates):
        assert best(order).code == chosen, [s.code for s in order]
    print(f"best of {[(s.code, s.slope) for s in candidates]} is code {chosen} in every order")


def test_trim_picks_best_in_both_orders_of_arrival():
    # same three readings, arriving in both orders of the two out-of-band steps
    def procedure(slopes):
        result = trim(lambda code, cells: {number: 4 + slopes[code] * (number == 16) for number in cells})
        return result.code, result.slope

    # code 8 reads 62, code 11 reads 66, the step to 10 reads 62: 62 at 8 and 10 tie,
    # broken toward the lower code
    assert procedure({8: 62, 11: 66, 10: 62}) == (8, 62)
    # code 8 reads 66, code 5 reads 62, the step to 6 reads 66: 62 wins the tie
    assert procedure({8: 66, 5: 62, 6: 66}) == (5, 62)
    # unequal distances, both orders
    assert procedure({8: 62, 11: 67, 10: 61}) == (8, 62)
    assert procedure({8: 61, 13: 67, 12: 62}) == (12, 62)
    assert procedure({8: 67, 4: 61, 5: 66}) == (5, 66)


# figures of the trim bench

trim_bench = importlib.import_module("trim")


def test_bench_figures_take_the_gain_from_the_code_8_reading():
    result = TrimResult(11, 64, (Sample(8, 1, 63), Sample(11, 1, 65)), 0.0)
    values = trim_bench.figures(result)
    assert values["slope_code8"] == 62 and values["gain_code8"] == pytest.approx(62 / 64)
    assert values["code"] == 11 and values["slope_counts"] == 64 and values["readings"] == 2

    # the code-8 reading is found wherever it stands among the readings
    swapped = TrimResult(11, 64, (Sample(11, 0, 64), Sample(8, 0, 66)), 0.0)
    assert trim_bench.figures(swapped)["gain_code8"] == pytest.approx(66 / 64)


def test_bench_figures_fail_without_a_code_8_reading():
    with pytest.raises(ValueError, match="code 8"):
        trim_bench.figures(TrimResult(11, 64, (Sample(11, 0, 64),), 0.0))


def test_start_reading_is_the_one_at_code_8_in_either_order():
    readings = (Sample(8, 0, 66), Sample(5, 0, 64))
    assert start_reading(TrimResult(5, 64, readings, 0.0)).slope == 66
    assert start_reading(TrimResult(5, 64, readings[::-1], 0.0)).slope == 66


@pytest.mark.parametrize("readings", [(Sample(5, 0, 64),), (Sample(8, 0, 62), Sample(8, 0, 63))])
def test_start_reading_needs_exactly_one_at_code_8(readings):
    with pytest.raises(ValueError, match="not one"):
        start_reading(TrimResult(5, 64, readings, 0.0))


def trimmed(count0, count16_at_8, code, slope):
    """A trim result with its code-8 reading and the slope at its chosen code."""
    readings = (Sample(8, count0, count16_at_8),) + ((Sample(code, count0, count0 + slope),) if code != 8 else ())
    return TrimResult(code, slope, readings, abs(slope / 64 - 1) * 100)


@pytest.mark.parametrize("count, mac", [(1, 0), (2, 0), (3, 0), (4, 1), (5, 1), (33, 8), (34, 8), (35, 8),
                                        (63, 15), (64, 16), (70, 16)])
def test_decode_takes_the_zero_count_and_the_slope(count, mac):
    # COUNT(0) 2 and slope 64: 16 (COUNT - 2) / 64 is (COUNT - 2) / 4
    assert decode(count, trimmed(2, 61, 11, 64)) == mac


def test_decode_scales_by_the_chosen_slope_not_four_counts_a_cell():
    # slope 60 at the chosen code: 45 counts above COUNT(0) are 12 cells, which 45 / 4 would read as 11
    result = trimmed(0, 58, 15, 60)
    assert decode(45, result) == 12
    assert decode(30, result) == 8
    # a half rounds up: 16 x 30 / 64 = 7.5
    assert decode(30, trimmed(0, 64, 8, 64)) == 8


def test_decode_holds_within_0_to_16():
    result = trimmed(3, 67, 8, 64)
    assert decode(0, result) == 0
    assert decode(127, result) == 16


def test_decode_uses_the_code_8_zero_count_in_either_order_of_readings():
    forward = TrimResult(10, 64, (Sample(8, 1, 62), Sample(10, 1, 65)), 0.0)
    backward = TrimResult(10, 64, (Sample(10, 1, 65), Sample(8, 1, 62)), 0.0)
    assert decode(33, forward) == decode(33, backward) == 8


@pytest.mark.parametrize("count", [None, 3.5, "33", True, -1])
def test_decode_of_a_garbled_count_fails(count):
    with pytest.raises(ValueError, match="whole number"):
        decode(count, trimmed(0, 64, 8, 64))


def test_decode_without_a_code_8_reading_fails():
    with pytest.raises(ValueError, match="readings at code 8"):
        decode(33, TrimResult(10, 64, (Sample(10, 1, 65),), 0.0))
