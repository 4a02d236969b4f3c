"""Writes knit_trim.spice: the 6-bit binary ladder at the bottom of R3."""

import pathlib

UNIT = "rppd w=4u l=3.135u"
BITS = 6
FIXED_UNITS = 5
SWITCH_LSB_UM = 96
SWITCH_LSB_FINGERS = 8


def switch(bit, drain, source):
    width = SWITCH_LSB_UM / 2**bit
    fingers = max(1, SWITCH_LSB_FINGERS >> bit)
    return f"XS{bit} {drain} TRIM{bit} {source} VSS sg13_lv_nmos w={width:g}u l=0.13u ng={fingers}"


def netlist():
    lines = [
        "* knit_trim: segment i holds 2^i units and is shorted by switch i when TRIMi is high",
        "* written by spice/knit_trim.py; edit that script, not this file",
        ".subckt knit_trim LAD VSS " + " ".join(f"TRIM{bit}" for bit in range(BITS)),
        "* unit near 221 ohm at tt and 27 C, 4 um wide so its contacts stay within 8% of it",
        "* 3.135 um long, so the largest step stays under 0.8 mV where a closed switch keeps least (ff, 1.32 V, 0 C)",
        "* switch i is W0/2^i wide, so every shorted segment keeps 3% of itself and the steps stay equal",
        "* lsb at VSS and msb on top: a switch that loses gate drive shortens a carry step",
    ]
    nodes = ["VSS"] + [f"S{bit}" for bit in range(1, BITS)] + ["FX" if FIXED_UNITS else "LAD"]
    for bit in range(BITS):
        units = 2**bit
        inner = [nodes[bit]] + [f"S{bit}_{n}" for n in range(1, units)] + [nodes[bit + 1]]
        lines.append(f"* segment {bit}, {units} units")
        lines += [f"XR{bit}_{n:02d} {inner[n + 1]} {inner[n]} VSS {UNIT}" for n in range(units)]
        lines.append(switch(bit, nodes[bit + 1], nodes[bit]))
    if FIXED_UNITS:
        lines.append(f"* {FIXED_UNITS} fixed units centre code 32 on 600 mV")
        inner = ["FX"] + [f"F_{n}" for n in range(1, FIXED_UNITS)] + ["LAD"]
        lines += [f"XRF_{n:02d} {inner[n + 1]} {inner[n]} VSS {UNIT}" for n in range(FIXED_UNITS)]
    lines.append(".ends knit_trim")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    pathlib.Path(__file__).with_name("knit_trim.spice").write_text(netlist())
