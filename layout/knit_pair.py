import math
from pathlib import Path

import gdstk
import numpy as np

from layers import ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL3, METAL3_PIN, METAL3_TEXT, PSD, VIA1, VIA2

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "knit_pair.gds"

GRID = 0.005

# finger and kit rules (um)
FINGER_W = 15.0
FINGER_L = 15.0
CUT = 0.16
CUT_SPACE = 0.18
CUT_PITCH = CUT + CUT_SPACE
CUT_IN_ACTIV = 0.07
CUT_TO_GATE = 0.11
CUT_M1_END = 0.05
# strips stay under 0.3 um, so the wide-line spacing never applies beside them
STRIP_M1 = 0.28
VIA = 0.19
VIA_SPACE = 0.22
VIA_PITCH = VIA + VIA_SPACE
VIA_INSET = 0.1
BUS_OVERHANG = 0.5

EDGE_STRIP = CUT_IN_ACTIV + CUT + CUT_TO_GATE
INNER_STRIP = 2 * CUT_TO_GATE + CUT
ROW_LENGTH = 4 * FINGER_L + 3 * INNER_STRIP + 2 * EDGE_STRIP
DUMMY_GAP = 0.3
DUMMY_LENGTH = 2 * EDGE_STRIP + FINGER_L

# distances from the row's inner Activ edge (u), outward from the middle tie
ROW_GAP = 1.3
GATE_END = 0.18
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


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.shapes = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.setdefault(layer, []).append((x0, y0, x1, y1))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch, inset):
        space = pitch - size
        nx = max(1, int((x1 - x0 - 2 * inset + space) / pitch + 1e-9))
        ny = max(1, int((y1 - y0 - 2 * inset + space) / pitch + 1e-9))
        left = (x0 + x1 - (nx * pitch - space)) / 2
        bottom = (y0 + y1 - (ny * pitch - space)) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(left + i * pitch)
                y = snap(bottom + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def rotated(self):
        image = Drawing()
        for layer, boxes in self.shapes.items():
            for x0, y0, x1, y1 in boxes:
                image.box(layer, -x1, -y1, -x0, -y0)
        return image

    def add(self, other):
        for layer, boxes in other.shapes.items():
            self.shapes.setdefault(layer, []).extend(boxes)


def cut_margin(length):
    count = int((length - 2 * CUT_IN_ACTIV + CUT_SPACE) / CUT_PITCH + 1e-9)
    return (length - count * CUT_PITCH + CUT_SPACE) / 2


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
    strip_end = cut_margin(FINGER_W) - CUT_M1_END
    pad_end = cut_margin(FINGER_L) - CUT_M1_END
    for centre in strips:
        drawing.cuts(CONT, centre - CUT / 2, row_y(FINGER_W), centre + CUT / 2, row_y(0),
                     CUT, CUT_PITCH, CUT_IN_ACTIV)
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
        drawing.cuts(CONT, x0, row_y(HEAD_CUT[1]), x1, row_y(HEAD_CUT[0]), CUT, CUT_PITCH, CUT_IN_ACTIV)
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
        drawing.cuts(CONT, g0, row_y(HEAD_CUT[1]), g1, row_y(HEAD_CUT[0]), CUT, CUT_PITCH, CUT_IN_ACTIV)
        for centre in (x0 + CUT_IN_ACTIV + CUT / 2, x1 - CUT_IN_ACTIV - CUT / 2):
            drawing.cuts(CONT, centre - CUT / 2, row_y(FINGER_W), centre + CUT / 2, row_y(0),
                         CUT, CUT_PITCH, CUT_IN_ACTIV)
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
        drawing.cuts(CONT, x0, y0, x1, y1, CUT, CUT_PITCH, CUT_IN_ACTIV + 0.05)

    # metal1 along the middle of every bar, joined at the corners
    mid_x, mid_y = inner_x + TIE_HALF, inner_y + TIE_HALF
    half = TIE_M1_HALF
    for y in (-mid_y, mid_y):
        drawing.box(METAL1, -mid_x - half, y - half, mid_x + half, y + half)
    for x in (-mid_x, mid_x):
        drawing.box(METAL1, x - half, -mid_y - half, x + half, mid_y + half)
    drawing.box(METAL1, -mid_x, -half, mid_x, half)
    return bars


def label(cell, pin_layer, text_layer, name, x, y, half=0.4):
    cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                             layer=pin_layer[0], datatype=pin_layer[1]))
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=text_layer[0], texttype=text_layer[1]))


def farthest_from_ties(n_areas, ties, pitch=0.05):
    worst = 0.0
    for x0, y0, x1, y1 in n_areas:
        xs = np.arange(x0, x1 + pitch / 2, pitch)
        ys = np.arange(y0, y1 + pitch / 2, pitch)
        px, py = np.meshgrid(xs, ys)
        nearest = np.full(px.shape, np.inf)
        for t0, s0, t1, s1 in ties:
            dx = np.maximum(np.maximum(t0 - px, 0), px - t1)
            dy = np.maximum(np.maximum(s0 - py, 0), py - s1)
            nearest = np.minimum(nearest, np.hypot(dx, dy))
        worst = max(worst, float(nearest.max()))
    return worst


def main():
    bottom = Drawing()
    gates = draw_bottom_half(bottom)
    drawing = Drawing()
    drawing.add(bottom)
    drawing.add(bottom.rotated())
    n_areas = list(drawing.shapes[ACTIV])
    ties = draw_ties(drawing)

    library = gdstk.Library("knit_pair", unit=1e-6, precision=1e-9)
    cell = library.new_cell("knit_pair")
    merged_layers = {METAL1, METAL2, METAL3, ACTIV, GATPOLY, PSD}
    for layer, boxes in drawing.shapes.items():
        polygons = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in boxes]
        if layer in merged_layers:
            polygons = gdstk.boolean(polygons, [], "or", precision=1e-4)
        for polygon in polygons:
            polygon.layer, polygon.datatype = layer
            cell.add(polygon)

    # ports
    inner_x, outer_x = ring_x()
    top = ROW_GAP + OUTER_GATE_BUS[1] - 0.5
    label(cell, METAL3_PIN, METAL3_TEXT, "INP", -GATE_X, top)
    label(cell, METAL3_PIN, METAL3_TEXT, "INN", GATE_X, -top)
    label(cell, METAL3_PIN, METAL3_TEXT, "DP", -DRAIN_X, 6)
    label(cell, METAL3_PIN, METAL3_TEXT, "DN", DRAIN_X, -6)
    label(cell, METAL3_PIN, METAL3_TEXT, "TAIL", -TAIL_X, -2)
    label(cell, METAL1_PIN, METAL1_TEXT, "VSS", -(inner_x + outer_x) / 2, 0, half=0.25)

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
