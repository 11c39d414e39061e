import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from gieflashselect import logic

ROOT = logic.ROOT
DROPPED_CARRY = ROOT / "tests" / "faults" / "dropped_carry.patch"
CODE_WITHOUT_RESET = ROOT / "tests" / "cases" / "code_without_reset.patch"
NAMES = logic.BENCHES["decoder_tb"]
RESET_NAMES = logic.BENCHES["decoder_reset_tb"]

FINISH = "benches/decoder_tb.sv:170: $finish called at 26090000 (1ps)"


def output(values):
    return "\n".join(f"decoder.{name} = {value}" for name, value in values.items()) + "\n" + FINISH + "\n"


@pytest.mark.parametrize("failures, checked", [(0, 13037), (13037, 0), (7, 12)])
def test_known_results(failures, checked):
    values = {"failures": failures, "checked_vectors": checked, "counts_seen": 61, "repeated_vectors": 0}
    assert logic.read_results(output(values), NAMES) == values


def test_results_in_any_order_and_among_other_lines():
    text = "mismatch at 38 ns: code 7 (000111), expected 11\ndecoder.repeated_vectors = 2\n" + \
        "decoder.counts_seen = 60\ndecoder.checked_vectors = 10001\ndecoder.failures = 3\n"
    assert logic.read_results(text, NAMES) == {"failures": 3, "checked_vectors": 10001, "counts_seen": 60,
                                               "repeated_vectors": 2}


GOOD = output({"failures": 0, "checked_vectors": 13037, "counts_seen": 61, "repeated_vectors": 0})


@pytest.mark.parametrize("text", [
    "",
    FINISH,
    GOOD.replace("decoder.failures = 0\n", ""),
    GOOD.replace("failures = 0", "failures = x"),
    GOOD.replace("failures = 0", "failures = -1"),
    GOOD.replace("failures = 0", "failures = 1e3"),
    GOOD.replace("failures = 0", "failures=0"),
    GOOD.replace("failures = 0", "failures = 0 of 13037"),
    GOOD.replace("failures = 0", "failures ="),
    GOOD + "decoder.failures = 0\n",
    GOOD + "decoder.unknown_outputs = 0\n",
    "ERROR: benches/decoder_tb.sv:60: mismatch\n" + GOOD,
    "FATAL: benches/decoder_tb.sv:143: decoder LATENCY is 6, the bench assumes 5\n" + GOOD,
])
def test_missing_or_garbled_results_fail(text):
    with pytest.raises(logic.LogicError):
        logic.read_results(text, NAMES)


def test_reset_results():
    text = "bit 0 at 2 ns: x, expected 0\ndecoder.unknown_outputs = 17\ndecoder.reset_compared_bits = 540\n"
    assert logic.read_results(text, RESET_NAMES) == {"unknown_outputs": 17, "reset_compared_bits": 540}
    with pytest.raises(logic.LogicError, match="printed twice"):
        logic.read_results(text + "decoder.unknown_outputs = 0\n", RESET_NAMES)
    with pytest.raises(logic.LogicError, match="no result for decoder.unknown_outputs"):
        logic.read_results("decoder.reset_compared_bits = 540\n", RESET_NAMES)


def decoder_copy(folder, patch=None, latency=None):
    copy = folder / "Copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.DECODER, copy / "rtl" / "decoder.sv")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    if latency is not None:
        path = copy / "rtl" / "decoder.sv"
        text = path.read_text()
        assert "localparam int LATENCY = 5;" in text
        path.write_text(text.replace("localparam int LATENCY = 5;", f"localparam int LATENCY = {latency};"))
    return copy / "rtl" / "decoder.sv"


def run_folder(tmp_path, name="Run"):
    folder = tmp_path / name
    folder.mkdir()
    return folder


# The full bench costs about a minute of Icarus time on either decoder, so both run side by side.
@pytest.fixture(scope="module")
def full_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("full_bench")
    dropped_carry = decoder_copy(folder, DROPPED_CARRY)
    with ThreadPoolExecutor(max_workers=2) as pool:
        clean = pool.submit(logic.simulate, "decoder_tb", run_folder(folder, "Clean"))
        broken = pool.submit(logic.simulate, "decoder_tb", run_folder(folder, "Dropped"), decoder=dropped_carry)
        return {"clean": clean.result(), "dropped_carry": broken.result()}


def test_bench_passes_the_decoder(full_bench):
    result = full_bench["clean"]
    assert result["failures"] == 0
    assert result["checked_vectors"] >= 10000
    assert result["counts_seen"] == 61
    assert result["repeated_vectors"] == 0


def test_bench_catches_the_dropped_carry(full_bench):
    result = full_bench["dropped_carry"]
    assert result["failures"] > 0
    assert result["checked_vectors"] == full_bench["clean"]["checked_vectors"]


def test_reset_test_passes_on_the_decoder(tmp_path):
    result = logic.simulate("decoder_reset_tb", run_folder(tmp_path))
    assert result == {"unknown_outputs": 0, "reset_compared_bits": result["reset_compared_bits"]}
    assert result["reset_compared_bits"] > 500


def test_reset_test_catches_an_output_register_without_reset(tmp_path):
    decoder = decoder_copy(tmp_path, CODE_WITHOUT_RESET)
    assert logic.simulate("decoder_reset_tb", run_folder(tmp_path), decoder=decoder)["unknown_outputs"] > 0


def test_reset_test_catches_the_dropped_carry(tmp_path):
    decoder = decoder_copy(tmp_path, DROPPED_CARRY)
    assert logic.simulate("decoder_reset_tb", run_folder(tmp_path), decoder=decoder)["unknown_outputs"] > 0


# the bench follows the LATENCY written in the RTL, so one that disagrees with the pipeline is caught
def test_latency_unlike_the_pipeline_is_caught(tmp_path):
    decoder = decoder_copy(tmp_path, latency=6)
    assert logic.simulate("decoder_reset_tb", run_folder(tmp_path), decoder=decoder)["unknown_outputs"] > 0


def test_decoder_without_latency_fails(tmp_path):
    decoder = decoder_copy(tmp_path)
    decoder.write_text(decoder.read_text().replace("localparam int LATENCY = 5;", ""))
    with pytest.raises(logic.LogicError, match="LATENCY"):
        logic.simulate("decoder_reset_tb", run_folder(tmp_path), decoder=decoder)


def fake_bench(tmp_path, text):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "decoder_reset_tb.sv").write_text(text)
    return benches


def test_known_results_through_icarus(tmp_path):
    benches = fake_bench(tmp_path, "module decoder_reset_tb;\n  parameter int LATENCY = 0;\n  initial begin\n"
                                   "    $display(\"decoder.reset_compared_bits = 12\");\n"
                                   "    $display(\"decoder.unknown_outputs = 3\");\n    $finish;\n  end\nendmodule\n")
    result = logic.simulate("decoder_reset_tb", run_folder(tmp_path), benches=benches)
    assert result == {"unknown_outputs": 3, "reset_compared_bits": 12}


@pytest.mark.parametrize("text", [
    "module decoder_reset_tb;\n  parameter int LATENCY = 0;\n  initial $display(\"decoder.unknown_outputs = 0\")\nendmodule\n",
    "module decoder_reset_tb;\n  parameter int LATENCY = 0;\n  initial $finish;\nendmodule\n",
    "module decoder_reset_tb;\n  initial begin\n    $display(\"decoder.unknown_outputs = 0\");\n"
    "    $display(\"decoder.reset_compared_bits = 540\");\n    $finish;\n  end\nendmodule\n",
    "module decoder_reset_tb;\n  parameter int LATENCY = 0;\n  initial begin\n    $display(\"decoder.unknown_outputs = 0\");\n"
    "    $display(\"decoder.reset_compared_bits = 540\");\n    $fatal(1, \"stopped\");\n  end\nendmodule\n",
    "module decoder_reset_tb;\n  parameter int LATENCY = 0;\n  initial begin\n    $display(\"decoder.unknown_outputs = 0\");\n"
    "    $finish;\n  end\nendmodule\n",
])
def test_bench_that_fails_to_compile_stops_or_prints_too_little_fails(tmp_path, text):
    with pytest.raises(logic.LogicError):
        logic.simulate("decoder_reset_tb", run_folder(tmp_path), benches=fake_bench(tmp_path, text))


def test_missing_tools_fail(tmp_path, monkeypatch):
    iverilog = shutil.which("iverilog")
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(logic.LogicError, match="iverilog is not on the path"):
        logic.simulate("decoder_reset_tb", run_folder(tmp_path))

    (tools / "iverilog").symlink_to(iverilog)
    with pytest.raises(logic.LogicError, match="vvp is not on the path"):
        logic.simulate("decoder_reset_tb", tmp_path / "Run")
    assert (tmp_path / "Run" / "decoder_reset_tb.vvp").is_file()


def test_command_without_folder_or_with_unknown_bench_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["decoder_reset_tb"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert logic.main(["decoder_reset_tb"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["decoder_tb_other"]) == 1


def test_command_from_the_root_with_empty_home(tmp_path):
    folder = tmp_path / "Signoff Run"
    folder.mkdir()
    env = {"PATH": os.environ["PATH"], "HOME": "", "SIGNOFF_DIR": str(folder)}
    result = subprocess.run([sys.executable, "-m", "gieflashselect.logic", "decoder_reset_tb"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "unknown_outputs = 0"
    assert lines[1].startswith("reset_compared_bits = ")
    assert lines[2].startswith("cpu_s = ")
    assert (folder / "decoder_reset_tb.vvp").is_file() and (folder / "decoder_reset_tb.log").is_file()
