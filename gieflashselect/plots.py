"""Datasheet plots drawn from the run folders of a sign-off run (make plots)."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np
from matplotlib import cm, colormaps, colors
from matplotlib.figure import Figure

from . import CODES, LSB, TAPS, convert, kickback, measure, records, threshold
from .rtl import decoder_latency

CORNERS = ("tt", "slow", "fast")
SEEDS = (1, 2)
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SIZE = (6.4, 4.0)
DPI = 100
METADATA = {"Software": None, "Description": "drawn by gieflashselect/plots.py (make plots)"}

RAMP_COLUMNS = ["sample", "level_mv", "code", "ideal_code", "model_code", "thermometer"]
DIE_COLUMNS = ["die", "enob", "inl_lsb", "enob_nyquist"]
INL_LIMIT = 0.6
ENOB_LIMIT = 3.6
SHARE = 0.9
FLOOR_DBFS = -60.0


class PlotError(RuntimeError):
    pass


def folder(runs, bench, name):
    path = Path(runs) / bench / name
    if not path.is_dir():
        raise PlotError(f"{path}: no such run folder")
    return path


def read_csv(path, columns):
    """Rows of a comma-separated table whose header must be exactly `columns`."""
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path}: no such record")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if not rows:
        raise records.RecordError(f"{path}: empty")
    if rows[0] != columns:
        raise records.RecordError(f"{path}: header {','.join(rows[0])}, expected {','.join(columns)}")
    if len(rows) < 2:
        raise records.RecordError(f"{path}: no data rows")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise records.RecordError(f"{path}:{number}: {len(row)} fields, header has {len(columns)}")
    return rows[1:]


def number(path, line, text, kind=float):
    try:
        value = kind(text)
    except ValueError:
        raise records.RecordError(f"{path}:{line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise records.RecordError(f"{path}:{line}: value is not finite")
    return value


def read_ramp(path):
    """Level (V), code and ideal code of each ramp sample."""
    rows = read_csv(path, RAMP_COLUMNS)
    level, code, ideal = [], [], []
    for line, row in enumerate(rows, start=2):
        if number(path, line, row[0], int) != line - 2:
            raise records.RecordError(f"{path}:{line}: sample {row[0]} out of order")
        level.append(1e-3 * number(path, line, row[1]))
        code.append(number(path, line, row[2], int))
        ideal.append(number(path, line, row[3], int))
        number(path, line, row[4], int)
        if len(row[5]) != TAPS or set(row[5]) - {"0", "1"}:
            raise records.RecordError(f"{path}:{line}: thermometer {row[5]!r} is not {TAPS} bits")
    code, ideal = np.array(code), np.array(ideal)
    if code.min() < 0 or code.max() >= CODES or ideal.min() < 0 or ideal.max() >= CODES:
        raise records.RecordError(f"{path}: code outside 0 to {CODES - 1}")
    return np.array(level), code, ideal


def read_dies(path):
    """ENOB, INL and Nyquist ENOB of each model die."""
    rows = read_csv(path, DIE_COLUMNS)
    dies = [number(path, line, row[0], int) for line, row in enumerate(rows, start=2)]
    if len(set(dies)) != len(dies):
        raise records.RecordError(f"{path}: a die is listed twice")
    values = np.array([[number(path, line, field) for field in row[1:]] for line, row in enumerate(rows, start=2)])
    return {"enob": values[:, 0], "inl_lsb": values[:, 1], "enob_nyquist": values[:, 2]}


def share_points(enob, inl, share=SHARE):
    """ENOB that at least `share` of the dies reach or exceed, and INL that as many stay at or below."""
    enob, inl = np.sort(np.asarray(enob, dtype=float)), np.sort(np.asarray(inl, dtype=float))
    if enob.size == 0 or enob.size != inl.size:
        raise ValueError("no dies, or ENOB and INL of different dies")
    count = math.ceil(share * enob.size - 1e-9)
    return float(enob[enob.size - count]), float(inl[count - 1])


def spectrum_dbfs(codes):
    """Amplitude of each bin from DC to half the sampling rate against a full-scale sine, DC removed."""
    codes = np.asarray(codes, dtype=float)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / codes.size
    full_scale = measure.full_scale_amplitude() / LSB
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / full_scale)


def cycle_deviation(time, wave, edges, first, last):
    """Wave in each cycle from edge `first` to edge `last` against its value just before the edge
    that starts the cycle, as kickback.line_kick takes it.  Cycles are split by NaN."""
    if not 0 <= first < last < len(edges):
        raise records.RecordError(f"{len(edges)} clock edges, cycles {first} to {last} needed")
    times, values = [], []
    for start, stop in zip(edges[first:last], edges[first + 1:last + 1]):
        window = (time >= start) & (time < stop)
        times += [time[window], [np.nan]]
        values += [wave[window] - records.sample(time, wave, start - kickback.EARLY), [np.nan]]
    return np.concatenate(times), np.concatenate(values)


def worst(scores):
    """Index of the largest score, the first of equal ones."""
    if not len(scores):
        raise ValueError("nothing to choose from")
    return int(np.argmax(scores))


def kickback_record(path):
    table = records.read_table(path / kickback.RECORD, ["time", "clk", "vsup", "vin"] + [f"tap{tap}" for tap in range(1, TAPS + 1)])
    edges, windows = kickback.blocks(table)
    return table, edges, [window[:2] for window in windows]


def figure(**options):
    fig = Figure(figsize=SIZE, dpi=DPI)
    return fig, fig.subplots(**options)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata=METADATA)
    print(f"wrote {path}")


def plot_ramp(runs, out):
    curves = {corner: [(seed, read_ramp(folder(runs, "ramp", f"{corner}_sample_{seed}") / "ramp.csv")) for seed in SEEDS] for corner in CORNERS}
    written = []
    for corner, seeds in curves.items():
        fig, ax = figure()
        level = seeds[0][1][0]
        edges = [level[0]] + [threshold(tap) for tap in range(1, TAPS + 1)] + [level[-1]]
        ax.stairs(np.arange(CODES), 1e3 * np.array(edges), baseline=None, color="0.6", linewidth=2.5, label="ideal")
        for (seed, (level, code, _)), marker in zip(seeds, ("o", "x")):
            ax.plot(1e3 * level, code, marker, markersize=4, fillstyle="none", label=f"seed {seed}")
        ax.set_xlabel("differential input (mV)")
        ax.set_ylabel("code")
        ax.set_yticks(range(0, CODES, 3))
        ax.grid(alpha=0.3)
        ax.legend(loc="upper left", title=corner)
        written.append(out / f"ramp_{corner}.png")
        save(fig, written[-1])
    return written


def plot_convert(runs, out):
    latency = decoder_latency()
    spectra = {}
    for corner in CORNERS:
        table = records.read_table(folder(runs, "convert", corner) / convert.RECORD, ["time", "clk", "vin", "vsup"] + [f"code{bit}" for bit in range(6)])
        sampling, codes = convert.decode(table, latency)
        enob = convert.figures(table["time"], table["vin"], sampling, codes)["enob"]
        rate = 1 / float(np.median(np.diff(sampling)))
        spectra[corner] = (rate * np.arange(codes.size // 2 + 1) / codes.size, spectrum_dbfs(codes), enob)

    # a quantised sine leaves some bins exactly empty, so levels are clipped to the floor of the axis
    fig, ax = figure()
    for offset, (corner, (frequency, level, enob)) in zip((-1, 0, 1), spectra.items()):
        shown = np.maximum(level[1:], FLOOR_DBFS)
        step = frequency[1] - frequency[0]
        ax.vlines(1e-6 * (frequency[1:] + 0.2 * offset * step), FLOOR_DBFS, shown, color=COLOURS[corner], linewidth=1.5,
                  label=f"{corner}, ENOB {enob:.2f} bit")
    ax.set_ylim(FLOOR_DBFS, 5)
    ax.set_xlim(0, 1e-6 * frequency[-1] * 1.02)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("amplitude (dBFS)")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper right")
    written = out / "convert_spectrum.png"
    save(fig, written)
    return [written]


def plot_kickback(runs, out):
    taps, lines = {}, {}
    for corner in CORNERS:
        path = folder(runs, "kickback", corner)
        # taps, block with the larger peak
        table, edges, windows = kickback_record(path)
        time = table["time"]
        tap_waves = np.array([table[f"tap{tap}"] for tap in range(1, TAPS + 1)])
        quiet = tap_waves[:, 0]
        peaks = [kickback.disturbance(time, tap_waves, quiet, edges, *window)[0] for window in windows]
        first, last = windows[worst(peaks)]
        window = (time >= edges[first]) & (time <= edges[last])
        taps[corner] = (time[window] - edges[first], tap_waves[:, window] - quiet[:, None])

        # signal lines, 15 firing
        fifteen = records.read_table(path / kickback.LINES, ["time", "clk", "vsup", "linep", "linen"])
        edges, (first, last, _) = kickback.line_cycles(fifteen)
        kick_time, kick = cycle_deviation(fifteen["time"], (fifteen["linep"] + fifteen["linen"]) / 2, edges, first, last)
        lines[corner] = (kick_time - edges[first], kick)

    written = []
    palette = colormaps["viridis"]
    scale = colors.Normalize(1, TAPS)
    limit = max(np.abs(deviation).max() for _, deviation in taps.values())
    for corner, (time, deviation) in taps.items():
        fig, ax = figure()
        for tap in range(TAPS):
            ax.plot(1e9 * time, 1e3 * deviation[tap], color=palette(scale(tap + 1)), linewidth=0.8)
        bar = fig.colorbar(cm.ScalarMappable(cmap=palette, norm=scale), ax=ax, pad=0.02)
        bar.set_label("tap")
        bar.set_ticks([1, 4, 8, 12, 15])
        ax.set_ylim(-1.1e3 * limit, 1.1e3 * limit)
        ax.set_xlabel("time after clock edge (ns)")
        ax.set_ylabel("tap deviation from quiet level (mV)")
        ax.grid(alpha=0.3)
        ax.text(0.02, 0.95, corner, transform=ax.transAxes, va="top")
        written.append(out / f"kickback_taps_{corner}.png")
        save(fig, written[-1])

    fig, ax = figure()
    for corner, (time, kick) in lines.items():
        ax.plot(1e9 * time, 1e3 * kick, color=COLOURS[corner], linewidth=0.9, label=corner)
    ax.set_xlabel("time after clock edge (ns)")
    ax.set_ylabel("line common-mode kick, 15 slices firing (mV)")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper right")
    written.append(out / "kickback_lines.png")
    save(fig, written[-1])
    return written


def plot_model(runs, out):
    dies = {(corner, seed): read_dies(folder(runs, "model", f"{corner}_sample_{seed}") / "model_dies.csv") for corner in CORNERS for seed in SEEDS}
    fig, (inl_axis, enob_axis) = figure(ncols=2, sharey=True)
    for (corner, seed), die in dies.items():
        enob_point, inl_point = share_points(die["enob"], die["inl_lsb"])
        style = "-" if seed == SEEDS[0] else "--"
        share = 100 * np.arange(1, die["enob"].size + 1) / die["enob"].size
        inl_axis.step(np.sort(die["inl_lsb"]), share, where="post", linestyle=style, color=COLOURS[corner], label=f"{corner} seed {seed}")
        enob_axis.step(np.sort(die["enob"])[::-1], share, where="post", linestyle=style, color=COLOURS[corner])
        inl_axis.plot(inl_point, 100 * SHARE, "o", color=COLOURS[corner], fillstyle="none")
        enob_axis.plot(enob_point, 100 * SHARE, "o", color=COLOURS[corner], fillstyle="none")
    for ax, limit in ((inl_axis, INL_LIMIT), (enob_axis, ENOB_LIMIT)):
        ax.axvline(limit, color="black", linestyle=":", linewidth=1.2)
        ax.axhline(100 * SHARE, color="0.5", linewidth=0.6)
        ax.grid(alpha=0.3)
    inl_axis.set_xlabel("INL (LSB)")
    inl_axis.set_ylabel("dies within the value (%)")
    enob_axis.set_xlabel("ENOB (bit)")
    enob_axis.invert_xaxis()
    inl_axis.legend(loc="lower right", fontsize="small")
    written = out / "model_dies.png"
    save(fig, written)
    return [written]


PLOTS = {"ramp": plot_ramp, "convert": plot_convert, "kickback": plot_kickback, "model": plot_model}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gieflashselect.plots")
    parser.add_argument("--runs", type=Path, required=True, help="spec folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("plots", nargs="+", choices=sorted(PLOTS))
    options = parser.parse_args(argv)
    if not options.runs.is_dir():
        print(f"plots: {options.runs}: no such run tree", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in options.plots:
        try:
            PLOTS[name](options.runs, options.out)
        except (PlotError, records.RecordError, ValueError) as error:
            print(f"plots: {name}: {error}, not drawn", file=sys.stderr)
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
