import numpy as np
import pytest

from gieflashselect import COPIES, LSB, TAPS, selection, threshold


def ideal_trips():
    return np.array([[threshold(tap)] * COPIES for tap in range(1, TAPS + 1)])


def test_staircase_brackets():
    levels = np.arange(10) * 8e-3
    decisions = np.zeros((10, 2), dtype=int)
    decisions[4:, 0] = 1
    decisions[7:, 1] = 1
    low, high = selection.staircase_trips(levels, decisions)
    assert low.tolist() == pytest.approx([24e-3, 48e-3])
    assert high.tolist() == pytest.approx([32e-3, 56e-3])


def test_staircase_bubble_moves_one_step():
    levels = np.arange(10) * 8e-3
    decisions = np.zeros((10, 1), dtype=int)
    decisions[4:, 0] = 1
    decisions[6, 0] = 0
    low, high = selection.staircase_trips(levels, decisions)
    assert (low[0], high[0]) == pytest.approx((32e-3, 40e-3))


def test_staircase_rejects_bad_records():
    levels = np.arange(4) * 1e-3
    with pytest.raises(ValueError):
        selection.staircase_trips(levels, np.zeros((4, 1), dtype=int))
    with pytest.raises(ValueError):
        selection.staircase_trips(levels, np.ones((4, 1), dtype=int))
    with pytest.raises(ValueError):
        selection.staircase_trips(levels[::-1], np.array([[0], [0], [1], [1]]))
    with pytest.raises(ValueError):
        selection.staircase_trips(levels, np.array([[0], [2], [1], [1]]))
    with pytest.raises(ValueError):
        selection.staircase_trips(levels, np.zeros((3, 1), dtype=int))


def test_select_nearest_in_both_orders():
    trips = ideal_trips()
    trips[0] += np.array([9, -3, 5, -12]) * 1e-3
    trips[14] += np.array([-3.5, 2, -1, 7]) * 1e-3
    chosen = selection.select(trips)
    assert chosen[0] == 1
    assert chosen[14] == 2
    trips[0] = trips[0][::-1]
    assert selection.select(trips)[0] == 2


def test_select_sign_of_error_matters_not():
    trips = ideal_trips()
    trips[7] += np.array([4, -4.5, 6, -5]) * 1e-3
    assert selection.select(trips)[7] == 0
    trips[7] = -trips[7]
    assert selection.select(trips)[7] == 0


def test_select_uses_the_tap_threshold():
    trips = ideal_trips()
    trips[2] = threshold(3) + np.array([LSB, 0.4 * LSB, -LSB, 2 * LSB])
    assert selection.select(trips)[2] == 1


def test_select_rejects_missing():
    trips = ideal_trips()
    trips[3, 2] = np.nan
    with pytest.raises(ValueError):
        selection.select(trips)
    with pytest.raises(ValueError):
        selection.select(np.zeros((14, 4)))


def test_candidates_order():
    trips = ideal_trips()
    trips[5] += np.array([6, -2, 1, 9]) * 1e-3
    assert selection.candidates(trips)[5].tolist() == [2, 1]
