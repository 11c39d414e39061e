"""Figures of merit from converted codes."""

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
