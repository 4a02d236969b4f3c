import argparse
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from knitbandgap import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/knitbandgap.osdi"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TNOM = 300.15
VNOM = 1.2
IREF = 1.6e-6
VSD0 = 0.6

# design data: the model takes these from the design, never from a simulation
MIRROR_RATIO = 1.0
SCHEMATICS = ROOT / "spice"


class Ladder(NamedTuple):
    """A binary ladder's parameter names: segment i holds 2^i units, and a closed switch keeps
    share{i} of its segment, moved by temperature and supply through terms_tc1, terms_v1 and terms_v2."""
    bits: int
    fixed: str
    unit: str
    share: str
    terms: str

    def shares(self):
        return [f"{self.share}{bit}" for bit in range(self.bits)]

    def names(self):
        return [self.fixed, self.unit, f"{self.unit}_tc1", f"{self.unit}_tc2", *self.shares(),
                f"{self.terms}_tc1", f"{self.terms}_v1", f"{self.terms}_v2"]


# the trim ladder below R3, the slope ladders below R2a and R2b (one description for both) and
# the slope trim's foot ladder between R3 and the trim ladder
LADDERS = {
    "trim": Ladder(6, "ladder_fixed", "ru", "rho", "rho"),
    "r2": Ladder(5, "r2_ladder_fixed", "ru_r2", "rho_r2_", "rho_r2"),
    "foot": Ladder(5, "foot_ladder_fixed", "ru_foot", "rho_foot_", "rho_foot"),
}
SLOPE_CODES = range(2 ** LADDERS["r2"].bits)
SLOPE_UNTRIMMED = 16
# the trim ladder at code 32, about 36 units of 221 ohm, under the foot ladder in its block
# simulation: it sets only the foot switches' source voltage, so an estimate serves
TRIM_LADDER_OHMS = 8.0e3

FIT_TEMPERATURES = (0.0, 15.0, 27.0, 45.0, 65.0, 85.0)
SUPPLIES = (1.08, 1.2, 1.32)
NPN_CURRENTS = (1.0e-6, 1.6e-6, 2.4e-6)
MIRROR_VSD = tuple(round(0.4 + 0.05 * step, 2) for step in range(12))
# before the resistors are fitted, R1 and R2 are taken at their unit counts at this value
UNIT_GUESS = 4170.0

# the macro against the model: each pair of a trim and a slope code over 3 supplies and 4
# temperatures. Slope 16 holds the codes about the trim ladder's carry, and the other trim codes
# are paired with the slope ends so that the end pairs of both ladders are reached
GRID_TEMPERATURES = (0.0, 27.0, 55.0, 85.0)
GRID_CODES = ((0, 0), (16, 31), (31, 16), (32, 16), (33, 16), (48, 0), (63, 31))
# a dc load of about 10 nA on VREF at one point, where the model's output resistance must act as
# the transistors'. It is a resistor, because a current source under the transient operating point
# took effect at about 3% of its value
LOAD = 60e6
LOAD_CODE, LOAD_SLOPE, LOAD_VDD, LOAD_TEMPERATURE = 32, SLOPE_UNTRIMMED, 1.2, 27.0
LOAD_ELEMENT = "Rload vref vss 1e15"
# the one power-down point that the model bench compares
PD_TEMPERATURE, PD_VDD = 27.0, 1.2

# a block whose fit misses its own simulation by more than this is not described by the model's form
FIT_TOLERANCE = {"npn": 50e-6, "resistor": 2e-4, "slope": 0.05, "ladder": 0.05, "mirror": 0.05, "offset": 5e-6,
                 "leakage": 0.5}
# the python equations and the compiled model must be the same equations
SAME_MODEL = 2e-6

VBE_PARAMETERS = ("vg0", "vbe0", "eta", "n0", "n1")
# every parameter of the verilog-a module that a run sets
PARAMETERS = (
    "tnom", "vnom", "iref",
    *(f"{name}_{key}" for name in ("q1", "q2") for key in VBE_PARAMETERS),
    "r1", "r2a", "r2b", "r3", "r_tc1", "r_tc2",
    *(name for ladder in LADDERS.values() for name in ladder.names()),
    "mirror_ratio", "g0", "g_exp", "g_exp2", "g_tc1", "g_tcx", "vsd0",
    "vos0", "vos_t1", "vos_t2", "vos_v1", "vos_v2", "vos_tv", "iamp0", "iamp_t1", "iamp_v1",
    "ipd0", "ipd_t1", "ipd_v1",
)


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def vbe_basis(kelvin, current):
    kelvin = np.asarray(kelvin, dtype=float)
    current = np.asarray(current, dtype=float)
    tau = kelvin / TNOM
    vt = thermal_voltage(kelvin)
    logarithm = np.log(current / IREF)
    return np.column_stack([1 - tau, tau, -vt * np.log(tau), vt * logarithm, vt * logarithm * (tau - 1)])


def vbe(diode, current, kelvin):
    """vg0 (1 - T/T0) + vbe0 T/T0 - eta vT ln(T/T0) + (n0 + n1 (T/T0 - 1)) vT ln(I/Iref)"""
    coefficients = np.array([diode[name] for name in VBE_PARAMETERS])
    return float((vbe_basis([kelvin], [current]) @ coefficients)[0])


def least_squares(basis, data, what):
    basis = np.asarray(basis, dtype=float)
    data = measure.finite(data, what)
    if basis.ndim != 2 or basis.shape[0] != data.size:
        raise measure.MeasureError(f"{what}: {data.size} points for a basis of {basis.shape[0]} rows")
    if basis.shape[0] < basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise measure.MeasureError(f"{what}: the points do not determine {basis.shape[1]} coefficients")
    coefficients = np.linalg.lstsq(basis, data, rcond=None)[0]
    return coefficients, float(np.max(np.abs(basis @ coefficients - data)))


def fit_vbe(kelvin, current, voltage):
    coefficients, residual = least_squares(vbe_basis(kelvin, current), voltage, "vbe")
    return dict(zip(VBE_PARAMETERS, map(float, coefficients))), residual


def fit_quadratic_tc(kelvin, resistance, what):
    """R(T) = r (1 + tc1 dT + tc2 dT^2) about TNOM"""
    delta = np.asarray(kelvin, dtype=float) - TNOM
    coefficients, residual = least_squares(np.column_stack([np.ones_like(delta), delta, delta**2]), resistance, what)
    if coefficients[0] <= 0:
        raise measure.MeasureError(f"{what}: resistance at {TNOM - KELVIN:g} C is not positive")
    r, a, b = coefficients
    return float(r), float(a / r), float(b / r), residual / r


def surface_basis(kelvin, vdd):
    delta = np.asarray(kelvin, dtype=float) - TNOM
    supply = np.asarray(vdd, dtype=float) - VNOM
    return np.column_stack([np.ones_like(delta), delta, delta**2, supply, supply**2, delta * supply])


def fit_offset(kelvin, vdd, offset):
    coefficients, residual = least_squares(surface_basis(kelvin, vdd), offset, "amplifier offset")
    return dict(zip(("vos0", "vos_t1", "vos_t2", "vos_v1", "vos_v2", "vos_tv"), map(float, coefficients))), residual


def fit_supply_current(kelvin, vdd, current):
    delta = np.asarray(kelvin, dtype=float) - TNOM
    supply = np.asarray(vdd, dtype=float) - VNOM
    coefficients, residual = least_squares(np.column_stack([np.ones_like(delta), delta, supply]), current,
                                           "amplifier current")
    return dict(zip(("iamp0", "iamp_t1", "iamp_v1"), map(float, coefficients))), residual


def fit_leakage(kelvin, vdd, current):
    """ln(I) linear in temperature and supply; the residual is in ln(I)."""
    current = measure.finite(current, "the power-down current")
    if np.any(current <= 0):
        raise measure.MeasureError("a power-down current is not positive")
    delta = np.asarray(kelvin, dtype=float) - TNOM
    supply = np.asarray(vdd, dtype=float) - VNOM
    coefficients, residual = least_squares(np.column_stack([np.ones_like(delta), delta, supply]), np.log(current),
                                           "power-down current")
    return {"ipd0": float(np.exp(coefficients[0])), "ipd_t1": float(coefficients[1]),
            "ipd_v1": float(coefficients[2])}, residual


def power_down_current(parameters, temperature, vdd):
    return parameters["ipd0"] * math.exp(parameters["ipd_t1"] * (temperature + KELVIN - TNOM)
                                         + parameters["ipd_v1"] * (vdd - VNOM))


def fit_conductance(vsd, kelvin, conductance):
    """ln(gds/ID) = ln g0 - g_exp x + g_exp2 x^2 + (g_tc1 + g_tcx x) dT with x = ln(vsd/vsd0)"""
    conductance = measure.finite(conductance, "mirror conductance")
    if np.any(conductance <= 0):
        raise measure.MeasureError("the mirror's current falls as its source-drain voltage rises")
    logarithm = np.log(np.asarray(vsd, dtype=float) / VSD0)
    delta = np.asarray(kelvin, dtype=float) - TNOM
    basis = np.column_stack([np.ones(conductance.size), -logarithm, logarithm**2, delta, logarithm * delta])
    coefficients, residual = least_squares(basis, np.log(conductance), "mirror conductance")
    return {"g0": float(np.exp(coefficients[0])), "g_exp": float(coefficients[1]),
            "g_exp2": float(coefficients[2]), "g_tc1": float(coefficients[3]),
            "g_tcx": float(coefficients[4])}, residual


def single_bit_codes(bits):
    return (0, *(2**bit for bit in range(bits)))


def ladder_shares(resistance, fixed, bits):
    """Unit resistance from code 0 and each switch's share from code 2^i, with the design's unit
    counts: R(0) = ru (fixed + 2^bits - 1), R(2^i) = R(0) - ru 2^i (1 - rho_i)."""
    top = 2**bits - 1
    if any(code not in resistance for code in single_bit_codes(bits)):
        raise measure.MeasureError("the ladder needs code 0 and every single-bit code")
    unit = resistance[0] / (fixed + top)
    shares = [(resistance[2**bit] - unit * (fixed + top - 2**bit)) / (unit * 2**bit) for bit in range(bits)]
    return unit, shares


def fit_shares(kelvin, vdd, shares, ladder=LADDERS["trim"]):
    """rho_i(T, VDD) = rho_i exp(rho_tc1 dT + rho_v1 dV + rho_v2 dV^2), one intercept a bit"""
    shares = np.asarray(shares, dtype=float)
    if shares.ndim != 2 or np.any(~np.isfinite(shares)) or np.any(shares <= 0) or np.any(shares >= 1):
        raise measure.MeasureError("a closed switch's share lies outside 0 to 1")
    points, bits = shares.shape
    if bits != ladder.bits:
        raise measure.MeasureError(f"{bits} shares for a ladder of {ladder.bits} bits")
    delta = np.repeat(np.asarray(kelvin, dtype=float) - TNOM, bits)
    supply = np.repeat(np.asarray(vdd, dtype=float) - VNOM, bits)
    intercepts = np.tile(np.eye(bits), (points, 1))
    basis = np.column_stack([intercepts, delta, supply, supply**2])
    coefficients, residual = least_squares(basis, np.log(shares.ravel()), "switch shares")
    found = {name: float(np.exp(coefficients[bit])) for bit, name in enumerate(ladder.shares())}
    for index, term in enumerate(("tc1", "v1", "v2")):
        found[f"{ladder.terms}_{term}"] = float(coefficients[bits + index])
    return found, residual


def unit_counts(path, pattern):
    """rppd units of a schematic whose instance names match pattern, counted by the pattern's
    first group (a segment or a string)"""
    if not path.is_file():
        raise measure.MeasureError(f"no schematic at {path}")
    counts = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 4 and words[4] == "rppd" and (match := re.fullmatch(pattern, words[0], re.IGNORECASE)):
            counts[match[1]] = counts.get(match[1], 0) + 1
    return counts


def ladder_counts(path, prefix, fixed_name=None):
    """The fixed units and the bits of a typed-out binary ladder: segment i must hold 2^i units,
    because the model weights segment i by 2^i."""
    segments = unit_counts(path, rf"{prefix}(\d+)_\d+")
    bits = len(segments)
    if bits == 0 or any(segments.get(str(bit)) != 2**bit for bit in range(bits)):
        raise measure.MeasureError(f"{path.name}: the segments of {prefix} are not binary: {segments}")
    fixed = sum(unit_counts(path, rf"({fixed_name})_\d+").values()) if fixed_name else 0
    return fixed, bits


def design_counts(folder=SCHEMATICS):
    """Each ladder's fixed units from the schematics, checked against the model's bits, and the
    R2a and R2b ladders checked equal."""
    found = {
        "trim": ladder_counts(folder / "knit_trim.spice", "XR", "XRF"),
        "r2": ladder_counts(folder / "knit_slope.spice", "XRA"),
        "foot": ladder_counts(folder / "knit_slope.spice", "XRF"),
    }
    if ladder_counts(folder / "knit_slope.spice", "XRB") != found["r2"]:
        raise measure.MeasureError("knit_slope.spice: the R2a and R2b ladders differ in their units")
    for name, (_, bits) in found.items():
        if bits != LADDERS[name].bits:
            raise measure.MeasureError(f"the {name} ladder has {bits} bits in the schematic, "
                                       f"{LADDERS[name].bits} in the model")
    return {LADDERS[name].fixed: float(fixed) for name, (fixed, _) in found.items()}


def diode(parameters, name):
    return {key: parameters[f"{name}_{key}"] for key in VBE_PARAMETERS}


def ladder(parameters, name, code, kelvin, vdd):
    """A ladder's resistance at a code: its units, each closed segment keeping its switch's share."""
    spec = LADDERS[name]
    delta = kelvin - TNOM
    supply = vdd - VNOM
    unit = parameters[spec.unit] * (1 + parameters[f"{spec.unit}_tc1"] * delta
                                    + parameters[f"{spec.unit}_tc2"] * delta**2)
    share = math.exp(parameters[f"{spec.terms}_tc1"] * delta + parameters[f"{spec.terms}_v1"] * supply
                     + parameters[f"{spec.terms}_v2"] * supply**2)
    units = parameters[spec.fixed]
    for bit, rho in enumerate(spec.shares()):
        closed = (code >> bit) & 1
        units += 2**bit * (1 - closed + closed * parameters[rho] * share)
    return unit * units


def core(parameters, kelvin, vdd, slope=SLOPE_UNTRIMMED):
    """The banba core's equations at one temperature and supply: VA, VB and the current of one
    branch, with VB held at VA + Vos by the amplifier, and R2a and R2b over their slope ladders."""
    delta = kelvin - TNOM
    supply = vdd - VNOM
    scale = 1 + parameters["r_tc1"] * delta + parameters["r_tc2"] * delta**2
    slope_ladder = ladder(parameters, "r2", slope, kelvin, vdd)
    r1 = parameters["r1"] * scale
    r2a, r2b = (parameters[name] * scale + slope_ladder for name in ("r2a", "r2b"))
    vos = float((surface_basis([kelvin], [vdd]) @ np.array(
        [parameters[name] for name in ("vos0", "vos_t1", "vos_t2", "vos_v1", "vos_v2", "vos_tv")]))[0])
    q1, q2 = diode(parameters, "q1"), diode(parameters, "q2")

    iq1 = iq2 = IREF
    for _ in range(4):
        va = vbe(q1, iq1, kelvin)
        vb = va + vos
        iq2 = (va - vbe(q2, iq2, kelvin) + vos) / r1
        iq1 = iq2 + vb / r2b - va / r2a
    va = vbe(q1, iq1, kelvin)
    return {"va": va, "vb": va + vos, "vos": vos, "icore": iq1 + va / r2a, "iq1": iq1, "iq2": iq2,
            "ir2": va / r2a, "supply": supply}


def vref(parameters, code, temperature, vdd, slope=SLOPE_UNTRIMMED):
    """Vref with no load: M3's current, moved by its own source-drain voltage, into R3, the trim
    ladder and the foot ladder."""
    if code not in measure.CODES:
        raise ValueError(f"{code} is not a 6-bit code")
    if slope not in SLOPE_CODES:
        raise ValueError(f"{slope} is not a 5-bit slope code")
    kelvin = temperature + KELVIN
    state = core(parameters, kelvin, vdd, slope)
    delta = kelvin - TNOM
    resistance = parameters["r3"] * (1 + parameters["r_tc1"] * delta + parameters["r_tc2"] * delta**2)
    resistance += ladder(parameters, "trim", code, kelvin, vdd) + ladder(parameters, "foot", slope, kelvin, vdd)

    output = TARGET_GUESS
    for _ in range(6):
        middle = max(vdd - 0.5 * (state["va"] + output), 0.1)
        logarithm = math.log(middle / parameters["vsd0"])
        conductance = parameters["g0"] * math.exp(-parameters["g_exp"] * logarithm
                                                  + parameters["g_exp2"] * logarithm**2
                                                  + (parameters["g_tc1"] + parameters["g_tcx"] * logarithm) * delta)
        # v = r i (1 + g (va - v)), solved for v at this g
        current = parameters["mirror_ratio"] * state["icore"]
        output = resistance * current * (1 + conductance * state["va"]) / (1 + resistance * current * conductance)
    return output


TARGET_GUESS = measure.TARGET


# block decks

def block_deck(title, elements, control):
    lines = [
        f"* knitbandgap model block, {title}",
        f'.include "{ngspice.existing("SIGNOFF_HEADER")}"',
        f".param vdd={VNOM}",
        f'.include "{ngspice.existing("SIGNOFF_NETLIST")}"',
        *elements,
        ".control",
        *control,
        f"echo {ngspice.MARKER} end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_values(found, name, temperature, names):
    text = found.get(name)
    if text is None:
        raise ngspice.BenchError(f"the log has no step {name}")
    if set(measure.analysis_temperatures(text)) != {temperature}:
        raise ngspice.BenchError(f"step {name} did not run at {temperature:g} C")
    return [measure.value(text, vector) for vector in names]


def npn_block():
    """Q1 and Q2 alone, each fed a forced current, over temperature and current."""
    control = []
    for temperature in FIT_TEMPERATURES:
        for current in NPN_CURRENTS:
            control += [f"option temp={temperature:g}", f"alter iq1 dc={current:g}", f"alter iq2 dc={current:g}",
                        *ngspice.step(f"npn_{temperature:g}_{current:g}", "op", "print v(va) v(vq2)")]
    found = ngspice.simulate("block_npn", block_deck("npn array", [
        "Iq1 0 va 1.6u", "Iq2 0 vq2 1.6u", "Xnpn va vq2 0 knit_npn"], control))
    rows = []
    for temperature in FIT_TEMPERATURES:
        for current in NPN_CURRENTS:
            va, vq2 = step_values(found, f"npn_{temperature:g}_{current:g}", temperature, ["v(va)", "v(vq2)"])
            rows.append((temperature + KELVIN, current, va, vq2))
    kelvin, current, va, vq2 = np.array(rows).T
    parameters, residuals = {}, []
    for name, voltage in (("q1", va), ("q2", vq2)):
        found_diode, residual = fit_vbe(kelvin, current, voltage)
        parameters.update({f"{name}_{key}": value for key, value in found_diode.items()})
        residuals.append(residual)
    return parameters, max(residuals)


def estimate(parameters, kelvin):
    """VA and the branch currents from the fits so far, with no offset and an ideal mirror: only
    to bias the later blocks where the core holds them. Before their fits, R1 and R2 are their
    unit counts at UNIT_GUESS and the slope ladders are shorts, which moves the currents by a few
    percent."""
    trial = dict(parameters)
    trial.update(vos0=0.0, vos_t1=0.0, vos_t2=0.0, vos_v1=0.0, vos_v2=0.0, vos_tv=0.0)
    if "r1" not in trial:
        counts = unit_counts(SCHEMATICS / "knit_res.spice", r"(XR1|XR2A|XR2B)_\d+")
        if set(counts) != {"XR1", "XR2A", "XR2B"}:
            raise measure.MeasureError(f"knit_res.spice: no R1, R2a or R2b string among {counts}")
        trial.update(r1=counts["XR1"] * UNIT_GUESS, r2a=counts["XR2A"] * UNIT_GUESS, r2b=counts["XR2B"] * UNIT_GUESS,
                     r_tc1=0.0, r_tc2=0.0)
    for name in LADDERS["r2"].names():
        trial.setdefault(name, 0.0)
    return core(trial, kelvin, VNOM)


def slope_block(parameters):
    """The three slope ladders alone at code 0 and each single-bit code, over temperature and
    supply: R2's current into the tops of the R2a and R2b ladders, the branch current into the
    foot ladder, whose lower end is held where the trim ladder holds it at code 32, and the slope
    pins at the supply or at VSS."""
    bits = LADDERS["r2"].bits
    codes = single_bit_codes(bits)
    control, currents = [], {}
    for temperature in FIT_TEMPERATURES:
        state = estimate(parameters, temperature + KELVIN)
        currents[temperature] = (state["ir2"], state["icore"])
        lad = state["icore"] * TRIM_LADDER_OHMS
        control += [f"option temp={temperature:g}", f"alter ir2a dc={state['ir2']:.9g}",
                    f"alter ir2b dc={state['ir2']:.9g}", f"alter ifoot dc={state['icore']:.9g}",
                    f"alter vlad dc={lad:.9g}"]
        for vdd in SUPPLIES:
            for code in codes:
                control += [*(f"alter vs{bit} dc={vdd if (code >> bit) & 1 else 0:g}" for bit in range(bits)),
                            *ngspice.step(f"slope_{temperature:g}_{vdd:g}_{code}", "op",
                                          "print v(r2a) v(r2b) v(foot) v(lad)")]
    pins = " ".join(f"slope{bit}" for bit in range(bits))
    found = ngspice.simulate("block_slope", block_deck("slope ladders", [
        "Ir2a 0 r2a 1.9u", "Ir2b 0 r2b 1.9u", "Ifoot lad foot 3.6u", "Vlad lad 0 0.03",
        *(f"Vs{bit} slope{bit} 0 0" for bit in range(bits)),
        f"Xslope r2a r2b foot lad 0 {pins} knit_slope"], control))

    # the r2a and r2b ladders feed one fit, so their difference is part of its residual
    rows = {"r2": [], "foot": []}
    for temperature in FIT_TEMPERATURES:
        ir2, ifoot = currents[temperature]
        for vdd in SUPPLIES:
            tops = {}
            for code in codes:
                r2a, r2b, foot, lad = step_values(found, f"slope_{temperature:g}_{vdd:g}_{code}", temperature,
                                                  ["v(r2a)", "v(r2b)", "v(foot)", "v(lad)"])
                tops[code] = (r2a, r2b, foot - lad)
            for node, name, current in ((0, "r2", ir2), (1, "r2", ir2), (2, "foot", ifoot)):
                resistance = {code: tops[code][node] / current for code in codes}
                unit, shares = ladder_shares(resistance, parameters[LADDERS[name].fixed], bits)
                rows[name].append((temperature + KELVIN, vdd, unit, shares))
    found_parameters, residuals = {}, []
    for name, table in rows.items():
        spec = LADDERS[name]
        kelvin, supplies, units, shares = zip(*table)
        unit, tc1, tc2, unit_residual = fit_quadratic_tc(kelvin, units, f"{name} ladder unit")
        fitted, residual = fit_shares(kelvin, supplies, shares, spec)
        found_parameters.update(fitted)
        found_parameters.update({spec.unit: unit, f"{spec.unit}_tc1": tc1, f"{spec.unit}_tc2": tc2})
        residuals += [unit_residual, residual]
    return found_parameters, max(residuals)


def resistor_block(parameters):
    """The fixed parts of R1, R2a, R2b and R3 alone, their pins held at the core's voltages."""
    control, biases = [], {}
    for temperature in FIT_TEMPERATURES:
        kelvin = temperature + KELVIN
        state = estimate(parameters, kelvin)
        va, vq2 = state["va"], vbe(diode(parameters, "q2"), state["iq2"], kelvin)
        bottom = state["ir2"] * ladder(parameters, "r2", SLOPE_UNTRIMMED, kelvin, VNOM)
        lad = 0.1 * measure.TARGET
        biases[temperature] = (va, vq2, bottom, lad)
        control += [f"option temp={temperature:g}", f"alter vva dc={va:.9g}", f"alter vvb dc={va:.9g}",
                    f"alter vvq dc={vq2:.9g}", f"alter vr2a dc={bottom:.9g}", f"alter vr2b dc={bottom:.9g}",
                    f"alter vlad dc={lad:.9g}",
                    *ngspice.step(f"res_{temperature:g}", "op", "print i(vva) i(vvb) i(vvq) i(vref) i(vlad)")]
    found = ngspice.simulate("block_resistors", block_deck("resistors", [
        "Vva va 0 0.576", "Vvb vb 0 0.576", "Vvq vq2 0 0.52", f"Vref vref 0 {measure.TARGET}",
        "Vlad lad 0 0.06", "Vr2a r2a 0 0.02", "Vr2b r2b 0 0.02", "Xres va vb vq2 vref lad 0 r2a r2b knit_res"],
        control))
    kelvin, values = [], {"r1": [], "r2a": [], "r2b": [], "r3": []}
    for temperature in FIT_TEMPERATURES:
        va, vq2, bottom, lad = biases[temperature]
        ia, ib, iq, ir, _ = step_values(found, f"res_{temperature:g}", temperature,
                                        ["i(vva)", "i(vvb)", "i(vvq)", "i(vref)", "i(vlad)"])
        # a source's current flows into its positive pin, so a source driving the block reads negative
        values["r1"].append((va - vq2) / iq)
        values["r2a"].append((va - bottom) / -ia)
        values["r2b"].append((va - bottom) / (-ib - iq))
        values["r3"].append((measure.TARGET - lad) / -ir)
        kelvin.append(temperature + KELVIN)
    found_parameters, first, second, residuals = {}, [], [], []
    for name, resistance in values.items():
        r, tc1, tc2, residual = fit_quadratic_tc(kelvin, resistance, name)
        found_parameters[name] = r
        first.append(tc1)
        second.append(tc2)
        residuals.append(residual)
    # one unit throughout, so one temperature coefficient; the spread is part of the residual
    found_parameters["r_tc1"] = float(np.mean(first))
    found_parameters["r_tc2"] = float(np.mean(second))
    spread = float(max(np.ptp(first) * 85, np.ptp(second) * 85**2))
    return found_parameters, max(residuals) + spread


def mirror_block(parameters):
    """M1 alone: the gate that gives it the core's current, then its current against its own
    source-drain voltage at that gate. M3 is drawn as M1, so its current is M1's at M3's voltage."""
    control = []
    for temperature in FIT_TEMPERATURES:
        state = estimate(parameters, temperature + KELVIN)
        name = f"mirror_{temperature:g}"
        control += [f"option temp={temperature:g}", f"alter vda dc={state['va']:.9g}",
                    f"echo {ngspice.MARKER} {name}",
                    f"dc vvg {VNOM - 0.9:g} {VNOM - 0.3:g} 1m",
                    f"meas dc vg_at find v(vg) when i(vda)={state['icore']:.9g}",
                    "alter vvg dc = $&vg_at",
                    f"dc vda {VNOM - MIRROR_VSD[-1]:g} {VNOM - MIRROR_VSD[0]:g} 5m"]
        for vsd in MIRROR_VSD:
            control.append(f"meas dc i_{round(vsd * 100)} find i(vda) at={VNOM - vsd:g}")
    found = ngspice.simulate("block_mirror", block_deck("core mirror", [
        f"Vvdd vdd 0 {VNOM}", "Vvg vg 0 0.6", "Vda da 0 0.576", "Vdb db 0 0.576", f"Vdr dr 0 {measure.TARGET}",
        "Xmir vdd vg da db dr vdd knit_mirror"], control))
    vsd, kelvin, conductance, vsg = [], [], [], {}
    for temperature in FIT_TEMPERATURES:
        names = [f"i_{round(value * 100)}" for value in MIRROR_VSD]
        values = step_values(found, f"mirror_{temperature:g}", temperature, names + ["vg_at"])
        currents = np.array(values[:-1])
        vsg[temperature] = VNOM - values[-1]
        if np.any(currents <= 0):
            raise ngspice.BenchError(f"M1 carries no current at {temperature:g} C")
        logarithm = np.log(currents)
        for index in range(len(MIRROR_VSD) - 1):
            low, high = MIRROR_VSD[index], MIRROR_VSD[index + 1]
            vsd.append(0.5 * (low + high))
            kelvin.append(temperature + KELVIN)
            conductance.append((logarithm[index + 1] - logarithm[index]) / (high - low))
    found_parameters, residual = fit_conductance(vsd, kelvin, conductance)
    found_parameters["vsd0"] = VSD0
    return found_parameters, residual, vsg


def offset_block(parameters, vsg):
    """Bias, pair and amplifier alone: a servo on the positive input holds the output at the
    mirror's gate voltage, so the input difference is the offset that the core sees."""
    control = [ngspice.OPTRAN]
    for temperature in FIT_TEMPERATURES:
        state = estimate(parameters, temperature + KELVIN)
        for vdd in SUPPLIES:
            control += [f"option temp={temperature:g}", f"alter vsup dc={vdd:g}",
                        f"alter vcm dc={state['va']:.9g}", f"alter vgt dc={vdd - vsg[temperature]:.9g}",
                        *ngspice.step(f"amp_{temperature:g}_{vdd:g}", "op", "print v(inp) v(vcm) i(vsup) v(vdd)")]
    found = ngspice.simulate("block_amplifier", block_deck("amplifier offset", [
        f"Vsup vdd 0 {VNOM}", "Vcm vcm 0 0.576", "Vgt vgt 0 0.65",
        "Eservo inp vcm out vgt -1",
        "Xpair inp vcm dp dn tail 0 knit_pair",
        "Xamp vdd 0 dp dn tail out nb pdb knit_amp",
        "Xbias vdd 0 nb su pd pdb knit_bias",
        "Rpd pd 0 1k",
        "* the three mirror gates",
        "Cvg out vdd 12p"], control))
    kelvin, supplies, offsets, currents = [], [], [], []
    for temperature in FIT_TEMPERATURES:
        for vdd in SUPPLIES:
            name = f"amp_{temperature:g}_{vdd:g}"
            inp, vcm, current, supply = step_values(found, name, temperature, ["v(inp)", "v(vcm)", "i(vsup)", "v(vdd)"])
            if abs(supply - vdd) > ngspice.SUPPLY_TOLERANCE:
                raise ngspice.BenchError(f"step {name} ran at {supply:g} V")
            if ngspice.STARTED not in found[name]:
                raise ngspice.BenchError(f"step {name} has no operating point from a start-up")
            kelvin.append(temperature + KELVIN)
            supplies.append(vdd)
            offsets.append(inp - vcm)
            currents.append(-current)
    found_parameters, residual = fit_offset(kelvin, supplies, offsets)
    found_current, _ = fit_supply_current(kelvin, supplies, currents)
    found_parameters.update(found_current)
    return found_parameters, residual


def leakage_block():
    """Every leaf but the diodes and resistors in power-down, with the core's nodes at VSS where
    the diodes and resistors take them: its supply current is the macro's in power-down."""
    control = []
    for temperature in FIT_TEMPERATURES:
        for vdd in SUPPLIES:
            control += [f"option temp={temperature:g}", f"alter vsup dc={vdd:g}",
                        *ngspice.step(f"leak_{temperature:g}_{vdd:g}", "op", "print i(vsup) v(vdd) v(pdb)")]
    found = ngspice.simulate("block_leakage", block_deck("power-down leakage", [
        f"Vsup vdd 0 {VNOM}", "Rpd vdd pd 1k", "Vva va 0 0", "Vvb vb 0 0", "Vvq2 vq2 0 0", "Vvref vref 0 0",
        "Xmir vdd vg va vb vref pdb knit_mirror",
        "Xpair vb va dp dn tail 0 knit_pair",
        "Xamp vdd 0 dp dn tail vg nb pdb knit_amp",
        "Xbias vdd 0 nb su pd pdb knit_bias",
        "Xstart vdd 0 va vb vq2 nb su pdb knit_startup"], control))
    kelvin, supplies, currents = [], [], []
    for temperature in FIT_TEMPERATURES:
        for vdd in SUPPLIES:
            name = f"leak_{temperature:g}_{vdd:g}"
            current, supply, pdb = step_values(found, name, temperature, ["i(vsup)", "v(vdd)", "v(pdb)"])
            if abs(supply - vdd) > ngspice.SUPPLY_TOLERANCE or pdb > 0.1 * vdd:
                raise ngspice.BenchError(f"step {name} is not in power-down at {vdd:g} V")
            kelvin.append(temperature + KELVIN)
            supplies.append(vdd)
            currents.append(-current)
    return fit_leakage(kelvin, supplies, currents)


def ladder_block(parameters):
    """The trim ladder alone, fed the core's current, and the trim pins at the supply or at VSS."""
    bits = LADDERS["trim"].bits
    codes = single_bit_codes(bits)
    control, biases = [], {}
    for temperature in FIT_TEMPERATURES:
        current = estimate(parameters, temperature + KELVIN)["icore"]
        biases[temperature] = current
        control += [f"option temp={temperature:g}", f"alter ilad dc={current:.9g}"]
        for vdd in SUPPLIES:
            for code in codes:
                control += [*(f"alter vt{bit} dc={vdd if (code >> bit) & 1 else 0:g}" for bit in range(bits)),
                            *ngspice.step(f"ladder_{temperature:g}_{vdd:g}_{code}", "op", "print v(lad)")]
    found = ngspice.simulate("block_ladder", block_deck("trim ladder", [
        "Ilad 0 lad 3.5u", *(f"Vt{bit} trim{bit} 0 0" for bit in range(bits)),
        "Xtrim lad 0 " + " ".join(f"trim{bit}" for bit in range(bits)) + " knit_trim"], control))
    kelvin_units, units, kelvin_shares, supply_shares, shares = [], [], [], [], []
    for temperature in FIT_TEMPERATURES:
        current = biases[temperature]
        for vdd in SUPPLIES:
            resistance = {}
            for code in codes:
                lad, = step_values(found, f"ladder_{temperature:g}_{vdd:g}_{code}", temperature, ["v(lad)"])
                resistance[code] = lad / current
            unit, found_shares = ladder_shares(resistance, parameters["ladder_fixed"], bits)
            kelvin_units.append(temperature + KELVIN)
            units.append(unit)
            kelvin_shares.append(temperature + KELVIN)
            supply_shares.append(vdd)
            shares.append(found_shares)
    ru, ru_tc1, ru_tc2, unit_residual = fit_quadratic_tc(kelvin_units, units, "ladder unit")
    found_parameters, residual = fit_shares(kelvin_shares, supply_shares, shares)
    found_parameters.update(ru=ru, ru_tc1=ru_tc1, ru_tc2=ru_tc2)
    return found_parameters, max(residual, unit_residual)


def derive():
    """Every parameter of the model from the block simulations at this corner, the ladders' unit
    counts from the schematics."""
    parameters = {"tnom": TNOM, "vnom": VNOM, "iref": IREF, "mirror_ratio": MIRROR_RATIO, **design_counts()}
    residuals = {}
    found, residuals["npn"] = npn_block()
    parameters.update(found)
    found, residuals["slope"] = slope_block(parameters)
    parameters.update(found)
    found, residuals["resistor"] = resistor_block(parameters)
    parameters.update(found)
    found, residuals["mirror"], vsg = mirror_block(parameters)
    parameters.update(found)
    found, residuals["offset"] = offset_block(parameters, vsg)
    parameters.update(found)
    found, residuals["ladder"] = ladder_block(parameters)
    parameters.update(found)
    found, residuals["leakage"] = leakage_block()
    parameters.update(found)
    complete(parameters, "the derived parameters")
    for block, residual in residuals.items():
        if not residual <= FIT_TOLERANCE[block]:
            raise ngspice.BenchError(f"the {block} fit misses its block simulation by {residual:.3g}, "
                             f"more than {FIT_TOLERANCE[block]:g}")
    return parameters, residuals


# the whole macro on transistors and as the compiled model

PINS = " ".join(["VDD VSS VREF", *(f"TRIM{bit}" for bit in range(LADDERS["trim"].bits)),
                 *(f"SLOPE{bit}" for bit in range(LADDERS["r2"].bits)), "PD"])
SLOPE_PINS = " ".join(f"v(s{bit})" for bit in range(LADDERS["r2"].bits))


def grid_points():
    return [(vdd, temperature) for vdd in SUPPLIES for temperature in GRID_TEMPERATURES]


def point_name(vdd, temperature):
    return f"at_{vdd:g}_{temperature:g}"


def loaded_step(code, slope):
    if (code, slope) != (LOAD_CODE, LOAD_SLOPE):
        return [], []
    return [LOAD_ELEMENT], [f"alter rload = {LOAD:g}"]


def grid_point(name, temperature, vdd):
    return [f"option temp={temperature:g}", f"alter vsup dc = {vdd:g}",
            *ngspice.step(name, "op", f"print v(vref) v(vsup) {SLOPE_PINS}")]


def slope_pins(found, name, temperature, vdd):
    """The slope code that the pins' sources held at a step, each at VSS or at the supply."""
    levels = step_values(found, name, temperature, [f"v(s{bit})" for bit in range(LADDERS["r2"].bits)])
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - vdd) <= ngspice.SUPPLY_TOLERANCE:
            code += 2**bit
        elif abs(level) > ngspice.SUPPLY_TOLERANCE:
            raise ngspice.BenchError(f"step {name}: pin SLOPE{bit} at {level:g} V, neither VSS nor {vdd:g} V")
    return code


def grid_value(found, name, temperature, vdd, slope, read):
    value = read(found, name, temperature, vdd)
    held = slope_pins(found, name, temperature, vdd)
    if held != slope:
        raise ngspice.BenchError(f"step {name} ran at slope code {held}, not {slope}")
    return value


def grid(simulate, read):
    """Vref at every grid point and at the loaded point, each checked for the slope code it ran at."""
    vrefs, loaded = {}, None
    for code, slope in GRID_CODES:
        elements, load = loaded_step(code, slope)
        control = []
        for vdd, temperature in grid_points():
            control += grid_point(point_name(vdd, temperature), temperature, vdd)
        if load:
            control += load + grid_point("loaded", LOAD_TEMPERATURE, LOAD_VDD)
        found = simulate(code, slope, control, elements)
        for vdd, temperature in grid_points():
            vrefs[code, slope, vdd, temperature] = grid_value(found, point_name(vdd, temperature), temperature, vdd,
                                                              slope, read)
        if load:
            loaded = grid_value(found, "loaded", LOAD_TEMPERATURE, LOAD_VDD, slope, read)
    return vrefs, loaded


def transistor_run(code, slope, control, elements):
    return ngspice.simulate(f"macro_code_{code}_slope_{slope}", ngspice.deck(
        f"model grid on transistors, code {code}, slope {slope}", code, control, elements, slope))


def transistor_grid():
    return grid(transistor_run, ngspice.operating_point)


def model_card(parameters):
    return [".model knit_model knitbandgap"] + [f"+ {name}={value:.15g}" for name, value in sorted(parameters.items())]


def model_deck(code, parameters, control, elements=(), slope=SLOPE_UNTRIMMED):
    if not OSDI.is_file():
        raise ngspice.BenchError(f"the compiled model {OSDI} is missing: run make model")
    includes = [ROOT / "benches/pins.sp", ROOT / "benches/fixture.sp"]
    lines = [
        f"* knitbandgap verilog-a model, code {code}, slope {slope}",
        f".param vdd={VNOM}",
        f".param code={code}",
        f".param slope={slope}",
        "Vsup vsup 0 {vdd}",
        f".subckt knitbandgap {PINS}",
        f"N1 {PINS} knit_model",
        ".ends knitbandgap",
        *model_card(parameters),
        *(f'.include "{path}"' for path in includes),
        *elements,
        ".control",
        f"pre_osdi {OSDI}",
        *control,
        f"echo {ngspice.MARKER} end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_value(found, name, temperature, vdd):
    vref_value, supply = step_values(found, name, temperature, ["v(vref)", "v(vsup)"])
    if abs(supply - vdd) > ngspice.SUPPLY_TOLERANCE:
        raise ngspice.BenchError(f"step {name} ran at {supply:g} V, not {vdd:g} V")
    return vref_value


def model_grid(parameters):
    def run(code, slope, control, elements):
        return ngspice.simulate(f"model_code_{code}_slope_{slope}",
                                model_deck(code, parameters, control, elements, slope))

    return grid(run, model_value)


def power_down_control():
    return ["alterparam pd_level=1", "reset", ngspice.OPTRAN, f"option temp={PD_TEMPERATURE:g}",
            f"alter vsup dc = {PD_VDD:g}", *ngspice.step("powerdown", "op", "print v(vref) v(vsup) i(vsup) v(pd)")]


def power_down_values(found):
    vref_value, supply, current, pin = step_values(found, "powerdown", PD_TEMPERATURE, ["v(vref)", "v(vsup)", "i(vsup)", "v(pd)"])
    if abs(supply - PD_VDD) > ngspice.SUPPLY_TOLERANCE or pin < 0.9 * PD_VDD:
        raise ngspice.BenchError(f"the power-down step ran at {supply:g} V with PD at {pin:g} V")
    return vref_value, -current


def power_down_point(parameters):
    """The macro in power-down at one point, on transistors and as the compiled model."""
    transistors = power_down_values(ngspice.simulate("macro_power_down", ngspice.deck(
        "power-down on transistors", LOAD_CODE, power_down_control())))
    compiled = power_down_values(ngspice.simulate("model_power_down", model_deck(
        LOAD_CODE, parameters, power_down_control())))
    return {"pd_vref_mv": transistors[0] * 1e3, "pd_vref_model_mv": compiled[0] * 1e3,
            "pd_idd_na": transistors[1] * 1e9, "pd_idd_model_na": compiled[1] * 1e9,
            "pd_idd_equations_na": power_down_current(parameters, PD_TEMPERATURE, PD_VDD) * 1e9}


def output_resistance(unloaded, loaded, load=LOAD):
    """(V without load - V with a resistor of load on VREF) / the resistor's current, in kohm"""
    resistance = (unloaded - loaded) / (loaded / load) / 1e3
    if not math.isfinite(resistance) or resistance <= 0:
        raise measure.MeasureError(f"a load of {load:g} ohm on VREF moved it by {(unloaded - loaded) * 1e3:g} mV")
    return resistance


def compare(transistors, model):
    """Largest |model - transistors| in mV, with the point (code, slope, vdd, temperature) where it falls."""
    if not transistors or set(transistors) != set(model):
        raise measure.MeasureError("the model and the transistors were not run at the same points")
    keys = sorted(transistors)
    errors = measure.finite([model[key] - transistors[key] for key in keys], "the model error") * 1e3
    worst = int(np.argmax(np.abs(errors)))
    return {"error_max_mv": float(abs(errors[worst])), "error_rms_mv": float(np.sqrt(np.mean(errors**2))),
            "error_mean_mv": float(np.mean(errors)), "worst_code": keys[worst][0], "worst_slope": keys[worst][1],
            "worst_vdd": keys[worst][2], "worst_temp": keys[worst][3]}


def write_parameters(path, parameters, corner, source="python -m knitbandgap.model"):
    lines = [f"# model parameters at {corner}, derived from block simulations by the model bench",
             f"# written by {source}; do not edit", "[parameters]"]
    lines += [f"{name} = {value!r}" for name, value in sorted(parameters.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no model parameters at {path}")
    try:
        table = tomllib.loads(path.read_text())["parameters"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise measure.MeasureError(f"{path} holds no [parameters] table: {error}") from None
    for name, value in table.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise measure.MeasureError(f"{path}: {name} is not a finite number")
    complete(table, str(path))
    return {name: float(value) for name, value in table.items()}


def complete(parameters, what):
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise measure.MeasureError(f"{what}: missing {missing}, unknown {unknown}")


def run():
    parameters, residuals = derive()
    folder = Path(ngspice.setting("SIGNOFF_DIR"))
    write_parameters(folder / "model.toml", parameters, ngspice.setting("SIGNOFF_CORNER"))
    transistors, transistors_loaded = transistor_grid()
    compiled, compiled_loaded = model_grid(parameters)
    equations = {(code, slope, vdd, temperature): vref(parameters, code, temperature, vdd, slope)
                 for code, slope, vdd, temperature in compiled}
    same = max(abs(compiled[key] - equations[key]) for key in compiled)
    if same > SAME_MODEL:
        raise ngspice.BenchError(f"the compiled model and its python equations differ by {same * 1e6:.3g} uV")
    figures = compare(transistors, compiled)
    figures.update({f"fit_{block}": residual for block, residual in residuals.items()})
    figures["python_vs_model_uv"] = same * 1e6
    point = (LOAD_CODE, LOAD_SLOPE, LOAD_VDD, LOAD_TEMPERATURE)
    figures["rout_kohm"] = output_resistance(transistors[point], transistors_loaded)
    figures["rout_model_kohm"] = output_resistance(compiled[point], compiled_loaded)
    figures.update(power_down_point(parameters))
    return figures


def publish(source, destination):
    """The nominal parameters that the trim tool reads, from a run of the model bench at tt."""
    write_parameters(destination, read_parameters(source), "tt", "make nominal from the model bench at tt")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knitbandgap.model")
    parser.add_argument("--publish", nargs=2, metavar=("RUN", "DESTINATION"),
                        help="copy the parameters of a run at tt for the trim tool")
    arguments = parser.parse_args(argv)
    try:
        if arguments.publish:
            publish(*arguments.publish)
            return 0
        figures = run()
    except (ngspice.BenchError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    ngspice.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
