import numpy as np
import pytest

from gieflashselect import COPIES, LSB, TAPS, selection, threshold


def ideal_trips():
    return np.array([[threshold(tap)] * COPIES for tap in range(1, TAPS + 1)])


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


def test_nearest_skips_copies_out_of_range():
    row = threshold(12) + np.array([np.nan, 6e-3, -2e-3, np.nan])
    assert selection.nearest(row, 12) == 2
    assert selection.nearest(row[::-1], 12) == 1
    with pytest.raises(ValueError):
        selection.nearest(np.full(COPIES, np.nan), 12)


def test_worst_in_both_orders():
    errors = np.zeros(TAPS)
    errors[2], errors[10] = 3e-3, -5e-3
    assert selection.worst(errors) == (11, pytest.approx(-5e-3))
    assert selection.worst(errors[::-1]) == (5, pytest.approx(-5e-3))
    errors[10] = 2e-3
    assert selection.worst(errors) == (3, pytest.approx(3e-3))


def test_worst_ties_go_to_the_lower_tap():
    errors = np.zeros(TAPS)
    errors[4], errors[9] = -4e-3, 4e-3
    assert selection.worst(errors)[0] == 5


def test_worst_rejects_missing():
    errors = np.zeros(TAPS)
    errors[3] = np.nan
    with pytest.raises(ValueError):
        selection.worst(errors)
    with pytest.raises(ValueError):
        selection.worst(np.zeros(TAPS - 1))
