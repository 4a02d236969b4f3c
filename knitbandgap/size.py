import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from knitbandgap import tables
from knitbandgap.tables import TablesError

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_Q = 8.617333e-5
KELVIN = 273.15
ROOM = 27.0

# the knit_bias unit (XMB1), ptat
I_BIAS = 0.5e-6
# the leaker of knit_bias, 48 to 88 nA over the corners
I_LEAK = 70e-9

# q1 unit at 34 nA, from the kit's npn13G2
VBE_ROOM = 0.58
VBE_SLOPE = -1.69e-3
DIODE_RATIO = 8
HBT_IS = {"typ": 1.0, "wcs": 0.74, "bcs": 1.26}
# node poles of VB and VA, set by the npn and rppd capacitance
POLE_VB = 1.3e6
POLE_VA = 3.6e6

CC = 8e-12
C_VG = 12e-12
CROSSING = (112e3, 148e3)
GAIN_MIN_DB = 70.0
PHASE_MARGIN_MIN = 55.0
PAIR_VDS_MIN = 0.1
SUPPLY_MAX = 24e-6
AVT_NMOS = 3.9
OFFSET_SIGMA = 0.2

# rppd as the kit models it: sheet, width growth and end resistance, each with its temperature coefficient
RSH = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_END = 35e-6
RPPD_GROWTH = 0.006
RPPD_TC1, RPPD_TC2, RPPD_END_TC1 = 170e-6, 0.4e-6, -950e-6

# a closed ladder switch keeps this share of its segment
SWITCH_SHARE = 0.03
SLOPE_UNTRIMMED = 16
VDS_SWITCH = 0.01

# power-down: every path from VDD to VSS, as one or two groups of parallel off devices in series
PD_BUDGET = {"tt": 10e-9, "fast_hot": 200e-9}
PD_PATHS = {
    "core mirror, gates at VDD": [("knit_mirror", "XM1", "XM2", "XM3")],
    "second stage sink": [("knit_amp", "XMNS"), ("knit_amp", "XMN2")],
    "first stage": [("knit_pair", "XMP", "XMN"), ("knit_amp", "XMT")],
    "bias output and kick": [("knit_bias", "XMC"), ("knit_bias", "XMB2", "XMK")],
    "bias mirror into NB": [("knit_bias", "XMPB")],
    "bias leaker": [("knit_bias", "XML0")],
    "power-down inverter": [("knit_bias", "XMIP")],
    "start-up detector": [("knit_startup", "XMA", "XMB"), ("knit_startup", "XMT")],
    "start-up sinks on Y": [("knit_startup", "XMD", "XMP")],
    "start-up first inverter": [("knit_startup", "XMIP1")],
    "start-up second inverter": [("knit_startup", "XMIN2")],
    "start-up kick": [("knit_startup", "XMK")],
}

# inversion coefficients of the sizing rules, and the mirrors' gm/ID from their mismatch budget
WEAK = 0.1
MODERATE = 1.0
MIRROR_GM_ID = 8.0


class SizeError(RuntimeError):
    pass


@dataclasses.dataclass
class Row:
    device: tables.Mos
    current: float
    rule: str
    target: float = math.nan
    width: float = math.nan
    netlist_gm_id: float = math.nan

    @property
    def difference(self):
        if not math.isfinite(self.width) or self.width <= 0:
            return math.nan
        return (self.device.width - self.width) / self.width * 100


# tables

def load_table(folder, corner, model, length):
    path = tables.table_path(folder, corner, model, length)
    if not path.is_file():
        raise SizeError(f"no table {path}; run make tables")
    try:
        with np.load(path) as stored:
            table = {key: np.array(stored[key]) for key in stored.files}
    except (OSError, ValueError, EOFError) as error:
        raise SizeError(f"cannot read {path}: {error}") from None
    return check_table(table, path)


def check_table(table, where):
    for key in ("vgs", "vds", "id_w", "gm_w", "gds_w", "cgg_w"):
        if key not in table:
            raise SizeError(f"{where} has no {key}")
    vgs, vds = np.asarray(table["vgs"], float), np.asarray(table["vds"], float)
    if vgs.ndim != 1 or vds.ndim != 1 or vgs.size < 2 or vds.size < 2:
        raise SizeError(f"{where}: the bias axes are garbled")
    if np.any(np.diff(vgs) <= 0) or np.any(np.diff(vds) <= 0):
        raise SizeError(f"{where}: the bias axes do not rise")
    checked = {"vgs": vgs, "vds": vds}
    for key in ("id_w", "gm_w", "gds_w", "cgg_w"):
        array = np.asarray(table[key], float)
        if array.shape != (vds.size, vgs.size):
            raise SizeError(f"{where}: {key} is {array.shape}, not {(vds.size, vgs.size)}")
        if not np.all(np.isfinite(array)):
            raise SizeError(f"{where}: {key} holds a NaN or infinity")
        if np.any(array <= 0):
            raise SizeError(f"{where}: {key} holds zero or less")
        checked[key] = array
    return checked


def at_vds(table, vds):
    axis = table["vds"]
    if not axis[0] <= vds <= axis[-1]:
        raise SizeError(f"VDS {vds:.3f} V lies outside the table ({axis[0]:g} to {axis[-1]:g} V)")
    upper = min(max(int(np.searchsorted(axis, vds)), 1), axis.size - 1)
    share = (vds - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    row = {key: (1 - share) * table[key][upper - 1] + share * table[key][upper]
           for key in ("id_w", "gm_w", "gds_w", "cgg_w")}
    if np.any(np.diff(row["id_w"]) <= 0):
        raise SizeError("the drain current does not rise with VGS in the table")
    row["gm_id"] = row["gm_w"] / row["id_w"]
    row["vgs"] = table["vgs"]
    return row


def operating_point(table, density, vds):
    """Bias of a device at a drain current per um of width and a VDS."""
    row = at_vds(table, vds)
    if not row["id_w"][0] <= density <= row["id_w"][-1]:
        raise SizeError(f"{density * 1e6:.3g} uA/um lies outside the table")
    log_density = np.log(row["id_w"])
    point = {key: float(np.interp(math.log(density), log_density, row[key]))
             for key in ("vgs", "gm_w", "gds_w", "cgg_w")}
    point["id_w"] = density
    point["gm_id"] = point["gm_w"] / density
    return point


def diode_point(table, density):
    vds = 0.4
    for _ in range(50):
        point = operating_point(table, density, vds)
        if abs(point["vgs"] - vds) < 1e-6:
            return point
        vds = point["vgs"]
    raise SizeError("a diode's VGS does not settle")


def peak_gm_id(table, vds):
    return float(at_vds(table, vds)["gm_id"].max())


def density_at(table, gm_id, vds):
    """Drain current per um at a gm/ID, on the side of the gm/ID peak that leads into strong inversion."""
    row = at_vds(table, vds)
    peak = int(np.argmax(row["gm_id"]))
    falling = row["gm_id"][peak:]
    if falling.size < 2 or np.any(np.diff(falling) >= 0):
        raise SizeError("gm/ID does not fall steadily above its peak in the table")
    if not falling[-1] <= gm_id <= falling[0]:
        raise SizeError(f"gm/ID of {gm_id:.1f} /V lies outside {falling[-1]:.1f} to {falling[0]:.1f} /V")
    log_density = np.log(row["id_w"][peak:])
    return float(np.exp(np.interp(gm_id, falling[::-1], log_density[::-1])))


def density_at_vgs(table, vgs, vds):
    row = at_vds(table, vds)
    if not row["vgs"][0] <= vgs <= row["vgs"][-1]:
        raise SizeError(f"VGS {vgs:.3f} V lies outside the table")
    return float(np.exp(np.interp(vgs, row["vgs"], np.log(row["id_w"]))))


def inversion_gm_id(peak, coefficient):
    """gm/ID at an inversion coefficient, as a share of the weak-inversion peak."""
    return peak * 2 / (1 + math.sqrt(1 + 4 * coefficient))


# circuit

def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + KELVIN)


def rppd_ohms(width_um, length_um, res="typ", temp=ROOM):
    delta = temp - ROOM
    body = RSH[res] * length_um / (width_um + RPPD_GROWTH) * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)
    ends = 2 * RPPD_END / (width_um * 1e-6) * (1 + RPPD_END_TC1 * delta)
    return body + ends


def vbe(temp=ROOM, hbt="typ"):
    return VBE_ROOM + VBE_SLOPE * (temp - ROOM) - thermal_voltage(temp) * math.log(HBT_IS[hbt])


def core_current(r1, r2, temp=ROOM, hbt="typ"):
    """Banba branch: VT ln 8 / R1 through each diode plus VBE1 / R2."""
    return thermal_voltage(temp) * math.log(DIODE_RATIO) / r1, vbe(temp, hbt) / r2


def diode_impedances(r1, r2, i_diode, temp=ROOM):
    diode = thermal_voltage(temp) / i_diode
    return 1 / (1 / r2 + 1 / diode), 1 / (1 / r2 + 1 / (r1 + diode))


def feedback_factor(gm_mirror, z_a, z_b):
    """VG to VB - VA: VB's larger impedance makes the net feedback negative."""
    return gm_mirror * (z_b - z_a)


def bandwidth_for_crossing(crossing, feedback):
    if feedback <= 0:
        raise SizeError("the feedback from VG to VB - VA is not negative")
    return crossing / feedback


def gm_from_bandwidth(bandwidth, cc):
    return 2 * math.pi * bandwidth * cc


def pair_vds(vdd, vcm, vsg_load, vgs_pair):
    return vdd - vsg_load - (vcm - vgs_pair)


def plan(i_bias, core, ratios, steer, leak=I_LEAK, ctat=0.0):
    """Every branch current from the bias unit and the core current, by KCL."""
    tail = i_bias * ratios["tail"]
    second = i_bias * ratios["second"]
    detector = i_bias * ratios["detector"]
    sink = i_bias * ratios["sink"]
    detector_a = detector * steer / (1 + steer)
    return {
        "knit_mirror": {"XM1": core, "XM2": core, "XM3": core, "XMPD": 0.0},
        "knit_pair": {"XMP": tail / 2, "XMN": tail / 2},
        "knit_amp": {"XMT": tail, "XML1": tail / 2, "XML2": tail / 2, "XMP2": second, "XMN2": second,
                     "XMNS": second},
        "knit_bias": {"XMB1": i_bias, "XMB2": i_bias, "XMPA": i_bias, "XMPB": i_bias,
                      "XML0": leak, "XML1": leak, "XML2": leak, "XML3": leak, "XML4": leak, "XMS": leak, "XMK": 0.0,
                      "XMC": i_bias, "XMIP": 0.0, "XMIN": 0.0, "XMPU": 0.0, "XMND": 0.0, "XMSD": 0.0},
        "knit_startup": {"XMA": detector_a, "XMB": detector - detector_a, "XPA": detector_a,
                         "XPB": detector - detector_a + sink, "XMT": detector, "XMP": sink,
                         "XMD": 0.0, "XMIP1": 0.0, "XMIN1": 0.0, "XMIP2": 0.0, "XMIN2": 0.0, "XMK": 0.0,
                         "XMYU": 0.0},
        # at code 32 only the msb switch is closed, and it carries the VREF branch
        "knit_trim": {f"XS{bit}": 0.0 for bit in range(5)} | {"XS5": core},
        # at slope code 16 only the msb switches are closed: r2a's and r2b's carry their r2 current,
        # the foot's the VREF branch
        "knit_slope": {f"XS{ladder}{bit}": 0.0 for ladder in "ABF" for bit in range(4)}
                      | {"XSA4": ctat, "XSB4": ctat, "XSF4": core},
    }


def supply_current(devices, currents, rail="VDD"):
    """KCL at the supply: every transistor whose source is on the rail."""
    return sum(currents[device.cell][device.name] for device in devices if device.source == rail)


def ladder(units, switch_ohms, unit_ohms, code):
    """Ladder resistance at a code: a set bit shorts its segment through its switch."""
    total = 0.0
    for bit, count in enumerate(units):
        segment = count * unit_ohms
        if code >> bit & 1:
            segment = segment * switch_ohms[bit] / (segment + switch_ohms[bit])
        total += segment
    return total


def loop_gain(frequency, amp, core):
    s = 2j * math.pi * np.asarray(frequency, float)
    gm1, gm2, g1, g2 = amp["gm1"], amp["gm2"], amp["g1"], amp["g2"]
    c1, c2, cc, rz = amp["c1"], amp["c2"], amp["cc"], amp["rz"]
    dominant = g1 * g2 / (gm2 * cc)
    second = gm2 * cc / (c1 * c2 + cc * (c1 + c2))
    third = 1 / (rz * c1)
    # rz above 1/gm2 puts the miller zero in the left half-plane
    zero = 1 / (cc * (rz - 1 / gm2))
    mirror = amp["gm_load"] / amp["c_mirror"]
    amplifier = (gm1 / g1 * gm2 / g2 * (1 + s / zero) / ((1 + s / dominant) * (1 + s / second) * (1 + s / third))
                 * (1 + s / (2 * mirror)) / (1 + s / mirror))
    path = core["gm"] * (core["z_b"] / (1 + s / (2 * math.pi * core["pole_b"]))
                         - core["z_a"] / (1 + s / (2 * math.pi * core["pole_a"])))
    return amplifier * path


def phase_margin(frequency, gain):
    magnitude = np.log(np.abs(gain))
    if magnitude[0] <= 0:
        raise SizeError("the loop gain is below one at the lowest frequency")
    below = np.flatnonzero(magnitude < 0)
    if below.size == 0:
        raise SizeError("the loop gain never falls below one")
    index = below[0]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    log_frequency = np.log(frequency)
    crossing = math.exp(log_frequency[index - 1] + share * (log_frequency[index] - log_frequency[index - 1]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return 180 + phase[index - 1] + share * (phase[index] - phase[index - 1]), crossing


# netlists

def find(devices, cell, name):
    for device in devices:
        if device.cell == cell and device.name == name:
            return device
    raise SizeError(f"no {name} in {cell}")


def resistors(path, prefix):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no netlist at {path}")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) < 5 or not words[0].upper().startswith(prefix.upper()) or words[4] != "rppd":
            continue
        parameters = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        if "w" not in parameters or "l" not in parameters:
            raise SizeError(f"{path.name}: {words[0]} has no w or no l")
        found.append((tables.spice_number(parameters["w"]) * 1e6, tables.spice_number(parameters["l"]) * 1e6))
    if not found:
        raise SizeError(f"{path.name}: no rppd named {prefix}*")
    if len(set(found)) != 1:
        raise SizeError(f"{path.name}: the {prefix}* units differ")
    return len(found), found[0]


def ratio(device, unit):
    return (device.width / device.length) / (unit.width / unit.length)


class Sizer:
    def __init__(self, folder, spice, limits):
        self.folder = Path(folder)
        self.spice = Path(spice)
        self.devices = tables.read_devices(tables.netlists(self.spice))
        self.corners = {corner.name: corner for corner in tables.read_corners(limits)}
        for name in ("tt", "slow_cold", "fast_hot"):
            if name not in self.corners:
                raise SizeError(f"no corner {name} in the limits")
        self.cache = {}
        self.r1_units, self.core_unit = resistors(self.spice / "knit_res.spice", "XR1_")
        self.r2_units, _ = resistors(self.spice / "knit_res.spice", "XR2A_")
        self.r3_units, _ = resistors(self.spice / "knit_res.spice", "XR3_")
        self.bias_units, self.bias_unit = resistors(self.spice / "knit_bias.spice", "XRB")
        self.rz_units, self.rz = resistors(self.spice / "knit_amp.spice", "XRZ")
        self.ladder_units = []
        for bit in range(6):
            count, self.ladder_unit = resistors(self.spice / "knit_trim.spice", f"XR{bit}_")
            self.ladder_units.append(count)
        self.fixed_units, _ = resistors(self.spice / "knit_trim.spice", "XRF_")
        self.slope_units = []
        for bit in range(5):
            count, self.slope_unit = resistors(self.spice / "knit_slope.spice", f"XRA{bit}_")
            self.slope_units.append(count)

    def device(self, cell, name):
        return find(self.devices, cell, name)

    def table(self, device, corner="tt"):
        key = (corner, device.model, round(device.length, 4))
        if key not in self.cache:
            self.cache[key] = load_table(self.folder, corner, device.model, device.length)
        return self.cache[key]

    def point(self, device, current, vds=None, corner="tt"):
        table = self.table(device, corner)
        if vds is None:
            return diode_point(table, current / device.width)
        return operating_point(table, current / device.width, vds)

    # currents by kcl
    def conditions(self, name):
        corner = self.corners[name]
        r1 = self.r1_units * rppd_ohms(*self.core_unit, corner.res, corner.temp)
        # r2 stands on its slope ladder at code 16, where a closed switch keeps its share of segment 4
        slope_ohms = rppd_ohms(*self.slope_unit, corner.res, corner.temp)
        slope_switches = [SWITCH_SHARE * count * slope_ohms for count in self.slope_units]
        r2 = (self.r2_units * rppd_ohms(*self.core_unit, corner.res, corner.temp)
              + ladder(self.slope_units, slope_switches, slope_ohms, SLOPE_UNTRIMMED))
        ptat, ctat = core_current(r1, r2, corner.temp, corner.hbt)
        # the bias is n VT ln 8 across its rppd string, so it follows T over R
        bias_ohms = rppd_ohms(*self.bias_unit, corner.res, corner.temp) / rppd_ohms(*self.bias_unit)
        i_bias = I_BIAS * (corner.temp + KELVIN) / (ROOM + KELVIN) / bias_ohms

        unit = self.device("knit_bias", "XMB1")
        ratios = {"tail": ratio(self.device("knit_amp", "XMT"), unit),
                  "second": ratio(self.device("knit_amp", "XMN2"), unit),
                  "detector": ratio(self.device("knit_startup", "XMT"), unit),
                  "sink": ratio(self.device("knit_startup", "XMP"), unit)}
        # weak inversion: VB - VQ2 = VT ln 8 steers the detector's tail toward MA
        detector = self.device("knit_startup", "XMA")
        slope = 1 / (thermal_voltage(corner.temp) * peak_gm_id(self.table(detector, name), 0.3))
        steer = ratio(detector, self.device("knit_startup", "XMB")) * DIODE_RATIO ** (1 / slope)
        currents = plan(i_bias, ptat + ctat, ratios, steer, ctat=ctat)

        listed = {(cell, device) for cell, names in currents.items() for device in names}
        found = {(device.cell, device.name) for device in self.devices}
        if listed != found:
            odd = sorted(found ^ listed)[0]
            raise SizeError(f"the current plan and the netlists differ at {odd[0]} {odd[1]}")
        return {"corner": corner, "r1": r1, "r2": r2, "ptat": ptat, "ctat": ctat, "bias": i_bias,
                "currents": currents, "supply": supply_current(self.devices, currents)}

    def bias_points(self, name):
        """Node voltages and the operating points of the amplifier and the mirrors, netlist sizes."""
        state = self.conditions(name)
        corner, currents = state["corner"], state["currents"]
        va = vbe(corner.temp, corner.hbt)
        mirror = self.device("knit_mirror", "XM1")
        mirror_point = self.point(mirror, currents["knit_mirror"]["XM1"], corner.vdd - va, name)
        vg = corner.vdd - mirror_point["vgs"]

        load = self.device("knit_amp", "XML1")
        load_point = self.point(load, currents["knit_amp"]["XML1"], None, name)
        pair = self.device("knit_pair", "XMP")
        vds = 0.2
        for _ in range(50):
            pair_point = self.point(pair, currents["knit_pair"]["XMP"], vds, name)
            settled = pair_vds(corner.vdd, va, load_point["vgs"], pair_point["vgs"])
            if abs(settled - vds) < 1e-6:
                break
            vds = max(settled, 0.01)
        else:
            raise SizeError(f"the pair's VDS does not settle at {name}")
        second = self.device("knit_amp", "XMP2")
        sink = self.device("knit_amp", "XMN2")
        return state | {
            "va": va, "vg": vg, "pair_vds": settled,
            "mirror": mirror_point, "load": load_point, "pair": pair_point,
            "second": self.point(second, currents["knit_amp"]["XMP2"], corner.vdd - vg, name),
            "sink": self.point(sink, currents["knit_amp"]["XMN2"], vg, name),
        }

    def amplifier(self, points):
        pair = self.device("knit_pair", "XMP")
        load = self.device("knit_amp", "XML1")
        second = self.device("knit_amp", "XMP2")
        sink = self.device("knit_amp", "XMN2")
        corner = points["corner"]
        return {
            "gm1": points["pair"]["gm_w"] * pair.width,
            "g1": points["pair"]["gds_w"] * pair.width + points["load"]["gds_w"] * load.width,
            "gm2": points["second"]["gm_w"] * second.width,
            "g2": points["second"]["gds_w"] * second.width + points["sink"]["gds_w"] * sink.width,
            "gm_load": points["load"]["gm_w"] * load.width,
            "c_mirror": 2 * points["load"]["cgg_w"] * load.width,
            # DP carries the second stage's gate and a quarter of the pair's
            "c1": points["second"]["cgg_w"] * second.width + points["pair"]["cgg_w"] * pair.width / 4,
            "c2": C_VG, "cc": CC, "rz": self.rz_units * rppd_ohms(*self.rz, corner.res, corner.temp),
        }

    def core(self, points):
        mirror = self.device("knit_mirror", "XM1")
        temp = points["corner"].temp
        z_a, z_b = diode_impedances(points["r1"], points["r2"], points["ptat"], temp)
        return {"gm": points["mirror"]["gm_w"] * mirror.width, "z_a": z_a, "z_b": z_b,
                "pole_a": POLE_VA, "pole_b": POLE_VB}

    # widths from the tables at tt
    def size(self):
        points = self.bias_points("tt")
        currents = points["currents"]
        core = self.core(points)
        feedback = feedback_factor(core["gm"], core["z_a"], core["z_b"])
        crossing = math.sqrt(CROSSING[0] * CROSSING[1])
        bandwidth = bandwidth_for_crossing(crossing, feedback)
        gm1 = gm_from_bandwidth(bandwidth, CC)
        self.design = {"points": points, "core": core, "feedback": feedback, "crossing": crossing,
                       "bandwidth": bandwidth, "gm1": gm1}
        vdd, va, vg = points["corner"].vdd, points["va"], points["vg"]
        vsg_load = points["load"]["vgs"]
        rows = {}

        def add(cell, name, rule, target=math.nan, width=math.nan, vds=None):
            device = self.device(cell, name)
            row = Row(device, currents[cell][name], rule, target, width)
            if row.current > 0 and rule not in ("switch", "leaker", "triode", "pd series"):
                row.netlist_gm_id = self.point(device, row.current, vds)["gm_id"]
            rows[(cell, name)] = row
            return row

        def by_gm_id(cell, name, rule, target, vds=None):
            device = self.device(cell, name)
            table = self.table(device)
            at = vds if vds is not None else 0.4
            for _ in range(50):
                density = density_at(table, target, at)
                if vds is not None:
                    break
                # a diode settles its VDS on its own VGS
                vgs = operating_point(table, density, at)["vgs"]
                if abs(vgs - at) < 1e-6:
                    break
                at = vgs
            return add(cell, name, rule, target, currents[cell][name] / density, vds)

        def by_inversion(cell, name, coefficient, vds=None):
            device = self.device(cell, name)
            target = inversion_gm_id(peak_gm_id(self.table(device), vds if vds is not None else 0.4), coefficient)
            return by_gm_id(cell, name, f"ic {coefficient:g}", target, vds)

        def copy(cell, name, unit, rule, vds, scale=1.0):
            device = self.device(cell, name)
            current = currents[cell][name] if unit.current == 0 else currents[cell][name] / unit.current
            width = unit.width * scale * current * device.length / unit.device.length
            return add(cell, name, rule, math.nan, width, vds)

        # core mirrors
        for name in ("XM1", "XM2", "XM3"):
            by_gm_id("knit_mirror", name, "mismatch", MIRROR_GM_ID, vdd - va)

        # pair from gm1, tail and second stage from the bias unit
        for name in ("XMP", "XMN"):
            by_gm_id("knit_pair", name, "gm1", gm1 / currents["knit_pair"][name], points["pair_vds"])
        unit = by_inversion("knit_bias", "XMB1", WEAK)
        copy("knit_amp", "XMT", unit, "XMB1 copy", va - points["pair"]["vgs"])
        load = by_inversion("knit_amp", "XML1", WEAK)
        copy("knit_amp", "XML2", load, "XML1 copy", vsg_load)
        # the second stage at the load's VSG leaves DP where the diode holds DN
        second = self.device("knit_amp", "XMP2")
        density = density_at_vgs(self.table(second), vsg_load, vdd - vg)
        add("knit_amp", "XMP2", "load vsg", math.nan, currents["knit_amp"]["XMP2"] / density, vdd - vg)
        copy("knit_amp", "XMN2", unit, "XMB1 copy", vg)

        # bias: the ptat pair at 1:8
        copy("knit_bias", "XMB2", unit, "8 x XMB1", 0.6, scale=DIODE_RATIO)
        pmos = by_inversion("knit_bias", "XMPA", MODERATE)
        nb = self.point(unit.device, unit.current)["vgs"]
        copy("knit_bias", "XMPB", pmos, "XMPA copy", vdd - nb)
        for name in ("XML0", "XML1", "XML2", "XML3", "XML4"):
            add("knit_bias", name, "leaker")
        add("knit_bias", "XMS", "triode")
        add("knit_bias", "XMK", "off")

        # start-up detector
        detector = by_inversion("knit_startup", "XMA", WEAK, 0.3)
        add("knit_startup", "XMB", "2 x XMA", math.nan, 2 * detector.width, 0.3)
        detector_load = by_inversion("knit_startup", "XPA", MODERATE)
        add("knit_startup", "XPB", "triode", math.nan, detector_load.width)
        copy("knit_startup", "XMT", unit, "XMB1 copy", 0.2)
        copy("knit_startup", "XMP", unit, "XMB1 copy", 1.0)
        for name in ("XMD", "XMIP1", "XMIN1", "XMIP2", "XMIN2", "XMK"):
            add("knit_startup", name, "off")

        # power-down
        add("knit_mirror", "XMPD", "pd")
        add("knit_amp", "XMNS", "pd series")
        add("knit_bias", "XMC", "pd series")
        for name in ("XMIP", "XMIN", "XMPU", "XMND", "XMSD"):
            add("knit_bias", name, "pd")
        add("knit_startup", "XMYU", "pd")

        # ladder switches
        unit_ohms = rppd_ohms(*self.ladder_unit)
        for bit, count in enumerate(self.ladder_units):
            switch = self.device("knit_trim", f"XS{bit}")
            conductance = self.channel_conductance(switch, "tt")
            add("knit_trim", f"XS{bit}", "switch", math.nan, 1 / (conductance * SWITCH_SHARE * count * unit_ohms))
        return list(rows.values())

    def channel_conductance(self, switch, corner):
        """Per um of width, gate at the corner's supply, drain near the source."""
        row = at_vds(self.table(switch, corner), VDS_SWITCH)
        vdd = self.corners[corner].vdd
        return float(np.exp(np.interp(vdd, row["vgs"], np.log(row["id_w"])))) / VDS_SWITCH

    def off_current(self, group, corner, vds, vgs=0.0):
        """A group of parallel devices below threshold: the table's current at VGS = 0, carried to a
        negative VGS by the subthreshold slope there."""
        cell, *names = group
        total = 0.0
        for name in names:
            device = self.device(cell, name)
            axis = self.table(device, corner)["vds"]
            row = at_vds(self.table(device, corner), min(max(vds, axis[0]), axis[-1]))
            total += row["id_w"][0] * device.width * math.exp(vgs * row["gm_id"][0])
        return total

    def path_leakage(self, path, corner):
        """A lone group takes the whole supply; in a stack of two the middle node rises until the
        upper group, its source lifted, leaks as much as the lower one."""
        vdd = self.corners[corner].vdd
        if len(path) == 1:
            return self.off_current(path[0], corner, vdd)
        if len(path) != 2:
            raise SizeError(f"a power-down path of {len(path)} groups in series")
        upper, lower = path
        low, high = 0.0, vdd
        for _ in range(60):
            middle = (low + high) / 2
            if self.off_current(upper, corner, vdd - middle, -middle) > self.off_current(lower, corner, middle):
                low = middle
            else:
                high = middle
        # the table starts at 10 mV, so the upper group's side is the one read
        middle = (low + high) / 2
        return self.off_current(upper, corner, vdd - middle, -middle)

    def leakage(self, corner):
        return {branch: self.path_leakage(path, corner) for branch, path in PD_PATHS.items()}

    def carry_steps(self, name):
        state = self.conditions(name)
        corner = state["corner"]
        unit_ohms = rppd_ohms(*self.ladder_unit, corner.res, corner.temp)
        switches = [1 / (self.channel_conductance(self.device("knit_trim", f"XS{bit}"), name)
                         * self.device("knit_trim", f"XS{bit}").width) for bit in range(6)]
        current = state["ptat"] + state["ctat"]
        return {code: current * (ladder(self.ladder_units, switches, unit_ohms, code)
                                 - ladder(self.ladder_units, switches, unit_ohms, code + 1))
                for code in (31, 47)}


def text(value, form, width):
    return f"{value:{form[:-3]}{width}{form[-3:]}}" if math.isfinite(value) else " " * (width - 1) + "-"


def report(sizer, rows):
    design = sizer.design
    points, core = design["points"], design["core"]
    print(f"tt: bias unit {points['bias'] * 1e6:.2f} uA, core branch {points['ptat'] * 1e6:.2f} + "
          f"{points['ctat'] * 1e6:.2f} uA (R1 {points['r1'] / 1e3:.1f} kohm, R2 {points['r2'] / 1e3:.1f} kohm)")
    print(f"loop factor VG to VB - VA: {core['gm'] * 1e6:.1f} uS x ({core['z_b'] / 1e3:.1f} - "
          f"{core['z_a'] / 1e3:.1f} kohm) = {design['feedback']:.2f}")
    print(f"crossing {design['crossing'] / 1e3:.0f} kHz: amplifier GBW {design['bandwidth'] / 1e3:.1f} kHz, "
          f"gm1 = 2 pi GBW Cc = {design['gm1'] * 1e6:.2f} uS with Cc {CC * 1e12:g} pF")
    print()
    print(f"{'cell':<13}{'device':<7}{'type':<5}{'l/um':>5}{'I/uA':>8}  {'rule':<10}{'gm/id':>6}{'w/um':>8}"
          f"{'netlist':>9}{'gm/id':>7}{'diff %':>8}")
    for row in rows:
        device = row.device
        print(f"{device.cell:<13}{device.name:<7}{device.model[-4:]:<5}{device.length:>5g}{row.current * 1e6:>8.3f}  "
              f"{row.rule:<10}{text(row.target, '.1f', 6)}{text(row.width, '.2f', 8)}{device.width:>9.2f}"
              f"{text(row.netlist_gm_id, '.1f', 7)}{text(row.difference, '+.0f', 8)}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m knitbandgap.size")
    parser.add_argument("--tables", default=ROOT / "build/tables")
    parser.add_argument("--spice", default=ROOT / "spice")
    parser.add_argument("--limits", default=ROOT / "signoff/knitbandgap.limits.toml")
    parser.add_argument("--pending", default=ROOT / "signoff/pending")
    options = parser.parse_args(arguments)

    sizer = Sizer(options.tables, options.spice, options.limits)
    rows = sizer.size()
    report(sizer, rows)
    missed = []

    # demands on the netlist's sizes
    print()
    frequency = np.logspace(0, 8, 1601)
    for name in ("tt", "slow_cold", "fast_hot"):
        points = sizer.bias_points(name)
        amp = sizer.amplifier(points)
        gain = 20 * math.log10(amp["gm1"] / amp["g1"] * amp["gm2"] / amp["g2"])
        margin, crossing = phase_margin(frequency, loop_gain(frequency, amp, sizer.core(points)))
        print(f"{name}: supply {points['supply'] * 1e6:.2f} uA, amplifier gain {gain:.2f} dB, "
              f"gm1 {amp['gm1'] * 1e6:.2f} uS, gm2 {amp['gm2'] * 1e6:.1f} uS, loop crossing {crossing / 1e3:.0f} kHz, "
              f"phase margin {margin:.1f} deg")
        # the gain demand is a budget at 27 C and 1.2 V, so the other corners are printed only
        if name == "tt" and gain < GAIN_MIN_DB:
            missed.append(("gain", f"gain at tt ({gain:.2f} dB)"))
        if margin < PHASE_MARGIN_MIN:
            missed.append((f"phase_margin_{name}", f"phase margin at {name}"))
        if name == "tt" and points["supply"] > SUPPLY_MAX:
            missed.append(("supply", "supply current at tt"))
    print(f"demands: gain at least {GAIN_MIN_DB:g} dB at tt, phase margin at least {PHASE_MARGIN_MIN:g} deg "
          f"(C_VG {C_VG * 1e12:g} pF, Rz {sizer.rz_units * rppd_ohms(*sizer.rz) / 1e3:.1f} kohm), supply at most {SUPPLY_MAX * 1e6:g} uA")

    cold = sizer.bias_points("slow_cold")
    print(f"pair VDS at slow_cold, {cold['corner'].vdd:g} V: {cold['pair_vds']:.3f} V (at least {PAIR_VDS_MIN:g}; "
          f"VCM {cold['va']:.3f} V, load VSG {cold['load']['vgs']:.3f} V, pair VGS {cold['pair']['vgs']:.3f} V)")
    if cold["pair_vds"] < PAIR_VDS_MIN:
        missed.append(("pair_vds", "pair VDS at slow_cold"))

    pair = sizer.device("knit_pair", "XMP")
    area = 2 * (AVT_NMOS / OFFSET_SIGMA) ** 2
    print(f"pair area for {OFFSET_SIGMA:g} mV offset sigma: {area:.0f} um2 a device, netlist {pair.width * pair.length:.0f} um2")
    for name in ("slow_cold", "fast_hot"):
        steps = sizer.carry_steps(name)
        print(f"ladder at {name}: 31->32 step {steps[31] * 1e3:.3f} mV, 47->48 step {steps[47] * 1e3:.3f} mV")

    print()
    for name, budget in PD_BUDGET.items():
        corner = sizer.corners[name]
        leakage = sizer.leakage(name)
        print(f"power-down leakage at {name} ({corner.process}, {corner.temp:g} C, {corner.vdd:g} V), PD at VDD:")
        for branch, current in leakage.items():
            print(f"  {branch:<28}{current * 1e9:>9.2f} nA")
        total = sum(leakage.values())
        print(f"  {'total':<28}{total * 1e9:>9.2f} nA (budget {budget * 1e9:g} nA)")
        if total > budget:
            missed.append((f"pd_leakage_{name}", f"power-down leakage at {name} ({total * 1e9:.1f} nA)"))

    judge(missed, open_items(options.pending))


def open_items(path):
    """Keys of the project's open items; a demand that the design still misses stands there as size_NAME."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no list of open items at {path}")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def judge(missed, listed):
    """An unmet demand fails unless it is listed as open; a listed demand that is met fails too,
    so that the list holds only what is still missed."""
    unlisted = [text for key, text in missed if f"size_{key}" not in listed]
    missed_keys = {f"size_{key}" for key, _ in missed}
    stale = sorted(key for key in listed if key.startswith("size_") and key not in missed_keys)
    for key, text in missed:
        if f"size_{key}" in listed:
            print(f"open: {text}, listed as size_{key}")
    if unlisted:
        raise SizeError("demand not met: " + ", ".join(unlisted))
    if stale:
        raise SizeError("listed as open but met: " + ", ".join(stale))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SizeError, TablesError, OSError) as error:
        print(f"size: {error}", file=sys.stderr)
        sys.exit(1)
