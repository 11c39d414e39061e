"""The choice of one copy a tap."""

import numpy as np

from . import COPIES, TAPS, threshold


def select(trips):
    """Copy at each tap whose trip point is nearest the ideal threshold.

    trips: TAPS x COPIES in volts, taps 1 to 15 in order.  Ties go to the lower copy.
    """
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (TAPS, COPIES):
        raise ValueError(f"trips must be {TAPS} x {COPIES}")
    if not np.isfinite(trips).all():
        raise ValueError("a trip point is missing")
    return np.argmin(np.abs(trips - thresholds()[:, None]), axis=1)


def candidates(trips, keep=2):
    """The `keep` copies at each tap nearest the ideal threshold, nearest first."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (TAPS, COPIES):
        raise ValueError(f"trips must be {TAPS} x {COPIES}")
    order = np.argsort(np.abs(trips - thresholds()[:, None]), axis=1, kind="stable")
    return order[:, :keep]


def thresholds():
    return np.array([threshold(tap) for tap in range(1, TAPS + 1)])


def nearest(row, tap):
    """Copy whose trip point in row lies nearest the threshold of tap; nan rows are skipped."""
    row = np.asarray(row, dtype=float)
    distance = np.where(np.isnan(row), np.inf, np.abs(row - threshold(tap)))
    if np.isinf(distance).all():
        raise ValueError(f"tap {tap} has no copy in range")
    return int(np.argmin(distance))


def worst(errors):
    """(tap, error) of the largest magnitude in a per-tap array; ties go to the lower tap."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (TAPS,):
        raise ValueError(f"errors must hold {TAPS} taps")
    if not np.isfinite(errors).all():
        raise ValueError("an error is missing")
    index = int(np.argmax(np.abs(errors)))
    return index + 1, float(errors[index])
