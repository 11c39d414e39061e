import numpy as np
import pytest

from gieflashselect import records, resolve, threshold

PERIOD = 2e-9
VDD = 1.08
FIRST_EDGE = 0.55e-9
TRIPS = {tap: threshold(tap) + offset for tap, offset in ((8, 0.3e-3), (1, -1.1e-3), (15, 0.8e-3))}
PLAIN = {"gate": 0.18e-9, "decide": 0.34e-9, "settle": 1.05e-9, "spine": 0.28e-9}
LATEST_DELAY = 1.74


def probes(trips=TRIPS, vdd=VDD):
    """The deck's probe table for a slice that trips exactly at trips[tap]."""
    rows = []
    for tap in resolve.SEARCHED:
        low, high = threshold(tap) - resolve.BRACKET, threshold(tap) + resolve.BRACKET
        for step in range(resolve.STEPS):
            level = low if step == 0 else high if step == 1 else 0.5 * (low + high)
            decision = int(level > trips[tap])
            if step > 1:
                low, high = (low, level) if decision else (level, high)
            rows.append([tap, step, level, decision * vdd, decision, vdd])
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(resolve.PROBE_COLUMNS)}


def run(digit, trip, gate, decide, settle, spine, vdd=VDD):
    """Waveforms of one final run: the third clock edge decides with the given delays, the slice
    clock following the clk pin by spine."""
    time = np.arange(0, 3.1 * PERIOD, 2e-12)

    def step(at):
        return np.clip((time - at) / 20e-12 + 0.5, 0, 1)

    edges = FIRST_EDGE + PERIOD * np.arange(3)
    clk = sum(step(edge) - step(edge + PERIOD / 2) for edge in edges)
    pin = sum(step(edge - spine) - step(edge - spine + PERIOD / 2) for edge in edges)
    clkc = sum(step(edge + gate) - step(edge + PERIOD / 2 + gate) for edge in edges)
    deciding = 1 - step(edges[2] + decide)
    other = 1 - 0.3 * (step(edges[2] + decide) - step(edges[2] + decide + 0.1e-9))
    changed = step(edges[2] + settle)
    q = changed if digit else 1 - changed
    sign = 1 if digit else -1
    vin = np.where(time < 1.9 * PERIOD, trip - sign * 31.25e-3, trip + sign * 2e-3)
    return {
        "time": time,
        "pin": vdd * pin,
        "clk": vdd * clk,
        "clkc": vdd * clkc,
        "outn": vdd * (deciding if digit else other),
        "outp": vdd * (other if digit else deciding),
        "q": vdd * q,
        "vin": vin,
        "vsup": np.full_like(time, vdd),
    }


def runs(special=None):
    special = special or {}
    return {(tap, digit): run(digit, TRIPS[tap], **special.get((tap, digit), PLAIN)) for tap in resolve.SEARCHED for digit in (1, 0)}


def test_known_trips_and_delays():
    result = resolve.figures(probes(), runs(), LATEST_DELAY)
    for tap, trip in TRIPS.items():
        assert result[f"trip_tap{tap}_mv"] == pytest.approx(1e3 * (trip - threshold(tap)), abs=0.02)
    assert result["gate_ns"] == pytest.approx(0.18, abs=0.002)
    assert result["delay_ns"] == pytest.approx(0.34, abs=0.002)
    assert result["q_latest_ns"] == pytest.approx(1.05, abs=0.002)
    assert result["latch_ns"] == pytest.approx(0.71, abs=0.002)
    assert result["spine_ns"] == pytest.approx(0.28, abs=0.002)
    assert result["q_pin_latest_ns"] == pytest.approx(1.33, abs=0.002)
    assert result["latest_margin_ns"] == pytest.approx(0.41, abs=0.002)


def test_late_q_gives_a_negative_margin():
    result = resolve.figures(probes(), runs(), 1.2)
    assert result["latest_margin_ns"] == pytest.approx(-0.13, abs=0.002)


@pytest.mark.parametrize("slow, fast", [((1, 1), (15, 0)), ((15, 0), (1, 1))])
def test_worst_in_either_order(slow, fast):
    special = {
        slow: {"gate": 0.25e-9, "decide": 0.5e-9, "settle": 1.1e-9, "spine": 0.4e-9},
        fast: {"gate": 0.15e-9, "decide": 0.3e-9, "settle": 1.2e-9, "spine": 0.1e-9},
    }
    result = resolve.figures(probes(), runs(special), LATEST_DELAY)
    assert result["gate_ns"] == pytest.approx(0.25, abs=0.002)
    assert result["delay_ns"] == pytest.approx(0.5, abs=0.002)
    assert result["q_latest_ns"] == pytest.approx(1.2, abs=0.002)
    assert result["latch_ns"] == pytest.approx(0.9, abs=0.002)
    assert result["spine_ns"] == pytest.approx(0.4, abs=0.002)
    assert result["q_pin_latest_ns"] == pytest.approx(1.5, abs=0.002)
    assert result["latest_margin_ns"] == pytest.approx(0.24, abs=0.002)


def test_slice_clock_ahead_of_its_pin_fails():
    table = runs({(8, 0): dict(PLAIN, spine=-0.05e-9)})
    with pytest.raises(records.RecordError, match="after its clk pin"):
        resolve.figures(probes(), table, LATEST_DELAY)


def test_pin_without_edges_fails():
    table = runs()
    table[(15, 1)]["pin"] = np.zeros_like(table[(15, 1)]["pin"])
    with pytest.raises(records.RecordError, match="pin edges"):
        resolve.figures(probes(), table, LATEST_DELAY)


@pytest.mark.parametrize("trip", [-25e-3, 25e-3])
def test_trip_outside_bracket_fails(trip):
    trips = dict(TRIPS)
    trips[1] = threshold(1) + trip
    with pytest.raises(ValueError, match="bracket"):
        resolve.figures(probes(trips), runs(), LATEST_DELAY)


def test_wrong_overdrive_sign_fails():
    table = runs()
    table[(8, 1)]["vin"] = -table[(8, 1)]["vin"] + 2 * TRIPS[8]
    with pytest.raises(records.RecordError, match="input"):
        resolve.figures(probes(), table, LATEST_DELAY)


def test_swapped_outputs_fail():
    table = runs()
    table[(15, 0)]["outp"], table[(15, 0)]["outn"] = table[(15, 0)]["outn"], table[(15, 0)]["outp"]
    with pytest.raises(records.RecordError):
        resolve.figures(probes(), table, LATEST_DELAY)


def test_q_without_a_change_fails():
    table = runs()
    table[(1, 1)]["q"] = np.full_like(table[(1, 1)]["q"], VDD)
    with pytest.raises(records.RecordError):
        resolve.figures(probes(), table, LATEST_DELAY)


def test_garbled_probes_fail():
    table = probes()
    table["decision"][5] = 1 - table["decision"][5]
    with pytest.raises(records.RecordError, match="disagrees"):
        resolve.figures(table, runs(), LATEST_DELAY)
    table = probes()
    table["level"][6] += 1e-3
    with pytest.raises(ValueError, match="centre"):
        resolve.figures(table, runs(), LATEST_DELAY)
    table = {name: column[:-1] for name, column in probes().items()}
    with pytest.raises(records.RecordError, match="steps"):
        resolve.figures(table, runs(), LATEST_DELAY)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert resolve.main() != 0
    table = probes()
    header = " probe " + " ".join(resolve.PROBE_COLUMNS)
    lines = [header] + [" ".join(f"{value:.10e}" for value in [index] + [table[name][index] for name in resolve.PROBE_COLUMNS]) for index in range(table["tap"].size)]
    (tmp_path / resolve.PROBES).write_text("\n".join(lines) + "\n")
    assert resolve.main() != 0
