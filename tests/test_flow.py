import re
import shutil
from pathlib import Path

import pytest

from gieflashselect import flow

CASES = Path(__file__).parent / "cases" / "flow"


def work_folder(root, slow=None, fast=None):
    """A finished run laid out as flow/run.sh leaves it, from the case files, with the slacks replaced."""
    work = root / "flow"
    timing = work / "timing"
    timing.mkdir(parents=True)
    for corner, slacks in (("slow", slow), ("fast", fast), ("typical", None)):
        text = (CASES / f"{corner}.rpt").read_text()
        if slacks:
            text = re.sub(r"worst slack max \S+", f"worst slack max {slacks[0]}", text)
            text = re.sub(r"worst slack min \S+", f"worst slack min {slacks[1]}", text)
        (timing / f"{corner}.rpt").write_text(text)
    for folder, name in (("logs", "5_2_route.log"), ("reports", "5_route_drc.rpt")):
        target = work / folder / flow.STEM
        target.mkdir(parents=True)
        shutil.copy(CASES / name, target / name)
    return work


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_slacks():
    assert flow.corner_slacks(CASES / "slow.rpt", "slow") == (0.1874, 0.2954)
    assert flow.corner_slacks(CASES / "fast.rpt", "fast") == (0.4429, 0.1214)


def test_known_power():
    typical = flow.read_report(CASES / "typical.rpt", "typical")
    assert flow.power_mw(typical["power"], "typical") == pytest.approx(9.86049, rel=1e-6)


def test_known_route_violations():
    assert flow.route_violations(CASES / "5_2_route.log", CASES / "5_route_drc.rpt") == 3


def test_figures_of_a_run(tmp_path):
    result = flow.figures(work_folder(tmp_path))
    assert result["route_violations"] == 3
    assert result["setup_slack_ns"] == 0.1874
    assert result["hold_slack_ns"] == 0.1214
    assert result["power_mw"] == pytest.approx(9.86049, rel=1e-6)


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((0.12, -0.03), (0.35, 0.08), 0.12, -0.03),
    ((0.35, 0.08), (-0.12, 0.03), -0.12, 0.03),
    ((-0.2, 0.3), (0.4, -0.05), -0.2, -0.05),
])
def test_worst_of_the_corners(tmp_path, slow, fast, setup, hold):
    result = flow.figures(work_folder(tmp_path, slow, fast))
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (setup, hold)
    assert (result["setup_slack_slow_ns"], result["hold_slack_slow_ns"]) == slow
    assert (result["setup_slack_fast_ns"], result["hold_slack_fast_ns"]) == fast


@pytest.mark.parametrize("name", ["slow.rpt", "fast.rpt", "typical.rpt"])
def test_missing_report_fails(tmp_path, name):
    work = work_folder(tmp_path)
    (work / "timing" / name).unlink()
    with pytest.raises(flow.FlowError, match="no such report"):
        flow.figures(work)


@pytest.mark.parametrize("name", ["5_2_route.log", "5_route_drc.rpt"])
def test_missing_route_file_fails(tmp_path, name):
    work = work_folder(tmp_path)
    next(work.rglob(name)).unlink()
    with pytest.raises(flow.FlowError, match="no such file"):
        flow.figures(work)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.1874", "worst slack max abc"),
    ("worst slack max 0.1874", "worst slack max INF"),
    ("worst slack min 0.2954", "worst slack max 0.2954"),
    ("worst slack min 0.2954", "worst slack min 0.2954\nworst slack min 0.1000"),
    ("== hold_slack\nworst slack min 0.2954\n", ""),
    ("== end\n", ""),
    ("corner slow", "corner fast"),
    ("== checks\n", "== checks\nWarning: There is 1 unconstrained endpoint.\n"),
    ("== electrical\n", "== electrical\nmax slew violations 2\n"),
])
def test_garbled_timing_report_fails(tmp_path, old, new):
    work = work_folder(tmp_path)
    edit(work / "timing" / "slow.rpt", old, new)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


@pytest.mark.parametrize("old, new", [
    ("9.860490e-03 100.0%", "nan 100.0%"),
    ("9.860490e-03 100.0%", "4.930245e-03 100.0%"),
    ("Power (Watts)", "Power (mW)"),
    ("Total                8.053061e-03", "Sum                  8.053061e-03"),
    ("== power\n", "== energy\n"),
])
def test_garbled_power_report_fails(tmp_path, old, new):
    work = work_folder(tmp_path)
    edit(work / "timing" / "typical.rpt", old, new)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


@pytest.mark.parametrize("name, old, new", [
    ("5_2_route.log", "Number of violations = 3.", "Number of violations = 2."),
    ("5_2_route.log", "Number of violations", "Violations"),
    ("5_route_drc.rpt", "violation type: Short", "short"),
])
def test_garbled_route_record_fails(tmp_path, name, old, new):
    work = work_folder(tmp_path)
    edit(next(work.rglob(name)), old, new)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_figures_printed(tmp_path, monkeypatch, capsys):
    work_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run", lambda work: 12.5)
    assert flow.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "route_violations = 3" in printed
    assert "setup_slack_ns = 0.1874" in printed
    assert "hold_slack_ns = 0.1214" in printed
    assert "power_mw = 9.86049" in printed
    assert "cpu_s = 12.5" in printed


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert not (tmp_path / "flow" / "flow.log").exists()


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out


Q_DELAYS = """current_design decoder
create_clock -name clk -period 2.0 [get_ports clk]
# q window
set_input_delay -clock clk -max 1.75 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.48 [get_ports {q[*]}]
set_input_delay {*}$outside -max 0.6 [get_ports rst_n]
"""


def test_q_input_delays_known(tmp_path):
    constraints = tmp_path / "decoder.sdc"
    constraints.write_text(Q_DELAYS)
    assert flow.q_input_delays(constraints) == {"max": 1.75, "min": 0.48}


def test_q_input_delays_of_the_shipped_constraints():
    delays = flow.q_input_delays()
    assert 0 < delays["min"] < delays["max"] < 2.0


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("-max 1.75", "-max $late", "not a number"),
        ("-min 0.48 [get_ports {q[*]}]", "-min 0.48 [get_ports q]", "not a q input delay"),
        ("set_input_delay -clock clk -min 0.48 [get_ports {q[*]}]\n", "", "no -min"),
        ("-min 0.48", "-max 0.48", "second -max"),
        ("-min 0.48", "-min 1.8", "above"),
    ],
)
def test_garbled_q_input_delays_fail(tmp_path, old, new, message):
    constraints = tmp_path / "decoder.sdc"
    constraints.write_text(Q_DELAYS)
    edit(constraints, old, new)
    with pytest.raises(flow.FlowError, match=re.escape(message)):
        flow.q_input_delays(constraints)


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="no such"):
        flow.q_input_delays(tmp_path / "decoder.sdc")
