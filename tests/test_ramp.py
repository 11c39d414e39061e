import numpy as np
import pytest

from gieflashselect import COPIES, LSB, TAPS, ramp, threshold


def run(trip, low, high, steps=ramp.BISECT_STEPS):
    search = ramp.Bisection(low, high, steps)
    while not search.done:
        search.update(int(search.probe > trip))
    return search.result()


def run_extended(trip, low, high):
    return ramp.refine(lambda level: int(level > trip), low, high)


@pytest.mark.parametrize("trip", [-3.3e-3, 0.0, 4.7e-3, 10.9e-3])
def test_bisection_finds_trip(trip):
    assert run(trip, -12e-3, 12e-3) == pytest.approx(trip, abs=24e-3 / 2 ** ramp.BISECT_STEPS)


def test_bisection_sign_of_decision():
    search = ramp.Bisection(-12e-3, 12e-3, 6)
    while not search.done:
        search.update(int(search.probe < 5e-3))
    with pytest.raises(ValueError):
        search.result()


def test_bisection_rejects_trip_outside():
    with pytest.raises(ValueError):
        run(20e-3, -12e-3, 12e-3)
    with pytest.raises(ValueError):
        run(-20e-3, -12e-3, 12e-3)


@pytest.mark.parametrize("trip", [-30e-3, -14.1e-3, 13.3e-3, 29e-3])
def test_bisection_extends_past_either_edge(trip):
    assert run_extended(trip, -12e-3, 12e-3) == pytest.approx(trip, abs=24e-3 / 2 ** ramp.BISECT_STEPS)


def test_bisection_extension_is_bounded():
    with pytest.raises(ValueError):
        run_extended(90e-3, -12e-3, 12e-3)
    with pytest.raises(ValueError):
        run_extended(-90e-3, -12e-3, 12e-3)
    search = ramp.Bisection(-12e-3, 12e-3, 3)
    for decision in (1, 0, 1):
        search.update(decision)
    with pytest.raises(ValueError):
        search.next_window()


def test_bisection_rejects_misuse():
    search = ramp.Bisection(0.0, 1.0, 1)
    with pytest.raises(ValueError):
        search.update(2)
    search.update(1)
    with pytest.raises(RuntimeError):
        search.update(0)
    with pytest.raises(ValueError):
        ramp.Bisection(1.0, 1.0, 3)


def test_staircase_covers_thresholds_and_offsets():
    levels = ramp.staircase_levels()
    assert levels[0] < threshold(1) - 40e-3
    assert levels[-1] > threshold(15) + 35e-3
    assert np.allclose(np.diff(levels), ramp.STAIR_STEP)


def test_ramp_reaches_every_code():
    levels = ramp.ramp_levels()
    assert levels.size == 100
    assert levels[0] < threshold(1) and levels[-1] > threshold(15)
    assert np.diff(levels).max() < LSB / 4


def test_candidates_add_second_copy_only_when_close():
    centres = np.array([[threshold(tap) + offset for offset in (30e-3, -45e-3, 60e-3, 50e-3)] for tap in range(1, TAPS + 1)])
    centres[0] = threshold(1) + np.array([2e-3, 30e-3, -8e-3, 40e-3])
    centres[4] = threshold(5) + np.array([25e-3, -1e-3, 15e-3, 4e-3])
    chosen = ramp.candidate_list(centres)
    assert (1, 0) in chosen and (1, 2) in chosen and (1, 1) not in chosen
    assert (5, 1) in chosen and (5, 3) in chosen and (5, 2) not in chosen
    assert (2, 0) in chosen and (2, 1) not in chosen
    assert len(chosen) == TAPS + 2


def test_candidates_capped_closest_pairs_first():
    gaps = np.linspace(0.5e-3, 7.5e-3, TAPS)[::-1]
    centres = np.array([[threshold(tap) + 1e-3, threshold(tap) - 1e-3 - gaps[tap - 1], threshold(tap) + 40e-3, threshold(tap) - 50e-3]
                        for tap in range(1, TAPS + 1)])
    chosen = ramp.candidate_list(centres)
    assert len(chosen) == ramp.MOST_CANDIDATES
    seconds = sorted(tap for tap, copy in chosen if copy == 1)
    assert seconds == list(range(TAPS - ramp.MOST_CANDIDATES + TAPS + 1, TAPS + 1))


def test_choose_ignores_copies_not_bisected():
    refined = np.full((TAPS, COPIES), np.nan)
    refined[:, 2] = [threshold(tap) + 5e-3 for tap in range(1, TAPS + 1)]
    refined[3, 0] = threshold(4) - 1e-3
    chosen = ramp.choose(refined)
    assert chosen[3] == 0 and chosen[0] == 2
    refined[7] = np.nan
    with pytest.raises(ValueError):
        ramp.choose(refined)
