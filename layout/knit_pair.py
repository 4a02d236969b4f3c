import math
from pathlib import Path

import gdstk
import numpy as np

from drawing import Drawing, farthest_from_ties, label
from layers import (ACTIV, CONT, CUT, CUT_IN_ACTIV, CUT_M1_END, CUT_PITCH, CUT_TO_GATE, EDGE_STRIP, GATE_END,
                    GATPOLY, INNER_STRIP, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL3, METAL3_PIN,
                    METAL3_TEXT, PSD, STRIP_M1, VIA, VIA1, VIA2, VIA_INSET, VIA_PITCH)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "knit_pair.gds"

# fingers (um)
FINGER_W = 15.0
FINGER_L = 15.0
BUS_OVERHANG = 0.5

ROW_LENGTH = 4 * FINGER_L + 3 * INNER_STRIP + 2 * EDGE_STRIP
DUMMY_GAP = 0.3
DUMMY_LENGTH = 2 * EDGE_STRIP + FINGER_L

# distances from the row's inner Activ edge (u), outward from the middle tie
ROW_GAP = 1.3
HEAD_END = 15.6
HEAD_CUT = (15.25, 15.41)
PAD = (15.20, 15.46)
STUB_HALF = 1.0
STUB_END = 18.3
TAIL_BUS = (3.0, 4.0)
NEAR_BUS = (7.0, 8.0)
FAR_BUS = (11.0, 12.0)
INNER_GATE_BUS = (16.0, 16.8)
OUTER_GATE_BUS = (17.4, 18.2)
RING_U = (19.0, 19.8)
TIE_HALF = 0.4
TIE_M1_HALF = 0.3
PSD_OVER = 0.1

# metal3 risers over the dummies, left and right
TAIL_X = 33.5
DRAIN_X = 36.5
GATE_X = 39.5
RISER_HALF = 0.5

# bottom row, left to right. The top row is its 180 degree image, in which A and B swap,
# so every wire of XMP has a congruent twin on XMN.
ROW = "ABBA"
NETS = {"A": ("INP", "DP"), "B": ("INN", "DN")}


def row_y(u):
    return -(ROW_GAP + u)


def draw_bottom_half(drawing):
    left = -ROW_LENGTH / 2
    strips = [left + CUT_IN_ACTIV + CUT / 2]
    gates = []
    x = left + EDGE_STRIP
    for _ in ROW:
        gates.append((x, x + FINGER_L))
        x += FINGER_L
        width = INNER_STRIP if len(gates) < len(ROW) else EDGE_STRIP
        centre = x + CUT_TO_GATE + CUT / 2
        strips.append(centre)
        x += width

    # unlike neighbours share a source, so the strips run D S D S D
    strip_nets = []
    for index in range(len(strips)):
        if index % 2:
            strip_nets.append("TAIL")
        else:
            strip_nets.append(NETS[ROW[min(index, len(ROW) - 1)]][1])

    # active and gates
    drawing.box(ACTIV, left, row_y(0), left + ROW_LENGTH, row_y(FINGER_W))
    for x0, x1 in gates:
        drawing.box(GATPOLY, x0, row_y(-GATE_END), x1, row_y(HEAD_END))

    # source and drain strips
    strip_end = drawing.cut_margin(FINGER_W) - CUT_M1_END
    pad_end = drawing.cut_margin(FINGER_L) - CUT_M1_END
    for centre in strips:
        drawing.cuts(CONT, centre - CUT / 2, row_y(FINGER_W), centre + CUT / 2, row_y(0))
        drawing.box(METAL1, centre - STRIP_M1 / 2, row_y(strip_end),
                    centre + STRIP_M1 / 2, row_y(FINGER_W - strip_end))

    # drain and tail buses on metal2
    buses = {"TAIL": TAIL_BUS, "DP": NEAR_BUS, "DN": FAR_BUS}
    for net, (u0, u1) in buses.items():
        xs = [c for c, n in zip(strips, strip_nets) if n == net]
        for centre in xs:
            drawing.cuts(VIA1, centre - VIA / 2, row_y(u1), centre + VIA / 2, row_y(u0),
                         VIA, VIA_PITCH, VIA_INSET)
    drawing.box(METAL2, -TAIL_X - RISER_HALF, row_y(TAIL_BUS[0]), TAIL_X + RISER_HALF, row_y(TAIL_BUS[1]))
    dp_strips = [c for c, n in zip(strips, strip_nets) if n == "DP"]
    dn_strips = [c for c, n in zip(strips, strip_nets) if n == "DN"]
    drawing.box(METAL2, -DRAIN_X - RISER_HALF, row_y(NEAR_BUS[0]),
                max(dp_strips) + BUS_OVERHANG, row_y(NEAR_BUS[1]))
    drawing.box(METAL2, min(dn_strips) - BUS_OVERHANG, row_y(FAR_BUS[0]),
                DRAIN_X + RISER_HALF, row_y(FAR_BUS[1]))

    # gate heads, stubs and buses
    gate_buses = {"INP": INNER_GATE_BUS, "INN": OUTER_GATE_BUS}
    for (x0, x1), finger in zip(gates, ROW):
        centre = (x0 + x1) / 2
        drawing.cuts(CONT, x0, row_y(HEAD_CUT[1]), x1, row_y(HEAD_CUT[0]))
        drawing.box(METAL1, x0 + pad_end, row_y(PAD[0]), x1 - pad_end, row_y(PAD[1]))
        drawing.box(METAL1, centre - STUB_HALF, row_y(PAD[0]), centre + STUB_HALF, row_y(STUB_END))
        u0, u1 = gate_buses[NETS[finger][0]]
        drawing.cuts(VIA1, centre - STUB_HALF, row_y(u1), centre + STUB_HALF, row_y(u0),
                     VIA, VIA_PITCH, VIA_INSET)
    a_centres = [(x0 + x1) / 2 for (x0, x1), f in zip(gates, ROW) if f == "A"]
    b_centres = [(x0 + x1) / 2 for (x0, x1), f in zip(gates, ROW) if f == "B"]
    drawing.box(METAL2, -GATE_X - RISER_HALF, row_y(INNER_GATE_BUS[0]),
                max(a_centres) + STUB_HALF, row_y(INNER_GATE_BUS[1]))
    drawing.box(METAL2, min(b_centres) - STUB_HALF, row_y(OUTER_GATE_BUS[0]),
                GATE_X + RISER_HALF, row_y(OUTER_GATE_BUS[1]))

    # dummies on Activ of their own, because one that shared an edge drain would hang on DP or DN
    for side in (-1, 1):
        inner = side * (ROW_LENGTH / 2 + DUMMY_GAP)
        outer = side * (ROW_LENGTH / 2 + DUMMY_GAP + DUMMY_LENGTH)
        x0, x1 = sorted((inner, outer))
        drawing.box(ACTIV, x0, row_y(0), x1, row_y(FINGER_W))
        g0, g1 = x0 + EDGE_STRIP, x1 - EDGE_STRIP
        drawing.box(GATPOLY, g0, row_y(-GATE_END), g1, row_y(HEAD_END))
        drawing.cuts(CONT, g0, row_y(HEAD_CUT[1]), g1, row_y(HEAD_CUT[0]))
        for centre in (x0 + CUT_IN_ACTIV + CUT / 2, x1 - CUT_IN_ACTIV - CUT / 2):
            drawing.cuts(CONT, centre - CUT / 2, row_y(FINGER_W), centre + CUT / 2, row_y(0))
            drawing.box(METAL1, centre - STRIP_M1 / 2, row_y(strip_end), centre + STRIP_M1 / 2, row_y(PAD[1]))
        ring_inner = side * ring_x()[0]
        drawing.box(METAL1, x0 + CUT_IN_ACTIV + CUT / 2 - STRIP_M1 / 2, row_y(PAD[0]),
                    x1 - CUT_IN_ACTIV - CUT / 2 + STRIP_M1 / 2, row_y(PAD[1]))
        edge = outer - side * (CUT_IN_ACTIV + CUT / 2 - STRIP_M1 / 2)
        drawing.box(METAL1, edge, row_y(PAD[0]), ring_inner + side * (TIE_HALF - TIE_M1_HALF + 0.1), row_y(PAD[1]))

    # metal3 risers, bottom halves
    risers = [(-TAIL_X, TAIL_BUS), (TAIL_X, TAIL_BUS), (-DRAIN_X, NEAR_BUS), (DRAIN_X, FAR_BUS),
              (-GATE_X, INNER_GATE_BUS), (GATE_X, OUTER_GATE_BUS)]
    for x, (u0, u1) in risers:
        drawing.box(METAL3, x - RISER_HALF, 0, x + RISER_HALF, row_y(u1))
        drawing.cuts(VIA2, x - RISER_HALF, row_y(u1), x + RISER_HALF, row_y(u0), VIA, VIA_PITCH, VIA_INSET)

    return gates


def ring_x():
    inner = ROW_LENGTH / 2 + DUMMY_GAP + DUMMY_LENGTH + 1.0
    return inner, inner + 2 * TIE_HALF


def draw_ties(drawing):
    inner_x, outer_x = ring_x()
    inner_y, outer_y = ROW_GAP + RING_U[0], ROW_GAP + RING_U[1]
    bars = [
        (-outer_x, -outer_y, outer_x, -inner_y),
        (-outer_x, inner_y, outer_x, outer_y),
        (-outer_x, -inner_y, -inner_x, inner_y),
        (inner_x, -inner_y, outer_x, inner_y),
        (-inner_x, -TIE_HALF, inner_x, TIE_HALF),
    ]
    for x0, y0, x1, y1 in bars:
        drawing.box(ACTIV, x0, y0, x1, y1)
        drawing.box(PSD, x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y1 + PSD_OVER)
        drawing.cuts(CONT, x0, y0, x1, y1, inset=CUT_IN_ACTIV + 0.05)

    # metal1 along the middle of every bar, joined at the corners
    mid_x, mid_y = inner_x + TIE_HALF, inner_y + TIE_HALF
    half = TIE_M1_HALF
    for y in (-mid_y, mid_y):
        drawing.box(METAL1, -mid_x - half, y - half, mid_x + half, y + half)
    for x in (-mid_x, mid_x):
        drawing.box(METAL1, x - half, -mid_y - half, x + half, mid_y + half)
    drawing.box(METAL1, -mid_x, -half, mid_x, half)
    return bars


def main():
    bottom = Drawing(CUT, CUT_PITCH, CUT_IN_ACTIV)
    gates = draw_bottom_half(bottom)
    drawing = Drawing(CUT, CUT_PITCH, CUT_IN_ACTIV)
    drawing.add(bottom)
    drawing.add(bottom.rotated())
    n_areas = list(drawing.shapes[ACTIV])
    ties = draw_ties(drawing)

    library = gdstk.Library("knit_pair", unit=1e-6, precision=1e-9)
    cell = library.new_cell("knit_pair")
    drawing.write(cell, {METAL1, METAL2, METAL3, ACTIV, GATPOLY, PSD})

    # ports
    inner_x, outer_x = ring_x()
    top = ROW_GAP + OUTER_GATE_BUS[1] - 0.5
    metal1 = (METAL1_PIN, METAL1_TEXT)
    metal3 = (METAL3_PIN, METAL3_TEXT)
    label(cell, metal3, "INP", -GATE_X, top, 0.4)
    label(cell, metal3, "INN", GATE_X, -top, 0.4)
    label(cell, metal3, "DP", -DRAIN_X, 6, 0.4)
    label(cell, metal3, "DN", DRAIN_X, -6, 0.4)
    label(cell, metal3, "TAIL", -TAIL_X, -2, 0.4)
    label(cell, metal1, "VSS", -(inner_x + outer_x) / 2, 0, 0.25)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)

    # figures
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
    print(f"width_um = {x1 - x0:.3f}")
    print(f"height_um = {y1 - y0:.3f}")

    centres = {"A": [], "B": []}
    for (g0, g1), finger in zip(gates, ROW):
        centres[finger].append(((g0 + g1) / 2, row_y(FINGER_W / 2)))
        other = "B" if finger == "A" else "A"
        centres[other].append((-(g0 + g1) / 2, -row_y(FINGER_W / 2)))
    for finger, name in (("A", "xmp"), ("B", "xmn")):
        x, y = np.mean(centres[finger], axis=0)
        print(f"{name}_centroid_x_um = {x:.3f}")
        print(f"{name}_centroid_y_um = {y:.3f}")
    offset = np.subtract(np.mean(centres["A"], axis=0), np.mean(centres["B"], axis=0))
    print(f"centroid_offset_um = {math.hypot(*offset):.3f}")

    print(f"lub_distance_max_um = {farthest_from_ties(n_areas, ties):.2f}")


if __name__ == "__main__":
    main()
