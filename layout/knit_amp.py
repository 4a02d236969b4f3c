import math
from pathlib import Path

import gdstk
import numpy as np

from drawing import Drawing, farthest_from_ties, label, snap
from layers import (ACTIV, CONT, CUT, CUT_IN_ACTIV, CUT_M1_END, CUT_PITCH, CUT_TO_GATE, EDGE_STRIP, EXTBLOCK,
                    GATE_END, GATPOLY, INNER_STRIP, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN,
                    METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT, METAL4, METAL5, MIM, NWELL, PSD, SALBLOCK,
                    STRIP_M1, TOPMETAL1, TOPVIA1, VIA, VIA1, VIA2, VIA3, VIA4, VMIM)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "knit_amp.gds"

# gate heads and buses (um)
HEAD = (0.25, 0.41)
PAD = (0.20, 0.46)
HEAD_END = 0.6
BUS = 0.5
RISER = 0.5

# ties
TIE = 0.6
TIE_GAP = 0.6
PSD_OVER = 0.1
NWELL_OVER = 0.5

# pmos band: two rows a device, heads in the gap between them
PMOS_WIDTH = 12.0
ROW_GAP = 1.0
GAP_Y = 107.2
MIRROR_LENGTH = 8.0
MIRROR_X = 9.98
DUMMY_GAP = 0.3
SECOND_LENGTH = 2.0
SECOND_X = 54.3
# A is XML1 (drain DN), B is XML2 (drain DP); the upper row is the lower one with A and B swapped
MIRROR_ROWS = ("ABBA", "BAAB")
DRAIN_BUS = (100.0, 114.0)

# nmos row: XMT then XMN2 on one diffusion, all gates on NB; XMNS apart
NMOS_WIDTH = 8.0
NMOS_LENGTH = 2.0
NMOS_X = 36.0
NMOS_Y = 79.2
SERIES_X = 59.0
SERIES_WIDTH = 2.0
SERIES_LENGTH = 1.0
VSS_RAIL_Y = 78.0
SOURCE_BUS_Y = 85.5
TAIL_BUS_Y = 82.5

# rz: four units in series and a dummy at each end, bodies running in x
RZ_UNITS = 4
RZ_WIDTH = 1.0
RZ_LENGTH = 30.0
RZ_X = 2.0
RZ_Y = 79.6
RZ_PITCH = 2.0
RZ_TIE_Y = 91.6
RZ_VSS_X = 33.0

# miller capacitor: four cap_cmim plates in a square
PLATE = 36.5
PLATE_GAP = 1.2
MIM_ENCLOSURE = 0.6
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84
VMIM_IN_MIM = 0.36
TOP_OVER_VMIM = 0.42
TOP_EXTENSION = 77.0

# risers
LEFT_RISER_X = 0.6
OUT_RISER_X = 76.0


def row(drawing, x0, y0, width, length, fingers):
    """Activ, contacted strips and their metal1 inside the Activ; returns strip centres and gate spans."""
    total = fingers * length + (fingers - 1) * INNER_STRIP + 2 * EDGE_STRIP
    drawing.box(ACTIV, x0, y0, x0 + total, y0 + width)
    strips = [x0 + CUT_IN_ACTIV + CUT / 2]
    gates = []
    x = x0 + EDGE_STRIP
    for n in range(fingers):
        gates.append((x, x + length))
        x += length
        strips.append(x + CUT_TO_GATE + CUT / 2)
        x += INNER_STRIP if n < fingers - 1 else EDGE_STRIP
    end = drawing.cut_margin(width) - CUT_M1_END
    for centre in strips:
        drawing.cuts(CONT, centre - CUT / 2, y0, centre + CUT / 2, y0 + width)
        drawing.vbar(METAL1, centre, y0 + end, y0 + width - end, STRIP_M1)
    return strips, gates, x0 + total


def tie(drawing, x0, x1, y0, substrate):
    drawing.box(ACTIV, x0, y0, x1, y0 + TIE)
    drawing.box(METAL1, x0, y0, x1, y0 + TIE)
    drawing.cuts(CONT, x0, y0, x1, y0 + TIE, inset=CUT_IN_ACTIV + 0.05)
    if substrate:
        drawing.box(PSD, x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y0 + TIE + PSD_OVER)
    return (x0, y0, x1, y0 + TIE)


def gap_contacts(drawing, gates, y_centre):
    for g0, g1 in gates:
        drawing.cuts(CONT, g0, y_centre - CUT / 2, g1, y_centre + CUT / 2)


def gate_bar(drawing, gates, y_centre, length):
    inset = drawing.cut_margin(length) - CUT_M1_END
    drawing.hbar(METAL1, gates[0][0] + inset, gates[-1][1] - inset, y_centre, PAD[1] - PAD[0])


def pmos_band(drawing):
    bottom = GAP_Y - PMOS_WIDTH
    top = GAP_Y + ROW_GAP
    gap_centre = GAP_Y + ROW_GAP / 2
    rail_low = bottom - TIE_GAP - TIE
    rail_high = top + PMOS_WIDTH + TIE_GAP
    poly = (bottom - GATE_END, top + PMOS_WIDTH + GATE_END)
    mirror_centres = {"A": [], "B": []}

    # load mirror
    rows = [row(drawing, MIRROR_X, y, PMOS_WIDTH, MIRROR_LENGTH, 4) for y in (bottom, top)]
    mirror_strips, gates, mirror_right = rows[0]
    for g0, g1 in gates:
        drawing.box(GATPOLY, g0, poly[0], g1, poly[1])
    gap_contacts(drawing, gates, gap_centre)
    drawing.hbar(METAL1, mirror_strips[0] - STRIP_M1 / 2, mirror_strips[-1] + STRIP_M1 / 2, gap_centre, PAD[1] - PAD[0])
    for pattern, y0, (row_strips, row_gates, _) in zip(MIRROR_ROWS, (bottom, top), rows):
        for finger, (g0, g1) in zip(pattern, row_gates):
            mirror_centres[finger].append(((g0 + g1) / 2, y0 + PMOS_WIDTH / 2))
        drains = [pattern[0], None, pattern[1], None, pattern[3]]
        outer_rail = rail_low + TIE if y0 == bottom else rail_high
        bus = DRAIN_BUS[0] if y0 == bottom else DRAIN_BUS[1]
        for centre, drain in zip(row_strips, drains):
            if drain is None:
                drawing.vbar(METAL1, centre, outer_rail, y0 + PMOS_WIDTH / 2, STRIP_M1)
            elif drain == "A":
                drawing.vbar(METAL1, centre, y0 + PMOS_WIDTH / 2, gap_centre, STRIP_M1)
            else:
                drawing.via(VIA1, centre, bus + BUS / 2)
    first, last = mirror_strips[0], mirror_strips[-1]
    drawing.box(METAL2, LEFT_RISER_X - RISER / 2, DRAIN_BUS[0], last + BUS / 2, DRAIN_BUS[0] + BUS)
    drawing.box(METAL2, first - BUS / 2, DRAIN_BUS[1], last + BUS / 2, DRAIN_BUS[1] + BUS)
    for x in (first, last):
        drawing.vbar(METAL2, x, DRAIN_BUS[0], DRAIN_BUS[1] + BUS, BUS)
    drawing.via(VIA2, LEFT_RISER_X, DRAIN_BUS[0] + BUS / 2)

    # dummies of the mirror on their own Activ, everything on VDD
    dummy_length = 2 * EDGE_STRIP + MIRROR_LENGTH
    for x0 in (MIRROR_X - DUMMY_GAP - dummy_length, mirror_right + DUMMY_GAP):
        g0, g1 = x0 + EDGE_STRIP, x0 + EDGE_STRIP + MIRROR_LENGTH
        for y0 in (bottom, top):
            drawing.box(ACTIV, x0, y0, x0 + dummy_length, y0 + PMOS_WIDTH)
            for centre in (x0 + CUT_IN_ACTIV + CUT / 2, x0 + dummy_length - CUT_IN_ACTIV - CUT / 2):
                drawing.cuts(CONT, centre - CUT / 2, y0, centre + CUT / 2, y0 + PMOS_WIDTH)
        drawing.box(GATPOLY, g0, poly[0], g1, poly[1])
        gap_contacts(drawing, [(g0, g1)], gap_centre)
        for centre in (x0 + CUT_IN_ACTIV + CUT / 2, x0 + dummy_length - CUT_IN_ACTIV - CUT / 2):
            drawing.vbar(METAL1, centre, rail_low + TIE, rail_high, STRIP_M1)
        drawing.hbar(METAL1, x0 + CUT_IN_ACTIV, x0 + dummy_length - CUT_IN_ACTIV, gap_centre, PAD[1] - PAD[0])
    band_left = MIRROR_X - DUMMY_GAP - dummy_length

    # second stage
    rows = [row(drawing, SECOND_X, y, PMOS_WIDTH, SECOND_LENGTH, 8) for y in (bottom, top)]
    strips, gates, band_right = rows[0]
    for g0, g1 in gates:
        drawing.box(GATPOLY, g0, poly[0], g1, poly[1])
    gap_contacts(drawing, gates, gap_centre)
    gate_bar(drawing, gates, gap_centre, SECOND_LENGTH)
    for y0, bus in zip((bottom, top), DRAIN_BUS):
        for index, centre in enumerate(strips):
            if index % 2:
                drawing.via(VIA1, centre, bus + BUS / 2)
            elif y0 == bottom:
                drawing.vbar(METAL1, centre, rail_low + TIE, y0 + PMOS_WIDTH / 2, STRIP_M1)
            else:
                drawing.vbar(METAL1, centre, y0 + PMOS_WIDTH / 2, rail_high, STRIP_M1)
        drawing.box(METAL2, strips[1] - BUS / 2, bus, OUT_RISER_X + RISER / 2, bus + BUS)
        drawing.via(VIA2, OUT_RISER_X, bus + BUS / 2)

    # dp from the mirror to the second stage's gates
    first_gate = (gates[0][0] + gates[0][1]) / 2
    drawing.hbar(METAL2, last - BUS / 2, first_gate + BUS / 2, gap_centre, BUS)
    drawing.via(VIA1, first_gate, gap_centre)

    # n+ well ties, pSD and NWell
    ties = [tie(drawing, band_left, band_right, y, False) for y in (rail_low, rail_high)]
    drawing.box(PSD, band_left - 0.3, bottom - 0.3, band_right + 0.3, top + PMOS_WIDTH + 0.3)
    drawing.box(NWELL, band_left - NWELL_OVER, rail_low - NWELL_OVER, band_right + NWELL_OVER, rail_high + TIE + NWELL_OVER)
    return mirror_centres, ties


def nmos_band(drawing):
    head = NMOS_Y + NMOS_WIDTH
    pad_centre = head + (PAD[0] + PAD[1]) / 2

    # tail and sink on one diffusion
    strips, gates, right = row(drawing, NMOS_X, NMOS_Y, NMOS_WIDTH, NMOS_LENGTH, 9)
    for g0, g1 in gates:
        drawing.box(GATPOLY, g0, NMOS_Y - GATE_END, g1, head + HEAD_END)
        drawing.cuts(CONT, g0, head + HEAD[0], g1, head + HEAD[1])
    inset = drawing.cut_margin(NMOS_LENGTH) - CUT_M1_END
    drawing.hbar(METAL1, NMOS_X - 1.0, gates[-1][1] - inset, pad_centre, PAD[1] - PAD[0])
    for index, centre in enumerate(strips):
        if index == 0:
            drawing.via(VIA1, centre, TAIL_BUS_Y + BUS / 2)
        elif index % 2:
            drawing.vbar(METAL1, centre, VSS_RAIL_Y + TIE, NMOS_Y + NMOS_WIDTH / 2, STRIP_M1)
        else:
            drawing.via(VIA1, centre, SOURCE_BUS_Y + BUS / 2)
    drawing.box(METAL2, NMOS_X - 1.0, TAIL_BUS_Y, strips[0] + BUS / 2, TAIL_BUS_Y + BUS)

    # power-down series device
    y0 = head - SERIES_WIDTH
    series, series_gate, series_right = row(drawing, SERIES_X, y0, SERIES_WIDTH, SERIES_LENGTH, 1)
    g0, g1 = series_gate[0]
    drawing.box(GATPOLY, g0, y0 - GATE_END, g1, head + HEAD_END)
    drawing.cuts(CONT, g0, head + HEAD[0], g1, head + HEAD[1])
    inset = drawing.cut_margin(SERIES_LENGTH) - CUT_M1_END
    drawing.box(METAL1, g0 + inset, head + PAD[0], g1 - inset, head + 1.5)
    drawing.via(VIA1, series[0], SOURCE_BUS_Y + BUS / 2)
    drawing.via(VIA1, series[1], SOURCE_BUS_Y + BUS / 2)
    drawing.box(METAL2, strips[2] - BUS / 2, SOURCE_BUS_Y, series[0] + BUS / 2, SOURCE_BUS_Y + BUS)
    drawing.box(METAL2, series[1] - BUS / 2, SOURCE_BUS_Y, OUT_RISER_X + RISER / 2, SOURCE_BUS_Y + BUS)
    drawing.via(VIA2, OUT_RISER_X, SOURCE_BUS_Y + BUS / 2)

    n_areas = [(NMOS_X, NMOS_Y, right, head), (SERIES_X, y0, series_right, head)]
    rail = tie(drawing, RZ_X - 1.0, series_right + 1.0, VSS_RAIL_Y, True)
    return n_areas, rail, (g0 + g1) / 2, head + 1.2


def nulling_resistor(drawing):
    pads = []
    for n in range(RZ_UNITS + 2):
        pads.append(drawing.rppd(RZ_X, RZ_Y + n * RZ_PITCH, RZ_WIDTH, RZ_LENGTH, along="x"))
    ys = [RZ_Y + n * RZ_PITCH for n in range(RZ_UNITS + 2)]
    pad = 0.3

    # series links, alternating ends
    for n in range(1, RZ_UNITS):
        side = 1 if n % 2 else 0
        drawing.vbar(METAL1, pads[n][side], ys[n] + 0.02, ys[n + 1] + RZ_WIDTH - 0.02, pad)

    # dummies to the ties below and above
    rz_tie = tie(drawing, RZ_X - 1.0, RZ_VSS_X + 0.6, RZ_TIE_Y, True)
    for x in pads[0]:
        drawing.vbar(METAL1, x, VSS_RAIL_Y + TIE, ys[0] + 0.5, pad)
    for x in pads[-1]:
        drawing.vbar(METAL1, x, ys[-1] + 0.5, RZ_TIE_Y, pad)
    drawing.box(METAL1, RZ_VSS_X, VSS_RAIL_Y, RZ_VSS_X + 0.6, RZ_TIE_Y + TIE)

    # cz end down to the capacitor, dp end up to the mirror
    for n in (1, RZ_UNITS):
        y = ys[n] + RZ_WIDTH / 2
        drawing.hbar(METAL1, LEFT_RISER_X - 0.25, pads[n][0] + pad / 2, y, RZ_WIDTH - 0.04)
        drawing.via(VIA1, LEFT_RISER_X, y)
        drawing.box(METAL2, LEFT_RISER_X - RISER / 2, y - 0.3, LEFT_RISER_X + RISER / 2, y + 0.3)
        drawing.via(VIA2, LEFT_RISER_X, y)
    return rz_tie, ys[1] + RZ_WIDTH / 2, ys[RZ_UNITS] + RZ_WIDTH / 2


def miller_capacitor(drawing):
    """Four plates with the layers, via array and enclosures of the kit's cmim cell
    (ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/ihp/cmim_code.py), joined by one
    TopMetal1 sheet above and one Metal5 sheet below."""
    span = 2 * PLATE + PLATE_GAP
    count = int((PLATE - 2 * VMIM_IN_MIM + VMIM_SPACE) / (VMIM_SIZE + VMIM_SPACE) + 1e-9)
    used = count * (VMIM_SIZE + VMIM_SPACE) - VMIM_SPACE + 2 * VMIM_IN_MIM
    offset = snap((PLATE - used) / 2)
    for column in range(2):
        for line in range(2):
            x0 = column * (PLATE + PLATE_GAP)
            y0 = line * (PLATE + PLATE_GAP)
            drawing.box(MIM, x0, y0, x0 + PLATE, y0 + PLATE)
            for i in range(count):
                for j in range(count):
                    x = x0 + offset + VMIM_IN_MIM + i * (VMIM_SIZE + VMIM_SPACE)
                    y = y0 + offset + VMIM_IN_MIM + j * (VMIM_SIZE + VMIM_SPACE)
                    drawing.box(VMIM, x, y, x + VMIM_SIZE, y + VMIM_SIZE)
    first = offset + VMIM_IN_MIM - TOP_OVER_VMIM
    last = offset + VMIM_IN_MIM + count * (VMIM_SIZE + VMIM_SPACE) - VMIM_SPACE + TOP_OVER_VMIM
    drawing.box(METAL5, -MIM_ENCLOSURE, -MIM_ENCLOSURE, span + MIM_ENCLOSURE, span + MIM_ENCLOSURE)

    # the top sheet runs out to the right, over the landing of the out riser
    drawing.box(TOPMETAL1, first, first, TOP_EXTENSION, span - PLATE + last)
    island = (71.9, 73.52)
    drawing.box(METAL5, OUT_RISER_X - 0.31, island[0], OUT_RISER_X + 0.31, island[1])
    drawing.box(TOPVIA1, OUT_RISER_X - 0.21, island[1] - 0.52, OUT_RISER_X + 0.21, island[1] - 0.1)
    drawing.via(VIA4, OUT_RISER_X, island[0] + 0.195)
    drawing.box(METAL4, OUT_RISER_X - RISER / 2, island[0], OUT_RISER_X + RISER / 2, island[0] + 1.0)
    drawing.via(VIA3, OUT_RISER_X, island[0] + 0.695)
    drawing.vbar(METAL3, OUT_RISER_X, island[0] + 0.45, DRAIN_BUS[1] + BUS, RISER)

    # the bottom sheet rises at the left to the cz riser
    top = span + MIM_ENCLOSURE
    drawing.box(METAL5, LEFT_RISER_X - 0.5, top - 0.1, LEFT_RISER_X + 0.5, top + 1.35)
    drawing.via(VIA4, LEFT_RISER_X, top + 1.1)
    drawing.box(METAL4, LEFT_RISER_X - RISER / 2, top + 0.85, LEFT_RISER_X + RISER / 2, top + 1.85)
    drawing.via(VIA3, LEFT_RISER_X, top + 1.6)
    return top


def main():
    drawing = Drawing(CUT, CUT_PITCH, CUT_IN_ACTIV, via=VIA)
    mirror_centres, well_ties = pmos_band(drawing)
    n_areas, rail, pdb_x, pdb_y = nmos_band(drawing)
    rz_tie, cz_y, dp_y = nulling_resistor(drawing)
    cap_top = miller_capacitor(drawing)
    drawing.vbar(METAL3, LEFT_RISER_X, cap_top + 0.85, cz_y + 0.3, RISER)
    drawing.vbar(METAL3, LEFT_RISER_X, dp_y - 0.3, DRAIN_BUS[0] + BUS, RISER)

    library = gdstk.Library("knit_amp", unit=1e-6, precision=1e-9)
    cell = library.new_cell("knit_amp")
    drawing.write(cell, {ACTIV, GATPOLY, PSD, NWELL, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, EXTBLOCK, SALBLOCK})

    # ports
    metal1 = (METAL1_PIN, METAL1_TEXT)
    metal2 = (METAL2_PIN, METAL2_TEXT)
    metal3 = (METAL3_PIN, METAL3_TEXT)
    label(cell, metal1, "VDD", well_ties[1][0] + 0.5, (well_ties[1][1] + well_ties[1][3]) / 2, 0.2)
    label(cell, metal1, "VSS", rail[0] + 0.5, (rail[1] + rail[3]) / 2, 0.2)
    label(cell, metal3, "DP", LEFT_RISER_X, dp_y + 4.0, 0.2)
    label(cell, metal1, "DN", MIRROR_X + 2.0, GAP_Y + ROW_GAP / 2, 0.1)
    label(cell, metal2, "TAIL", NMOS_X - 0.75, TAIL_BUS_Y + BUS / 2, 0.2)
    label(cell, metal3, "OUT", OUT_RISER_X, 90.0, 0.2)
    label(cell, metal1, "NB", NMOS_X - 0.75, NMOS_Y + NMOS_WIDTH + (PAD[0] + PAD[1]) / 2, 0.1)
    label(cell, metal1, "PDB", pdb_x, pdb_y, 0.1)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)

    # figures
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
    print(f"width_um = {x1 - x0:.3f}")
    print(f"height_um = {y1 - y0:.3f}")
    a = np.mean(mirror_centres["A"], axis=0)
    b = np.mean(mirror_centres["B"], axis=0)
    print(f"mirror_centroid_offset_um = {math.hypot(*(a - b)):.3f}")
    print(f"lub_distance_max_um = {farthest_from_ties(n_areas, [rail, rz_tie]):.2f}")


if __name__ == "__main__":
    main()
