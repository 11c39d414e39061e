import numpy as np
import pytest

from gieflashselect import memory, records

VDD = 1.08


def probes(after_one_strong, after_zero_strong, after_one_marginal, after_zero_marginal, vdd=VDD):
    """The deck's probe table for known trip points, both copies bisected together in each stage."""
    trips = {(0, 1): after_one_strong, (0, 2): after_zero_strong,
             (1, 1): after_one_marginal, (1, 2): after_zero_marginal}
    rows = []
    found = {}
    for stage in (0, 1):
        low = np.full(2, -memory.BRACKET)
        high = np.full(2, memory.BRACKET)
        if stage == 0:
            prior = np.array([memory.STRONG, -memory.STRONG])
        else:
            prior = np.array([found[1] + memory.MARGIN, found[2] - memory.MARGIN])
        for step in range(memory.STEPS):
            test = 0.5 * (low + high)
            for copy in (1, 2):
                decision = int(test[copy - 1] > trips[(stage, copy)])
                before = vdd if copy == 1 else 0.0
                rows.append([stage, step, copy, prior[copy - 1], test[copy - 1], before, decision * vdd, vdd])
                if decision:
                    high[copy - 1] = test[copy - 1]
                else:
                    low[copy - 1] = test[copy - 1]
        if stage == 0:
            found = {1: 0.5 * (low[0] + high[0]), 2: 0.5 * (low[1] + high[1])}
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(memory.COLUMNS)}


def run(*trips):
    return memory.figures(memory.trip_points(probes(*trips)))


def test_known_memory():
    result = run(4e-3, -2e-3, 3e-3, -1e-3)
    assert result["after_one_strong_mv"] == pytest.approx(4.0, abs=0.02)
    assert result["after_zero_strong_mv"] == pytest.approx(-2.0, abs=0.02)
    assert result["strong_mv"] == pytest.approx(6.0, abs=0.03)
    assert result["marginal_mv"] == pytest.approx(4.0, abs=0.03)
    assert result["memory_mv"] == pytest.approx(6.0, abs=0.03)


def test_sign_follows_the_decision():
    result = run(-1e-3, 2e-3, -1e-3, 2e-3)
    assert result["strong_mv"] == pytest.approx(-3.0, abs=0.03)
    assert result["memory_mv"] == pytest.approx(3.0, abs=0.03)


@pytest.mark.parametrize("strong, marginal", [(1e-3, 5e-3), (5e-3, 1e-3)])
def test_memory_takes_the_larger_in_either_order(strong, marginal):
    result = run(strong, 0.0, marginal, 0.0)
    assert result["memory_mv"] == pytest.approx(1e3 * max(strong, marginal), abs=0.03)


def test_no_memory():
    assert run(0.2e-3, 0.2e-3, 0.2e-3, 0.2e-3)["memory_mv"] == pytest.approx(0, abs=0.02)


def test_wrong_prior_decision_fails():
    table = probes(4e-3, -2e-3, 3e-3, -1e-3)
    row = memory.STEPS * 2 + 5
    table["q_before"][row] = VDD - table["q_before"][row]
    with pytest.raises(records.RecordError, match="prior decision"):
        memory.trip_points(table)


def test_marginal_prior_must_sit_at_the_strong_trip():
    table = probes(4e-3, -2e-3, 3e-3, -1e-3)
    table["prior_level"][memory.STEPS * 2 + 3] += 1e-4
    with pytest.raises(records.RecordError, match="prior level"):
        memory.trip_points(table)


@pytest.mark.parametrize("trip", [-0.07, 0.07])
def test_trip_outside_bracket_fails(trip):
    with pytest.raises(ValueError, match="outside"):
        memory.trip_points(probes(trip, 0.0, 0.0, 0.0))


def test_garbled_probes_fail():
    table = probes(4e-3, -2e-3, 3e-3, -1e-3)
    table["test_level"][7] += 1e-4
    with pytest.raises(ValueError, match="centre"):
        memory.trip_points(table)
    table = {name: column[:-1] for name, column in probes(4e-3, -2e-3, 3e-3, -1e-3).items()}
    with pytest.raises(records.RecordError, match="probes"):
        memory.trip_points(table)
    table = probes(4e-3, -2e-3, 3e-3, -1e-3)
    table["step"][[0, 2]] = table["step"][[2, 0]]
    with pytest.raises(records.RecordError, match="in order"):
        memory.trip_points(table)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert memory.main() != 0


def test_record_on_disk(tmp_path, monkeypatch, capsys):
    table = probes(4e-3, -2e-3, 3e-3, -1e-3)
    names = ["probe"] + memory.COLUMNS
    with open(tmp_path / memory.RECORD, "w") as record:
        record.write(" ".join(names) + "\n")
        for index in range(table["copy"].size):
            record.write(" ".join(f"{value:.10e}" for value in [index] + [table[name][index] for name in memory.COLUMNS]) + "\n")
    (tmp_path / "usage.txt").write_text("Transient analysis time = 1.5\nTransient analysis time = 2.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert memory.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["memory_mv"]) == pytest.approx(6.0, abs=0.03)
    assert float(printed["cpu_s"]) == pytest.approx(3.5)
    (tmp_path / "usage.txt").unlink()
    assert memory.main() != 0
