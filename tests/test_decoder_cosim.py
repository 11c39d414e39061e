import subprocess
from pathlib import Path

import numpy as np
import pytest

from gieflashselect import spice
from gieflashselect.rtl import decoder_latency

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "decoder_cosim_check.sp"
WRAPPER = ROOT / "benches" / "decoder_cosim.inc"
VVP = ROOT / "build" / "cosim" / "decoder_cosim.vvp"
OUTPUT = "decoder_cosim_check.txt"

VDD = 1.2
INPUTS = 60
BITS = 6
NAMES = ["v(clk)", "v(rst_n)"] + [f"v(q{i})" for i in range(INPUTS)] + [f"v(code{b})" for b in range(BITS)]

# the deck's clock, reset and run length
PERIOD = 2e-9
EDGES = 82
RESET_EDGES = {0, 1, 68, 69}

# ngspice carries on after these, with the decoder's outputs left at zero
COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator", "Error")


class CheckError(RuntimeError):
    pass


def run_check(folder, vvp=VVP):
    """The check deck with $ROOT filled in, run by ngspice in folder; returns the log."""
    # ivlng sometimes hangs when it cannot open the vvp, so a missing one never reaches ngspice
    if not Path(vvp).is_file():
        raise CheckError(f"no {vvp}, run make cosim")

    spice.cosim_wrapper(WRAPPER, vvp, folder, cwd=folder)
    deck = DECK.read_text().replace("$ROOT/benches/decoder_cosim.inc", str(folder / "decoder_cosim.inc"))
    (folder / "check.sp").write_text(deck.replace("$ROOT", str(ROOT)))

    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    for failure in COSIM_FAILURES:
        if failure in log:
            raise CheckError(f"ngspice reported '{failure}', see {folder / 'ngspice.log'}")
    return log


def read_waves(path):
    """Columns of the wrdata file by name, time first."""
    if not path.is_file():
        raise CheckError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[:1] != ["time"] or header[1:] != NAMES:
        raise CheckError(f"{path}: unexpected columns {' '.join(header[:4])} ...")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise CheckError(f"{path}:{number}: {len(fields)} values under {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise CheckError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if table.ndim != 2 or len(table) < 2 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise CheckError(f"{path}: no usable waveform")
    return {name: table[:, index] for index, name in enumerate(header)}


def logic(waves, name, times):
    """Logic levels of a node at the given times; anything between 10% and 90% of vdd is an error."""
    volts = np.interp(times, waves["time"], waves[name])
    undefined = (volts > 0.1 * VDD) & (volts < 0.9 * VDD)
    if np.any(undefined):
        raise CheckError(f"{name} is undefined at {times[undefined][0] * 1e9:.2f} ns")
    return volts > VDD / 2


def rising_edges(waves):
    time, clk = waves["time"], waves["v(clk)"]
    high = clk > VDD / 2
    index = np.nonzero(~high[:-1] & high[1:])[0]
    return time[index] + (VDD / 2 - clk[index]) / (clk[index + 1] - clk[index]) * (time[index + 1] - time[index])


def sample(waves):
    """Reset, ones count of q and code at every rising clk edge.

    q and rst_n are read 0.2 ns before the edge that captures them, and code half a period after the edge that
    presents it."""
    edges = rising_edges(waves)
    before, after = edges - 0.2e-9, edges + PERIOD / 2
    reset = ~logic(waves, "v(rst_n)", before)
    ones = sum(logic(waves, f"v(q{i})", before).astype(int) for i in range(INPUTS))
    code = sum(logic(waves, f"v(code{b})", after).astype(int) << b for b in range(BITS))
    return reset, ones, code


def expected_codes(reset, ones, latency):
    """Code presented at each edge: the count captured latency edges before, or 0 if a reset fell in between."""
    codes = np.zeros(len(ones), dtype=int)
    for edge in range(latency, len(ones)):
        if not reset[edge - latency:edge + 1].any():
            codes[edge] = ones[edge - latency]
    return codes


def reversed_bits(codes):
    return sum(((codes >> b) & 1) << (BITS - 1 - b) for b in range(BITS))


@pytest.fixture(scope="module")
def vvp():
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True, capture_output=True)
    if not VVP.is_file():
        raise CheckError(f"make cosim left no {VVP}")
    return VVP


@pytest.fixture(scope="module")
def waves(vvp, tmp_path_factory):
    folder = tmp_path_factory.mktemp("decoder_cosim")
    run_check(folder, vvp)
    return read_waves(folder / OUTPUT)


def test_codes_follow_the_ones_count(waves):
    latency = decoder_latency()
    reset, ones, code = sample(waves)
    assert len(code) == EDGES
    assert set(np.nonzero(reset)[0]) == RESET_EDGES
    misses = [(edge, int(got), int(want)) for edge, (got, want) in enumerate(zip(code, expected_codes(reset, ones, latency))) if got != want]
    assert not misses, f"edge, code, expected: {misses[:8]}"


def test_pattern_catches_latency_and_bit_order(waves):
    latency = decoder_latency()
    reset, ones, code = sample(waves)
    assert len(set(ones)) >= 60
    for wrong in (latency - 1, latency + 1):
        assert np.count_nonzero(expected_codes(reset, ones, wrong) != code) > 40
    assert np.count_nonzero(reversed_bits(code) != code) > 40


def test_reset_clears_a_full_pipeline(waves):
    latency = decoder_latency()
    reset, ones, code = sample(waves)
    shadow = [edge for edge in range(len(code)) if reset[max(0, edge - latency):edge + 1].any()]
    assert not code[shadow].any()

    # without the second reset these codes would not be 0
    unreset = reset.copy()
    unreset[68:70] = False
    assert np.count_nonzero(expected_codes(unreset, ones, latency)[shadow]) >= latency


def test_missing_vvp_fails(tmp_path):
    with pytest.raises(CheckError):
        run_check(tmp_path, tmp_path / "absent.vvp")


def test_vvp_with_other_ports_fails(tmp_path):
    source = tmp_path / "other.sv"
    source.write_text("module other (input logic [1:0] control, output logic [5:0] code);\n"
                      "  assign code = {4'b0, control};\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "other.vvp"), str(source)], check=True)
    with pytest.raises(CheckError, match="mismatched"):
        run_check(tmp_path, tmp_path / "other.vvp")


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(CheckError):
        read_waves(tmp_path / OUTPUT)

    header = " ".join(["time"] + NAMES)
    good = " ".join(["0"] * (len(NAMES) + 1))
    path = tmp_path / OUTPUT
    for text in (
        f"{header}\n{good}\n1e-12 0 0\n",
        f"{header}\n{good}\n{good.replace('0', '1e-12', 1).replace(' 0', ' x', 1)}\n",
        f"{header.replace('v(code5)', 'v(code6)')}\n{good}\n{good.replace('0', '1e-12', 1)}\n",
        f"{header}\n{good}\n",
        "",
    ):
        path.write_text(text)
        with pytest.raises(CheckError):
            read_waves(path)


def test_undefined_level_fails():
    times = np.array([0.0, 1e-9, 2e-9])
    waves = {"time": times, "v(code0)": np.array([0.0, VDD / 2, VDD])}
    assert list(logic(waves, "v(code0)", np.array([0.0, 2e-9]))) == [False, True]
    with pytest.raises(CheckError):
        logic(waves, "v(code0)", np.array([1e-9]))


def test_wrapper_names_the_decoder_in_lower_case(tmp_path):
    folder = tmp_path / "Run"
    folder.mkdir()
    wrapper = spice.cosim_wrapper(WRAPPER, VVP, folder, cwd=folder)
    text = wrapper.read_text()
    assert 'sim_args=["./decoder_cosim.vvp"]' in text and "$ROOT/build" not in text
    assert (folder / "decoder_cosim.vvp").resolve() == VVP.resolve()
    # from tmp_path the path would hold the folder's capital
    with pytest.raises(spice.SpiceError):
        spice.cosim_wrapper(WRAPPER, VVP, folder, cwd=tmp_path)
    lower = tmp_path / "run"
    lower.mkdir()
    assert 'sim_args=["./run/decoder_cosim.vvp"]' in spice.cosim_wrapper(WRAPPER, VVP, lower, cwd=tmp_path).read_text()


def test_wrapper_without_the_decoder_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.cosim_wrapper(WRAPPER, tmp_path / "absent.vvp", tmp_path)
    garbled = tmp_path / "garbled.inc"
    garbled.write_text(".model decoder_logic d_cosim simulation=\"ivlng\"\n")
    with pytest.raises(spice.SpiceError):
        spice.cosim_wrapper(garbled, VVP, tmp_path)
