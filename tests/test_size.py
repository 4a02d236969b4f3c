import math
from pathlib import Path

import numpy as np
import pytest

from knitbandgap import size, tables
from knitbandgap.size import SizeError

ROOT = Path(__file__).resolve().parent.parent


def small_table():
    """Three VDS rows of four gate points; the upper rows carry 10% and 20% more current."""
    vgs = np.array([0.1, 0.2, 0.3, 0.4])
    vds = np.array([0.1, 0.3, 0.5])
    id_w = np.array([1e-9, 1e-8, 5e-8, 1e-7])[None, :] * np.array([1.0, 1.1, 1.2])[:, None]
    gm_id = np.array([25.0, 20.0, 12.0, 8.0])
    return {"vgs": vgs, "vds": vds, "id_w": id_w, "gm_w": id_w * gm_id,
            "gds_w": id_w * 0.05, "cgg_w": np.full((3, 4), 2e-15)}


# arithmetic with known answers

def test_gm_from_bandwidth():
    assert size.gm_from_bandwidth(150e3, 8e-12) == pytest.approx(7.5398e-6, rel=1e-4)


def test_bandwidth_for_crossing():
    assert size.bandwidth_for_crossing(129e3, 0.86) == pytest.approx(150e3)


def test_feedback_sign():
    assert size.feedback_factor(30e-6, 15e3, 42e3) == pytest.approx(0.81)
    # VA's impedance above VB's would make the loop positive
    swapped = size.feedback_factor(30e-6, 42e3, 15e3)
    assert swapped == pytest.approx(-0.81)
    with pytest.raises(SizeError, match="not negative"):
        size.bandwidth_for_crossing(129e3, swapped)


def test_diode_impedances():
    z_a, z_b = size.diode_impedances(33.5e3, 284e3, 1.6e-6, 27.0)
    diode = size.thermal_voltage(27.0) / 1.6e-6
    assert diode == pytest.approx(16.16e3, rel=1e-3)
    assert z_a == pytest.approx(1 / (1 / 284e3 + 1 / diode))
    assert z_b == pytest.approx(1 / (1 / 284e3 + 1 / (33.5e3 + diode)))
    assert z_b > z_a


def test_core_current():
    ptat, ctat = size.core_current(33.46e3, 284.4e3)
    assert ptat == pytest.approx(0.025865 * math.log(8) / 33.46e3, rel=1e-3)
    assert ctat == pytest.approx(0.58 / 284.4e3)
    # colder: less ptat, more vbe
    cold_ptat, cold_ctat = size.core_current(33.46e3, 284.4e3, temp=0.0)
    assert cold_ptat < ptat and cold_ctat > ctat


def test_rppd_unit():
    assert size.rppd_ohms(2, 32) == pytest.approx(260 * 32 / 2.006 + 35)
    assert size.rppd_ohms(2, 32, "wcs") > size.rppd_ohms(2, 32) > size.rppd_ohms(2, 32, "bcs")


def test_pair_vds():
    assert size.pair_vds(1.08, 0.633, 0.375, 0.149) == pytest.approx(0.221)
    # a larger load VSG and a larger pair VGS move it opposite ways
    assert size.pair_vds(1.08, 0.633, 0.149, 0.375) == pytest.approx(0.673)


def test_inversion_gm_id():
    assert size.inversion_gm_id(30.0, 0.0) == pytest.approx(30.0)
    assert size.inversion_gm_id(30.0, 2.0) == pytest.approx(15.0)


# kcl

def test_plan_from_the_bias_unit():
    ratios = {"tail": 1.0, "second": 8.0, "detector": 0.25, "sink": 0.0}
    currents = size.plan(0.5e-6, 3.5e-6, ratios, steer=3.0, leak=70e-9)
    assert currents["knit_amp"]["XMT"] == pytest.approx(0.5e-6)
    assert currents["knit_pair"]["XMP"] == pytest.approx(0.25e-6)
    assert currents["knit_amp"]["XMN2"] == pytest.approx(4e-6)
    assert currents["knit_startup"]["XMA"] == pytest.approx(0.09375e-6)
    assert currents["knit_startup"]["XMB"] == pytest.approx(0.03125e-6)
    assert currents["knit_trim"]["XS5"] == pytest.approx(3.5e-6)


def test_supply_is_every_source_on_the_rail():
    def mos(cell, name, source):
        return tables.Mos(cell, name, "D", "G", source, "B", "sg13_lv_pmos", 1.0, 1.0, 1)

    devices = [mos("knit_mirror", "XM1", "VDD"), mos("knit_amp", "XML1", "VDD"), mos("knit_amp", "XMT", "VSS"),
               mos("knit_bias", "XML2", "SU1")]
    currents = {"knit_mirror": {"XM1": 3.5e-6}, "knit_amp": {"XML1": 0.25e-6, "XMT": 0.5e-6},
                "knit_bias": {"XML2": 70e-9}}
    assert size.supply_current(devices, currents) == pytest.approx(3.75e-6)


def test_plan_of_the_netlists_sums_to_the_supply():
    devices = tables.read_devices(tables.netlists(ROOT / "spice"))
    ratios = {"tail": 1.0, "second": 8.0, "detector": 0.25, "sink": 1 / 64}
    currents = size.plan(0.5e-6, 3.5e-6, ratios, steer=2.5, leak=70e-9)
    expected = 3 * 3.5e-6 + 0.5e-6 + 4e-6 + 2 * 0.5e-6 + 70e-9 + 0.125e-6 + 0.5e-6 / 64
    assert size.supply_current(devices, currents) == pytest.approx(expected)


# ladder

def test_ladder_codes():
    units, unit = [1, 2], 100.0
    switches = [10.0, 20.0]
    assert size.ladder(units, switches, unit, 0) == pytest.approx(300.0)
    assert size.ladder(units, switches, unit, 1) == pytest.approx(100 * 10 / 110 + 200)
    assert size.ladder(units, switches, unit, 2) == pytest.approx(100 + 200 * 20 / 220)
    assert size.ladder(units, switches, unit, 1) > size.ladder(units, switches, unit, 2)


# loop

def test_phase_margin_of_an_integrator_with_a_pole():
    pole = 1e5
    frequency = np.logspace(2, 8, 6001)
    s = 2j * math.pi * frequency
    # gain sqrt(2) p / s with a pole at p crosses exactly at p, with 45 degrees left
    gain = math.sqrt(2) * 2 * math.pi * pole / s / (1 + s / (2 * math.pi * pole))
    margin, crossing = size.phase_margin(frequency, gain)
    assert crossing == pytest.approx(pole, rel=1e-3)
    assert margin == pytest.approx(45.0, abs=0.1)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(SizeError, match="never falls"):
        size.phase_margin(frequency, np.full(31, 10.0 + 0j))
    with pytest.raises(SizeError, match="below one"):
        size.phase_margin(frequency, np.full(31, 0.5 + 0j))


def test_loop_zero_lifts_the_margin():
    amp = {"gm1": 7.5e-6, "g1": 1.1e-7, "gm2": 110e-6, "g2": 2.3e-6, "gm_load": 6.9e-6, "c_mirror": 0.5e-12,
           "c1": 0.6e-12, "c2": 12e-12, "cc": 8e-12, "rz": 31e3}
    core = {"gm": 31.8e-6, "z_a": 15.2e3, "z_b": 42.2e3, "pole_a": 3.6e6, "pole_b": 1.3e6}
    frequency = np.logspace(0, 8, 1601)
    with_zero, _ = size.phase_margin(frequency, size.loop_gain(frequency, amp, core))
    # rz just above 1/gm2 pushes the zero far out
    smaller, _ = size.phase_margin(frequency, size.loop_gain(frequency, amp | {"rz": 1.01 / 110e-6}, core))
    assert with_zero > smaller


# table lookup

def test_operating_point_on_the_grid():
    table = size.check_table(small_table(), "small")
    point = size.operating_point(table, 1e-8, 0.1)
    assert point["vgs"] == pytest.approx(0.2)
    assert point["gm_id"] == pytest.approx(20.0)


def test_operating_point_between_vds_rows():
    table = size.check_table(small_table(), "small")
    point = size.operating_point(table, 5.25e-8, 0.2)
    assert point["vgs"] == pytest.approx(0.3)
    assert point["gm_id"] == pytest.approx(12.0)


def test_density_at_gm_id():
    table = size.check_table(small_table(), "small")
    assert size.density_at(table, 20.0, 0.1) == pytest.approx(1e-8)
    assert size.density_at(table, 8.0, 0.5) == pytest.approx(1.2e-7)
    # halfway in gm/ID is halfway in log current
    assert size.density_at(table, 16.0, 0.1) == pytest.approx(math.sqrt(1e-8 * 5e-8))
    with pytest.raises(SizeError, match="outside"):
        size.density_at(table, 30.0, 0.1)


def test_density_takes_the_side_above_the_peak():
    table = small_table()
    table["gm_w"] = table["id_w"] * np.array([15.0, 20.0, 12.0, 8.0])
    table = size.check_table(table, "small")
    assert size.density_at(table, 15.0, 0.1) == pytest.approx(math.exp(np.interp(15.0, [12, 20], np.log([5e-8, 1e-8]))))
    assert size.peak_gm_id(table, 0.1) == pytest.approx(20.0)


def test_density_at_vgs():
    table = size.check_table(small_table(), "small")
    assert size.density_at_vgs(table, 0.3, 0.1) == pytest.approx(5e-8)


def test_lookup_outside_the_table_fails():
    table = size.check_table(small_table(), "small")
    with pytest.raises(SizeError, match="VDS"):
        size.operating_point(table, 1e-8, 0.6)
    with pytest.raises(SizeError, match="outside"):
        size.operating_point(table, 1e-6, 0.1)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizeError, match="make tables"):
        size.load_table(tmp_path, "tt", "sg13_lv_nmos", 2.0)


@pytest.mark.parametrize("spoil", ["nan", "shape", "key", "axis", "zero"])
def test_garbled_table_fails(tmp_path, spoil):
    table = small_table()
    if spoil == "nan":
        table["gds_w"][1, 2] = np.nan
    elif spoil == "shape":
        table["gm_w"] = table["gm_w"][:, :3]
    elif spoil == "key":
        del table["cgg_w"]
    elif spoil == "axis":
        table["vgs"] = table["vgs"][::-1]
    else:
        table["id_w"][0, 0] = 0.0
    path = tables.table_path(tmp_path, "tt", "sg13_lv_nmos", 2.0)
    path.parent.mkdir(parents=True)
    np.savez(path, **table)
    with pytest.raises(SizeError):
        size.load_table(tmp_path, "tt", "sg13_lv_nmos", 2.0)


def test_unreadable_table_fails(tmp_path):
    path = tables.table_path(tmp_path, "tt", "sg13_lv_nmos", 2.0)
    path.parent.mkdir(parents=True)
    path.write_bytes(b"not a table")
    with pytest.raises(SizeError, match="cannot read"):
        size.load_table(tmp_path, "tt", "sg13_lv_nmos", 2.0)


def test_sizer_without_tables_fails(tmp_path):
    sizer = size.Sizer(tmp_path, ROOT / "spice", ROOT / "signoff" / "knitbandgap.limits.toml")
    with pytest.raises(SizeError, match="make tables"):
        sizer.size()


# open demands

def test_unmet_demand_listed_as_open_passes(capsys):
    size.judge([("gain", "gain at tt (69.97 dB)")], {"size_gain", "datasheet"})
    assert "open: gain at tt (69.97 dB), listed as size_gain" in capsys.readouterr().out


def test_unmet_demand_not_listed_fails():
    with pytest.raises(size.SizeError, match="phase margin"):
        size.judge([("gain", "gain at tt"), ("phase_margin_tt", "phase margin at tt")], {"size_gain"})


def test_listed_demand_that_is_met_fails():
    with pytest.raises(size.SizeError, match="size_gain"):
        size.judge([], {"size_gain"})


def test_open_items_read_first_words(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nsize_gain  the gain\n\nknitbandgap:spec:noise  stretch\n")
    assert size.open_items(path) == {"size_gain", "knitbandgap:spec:noise"}


def test_missing_open_items_fail(tmp_path):
    with pytest.raises(size.SizeError, match="no list"):
        size.open_items(tmp_path / "pending")


# power-down leakage

def leaky_sizer(widths):
    """Devices below threshold at 25 /V of subthreshold slope and 80 mV/V of drain-induced barrier
    lowering: 1 nA a um at VGS = 0 and VDS = 0."""
    vgs = np.linspace(0.0, 0.3, 31)
    vds = np.linspace(0.0, 1.33, 134)
    id_w = 1e-9 * np.exp(25.0 * (vgs[None, :] + 0.08 * vds[:, None]))
    table = {"vgs": vgs, "vds": vds, "id_w": id_w, "gm_w": id_w * 25.0, "gds_w": id_w * 2.0,
             "cgg_w": np.full(id_w.shape, 1e-15)}
    sizer = size.Sizer.__new__(size.Sizer)
    sizer.corners = {"hot": tables.Corner("hot", "ff", 85.0, 1.32)}
    sizer.devices = [tables.Mos("cell", name, "d", "g", "s", "b", "sg13_lv_nmos", width, 1.0, 1)
                     for name, width in widths.items()]
    sizer.table = lambda device, corner="tt": table
    return sizer


def test_lone_group_leaks_at_the_whole_supply():
    sizer = leaky_sizer({"A": 2.0, "B": 3.0})
    assert sizer.path_leakage([("cell", "A", "B")], "hot") == pytest.approx(5.0 * 1e-9 * math.exp(2.64), rel=1e-3)


def test_stack_of_two_leaks_less_than_either_alone():
    sizer = leaky_sizer({"A": 2.0, "B": 2.0})
    alone = sizer.path_leakage([("cell", "A")], "hot")
    stacked = sizer.path_leakage([("cell", "A"), ("cell", "B")], "hot")
    # the middle node settles where -1.08 Vx + 0.1056 = 0.08 Vx
    middle = 0.1056 / 1.16
    assert stacked == pytest.approx(2e-9 * math.exp(25.0 * 0.08 * middle), rel=0.01)
    assert stacked < 0.1 * alone


def test_wide_lower_device_leaves_the_upper_one_in_charge():
    sizer = leaky_sizer({"A": 1.0, "B": 1000.0})
    upper_alone = sizer.path_leakage([("cell", "A")], "hot")
    assert sizer.path_leakage([("cell", "A"), ("cell", "B")], "hot") == pytest.approx(upper_alone, rel=0.05)
    # and in the other order the narrow device still sets it
    assert sizer.path_leakage([("cell", "B"), ("cell", "A")], "hot") < 1.2 * upper_alone


def test_three_groups_in_series_fail():
    sizer = leaky_sizer({"A": 1.0})
    with pytest.raises(SizeError, match="3 groups"):
        sizer.path_leakage([("cell", "A")] * 3, "hot")
