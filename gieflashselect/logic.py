"""Logic benches of the decoder in Icarus: the self-checking bench and the reset test."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from .rtl import decoder_latency

ROOT = Path(__file__).resolve().parent.parent
DECODER = ROOT / "rtl" / "decoder.sv"
BENCHES = {
    "decoder_tb": ("failures", "checked_vectors", "counts_seen", "repeated_vectors"),
    "decoder_reset_tb": ("unknown_outputs", "reset_compared_bits"),
}
RESULT = re.compile(r"decoder\.(\w+) = (\d+)")
FAILURE = re.compile(r"(ERROR|FATAL|Error|error)\b")


class LogicError(RuntimeError):
    pass


def read_results(text, names):
    """The 'decoder.NAME = N' lines of a bench's output, every one of names exactly once and no other."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if FAILURE.match(line.strip()):
            raise LogicError(f"line {number}: the bench reported '{line.strip()}'")
        if not line.strip().startswith("decoder."):
            continue
        match = RESULT.fullmatch(line.strip())
        if not match:
            raise LogicError(f"line {number}: unreadable result '{line.strip()}'")
        name, value = match.groups()
        if name not in names:
            raise LogicError(f"line {number}: unexpected result decoder.{name}")
        if name in found:
            raise LogicError(f"line {number}: decoder.{name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("no result for " + ", ".join(f"decoder.{name}" for name in missing))
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the path")
    return path


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode}, see {folder / log}")
    return text


def simulate(bench, folder, decoder=DECODER, benches=ROOT / "benches"):
    """Compile one bench with the decoder, run it and return its results."""
    try:
        latency = decoder_latency(decoder)
    except (ValueError, OSError) as error:
        raise LogicError(str(error)) from None

    image = f"{bench}.vvp"
    run([tool("iverilog"), "-g2012", f"-P{bench}.LATENCY={latency}", "-o", image, str(benches / f"{bench}.sv"),
         str(decoder)], folder, f"{bench}.build.log")
    if not (folder / image).is_file():
        raise LogicError(f"iverilog left no {folder / image}")
    text = run([tool("vvp"), "-n", image], folder, f"{bench}.log")
    try:
        return read_results(text, BENCHES[bench])
    except LogicError as error:
        raise LogicError(f"{bench}: {error}, see {folder / f'{bench}.log'}") from None


def main(argv=None):
    benches = (sys.argv[1:] if argv is None else argv) or list(BENCHES)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder or not Path(folder).is_dir():
            raise LogicError("SIGNOFF_DIR is not set to a folder")
        unknown = [bench for bench in benches if bench not in BENCHES]
        if unknown:
            raise LogicError("no bench " + ", ".join(unknown))
        results = {}
        for bench in benches:
            results.update(simulate(bench, Path(folder).resolve()))
    except (LogicError, OSError) as error:
        print(f"decoder: {error}, no figures", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in results.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
