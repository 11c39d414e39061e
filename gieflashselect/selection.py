"""Trip points from decision records, and the choice of one copy a tap."""

import numpy as np

from . import COPIES, LSB, TAPS, threshold


def staircase_brackets(levels, decisions):
    """Bracket each comparator's trip point on a rising staircase.

    levels: input of each step, strictly rising.  decisions: steps x comparators of 0/1.
    The trip point is put at the count of low decisions, so that a bubble near the
    threshold moves it by one step at most.  Returns (low, high) brackets; a comparator
    that always decides high gets -inf as its low end, one that never does +inf as its high end.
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
    padded = np.concatenate([[-np.inf], levels, [np.inf]])
    return padded[lows], padded[lows + 1]


def staircase_trips(levels, decisions):
    """staircase_brackets for comparators that must all cross inside the staircase."""
    low, high = staircase_brackets(levels, decisions)
    outside = ~(np.isfinite(low) & np.isfinite(high))
    if outside.any():
        raise ValueError(f"comparators {np.nonzero(outside)[0].tolist()} never cross inside the staircase")
    return low, high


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


def fit_shift(taps, shifts, prior_slope):
    """Offset and slope of the trip-point shift against the tap threshold, and the RMS residual.

    taps: tap numbers of the measured copies; shifts: their refined minus coarse trip points.
    The shift grows with the threshold, so one tap away from mid-scale gives the slope alone
    (offset 0); mid-scale alone gives the offset at prior_slope, and no tap gives prior_slope alone.
    The residual needs three taps and is nan below that.
    """
    taps = np.asarray(taps, dtype=int)
    shifts = np.asarray(shifts, dtype=float)
    if taps.shape != shifts.shape or taps.ndim != 1:
        raise ValueError("taps and shifts differ in shape")
    if not np.isfinite(shifts).all():
        raise ValueError("a shift is missing")
    if np.any((taps < 1) | (taps > TAPS)):
        raise ValueError("tap outside 1 to 15")
    x = (taps - 8) * LSB
    if taps.size == 0:
        return 0.0, prior_slope, np.nan
    if np.unique(taps).size == 1:
        if taps[0] == 8:
            return float(np.mean(shifts)), prior_slope, np.nan
        return 0.0, float(np.mean(shifts) / x[0]), np.nan
    slope, offset = np.polyfit(x, shifts, 1)
    residual = shifts - (offset + slope * x)
    spread = float(np.sqrt(np.mean(residual ** 2))) if taps.size >= 3 else np.nan
    return float(offset), float(slope), spread


def corrected(coarse, offset, slope):
    """Coarse trip points (TAPS x COPIES) moved by the fitted shift of their tap."""
    coarse = np.asarray(coarse, dtype=float)
    if coarse.shape != (TAPS, COPIES):
        raise ValueError(f"coarse trip points must be {TAPS} x {COPIES}")
    return coarse + offset + slope * thresholds()[:, None]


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
