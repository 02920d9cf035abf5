import numpy as np
import pytest

from hagstone.measure import MeasureError, average, crossing, largest_difference, lost_cells, value_at, worst


def ramp():
    # 0 V at 1 ns rising to 1.8 V at 2 ns, back to 0 V from 5 ns to 6 ns
    time = np.array([0, 1, 2, 5, 6, 8]) * 1e-9
    value = np.array([0, 0, 1.8, 1.8, 0, 0])
    return time, value


def test_rising_crossing_known_answer():
    time, value = ramp()
    assert crossing(time, value, 0.9, "rise") == pytest.approx(1.5e-9, rel=1e-9)


def test_falling_crossing_known_answer():
    time, value = ramp()
    assert crossing(time, value, 0.9, "fall") == pytest.approx(5.5e-9, rel=1e-9)


def test_edges_are_not_swapped():
    time, value = ramp()
    assert crossing(time, value, 0.9, "rise") < crossing(time, value, 0.9, "fall")


def test_quarter_level_catches_a_factor_of_two():
    time, value = ramp()
    assert crossing(time, value, 0.45, "rise") == pytest.approx(1.25e-9, rel=1e-9)


def test_window_after():
    time, value = ramp()
    with pytest.raises(MeasureError):
        crossing(time, value, 0.9, "rise", after=3e-9)


def test_no_crossing_fails():
    time = np.linspace(0, 1e-9, 5)
    with pytest.raises(MeasureError):
        crossing(time, np.zeros(5), 0.9, "rise")


def test_bad_edge_name_fails():
    time, value = ramp()
    with pytest.raises(ValueError):
        crossing(time, value, 0.9, "up")


def test_worst_max_in_both_orders():
    assert worst({"a": 1.0, "b": 3.0}, "max") == ("b", 3.0)
    assert worst({"b": 3.0, "a": 1.0}, "max") == ("b", 3.0)


def test_worst_min_in_both_orders():
    assert worst({"a": -2.0, "b": 5.0}, "min") == ("a", -2.0)
    assert worst({"b": 5.0, "a": -2.0}, "min") == ("a", -2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst({}, "max")


def test_value_at_interpolates_and_refuses_outside():
    time, value = ramp()
    assert value_at(time, value, 1.25e-9) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        value_at(time, value, 9e-9)


def test_largest_difference_sign():
    time = np.array([0.0, 1.0, 2.0])
    upper = np.array([0.0, 0.05, 0.0])
    lower = np.array([0.0, 0.0, 0.01])
    assert largest_difference(time, upper, lower) == (pytest.approx(0.05), 1.0)
    assert largest_difference(time, lower, upper) == (pytest.approx(0.01), 2.0)


def test_average_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 0.0])
    assert average(time, value) == pytest.approx(1.0)
    assert average(time, value, after=1.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        average(time, value, after=5.0)


def test_lost_cells_finds_a_flipped_cell():
    stored = {(0, 0): 1, (0, 1): 0, (1, 0): 1}
    levels = {(0, 0): (0.5, 0.0), (0, 1): (0.5, 0.0), (1, 0): (0.0, 0.5)}
    assert lost_cells(stored, levels) == [(0, 1), (1, 0)]


def test_lost_cells_counts_a_balanced_cell_as_lost():
    levels = {(0, 0): (0.34, 0.33), (0, 1): (0.34, 0.34)}
    assert lost_cells({(0, 0): 1, (0, 1): 0}, levels) == [(0, 0), (0, 1)]


def test_lost_cells_all_held():
    assert lost_cells({(0, 0): 1, (0, 1): 0}, {(0, 0): (0.54, 0.0), (0, 1): (0.0, 0.54)}) == []


def test_lost_cells_without_levels_fails():
    with pytest.raises(MeasureError):
        lost_cells({(0, 0): 1}, {})
