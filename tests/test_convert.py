import numpy as np
import pytest

from gieflashselect import LSB, convert, measure, rtl


def synthetic(latency, shift=0, period=2e-9, vdd=1.2):
    samples = convert.WARMUP + convert.SAMPLES + latency + 4
    step = period / 40
    time = np.arange(samples * 40) * step
    edge = np.arange(samples) * period + period / 4
    clk = vdd / 2 * (1 + np.clip(10 * np.sin(2 * np.pi * (time - period / 4) / period), -1, 1))
    vin = measure.full_scale_amplitude() * 0.999 * np.sin(2 * np.pi * convert.CYCLES * (time - edge[convert.WARMUP]) / (convert.SAMPLES * period) + 0.1)
    held = np.interp(edge, time, vin)
    codes = np.clip(measure.ideal_code(held) + shift, 0, 15)
    valid = np.searchsorted(time, edge + latency * period + period + 1e-12)
    code_wave = np.zeros_like(time, dtype=int)
    for index, start in enumerate(valid):
        code_wave[start:] = codes[index]
    table = {"time": time, "clk": clk, "vin": vin, "vsup": np.full_like(time, vdd)}
    for bit in range(6):
        table[f"code{bit}"] = ((code_wave >> bit) & 1) * vdd
    return table


def test_decode_recovers_ideal_codes():
    vin, codes = convert.decode(synthetic(5), 5)
    result = convert.figures(vin, codes)
    assert result["max_error_codes"] == 0
    assert result["enob"] == pytest.approx(3.9, abs=0.1)
    assert result["codes_seen"] == 16


def test_decode_sees_a_shift_and_wrong_latency():
    vin, codes = convert.decode(synthetic(5, shift=2), 5)
    assert convert.figures(vin, codes)["max_error_codes"] == 2
    vin, codes = convert.decode(synthetic(5), 4)
    assert convert.figures(vin, codes)["max_error_codes"] >= 2


def test_decode_fails_on_short_record():
    table = synthetic(5)
    short = {name: wave[: wave.size // 2] for name, wave in table.items()}
    with pytest.raises(Exception):
        convert.decode(short, 5)


def test_latency_parser(tmp_path):
    path = tmp_path / "decoder.sv"
    path.write_text("module decoder;\n  localparam int LATENCY = 5;\nendmodule\n")
    assert rtl.decoder_latency(path) == 5
    path.write_text("module decoder;\nendmodule\n")
    with pytest.raises(ValueError):
        rtl.decoder_latency(path)
