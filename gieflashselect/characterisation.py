"""Model bench: the model's parameters from block runs at one corner and seed, then 1000 dies."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import LSB, SLICES, TAPS, measure, model, records, spice
from .ramp import ROOT, one_a_tap, subcircuits, write_deck

SEARCH_VDD = 1.2
SEARCH_TEMP = 27.0
BUFFER_COPIES = 24
LADDER_COPIES = 24
OFFSET_COPIES = 40
OFFSET_BRACKET = 0.064
OFFSET_STEPS = 8
DRIFT_BRACKET = 0.016
DRIFT_STEPS = 6
SWEEP = np.linspace(-0.25, 0.25, 33)
LINE_LOAD = 870e-15
KICK_CYCLES = 6
KICK_MEASURED = 3
KICK_INPUT = 0.5 * LSB
# the comparator integrates from its clocked devices' edge to its decision, 0.1 to 0.4 ns after
# the clk pin's edge at tt; the kick is averaged over that window
KICK_WINDOW = (0.1e-9, 0.4e-9)
BEFORE_EDGE = 10e-12
# noise bandwidth of an integration over about 0.1 ns, 1 / (2 T)
NOISE_BANDWIDTH = 5e9
NOISE_FROM = 1e3
CM_STEP = 0.01
DEVICE = "n.xsignal_pa.nsg13_lv_nmos"
MOS = "n.xfollow.nsg13_lv_pmos"


def deck_lines(name, header, netlist):
    lines = [f"model {name}", f".include {header}", f".include {netlist}"]
    if "slice" not in subcircuits(Path(netlist).read_text()):
        lines.append(f".include {ROOT / 'circuits' / 'slice.spice'}")
    return lines


def write(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def buffer_deck(folder, header, netlist):
    lines = deck_lines("buffer and ladder copies", header, netlist) + [
        "vsupply vdd 0 {vdd}",
        "vdiff diff 0 dc 0 ac 1",
        "bplus plus 0 v = {vincm} + v(diff)/2",
        "bminus minus 0 v = {vincm} - v(diff)/2",
        "vtopref topref 0 {vrefp}",
        "vbotref botref 0 {vrefn}",
        "vladtop ladtop 0 0.8",
        "vladbot ladbot 0 0.4",
        ".subckt buffer_copy plus minus topref botref vdd vss",
        "rplus plus vinp 50",
        "rminus minus vinn 50",
        "rtopref topref refp 50",
        "rbotref botref refn 50",
        "ibias ibias vss 17u",
        "xbuffer vinp vinn refp refn voutp voutn vtop vbot ibias vdd vss input_buffer",
        "xladder vtop vbot t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder",
        f"xloadp voutp vss cparasitic c={LINE_LOAD:g}",
        f"xloadn voutn vss cparasitic c={LINE_LOAD:g}",
        ".ends buffer_copy",
        ".subckt ladder_copy top bot vss",
        "xladder top bot t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder",
        ".ends ladder_copy",
    ]
    lines += [f"xbuffer{copy} plus minus topref botref vdd 0 buffer_copy" for copy in range(BUFFER_COPIES)]
    lines += [f"xladder{copy} ladtop ladbot 0 ladder_copy" for copy in range(LADDER_COPIES)]
    lines.append(".end")
    return write(folder, "model_buffer", lines)


def offset_deck(folder, header, netlist):
    lines = deck_lines("slice copies", header, netlist) + [
        f".include {ROOT / 'benches' / 'slice_fixture.inc'}",
        ".param vcm=0.6 " + " ".join(f"d{copy}=0" for copy in range(1, OFFSET_COPIES + 1)),
        "vsupply vdd 0 {vdd}",
        f".include {ROOT / 'benches' / 'offset_copies.inc'}",
        ".end",
    ]
    return write(folder, "model_offset", lines)


def input_devices():
    """The comparator's signal and reference devices, sized as in its schematic, with the drains
    of each side joined and every gate but the plus signal device's on the common gate node."""
    text = (ROOT / "circuits" / "comparator.spice").read_text()
    found = re.findall(r"^(x(?:signal|reference)_[pn][ab]) (\w+) (\w+) \w+ \w+ sg13_lv_nmos (.*)$", text, re.M)
    if len(found) != 8:
        raise ValueError(f"{len(found)} input devices in the comparator, 8 expected")
    lines = []
    for name, drain, gate, sizes in found:
        node = "inp" if name.startswith("xsignal_p") else "gates"
        lines.append(f"{name} {drain} {node} 0 0 sg13_lv_nmos {sizes.split(';')[0].strip()}")
    return lines


def noise_deck(folder, header, netlist):
    lines = deck_lines("comparator input stage", header, netlist) + [
        "vsupply vdd 0 {vdd}",
        "vlevel level 0 {vincm}",
        "ifollow vdd common 1.93u",
        "xfollow 0 level common common sg13_lv_pmos w=4u l=0.2u ng=1",
        "egates centre 0 common 0 1",
        "vshift centre gates dc 0",
        "vsignal inp gates dc 0 ac 1",
        "vdrains drains 0 {vdd/2}",
        "vsensep drains drainp 0",
        "vsensen drains drainn 0",
        "hp outp 0 vsensep 1",
        "hn outn 0 vsensen 1",
        *input_devices(),
        ".end",
    ]
    return write(folder, "model_noise", lines)


class Bench:
    def __init__(self, folder, fclk, vincm):
        self.session = spice.Session(folder / "ngspice.log")
        self.fclk, self.vincm = fclk, vincm
        self.loaded = False

    def load(self, deck):
        if self.loaded:
            self.session.remove()
        self.session.source(deck)
        self.loaded = True

    def condition(self, vdd, temp, clock=False):
        self.session.command(f"option temp={temp:g}")
        self.session.command(f"alter vsupply dc = {vdd:g}")
        if clock:
            self.session.command(f"alter @vclock[pulse] = [ 0 {vdd:g} {0.25 / self.fclk:.6e} 3e-11 3e-11 "
                                 f"{0.5 / self.fclk - 30e-12:.6e} {1 / self.fclk:.6e} ]")

    def check_temperature(self, device, temp):
        found = self.session.device(device, "tk") - 273.15
        if abs(found - temp) > 0.01:
            raise ValueError(f"running at {found:.2f} C, not {temp} C")

    def vector(self, name):
        return self.session.vector(name)

    def save(self, names):
        # a long save line is cut short by ngspice, and save commands add up
        for start in range(0, len(names), 16):
            self.session.command("save " + " ".join(names[start:start + 16]))


def buffer_terms(sweep, vod, taps, top, bottom, voutp, voutn):
    """Per copy: gain, pair offset, replica span error at the end tap and tap errors, all
    input-referred.  vod, top, bottom, voutp, voutn: copies x sweep points; taps: copies x TAPS x
    sweep points."""
    ideal = model.ideal()
    centre = int(np.argmin(np.abs(sweep)))
    results = []
    for copy in range(vod.shape[0]):
        gain = np.polyfit(sweep, vod[copy], 1)[0]
        if not np.all(np.diff(vod[copy]) > 0):
            raise ValueError(f"buffer copy {copy}: output not monotone in the input")
        pair = np.interp(0.0, sweep, vod[copy]) / gain
        tapdiff = taps[copy, :, centre] - taps[copy, ::-1, centre]
        trips = np.interp(tapdiff, vod[copy], sweep)
        errors = trips + pair - ideal
        scale = model.STEPS / 7
        span = float(np.sum(errors * scale) / np.sum(scale ** 2))
        results.append({
            "gain": gain,
            "pair": pair,
            "span": span,
            "residual": errors - span * scale,
            "top": (top[copy, -1] - voutp[copy, -1]) / gain,
            "bottom": (bottom[copy, -1] - voutn[copy, -1]) / gain,
        })
    return results


def ladder_residuals(taps, top, bottom):
    """Tap pair differences against the ideal division, copies x TAPS, in volts."""
    tapdiff = taps - taps[:, ::-1]
    return tapdiff - model.STEPS[None, :] / 8 * (top - bottom)


def run_buffer(bench, deck, vdd, temp, fnyquist):
    bench.load(deck)
    bench.condition(vdd, temp)
    names = []
    for copy in range(BUFFER_COPIES):
        names += [f"xbuffer{copy}.{node}" for node in ("voutp", "voutn", "vtop", "vbot")]
        names += [f"xbuffer{copy}.t{tap}" for tap in range(1, TAPS + 1)]
    session = bench.session
    bench.save(["diff"] + names)
    session.command(f"dc vdiff {SWEEP[0]:g} {SWEEP[-1]:g} {SWEEP[1] - SWEEP[0]:g}")
    sweep = bench.vector("diff")
    if sweep.size != SWEEP.size or np.max(np.abs(sweep - SWEEP)) > 1e-9:
        raise ValueError("buffer sweep points differ from the plan")
    get = lambda copy, node: bench.vector(f"xbuffer{copy}.{node}")
    voutp = np.array([get(copy, "voutp") for copy in range(BUFFER_COPIES)])
    voutn = np.array([get(copy, "voutn") for copy in range(BUFFER_COPIES)])
    top = np.array([get(copy, "vtop") for copy in range(BUFFER_COPIES)])
    bottom = np.array([get(copy, "vbot") for copy in range(BUFFER_COPIES)])
    taps = np.array([[get(copy, f"t{tap}") for tap in range(1, TAPS + 1)] for copy in range(BUFFER_COPIES)])
    terms = buffer_terms(sweep, voutp - voutn, taps, top, bottom, voutp, voutn)

    # pure ladder copies between the buffers' own mean end levels
    session.command(f"alter vladtop dc = {np.mean(top[:, 0]):.6f}")
    session.command(f"alter vladbot dc = {np.mean(bottom[:, 0]):.6f}")
    ladder_names = [f"xladder{copy}.t{tap}" for copy in range(LADDER_COPIES) for tap in range(1, TAPS + 1)]
    bench.save(["ladtop", "ladbot"] + ladder_names)
    session.command("op")
    ladder_taps = np.array([[bench.session.last(f"xladder{copy}.t{tap}") for tap in range(1, TAPS + 1)]
                            for copy in range(LADDER_COPIES)])
    residual = ladder_residuals(ladder_taps, session.last("ladtop"), session.last("ladbot"))

    # attenuation near Nyquist against 1 MHz
    # one ac run a frequency, because 'ac lin 2' here returns a single point
    bench.save([f"xbuffer{copy}.{node}" for copy in range(BUFFER_COPIES) for node in ("voutp", "voutn")])
    magnitudes = []
    for frequency in (1e6, fnyquist):
        session.command(f"ac lin 1 {frequency:.6e} {frequency:.6e}")
        found = []
        for copy in range(BUFFER_COPIES):
            session.command(f"let magnitude = mag(xbuffer{copy}.voutp - xbuffer{copy}.voutn)")
            magnitude = bench.vector("magnitude")
            if magnitude.size != 1:
                raise ValueError(f"ac run at {frequency:g} Hz gave {magnitude.size} points")
            found.append(magnitude[0])
        magnitudes.append(np.array(found))
    ratios = magnitudes[1] / magnitudes[0]
    attenuation = float(np.mean(ratios))
    return terms, residual, attenuation


def offset_probe(bench, common, levels, first=False):
    """Decision of every copy for its own differential input, one decision from reset."""
    session = bench.session
    for copy, level in enumerate(levels, start=1):
        session.command(f"alter v.xcopy{copy}.vsignalp dc = {common + level / 2:.7f}")
        session.command(f"alter v.xcopy{copy}.vsignaln dc = {common - level / 2:.7f}")
    session.command(f"tran 20p {1.2 / bench.fclk:.6e}")
    supply = session.last("vdd")
    decisions = np.array([session.last(f"q{copy}") > supply / 2 for copy in range(1, OFFSET_COPIES + 1)])
    skew = None
    if first:
        clocks = [records.crossings(bench.vector("time"), bench.vector(f"xcopy{copy}.xslice.clkc"), supply / 2)
                  for copy in range(1, OFFSET_COPIES + 1)]
        if any(edges.size < 1 for edges in clocks):
            raise ValueError("a slice clock did not rise")
        skew = np.array([edges[0] for edges in clocks])
    return decisions, skew


def bisect_copies(bench, common, low, high, steps, first=False):
    """Trip points of every copy, bisected together; a trip at an end of its bracket is an error
    for the caller to handle (returned as nan)."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    start_low, start_high = low.copy(), high.copy()
    skew = None
    for step in range(steps):
        test = (low + high) / 2
        decisions, found = offset_probe(bench, common, test, first and step == 0)
        skew = found if found is not None else skew
        high = np.where(decisions, test, high)
        low = np.where(decisions, low, test)
    trips = (low + high) / 2
    outside = np.isclose(low, start_low) | np.isclose(high, start_high)
    return np.where(outside, np.nan, trips), skew


def run_offset(bench, deck, vdd, temp, calibration=None):
    bench.load(deck)
    bench.condition(vdd, temp, clock=True)
    session = bench.session
    session.command("op")
    common = session.last("common")
    session.command("alter vtap dc = {:.7f}".format(common))
    saved = ["vdd", "common"] + [f"q{copy}" for copy in range(1, OFFSET_COPIES + 1)]
    saved += [f"xcopy{copy}.xslice.clkc" for copy in range(1, OFFSET_COPIES + 1)]
    bench.save(saved)
    if calibration is None:
        low = np.full(OFFSET_COPIES, -OFFSET_BRACKET)
        high = np.full(OFFSET_COPIES, OFFSET_BRACKET)
        trips, skew = bisect_copies(bench, common, low, high, OFFSET_STEPS, first=True)
    else:
        trips, skew = bisect_copies(bench, common, calibration - DRIFT_BRACKET, calibration + DRIFT_BRACKET, DRIFT_STEPS, first=True)
        lost = np.isnan(trips)
        if lost.any():
            wide, _ = bisect_copies(bench, common, np.full(OFFSET_COPIES, -OFFSET_BRACKET), np.full(OFFSET_COPIES, OFFSET_BRACKET), OFFSET_STEPS)
            trips = np.where(lost, wide, trips)
    if np.isnan(trips).any():
        raise ValueError(f"{int(np.isnan(trips).sum())} copies trip outside +-{1e3 * OFFSET_BRACKET:g} mV")
    bench.check_temperature(MOS, temp)
    return trips, skew, common


def branch_skew(edges):
    """Spread of the slice clock edges about the mean of their spine branch (14, 13 and 13
    copies in the offset fixture), so that the branches' unequal loads do not count."""
    branches = np.repeat([0, 1, 2], [14, 13, 13])
    if edges.size != branches.size:
        raise ValueError(f"{branches.size} clock edges needed")
    spread = edges.copy()
    for branch in range(3):
        spread[branches == branch] -= edges[branches == branch].mean()
    return float(np.sqrt(np.sum(spread ** 2) / (spread.size - 3)))


def run_noise(bench, deck, vdd, temp):
    bench.load(deck)
    bench.condition(vdd, temp)
    session = bench.session
    session.command("op")
    gm = session.device(DEVICE, "gm")
    session.command(f"alter vshift dc = {-CM_STEP:g}")
    session.command("op")
    gm_up = session.device(DEVICE, "gm")
    session.command("alter vshift dc = 0")
    session.command(f"noise v(outp,outn) vsignal dec 20 {NOISE_FROM:g} {NOISE_BANDWIDTH:g}")
    # the integrated noise is the current plot after the analysis
    total = session.vector("inoise_total")
    if total.size != 1:
        raise ValueError(f"inoise_total has {total.size} values, one expected")
    noise = float(total[0])
    bench.check_temperature(DEVICE, temp)
    return noise, float(np.log(gm_up / gm) / CM_STEP)


def kick_shift(time_axis, clock, lines, taps, supply, gain, sensitivity):
    """Trip-point shift of each tap from the kick of the slices firing, input-referred.

    lines: (linep, linen); taps: TAPS x samples.  Each deviation is taken against its level just
    before the edge and averaged over KICK_WINDOW after it, over the last KICK_MEASURED edges.
    The differential kick of a tap's pair moves its threshold; the lines' common mode moved
    against the tap pair's changes the signal pair's gm and so scales the threshold.
    """
    edges = records.crossings(time_axis, clock, supply / 2)
    if edges.size < KICK_MEASURED + 1:
        raise records.RecordError(f"{edges.size} clock edges, {KICK_MEASURED + 1} needed")
    linep, linen = np.asarray(lines[0]), np.asarray(lines[1])
    taps = np.asarray(taps)
    line_dm, line_cm = linep - linen, (linep + linen) / 2
    tap_dm, tap_cm = taps - taps[::-1], (taps + taps[::-1]) / 2

    def mean_kick(wave, edge):
        window = (time_axis >= edge + KICK_WINDOW[0]) & (time_axis <= edge + KICK_WINDOW[1])
        if np.count_nonzero(window) < 2:
            raise records.RecordError("too few points in the kick window")
        return records.integrate(time_axis, wave, edge + KICK_WINDOW[0], edge + KICK_WINDOW[1]) / (KICK_WINDOW[1] - KICK_WINDOW[0]) \
            - records.sample(time_axis, wave, edge - BEFORE_EDGE)

    shifts = []
    for edge in edges[-KICK_MEASURED - 1:-1]:
        dm = mean_kick(line_dm, edge)
        cm = mean_kick(line_cm, edge)
        tdm = np.array([mean_kick(tap_dm[tap], edge) for tap in range(TAPS)])
        tcm = np.array([mean_kick(tap_cm[tap], edge) for tap in range(TAPS)])
        shifts.append((tdm - dm) / gain - sensitivity * (cm - tcm) * model.ideal())
    return np.mean(shifts, axis=0)


def run_kick(bench, deck, vdd, temp, gain, sensitivity):
    session = bench.session
    bench.condition(vdd, temp, clock=True)
    enabled = one_a_tap(np.zeros(TAPS, dtype=int))
    for index in range(SLICES):
        session.command(f"alter venable{index} dc = {vdd if enabled[index] else 0:g}")
    session.command(f"alter vinp dc = {bench.vincm + KICK_INPUT / 2:.6f}")
    session.command(f"alter vinn dc = {bench.vincm - KICK_INPUT / 2:.6f}")
    nodes = ["clk", "vdd", "xcore.voutp", "xcore.voutn"] + [f"xcore.t{tap}" for tap in range(1, TAPS + 1)]
    bench.save(nodes)
    session.command(f"tran 50p {(KICK_CYCLES + 0.25) / bench.fclk:.6e}")
    time_axis = bench.vector("time")
    taps = np.array([bench.vector(f"xcore.t{tap}") for tap in range(1, TAPS + 1)])
    lines = (bench.vector("xcore.voutp"), bench.vector("xcore.voutn"))
    return kick_shift(time_axis, bench.vector("clk"), lines, taps, session.last("vdd"), gain, sensitivity)


def drift_fit(offsets, drift):
    """Slope of each copy's drift against its offset, both input-referred, and the spread left
    about that line (two degrees of freedom taken)."""
    offsets, drift = np.asarray(offsets, dtype=float), np.asarray(drift, dtype=float)
    if offsets.shape != drift.shape or offsets.size < 3:
        raise ValueError("offsets and drifts differ in length or are too few")
    centred = offsets - offsets.mean()
    if not np.any(drift):
        return 0.0, 0.0
    slope = float(np.sum(centred * (drift - drift.mean())) / np.sum(centred ** 2))
    residual = drift - drift.mean() - slope * centred
    return slope, float(np.sqrt(np.sum(residual ** 2) / (drift.size - 2)))


def write_copies(path, trips, gains, drift):
    with open(path, "w") as table:
        table.write("copy,calibration_mv,corner_mv,drift_mv\n")
        for copy in range(OFFSET_COPIES):
            table.write(f"{copy + 1},{1e3 * trips[0][copy] / gains[0]:.3f},{1e3 * trips[-1][copy] / gains[-1]:.3f},"
                        f"{1e3 * drift[copy]:.3f}\n")


def statistics(values):
    values = np.asarray(values, dtype=float)
    return float(np.mean(values)), measure.sample_sigma(values)


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    fclk, vincm = float(env["SIGNOFF_FCLK"]), float(env["SIGNOFF_VINCM"])
    seed = int(env.get("SIGNOFF_SEED") or 0)
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    same = abs(vdd - SEARCH_VDD) < 1e-9 and abs(temp - SEARCH_TEMP) < 1e-9
    conditions = [(SEARCH_VDD, SEARCH_TEMP)] + ([] if same else [(vdd, temp)])
    fnyquist = model.NYQUIST_CYCLES / model.RECORD * fclk
    bench = Bench(folder, fclk, vincm)

    decks = {
        "buffer": buffer_deck(folder, header, netlist),
        "offset": offset_deck(folder, header, netlist),
        "noise": noise_deck(folder, header, netlist),
        "kick": write_deck(folder, header, netlist, "model_kick", 1e-4, decoder=False),
    }

    # buffer and ladder
    buffers, ladders, attenuations = [], [], []
    for supply, temperature in conditions:
        terms, residual, attenuation = run_buffer(bench, decks["buffer"], supply, temperature, fnyquist)
        buffers.append(terms)
        ladders.append(residual)
        attenuations.append(attenuation)
    gains = [float(np.mean([copy["gain"] for copy in terms])) for terms in buffers]
    pair = [np.array([copy["pair"] for copy in terms]) for terms in buffers]
    span = [np.array([copy["span"] for copy in terms]) for terms in buffers]

    # comparator offset, drift and clock skew
    trips, skew, commons = [], None, []
    for index, (supply, temperature) in enumerate(conditions):
        found, edges, common = run_offset(bench, decks["offset"], supply, temperature, trips[0] if index else None)
        trips.append(found)
        commons.append(common)
        skew = branch_skew(edges) if index == len(conditions) - 1 else skew

    # noise and common-mode sensitivity of the input stage
    noises, sensitivities = [], []
    for supply, temperature in conditions:
        noise, sensitivity = run_noise(bench, decks["noise"], supply, temperature)
        noises.append(noise)
        sensitivities.append(sensitivity)

    # kick of 15 slices firing
    bench.load(decks["kick"])
    kicks = [run_kick(bench, decks["kick"], supply, temperature, gains[index], sensitivities[index])
             for index, (supply, temperature) in enumerate(conditions)]
    bench.session.close()

    last = len(conditions) - 1
    offsets = trips[0]
    drift = trips[last] / gains[last] - trips[0] / gains[0] if last else np.zeros(OFFSET_COPIES)
    slope, spread = drift_fit(offsets / gains[0], drift)
    write_copies(folder / "offset_copies.csv", trips, gains, drift)
    ladder_sigma = np.std(ladders[0], axis=0, ddof=1) / gains[0]
    parameters = model.Parameters(
        gain=gains[0],
        gain_corner=gains[last],
        offset_mean=float(np.mean(offsets)),
        offset_sigma=measure.sample_sigma(offsets),
        drift_slope=slope,
        drift_mean=float(np.mean(drift)) * gains[last],
        drift_sigma=spread * gains[last],
        pair_mean=float(np.mean(pair[0])),
        pair_sigma=measure.sample_sigma(pair[0]),
        pair_drift_mean=float(np.mean(pair[last] - pair[0])),
        pair_drift_sigma=measure.sample_sigma(pair[last] - pair[0]) if last else 0.0,
        span_mean=float(np.mean(span[0])),
        span_sigma=measure.sample_sigma(span[0]),
        span_drift_mean=float(np.mean(span[last] - span[0])),
        span_drift_sigma=measure.sample_sigma(span[last] - span[0]) if last else 0.0,
        ladder_sigma=[float(value) for value in ladder_sigma],
        kick_calibration=[float(value) for value in kicks[0]],
        kick_corner=[float(value) for value in kicks[last]],
        noise_calibration=noises[0] / gains[0],
        noise_corner=noises[last] / gains[last],
        attenuation_nyquist=attenuations[last],
        skew_sigma=skew,
        sample_rate=fclk,
    )
    model.write_parameters(folder / "model_parameters.json", parameters)
    parameters = model.read_parameters(folder / "model_parameters.json")

    inl, low, nyquist = model.monte_carlo(parameters, model.DIES, seed=1000 + seed)
    with open(folder / "model_dies.csv", "w") as table:
        table.write("die,enob,inl_lsb,enob_nyquist\n")
        for index in range(inl.size):
            table.write(f"{index},{low[index]:.4f},{inl[index]:.4f},{nyquist[index]:.4f}\n")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    top = [copy["top"] for copy in buffers[0]]
    bottom = [copy["bottom"] for copy in buffers[0]]

    figures = {
        "yield_pct": model.yield_pct(inl, low),
        "enob_nyquist_p10": float(np.percentile(nyquist, 10)),
        "enob_p10": float(np.percentile(low, 10)),
        "inl_p90_lsb": float(np.percentile(inl, 90)),
        "dies": inl.size,
        "offset_sigma_mv": 1e3 * parameters.offset_sigma,
        "offset_mean_mv": 1e3 * parameters.offset_mean,
        "drift_slope": parameters.drift_slope,
        "drift_sigma_mv": 1e3 * parameters.drift_sigma,
        "drift_total_sigma_mv": 1e3 * measure.sample_sigma(drift) * gains[last] if last else 0.0,
        "drift_mean_mv": 1e3 * parameters.drift_mean,
        "gain": parameters.gain,
        "gain_corner": parameters.gain_corner,
        "pair_sigma_mv": 1e3 * parameters.pair_sigma,
        "replica_top_sigma_mv": 1e3 * measure.sample_sigma(top),
        "replica_bottom_sigma_mv": 1e3 * measure.sample_sigma(bottom),
        "span_sigma_mv": 1e3 * parameters.span_sigma,
        "ladder_sigma_max_mv": 1e3 * float(np.max(ladder_sigma)),
        "kick_end_tap_mv": 1e3 * float(max(abs(parameters.kick_calibration[0]), abs(parameters.kick_calibration[-1]))),
        "kick_drift_max_mv": 1e3 * float(np.max(np.abs(np.subtract(parameters.kick_corner, parameters.kick_calibration)))),
        "cm_sensitivity_per_v": sensitivities[last],
        "noise_estimate_mv": 1e3 * parameters.noise_corner,
        "noise_bandwidth_ghz": NOISE_BANDWIDTH / 1e9,
        "attenuation_nyquist": parameters.attenuation_nyquist,
        "skew_sigma_ps": 1e12 * parameters.skew_sigma,
        "common_v": commons[last],
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    print("noise estimate: .noise of the comparator's four input devices at the buffered common mode with "
          f"their drains at vdd/2, integrated from {NOISE_FROM:g} Hz to {NOISE_BANDWIDTH:g} Hz, referred to the ADC input")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
