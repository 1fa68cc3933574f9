import pytest

from benches import link as bench
from benches.decks import T0


def test_rising_and_falling_edges_are_interpolated():
    assert bench.edge_position({10: -2.0, 11: 2.0, 12: 6.0}, True) == (pytest.approx(10.5), False)
    assert bench.edge_position({20: 6.0, 21: 2.0, 22: -6.0}, False) == (pytest.approx(21.25), False)


def test_a_swapped_edge_direction_is_not_found_between_codes():
    position, extrapolated = bench.edge_position({10: -2.0, 11: 2.0, 12: 6.0}, False)
    assert extrapolated


def test_an_edge_outside_the_codes_is_extrapolated_and_flagged():
    position, extrapolated = bench.edge_position({10: 1.0, 11: 3.0, 12: 5.0}, True)
    assert extrapolated and position == pytest.approx(9.5)


def test_a_flat_margin_fails():
    with pytest.raises(bench.LinkError):
        bench.edge_position({10: 1.0, 11: 1.0}, True)


def test_window_width_across_the_wrap():
    margins = {62: -1.0, 63: 1.0, 0: 3.0, 10: 3.0, 11: 1.0, 12: -3.0}
    width, extrapolated = bench.window_width(margins, (62.6, 11.2), 64)
    assert not extrapolated
    assert width == pytest.approx(11.25 - 62.5 + 64)


def test_schedule_steps_around_both_edges_once_each():
    schedule = bench.stepping_schedule((20.4, 33.6), 64)
    assert [code for _, code in schedule] == [19, 20, 21, 33, 34, 35]
    assert schedule[0][0] == 0.0 and schedule[1][0] == pytest.approx(T0 + bench.lane.STEP_HOLD)
    assert bench.code_at(schedule, schedule[2][0] + 1e-12) == 21


def test_first_path_follows_the_parity_of_path_a():
    even_a = {0: ("a", 1.0), 1: ("b", 1.0), 2: ("a", 1.0), 3: ("b", 1.0)}
    odd_a = {0: ("b", 1.0), 1: ("a", 1.0), 2: ("b", 1.0), 3: ("a", 1.0)}
    assert bench.first_path_of(even_a) == "a"
    assert bench.first_path_of(odd_a) == "b"
    with pytest.raises(bench.LinkError):
        bench.first_path_of({0: ("a", 1.0), 2: ("b", 1.0)})
