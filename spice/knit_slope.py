"""Writes knit_slope.spice: the slope trim's ladders below R2a and R2b and in the R3 string."""

import pathlib

BITS = 5

# a slope code must leave vref at 27 c where it was: vref = i r3 and i moves by -0.54 dr2/r2
# (the ctat share of the branch current), so the foot ladder moves r3 by 0.54 r3/r2 of the
# r2 step, with r3 = 163 kohm from vref to the foot and r2 = 283.6 kohm
FOOT_RATIO = 0.54 * 163.0 / 283.6

# units and their resistance from the kit's model at tt, 27 c
R2_UNIT = "rppd w=2u l=5.9u"
R2_UNIT_OHM = 797.4
FOOT_UNIT = "rppd w=4u l=3.55u"
FOOT_UNIT_OHM = 247.6

# lsb switch widths: w0 r_unit = 21.4 kohm um, about knit_trim's 96 um x 221.6 ohm
R2_SWITCH_LSB_UM = 26.8
R2_SWITCH_LSB_FINGERS = 8
# the foot switches' gate current crosses the trim ladder, so they are half the trim ladder's
# product: at ff, 85 C the 86.4 um lsb switch's uneven steps reached 2.6 to 6.8 ppm/C
FOOT_SWITCH_LSB_UM = 43.2
FOOT_SWITCH_LSB_FINGERS = 8

LADDERS = {
    "A": ("R2A", "VSS", R2_UNIT, R2_SWITCH_LSB_UM, R2_SWITCH_LSB_FINGERS),
    "B": ("R2B", "VSS", R2_UNIT, R2_SWITCH_LSB_UM, R2_SWITCH_LSB_FINGERS),
    "F": ("FOOT", "LAD", FOOT_UNIT, FOOT_SWITCH_LSB_UM, FOOT_SWITCH_LSB_FINGERS),
}


def gate(ladder, bit):
    return f"SLOPE{bit}"


def switch(ladder, bit, drain, source):
    _, _, _, lsb_um, lsb_fingers = LADDERS[ladder]
    width = lsb_um / 2**bit
    fingers = max(1, lsb_fingers >> bit)
    return (f"XS{ladder}{bit} {drain} {gate(ladder, bit)} {source} VSS "
            f"sg13_lv_nmos w={width:g}u l=0.13u ng={fingers}")


def ladder(name):
    top, bottom, unit, _, _ = LADDERS[name]
    nodes = [bottom] + [f"{name}{bit}" for bit in range(1, BITS)] + [top]
    lines = []
    for bit in range(BITS):
        units = 2**bit
        inner = [nodes[bit]] + [f"{name}{bit}_{n}" for n in range(1, units)] + [nodes[bit + 1]]
        lines.append(f"* segment {bit}, {units} unit{'s' if units > 1 else ''}")
        lines += [f"XR{name}{bit}_{n:02d} {inner[n + 1]} {inner[n]} VSS {unit}" for n in range(units)]
        lines.append(switch(name, bit, nodes[bit + 1], nodes[bit]))
    return lines


def netlist():
    assert abs(FOOT_UNIT_OHM / R2_UNIT_OHM / FOOT_RATIO - 1) < 0.005, "foot unit off FOOT_RATIO: resize it in ngspice"
    lines = [
        "* knit_slope: three 5-bit ladders, segment i of each shorted by its own switch when SLOPEi is high",
        "* written by spice/knit_slope.py; edit that script, not this file",
        ".subckt knit_slope R2A R2B FOOT LAD VSS " + " ".join(f"SLOPE{bit}" for bit in range(BITS)),
        "* lsb at the bottom and msb on top, as in knit_trim; code 16 is the untrimmed setting",
        f"* r2 unit {R2_UNIT_OHM:g} ohm at tt, 0.28% of r2, about 4.4 ppm/C of vref slope a code; 2 um wide for small contacts",
        f"* foot unit {FOOT_UNIT_OHM:g} ohm, {FOOT_RATIO:.4f} of the r2 unit, so a code leaves vref at 27 C in place",
        "* switch i is W0/2^i wide, so a closed switch keeps the same share of its segment at every bit",
        "* r2 switches: W0 26.8 um, a closed one keeps 2.9 to 3.1% of its segment at tt;",
        "* an open one passes at most 0.032% of the segment's current at ff, 85 C, 1.32 V (limit 1%)",
        "* r2a ladder, R2A to VSS",
        *ladder("A"),
        "* r2b ladder, R2B to VSS, equal to r2a",
        *ladder("B"),
        "* foot switches: W0 43.2 um, half the first cut's 86.4 um, whose closed switch kept 2.8 to 2.9%",
        "* and open switch passed at most 0.038% of its segment at ff, 85 C, 1.32 V (limit 1%); about",
        "* twice and half of those by scaling, the foot ladder's step row on the leaf holds the steps",
        "* foot ladder, FOOT to LAD, carries the branch current between r3 and knit_trim's top;",
        "* its sources sit up to about 70 mV above VSS on the trim ladder, which costs a little gate drive",
        *ladder("F"),
        ".ends knit_slope",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    pathlib.Path(__file__).with_name("knit_slope.spice").write_text(netlist())
