import numpy as np
import pytest

from gieflashselect import decision, records


def record(delays, wrong=(), period=2e-9, vdd=1.2, edges=7):
    """Slice outputs that decide `delays[n]` after edge n + 2, high at odd edges."""
    time = np.arange(0, (edges + 0.2) * period, period / 500)
    start = period / 4
    clk = vdd / 2 * (1 + np.clip(10 * np.sin(2 * np.pi * (time - start) / period), -1, 1))
    outp = np.full_like(time, vdd)
    outn = np.full_like(time, vdd)
    q = np.zeros_like(time)
    for number in range(1, edges + 1):
        edge = start + (number - 1) * period
        delay = delays[number - 2] if 2 <= number <= 5 else 0.3e-9
        high = (number % 2 == 1) != (number in wrong)
        inside = (time >= edge) & (time < edge + period / 2)
        falling = np.clip((time - edge - delay) / 20e-12 + 0.5, 0, 1)
        (outn if high else outp)[inside] = vdd * (1 - falling[inside])
        after = time >= edge + delay + 50e-12
        q[after] = vdd if high else 0.0
    return {"time": time, "clk": clk, "outp": outp, "outn": outn, "q": q, "vsup": np.full_like(time, vdd)}


def test_known_delays():
    found = decision.delays(record([0.30e-9, 0.25e-9, 0.41e-9, 0.20e-9]))
    assert found == pytest.approx([0.30e-9, 0.25e-9, 0.41e-9, 0.20e-9], abs=5e-12)


def test_latest_in_either_order():
    assert decision.delays(record([0.5e-9, 0.2e-9, 0.2e-9, 0.2e-9])).max() == pytest.approx(0.5e-9, abs=5e-12)
    assert decision.delays(record([0.2e-9, 0.2e-9, 0.2e-9, 0.5e-9])).max() == pytest.approx(0.5e-9, abs=5e-12)


def test_wrong_decision_fails():
    with pytest.raises(records.RecordError):
        decision.delays(record([0.3e-9] * 4, wrong=(4,)))


def test_decision_after_high_phase_fails():
    with pytest.raises(records.RecordError):
        decision.delays(record([0.3e-9, 1.2e-9, 0.3e-9, 0.3e-9]))


def test_short_record_fails():
    with pytest.raises(records.RecordError):
        decision.delays(record([0.3e-9] * 4, edges=4))


def test_missing_column_fails(tmp_path):
    path = tmp_path / decision.RECORD
    path.write_text("time clk outp outn vsup\n0 0 1.2 1.2 1.2\n1e-9 1.2 1.2 1.2 1.2\n")
    with pytest.raises(records.RecordError):
        records.read_table(path, decision.COLUMNS)
