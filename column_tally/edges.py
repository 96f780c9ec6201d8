"""Edges of logic signals in a transient record."""

import numpy as np


def rising_edge(time, signal):
    """Time of the first rise through the midpoint of the signal's own swing, interpolated between samples.

    The signal must start low, end high and swing by more than a tenth of its largest value."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if len(time) < 2 or len(time) != len(signal) or np.any(np.diff(time) <= 0):
        raise ValueError("an edge needs two or more samples at rising times")
    if not np.all(np.isfinite(signal)):
        raise ValueError("the signal holds a value that is not finite")
    low, high = signal.min(), signal.max()
    if high - low <= 0.1 * max(abs(low), abs(high)):
        raise ValueError(f"the signal swings only from {low:.3g} to {high:.3g}, so it has no edge")
    level = 0.5 * (low + high)
    if signal[0] >= level or signal[-1] <= level:
        raise ValueError("the signal does not start low and end high, so it has no rising edge")
    return crossings(time, signal, level, rising=True)[0]


def crossings(time, signal, level, rising):
    """Times at which the signal passes through a level upward (rising) or downward, interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > level
    where = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    share = (level - signal[where]) / (signal[where + 1] - signal[where])
    return time[where] + share * (time[where + 1] - time[where])
