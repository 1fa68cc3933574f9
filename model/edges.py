"""Level crossings of sampled waveforms."""

import numpy as np


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level upwards (rising) or downwards, linearly interpolated."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
