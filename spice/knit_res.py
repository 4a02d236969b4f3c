"""Writes knit_res.spice: the core resistors as strings of one rppd unit."""

import pathlib

UNIT = "rppd w=2u l=32u"
R1_UNITS = 8
R2_UNITS = 65
R3_UNITS = 36


def string(name, top, bottom, count):
    nodes = [top] + [f"{name.lower()}_{n}" for n in range(1, count)] + [bottom]
    return [f"X{name}_{n:02d} {nodes[n]} {nodes[n + 1]} VSS {UNIT}" for n in range(count)]


def netlist():
    lines = [
        "* knit_res: R1, R2a, R2b and R3 of the core, one 4.17 kohm rppd unit throughout",
        "* written by spice/knit_res.py; edit that script, not this file",
        ".subckt knit_res VA VB VQ2 VREF LAD VSS R2A R2B",
        f"* r1, {R1_UNITS} units: vt ln8 across it sets the ptat part, about 1.6 uA",
        *string("R1", "VB", "VQ2", R1_UNITS),
        f"* r2a and r2b, {R2_UNITS} units each over a slope ladder: r2/r1 balances the kit's vbe slope at 34 nA a unit",
        "* a ladder at slope code 16 (about 12.32 kohm) stands in for three units (12.51 kohm)",
        *string("R2A", "VA", "R2A", R2_UNITS),
        *string("R2B", "VB", "R2B", R2_UNITS),
        f"* r3, {R3_UNITS} units above the trim ladder: 600 mV at code 32 with the foot ladder's 3.8 kohm at slope code 16",
        *string("R3", "VREF", "LAD", R3_UNITS),
        ".ends knit_res",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    pathlib.Path(__file__).with_name("knit_res.spice").write_text(netlist())
