"""Writes knit_npn.spice: the 1:8 diode array as separate npn13G2 units.

The kit draws one area error per npn13G2 instance, and copies made with m share
that draw, so every unit is its own instance.
"""

import pathlib

Q1_UNITS = 48
Q2_UNITS = 384


def netlist():
    lines = [
        "* knit_npn: Q1 (48 units) and Q2 (384 units), npn13G2 Nx=1 each",
        "* written by spice/knit_npn.py; edit that script, not this file",
        ".subckt knit_npn VA VQ2 VSS",
        "* q1, 48 units at about 34 nA each",
        "* self-heating off: 20 nW heats a unit by under 1 mK, and its thermal node stalls the operating point",
    ]
    lines += [f"XQ1_{n:03d} VA VA VSS VSS npn13G2 Nx=1 selft=0" for n in range(Q1_UNITS)]
    lines.append("* q2, 384 units, eight times the area of q1")
    lines += [f"XQ2_{n:03d} VQ2 VQ2 VSS VSS npn13G2 Nx=1 selft=0" for n in range(Q2_UNITS)]
    lines.append(".ends knit_npn")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    pathlib.Path(__file__).with_name("knit_npn.spice").write_text(netlist())
