import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sweep  # noqa: E402

def test_operating_point_known_answer():
    row = sweep.operating_point(
        ids=2e-6, gm=4e-5, cgg=1e-15, cgsol=0.5e-15, cgdol=0.5e-15, vth=0.4, fug=0, vgs=0.5, width_um=2.0
    )
    assert row["gm_id_per_v"] == pytest.approx(20.0)
    assert row["id_w_ua_per_um"] == pytest.approx(1.0)
    assert row["ft_ghz"] == pytest.approx(4e-5 / (2 * math.pi * 2e-15) / 1e9)
    assert row["cgg_w_ff_per_um"] == pytest.approx(1.0)
    assert row["vov_v"] == pytest.approx(0.1)


def test_operating_point_pmos_signs():
    row = sweep.operating_point(
        ids=-2e-6, gm=4e-5, cgg=1e-15, cgsol=0.5e-15, cgdol=0.5e-15, vth=-0.4, fug=0, vgs=-0.5
    )
    assert row["gm_id_per_v"] == pytest.approx(20.0)
    assert row["vov_v"] == pytest.approx(0.1)


def test_operating_point_rejects_ft_off_fug():
    ft = 4e-5 / (2 * math.pi * 2e-15)
    sweep.operating_point(2e-6, 4e-5, 1e-15, 0.5e-15, 0.5e-15, 0.4, ft, 0.5)
    with pytest.raises(sweep.SweepError):
        sweep.operating_point(2e-6, 4e-5, 1e-15, 0.5e-15, 0.5e-15, 0.4, 2 * ft, 0.5)


def test_read_points_missing_and_garbled(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("v-sweep a b\n0.1 1 2\n0.2 3 4\n")
    assert sweep.read_points(path, ["a", "b"])["b"] == [2.0, 4.0]
    with pytest.raises(sweep.SweepError):
        sweep.read_points(path, ["a", "c"])
    path.write_text("v-sweep a b\n0.1 1 2\n0.2 3\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_points(path, ["a", "b"])
    path.write_text("v-sweep a b\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_points(path, ["a", "b"])
    with pytest.raises(sweep.SweepError):
        sweep.read_points(tmp_path / "absent.txt", ["a"])


def test_parse_measures():
    log = "tplh_inv_1_5       =  2.870000e-11 targ=  1.5e-10 trig=  1.2e-10\nnoise line\n"
    assert sweep.parse_measures(log) == {"tplh_inv_1_5": pytest.approx(2.87e-11)}


def test_pdk_root_missing(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sweep.SweepError):
        sweep.pdk_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sweep.SweepError):
        sweep.pdk_root()
    assert sweep.main(["--tables", str(tmp_path)]) == 1


def test_unknown_operating_point_output_fails(monkeypatch):
    kit = sweep.pdk_root()
    monkeypatch.setattr(sweep, "QUANTITIES", sweep.QUANTITIES + ("nosuchoutput",))
    monkeypatch.setattr(sweep, "LENGTHS_UM", (0.13,))
    with pytest.raises(sweep.SweepError):
        sweep.device_table(kit, "sg13_lv_nmos", "tt")


def test_broken_deck_fails():
    kit = sweep.pdk_root()
    with pytest.raises(sweep.SweepError):
        sweep.run_deck(kit, "broken", "* broken\nxm d g 0 0 nosuchdevice w=1u l=1u\n.control\nop\n.endc\n.end\n")


def test_typical_tables_match_a_fresh_sweep(tmp_path):
    assert sweep.main(["--corners", "tt", "--tables", str(tmp_path)]) == 0
    committed = Path(sweep.TABLES)
    for name in ("sg13_lv_nmos_tt.csv", "sg13_lv_pmos_tt.csv"):
        fresh = (tmp_path / name).read_text()
        assert fresh.startswith(sweep.BANNER)
        assert fresh == (committed / name).read_text()

    # weak-inversion gm/ID stays below 1/UT and near 1/(n UT)
    rows = [line.split(",") for line in (tmp_path / "sg13_lv_nmos_tt.csv").read_text().splitlines()[2:]]
    limit = 1 / (1.380649e-23 * 300.15 / 1.602176634e-19)
    peak = max(float(row[3]) for row in rows)
    assert 0.6 * limit < peak < limit

    delay = (tmp_path / "inverter_delay.csv").read_text().splitlines()
    assert delay[0] == sweep.BANNER
    assert delay[2:] == (committed / "inverter_delay.csv").read_text().splitlines()[2:14]


def test_delay_grows_with_load_and_falls_with_size():
    rows = [line.split(",") for line in (sweep.TABLES / "inverter_delay.csv").read_text().splitlines()[2:]]
    for corner in sweep.CORNERS:
        for cell in sweep.INVERTERS:
            delays = [float(r[3]) for r in rows if r[0] == corner and r[1] == cell]
            assert delays == sorted(delays) and len(delays) == len(sweep.LOADS_FF)
        at_50 = [float(r[3]) for r in rows if r[0] == corner and r[2] == "50"]
        assert at_50 == sorted(at_50, reverse=True)


def device_rows(name, length):
    lines = (sweep.TABLES / f"{name}.csv").read_text().splitlines()
    columns = lines[1].split(",")
    rows = [dict(zip(columns, map(float, line.split(",")))) for line in lines[2:]]
    return [row for row in rows if row["l_um"] == length]


def test_typical_devices_have_physical_figures():
    nmos = device_rows("sg13_lv_nmos_tt", 0.13)
    pmos = device_rows("sg13_lv_pmos_tt", 0.13)

    assert 25 < max(row["gm_id_per_v"] for row in nmos) < 30
    assert 22 < max(row["gm_id_per_v"] for row in pmos) < 30
    assert nmos[-1]["gm_id_per_v"] < 5 and pmos[-1]["gm_id_per_v"] < 5
    assert 45 < max(row["ft_ghz"] for row in nmos) < 90
    assert 20 < max(row["ft_ghz"] for row in pmos) < 60
    assert 250 < nmos[-1]["id_w_ua_per_um"] < 500
    assert nmos[-1]["id_w_ua_per_um"] > 1.5 * pmos[-1]["id_w_ua_per_um"]


@pytest.mark.parametrize("name", ["sg13_lv_nmos_tt", "sg13_lv_pmos_ss", "sg13_lv_nmos_ff"])
@pytest.mark.parametrize("length", sweep.LENGTHS_UM)
def test_gm_over_id_is_the_slope_of_log_current(name, length):
    rows = device_rows(name, length)
    vgs = [row["vgs_v"] for row in rows]
    current = [row["id_w_ua_per_um"] for row in rows]
    for index in range(2, len(rows) - 1):
        slope = (math.log(current[index + 1]) - math.log(current[index - 1])) / (vgs[index + 1] - vgs[index - 1])
        assert slope == pytest.approx(rows[index]["gm_id_per_v"], rel=0.02)


def test_gate_capacitance_and_gm_match_small_signal():
    kit = sweep.pdk_root()
    row = next(row for row in device_rows("sg13_lv_nmos_tt", 0.13) if row["vgs_v"] == 0.7)
    deck = "\n".join([
        "* gate capacitance and gm from an ac point",
        f".lib {sweep.model_lib(kit)} mos_tt",
        ".temp 27",
        f"vd d 0 {sweep.VDS}",
        "vg g 0 dc 0.7 ac 1",
        "xm d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let cgg = -imag(i(vg))/(2*pi*1e6)",
        "let gm = real(-i(vd))",
        "echo cgg_ac = $&cgg",
        "echo gm_ac = $&gm",
        ".endc",
        ".end",
    ]) + "\n"
    _, log = sweep.run_deck(kit, "gate_ac", deck)
    found = sweep.parse_measures(log)
    assert found["cgg_ac"] * 1e15 == pytest.approx(row["cgg_w_ff_per_um"], rel=0.01)
    gm = row["gm_id_per_v"] * row["id_w_ua_per_um"] * 1e-6
    assert found["gm_ac"] == pytest.approx(gm, rel=0.01)


def liberty_delay(text, cell, kind, load_ff):
    """Liberty delay at the table's fastest input slew, interpolated in load."""
    block = text[re.search(rf'cell\s*\(\s*"?{cell}"?\s*\)', text).end():]
    block = block[block.index(kind):]
    loads = [float(value) * 1e3 for value in re.search(r'index_2\s*\("([^"]*)"\)', block)[1].split(",")]
    first = re.search(r'values\s*\(\s*\\?\s*"([^"]*)"', block)[1]
    delays = [float(value) * 1e3 for value in first.split(",")]
    for index in range(len(loads) - 1):
        if loads[index] <= load_ff <= loads[index + 1]:
            share = (load_ff - loads[index]) / (loads[index + 1] - loads[index])
            return delays[index] + share * (delays[index + 1] - delays[index])
    raise ValueError(f"{load_ff} fF outside the liberty table of {cell}")


def test_typical_inverter_delay_agrees_with_liberty():
    liberty = sweep.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    text = liberty.read_text()
    rows = [line.split(",") for line in (sweep.TABLES / "inverter_delay.csv").read_text().splitlines()[2:]]
    typical = [row for row in rows if row[0] == "tt"]
    assert len(typical) == len(sweep.INVERTERS) * len(sweep.LOADS_FF)

    # the inv_2 edge in front of each cell is slower than the liberty's fastest slew, hence the wide band
    for corner, cell, load, tplh, tphl, *_ in typical:
        assert 0.7 < float(tplh) / liberty_delay(text, cell, "cell_rise", float(load)) < 1.4
        assert 0.7 < float(tphl) / liberty_delay(text, cell, "cell_fall", float(load)) < 1.4
