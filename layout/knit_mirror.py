from pathlib import Path

import gdstk
import numpy as np

from drawing import Drawing, farthest_from_ties, label, snap
from layers import (ACTIV, CONT, CUT, CUT_IN_ACTIV, CUT_M1_END, CUT_PITCH, EDGE_STRIP, GATE_END, GATPOLY,
                    INNER_STRIP, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, NWELL,
                    PSD, STRIP_M1, VIA, VIA1, VIA_INSET, VIA_PITCH)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "knit_mirror.gds"

# fingers (um)
FINGER_W = 14.0
FINGER_L = 14.0
BUS_OVERHANG = 0.5
PSD_OVER = 0.3
NWELL_OVER = 0.31

GAP = 0.6
SHIELD_M1 = 0.22

# A B C C B A cannot share one Activ, because B would need its drain on both sides. The row is
# three islands of two fingers (drain, shared source, drain) instead, so every finger has its
# drain on an Activ edge and its source beside another finger.
ISLANDS = (("A", "B"), ("C", "C"), ("B", "A"))
DRAINS = {"A": "VA", "B": "VB", "C": "VREF"}
DEVICES = {"A": "xm1", "B": "xm2", "C": "xm3"}
# gate length of each device's fingers, as in the schematic
LENGTHS = {"A": 14.0, "B": 14.0, "C": 14.0}
DUMMY_LENGTH = 2 * EDGE_STRIP + FINGER_L


def island_length(pair):
    return 2 * EDGE_STRIP + INNER_STRIP + LENGTHS[pair[0]] + LENGTHS[pair[1]]


ROW_LENGTH = sum(island_length(pair) for pair in ISLANDS) + 2 * DUMMY_LENGTH + 4 * GAP

# metal2 buses across the fingers, bottom to top. Every drain bus lies between two VDD
# buses and crosses the same strips, and every drain strip faces a VDD shield across its
# gap, so VA, VB and VREF carry the same wiring.
BUS_NETS = ("VDD", "VA", "VDD", "VB", "VDD", "VREF", "VDD")
BUS_PITCH = 2.0
BUS_WIDTH = 1.0

# gate heads and the VG line above the row
HEAD_END = 15.6
HEAD_CUT = (15.25, 15.41)
PAD = (15.20, 15.46)

# power-down pull-up, gate along x, drain strip towards the VG line
PD_W = 2.0
PD_L = 1.0
PD_X = 1.0
PD_Y = 16.4
PD_HEAD = 0.6

# well ties and spine
TIE = 0.4
TIE_M1 = 0.28
BOTTOM_TIE_Y = -1.3
TOP_TIE_Y = 19.0
SPINE_WIDTH = 1.0
SPINE_GAP = 0.6
RIGHT_MARGIN = 1.0

# substrate ring outside the well
RING_GAP = 1.0
RING = 0.8
RING_M1 = 0.6
RING_PSD_OVER = 0.1


def bus_y(index):
    centre = FINGER_W / 2 + (index - (len(BUS_NETS) - 1) / 2) * BUS_PITCH
    return centre - BUS_WIDTH / 2, centre + BUS_WIDTH / 2


def strip(drawing, centre, top):
    drawing.cuts(CONT, centre - CUT / 2, 0, centre + CUT / 2, FINGER_W)
    end = drawing.cut_margin(FINGER_W) - CUT_M1_END
    drawing.box(METAL1, centre - STRIP_M1 / 2, end, centre + STRIP_M1 / 2, top if top else FINGER_W - end)


def gate(drawing, x0, x1):
    drawing.box(GATPOLY, x0, -GATE_END, x1, HEAD_END)
    drawing.cuts(CONT, x0, HEAD_CUT[0], x1, HEAD_CUT[1])


def draw_row(drawing):
    left = -ROW_LENGTH / 2
    pad_end = drawing.cut_margin(FINGER_L) - CUT_M1_END
    strips = []
    fingers = []

    # dummies at both ends, every terminal on VDD so they stay off
    for x0 in (left, -left - DUMMY_LENGTH):
        x1 = x0 + DUMMY_LENGTH
        drawing.box(ACTIV, x0, 0, x1, FINGER_W)
        gate(drawing, x0 + EDGE_STRIP, x1 - EDGE_STRIP)
        ends = (x0 + CUT_IN_ACTIV + CUT / 2, x1 - CUT_IN_ACTIV - CUT / 2)
        for centre in ends:
            strip(drawing, centre, PAD[1])
            strips.append((centre, "VDD"))
        drawing.box(METAL1, ends[0] - STRIP_M1 / 2, PAD[0], ends[1] + STRIP_M1 / 2, PAD[1])

    # islands
    x = left + DUMMY_LENGTH + GAP
    gaps = [x - GAP / 2]
    for pair in ISLANDS:
        length = island_length(pair)
        drawing.box(ACTIV, x, 0, x + length, FINGER_W)
        first = x + EDGE_STRIP
        second = first + LENGTHS[pair[0]] + INNER_STRIP
        for g0, finger in ((first, pair[0]), (second, pair[1])):
            gate(drawing, g0, g0 + LENGTHS[finger])
            fingers.append((g0, g0 + LENGTHS[finger], finger))
        nets = (DRAINS[pair[0]], "VDD", DRAINS[pair[1]])
        centres = (x + CUT_IN_ACTIV + CUT / 2, second - INNER_STRIP / 2, x + length - CUT_IN_ACTIV - CUT / 2)
        for centre, net in zip(centres, nets):
            strip(drawing, centre, None)
            strips.append((centre, net))
        x += length + GAP
        gaps.append(x - GAP / 2)

    # VDD shields in the gaps, without contacts
    end = drawing.cut_margin(FINGER_W) - CUT_M1_END
    for centre in gaps:
        drawing.box(METAL1, centre - SHIELD_M1 / 2, end, centre + SHIELD_M1 / 2, FINGER_W - end)
        strips.append((centre, "VDD"))

    # VG line over the gate heads of M1 to M3
    drawing.box(METAL1, fingers[0][0] + pad_end, PAD[0], fingers[-1][1] - pad_end, PAD[1])

    # source and drain buses on metal2
    spine_x = left - SPINE_GAP - SPINE_WIDTH
    drain_left = min(c for c, net in strips if net == "VA") - BUS_OVERHANG
    for index, net in enumerate(BUS_NETS):
        y0, y1 = bus_y(index)
        if net == "VDD":
            drawing.box(METAL2, spine_x, y0, -left - CUT_IN_ACTIV - CUT / 2 + BUS_OVERHANG, y1)
        else:
            drawing.box(METAL2, drain_left, y0, right_edge(), y1)
        for centre, strip_net in strips:
            if strip_net == net:
                drawing.cuts(VIA1, centre - VIA / 2, y0, centre + VIA / 2, y1, VIA, VIA_PITCH, VIA_INSET)
    return fingers


def draw_pull_up(drawing):
    x0, y0 = PD_X, PD_Y
    x1, y1 = x0 + PD_W, y0 + 2 * EDGE_STRIP + PD_L
    gate_y = (y0 + EDGE_STRIP, y0 + EDGE_STRIP + PD_L)
    drawing.box(ACTIV, x0, y0, x1, y1)
    drawing.box(PSD, x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y1 + PSD_OVER)

    # gate along x, head on the right for PDB
    head = x1 + PD_HEAD
    drawing.box(GATPOLY, x0 - GATE_END, gate_y[0], head, gate_y[1])
    drawing.cuts(CONT, x1 + 0.25, gate_y[0], head - CUT_IN_ACTIV, gate_y[1], inset=0.0)
    drawing.box(METAL1, x1 + 0.2, gate_y[0], head + 0.4, gate_y[1])

    # drain strip down to the VG line, source strip up to the well tie
    margin = drawing.cut_margin(PD_W) - CUT_M1_END
    for centre, reach in ((y0 + CUT_IN_ACTIV + CUT / 2, PAD[0]), (y1 - CUT_IN_ACTIV - CUT / 2, TOP_TIE_Y + TIE / 2)):
        drawing.cuts(CONT, x0, centre - CUT / 2, x1, centre + CUT / 2)
        drawing.box(METAL1, x0 + margin, centre - STRIP_M1 / 2, x1 - margin, centre + STRIP_M1 / 2)
        middle = (x0 + x1) / 2
        drawing.box(METAL1, middle - STRIP_M1 / 2, centre, middle + STRIP_M1 / 2, reach)
    return head + 0.2, (gate_y[0] + gate_y[1]) / 2


def right_edge():
    return ROW_LENGTH / 2 + RIGHT_MARGIN + NWELL_OVER + RING_GAP + RING


def draw_ties(drawing):
    left = -ROW_LENGTH / 2 - SPINE_GAP - SPINE_WIDTH
    right = ROW_LENGTH / 2 + RIGHT_MARGIN
    ties = []
    for y0 in (BOTTOM_TIE_Y, TOP_TIE_Y):
        y1 = y0 + TIE
        drawing.box(ACTIV, left, y0, right, y1)
        drawing.cuts(CONT, left, y0, right, y1, inset=CUT_IN_ACTIV + 0.05)
        middle = (y0 + y1) / 2
        drawing.box(METAL1, left, middle - TIE_M1 / 2, right, middle + TIE_M1 / 2)
        drawing.cuts(VIA1, left, middle - TIE_M1 / 2, left + SPINE_WIDTH, middle + TIE_M1 / 2, VIA, VIA_PITCH, 0.0)
        ties.append((left, y0, right, y1))
    drawing.box(METAL2, left, BOTTOM_TIE_Y, left + SPINE_WIDTH, TOP_TIE_Y + TIE)

    # pSD over M1 to M3 and the dummies, NWell over everything
    drawing.box(PSD, -ROW_LENGTH / 2 - PSD_OVER, -PSD_OVER, ROW_LENGTH / 2 + PSD_OVER, FINGER_W + PSD_OVER)
    well = (left - NWELL_OVER, BOTTOM_TIE_Y - NWELL_OVER, right + NWELL_OVER, TOP_TIE_Y + TIE + NWELL_OVER)
    drawing.box(NWELL, *well)
    return ties, well


def draw_ring(drawing, well):
    x0, y0 = well[0] - RING_GAP - RING, well[1] - RING_GAP - RING
    x1, y1 = well[2] + RING_GAP + RING, well[3] + RING_GAP + RING
    bars = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0 + RING, x0 + RING, y1 - RING),
            (x1 - RING, y0 + RING, x1, y1 - RING)]
    bars = [tuple(snap(value) for value in bar) for bar in bars]
    for bx0, by0, bx1, by1 in bars:
        drawing.box(ACTIV, bx0, by0, bx1, by1)
        drawing.box(PSD, bx0 - RING_PSD_OVER, by0 - RING_PSD_OVER, bx1 + RING_PSD_OVER, by1 + RING_PSD_OVER)
        drawing.cuts(CONT, bx0, by0, bx1, by1, inset=CUT_IN_ACTIV + 0.05)
    inset = (RING - RING_M1) / 2
    drawing.box(METAL1, x0 + inset, y0 + inset, x1 - inset, y0 + RING - inset)
    drawing.box(METAL1, x0 + inset, y1 - RING + inset, x1 - inset, y1 - inset)
    drawing.box(METAL1, x0 + inset, y0 + inset, x0 + RING - inset, y1 - inset)
    drawing.box(METAL1, x1 - RING + inset, y0 + inset, x1 - inset, y1 - inset)
    return bars


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def main():
    drawing = Drawing(CUT, CUT_PITCH, CUT_IN_ACTIV)
    fingers = draw_row(drawing)
    p_areas = list(drawing.shapes[ACTIV])
    pdb_x, pdb_y = draw_pull_up(drawing)
    p_areas.append(drawing.shapes[ACTIV][-1])
    ties, well = draw_ties(drawing)
    ring = draw_ring(drawing, well)
    n_areas = [box for box in drawing.shapes[ACTIV] if not inside(box, well) and box not in ring]

    library = gdstk.Library("knit_mirror", unit=1e-6, precision=1e-9)
    cell = library.new_cell("knit_mirror")
    drawing.write(cell, {METAL1, METAL2, ACTIV, GATPOLY, PSD})

    # ports
    metal1 = (METAL1_PIN, METAL1_TEXT)
    metal2 = (METAL2_PIN, METAL2_TEXT)
    edge = right_edge() - 0.5
    for index, net in enumerate(BUS_NETS):
        if net != "VDD":
            y0, y1 = bus_y(index)
            label(cell, metal2, net, edge, (y0 + y1) / 2, 0.4)
    spine_x = -ROW_LENGTH / 2 - SPINE_GAP - SPINE_WIDTH / 2
    label(cell, metal2, "VDD", spine_x, FINGER_W / 2, 0.4)
    label(cell, metal1, "VG", 0, (PAD[0] + PAD[1]) / 2, 0.4, 0.12)
    label(cell, metal1, "PDB", pdb_x, pdb_y, 0.2, 0.4)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)

    # figures
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
    print(f"width_um = {x1 - x0:.3f}")
    print(f"height_um = {y1 - y0:.3f}")
    print(f"lub_distance_max_um = {farthest_from_ties(n_areas, ring):.2f}")
    print(f"lua_distance_max_um = {farthest_from_ties(p_areas, ties):.2f}")

    # every finger spans the same rows, so a centroid moves along x only
    for finger, name in DEVICES.items():
        centre = np.mean([(g0 + g1) / 2 for g0, g1, f in fingers if f == finger])
        print(f"{name}_centroid_offset_um = {abs(centre):.3f}")


if __name__ == "__main__":
    main()
