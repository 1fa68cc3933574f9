import numpy as np
import pytest

from measure import channel


@pytest.fixture(scope="module")
def far(tmp_path_factory):
    return channel.simulate(0.3, tmp_path_factory.mktemp("far"))


@pytest.fixture(scope="module")
def near(tmp_path_factory):
    return channel.simulate(0.85, tmp_path_factory.mktemp("near"))


def test_pulse_response_matches_fft_of_transfer(far, near):
    for frequency, transfer, times, response in (far, near):
        predicted = channel.pulse_from_transfer(frequency, transfer, times)
        assert np.max(np.abs(predicted - response)) < 0.01 * np.max(np.abs(response))


def test_lobes_have_data_sign_and_equal_area(far):
    frequency, transfer, times, response = far
    leading = response[(times > 50e-12) & (times < 250e-12)]
    trailing = response[(times > 362e-12) & (times < 562e-12)]
    assert leading.max() > 0.01 and trailing.min() < -0.01
    area_leading = np.trapezoid(np.clip(response[times < 331e-12], 0, None), times[times < 331e-12])
    area_trailing = np.trapezoid(np.clip(-response[times > 331e-12], 0, None), times[times > 331e-12])
    assert area_trailing == pytest.approx(area_leading, rel=0.05)


def test_near_die_lobe_grows_with_coupling(far, near):
    ratio = np.max(np.abs(near[3])) / np.max(np.abs(far[3]))
    assert 2.3 < ratio < 3.3


def test_coil_resonance_near_seven_ghz(far):
    frequency, transfer, _, _ = far
    assert 5e9 < frequency[np.argmax(np.abs(transfer))] < 9e9


def test_transfer_off_grid_is_refused(far):
    frequency, transfer, times, _ = far
    with pytest.raises(ValueError):
        channel.pulse_from_transfer(frequency * 1.01, transfer, times)
    with pytest.raises(ValueError):
        channel.pulse_from_transfer(frequency[:-1], transfer[:-1], times)
