"""Post-processing of a deck whose only record is its rusage file: the CPU of its analyses."""

import os
import sys
from pathlib import Path

from . import records

USAGE = "usage.txt"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        seconds = records.usage_seconds(folder / USAGE)
    except records.RecordError as error:
        print(f"usage: {error}, no figures", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
