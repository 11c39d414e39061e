import numpy as np
import pytest

from gieflashselect import LSB, convert, measure, records, rtl


def synthetic(latency, delay=0.1e-9, shift=0, period=2e-9, vdd=1.2):
    """A converter that samples `delay` after each clk edge and hands its code to the decoder."""
    samples = convert.WARMUP + convert.SAMPLES + latency + 4
    step = period / 40
    time = np.arange(samples * 40) * step
    edge = np.arange(samples) * period + period / 4
    clk = vdd / 2 * (1 + np.clip(10 * np.sin(2 * np.pi * (time - period / 4) / period), -1, 1))
    vin = measure.full_scale_amplitude() * 0.999 * np.sin(2 * np.pi * convert.CYCLES * (time - edge[convert.WARMUP]) / (convert.SAMPLES * period) + 0.1)
    held = np.interp(edge + delay, time, vin)
    codes = np.clip(measure.ideal_code(held) + shift, 0, 15)
    valid = np.searchsorted(time, edge + latency * period + period + 1e-12)
    code_wave = np.zeros_like(time, dtype=int)
    for index, start in enumerate(valid):
        code_wave[start:] = codes[index]
    table = {"time": time, "clk": clk, "vin": vin, "vsup": np.full_like(time, vdd)}
    for bit in range(6):
        table[f"code{bit}"] = ((code_wave >> bit) & 1) * vdd
    return table


def run(table, latency=5):
    sampling, codes = convert.decode(table, latency)
    return convert.figures(table["time"], table["vin"], sampling, codes)


def test_decode_recovers_ideal_codes():
    result = run(synthetic(5))
    assert result["max_error_codes"] == 0
    assert result["enob"] == pytest.approx(4.0, abs=0.02)
    assert result["codes_seen"] == 16


def test_aperture_of_a_known_delay():
    result = run(synthetic(5, delay=0.3e-9))
    assert result["aperture_ns"] == pytest.approx(0.3, abs=0.02)
    assert result["max_error_codes"] == 0


def test_aperture_follows_the_delay():
    early = run(synthetic(5, delay=0.15e-9))["aperture_ns"]
    late = run(synthetic(5, delay=0.45e-9))["aperture_ns"]
    assert early == pytest.approx(0.15, abs=0.02)
    assert late == pytest.approx(0.45, abs=0.02)


@pytest.mark.parametrize("error", [1, -1])
def test_one_code_off_survives_the_fit(error):
    table = synthetic(5, delay=0.3e-9)
    sampling, codes = convert.decode(table, 5)
    sample = int(np.flatnonzero((codes > 2) & (codes < 13))[10])
    codes[sample] += error
    result = convert.figures(table["time"], table["vin"], sampling, codes)
    assert result["max_error_codes"] == 1
    assert result["aperture_ns"] == pytest.approx(0.3, abs=0.03)


@pytest.mark.parametrize("delay", [1e-9, 2e-9])
def test_delay_beyond_the_bound_fails(delay):
    with pytest.raises(convert.ApertureError):
        run(synthetic(5, delay=delay))


def test_delay_before_the_clock_edge_fails():
    with pytest.raises(convert.ApertureError):
        run(synthetic(5, delay=-0.15e-9))


def test_garbled_codes_fail():
    table = synthetic(5, delay=0.3e-9)
    sampling, codes = convert.decode(table, 5)
    garbled = np.random.default_rng(1).permutation(codes)
    with pytest.raises(convert.ApertureError):
        convert.figures(table["time"], table["vin"], sampling, garbled)


def test_constant_shift_and_wrong_latency_fail():
    with pytest.raises(convert.ApertureError):
        run(synthetic(5, shift=2))
    with pytest.raises(convert.ApertureError):
        run(synthetic(5), latency=4)


def test_decode_fails_on_short_record():
    table = synthetic(5)
    short = {name: wave[: wave.size // 2] for name, wave in table.items()}
    with pytest.raises(records.RecordError):
        convert.decode(short, 5)


def record_error(count, cycles, phases=50):
    """Largest ENOB difference of an ideal quantizer between a coherent record of `count`
    samples and a long one, over the sine's phase and an offset of up to half an LSB."""
    amplitude = 0.999 * measure.full_scale_amplitude()
    worst = 0.0
    for offset in np.linspace(-0.5, 0.5, 11) * LSB:
        long = np.mean([measure.enob(measure.ideal_code(measure.coherent_sine(4096, 447, amplitude, phase) + offset), 447)
                        for phase in np.linspace(0, 2 * np.pi, 5, endpoint=False)])
        for phase in np.linspace(0, 2 * np.pi, phases, endpoint=False):
            codes = measure.ideal_code(measure.coherent_sine(count, cycles, amplitude, phase) + offset)
            worst = max(worst, abs(measure.enob(codes, cycles) - long))
    return worst


def test_record_holds_the_enob_of_an_ideal_quantizer():
    assert record_error(convert.SAMPLES, convert.CYCLES) < 0.1


@pytest.mark.parametrize("count, cycles", [(32, 3), (48, 5)])
def test_shorter_records_miss_the_enob_of_an_ideal_quantizer(count, cycles):
    assert record_error(count, cycles) > 0.3


def test_main_prints_its_cycles(tmp_path, monkeypatch, capsys):
    latency = rtl.decoder_latency()
    table = synthetic(latency, delay=0.3e-9)
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    (tmp_path / convert.RECORD).write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # the deck's rusage record is needed too
    assert convert.main() != 0
    (tmp_path / "usage.txt").write_text("Transient analysis time = 812.5\n")
    assert convert.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["cycles"]) == pytest.approx(convert.WARMUP + convert.SAMPLES + latency + 4, abs=0.05)
    assert float(printed["aperture_ns"]) == pytest.approx(0.3, abs=0.02)
    assert float(printed["cpu_s"]) == 812.5


def test_main_without_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert.main() != 0


def test_latency_parser(tmp_path):
    path = tmp_path / "decoder.sv"
    path.write_text("module decoder;\n  localparam int LATENCY = 5;\nendmodule\n")
    assert rtl.decoder_latency(path) == 5
    path.write_text("module decoder;\nendmodule\n")
    with pytest.raises(ValueError):
        rtl.decoder_latency(path)
