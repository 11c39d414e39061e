import numpy as np
import pytest

from gieflashselect import LSB, measure


def test_ideal_code_thresholds():
    assert measure.ideal_code([-1.0, -7.5 * LSB, -6.5 * LSB, -0.5 * LSB, 0.5 * LSB, 7.5 * LSB, 1.0]).tolist() == [0, 0, 1, 7, 8, 15, 15]


def test_ideal_code_sign():
    assert measure.ideal_code([3.2 * LSB])[0] == 11
    assert measure.ideal_code([-3.2 * LSB])[0] == 4


def test_enob_of_ideal_four_bit_sine():
    vin = measure.coherent_sine(64, 7, measure.full_scale_amplitude() * 0.999)
    assert measure.enob(measure.ideal_code(vin), 7) == pytest.approx(3.90, abs=0.02)


def test_enob_of_three_bit_sine_is_one_bit_lower():
    vin = measure.coherent_sine(4096, 1031, measure.full_scale_amplitude() * 0.999)
    three_bit = np.clip(np.floor(vin / (2 * LSB)) + 4, 0, 7)
    four_bit = measure.ideal_code(vin)
    assert measure.enob(four_bit, 1031) == pytest.approx(3.96, abs=0.05)
    assert measure.enob(three_bit, 1031) == pytest.approx(2.96, abs=0.1)


def test_enob_rejects_incoherent_or_short_records():
    with pytest.raises(ValueError):
        measure.enob(np.arange(64) % 16, 8)
    with pytest.raises(ValueError):
        measure.enob([1, 2, 3], 1)
    with pytest.raises(ValueError):
        measure.enob(np.zeros(64), 7)


def test_max_code_error_both_orders():
    ideal = np.array([3, 4, 5, 6])
    assert measure.max_code_error([3, 6, 5, 5], ideal) == 2
    assert measure.max_code_error([3, 5, 5, 8], ideal) == 2
    assert measure.max_code_error([1, 4, 5, 7], ideal) == 2


def test_max_code_error_rejects_mismatch():
    with pytest.raises(ValueError):
        measure.max_code_error([1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        measure.max_code_error([], [])


def test_code_reversals():
    assert measure.code_reversals([0, 1, 1, 2, 3, 15]) == 0
    assert measure.code_reversals([0, 2, 1, 3, 2, 4]) == 2
    assert measure.code_reversals([5, 4, 3, 2]) == 3
    with pytest.raises(ValueError):
        measure.code_reversals([])


def test_codes_seen():
    assert measure.codes_seen(list(range(16))) == 16
    assert measure.codes_seen([0, 0, 3, 3, 15]) == 3
    with pytest.raises(ValueError):
        measure.codes_seen([0, 16])
    with pytest.raises(ValueError):
        measure.codes_seen([])


def recorded_bisection(trip, low, high, steps, ends=False):
    levels, decisions = [], []
    if ends:
        levels += [low, high]
        decisions += [int(low > trip), int(high > trip)]
    for _ in range(steps):
        level = 0.5 * (low + high)
        levels.append(level)
        decisions.append(int(level > trip))
        low, high = (low, level) if level > trip else (level, high)
    return levels, decisions


@pytest.mark.parametrize("trip", [0.0123, -0.0371])
def test_bisection_trip_known_answer(trip):
    levels, decisions = recorded_bisection(trip, -0.08, 0.08, 11)
    assert measure.bisection_trip(levels, decisions, -0.08, 0.08) == pytest.approx(trip, abs=0.51 * 0.16 / 2**11)
    levels, decisions = recorded_bisection(trip, trip - 0.015, trip + 0.025, 10, ends=True)
    assert measure.bisection_trip(levels, decisions, trip - 0.015, trip + 0.025, ends=True) == pytest.approx(trip, abs=0.51 * 0.04 / 2**10)


@pytest.mark.parametrize("trip", [-0.09, 0.09])
def test_bisection_trip_outside_fails(trip):
    levels, decisions = recorded_bisection(trip, -0.08, 0.08, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.bisection_trip(levels, decisions, -0.08, 0.08)
    levels, decisions = recorded_bisection(trip, -0.02, 0.02, 10, ends=True)
    with pytest.raises(ValueError, match="below" if trip < 0 else "above"):
        measure.bisection_trip(levels, decisions, -0.02, 0.02, ends=True)


def test_bisection_trip_garbled():
    levels, decisions = recorded_bisection(0.01, -0.08, 0.08, 11)
    moved = list(levels)
    moved[4] += 1e-4
    with pytest.raises(ValueError, match="centre"):
        measure.bisection_trip(moved, decisions, -0.08, 0.08)
    flipped = list(decisions)
    flipped[3] = 1 - flipped[3]
    with pytest.raises(ValueError):
        measure.bisection_trip(levels, flipped, -0.08, 0.08)
    with pytest.raises(ValueError):
        measure.bisection_trip(levels, [0.5] * len(levels), -0.08, 0.08)
    with pytest.raises(ValueError):
        measure.bisection_trip(levels[:-1], decisions, -0.08, 0.08)
    with pytest.raises(ValueError):
        measure.bisection_trip(levels, decisions, -0.07, 0.07)


def test_sample_sigma():
    assert measure.sample_sigma([1.0, 3.0]) == pytest.approx(np.sqrt(2))
    assert measure.sample_sigma([-2.0, 0.0, 2.0, 4.0]) == pytest.approx(np.sqrt(20 / 3))
    with pytest.raises(ValueError):
        measure.sample_sigma([1.0])
