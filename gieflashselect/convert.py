"""Post-processing of the convert bench: ENOB, code error and aperture delay of the decoded sine.

The deck writes convert.txt in $SIGNOFF_DIR with the columns time, clk, vin (differential
input at the pins), vsup and code0 to code5.  Sample n belongs to rising clk edge n; the
decoder's first register captures it on edge n + 1 and its code is valid `latency` edges
later, so the code is read half a period after edge n + 1 + latency.

The conversion samples the input some time after the clk pin's edge (spine, clock gate and
comparator).  That delay is fitted to the record, and each ideal code is taken from the input
at its edge plus the fitted delay.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, records
from .rtl import decoder_latency

RECORD = "convert.txt"
SAMPLES = 64
CYCLES = 7
WARMUP = 4

APERTURE_LOW = 0.0
APERTURE_HIGH = 0.6e-9
APERTURE_STEP = 1e-12
APERTURE_MARGIN = 0.2e-9
MOST_MEAN_SQUARE = 0.25


class ApertureError(ValueError):
    pass


def decode(table, latency, samples=SAMPLES, warmup=WARMUP):
    """Clock-pin edges of the samples and their codes."""
    time = table["time"]
    vdd = float(np.median(table["vsup"]))
    edges = records.crossings(time, table["clk"], vdd / 2)
    needed = warmup + samples + latency + 2
    if edges.size < needed:
        raise records.RecordError(f"{edges.size} clock edges, {needed} needed")
    period = float(np.median(np.diff(edges)))
    sampling = edges[warmup:warmup + samples]
    reading = edges[warmup + 1 + latency:warmup + 1 + latency + samples] + period / 2
    bits = [records.sample(time, table[f"code{bit}"], reading) for bit in range(6)]
    return sampling, records.bits_to_codes(bits, vdd)


def aperture_cost(time, vin, sampling, codes, delays):
    """Sum of squared code differences for each candidate delay."""
    instants = np.asarray(sampling)[None, :] + np.asarray(delays)[:, None]
    held = records.sample(time, vin, instants.ravel())
    ideal = measure.ideal_code(held).reshape(instants.shape)
    return ((ideal - np.asarray(codes)[None, :]) ** 2).sum(axis=1)


def fit_aperture(time, vin, sampling, codes):
    """Delay after the clk pin at which the ideal codes best match the converted ones.

    The cost is a step function of the delay, so the fit is the centre of the widest run of
    grid points at the lowest cost.  The grid reaches APERTURE_MARGIN past both bounds; a best
    run that lies outside the bound, touches the end of the grid or leaves a large residual
    fails the fit.  Returns (delay, cost).
    """
    codes = np.asarray(codes)
    if codes.size != np.asarray(sampling).size or codes.size == 0:
        raise ValueError("codes and sampling instants differ in length or are empty")
    first = int(round((APERTURE_LOW - APERTURE_MARGIN) / APERTURE_STEP))
    last = int(round((APERTURE_HIGH + APERTURE_MARGIN) / APERTURE_STEP))
    delays = np.arange(first, last + 1) * APERTURE_STEP
    cost = aperture_cost(time, vin, sampling, codes, delays)
    best = cost.min()

    # runs of grid points at the best cost
    at_best = np.concatenate(([False], cost == best, [False]))
    change = np.flatnonzero(np.diff(at_best.astype(int)))
    starts, ends = change[0::2], change[1::2] - 1
    widest = int(np.argmax(ends - starts))
    start, end = starts[widest], ends[widest]
    if start == 0 or end == delays.size - 1:
        raise ApertureError("the lowest cost reaches the end of the delay grid")
    delay = 0.5 * (delays[start] + delays[end])
    if not APERTURE_LOW <= delay <= APERTURE_HIGH:
        raise ApertureError(f"fitted delay {delay * 1e9:.3f} ns outside {APERTURE_LOW * 1e9:g} to {APERTURE_HIGH * 1e9:g} ns")
    if best > MOST_MEAN_SQUARE * codes.size:
        raise ApertureError(f"residual of {best} squared codes over {codes.size} samples at the fitted delay")
    return delay, int(best)


def figures(time, vin, sampling, codes, cycles=CYCLES):
    delay, _ = fit_aperture(time, vin, sampling, codes)
    ideal = measure.ideal_code(records.sample(time, vin, np.asarray(sampling) + delay))
    return {
        "enob": measure.enob(codes, cycles),
        "max_error_codes": measure.max_code_error(codes, ideal),
        "codes_seen": measure.codes_seen(codes),
        "aperture_ns": delay * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = records.read_table(folder / RECORD, ["time", "clk", "vin", "vsup"] + [f"code{b}" for b in range(6)])
        sampling, codes = decode(table, decoder_latency())
        result = figures(table["time"], table["vin"], sampling, codes)
        result["cycles"] = records.clock_periods(table)
        result["cpu_s"] = records.usage_seconds(folder / "usage.txt")
    except (records.RecordError, ValueError) as error:
        print(f"convert: {error}, no figures", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print("codes " + " ".join(str(code) for code in codes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
