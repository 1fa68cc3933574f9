"""Level crossings of sampled waveforms, the one helper that every measurement uses."""

import numpy as np


def all_crossings(time, signal, level):
    """Times where signal crosses level in either direction, linearly interpolated, and whether
    each crossing rises."""
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level upwards (rising) or downwards, linearly interpolated."""
    times, up = all_crossings(time, signal, level)
    return times[up] if rising else times[~up]
