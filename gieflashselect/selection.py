"""Trip points from decision records, and the choice of one copy a tap."""

import numpy as np

from . import COPIES, TAPS, threshold


def staircase_trips(levels, decisions):
    """Bracket each comparator's trip point on a rising staircase.

    levels: input of each step, strictly rising.  decisions: steps x comparators of 0/1.
    The trip point is put at the count of low decisions, so that a bubble near the
    threshold moves it by one step at most.  Returns (low, high) brackets.
    A comparator that never or always decides high is out of range and raises.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.shape[0] != levels.size:
        raise ValueError("decisions must be steps x comparators")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("staircase levels must rise")
    if not np.isin(decisions, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    lows = decisions.shape[0] - decisions.sum(axis=0)
    if np.any(lows == 0) or np.any(lows == levels.size):
        bad = np.nonzero((lows == 0) | (lows == levels.size))[0].tolist()
        raise ValueError(f"comparators {bad} never cross inside the staircase")
    return levels[lows - 1], levels[lows]


def select(trips):
    """Copy at each tap whose trip point is nearest the ideal threshold.

    trips: TAPS x COPIES in volts, taps 1 to 15 in order.  Ties go to the lower copy.
    """
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (TAPS, COPIES):
        raise ValueError(f"trips must be {TAPS} x {COPIES}")
    if not np.isfinite(trips).all():
        raise ValueError("a trip point is missing")
    ideal = np.array([threshold(tap) for tap in range(1, TAPS + 1)])
    return np.argmin(np.abs(trips - ideal[:, None]), axis=1)


def candidates(trips, keep=2):
    """The `keep` copies at each tap nearest the ideal threshold, nearest first."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (TAPS, COPIES):
        raise ValueError(f"trips must be {TAPS} x {COPIES}")
    ideal = np.array([threshold(tap) for tap in range(1, TAPS + 1)])
    order = np.argsort(np.abs(trips - ideal[:, None]), axis=1, kind="stable")
    return order[:, :keep]
