import struct

import numpy as np
import pytest

from gieflashselect import TAPS, kickback, measure, plots, records


def write_ramp(path, rows=20, garble=None):
    path.mkdir(parents=True)
    levels = np.linspace(-0.25, 0.25, rows)
    codes = measure.ideal_code(levels)
    lines = ["sample,level_mv,code,ideal_code,model_code,thermometer"]
    for index, (level, code) in enumerate(zip(levels, codes)):
        thermometer = "1" * code + "0" * (TAPS - code)
        lines.append(f"{index},{1e3 * level:.3f},{code},{code},{code},{thermometer}")
    if garble is not None:
        lines[garble] = lines[garble].replace(",", ";", 1)
    (path / "ramp.csv").write_text("\n".join(lines) + "\n")


def write_dies(path, rows=50, header="die,enob,inl_lsb,enob_nyquist"):
    path.mkdir(parents=True)
    rng = np.random.default_rng(3)
    lines = [header] + [f"{die},{3.8 + 0.1 * rng.standard_normal():.4f},{0.4 + 0.1 * rng.random():.4f},3.6" for die in range(rows)]
    (path / "model_dies.csv").write_text("\n".join(lines) + "\n")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_share_points_known_values():
    values = np.arange(1000, dtype=float)
    enob, inl = plots.share_points(values, values)
    assert enob == 100 and inl == 899
    enob, inl = plots.share_points(values[::-1], values[::-1])
    assert enob == 100 and inl == 899
    assert plots.share_points(np.arange(10.0), np.arange(10.0)) == (1.0, 8.0)


def test_share_points_need_dies():
    with pytest.raises(ValueError):
        plots.share_points([], [])
    with pytest.raises(ValueError):
        plots.share_points([3.8, 3.9], [0.3])


def test_spectrum_of_full_and_half_scale_sines():
    sine = np.sin(2 * np.pi * 7 * np.arange(64) / 64)
    assert plots.spectrum_dbfs(7.5 + 8 * sine)[7] == pytest.approx(0.0, abs=1e-9)
    assert plots.spectrum_dbfs(7.5 + 4 * sine)[7] == pytest.approx(-6.02, abs=0.01)


def test_worst_picks_the_largest_in_either_order():
    assert plots.worst([1.0, 2.0]) == 1
    assert plots.worst([2.0, 1.0]) == 0
    with pytest.raises(ValueError):
        plots.worst([])


@pytest.mark.parametrize("height", [3e-3, -3e-3])
def test_cycle_deviation_peaks_as_line_kick(height):
    period, step = 2e-9, 5e-12
    time = np.arange(0, 6.5 * period, step)
    clk = 0.6 * (1 + np.clip(10 * np.sin(2 * np.pi * (time - period / 4) / period), -1, 1))
    phase = (time - period / 4) % period
    pulse = np.where(time > period / 4, height * np.exp(-(((phase - 0.3e-9) / 0.05e-9) ** 2)), 0.0)
    linep, linen = 0.605 + pulse + 1e-3 * time / period, 0.595 + pulse
    edges = records.crossings(time, clk, 0.6)
    kick_time, kick = plots.cycle_deviation(time, (linep + linen) / 2, edges, 1, 5)
    common, _ = kickback.line_kick(time, linep, linen, edges, 1, 5)
    assert np.nanmax(np.abs(kick)) == pytest.approx(common, rel=1e-9)
    assert np.nanmax(np.abs(kick)) == pytest.approx(abs(height), rel=0.05)
    assert np.sign(kick[np.nanargmax(np.abs(kick))]) == np.sign(height)
    with pytest.raises(records.RecordError):
        plots.cycle_deviation(time, linep, edges, 1, len(edges))


def test_ramp_reader_rejects_bad_input(tmp_path):
    with pytest.raises(records.RecordError, match="no such record"):
        plots.read_ramp(tmp_path / "ramp.csv")
    write_ramp(tmp_path / "garbled", garble=5)
    with pytest.raises(records.RecordError, match=":6:"):
        plots.read_ramp(tmp_path / "garbled" / "ramp.csv")
    path = tmp_path / "short"
    path.mkdir()
    (path / "ramp.csv").write_text("sample,level_mv,code,ideal_code\n0,-250.0,0,0\n")
    with pytest.raises(records.RecordError, match="header"):
        plots.read_ramp(path / "ramp.csv")


def test_die_reader_rejects_bad_input(tmp_path):
    write_dies(tmp_path / "columns", header="die,enob,inl_lsb")
    with pytest.raises(records.RecordError, match="header"):
        plots.read_dies(tmp_path / "columns" / "model_dies.csv")
    path = tmp_path / "twice"
    path.mkdir()
    (path / "model_dies.csv").write_text("die,enob,inl_lsb,enob_nyquist\n1,3.8,0.4,3.6\n1,3.7,0.5,3.5\n")
    with pytest.raises(records.RecordError, match="twice"):
        plots.read_dies(path / "model_dies.csv")
    (path / "model_dies.csv").write_text("die,enob,inl_lsb,enob_nyquist\n1,3.8,nan,3.6\n")
    with pytest.raises(records.RecordError, match="finite"):
        plots.read_dies(path / "model_dies.csv")


def test_missing_model_folder_fails_without_a_plot(tmp_path, capsys):
    runs, out = tmp_path / "spec", tmp_path / "doc"
    for corner in plots.CORNERS:
        write_dies(runs / "model" / f"{corner}_sample_1")
    assert plots.main(["--runs", str(runs), "--out", str(out), "model"]) == 1
    assert "tt_sample_2: no such run folder" in capsys.readouterr().err
    assert not list(out.glob("*.png"))


def test_ramp_and_model_plots_are_written(tmp_path):
    runs, out = tmp_path / "spec", tmp_path / "doc"
    for corner in plots.CORNERS:
        for seed in plots.SEEDS:
            write_ramp(runs / "ramp" / f"{corner}_sample_{seed}")
            write_dies(runs / "model" / f"{corner}_sample_{seed}")
    assert plots.main(["--runs", str(runs), "--out", str(out), "ramp", "model"]) == 0
    written = sorted(path.name for path in out.glob("*.png"))
    assert written == ["model_dies.png", "ramp_fast.png", "ramp_slow.png", "ramp_tt.png"]
    for name in written:
        assert png_size(out / name) == (640, 400)
        assert (out / name).stat().st_size < 100_000


def write_kickback(runs, corners=plots.CORNERS):
    from test_kickback import records_of_a_run

    for corner in corners:
        path = runs / "kickback" / corner
        path.mkdir(parents=True)
        records_of_a_run(path)


def test_kickback_plots_are_written(tmp_path):
    runs, out = tmp_path / "spec", tmp_path / "doc"
    write_kickback(runs)
    assert plots.main(["--runs", str(runs), "--out", str(out), "kickback"]) == 0
    written = sorted(path.name for path in out.glob("*.png"))
    assert written == ["kickback_lines.png", "kickback_taps_fast.png", "kickback_taps_slow.png", "kickback_taps_tt.png"]
    for name in written:
        assert png_size(out / name) == (640, 400)


@pytest.mark.parametrize("name", [kickback.LINES, kickback.RECORD])
def test_kickback_plot_without_a_record_fails(tmp_path, capsys, name):
    runs, out = tmp_path / "spec", tmp_path / "doc"
    write_kickback(runs)
    (runs / "kickback" / "slow" / name).unlink()
    assert plots.main(["--runs", str(runs), "--out", str(out), "kickback"]) == 1
    assert "not drawn" in capsys.readouterr().err
    assert not list(out.glob("*.png"))
