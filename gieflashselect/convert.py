"""Post-processing of the convert bench: ENOB and code error of the decoded sine.

The deck writes convert.txt in $SIGNOFF_DIR with the columns time, clk, vin (differential
input at the pins), vsup and code0 to code5.  Sample n is taken on rising clk edge n; the
decoder's first register captures it on edge n + 1 and its code is valid `latency` edges
later, so the code is read half a period after edge n + 1 + latency.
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


def decode(table, latency, samples=SAMPLES, warmup=WARMUP):
    """Input and code of each sample: returns (vin at the sampling edges, codes)."""
    time = table["time"]
    vdd = float(np.median(table["vsup"]))
    edges = records.crossings(time, table["clk"], vdd / 2)
    needed = warmup + samples + latency + 2
    if edges.size < needed:
        raise records.RecordError(f"{edges.size} clock edges, {needed} needed")
    period = float(np.median(np.diff(edges)))
    sampling = edges[warmup:warmup + samples]
    reading = edges[warmup + 1 + latency:warmup + 1 + latency + samples] + period / 2
    vin = records.sample(time, table["vin"], sampling)
    bits = [records.sample(time, table[f"code{bit}"], reading) for bit in range(6)]
    return vin, records.bits_to_codes(bits, vdd)


def figures(vin, codes, cycles=CYCLES):
    ideal = measure.ideal_code(vin)
    return {
        "enob": measure.enob(codes, cycles),
        "max_error_codes": measure.max_code_error(codes, ideal),
        "codes_seen": measure.codes_seen(codes),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = records.read_table(folder / RECORD, ["time", "clk", "vin", "vsup"] + [f"code{b}" for b in range(6)])
    vin, codes = decode(table, decoder_latency())
    for name, value in figures(vin, codes).items():
        print(f"{name} = {value:.6g}")
    print("codes " + " ".join(str(code) for code in codes))


if __name__ == "__main__":
    sys.exit(main())
