"""Model of the converter's trip points, selection and linearity.

A copy's trip point, referred to the ADC input, is its tap's ideal threshold plus

    offset / gain                    comparator offset through the signal follower
    - pair offset                    signal followers' own offset
    span * (k - 8) / 7 + ladder[k]   replica span error and ladder residual at tap k
    kick[k]                          shift by the other 14 slices firing
    drift                            from 1.2 V and 27 C to the corner's supply and temperature,
                                     slope * (offset - its mean) / gain plus its own spread
    noise                            per decision

Selection picks at each tap the copy whose measured trip point lies nearest the threshold, on
trip points measured to the search's 0.5 mV at 1.2 V and 27 C.  The die then works at the corner
with that selection.
"""

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np

from . import COPIES, LSB, TAPS, measure

RESOLUTION = 0.5e-3
RECORD = 4096
LOW_CYCLES = 127
NYQUIST_CYCLES = 2039
MIN_ENOB = 3.6
MAX_INL = 0.6
DIES = 1000
STEPS = (np.arange(1, TAPS + 1) - 8)


@dataclass
class Parameters:
    """Input-referred terms in volts, sigmas of one device or one die."""

    gain: float
    gain_corner: float
    offset_mean: float
    offset_sigma: float
    drift_slope: float
    drift_mean: float
    drift_sigma: float
    pair_mean: float
    pair_sigma: float
    pair_drift_mean: float
    pair_drift_sigma: float
    span_mean: float
    span_sigma: float
    span_drift_mean: float
    span_drift_sigma: float
    ladder_sigma: list
    kick_calibration: list
    kick_corner: list
    noise_calibration: float
    noise_corner: float
    attenuation_nyquist: float
    skew_sigma: float
    sample_rate: float

    def check(self):
        for field in fields(self):
            value = np.asarray(getattr(self, field.name), dtype=float)
            expected = (TAPS,) if field.name in ("ladder_sigma", "kick_calibration", "kick_corner") else ()
            if value.shape != expected:
                raise ValueError(f"parameter {field.name}: shape {value.shape}, {expected} expected")
            if not np.isfinite(value).all():
                raise ValueError(f"parameter {field.name} is not finite")
        for name in ("offset_sigma", "drift_sigma", "pair_sigma", "pair_drift_sigma", "span_sigma",
                     "span_drift_sigma", "noise_calibration", "noise_corner", "skew_sigma"):
            if getattr(self, name) < 0:
                raise ValueError(f"parameter {name} is negative")
        if np.any(np.asarray(self.ladder_sigma) < 0):
            raise ValueError("parameter ladder_sigma is negative")
        if not 0.5 < self.gain <= 1.05 or not 0.5 < self.gain_corner <= 1.05:
            raise ValueError("follower gain outside 0.5 to 1.05")
        if self.sample_rate <= 0:
            raise ValueError("sample rate is not positive")
        if not 0 < self.attenuation_nyquist <= 1.05:
            raise ValueError("attenuation near Nyquist outside 0 to 1.05")
        return self


def write_parameters(path, parameters):
    parameters.check()
    with open(path, "w") as out:
        json.dump(asdict(parameters), out, indent=1)


def read_parameters(path):
    with open(path) as source:
        values = json.load(source)
    names = {field.name for field in fields(Parameters)}
    if not isinstance(values, dict) or set(values) != names:
        missing = names - set(values) if isinstance(values, dict) else names
        raise ValueError(f"{path}: parameters missing or unknown: {sorted(missing) or sorted(set(values) - names)}")
    return Parameters(**values).check()


def ideal():
    return STEPS * LSB


def quantised(trips):
    """Trip points as the search reports them, on its 0.5 mV grid."""
    return np.round(np.asarray(trips) / RESOLUTION) * RESOLUTION


def draw_die(parameters, rng):
    """Trip points of every copy at calibration (TAPS x COPIES) and the die's corner terms."""
    p = parameters
    comparator = rng.normal(p.offset_mean, p.offset_sigma, (TAPS, COPIES))
    offsets = comparator / p.gain
    pair = rng.normal(p.pair_mean, p.pair_sigma)
    span = rng.normal(p.span_mean, p.span_sigma)
    ladder = rng.normal(0.0, np.asarray(p.ladder_sigma))
    calibration = (ideal() - pair + span * STEPS / 7 + ladder + np.asarray(p.kick_calibration))[:, None] + offsets
    corner = {
        "drift": p.drift_slope * (comparator - p.offset_mean) / p.gain
        + rng.normal(p.drift_mean, p.drift_sigma, (TAPS, COPIES)) / p.gain_corner,
        "pair": rng.normal(p.pair_drift_mean, p.pair_drift_sigma),
        "span": rng.normal(p.span_drift_mean, p.span_drift_sigma),
    }
    return calibration, corner


def select(measured):
    """Copy at each tap nearest its ideal threshold."""
    return np.argmin(np.abs(measured - ideal()[:, None]), axis=1)


def corner_trips(parameters, calibration, corner, selected):
    """Selected trip points at the corner's supply and temperature."""
    p = parameters
    taps = np.arange(TAPS)
    moved = corner["drift"][taps, selected] - corner["pair"] + corner["span"] * STEPS / 7
    kick = np.asarray(p.kick_corner) - np.asarray(p.kick_calibration)
    return calibration[taps, selected] + moved + kick


def inl_lsb(trips):
    """Largest distance of a trip point from its ideal threshold, in LSB, no gain or offset fit."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (TAPS,) or not np.isfinite(trips).all():
        raise ValueError(f"{TAPS} finite trip points needed")
    return float(np.max(np.abs(trips - ideal())) / LSB)


def convert(levels, trips, noise=0.0, rng=None, skew=None, slope=None):
    """Codes of a flash with these trip points: the count of trip points at or below the input.

    With noise, every decision gets its own input-referred Gaussian draw.  With skew, each tap
    samples at its own time, which moves its input by slope * skew.
    """
    levels = np.asarray(levels, dtype=float)
    seen = np.broadcast_to(levels[:, None], (levels.size, TAPS)).copy()
    if skew is not None:
        seen = seen + np.asarray(slope)[:, None] * np.asarray(skew)[None, :]
    if noise > 0:
        seen = seen + rng.normal(0.0, noise, seen.shape)
    return (seen >= np.asarray(trips)[None, :]).sum(axis=1)


def enob(trips, cycles, noise=0.0, rng=None, attenuation=1.0, skew=None):
    """ENOB of a coherent full-scale sine, attenuated on its way to the comparators."""
    amplitude = measure.full_scale_amplitude() * attenuation
    phase = 2 * np.pi * cycles * np.arange(RECORD) / RECORD + 0.3
    levels = amplitude * np.sin(phase)
    slope = None
    if skew is not None:
        slope = amplitude * 2 * np.pi * cycles / RECORD * np.cos(phase)
    codes = convert(levels, trips, noise, rng, skew, slope)
    return measure.enob(codes, cycles)


def die(parameters, rng, noise=True):
    """One die: (INL in LSB, ENOB at a low input frequency, ENOB near Nyquist, its corner trips)."""
    p = parameters
    calibration, corner = draw_die(p, rng)
    measured = quantised(calibration + (rng.normal(0.0, p.noise_calibration, calibration.shape) if noise else 0.0))
    selected = select(measured)
    trips = corner_trips(p, calibration, corner, selected)
    sigma = p.noise_corner if noise else 0.0
    # sampling skew of each tap in sample periods
    skew = rng.normal(0.0, p.skew_sigma, TAPS) * p.sample_rate
    low = enob(trips, LOW_CYCLES, sigma, rng)
    nyquist = enob(trips, NYQUIST_CYCLES, sigma, rng, p.attenuation_nyquist, skew)
    return inl_lsb(trips), low, nyquist, trips


def passes(inl, low_enob):
    return inl <= MAX_INL and low_enob >= MIN_ENOB


def monte_carlo(parameters, dies=DIES, seed=1):
    """INL, ENOB and ENOB near Nyquist of each die, from a fixed seed."""
    rng = np.random.default_rng(seed)
    results = np.array([die(parameters, rng)[:3] for _ in range(dies)])
    return results[:, 0], results[:, 1], results[:, 2]


def yield_pct(inl, low_enob):
    good = [passes(a, b) for a, b in zip(inl, low_enob)]
    return 100.0 * float(np.mean(good))


def smallest_of_four(a, sigma):
    """P(min |x| <= a) over four Gaussian copies of zero mean."""
    return 1 - (1 - math.erf(a / (sigma * math.sqrt(2)))) ** 4


def ramp_agreement(levels, codes, trips):
    """Share of ramp samples whose model code equals the transistors' code, and the largest
    difference, with the model's noise off."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    if levels.shape != codes.shape or levels.size == 0:
        raise ValueError("levels and codes differ in length or are empty")
    model = convert(levels, trips)
    return 100.0 * float(np.mean(model == codes)), int(np.max(np.abs(model - codes)))
