import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "two_transients.sp"
VVP = ROOT / "build" / "cosim" / "decoder_cosim.vvp"

PERIOD = 2e-9
CYCLES = 20
RESET_EDGES = 3
SEARCH = {"temp_c": 27.0, "vdd_v": 1.2}
CORNER = {"temp_c": -40.0, "vdd_v": 1.08}
MOS = "n.xdiode.nsg13_lv_nmos"
RESISTOR = "n.xsegment.nr1"
DRAWS = ((MOS, "delvto"), (MOS, "factuo"), (RESISTOR, "nsmm_rsh"), (RESISTOR, "nsmm_w"))
KEYS = ("search_draws", "convert_draws", "search", "convert", "ones", "codes", "reset", "second_transient", "second_circuit")


class CheckError(RuntimeError):
    pass


def ones(cycle):
    return (23 * cycle + 5) % 61


def write_decks(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set")
    body = DECK.read_text().replace("$PDK_ROOT", pdk)
    sys.path.insert(0, str(ROOT))
    from gieflashselect import spice
    spice.cosim_wrapper(ROOT / "benches" / "decoder_cosim.inc", ROOT / "build" / "cosim" / "decoder_cosim.vvp", folder)
    search, convert = folder / "search.sp", folder / "convert.sp"
    search.write_text(body + ".end\n")
    convert.write_text(body + f".include {folder / 'decoder_cosim.inc'}\n"
                       f".include {ROOT / 'benches' / 'decoder_fixture.inc'}\n.end\n")
    return search, convert


def run_cycles(session, vdd, decoder):
    """Counts set before each clock edge, codes read after it, and whether rst_n was low at it."""
    codes = []
    for cycle in range(CYCLES):
        for index in range(60):
            session.command(f"alter vq{index} dc = {vdd if index < ones(cycle) else 0.0}")
        session.run_until((0.25 + cycle + 0.625) * PERIOD, first=cycle == 0, step=100e-12, end=(CYCLES + 1) * PERIOD)
        if decoder:
            codes.append(sum(1 << bit for bit in range(6) if session.last(f"code{bit}") > vdd / 2))
    if not decoder:
        return codes, []
    edges = (0.25 + np.arange(CYCLES)) * PERIOD - 50e-12
    reset = np.interp(edges, session.vector("time"), session.vector("rst_n")) < vdd / 2
    return codes, reset.tolist()


def conditions(session):
    return {"temp_c": session.device(MOS, "tk") - 273.15, "vdd_v": session.last("vdd"),
            "vth_v": session.device(MOS, "vth"), "segment_ohm": session.device(RESISTOR, "r_dc")}


def drive(folder):
    """The ramp bench's order of events on a small circuit: a search transient at 27 C and 1.2 V
    without the decoder, then a second load with the decoder, converting at the deck's own
    -40 C and 1.08 V."""
    sys.path.insert(0, str(ROOT))
    from gieflashselect import spice

    search, convert = write_decks(folder)
    session = spice.Session(folder / "ngspice.log")
    result = {}

    session.source(search)
    result["search_draws"] = [session.device(*probe) for probe in DRAWS]
    session.command(f"option temp={SEARCH['temp_c']:g}")
    session.command(f"alter vsupply dc = {SEARCH['vdd_v']:g}")
    session.command(f"alter @vclock[pulse] = [ 0 {SEARCH['vdd_v']:g} 5e-10 3e-11 3e-11 9.7e-10 2e-9 ]")
    session.command("save vdd diode segment")
    run_cycles(session, SEARCH["vdd_v"], decoder=False)
    result["search"] = conditions(session)
    session.remove()

    session.source(convert, cosim=True)
    result["convert_draws"] = [session.device(*probe) for probe in DRAWS]
    session.command("save vdd diode segment rst_n " + " ".join(f"code{bit}" for bit in range(6)))
    result["codes"], result["reset"] = run_cycles(session, CORNER["vdd_v"], decoder=True)
    result["convert"] = conditions(session)
    result["ones"] = [ones(cycle) for cycle in range(CYCLES)]

    for key, attempt in (("second_transient", lambda: session.run_until(PERIOD, first=True, step=100e-12, end=2 * PERIOD)),
                         ("second_circuit", lambda: session.source(convert, cosim=True))):
        try:
            attempt()
            result[key] = ""
        except spice.SpiceError as error:
            result[key] = str(error)
    session.close()
    return result


def restart(folder, how):
    """Convert, then start the decoder again past the session's guard: a second transient of the
    same circuit ("transient") or a fresh load of it ("load").  The co-simulator's warnings are let
    through, so that the second run shows what the decoder does.  Prints the codes of each run."""
    sys.path.insert(0, str(ROOT))
    from gieflashselect import spice

    _, convert = write_decks(folder)
    session = spice.Session(folder / "ngspice.log")
    session.source(convert, cosim=True)
    session.command("save vdd rst_n " + " ".join(f"code{bit}" for bit in range(6)))
    codes, _ = run_cycles(session, CORNER["vdd_v"], decoder=True)
    print(json.dumps({"first": codes}), flush=True)

    spice.COSIM_FATAL = ()
    if how == "load":
        session.remove()
        session.cosim_used = False
        session.source(convert, cosim=True)
        session.command("save vdd rst_n " + " ".join(f"code{bit}" for bit in range(6)))
    else:
        session.started = False
    codes, _ = run_cycles(session, CORNER["vdd_v"], decoder=True)
    print(json.dumps({"second": codes}), flush=True)


def watch_restart(folder, how, seconds):
    """Runs restart() for at most `seconds`: its printed runs, its whole output, and whether it was
    still running at the end."""
    process = subprocess.Popen([sys.executable, __file__, str(folder), how], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, cwd=ROOT)
    try:
        output, _ = process.communicate(timeout=seconds)
        running = False
    except subprocess.TimeoutExpired:
        process.kill()
        output, _ = process.communicate()
        running = True
    runs = {}
    for line in output.splitlines():
        if line.startswith("{"):
            runs.update(json.loads(line))
    log = (folder / "ngspice.log").read_text() if (folder / "ngspice.log").is_file() else ""
    return runs, output + log, running


def read_result(text):
    try:
        result = json.loads(text)
    except ValueError as error:
        raise CheckError(f"unreadable result: {error}") from None
    if not isinstance(result, dict) or any(key not in result for key in KEYS):
        raise CheckError("result lacks a field")
    if len(result["codes"]) != CYCLES or len(result["reset"]) != CYCLES or len(result["ones"]) != CYCLES:
        raise CheckError(f"result holds other than {CYCLES} cycles")
    for key in ("search", "convert"):
        if sorted(result[key]) != ["segment_ohm", "temp_c", "vdd_v", "vth_v"]:
            raise CheckError(f"{key} conditions incomplete")
    return result


def expected_codes(ones_captured, reset, latency):
    """Code read after each edge: the count set before the edge latency cycles back, 0 while a reset
    lies in between."""
    codes = np.zeros(len(ones_captured), dtype=int)
    for edge in range(latency, len(ones_captured)):
        if not any(reset[edge - latency:edge + 1]):
            codes[edge] = ones_captured[edge - latency]
    return codes


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True, capture_output=True)
    if not VVP.is_file():
        raise CheckError(f"make cosim left no {VVP}")
    folder = tmp_path_factory.mktemp("two_transients")
    run = subprocess.run([sys.executable, __file__, str(folder)], capture_output=True, text=True, cwd=ROOT)
    if run.returncode != 0:
        raise CheckError(f"driver exited with {run.returncode}: {run.stderr[-2000:]}")
    return read_result(run.stdout)


def test_both_loads_draw_the_same_mismatch(result):
    assert result["search_draws"] == result["convert_draws"]
    assert all(value != 0 for value in result["search_draws"])


def test_search_runs_at_power_up_conditions(result):
    assert result["search"]["temp_c"] == pytest.approx(SEARCH["temp_c"], abs=0.01)
    assert result["search"]["vdd_v"] == pytest.approx(SEARCH["vdd_v"], abs=1e-6)


def test_conversion_runs_at_the_deck_conditions(result):
    assert result["convert"]["temp_c"] == pytest.approx(CORNER["temp_c"], abs=0.01)
    assert result["convert"]["vdd_v"] == pytest.approx(CORNER["vdd_v"], abs=1e-6)


def test_devices_follow_the_temperature(result):
    # 67 K colder raises the nmos threshold by some 30 mV
    assert 0.015 < result["convert"]["vth_v"] - result["search"]["vth_v"] < 0.06
    assert abs(result["convert"]["segment_ohm"] / result["search"]["segment_ohm"] - 1) > 1e-3


def test_decoder_resets_and_counts_in_the_second_load(result):
    from gieflashselect.rtl import decoder_latency

    latency = decoder_latency()
    assert result["reset"][:RESET_EDGES] == [True] * RESET_EDGES and not any(result["reset"][RESET_EDGES:])
    codes = np.array(result["codes"])
    assert codes.tolist() == expected_codes(result["ones"], result["reset"], latency).tolist()
    assert np.count_nonzero(codes[RESET_EDGES + latency:]) >= CYCLES - RESET_EDGES - latency - 1
    for wrong in (latency - 1, latency + 1):
        assert codes.tolist() != expected_codes(result["ones"], result["reset"], wrong).tolist()


def test_second_start_of_the_decoder_is_refused(result):
    assert "second transient" in result["second_transient"]
    assert "second circuit with d_cosim" in result["second_circuit"]


@pytest.fixture(scope="module")
def cosim_image():
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True, capture_output=True)
    if not VVP.is_file():
        raise CheckError(f"make cosim left no {VVP}")


# ivlng runs its Verilog simulation once in a process.  Started again, it either hangs ngspice or
# leaves d_cosim with no ports and the code at 0, so the ramp bench loads the decoder for the
# conversion alone.
@pytest.mark.parametrize("how", ["transient", "load"])
def test_decoder_does_not_survive_a_restart(cosim_image, tmp_path, how):
    runs, output, running = watch_restart(tmp_path, how, 60)
    assert "first" in runs and np.count_nonzero(runs["first"]) >= CYCLES - RESET_EDGES - 6
    assert "This VVP simulation has already run and can not be reused" in output
    if not running:
        assert "mismatched XSPICE/co-simulator input counts: 62/0" in output
        assert "second" in runs and not any(runs["second"])


def test_garbled_result_fails():
    good = {key: [] for key in KEYS}
    for text in ("", "{", json.dumps([1, 2]), json.dumps({"codes": []}), json.dumps(good)):
        with pytest.raises(CheckError):
            read_result(text)


if __name__ == "__main__":
    if len(sys.argv) > 2:
        restart(Path(sys.argv[1]), sys.argv[2])
    else:
        print(json.dumps(drive(Path(sys.argv[1]))))
