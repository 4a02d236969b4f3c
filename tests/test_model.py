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


def ladder_resistance(unit, shares, fixed=5, codes=None):
    bits = len(shares)
    resistance = {}
    for code in codes or model.single_bit_codes(bits):
        units = fixed
        for bit in range(bits):
            closed = (code >> bit) & 1
            units += 2**bit * (1 - closed + closed * shares[bit])
        resistance[code] = unit * units
    return resistance


def test_ladder_shares_return_unit_and_shares():
    shares = [0.027, 0.0274, 0.0273, 0.0275, 0.0286, 0.0304]
    unit, found = model.ladder_shares(ladder_resistance(221.6, shares), 5, 6)
    assert unit == pytest.approx(221.6, rel=1e-12)
    assert found == pytest.approx(shares, rel=1e-9)


def test_ladder_shares_tell_a_swapped_bit_order():
    shares = [0.02, 0.03, 0.04, 0.05, 0.06, 0.07]
    resistance = ladder_resistance(221.6, shares)
    swapped = {code: resistance[int(f"{code:06b}"[::-1], 2)] for code in resistance}
    _, found = model.ladder_shares(swapped, 5, 6)
    assert found != pytest.approx(shares, rel=1e-3)


def test_ladder_needs_every_single_bit_code():
    resistance = ladder_resistance(221.6, [0.03] * 6)
    del resistance[8]
    with pytest.raises(MeasureError, match="single-bit"):
        model.ladder_shares(resistance, 5, 6)


def test_share_fit_returns_its_surface():
    kelvin, vdd = grid(KELVIN, SUPPLIES)
    intercepts = np.array([0.027, 0.0274, 0.0273, 0.0275, 0.0286, 0.0304])
    dt, dv = kelvin - model.TNOM, vdd - model.VNOM
    shares = intercepts[None, :] * np.exp(1.8e-3 * dt - 1.04 * dv + 1.3 * dv**2)[:, None]
    found, residual = model.fit_shares(kelvin, vdd, shares)
    assert [found[f"rho{bit}"] for bit in range(6)] == pytest.approx(intercepts, rel=1e-9)
    assert (found["rho_tc1"], found["rho_v1"], found["rho_v2"]) == pytest.approx((1.8e-3, -1.04, 1.3), rel=1e-7)
    assert residual < 1e-12


# slope ladders

SLOPE_SHARES = [0.029, 0.0292, 0.0293, 0.0295, 0.0316]


def test_slope_ladder_shares_return_unit_and_shares():
    for unit in (797.4, 247.6):
        found_unit, found = model.ladder_shares(ladder_resistance(unit, SLOPE_SHARES, fixed=0), 0, 5)
        assert found_unit == pytest.approx(unit, rel=1e-12)
        assert found == pytest.approx(SLOPE_SHARES, rel=1e-9)


def test_slope_ladder_shares_tell_a_doubled_share():
    doubled = list(SLOPE_SHARES)
    doubled[3] *= 2
    _, found = model.ladder_shares(ladder_resistance(797.4, doubled, fixed=0), 0, 5)
    assert found[3] == pytest.approx(2 * SLOPE_SHARES[3], rel=1e-9)
    assert found[:3] + found[4:] == pytest.approx(SLOPE_SHARES[:3] + SLOPE_SHARES[4:], rel=1e-9)


def test_slope_ladder_with_its_bits_reversed_fails():
    # segment i switched by SLOPE(4 - i): code 1 then shorts the 16-unit segment
    resistance = ladder_resistance(797.4, SLOPE_SHARES, fixed=0, codes=range(32))
    reversed_bits = {code: resistance[int(f"{code:05b}"[::-1], 2)] for code in model.single_bit_codes(5)}
    _, found = model.ladder_shares(reversed_bits, 0, 5)
    kelvin, vdd = grid(KELVIN, SUPPLIES)
    with pytest.raises(MeasureError, match="outside 0 to 1"):
        model.fit_shares(kelvin, vdd, [found] * kelvin.size, model.LADDERS["r2"])


def test_slope_ladder_needs_every_single_bit_code():
    resistance = ladder_resistance(797.4, SLOPE_SHARES, fixed=0)
    del resistance[16]
    with pytest.raises(MeasureError, match="single-bit"):
        model.ladder_shares(resistance, 0, 5)


@pytest.mark.parametrize("name", ["r2", "foot"])
def test_slope_share_fit_returns_its_surface_under_its_own_names(name):
    kelvin, vdd = grid(KELVIN, SUPPLIES)
    dt, dv = kelvin - model.TNOM, vdd - model.VNOM
    shares = np.array(SLOPE_SHARES)[None, :] * np.exp(1.6e-3 * dt - 1.14 * dv + 1.38 * dv**2)[:, None]
    ladder = model.LADDERS[name]
    found, residual = model.fit_shares(kelvin, vdd, shares, ladder)
    assert set(found) == set(ladder.names()) - {ladder.fixed, ladder.unit, f"{ladder.unit}_tc1", f"{ladder.unit}_tc2"}
    assert [found[share] for share in ladder.shares()] == pytest.approx(SLOPE_SHARES, rel=1e-9)
    terms = [found[f"{ladder.terms}_{term}"] for term in ("tc1", "v1", "v2")]
    # the supply term keeps its sign: a higher gate drive closes the switch harder
    assert terms == pytest.approx([1.6e-3, -1.14, 1.38], rel=1e-7)
    assert residual < 1e-12


KNOWN_SLOPE = {"ru_r2": 797.4, "ru_r2_tc1": 1.2e-4, "ru_r2_tc2": 3.7e-7, "rho_r2_tc1": 1.6e-3, "rho_r2_v1": -1.14,
               "rho_r2_v2": 1.38, "ru_foot": 247.6, "ru_foot_tc1": 9e-5, "ru_foot_tc2": 3.6e-7, "rho_foot_tc1": 1.7e-3,
               "rho_foot_v1": -1.07, "rho_foot_v2": 1.34, "r2_ladder_fixed": 0.0, "foot_ladder_fixed": 0.0,
               **{f"rho_r2_{bit}": share for bit, share in enumerate(SLOPE_SHARES)},
               **{f"rho_foot_{bit}": share * 0.97 for bit, share in enumerate(SLOPE_SHARES)}}


def slope_simulation(parameters, swap=False, drop=None, garble=None):
    """Stands in for ngspice on the slope block's deck: each step prints the ladders' tops for the
    temperature, currents and pins that the deck's control lines set, from known parameters."""
    def simulate(name, text):
        found, state, pins = {}, {}, {}
        control = text.split(".control", 1)[1].splitlines()
        for line, following in zip(control, control[1:] + [""]):
            words = line.split()
            if line.startswith("option temp="):
                state["temperature"] = float(line.split("=")[1])
            elif words[:1] == ["alter"]:
                value = float(words[2].split("=")[1])
                if words[1].startswith("vs"):
                    pins[int(words[1][2:])] = value
                else:
                    state[words[1]] = value
            elif words[:2] == ["echo", "knit_step"] and words[2] != "end" and following == "op":
                kelvin = state["temperature"] + model.KELVIN
                # code 0 closes no switch, so its supply does not matter
                vdd = max(pins.values()) or 1.2
                code = sum(2**bit for bit, level in pins.items() if level > 0)
                if swap:
                    code = int(f"{code:05b}"[::-1], 2)
                # the foot ladder stands on LAD, which the deck holds
                tops = [state["ir2a"] * model.ladder(parameters, "r2", code, kelvin, vdd),
                        state["ir2b"] * model.ladder(parameters, "r2", code, kelvin, vdd),
                        state["vlad"] + state["ifoot"] * model.ladder(parameters, "foot", code, kelvin, vdd),
                        state["vlad"]]
                lines = [f"Doing analysis at TEMP = {state['temperature']:f}"]
                lines += [f"{vector} = {value!r}"
                          for vector, value in zip(("v(r2a)", "v(r2b)", "v(foot)", "v(lad)"), tops)]
                found[words[2]] = "\n".join(lines)
        if drop:
            del found[drop]
        if garble:
            found[garble] = found[garble].replace("v(foot) = ", "v(foot) = 0x")
        return found
    return simulate


@pytest.fixture
def deck_files(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(name, str(path))


def fitted_diodes():
    parameters = model.read_parameters(CASES / "derived_schematic_tt.toml")
    return {name: value for name, value in parameters.items() if name[:3] in ("q1_", "q2_")}


def test_slope_block_returns_its_known_ladders(monkeypatch, deck_files):
    monkeypatch.setattr(model.ngspice, "simulate", slope_simulation(KNOWN_SLOPE))
    parameters = {"r2_ladder_fixed": 0.0, "foot_ladder_fixed": 0.0, **fitted_diodes()}
    found, residual = model.slope_block(parameters)
    expected = {name: value for name, value in KNOWN_SLOPE.items() if not name.endswith("_fixed")}
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name
    assert residual < 1e-8


def test_slope_block_tells_a_reversed_ladder(monkeypatch, deck_files):
    monkeypatch.setattr(model.ngspice, "simulate", slope_simulation(KNOWN_SLOPE, swap=True))
    with pytest.raises(MeasureError, match="outside 0 to 1"):
        model.slope_block({"r2_ladder_fixed": 0.0, "foot_ladder_fixed": 0.0, **fitted_diodes()})


def test_slope_block_with_a_missing_step_fails(monkeypatch, deck_files):
    monkeypatch.setattr(model.ngspice, "simulate", slope_simulation(KNOWN_SLOPE, drop="slope_45_1.08_4"))
    with pytest.raises(BenchError, match="no step slope_45_1.08_4"):
        model.slope_block({"r2_ladder_fixed": 0.0, "foot_ladder_fixed": 0.0, **fitted_diodes()})


def test_slope_block_with_a_garbled_step_fails(monkeypatch, deck_files):
    monkeypatch.setattr(model.ngspice, "simulate", slope_simulation(KNOWN_SLOPE, garble="slope_0_1.32_16"))
    with pytest.raises(MeasureError, match="not a number"):
        model.slope_block({"r2_ladder_fixed": 0.0, "foot_ladder_fixed": 0.0, **fitted_diodes()})


def test_share_fit_refuses_shares_of_another_ladder():
    with pytest.raises(MeasureError, match="bits"):
        model.fit_shares(KELVIN[:3], SUPPLIES, np.full((3, 6), 0.03), model.LADDERS["r2"])


def test_slope_ladder_reads_its_bits_in_order():
    parameters = model.read_parameters(CASES / "derived_schematic_tt.toml")
    open_ladder = model.ladder(parameters, "r2", 0, model.TNOM, model.VNOM)
    assert open_ladder == pytest.approx(31 * parameters["ru_r2"], rel=1e-12)
    for bit in range(5):
        removed = open_ladder - model.ladder(parameters, "r2", 2**bit, model.TNOM, model.VNOM)
        assert removed == pytest.approx(2**bit * parameters["ru_r2"] * (1 - parameters[f"rho_r2_{bit}"]), rel=1e-12)
    # code 16 closes the 16-unit segment alone, so it stands for 15 units and a closed switch
    untrimmed = model.ladder(parameters, "foot", 16, model.TNOM, model.VNOM)
    assert untrimmed == pytest.approx(parameters["ru_foot"] * (15 + 16 * parameters["rho_foot_4"]), rel=1e-12)


def test_design_counts_from_the_schematics():
    counts = model.design_counts()
    assert counts == {"ladder_fixed": 5.0, "r2_ladder_fixed": 0.0, "foot_ladder_fixed": 0.0}


def copy_schematics(tmp_path):
    for name in ("knit_trim.spice", "knit_slope.spice"):
        (tmp_path / name).write_text((ROOT / "spice" / name).read_text())
    return tmp_path


def test_design_counts_tell_a_missing_unit(tmp_path):
    folder = copy_schematics(tmp_path)
    path = folder / "knit_slope.spice"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("XRF3_05 ")))
    with pytest.raises(MeasureError, match="not binary"):
        model.design_counts(folder)


def test_design_counts_tell_unequal_r2_ladders(tmp_path):
    folder = copy_schematics(tmp_path)
    path = folder / "knit_slope.spice"
    text = path.read_text()
    path.write_text(text.replace("XRB2_03 B3 B2_3", "XRB2_03 B2_4 B2_3").replace(
        "XSB2 B3", "XRB2_04 B3 B2_4 VSS rppd w=2u l=5.9u\nXSB2 B3"))
    with pytest.raises(MeasureError):
        model.design_counts(folder)


def test_design_counts_follow_the_fixed_units(tmp_path):
    folder = copy_schematics(tmp_path)
    path = folder / "knit_trim.spice"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("XRF_04 ")))
    assert model.design_counts(folder)["ladder_fixed"] == 4.0


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(MeasureError, match="no schematic"):
        model.design_counts(tmp_path)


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


@pytest.mark.parametrize("slope", [-1, 32])
def test_slope_code_outside_five_bits_fails(slope):
    with pytest.raises(ValueError):
        model.vref(textbook_parameters(), 32, 27.0, 1.2, slope)


def slope_ppm(parameters, slope):
    room = model.vref(parameters, 32, 27.0, 1.2, slope)
    rise = model.vref(parameters, 32, 85.0, 1.2, slope) - model.vref(parameters, 32, 0.0, 1.2, slope)
    return rise / (85 * room) * 1e6


def test_textbook_core_is_level_at_slope_code_16():
    assert slope_ppm(textbook_parameters(), 16) == pytest.approx(0.0, abs=1e-6)


def test_slope_code_steepens_the_ctat_term():
    # a higher code shortens R2, so more VBE current and a lower slope, about 4 ppm/C a code
    parameters = textbook_parameters()
    slopes = [slope_ppm(parameters, slope) for slope in range(32)]
    steps = -np.diff(slopes)
    assert np.all(steps > 3.5) and np.all(steps < 5)
    assert slopes[0] > 60 and slopes[31] < -60


def test_slope_steps_tell_a_doubled_r2_unit_and_a_swapped_ladder():
    parameters = textbook_parameters()
    doubled = dict(parameters, ru_r2=2 * parameters["ru_r2"])
    assert slope_ppm(doubled, 15) - slope_ppm(doubled, 16) > 7
    # a ladder that lengthened R2 as its code rises would turn the slope the other way
    swapped = dict(parameters, ru_r2=-parameters["ru_r2"], r2a=parameters["r2a"] + 30 * parameters["ru_r2"],
                   r2b=parameters["r2b"] + 30 * parameters["ru_r2"])
    assert slope_ppm(swapped, 15) - slope_ppm(swapped, 16) < 0


def test_slope_code_leaves_vref_at_27_c_in_place():
    parameters = textbook_parameters()
    room = [model.vref(parameters, 32, 27.0, 1.2, slope) for slope in range(32)]
    assert max(room) - min(room) < 0.5e-3
    # without the foot ladder's share the codes move Vref by about 0.16% each
    doubled = dict(parameters, ru_foot=2 * parameters["ru_foot"], r3=parameters["r3"] - 15 * parameters["ru_foot"])
    room = [model.vref(doubled, 32, 27.0, 1.2, slope) for slope in range(32)]
    assert max(room) - min(room) > 10e-3


def test_slope_ladders_of_the_derived_model_move_with_the_code():
    parameters = model.read_parameters(CASES / "derived_schematic_tt.toml")
    slopes = [slope_ppm(parameters, slope) for slope in range(32)]
    steps = -np.diff(slopes)
    assert np.all(steps > 3) and np.all(steps < 6)
    assert slopes[0] - slopes[16] > 60 and slopes[16] - slopes[31] > 60


# comparison

def test_compare_returns_the_worst_point_and_its_sign():
    transistors = {(32, 16, 1.2, 27.0): 0.6, (32, 0, 1.08, 0.0): 0.6, (0, 31, 1.32, 85.0): 0.62}
    model_values = {(32, 16, 1.2, 27.0): 0.6001, (32, 0, 1.08, 0.0): 0.5996, (0, 31, 1.32, 85.0): 0.6202}
    figures = model.compare(transistors, model_values)
    assert figures["error_max_mv"] == pytest.approx(0.4, abs=1e-9)
    assert (figures["worst_code"], figures["worst_slope"], figures["worst_vdd"], figures["worst_temp"]) == (
        32, 0, 1.08, 0.0)
    assert figures["error_mean_mv"] == pytest.approx((0.1 - 0.4 + 0.2) / 3, abs=1e-9)
    # the same two numbers the other way round
    flipped = model.compare(model_values, transistors)
    assert flipped["error_max_mv"] == pytest.approx(0.4, abs=1e-9)
    assert flipped["error_mean_mv"] == pytest.approx(-figures["error_mean_mv"], abs=1e-12)


def test_compare_tells_a_factor_of_two():
    transistors = {(32, 16, 1.2, 27.0): 0.6}
    assert model.compare(transistors, {(32, 16, 1.2, 27.0): 1.2})["error_max_mv"] == pytest.approx(600.0)


def test_compare_of_different_points_fails():
    with pytest.raises(MeasureError, match="same points"):
        model.compare({(32, 16, 1.2, 27.0): 0.6}, {(32, 16, 1.2, 85.0): 0.6})
    with pytest.raises(MeasureError, match="same points"):
        model.compare({(32, 16, 1.2, 27.0): 0.6}, {(32, 0, 1.2, 27.0): 0.6})


def test_compare_with_a_nan_fails():
    with pytest.raises(MeasureError):
        model.compare({(32, 16, 1.2, 27.0): 0.6}, {(32, 16, 1.2, 27.0): float("nan")})


# the grid

def test_grid_holds_slope_codes_and_about_84_points():
    pairs = set(model.GRID_CODES)
    assert {slope for _, slope in pairs} == {0, 16, 31}
    assert {code for code, _ in pairs} == {0, 16, 31, 32, 33, 48, 63}
    assert (model.LOAD_CODE, model.LOAD_SLOPE) in pairs
    assert len(pairs) * len(model.grid_points()) == 84


def pins_log(levels, temperature=27.0):
    lines = [f"Doing analysis at TEMP = {temperature:f}", "v(vref) = 6.0e-01", "v(vsup) = 1.2e+00"]
    return "\n".join(lines + [f"v(s{bit}) = {level!r}" for bit, level in enumerate(levels)]) + "\n"


def test_slope_pins_read_their_code_lsb_first():
    assert model.slope_pins({"at": pins_log([0.0, 0.0, 0.0, 0.0, 1.2])}, "at", 27.0, 1.2) == 16
    assert model.slope_pins({"at": pins_log([1.2, 0.0, 0.0, 0.0, 0.0])}, "at", 27.0, 1.2) == 1
    assert model.slope_pins({"at": pins_log([1.08, 1.08, 1.08, 1.08, 1.08])}, "at", 27.0, 1.08) == 31


def test_slope_pin_between_the_rails_fails():
    with pytest.raises(BenchError, match="SLOPE2"):
        model.slope_pins({"at": pins_log([0.0, 0.0, 0.6, 0.0, 1.2])}, "at", 27.0, 1.2)


def test_grid_point_at_another_slope_code_fails():
    found = {"at": pins_log([1.2, 0.0, 0.0, 0.0, 0.0])}
    with pytest.raises(BenchError, match="slope code 1, not 16"):
        model.grid_value(found, "at", 27.0, 1.2, 16, lambda found, name, temperature, vdd: 0.6)


def test_missing_or_garbled_slope_pin_fails():
    with pytest.raises(MeasureError):
        model.slope_pins({"at": pins_log([0.0, 0.0, 0.0, 0.0])}, "at", 27.0, 1.2)
    with pytest.raises(MeasureError):
        model.slope_pins({"at": pins_log([0.0, 0.0, 0.0, 0.0]) + "v(s4) = 1.2e+0x0\n"}, "at", 27.0, 1.2)
    with pytest.raises(BenchError, match="no step"):
        model.slope_pins({}, "at", 27.0, 1.2)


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


def test_module_pins_follow_the_macro_netlist():
    source = (ROOT / "model/knitbandgap.va").read_text()
    module = re.search(r"module knitbandgap\((.*?)\);", source, re.S)[1]
    pins = [pin.strip() for pin in module.split(",")]
    netlist = (ROOT / "spice/knitbandgap.spice").read_text()
    ports = next(line.split()[2:] for line in netlist.splitlines() if line.split()[:2] == [".subckt", "knitbandgap"])
    assert pins == ports
    assert model.PINS.split() == ports


# the compiled module against its python equations

def test_compiled_model_reads_like_its_equations(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "knitbandgap.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/knitbandgap.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    parameters = model.read_parameters(CASES / "derived_schematic_tt.toml")
    # slope codes 1 and 16 differ only in which end of the ladder is closed
    points = [(32, 16, 1.2, 27.0), (0, 0, 1.08, 0.0), (63, 31, 1.32, 85.0), (33, 1, 1.2, 55.0), (33, 16, 1.2, 55.0),
              (5, 22, 1.08, 85.0)]
    lines = ["* knitbandgap model against its equations", ".param vdd=1.2", "Vsup vsup 0 {vdd}"]
    for index, (code, slope, _, _) in enumerate(points):
        trims = " ".join(f"p{index}_{bit}" for bit in range(6))
        slopes = " ".join(f"q{index}_{bit}" for bit in range(5))
        lines.append(f"N{index} vsup 0 vref{index} {trims} {slopes} pd{index} knit_model")
        lines += [f"R{index}_{bit} p{index}_{bit} {'vsup' if (code >> bit) & 1 else '0'} 1k" for bit in range(6)]
        lines += [f"R{index}_s{bit} q{index}_{bit} {'vsup' if (slope >> bit) & 1 else '0'} 1k" for bit in range(5)]
        lines.append(f"R{index}_pd pd{index} 0 1k")
    lines += model.model_card(parameters)
    lines += [".control", f"pre_osdi {osdi}"]
    for index, (_, _, vdd, temperature) in enumerate(points):
        lines += [f"option temp={temperature:g}", f"alter vsup dc = {vdd:g}", "op", f"print v(vref{index})"]
    lines += [".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = [float(value) for value in re.findall(r"^v\(vref\d\) = (\S+)$", done.stdout, re.M)]
    assert len(printed) == len(points)
    for value, (code, slope, vdd, temperature) in zip(printed, points):
        assert value == pytest.approx(model.vref(parameters, code, temperature, vdd, slope), abs=2e-6)
    assert abs(printed[3] - printed[4]) > 1e-4


def test_compiled_model_in_power_down(tmp_path):
    osdi = tmp_path / "knitbandgap.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/knitbandgap.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    parameters = model.read_parameters(CASES / "derived_schematic_tt.toml")
    pins = " ".join([*(f"p{bit}" for bit in range(6)), *(f"q{bit}" for bit in range(5))])
    lines = ["* knitbandgap model in power-down", "Vsup vsup 0 1.32", f"N1 vsup 0 vref {pins} pd knit_model",
             *[f"R{bit} p{bit} {'vsup' if bit == 5 else '0'} 1k" for bit in range(6)],
             *[f"Rs{bit} q{bit} {'vsup' if bit == 4 else '0'} 1k" for bit in range(5)], "Rpd pd vsup 1k",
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
    assert residual < 1e-8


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
