import numpy as np
import pytest

from measure.edges import crossings


def test_ramp_crossings_are_interpolated_and_directed():
    time = np.arange(0.0, 10.0, 1.0)
    signal = np.array([0, 0, 1, 2, 2, 2, 1, 0, 0, 2], dtype=float)
    assert crossings(time, signal, 1.5, True) == pytest.approx([2.5, 8.75])
    assert crossings(time, signal, 1.5, False) == pytest.approx([5.5])


def test_no_crossing_gives_nothing():
    time = np.linspace(0, 1, 11)
    assert crossings(time, np.ones_like(time), 0.5).size == 0
