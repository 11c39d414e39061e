"""Facts read from the decoder RTL, so that the benches and the logic cannot drift apart."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECODER = ROOT / "rtl" / "decoder.sv"


def decoder_latency(path=DECODER):
    """The decoder's LATENCY localparam: clock edges from capturing q to a valid code."""
    text = Path(path).read_text()
    found = re.findall(r"localparam\s+(?:int\s+(?:unsigned\s+)?)?LATENCY\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one LATENCY localparam, found {len(found)}")
    return int(found[0])
