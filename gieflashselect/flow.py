"""Figures of the decoder's stock OpenROAD flow, read from the reports that flow/run.sh leaves."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CONSTRAINTS = ROOT / "flow" / "decoder.sdc"
STEM = Path("ihp-sg13g2") / "decoder" / "base"
CORNERS = ("slow", "fast")
SECTIONS = ("checks", "electrical", "setup_path", "hold_path", "setup_slack", "hold_slack")

DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = "violation type:"
WORST = re.compile(r"worst slack (max|min) (\S+)")
NUMBER = r"([-+0-9.eE]+|nan|inf)"
POWER_TOTAL = re.compile(r"Total\s+" + r"\s+".join([NUMBER] * 4) + r"\s+[0-9.]+%")
Q_DELAY = re.compile(r"set_input_delay\s+-clock\s+clk\s+-(max|min)\s+(\S+)\s+\[get_ports\s+\{q\[\*\]\}\]")


class FlowError(RuntimeError):
    pass


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text} is not finite")
    return value


def read_report(path, corner):
    """Sections of a report that flow/timing.tcl wrote, keyed by name, each a list of its non-blank lines."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise FlowError(f"{path}: not a report of the {corner} corner")
    sections = {}
    current = None
    for line in lines[1:]:
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise FlowError(f"{path}: section {current} appears twice")
            sections[current] = []
        elif current is None:
            if line.strip():
                raise FlowError(f"{path}: '{line.strip()}' stands before the first section")
        elif line.strip():
            sections[current].append(line.strip())
    if sections.pop("end", None) != []:
        raise FlowError(f"{path}: the report does not end with its end mark")
    return sections


def section(sections, name, path):
    if name not in sections:
        raise FlowError(f"{path}: section {name} missing")
    return sections[name]


def worst_slack(lines, side, where):
    if len(lines) != 1:
        raise FlowError(f"{where}: {len(lines)} lines, one worst slack expected")
    found = WORST.fullmatch(lines[0])
    if not found or found.group(1) != side:
        raise FlowError(f"{where}: '{lines[0]}' is not the worst {side} slack")
    return finite(found.group(2), where)


def corner_slacks(path, corner):
    """Worst setup and hold slack of one corner's report, in ns.

    check_setup and the slew, capacitance and fanout limits must be clean, because
    an unconstrained path or a delay off the Liberty tables leaves the slack unsound.
    """
    sections = read_report(path, corner)
    for name in SECTIONS:
        section(sections, name, path)
    for name in ("checks", "electrical"):
        if sections[name]:
            raise FlowError(f"{path}: {name} reports '{sections[name][0]}'")
    setup = worst_slack(sections["setup_slack"], "max", f"{path}: setup_slack")
    hold = worst_slack(sections["hold_slack"], "min", f"{path}: hold_slack")
    return setup, hold


def worst_of(slacks):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def power_mw(lines, where):
    """Total power of OpenSTA's report_power, in mW."""
    if not any("Internal" in line and "Switching" in line and "Leakage" in line for line in lines):
        raise FlowError(f"{where}: no power table header")
    if not any("(Watts)" in line for line in lines):
        raise FlowError(f"{where}: the power table is not in watts")
    totals = [line for line in lines if line.startswith("Total")]
    if len(totals) != 1:
        raise FlowError(f"{where}: {len(totals)} total lines, one expected")
    found = POWER_TOTAL.fullmatch(totals[0])
    if not found:
        raise FlowError(f"{where}: '{totals[0]}' is not a power total")
    internal, switching, leakage, total = (finite(text, where) for text in found.groups())
    if total <= 0 or not math.isclose(total, internal + switching + leakage, rel_tol=1e-3):
        raise FlowError(f"{where}: total {total} W does not add up")
    return 1e3 * total


def route_violations(log_path, drc_path):
    """Violations left by the last pass of detailed routing.

    The log's last count must agree with the entries of the violation report.
    """
    log_path, drc_path = Path(log_path), Path(drc_path)
    for path in (log_path, drc_path):
        if not path.is_file():
            raise FlowError(f"{path}: no such file")
    counts = DRT_COUNT.findall(log_path.read_text())
    if not counts:
        raise FlowError(f"{log_path}: no count of routing violations")
    logged = int(counts[-1])
    listed = sum(1 for line in drc_path.read_text().splitlines() if line.startswith(DRC_ENTRY))
    if listed != logged:
        raise FlowError(f"{drc_path}: {listed} violations listed, the log counts {logged}")
    return logged


def figures(work):
    """Figures of a finished run of flow/run.sh in the folder work."""
    work = Path(work)
    timing = work / "timing"
    slacks = {corner: corner_slacks(timing / f"{corner}.rpt", corner) for corner in CORNERS}
    setup, hold = worst_of(slacks)
    typical = timing / "typical.rpt"
    power = power_mw(section(read_report(typical, "typical"), "power", typical), f"{typical}: power")
    result = {
        "route_violations": route_violations(work / "logs" / STEM / "5_2_route.log", work / "reports" / STEM / "5_route_drc.rpt"),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    for corner, (corner_setup, corner_hold) in slacks.items():
        result[f"setup_slack_{corner}_ns"] = corner_setup
        result[f"hold_slack_{corner}_ns"] = corner_hold
    result["power_mw"] = power
    return result


def q_input_delays(path=CONSTRAINTS):
    """The q[*] input delays of the decoder's constraints, {"min": ns, "max": ns}, from the clk pin."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such constraints file")
    delays = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line.startswith("set_input_delay") or not re.search(r"\bq\b", line):
            continue
        found = Q_DELAY.fullmatch(line)
        where = f"{path}:{number}"
        if not found:
            raise FlowError(f"{where}: '{line}' is not a q input delay")
        if found.group(1) in delays:
            raise FlowError(f"{where}: a second -{found.group(1)} delay of q")
        delays[found.group(1)] = finite(found.group(2), where)
    for side in ("min", "max"):
        if side not in delays:
            raise FlowError(f"{path}: no -{side} input delay of q")
    if delays["min"] > delays["max"]:
        raise FlowError(f"{path}: q input delay -min {delays['min']} is above -max {delays['max']}")
    return delays


def run(work):
    """Run flow/run.sh into work; the CPU seconds of the run, or FlowError."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["/bin/sh", str(SCRIPT), str(work)], cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {done.returncode}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = (Path(folder) if folder else ROOT / "build") / "flow"
    try:
        cpu = run(work)
        result = figures(work)
    except FlowError as error:
        print(f"flow: {error}, no figures", file=sys.stderr)
        return 1
    result["cpu_s"] = cpu
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
