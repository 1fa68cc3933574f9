import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402


def margins(passing):
    """Margins in volts at codes 0, 8, ..., 56: 20 mV where passing, -20 mV elsewhere."""
    return {code: (0.025 if code in passing else -0.015) for code in range(0, 64, 8)}


def test_centre_of_a_symmetric_run():
    code, width = lane.centre_code(margins({16, 24}))
    assert code == 20
    assert width == pytest.approx(8 + 2 * 8 * 0.02 / 0.04)


def test_edges_follow_the_margins():
    margin = margins({16, 24})
    margin[8] = -0.005
    margin[32] = -0.075
    code, width = lane.centre_code(margin)
    # edges at 16 - 8 * 2/3 and 24 + 8 * 0.2
    assert code == 18 and width == pytest.approx(25.6 - 32 / 3)


def test_run_across_the_wrap():
    code, _ = lane.centre_code(margins({56, 0}))
    assert code == 60


def test_wider_run_wins_in_either_order():
    assert lane.centre_code(margins({0, 32, 40}))[0] == 36
    assert lane.centre_code(margins({0, 8, 32}))[0] == 4


def test_no_pass_or_all_pass_fails():
    with pytest.raises(lane.LaneError):
        lane.centre_code(margins(set()))
    with pytest.raises(lane.LaneError):
        lane.centre_code(margins(set(range(0, 64, 8))))


def test_uneven_codes_fail():
    with pytest.raises(ValueError):
        lane.centre_code({0: 0.02, 8: -0.01, 24: 0.02})
