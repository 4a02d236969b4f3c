"""Draws knit_trim: the 6-bit rppd trim ladder and its six NMOS shunts.

The 68 units stand in two rows of 34, one size and one orientation, with a shorted dummy at
each row end. A channel between the rows holds the switches, each at its own segment's two
heads. Segments 2 to 5 are folded into U shapes whose two ends meet at one column of the
channel, below and above their switch. Segments 0 and 1 lie in the lower row beside each other;
switch 0 reaches the VSS head of segment 0 through a Metal2 plate over that unit, and switch 1
the far head of segment 1 through a Metal2 plate and a pad. The links that jump columns between
segments run in Metal2 and Metal3 from a segment's end head to the next segment's start head,
where the switches stand, so they stay out of every switch's loop and add the same resistance
at every code.

Columns, left to right: segment 5 (0 to 15, opening at 15), then segment 0, segment 1 and the
5 fixed units (16 to 19), segment 2 (20 to 21), segment 3 (22 to 25) and segment 4 (26 to 33).
VSS and LAD are on the lower side, TRIM0 to TRIM5 in order on the upper edge.
"""

import math
from pathlib import Path

import gdstk

from drawing import Drawing, farthest_from_ties, label, snap
from layers import (ACTIV, CONT, CUT, CUT_IN_ACTIV, CUT_PITCH, CUT_TO_GATE, EXTBLOCK, GATPOLY, METAL1,
                    METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT,
                    PSD, SALBLOCK, STRIP_M1, VIA, VIA1, VIA2, VIA_SPACE)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "knit_trim.gds"

# the ladder, as spice/knit_trim.py types it
UNIT_WIDTH = 4.0
UNIT_LENGTH = 3.135
BITS = 6
FIXED_UNITS = 5
SWITCH_LSB_UM = 96
SWITCH_L = 0.13
# the tallest finger the channel holds; a wider switch is drawn as more fingers of this width
FINGER_MAX = 12.0

# array (um)
PITCH = 5.0
COLUMNS = 34
CHANNEL = 16.0                      # lower row's top to upper row's bottom
BAND = 1.0                          # Metal1 head bands, beyond the kit's 0.13 um
HEAD_GAP = 0.13

# switch geometry (kit rules, um)
STRIP_PITCH = CUT + 2 * CUT_TO_GATE + SWITCH_L
EDGE = CUT_IN_ACTIV + CUT / 2       # Activ edge to the first strip's centre
ACTIV_BOTTOM = 1.63                 # above the lower row's top
ACTIV_TOP = ACTIV_BOTTOM + FINGER_MAX
GATE_BAR = (0.30, 0.66)             # poly bar above the Activ
ARRAY_SPACE = 0.29                  # V1.b1: arrays of more than three rows and columns
WIRE = 0.5

# rows (y of the body's lower edge)
LOW_BODY = -UNIT_LENGTH
HIGH_BODY = CHANNEL

# the string from VSS to LAD, (row, column) in order; "L" is the lower row, "U" the upper
SEGMENTS = [
    [("L", 16)],
    [("L", 17), ("L", 18)],
    [("U", 20), ("U", 21), ("L", 21), ("L", 20)],
    [("L", c) for c in range(22, 26)] + [("U", c) for c in range(25, 21, -1)],
    [("U", c) for c in range(26, 34)] + [("L", c) for c in range(33, 25, -1)],
    [("L", c) for c in range(15, -1, -1)] + [("U", c) for c in range(0, 16)],
]
FIXED = [("U", 16), ("U", 17), ("U", 18), ("U", 19), ("L", 19)]

# where each switch stands: a U segment's switch at its opening column, between its two
# heads; switches 0 and 1 above their lower heads, the other side through a Metal2 plate
SWITCH_COLUMN = {0: 16, 1: 17, 2: 20, 3: 22, 4: 26, 5: 15}
PLATE = {0: "vss", 1: ("L", 18)}


def switch_width(bit):
    return SWITCH_LSB_UM / 2**bit


# units

def column_x(column):
    return column * PITCH


def body_bottom(row):
    return LOW_BODY if row == "L" else HIGH_BODY


def head_band(row, side):
    """y range of a head's Metal1 band; side "in" faces the channel, "out" the rail."""
    low, high = body_bottom(row), body_bottom(row) + UNIT_LENGTH
    upper = (row == "L") == (side == "in")
    if upper:
        return high + HEAD_GAP, high + HEAD_GAP + BAND
    return low - HEAD_GAP - BAND, low - HEAD_GAP


def head_x(column):
    x = column_x(column)
    return x - UNIT_WIDTH / 2 + 0.02, x + UNIT_WIDTH / 2 - 0.02


def band(drawing, row, column, side, x_from=None, x_to=None):
    y0, y1 = head_band(row, side)
    x0, x1 = head_x(column)
    drawing.box(METAL1, x0 if x_from is None else x_from, y0, x1 if x_to is None else x_to, y1)


# the string and its nets

def string():
    """[(row, column, entry side, exit side, node in, node out)], VSS to LAD."""
    units = [place for segment in SEGMENTS for place in segment] + FIXED
    assert len(units) == 2**BITS - 1 + FIXED_UNITS
    assert len(set(units)) == len(units)
    walked, side, links = [], "out", []
    for k, (row, column) in enumerate(units):
        if k:
            prev_row, prev_column = units[k - 1]
            prev_exit = walked[-1][3]
            if prev_row == row and abs(prev_column - column) == 1:
                side = prev_exit
                links.append(("bridge", row, prev_exit, prev_column, column))
            elif prev_column == column:
                assert prev_exit == "in"
                side = "in"
                links.append(("crossing", column))
            else:
                assert prev_exit == "in", f"a jump must leave an inner head, at unit {k}"
                side = "in"
                links.append(("jump", (prev_row, prev_column), (row, column)))
        exit_side = "out" if side == "in" else "in"
        walked.append((row, column, side, exit_side, k, k + 1))
    return walked, links


def node_name(k):
    names = {0: "VSS", 2**BITS - 1 + FIXED_UNITS: "LAD", 2**BITS - 1: "FX"}
    names.update({2**bit - 1: f"S{bit}" for bit in range(1, BITS)})
    return names.get(k, f"N{k}")


def heads_by_node(walked):
    heads = {}
    for row, column, entry, exit_side, k_in, k_out in walked:
        heads.setdefault(k_in, []).append((row, column, entry))
        heads.setdefault(k_out, []).append((row, column, exit_side))
    return heads


# switches

class Switch:
    def __init__(self, bit):
        self.bit = bit
        self.width = switch_width(bit)
        self.fingers = max(1, math.ceil(self.width / FINGER_MAX - 1e-9))
        self.finger_w = snap(self.width / self.fingers)
        self.column = SWITCH_COLUMN[bit]
        self.plate = PLATE.get(bit)
        activ = 2 * EDGE + self.fingers * STRIP_PITCH
        self.left = snap(column_x(self.column) - activ / 2)
        self.right = snap(self.left + activ)
        self.top = ACTIV_TOP
        self.bottom = snap(ACTIV_TOP - self.finger_w)
        self.strips = [self.left + EDGE + j * STRIP_PITCH for j in range(self.fingers + 1)]

    @property
    def gate_x(self):
        return self.strips[0]

    def draw(self, drawing):
        lo_band = head_band("L", "in")[1]
        hi_band = head_band("U", "in")[0]
        drawing.box(ACTIV, self.left, self.bottom, self.right, self.top)
        # fingers up to the gate bar
        for j in range(self.fingers):
            x0 = self.strips[j] + CUT / 2 + CUT_TO_GATE
            drawing.box(GATPOLY, x0, self.bottom - 0.18, x0 + SWITCH_L, self.top + GATE_BAR[1])
        drawing.box(GATPOLY, self.gate_x - 0.15, self.top + GATE_BAR[0],
                    self.strips[-1] - CUT / 2 - CUT_TO_GATE, self.top + GATE_BAR[1])
        # source and drain strips: even ones down to the lower head, odd ones up, or onto a plate
        margin = drawing.cut_margin(self.finger_w, CUT, CUT_PITCH, CUT_IN_ACTIV)
        cut_low, cut_high = self.bottom + margin - 0.05, self.bottom + self.finger_w - margin + 0.05
        for j, x in enumerate(self.strips):
            drawing.cuts(CONT, x - CUT / 2, self.bottom, x + CUT / 2, self.top, CUT, CUT_PITCH, CUT_IN_ACTIV)
            if j % 2 == 0:
                drawing.box(METAL1, x - STRIP_M1 / 2, lo_band - 0.1, x + STRIP_M1 / 2, cut_high)
            elif self.plate is None:
                drawing.box(METAL1, x - STRIP_M1 / 2, cut_low, x + STRIP_M1 / 2, hi_band + 0.1)
            else:
                drawing.box(METAL1, x - STRIP_M1 / 2, cut_low, x + STRIP_M1 / 2, cut_high)
                drawing.cuts(VIA1, x - VIA / 2, cut_low, x + VIA / 2, cut_high, inset=0.05)
        # a bar joins the even strips above the lower head; under a short finger it is wide
        if self.bottom - 0.3 > lo_band + 0.3:
            xc = column_x(self.column)
            drawing.box(METAL1, min(self.left, xc - 1.6), lo_band - 0.1, max(self.right, xc + 1.6), self.bottom - 0.3)
        else:
            drawing.box(METAL1, self.left, lo_band - 0.1, self.right, self.bottom - 0.3)
        if self.plate is not None:
            drawing.box(METAL2, self.left + 0.2, self.bottom, self.right - 0.2, self.top)
        # gate contact above the first strip, then Metal2 and a Metal3 riser
        x = self.gate_x
        drawing.box(CONT, x - CUT / 2, self.top + 0.40, x + CUT / 2, self.top + 0.56)
        drawing.box(METAL1, x - 0.15, self.top + 0.33, x + 0.15, self.top + 0.84)
        drawing.box(VIA1, x - VIA / 2, self.top + 0.60, x + VIA / 2, self.top + 0.79)
        drawing.box(METAL2, x - 0.75, self.top + 0.50, x + 0.2, self.top + 0.90)
        drawing.box(VIA2, x - 0.6, self.top + 0.60, x - 0.6 + VIA, self.top + 0.79)
        return (x - 0.75, x - 0.25), self.top + 0.50


def via_stack(drawing, x0, y0, x1, y1, up_to=METAL2):
    drawing.cuts(VIA1, x0, y0, x1, y1)
    drawing.box(METAL2, x0, y0, x1, y1)
    if up_to == METAL3:
        drawing.cuts(VIA2, x0, y0, x1, y1)
        drawing.box(METAL3, x0, y0, x1, y1)


def draw():
    drawing = Drawing(size=VIA, pitch=VIA + VIA_SPACE, inset=0.05, array_pitch=VIA + ARRAY_SPACE)
    walked, links = string()
    heads = heads_by_node(walked)

    # units, with dummies at both row ends
    for row in ("L", "U"):
        for column in range(-1, COLUMNS + 1):
            drawing.rppd(column_x(column) - UNIT_WIDTH / 2, body_bottom(row), UNIT_WIDTH, UNIT_LENGTH)
    for row, column, entry, exit_side, _, _ in walked:
        band(drawing, row, column, entry)
        band(drawing, row, column, exit_side)

    # rails, edge straps and dummies
    x_low, x_high = column_x(-1) - UNIT_WIDTH / 2 - 2.9, column_x(COLUMNS) + UNIT_WIDTH / 2 + 2.9
    strap = 1.5
    low_rail = (LOW_BODY - HEAD_GAP - BAND - 0.42 - 1.2, LOW_BODY - HEAD_GAP - BAND - 0.42)
    high_rail = (HIGH_BODY + UNIT_LENGTH + HEAD_GAP + BAND + 0.32, HIGH_BODY + UNIT_LENGTH + HEAD_GAP + BAND + 1.52)
    ties = []
    for y0, y1 in (low_rail, high_rail):
        drawing.box(METAL1, x_low, y0, x_high, y1)
        a0, a1 = (y0 + y1) / 2 - 0.3, (y0 + y1) / 2 + 0.3
        drawing.box(ACTIV, x_low + 0.3, a0, x_high - 0.3, a1)
        drawing.box(PSD, x_low + 0.2, a0 - 0.1, x_high - 0.2, a1 + 0.1)
        drawing.cuts(CONT, x_low + 0.3, a0, x_high - 0.3, a1, CUT, 1.0, 0.1)
        ties.append((x_low + 0.3, a0, x_high - 0.3, a1))
    for x0 in (x_low, x_high - strap):
        drawing.box(METAL1, x0, low_rail[0], x0 + strap, high_rail[1])
    for row in ("L", "U"):
        for side in ("in", "out"):
            band(drawing, row, -1, side, x_from=x_low)
            band(drawing, row, COLUMNS, side, x_to=x_high)

    # links between units
    for link in links:
        if link[0] == "bridge":
            _, row, side, a, b = link
            band(drawing, row, min(a, b), side, x_to=head_x(max(a, b))[1])
        elif link[0] == "crossing":
            column = link[1]
            x0, x1 = head_x(column)
            drawing.box(METAL1, x0, head_band("L", "in")[0], x1, head_band("U", "in")[1])

    # segment 0's outer head is VSS: joined to the rail
    (row0, column0), = SEGMENTS[0]
    x0, x1 = head_x(column0)
    drawing.box(METAL1, x0, low_rail[0], x1, head_band(row0, "out")[1])

    # switches
    risers = {}
    switches = [Switch(bit) for bit in range(BITS)]
    for sw in switches:
        nodes = (2**sw.bit - 1, 2**(sw.bit + 1) - 1)
        lower = ("L", sw.column, "in")
        assert lower in heads[nodes[0]] or lower in heads[nodes[1]], f"switch {sw.bit} lower head"
        if sw.plate is None:
            upper = ("U", sw.column, "in")
            assert {lower, upper} <= set(heads[nodes[0]]) | set(heads[nodes[1]]), f"switch {sw.bit} heads"
            assert (lower in heads[nodes[0]]) != (upper in heads[nodes[0]])
        risers[sw.bit] = sw.draw(drawing)

    lo_in = head_band("L", "in")
    hi_in = head_band("U", "in")

    # switch 0: its plate runs down over segment 0 onto the VSS head and the rail
    sw0 = switches[0]
    assert ("L", sw0.column, "out") in heads[0]
    px0, px1 = sw0.left + 0.2, sw0.right - 0.2
    drawing.box(METAL2, px0, low_rail[0], px1, sw0.top)
    drawing.cuts(VIA1, x0 + 0.1, low_rail[0] + 0.1, x1 - 0.1, head_band("L", "out")[1] - 0.1)

    # switch 1: its plate reaches the far head of segment 1 through a pad at that head
    sw1 = switches[1]
    far_row, far_column = PLATE[1]
    assert (far_row, far_column, "in") in heads[3]
    fx0, fx1 = head_x(far_column)
    pad_top = lo_in[1] + 2.0
    drawing.box(METAL1, fx0 + 0.3, lo_in[0], fx1 - 0.3, pad_top)
    split = (fx0 + fx1) / 2
    drawing.box(METAL2, sw1.left + 0.2, sw1.bottom, split - 0.2, sw1.top)
    drawing.box(METAL2, fx0 + 0.3, lo_in[0] + 0.05, split - 0.2, sw1.top)
    drawing.cuts(VIA1, fx0 + 0.3, lo_in[0] + 0.05, split - 0.2, pad_top - 0.05)

    # jumps between segments: every one leaves the end head of a segment whose switch stands
    # there and lands on the start head of the next, so it stays out of the switch loops
    jumps = [link for link in links if link[0] == "jump"]
    for _, (row_a, col_a), (row_b, col_b) in jumps:
        xa0, xa1 = head_x(col_a)
        xb0, xb1 = head_x(col_b)
        if row_a == row_b == "L" and abs(col_a - col_b) > 2:
            # long: Metal3 over the lower row's bodies
            for xl, xh in ((xa0, xa1), (xb0, xb1)):
                via_stack(drawing, xl + 0.3, lo_in[0] + 0.05, xh - 0.3, lo_in[1] - 0.05, METAL3)
                drawing.box(METAL3, xl + 0.3, LOW_BODY + 0.6, xh - 0.3, lo_in[1] - 0.05)
            left, right = sorted((xa0 + 0.3, xb0 + 0.3))
            drawing.box(METAL3, left, LOW_BODY + 0.6, max(xa1, xb1) - 0.3, LOW_BODY + 2.1)
        elif row_a == row_b:
            y0, y1 = (lo_in if row_a == "L" else hi_in)
            for xl, xh in ((xa0, xa1), (xb0, xb1)):
                drawing.cuts(VIA1, xl + 0.3, y0 + 0.05, xh - 0.3, y1 - 0.05)
            drawing.box(METAL2, min(xa0, xb0) + 0.3, y0 + 0.05, max(xa1, xb1) - 0.3, y1 - 0.05)
        else:
            # across the channel: up beside the pad of segment 1, then along the upper heads
            assert row_a == "L" and row_b == "U" and (row_a, col_a) == PLATE[1]
            vx0, vx1 = split + 0.2, xa1 - 0.3
            drawing.cuts(VIA1, vx0, lo_in[0] + 0.05, vx1, pad_top - 0.05)
            drawing.box(METAL2, vx0, lo_in[0] + 0.05, vx1, hi_in[1] - 0.05)
            drawing.box(METAL2, vx0, hi_in[0] + 0.05, xb1 - 0.3, hi_in[1] - 0.05)
            drawing.cuts(VIA1, xb0 + 0.3, hi_in[0] + 0.05, xb1 - 0.3, hi_in[1] - 0.05)

    # trim pins on the upper edge, in order: TRIM5's riser turns right through Metal2 above the rail
    top = high_rail[1] + 2.0
    jog = (high_rail[1] + 0.5, high_rail[1] + 1.0)
    pins = {}
    for bit, ((rx0, rx1), ry) in risers.items():
        if bit == BITS - 1:
            last = max(risers[b][0][1] for b in range(BITS - 1))
            px = last + 4.0
            drawing.box(METAL3, rx0, ry, rx1, jog[1])
            drawing.box(METAL2, rx0, jog[0], px + 0.25, jog[1])
            drawing.box(VIA2, rx0 + 0.155, jog[0] + 0.155, rx0 + 0.155 + VIA, jog[0] + 0.155 + VIA)
            drawing.box(VIA2, px - 0.095, jog[0] + 0.155, px + 0.095, jog[0] + 0.155 + VIA)
            drawing.box(METAL3, px - 0.25, jog[0], px + 0.25, top)
            pins[f"TRIM{bit}"] = (METAL3_PIN, METAL3_TEXT, px - 0.25, top - 0.8, px + 0.25, top)
        else:
            drawing.box(METAL3, rx0, ry, rx1, top)
            pins[f"TRIM{bit}"] = (METAL3_PIN, METAL3_TEXT, rx0, top - 0.8, rx1, top)
    order = sorted(pins, key=lambda name: pins[name][2])
    assert order == [f"TRIM{bit}" for bit in range(BITS)], order

    # LAD through Metal2 over the lower rail to the lower edge; VSS on the rail
    (lad_row, lad_column, lad_side), = heads[2**BITS - 1 + FIXED_UNITS]
    assert (lad_row, lad_side) == ("L", "out")
    lx0, lx1 = head_x(lad_column)
    bottom = low_rail[0] - 1.5
    ly0, ly1 = head_band("L", "out")
    drawing.cuts(VIA1, lx0 + 0.3, ly0 + 0.05, lx1 - 0.3, ly1 - 0.05)
    drawing.box(METAL2, lx0 + 0.3, bottom, lx1 - 0.3, ly1 - 0.05)
    pins["LAD"] = (METAL2_PIN, METAL2_TEXT, lx0 + 0.3, bottom, lx1 - 0.3, bottom + 0.8)
    pins["VSS"] = (METAL1_PIN, METAL1_TEXT, x_low, low_rail[0], x_low + strap, low_rail[1])

    n_areas = [(sw.left, sw.bottom, sw.right, sw.top) for sw in switches]
    return drawing, pins, n_areas, ties, switches


def main():
    drawing, pins, n_areas, ties, switches = draw()
    library = gdstk.Library("knit_trim", unit=1e-6, precision=1e-9)
    cell = library.new_cell("knit_trim")
    drawing.write(cell, {METAL1, METAL2, METAL3, ACTIV, GATPOLY, PSD, EXTBLOCK, SALBLOCK})
    for name, (pin, text, x0, y0, x1, y1) in pins.items():
        label(cell, (pin, text), name, (x0 + x1) / 2, (y0 + y1) / 2, (x1 - x0) / 2, (y1 - y0) / 2)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)

    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
    print(f"width_um = {x1 - x0:.2f}")
    print(f"height_um = {y1 - y0:.2f}")
    print(f"units = {2**BITS - 1 + FIXED_UNITS}")
    print("dummies = 4")
    for sw in switches:
        print(f"switch{sw.bit}_w_um = {sw.width:g}")
        print(f"switch{sw.bit}_fingers = {sw.fingers}")
    print(f"lub_distance_max_um = {farthest_from_ties(n_areas, ties):.2f}")


if __name__ == "__main__":
    main()
