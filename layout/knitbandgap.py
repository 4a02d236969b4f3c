"""Assembles knitbandgap from the nine drawn leaves.

Every wire is a straight piece drawn here: Metal4 runs vertically and Metal5 horizontally. Each
leaf port rises on a via stack to a Metal4 branch, and the branches of one net meet on a Metal5
trunk in the channel between the lower leaves and the diodes and resistors. VREF, PD and
TRIM0 to TRIM5 leave on Metal4 to the bottom edge. VDD is a Metal5 rail under the trunks, and VSS
a Metal5 rail along the bottom edge, a trunk among the others and a Metal4 strap on each side over
the substrate ring; both supplies reach the left and right edges.
"""

from pathlib import Path

import gdstk

from drawing import Drawing, label, snap
from layers import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL4_PIN, METAL4_TEXT, METAL5,
                    METAL5_PIN, METAL5_TEXT, PR_BOUNDARY, PSD, VIA, VIA1, VIA2, VIA3, VIA4)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = GDS / "knitbandgap.gds"

# the slope ladders take a row of their own along the lower edge; the lower leaves stand on
# it, and the channel and the diodes and resistors above make room for four more trunks
SLOPE_ROW = 40.0
CHANNEL = SLOPE_ROW + 4.8

WIDTH = 384.0
HEIGHT = 382.0 + CHANNEL

# origin, quarter turns and reflection about the x axis, applied as reflection, turn, shift
PLACEMENT = {
    "knit_slope": (18.2, 10.0, 0, False),
    "knit_bias": (6.1, 10.1 + SLOPE_ROW, 0, False),
    "knit_startup": (105.1, 60.0 + SLOPE_ROW, 0, False),
    "knit_pair": (54.79, 111.3 + SLOPE_ROW, 0, False),
    "knit_mirror": (176.88, 110.89 + SLOPE_ROW, 0, False),
    "knit_amp": (250.2, 10.6 + SLOPE_ROW, 0, False),
    "knit_npn": (178.85, 168.33 + CHANNEL, 2, True),
    "knit_res": (255.95, 266.75 + CHANNEL, 0, False),
    "knit_trim": (333.1, 203.6 + CHANNEL, 1, True),
}

METALS = (METAL1, METAL2, METAL3, METAL4, METAL5)
VIAS = (VIA1, VIA2, VIA3, VIA4)
M1, M2, M3, M4, M5 = range(5)

# wires stay under 0.39 um so the wide-line spacing never applies between them
WIRE = 0.36
PAD = 0.38
RAIL = 3.0
STRAP = 2.0

# supplies and substrate ring
VSS_RAIL_Y = 5.0
VDD_RAIL_Y = 135.5 + SLOPE_ROW
VSS_TRUNK_Y = 147.6 + CHANNEL
RING = 1.0
RING_INSET = 0.6
STRAP_X = (1.6, WIDTH - 1.6)

# signal trunks in the channel, bottom to top
TRUNKS = {
    "R2B": 139.0 + SLOPE_ROW,
    "R2A": 140.2 + SLOPE_ROW,
    "FOOT": 141.4 + SLOPE_ROW,
    "LAD": 142.6 + SLOPE_ROW,
    "TAIL": 139.0 + CHANNEL,
    "DN": 140.2 + CHANNEL,
    "DP": 141.4 + CHANNEL,
    "NB": 142.6 + CHANNEL,
    "SU": 143.8 + CHANNEL,
    "PDB": 145.0 + CHANNEL,
    "VG": 146.2 + CHANNEL,
    "VREF": 149.2 + CHANNEL,
    "VB": 150.4 + CHANNEL,
    "VA": 151.6 + CHANNEL,
    "VQ2": 152.8 + CHANNEL,
}

# leaf ports that rise to a trunk: net, leaf, leaf coordinates of the via stack, metal of the port
TAPS = [
    ("TAIL", "knit_pair", -33.5, 4.5, M3),
    ("TAIL", "knit_amp", 35.7, 82.75, M2),
    ("DN", "knit_pair", 36.5, 8.5, M3),
    ("DN", "knit_amp", 11.98, 107.7, M1),
    ("DP", "knit_pair", -36.5, 12.0, M3),
    ("DP", "knit_amp", 0.6, 99.0, M3),
    ("NB", "knit_bias", 50.5, 33.6, M2),
    ("NB", "knit_startup", 3.0, 2.2, M2),
    ("NB", "knit_amp", 45.0, 87.53, M1),
    ("SU", "knit_bias", 49.0, 34.4, M2),
    ("SU", "knit_startup", 4.0, 2.8, M2),
    ("PDB", "knit_bias", 47.5, 36.8, M2),
    ("PDB", "knit_startup", 5.0, 5.8, M2),
    ("PDB", "knit_mirror", 3.8, 17.24, M1),
    ("PDB", "knit_amp", 59.84, 88.4, M1),
    ("VG", "knit_mirror", 0.0, 15.33, M1),
    ("VG", "knit_amp", 76.0, 112.0, M3),
    ("VREF", "knit_mirror", 60.2, 11.0, M2),
    ("VREF", "knit_res", -62.5, -111.0, M1),
    ("VB", "knit_pair", -39.5, 18.0, M3),
    ("VB", "knit_startup", 1.0, 1.0, M2),
    ("VB", "knit_mirror", 61.2, 7.0, M2),
    ("VB", "knit_res", -60.5, -111.0, M1),
    ("VA", "knit_pair", 39.5, 17.0, M3),
    ("VA", "knit_startup", 6.0, 12.0, M2),
    ("VA", "knit_mirror", 62.2, 3.0, M2),
    ("VA", "knit_res", -61.5, -111.0, M1),
    ("VQ2", "knit_startup", 2.0, 1.6, M2),
    ("R2A", "knit_res", -65.5, -111.0, M1),
    ("R2B", "knit_res", -66.5, -111.0, M1),
    ("VSS", "knit_pair", -48.29, 0.0, M1),
    ("VSS", "knit_res", -59.5, -111.0, M1),
    ("VSS", "knit_trim", -9.15, -5.3, M1),
    ("VDD", "knit_bias", 2.5, 48.1, M1),
    ("VDD", "knit_startup", 0.0, 12.9, M1),
    ("VDD", "knit_mirror", -60.57, 7.0, M2),
    ("VDD", "knit_amp", 1.5, 121.1, M1),
]

# ports that drop to the bottom VSS rail; the slope ladders' ring sits under the bias's drop
DROPS = [
    ("knit_slope", -11.7, 0.6, M1),
    ("knit_bias", 0.4, 25.35, M1),
    ("knit_startup", -0.5, -8.1, M1),
    ("knit_amp", 1.5, 78.3, M1),
]

# VREF and PD leave on Metal4, the trim bits on Metal3 to a column each right of the ladder
VREF_COLUMN_X = 244.0
PD_TAP = ("knit_bias", 14.0, 36.0, M2)
TRIM_TAPS = [(f"TRIM{bit}", x) for bit, x in enumerate((77.46, 83.48, 98.99, 109.25, 129.25, 133.5))]
TRIM_TAP_Y = 23.3
TRIM_COLUMN_X = 359.0
TRIM_PITCH = 4.0

# the slope ladders' upper ends leave their right edge on Metal3, each to a column of its own;
# the slope bits drop from the lower edge
SLOPE_ENDS = [("FOOT", 192.35, 7.38, 214.0), ("LAD", 192.35, 1.85, 215.0),
              ("R2A", 192.35, 25.01, 212.0), ("R2B", 192.35, 25.81, 213.0)]
SLOPE_TAPS = [(f"SLOPE{bit}", x) for bit, x in enumerate((19.14, 33.14, 47.14, 61.14, 75.14))]
SLOPE_TAP_Y = 0.4

# the diodes' buses are Metal4 along the array's lower edge, VA below VQ2
NPN_VA_X = -1.2
NPN_VQ2_X = -3.2
NPN_VA_Y = -12.33
NPN_VQ2_Y = -8.33
NPN_VSS = (-4.35, -2.33)
NPN_VSS_X = 186.5

# VQ2 leaves the resistors' upper end on Metal5 for the gap beside the array
RES_VQ2 = (-60.5, 75.0)
VQ2_GAP_X = 188.0

# R3's lower end goes down over the resistors to the foot ladder's trunk, and the trim ladder's
# top to the foot ladder's lower end, clear of the amplifier's output and the ladder's VSS
RES_LAD = (60.5, 110.0)
TRIM_LAD = (95.0, -3.8)


def transform(leaf, x, y):
    x0, y0, turns, reflect = PLACEMENT[leaf]
    if reflect:
        y = -y
    for _ in range(turns % 4):
        x, y = -y, x
    return snap(x0 + x), snap(y0 + y)


def stack(drawing, x, y, bottom, top):
    """Vias from the port's metal up, with a pad on every metal above it."""
    for level in range(bottom, top):
        drawing.via(VIAS[level], x, y)
        drawing.box(METALS[level + 1], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def wire(drawing, level, x0, y0, x1, y1, width=WIRE):
    """A straight piece from one point to another, its ends past both points by half its width."""
    half = width / 2
    drawing.box(METALS[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def branch(drawing, x, y, trunk_y):
    """A Metal4 branch from a stack's top at (x, y) to its trunk, and the via onto the trunk."""
    wire(drawing, M4, x, y, x, trunk_y)
    stack(drawing, x, trunk_y, M4, M5)


def substrate_ring(drawing):
    inner = RING_INSET + RING
    for x0, y0, x1, y1 in ((RING_INSET, RING_INSET, WIDTH - RING_INSET, inner),
                           (RING_INSET, HEIGHT - inner, WIDTH - RING_INSET, HEIGHT - RING_INSET),
                           (RING_INSET, RING_INSET, inner, HEIGHT - RING_INSET),
                           (WIDTH - inner, RING_INSET, WIDTH - RING_INSET, HEIGHT - RING_INSET)):
        drawing.box(ACTIV, x0, y0, x1, y1)
        drawing.box(METAL1, x0, y0, x1, y1)
        drawing.box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    # contacts along each side, clear of the corners where the sides overlap
    for x0, y0, x1, y1 in ((inner, RING_INSET, WIDTH - inner, inner),
                           (inner, HEIGHT - inner, WIDTH - inner, HEIGHT - RING_INSET),
                           (RING_INSET, inner, inner, HEIGHT - inner),
                           (WIDTH - inner, inner, WIDTH - RING_INSET, HEIGHT - inner)):
        drawing.cuts(CONT, x0, y0, x1, y1)


def supplies(drawing, cell):
    # rails to both edges, straps over the ring's sides
    for y in (VSS_RAIL_Y, VDD_RAIL_Y):
        wire(drawing, M5, RAIL / 2, y, WIDTH - RAIL / 2, y, RAIL)
    wire(drawing, M5, STRAP, VSS_TRUNK_Y, WIDTH - STRAP, VSS_TRUNK_Y, 1.0)
    for x in STRAP_X:
        drawing.box(METAL4, x - STRAP / 2, RING_INSET, x + STRAP / 2, HEIGHT - RING_INSET)
        for y in (VSS_RAIL_Y, VSS_TRUNK_Y):
            stack(drawing, x, y, M4, M5)
        tie_x = x - STRAP / 2 + RING_INSET if x < WIDTH / 2 else x + STRAP / 2 - RING_INSET
        for step in range(1, int(HEIGHT / 20)):
            stack(drawing, snap(tie_x), 20.0 * step, M1, M4)

    for name, y in (("VSS", VSS_RAIL_Y), ("VDD", VDD_RAIL_Y)):
        for x in (0.5, WIDTH - 0.5):
            label(cell, (METAL5_PIN, METAL5_TEXT), name, x, y, 0.5, RAIL / 2)


def signals(drawing):
    trunk_ends = {}
    for net, leaf, x, y, level in TAPS:
        px, py = transform(leaf, x, y)
        stack(drawing, px, py, level, M4)
        trunk_y = VSS_TRUNK_Y if net == "VSS" else VDD_RAIL_Y if net == "VDD" else TRUNKS[net]
        branch(drawing, px, py, trunk_y)
        trunk_ends.setdefault(net, []).append(px)

    for leaf, x, y, level in DROPS:
        px, py = transform(leaf, x, y)
        stack(drawing, px, py, level, M4)
        branch(drawing, px, py, VSS_RAIL_Y)

    # diodes: VA straight down, VQ2 over the VA bus on Metal5, VSS out to the gap first
    va_x, va_y = transform("knit_npn", NPN_VA_X, NPN_VA_Y)
    branch(drawing, va_x, va_y, TRUNKS["VA"])
    trunk_ends["VA"].append(va_x)
    q2_x, q2_y = transform("knit_npn", NPN_VQ2_X, NPN_VQ2_Y)
    stack(drawing, q2_x, q2_y, M4, M5)
    wire(drawing, M5, q2_x, q2_y, q2_x, TRUNKS["VQ2"])
    trunk_ends["VQ2"].append(q2_x)
    vss_x, vss_y = transform("knit_npn", *NPN_VSS)
    stack(drawing, vss_x, vss_y, M1, M3)
    wire(drawing, M3, vss_x, vss_y, NPN_VSS_X, vss_y)
    stack(drawing, NPN_VSS_X, vss_y, M3, M4)
    branch(drawing, NPN_VSS_X, vss_y, VSS_TRUNK_Y)

    # VQ2 from the top of R1
    r1_x, r1_y = transform("knit_res", *RES_VQ2)
    stack(drawing, r1_x, r1_y, M1, M5)
    wire(drawing, M5, r1_x, r1_y, VQ2_GAP_X, r1_y)
    stack(drawing, VQ2_GAP_X, r1_y, M4, M5)
    branch(drawing, VQ2_GAP_X, r1_y, TRUNKS["VQ2"])
    trunk_ends["VQ2"].append(VQ2_GAP_X)

    # R3's lower end and the trim ladder's top, to either end of the foot ladder
    r3_x, r3_y = transform("knit_res", *RES_LAD)
    stack(drawing, r3_x, r3_y, M1, M4)
    branch(drawing, r3_x, r3_y, TRUNKS["FOOT"])
    ladder_x, ladder_y = transform("knit_trim", *TRIM_LAD)
    stack(drawing, ladder_x, ladder_y, M2, M4)
    branch(drawing, ladder_x, ladder_y, TRUNKS["LAD"])

    # slope ladders' ends
    for net, x, y, column in SLOPE_ENDS:
        px, py = transform("knit_slope", x, y)
        stack(drawing, px, py, M2, M3)
        wire(drawing, M3, px, py, column, py)
        stack(drawing, column, py, M3, M4)
        branch(drawing, column, py, TRUNKS[net])
        trunk_ends.setdefault(net, []).append(column)
    trunk_ends["FOOT"].append(r3_x)
    trunk_ends["LAD"].append(ladder_x)

    # VREF to its pin
    trunk_ends["VREF"].append(VREF_COLUMN_X)
    stack(drawing, VREF_COLUMN_X, TRUNKS["VREF"], M4, M5)
    wire(drawing, M4, VREF_COLUMN_X, PAD / 2, VREF_COLUMN_X, TRUNKS["VREF"], PAD)

    for net, xs in trunk_ends.items():
        y = VSS_TRUNK_Y if net == "VSS" else VDD_RAIL_Y if net == "VDD" else TRUNKS[net]
        if net not in ("VSS", "VDD"):
            wire(drawing, M5, min(xs), y, max(xs), y)


def pins(drawing, cell):
    # the pins' wires are as wide as the pads of their stacks, so each run reaches its stack whole
    pin = (METAL4_PIN, METAL4_TEXT)
    half = PAD / 2
    label(cell, pin, "VREF", VREF_COLUMN_X, half, half)

    pd_x, pd_y = transform(*PD_TAP[:3])
    stack(drawing, pd_x, pd_y, PD_TAP[3], M4)
    wire(drawing, M4, pd_x, half, pd_x, pd_y, PAD)
    label(cell, pin, "PD", pd_x, half, half)

    for bit, (name, x) in enumerate(TRIM_TAPS):
        tap_x, tap_y = transform("knit_trim", x, TRIM_TAP_Y)
        column = TRIM_COLUMN_X + bit * TRIM_PITCH
        wire(drawing, M3, tap_x, tap_y, column, tap_y)
        stack(drawing, column, tap_y, M3, M4)
        wire(drawing, M4, column, half, column, tap_y, PAD)
        label(cell, pin, name, column, half, half)

    for name, x in SLOPE_TAPS:
        tap_x, tap_y = transform("knit_slope", x, SLOPE_TAP_Y)
        stack(drawing, tap_x, tap_y, M3, M4)
        wire(drawing, M4, tap_x, half, tap_x, tap_y, PAD)
        label(cell, pin, name, tap_x, half, half)


def main():
    library = gdstk.Library("knitbandgap", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("knitbandgap")
    for leaf, (x, y, turns, reflect) in PLACEMENT.items():
        leaf_library = gdstk.read_gds(GDS / f"{leaf}.gds")
        for cell in leaf_library.cells:
            if cell.name not in {existing.name for existing in library.cells}:
                library.add(cell)
        leaf_cell = next(cell for cell in leaf_library.top_level() if cell.name == leaf)
        top.add(gdstk.Reference(leaf_cell, (x, y), rotation=turns * 1.5707963267948966, x_reflection=reflect))

    drawing = Drawing(size=0.16, pitch=0.36, inset=0.07, via=VIA)
    substrate_ring(drawing)
    supplies(drawing, top)
    signals(drawing)
    pins(drawing, top)
    drawing.box(PR_BOUNDARY, 0, 0, WIDTH, HEIGHT)
    drawing.write(top, merged=set(METALS))
    library.add(top)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)

    print(f"area_um2 = {WIDTH * HEIGHT:.1f}")
    print(f"width_um = {WIDTH:.3f}")
    print(f"height_um = {HEIGHT:.3f}")


if __name__ == "__main__":
    main()
