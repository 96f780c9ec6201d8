import numpy as np
import pytest

from column_tally import edges


def test_rising_edge_interpolates_the_midpoint():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 0.3, 1.2, 1.2])
    # midpoint 0.6 lies one third of the way from 0.3 (t = 2) to 1.2 (t = 3)
    assert edges.rising_edge(time, signal) == pytest.approx(2 + 1 / 3)


def test_rising_edge_takes_the_first_rise():
    time = np.arange(8.0)
    signal = np.array([0, 1, 1, 0, 0, 1, 1, 1], float)
    assert edges.rising_edge(time, signal) == pytest.approx(0.5)


def test_rising_edge_uses_the_swing_not_zero():
    time = np.arange(4.0)
    signal = np.array([1.0, 1.0, 3.0, 3.0])
    assert edges.rising_edge(time, signal) == pytest.approx(1.5)


def test_falling_signal_fails():
    time = np.arange(4.0)
    with pytest.raises(ValueError, match="start low and end high"):
        edges.rising_edge(time, np.array([1.2, 1.2, 0.0, 0.0]))


def test_flat_signal_fails():
    with pytest.raises(ValueError, match="no edge"):
        edges.rising_edge(np.arange(3.0), np.array([1.2, 1.21, 1.2]))


@pytest.mark.parametrize("time, signal", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_garbled_record_fails(time, signal):
    with pytest.raises(ValueError):
        edges.rising_edge(time, signal)


def test_crossings_in_both_directions():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    pulse = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert edges.crossings(time, pulse, 0.25, rising=True) == pytest.approx([0.25])
    assert edges.crossings(time, pulse, 0.25, rising=False) == pytest.approx([2.75])
