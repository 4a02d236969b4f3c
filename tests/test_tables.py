import math
from pathlib import Path

import numpy as np
import pytest

from knitbandgap import tables
from knitbandgap.tables import TablesError

CASES = Path(__file__).resolve().parent / "cases" / "size"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "knitbandgap.limits.toml"


# netlists

def test_devices_and_lengths():
    devices = tables.read_devices([CASES / "two_cells.spice"])
    assert [(device.cell, device.name) for device in devices] == [
        ("cell_one", "XM1"), ("cell_one", "XM2"), ("cell_two", "XM3")]
    assert devices[0].width == pytest.approx(28.0)
    assert devices[0].fingers == 2
    assert devices[0].source == "VDD"
    assert devices[1].length == pytest.approx(2.0)
    assert tables.lengths(devices, "sg13_lv_nmos") == [0.13, 2.0]
    assert tables.lengths(devices, "sg13_lv_pmos") == [14.0]


def test_transistor_without_length_fails():
    with pytest.raises(TablesError, match="no w or no l"):
        tables.read_devices([CASES / "no_length.spice"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(TablesError, match="no netlist"):
        tables.read_devices([tmp_path / "knit_none.spice"])
    with pytest.raises(TablesError, match="no netlist"):
        tables.netlists(tmp_path)


def test_spice_numbers():
    assert tables.spice_number("28u") == pytest.approx(28e-6)
    assert tables.spice_number("0.13u") == pytest.approx(0.13e-6)
    assert tables.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(TablesError):
        tables.spice_number("8uu")


# corners

def test_corners_of_the_limits():
    corners = {corner.name: corner for corner in tables.read_corners(LIMITS)}
    assert (corners["slow_cold"].process, corners["slow_cold"].temp, corners["slow_cold"].vdd) == ("ss", 0.0, 1.08)
    assert (corners["fast_hot"].process, corners["fast_hot"].temp, corners["fast_hot"].res) == ("ff", 85.0, "bcs")
    assert corners["tt"].hbt == "typ"


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = \n')
    with pytest.raises(TablesError):
        tables.read_corners(path)
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(TablesError, match="lacks"):
        tables.read_corners(path)


# deck

def test_deck_of_a_pmos_at_slow_cold():
    corner = tables.Corner("slow_cold", "ss", 0.0, 1.08)
    text = tables.deck("sg13_lv_pmos", corner, [2.0, 14.0], Path("/kit/models"), "sweep.txt")
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in text
    assert ".temp 0\n" in text
    # gate and drain below the grounded source
    assert "Vg 0 g dc 0" in text and "Vd 0 d dc 0" in text
    assert "Xl1 d g 0 0 sg13_lv_pmos w=10u l=14u ng=1" in text
    assert "@n.xl1.nsg13_lv_pmos[cgg]" in text
    assert "set num_threads=1" in text


def test_deck_of_an_nmos():
    corner = tables.Corner("tt", "tt", 27.0, 1.2)
    text = tables.deck("sg13_lv_nmos", corner, [0.13], Path("/kit/models"), "sweep.txt")
    assert "Vg g 0 dc 0" in text and "Vd d 0 dc 0" in text
    assert "mos_tt" in text


# output

def write_sweep(path, model, count, polarity=1.0, spoil=None):
    vgs, vds = tables.grid(*tables.VGS), tables.grid(*tables.VDS)
    gate, drain = np.meshgrid(vgs, vds)
    header = ["v-sweep"] + tables.columns(model, count)
    columns = [polarity * gate.ravel(), polarity * gate.ravel(), polarity * drain.ravel()]
    for index in range(count):
        scale = index + 1
        ids = scale * 1e-6 * (1 + gate.ravel())
        columns += [ids, 20 * ids, 0.01 * ids, np.full(ids.size, 1e-15 * scale)]
    data = np.column_stack(columns)
    if spoil is not None:
        data[spoil] = np.nan
    lines = [" ".join(header)] + [" ".join(f"{value:.8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def test_output_into_tables(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, "sg13_lv_nmos", 2)
    first, second = tables.read_output(path, "sg13_lv_nmos", 2)
    assert first["id_w"].shape == (tables.grid(*tables.VDS).size, tables.grid(*tables.VGS).size)
    # per um of the 10 um sweep width
    assert first["id_w"][0, 0] == pytest.approx(1e-7)
    assert second["id_w"][0, 0] == pytest.approx(2e-7)
    assert np.allclose(first["gm_id"], 20.0)
    assert np.allclose(first["gm_gds"], 2000.0)
    # ft = gm / (2 pi cgg) at the top of the gate sweep, where ids = 2 uA x 2.32
    assert second["ft"][0, -1] == pytest.approx(20 * 2e-6 * 2.32 / (2 * math.pi * 2e-15), rel=1e-6)


def test_pmos_output_is_read_as_magnitudes(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, "sg13_lv_pmos", 1, polarity=-1.0)
    (table,) = tables.read_output(path, "sg13_lv_pmos", 1)
    assert table["vgs"][0] == 0.0 and table["vgs"][-1] == pytest.approx(1.32)
    assert table["vds"][0] == pytest.approx(0.01)


def test_missing_output_fails(tmp_path):
    with pytest.raises(TablesError, match="wrote no"):
        tables.read_output(tmp_path / "sweep.txt", "sg13_lv_nmos", 1)


def test_nan_in_output_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, "sg13_lv_nmos", 1, spoil=(7, 4))
    with pytest.raises(TablesError, match="NaN"):
        tables.read_output(path, "sg13_lv_nmos", 1)


def test_truncated_output_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, "sg13_lv_nmos", 1)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(TablesError, match="points"):
        tables.read_output(path, "sg13_lv_nmos", 1)
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(TablesError, match="values"):
        tables.read_output(path, "sg13_lv_nmos", 1)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, "sg13_lv_nmos", 2)
    with pytest.raises(TablesError, match="columns"):
        tables.read_output(path, "sg13_lv_nmos", 1)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, "sg13_lv_nmos", 1)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TablesError, match="cannot read line"):
        tables.read_output(path, "sg13_lv_nmos", 1)


def test_zero_current_fails():
    vgs, vds = np.array([0.0, 0.1]), np.array([0.1, 0.2])
    ones = np.ones((2, 2))
    with pytest.raises(TablesError, match="zero"):
        tables.table_from(vgs, vds, np.zeros((2, 2)), ones, ones, ones)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = tables.Corner("tt", "tt", 27.0, 1.2)
    with pytest.raises(TablesError, match="no ngspice setup"):
        tables.run("sg13_lv_nmos", corner, [2.0], tmp_path / "out")
