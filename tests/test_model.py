import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from knitbandgap import model
from knitbandgap.ngspice import BenchError
from knitbandgap.measure import MeasureError
from textbook import textbook_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"

KELVIN = np.array([273.15, 288.15, 300.15, 318.15, 338.15, 358.15])
SUPPLIES = np.array([1.08, 1.2, 1.32])


def grid(*axes):
    return [axis.ravel() for axis in np.meshgrid(*axes, indexing="ij")]


def known_diode():
    return {"vg0": 1.17, "vbe0": 0.62, "eta": 3.6, "n0": 1.01, "n1": 0.03}


def synthetic_vbe(diode, kelvin, current):
    tau = kelvin / model.TNOM
    vt = model.BOLTZMANN * kelvin / model.CHARGE
    return (diode["vg0"] * (1 - tau) + diode["vbe0"] * tau - diode["eta"] * vt * np.log(tau)
            + (diode["n0"] + diode["n1"] * (tau - 1)) * vt * np.log(current / model.IREF))


# fits: known answers

def test_vbe_fit_returns_its_curve():
    kelvin, current = grid(KELVIN, np.array([1.0e-6, 1.6e-6, 2.4e-6]))
    found, residual = model.fit_vbe(kelvin, current, synthetic_vbe(known_diode(), kelvin, current))
    for name, value in known_diode().items():
        assert found[name] == pytest.approx(value, rel=1e-7)
    assert residual < 1e-12


def test_vbe_fit_tells_a_doubled_current_term():
    kelvin, current = grid(KELVIN, np.array([1.0e-6, 1.6e-6, 2.4e-6]))
    diode = known_diode()
    doubled = dict(diode, n0=2 * diode["n0"])
    found, _ = model.fit_vbe(kelvin, current, synthetic_vbe(doubled, kelvin, current))
    assert found["n0"] == pytest.approx(2.02, rel=1e-7)
    assert model.vbe(found, 2.4e-6, 358.15) != pytest.approx(model.vbe(diode, 2.4e-6, 358.15), abs=1e-3)


def test_vbe_reads_its_own_equation():
    diode = known_diode()
    # at the reference point only vbe0 remains
    assert model.vbe(diode, model.IREF, model.TNOM) == pytest.approx(0.62, abs=1e-15)
    # twice the current adds n vT ln 2
    vt = model.BOLTZMANN * model.TNOM / model.CHARGE
    assert model.vbe(diode, 2 * model.IREF, model.TNOM) - 0.62 == pytest.approx(1.01 * vt * math.log(2), rel=1e-12)


def test_vbe_fit_needs_enough_points():
    with pytest.raises(MeasureError, match="determine"):
        model.fit_vbe(KELVIN[:3], [1.6e-6] * 3, [0.6, 0.59, 0.58])


def test_resistor_fit_returns_its_coefficients():
    delta = KELVIN - model.TNOM
    resistance = 4170.0 * (1 + 1.6e-4 * delta + 4.0e-7 * delta**2)
    r, tc1, tc2, residual = model.fit_quadratic_tc(KELVIN, resistance, "unit")
    assert (r, tc1, tc2) == pytest.approx((4170.0, 1.6e-4, 4.0e-7), rel=1e-8)
    assert residual < 1e-12


def test_resistor_fit_keeps_the_sign_of_its_slope():
    delta = KELVIN - model.TNOM
    _, tc1, _, _ = model.fit_quadratic_tc(KELVIN, 4170.0 * (1 - 1.6e-4 * delta), "unit")
    assert tc1 == pytest.approx(-1.6e-4, rel=1e-8)


def test_offset_fit_returns_its_surface():
    kelvin, vdd = grid(KELVIN, SUPPLIES)
    dt, dv = kelvin - model.TNOM, vdd - model.VNOM
    offset = 1.4e-4 + 6.5e-7 * dt + 1e-9 * dt**2 + 2.0e-4 * dv - 4.3e-4 * dv**2 + 3.2e-7 * dt * dv
    found, residual = model.fit_offset(kelvin, vdd, offset)
    assert [found[name] for name in ("vos0", "vos_t1", "vos_t2", "vos_v1", "vos_v2", "vos_tv")] == pytest.approx(
        [1.4e-4, 6.5e-7, 1e-9, 2.0e-4, -4.3e-4, 3.2e-7], rel=1e-6)
    assert residual < 1e-15


def test_conductance_fit_returns_its_curve():
    vsd, kelvin = grid(np.linspace(0.425, 0.925, 11), KELVIN)
    x = np.log(vsd / model.VSD0)
    conductance = 0.0125 * np.exp(-1.4 * x + 0.35 * x**2 + (-1.3e-3 - 1.3e-3 * x) * (kelvin - model.TNOM))
    found, residual = model.fit_conductance(vsd, kelvin, conductance)
    assert [found[name] for name in ("g0", "g_exp", "g_exp2", "g_tc1", "g_tcx")] == pytest.approx(
        [0.0125, 1.4, 0.35, -1.3e-3, -1.3e-3], rel=1e-7)
    assert residual < 1e-12


def test_conductance_of_a_falling_current_fails():
    with pytest.raises(MeasureError, match="falls"):
        model.fit_conductance([0.5, 0.6, 0.7, 0.8, 0.9], KELVIN[:5], [0.01, 0.01, -0.01, 0.01, 0.01])


def ladder_resistance(unit, shares, fixed=5):
    resistance = {}
    for code in model.LADDER_CODES:
        units = fixed
        for bit in range(6):
            closed = (code >> bit) & 1
            units += 2**bit * (1 - closed + closed * shares[bit])
        resistance[code] = unit * units
    return resistance


def test_ladder_shares_return_unit_and_shares():
    shares = [0.027, 0.0274, 0.0273, 0.0275, 0.0286, 0.0304]
    unit, found = model.ladder_shares(ladder_resistance(221.6, shares))
    assert unit == pytest.approx(221.6, rel=1e-12)
    assert found == pytest.approx(shares, rel=1e-9)


def test_ladder_shares_tell_a_swapped_bit_order():
    shares = [0.02, 0.03, 0.04, 0.05, 0.06, 0.07]
    resistance = ladder_resistance(221.6, shares)
    swapped = {code: resistance[int(f"{code:06b}"[::-1], 2)] for code in resistance}
    _, found = model.ladder_shares(swapped)
    assert found != pytest.approx(shares, rel=1e-3)


def test_ladder_needs_every_single_bit_code():
    resistance = ladder_resistance(221.6, [0.03] * 6)
    del resistance[8]
    with pytest.raises(MeasureError, match="single-bit"):
        model.ladder_shares(resistance)


def test_share_fit_returns_its_surface():
    kelvin, vdd = grid(KELVIN, SUPPLIES)
    intercepts = np.array([0.027, 0.0274, 0.0273, 0.0275, 0.0286, 0.0304])
    dt, dv = kelvin - model.TNOM, vdd - model.VNOM
    shares = intercepts[None, :] * np.exp(1.8e-3 * dt - 1.04 * dv + 1.3 * dv**2)[:, None]
    found, residual = model.fit_shares(kelvin, vdd, shares)
    assert [found[f"rho{bit}"] for bit in range(6)] == pytest.approx(intercepts, rel=1e-9)
    assert (found["rho_tc1"], found["rho_v1"], found["rho_v2"]) == pytest.approx((1.8e-3, -1.04, 1.3), rel=1e-7)
    assert residual < 1e-12


@pytest.mark.parametrize("bad", [0.0, 1.0, float("nan")])
def test_share_outside_zero_to_one_fails(bad):
    shares = np.full((3, 6), 0.03)
    shares[1, 2] = bad
    with pytest.raises(MeasureError):
        model.fit_shares(KELVIN[:3], SUPPLIES, shares)


def test_fit_with_a_nan_point_fails():
    resistance = np.full(KELVIN.size, 4170.0)
    resistance[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        model.fit_quadratic_tc(KELVIN, resistance, "unit")


# the core's equations

def test_vref_of_the_textbook_core():
    parameters = textbook_parameters()
    vt = model.BOLTZMANN * model.TNOM / model.CHARGE
    # iq = vt ln8 / r1, and vbe1 at that current
    iq = vt * math.log(8) / 33000.0
    va = 0.58 + vt * math.log(iq / model.IREF)
    for code in (0, 32, 63):
        expected = (154000.0 + 220.0 * (68 - code)) * (iq + va / 280000.0)
        assert model.vref(parameters, code, 27.0, 1.2) == pytest.approx(expected, abs=1e-9)


def test_offset_raises_vref_by_its_ptat_gain():
    parameters = textbook_parameters()
    base = model.vref(parameters, 32, 27.0, 1.2)
    parameters["vos0"] = 1e-4
    raised = model.vref(parameters, 32, 27.0, 1.2)
    gain = (raised - base) / 1e-4
    # (r3 + ladder) / r1 is 4.9, and the offset reaches VREF through r2 and the diode's current too
    assert 5 < gain < 7


def test_mirror_conductance_moves_vref_the_right_way():
    parameters = textbook_parameters()
    base = model.vref(parameters, 32, 85.0, 1.2)
    parameters["g0"] = 0.0125
    # at 85 C VA lies below VREF, so M3 has less source-drain voltage than M1 and less current
    assert model.vref(parameters, 32, 85.0, 1.2) < base


def test_code_outside_six_bits_fails():
    with pytest.raises(ValueError):
        model.vref(textbook_parameters(), 64, 27.0, 1.2)


# comparison

def test_compare_returns_the_worst_point_and_its_sign():
    transistors = {(32, 1.2, 27.0): 0.6, (32, 1.08, 0.0): 0.6, (0, 1.32, 85.0): 0.62}
    model_values = {(32, 1.2, 27.0): 0.6001, (32, 1.08, 0.0): 0.5996, (0, 1.32, 85.0): 0.6202}
    figures = model.compare(transistors, model_values)
    assert figures["error_max_mv"] == pytest.approx(0.4, abs=1e-9)
    assert (figures["worst_code"], figures["worst_vdd"], figures["worst_temp"]) == (32, 1.08, 0.0)
    assert figures["error_mean_mv"] == pytest.approx((0.1 - 0.4 + 0.2) / 3, abs=1e-9)
    # the same two numbers the other way round
    flipped = model.compare(model_values, transistors)
    assert flipped["error_max_mv"] == pytest.approx(0.4, abs=1e-9)
    assert flipped["error_mean_mv"] == pytest.approx(-figures["error_mean_mv"], abs=1e-12)


def test_compare_tells_a_factor_of_two():
    transistors = {(32, 1.2, 27.0): 0.6}
    assert model.compare(transistors, {(32, 1.2, 27.0): 1.2})["error_max_mv"] == pytest.approx(600.0)


def test_compare_of_different_points_fails():
    with pytest.raises(MeasureError, match="same points"):
        model.compare({(32, 1.2, 27.0): 0.6}, {(32, 1.2, 85.0): 0.6})


def test_compare_with_a_nan_fails():
    with pytest.raises(MeasureError):
        model.compare({(32, 1.2, 27.0): 0.6}, {(32, 1.2, 27.0): float("nan")})


# simulation output

def test_missing_step_fails():
    with pytest.raises(BenchError, match="no step"):
        model.step_values({"npn_0_1e-06": "Doing analysis at TEMP = 0.000000\nv(va) = 0.6\n"},
                          "npn_27_1e-06", 27.0, ["v(va)"])


def test_step_at_a_wrong_temperature_fails():
    with pytest.raises(BenchError, match="did not run"):
        model.step_values({"npn": "Doing analysis at TEMP = 27.000000\nv(va) = 0.6\n"}, "npn", 0.0, ["v(va)"])


def test_garbled_step_value_fails():
    with pytest.raises(MeasureError):
        model.step_values({"npn": "Doing analysis at TEMP = 27.000000\nv(va) = 0.6e-0x1\n"}, "npn", 27.0, ["v(va)"])


def test_step_values_read_in_order():
    text = "Doing analysis at TEMP = 27.000000\nv(va) = 6.1e-01\nv(vq2) = 5.5e-01\n"
    assert model.step_values({"npn": text}, "npn", 27.0, ["v(vq2)", "v(va)"]) == [0.55, 0.61]


# parameter files

def test_parameters_round_trip(tmp_path):
    parameters = textbook_parameters()
    model.write_parameters(tmp_path / "model.toml", parameters, "tt")
    assert model.read_parameters(tmp_path / "model.toml") == parameters


@pytest.mark.parametrize("name", ["garbled.toml", "missing_parameter.toml", "nan_parameter.toml", "no_table.toml"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(MeasureError):
        model.read_parameters(CASES / name)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no model parameters"):
        model.read_parameters(tmp_path / "model.toml")


def test_model_sets_every_parameter_of_the_module():
    source = (ROOT / "model/knitbandgap.va").read_text()
    declared = set(re.findall(r"parameter real (\w+)", source))
    # the switching width of the trim pins keeps its default
    assert declared - {"vswitch"} == set(model.PARAMETERS)


# the compiled module against its python equations

def test_compiled_model_reads_like_its_equations(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "knitbandgap.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/knitbandgap.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    parameters = model.read_parameters(CASES / "derived_tt.toml")
    points = [(32, 1.2, 27.0), (0, 1.08, 0.0), (63, 1.32, 85.0), (33, 1.2, 55.0)]
    lines = ["* knitbandgap model against its equations", ".param vdd=1.2", "Vsup vsup 0 {vdd}"]
    for index, (code, _, _) in enumerate(points):
        pins = " ".join(f"p{index}_{bit}" for bit in range(6))
        lines.append(f"N{index} vsup 0 vref{index} {pins} pd{index} knit_model")
        lines += [f"R{index}_{bit} p{index}_{bit} {'vsup' if (code >> bit) & 1 else '0'} 1k" for bit in range(6)]
        lines.append(f"R{index}_pd pd{index} 0 1k")
    lines += model.model_card(parameters)
    lines += [".control", f"pre_osdi {osdi}"]
    for index, (_, vdd, temperature) in enumerate(points):
        lines += [f"option temp={temperature:g}", f"alter vsup dc = {vdd:g}", "op", f"print v(vref{index})"]
    lines += [".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = [float(value) for value in re.findall(r"^v\(vref\d\) = (\S+)$", done.stdout, re.M)]
    assert len(printed) == len(points)
    for value, (code, vdd, temperature) in zip(printed, points):
        assert value == pytest.approx(model.vref(parameters, code, temperature, vdd), abs=2e-6)


def test_compiled_model_in_power_down(tmp_path):
    osdi = tmp_path / "knitbandgap.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/knitbandgap.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    parameters = model.read_parameters(CASES / "derived_tt.toml")
    pins = " ".join(f"p{bit}" for bit in range(6))
    lines = ["* knitbandgap model in power-down", "Vsup vsup 0 1.32", f"N1 vsup 0 vref {pins} pd knit_model",
             *[f"R{bit} p{bit} {'vsup' if bit == 5 else '0'} 1k" for bit in range(6)], "Rpd pd vsup 1k",
             *model.model_card(parameters), ".control", f"pre_osdi {osdi}", "option temp=85", "op",
             "print v(vref) i(vsup)", ".endc", ".end"]
    (tmp_path / "pd.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "pd.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    vref = float(re.search(r"^v\(vref\) = (\S+)$", done.stdout, re.M)[1])
    current = -float(re.search(r"^i\(vsup\) = (\S+)$", done.stdout, re.M)[1])
    assert abs(vref) < 1e-6
    assert current == pytest.approx(model.power_down_current(parameters, 85.0, 1.32), rel=1e-6)


def test_leakage_fit_known_answer():
    kelvin = np.repeat(np.array(model.FIT_TEMPERATURES) + model.KELVIN, 3)
    vdd = np.tile(model.SUPPLIES, len(model.FIT_TEMPERATURES))
    current = 5e-9 * np.exp(0.04 * (kelvin - model.TNOM) + 1.5 * (vdd - model.VNOM))
    found, residual = model.fit_leakage(kelvin, vdd, current)
    assert found["ipd0"] == pytest.approx(5e-9, rel=1e-9)
    assert (found["ipd_t1"], found["ipd_v1"]) == pytest.approx((0.04, 1.5), rel=1e-9)
    assert residual < 1e-9


@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan")])
def test_leakage_fit_refuses_a_current_that_is_not_positive(bad):
    current = np.full(6, 1e-9)
    current[2] = bad
    with pytest.raises(MeasureError):
        model.fit_leakage(np.linspace(273, 358, 6), np.full(6, 1.2), current)


# output resistance

def test_output_resistance_of_a_known_divider():
    # 161 kohm against 60 Mohm
    loaded = 0.6 * 60e6 / (60e6 + 161e3)
    assert model.output_resistance(0.6, loaded, 60e6) == pytest.approx(161.0, rel=1e-9)


@pytest.mark.parametrize("loaded", [0.6 + 1.61e-3, 0.6, float("nan")])
def test_output_resistance_that_is_not_positive_fails(loaded):
    with pytest.raises(MeasureError):
        model.output_resistance(0.6, loaded, 60e6)
