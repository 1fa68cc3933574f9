import numpy as np
import pytest

from measure import energy


def supply(milliamps, volts=1.8, stop=10e-9):
    time = np.linspace(0, stop, 1001)
    return time, np.full_like(time, volts), np.full_like(time, -milliamps * 1e-3)


def test_constant_current_known_answer():
    time, volts, current = supply(2.0)
    assert energy.delivered(time, volts, current, 2e-9, 7e-9) == pytest.approx(1.8 * 2e-3 * 5e-9, rel=1e-9)


def test_pulsed_current_counts_only_its_window():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 4e-9) & (time < 5e-9), -10e-3, 0.0)
    volts = np.full_like(time, 1.8)
    assert energy.delivered(time, volts, current, 0, 10e-9) == pytest.approx(1.8e-2 * 1e-9, rel=2e-3)
    assert energy.delivered(time, volts, current, 6e-9, 10e-9) == 0


def test_per_bit_weights_the_strobe_share():
    data = (*supply(4.0), 1.0)
    strobe = (*supply(16.0), 1 / 16)
    bits = 8
    expected = (1.8 * 4e-3 + 1.8 * 1e-3) * 5e-9 / bits * 1e12
    assert energy.per_bit({"data": data, "strobe": strobe}, 0, 5e-9, bits) == pytest.approx(expected, rel=1e-9)
    assert energy.per_bit({"strobe": strobe, "data": data}, 0, 5e-9, bits) == pytest.approx(expected, rel=1e-9)


def test_wrong_sign_fails():
    time, volts, current = supply(2.0)
    with pytest.raises(ValueError, match="wrong sign"):
        energy.delivered(time, volts, -current, 0, 5e-9)


def test_window_outside_run_and_garbled_input_fail():
    time, volts, current = supply(2.0)
    with pytest.raises(ValueError):
        energy.delivered(time, volts, current, 5e-9, 20e-9)
    with pytest.raises(ValueError):
        energy.delivered(time, volts[:-3], current, 0, 5e-9)
    current[10] = np.nan
    with pytest.raises(ValueError):
        energy.delivered(time, volts, current, 0, 5e-9)
    with pytest.raises(ValueError):
        energy.per_bit({}, 0, 5e-9, 8)
