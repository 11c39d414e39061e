import numpy as np
import pytest

from gieflashselect import records


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path, " time clk\n 0 0\n 1e-9 1.2\n")
    table = records.read_table(path, ["time", "clk"])
    assert table["clk"].tolist() == [0, 1.2]


@pytest.mark.parametrize("text", ["", " time clk\n", " time clk\n 0 0\n 1e-9\n", " time clk\n 0 zero\n", " time clk\n 0 nan\n"])
def test_read_table_garbled(tmp_path, text):
    with pytest.raises(records.RecordError):
        records.read_table(write(tmp_path, text))


def test_read_table_missing(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_table(tmp_path / "absent.txt")
    with pytest.raises(records.RecordError):
        records.read_table(write(tmp_path, " time clk\n 0 0\n"), ["vin"])


def test_crossings_direction():
    time = np.arange(5.0)
    wave = np.array([0, 1, 0, 1, 0.0])
    assert records.crossings(time, wave, 0.5).tolist() == pytest.approx([0.5, 2.5])
    assert records.crossings(time, wave, 0.5, rising=False).tolist() == pytest.approx([1.5, 3.5])


def test_sample_outside_record():
    with pytest.raises(records.RecordError):
        records.sample(np.arange(3.0), np.arange(3.0), [3.5])


def test_bits_to_codes():
    bits = np.array([[1.2, 0.0], [0.0, 1.2], [1.2, 1.2]])
    assert records.bits_to_codes(bits, 1.2).tolist() == [5, 6]
    with pytest.raises(records.RecordError):
        records.bits_to_codes(np.array([[0.6]]), 1.2)


def test_first_after():
    assert records.first_after([1.0, 2.0, 3.0], 1.5) == 2.0
    assert records.first_after([3.0, 1.0], 0.5) == 3.0
    with pytest.raises(records.RecordError):
        records.first_after([1.0, 2.0], 2.0)


def test_integrate_known_area():
    time = np.linspace(0, 4, 401)
    wave = 2 * time
    assert records.integrate(time, wave, 1.0, 3.0) == pytest.approx(8.0, rel=1e-9)
    assert records.integrate(time, wave, 0.505, 0.995) == pytest.approx(0.995**2 - 0.505**2, rel=1e-9)
    assert records.integrate(time, -wave, 1.0, 3.0) == pytest.approx(-8.0, rel=1e-9)


def test_integrate_outside_record():
    time = np.linspace(0, 4, 41)
    with pytest.raises(records.RecordError):
        records.integrate(time, time, 3.0, 5.0)
    with pytest.raises(records.RecordError):
        records.integrate(time, time, 2.0, 2.0)


def test_clock_periods_known_count():
    period = 2e-9
    time = np.arange(0, 80.5 * period, period / 50)
    clk = 0.6 * (1 + np.clip(10 * np.sin(2 * np.pi * (time - period / 4) / period), -1, 1))
    table = {"time": time, "clk": clk, "vsup": np.full_like(time, 1.2)}
    assert records.clock_periods(table) == pytest.approx(80.5, abs=0.02)
    table["vsup"] = np.full_like(time, 3.0)
    with pytest.raises(records.RecordError):
        records.clock_periods(table)


def test_usage_seconds_adds_every_transient(tmp_path):
    path = tmp_path / "usage.txt"
    path.write_text("Transient analysis time = 1.5\n\nTransient analysis time = 2.25\n")
    assert records.usage_seconds(path) == 3.75
    path.write_text("Total analysis time (seconds) = 0.5\n")
    assert records.usage_seconds(path) == 0.5


@pytest.mark.parametrize("text", ["", "Transient analysis time = fast\n", "Transient iterations = 12\n",
                                  "Transient analysis time = -1\n"])
def test_usage_seconds_garbled_fails(tmp_path, text):
    path = tmp_path / "usage.txt"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        records.usage_seconds(path)


def test_usage_seconds_missing_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.usage_seconds(tmp_path / "usage.txt")
