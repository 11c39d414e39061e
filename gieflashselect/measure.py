"""Figures of merit from converted codes and recorded searches."""

import numpy as np

from . import CODES, LSB, TAPS, threshold


def ideal_code(vin):
    """Code of an ideal converter: the number of thresholds at or below the differential input."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    thresholds = np.array([threshold(tap) for tap in range(1, TAPS + 1)])
    return (vin[:, None] >= thresholds[None, :]).sum(axis=1)


def sinad_db(codes, cycles):
    """SINAD of a coherently sampled sine with `cycles` periods in the record, DC excluded."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 8 or not 0 < cycles < count / 2:
        raise ValueError("record too short or tone not inside the first Nyquist zone")
    if np.gcd(int(cycles), count) != 1:
        raise ValueError("tone is not coherent: cycles and record length share a factor")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no signal in the tone bin")
    if rest <= 0:
        return np.inf
    return 10 * np.log10(signal / rest)


def enob(codes, cycles):
    return (sinad_db(codes, cycles) - 1.76) / 6.02


def max_code_error(codes, ideal):
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.shape != ideal.shape or codes.size == 0:
        raise ValueError("codes and ideal codes differ in length or are empty")
    return int(np.max(np.abs(codes - ideal)))


def code_reversals(codes):
    """Samples of a rising ramp whose code is below an earlier one."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    running = np.maximum.accumulate(codes)
    return int(np.count_nonzero(codes < running))


def codes_seen(codes):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError("code outside 0 to 15")
    return int(np.unique(codes).size)


def coherent_sine(count, cycles, amplitude, phase=0.0):
    """Sample values of a coherent sine, in volts, at count instants."""
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


def full_scale_amplitude():
    return 8 * LSB


def bisection_trip(levels, decisions, low, high, ends=False, tolerance=1e-7):
    """Trip point of a recorded bisection, a high decision meaning the input was above the trip.

    With ends, the first two probes are the bracket's low and high ends and must decide 0 and 1.
    Every other probe must lie at the centre of the bracket that the decisions before it left.
    Without ends, a final bracket that still touches an end of the first one means the trip point
    lies outside it.  Returns the centre of the final bracket.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.shape != decisions.shape or levels.ndim != 1:
        raise ValueError("levels and decisions differ in length")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("a decision is not 0 or 1")
    if not low < high:
        raise ValueError("empty bracket")
    start = (low, high)
    if ends:
        if levels.size < 2 or abs(levels[0] - low) > tolerance or abs(levels[1] - high) > tolerance:
            raise ValueError("the first two probes are not the ends of the bracket")
        if decisions[0]:
            raise ValueError(f"trip point below the bracket {low:.6g} to {high:.6g}")
        if not decisions[1]:
            raise ValueError(f"trip point above the bracket {low:.6g} to {high:.6g}")
        levels, decisions = levels[2:], decisions[2:]
    if levels.size == 0:
        raise ValueError("no bisection steps")
    for level, decision in zip(levels, decisions):
        if abs(level - 0.5 * (low + high)) > tolerance:
            raise ValueError(f"probe {level:.6g} is not the centre of the bracket {low:.6g} to {high:.6g}")
        if decision:
            high = level
        else:
            low = level
    if not ends and (abs(low - start[0]) <= tolerance or abs(high - start[1]) <= tolerance):
        raise ValueError(f"trip point outside the bracket {start[0]:.6g} to {start[1]:.6g}")
    return 0.5 * (low + high)


def sample_sigma(values):
    """Standard deviation with the N - 1 divisor."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("two values or more needed")
    return float(np.std(values, ddof=1))
