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


def test_staircase_brackets_mark_slices_out_of_range():
    levels = np.arange(5) * 8e-3
    decisions = np.array([[0, 1, 0], [0, 1, 0], [1, 1, 0], [1, 1, 0], [1, 1, 0]])
    low, high = selection.staircase_brackets(levels, decisions)
    assert low[0] == pytest.approx(8e-3) and high[0] == pytest.approx(16e-3)
    assert low[1] == -np.inf and high[1] == pytest.approx(0.0)
    assert low[2] == pytest.approx(32e-3) and high[2] == np.inf
    with pytest.raises(ValueError):
        selection.staircase_trips(levels, decisions)


def test_fit_shift_recovers_offset_and_slope():
    taps = np.arange(1, TAPS + 1)
    x = (taps - 8) * LSB
    for offset, slope in ((2e-3, 0.04), (-1.5e-3, -0.03)):
        found = selection.fit_shift(taps, offset + slope * x, 0.025)
        assert found[0] == pytest.approx(offset, abs=1e-9)
        assert found[1] == pytest.approx(slope, abs=1e-9)
        assert found[2] == pytest.approx(0.0, abs=1e-9)


def test_fit_shift_spread_is_the_rms_residual():
    taps = np.array([1, 8, 15, 4])
    residual = np.array([1e-3, -2e-3, 1e-3, 0.0])
    residual -= np.polyval(np.polyfit((taps - 8) * LSB, residual, 1), (taps - 8) * LSB)
    shifts = 0.05 * (taps - 8) * LSB + residual
    assert selection.fit_shift(taps, shifts, 0.0)[2] == pytest.approx(np.sqrt(np.mean(residual ** 2)), rel=1e-6)


def test_fit_shift_with_fewer_than_two_taps():
    assert selection.fit_shift([], [], 0.025)[:2] == (0.0, 0.025)
    offset, slope, spread = selection.fit_shift([15], [7 * LSB * 0.04], 0.025)
    assert offset == 0.0 and slope == pytest.approx(0.04) and np.isnan(spread)
    assert selection.fit_shift([1], [7 * LSB * 0.04], 0.025)[1] == pytest.approx(-0.04)
    assert selection.fit_shift([8, 8], [1e-3, 3e-3], 0.025)[:2] == (pytest.approx(2e-3), 0.025)
    assert np.isnan(selection.fit_shift([1, 15], [0.0, 1e-3], 0.0)[2])


def test_fit_shift_rejects_garbled_input():
    with pytest.raises(ValueError):
        selection.fit_shift([1, 2], [1e-3], 0.0)
    with pytest.raises(ValueError):
        selection.fit_shift([1, 2], [1e-3, np.nan], 0.0)
    with pytest.raises(ValueError):
        selection.fit_shift([0, 2], [1e-3, 2e-3], 0.0)
    with pytest.raises(ValueError):
        selection.fit_shift([1, 16], [1e-3, 2e-3], 0.0)


def test_corrected_moves_each_tap_by_its_shift():
    coarse = ideal_trips()
    moved = selection.corrected(coarse, 1e-3, 0.04)
    assert moved[0] == pytest.approx(threshold(1) + 1e-3 + 0.04 * threshold(1))
    assert moved[14] == pytest.approx(threshold(15) + 1e-3 + 0.04 * threshold(15))
    assert moved[7] == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        selection.corrected(coarse[:14], 0.0, 0.0)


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
