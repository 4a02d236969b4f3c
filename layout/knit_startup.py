from pathlib import Path

import gdstk
import numpy as np

from drawing import Drawing, farthest_from_ties, label
from layers import (ACTIV, CONT, CUT, CUT_IN_ACTIV, CUT_M1_END, CUT_PITCH, EDGE_STRIP, GATE_END, GATPOLY,
                    METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, NWELL, PSD,
                    STRIP_M1, VIA, VIA1, VIA2)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "knit_startup.gds"

# gate heads and buses (um)
HEAD_CUT = (0.25, 0.41)
PAD = (0.20, 0.46)
HEAD_END = 0.6

# metal2 tracks and metal3 risers. A stub runs 0.15 um past its track to give the via its end enclosure.
TRACK = 0.28
TRACK_PITCH = 0.6
TRACK_OVERHANG = 0.3
STUB_OVERRUN = 0.15
RISER = 0.28
RISER_PITCH = 0.8

# ties and wells
TIE = 0.6
PSD_OVER = 0.3
TIE_PSD_OVER = 0.1
NWELL_OVER = 0.5
MARGIN = 1.0

# rows: the nmos Activ hangs below y = 0, the pmos Activ stands on PMOS_EDGE
PAIR_GAP = 0.3
GAP = 0.6
NMOS_EDGE = 0.0
PMOS_EDGE = 6.8

# tracks, in order away from the devices
LOWER_TRACKS = ("S", "XA", "Y", "Z", "W")
GATE_TRACKS = ("VB", "VQ2", "NB", "SU", "Y", "Z", "W", "XA", "PDB")
UPPER_TRACKS = ("XA", "Y", "Z", "W", "VA")
LOWER_FIRST = -4.8
GATE_FIRST = 1.0
UPPER_FIRST = 9.6
RISER_NETS = ("XA", "Y", "Z", "W")
PORT_TRACKS = {"VB": "gate", "VQ2": "gate", "NB": "gate", "SU": "gate", "PDB": "gate", "VA": "upper"}

# name, w, l, gate, left strip, right strip; every finger has its source on the left
DUMMY = ("dummy", 4.0, 4.0, "VSS", "VSS", "VSS")
PAIR = {
    "A": ("xma", 4.0, 4.0, "VB", "S", "XA"),
    "B": ("xmb", 4.0, 4.0, "VQ2", "S", "Y"),
}
PAIR_ROW = "BAB"
NMOS_REST = [
    ("xmt", 2.0, 2.0, "NB", "VSS", "S"),
    ("xmp", 0.5, 8.0, "NB", "VSS", "Y"),
    ("xmd", 0.5, 2.0, "SU", "VSS", "Y"),
    ("xmin1", 0.5, 2.0, "Y", "VSS", "Z"),
    ("xmin2", 0.5, 2.0, "Z", "VSS", "W"),
]
PMOS_PAIR = [
    ("xpa", 2.0, 4.0, "XA", "VDD", "XA"),
    ("xpb", 2.0, 4.0, "XA", "VDD", "Y"),
]
PMOS_REST = [
    ("xmk", 0.5, 4.0, "W", "VDD", "VA"),
    ("xmyu", 0.5, 0.5, "PDB", "VDD", "Y"),
]
# each inverter's pmos over its nmos, so their gate stubs meet on one track
INVERTER_PMOS = {
    "xmin1": ("xmip1", 0.5, 2.0, "Y", "VDD", "Z"),
    "xmin2": ("xmip2", 0.5, 2.0, "Z", "VDD", "W"),
}


def tracks(names, first, step):
    return {net: first + step * index for index, net in enumerate(names)}


def island_length(length):
    return 2 * EDGE_STRIP + length


class Rows:
    """Both rows with their channels: the gate heads face the middle channel, the strips the outer ones."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.lower = tracks(LOWER_TRACKS, LOWER_FIRST, -TRACK_PITCH)
        self.gate = tracks(GATE_TRACKS, GATE_FIRST, TRACK_PITCH)
        self.upper = tracks(UPPER_TRACKS, UPPER_FIRST, TRACK_PITCH)
        self.vss_rail = self.lower[LOWER_TRACKS[-1]] - TRACK_PITCH - TIE
        self.vdd_rail = self.upper[UPPER_TRACKS[-1]] + TRACK_PITCH
        self.points = {}
        self.n_areas = []
        self.p_areas = []
        self.centres = {}

    def device(self, x0, device, nmos):
        name, width, length, gate, left, right = device
        drawing = self.drawing
        sign = 1 if nmos else -1
        edge = NMOS_EDGE if nmos else PMOS_EDGE
        far = edge - sign * width
        total = island_length(length)
        g0, g1 = x0 + EDGE_STRIP, x0 + EDGE_STRIP + length
        area = (x0, min(far, edge), x0 + total, max(far, edge))
        drawing.box(ACTIV, *area)
        (self.n_areas if nmos else self.p_areas).append(area)
        self.centres.setdefault(name, []).append((g0 + g1) / 2)

        # gate and its head
        drawing.box(GATPOLY, g0, far - sign * GATE_END, g1, edge + sign * HEAD_END)
        drawing.cuts(CONT, g0, edge + sign * HEAD_CUT[0], g1, edge + sign * HEAD_CUT[1])
        pad_end = drawing.cut_margin(length) - CUT_M1_END
        drawing.box(METAL1, g0 + pad_end, edge + sign * PAD[0], g1 - pad_end, edge + sign * PAD[1])
        rail = "VSS" if nmos else "VDD"
        strips = (x0 + CUT_IN_ACTIV + CUT / 2, x0 + total - CUT_IN_ACTIV - CUT / 2)
        end = drawing.cut_margin(width) - CUT_M1_END
        if gate == rail:
            for x in strips:
                drawing.vbar(METAL1, x, edge - sign * end, edge + sign * PAD[1], STRIP_M1)
            drawing.box(METAL1, strips[0] - STRIP_M1 / 2, edge + sign * PAD[0],
                        strips[1] + STRIP_M1 / 2, edge + sign * PAD[1])
        else:
            stub = min(STRIP_M1, g1 - g0 - 2 * pad_end)
            y = self.gate[gate]
            drawing.vbar(METAL1, (g0 + g1) / 2, edge + sign * PAD[0], y + sign * STUB_OVERRUN, stub)
            self.land(("gate", gate), (g0 + g1) / 2, y)

        # source and drain strips, out to the rail or to a track
        channel, outer = (self.lower, "lower") if nmos else (self.upper, "upper")
        rail_edge = self.vss_rail + TIE / 2 if nmos else self.vdd_rail + TIE / 2
        for x, net in zip(strips, (left, right)):
            drawing.cuts(CONT, x - CUT / 2, min(far, edge), x + CUT / 2, max(far, edge))
            if net == rail:
                target = rail_edge
            else:
                target = channel[net] - sign * STUB_OVERRUN
                self.land((outer, net), x, channel[net])
            drawing.vbar(METAL1, x, edge - sign * end, target, STRIP_M1)
        return x0 + total

    def land(self, key, x, y):
        self.drawing.via(VIA1, x, y)
        self.points.setdefault(key, []).append(x)


def draw_devices(drawing):
    rows = Rows(drawing)

    # detector pair between two dummies. Each finger has an Activ of its own, because on a shared
    # diffusion every other finger would run drain to source the other way.
    x = 0.0
    x = rows.device(x, DUMMY, True) + PAIR_GAP
    for finger in PAIR_ROW:
        x = rows.device(x, PAIR[finger], True) + PAIR_GAP
    x = rows.device(x, DUMMY, True) + GAP

    # tail, sinks and inverters
    starts = {}
    for device in NMOS_REST:
        starts[device[0]] = x
        x = rows.device(x, device, True) + GAP
    nmos_right = x - GAP

    # pmos loads centred over the pair
    middle = np.mean(rows.centres["xma"])
    load_length = island_length(PMOS_PAIR[0][2])
    x = middle - load_length - PAIR_GAP / 2
    for device in PMOS_PAIR:
        x = rows.device(x, device, False) + PAIR_GAP

    # kick and pull-up over xmp, inverters over their nmos
    x = starts["xmp"]
    for device in PMOS_REST:
        x = rows.device(x, device, False) + GAP
    for below, device in INVERTER_PMOS.items():
        rows.device(starts[below], device, False)
    return rows, nmos_right


def draw_wiring(drawing, rows, left, right_of_devices):
    risers = {net: right_of_devices + RISER_PITCH * (index + 1) for index, net in enumerate(RISER_NETS)}
    right = risers[RISER_NETS[-1]] + MARGIN
    channels = {"lower": rows.lower, "gate": rows.gate, "upper": rows.upper}

    # metal2 tracks
    for (channel, net), xs in rows.points.items():
        y = channels[channel][net]
        x0, x1 = min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG
        if net in risers:
            x1 = risers[net] + TRACK_OVERHANG
            drawing.via(VIA2, risers[net], y)
        if PORT_TRACKS.get(net) == channel:
            x0 = left
        drawing.box(METAL2, x0, y - TRACK / 2, x1, y + TRACK / 2)

    # metal3 risers from the lower channel to the upper one
    for net, x in risers.items():
        drawing.vbar(METAL3, x, rows.lower[net] - STUB_OVERRUN, rows.upper[net] + STUB_OVERRUN, RISER)
    return right


def draw_ties(drawing, rows, left, right):
    # substrate rail, on VSS by metal1
    y0, y1 = rows.vss_rail, rows.vss_rail + TIE
    drawing.box(ACTIV, left, y0, right, y1)
    drawing.box(PSD, left - TIE_PSD_OVER, y0 - TIE_PSD_OVER, right + TIE_PSD_OVER, y1 + TIE_PSD_OVER)
    drawing.box(METAL1, left, y0, right, y1)
    drawing.cuts(CONT, left, y0, right, y1, inset=CUT_IN_ACTIV + 0.05)
    substrate = (left, y0, right, y1)

    # n+ well tie, pSD and NWell
    y0, y1 = rows.vdd_rail, rows.vdd_rail + TIE
    drawing.box(ACTIV, left + NWELL_OVER, y0, right - NWELL_OVER, y1)
    drawing.box(METAL1, left + NWELL_OVER, y0, right - NWELL_OVER, y1)
    drawing.cuts(CONT, left + NWELL_OVER, y0, right - NWELL_OVER, y1, inset=CUT_IN_ACTIV + 0.05)
    p0 = min(a[0] for a in rows.p_areas)
    p1 = max(a[2] for a in rows.p_areas)
    top = max(a[3] for a in rows.p_areas)
    drawing.box(PSD, p0 - PSD_OVER, PMOS_EDGE - PSD_OVER, p1 + PSD_OVER, top + PSD_OVER)
    drawing.box(NWELL, left, PMOS_EDGE - NWELL_OVER, right, y1 + NWELL_OVER)
    return substrate, (left + NWELL_OVER, y0, right - NWELL_OVER, y1)


def main():
    drawing = Drawing(CUT, CUT_PITCH, CUT_IN_ACTIV, via=VIA)
    rows, nmos_right = draw_devices(drawing)
    left = -MARGIN
    right = draw_wiring(drawing, rows, left, nmos_right)
    substrate, well_tie = draw_ties(drawing, rows, left, right)

    library = gdstk.Library("knit_startup", unit=1e-6, precision=1e-9)
    cell = library.new_cell("knit_startup")
    drawing.write(cell, {ACTIV, GATPOLY, PSD, NWELL, METAL1, METAL2, METAL3}, unique=True)

    # ports
    metal1 = (METAL1_PIN, METAL1_TEXT)
    metal2 = (METAL2_PIN, METAL2_TEXT)
    for net, channel in PORT_TRACKS.items():
        y = {"gate": rows.gate, "upper": rows.upper}[channel][net]
        label(cell, metal2, net, left + 0.4, y, 0.3, 0.1)
    label(cell, metal1, "VSS", left + 0.5, (substrate[1] + substrate[3]) / 2, 0.3, 0.2)
    label(cell, metal1, "VDD", well_tie[0] + 0.5, (well_tie[1] + well_tie[3]) / 2, 0.3, 0.2)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)

    # figures
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
    print(f"width_um = {x1 - x0:.3f}")
    print(f"height_um = {y1 - y0:.3f}")
    offset = np.mean(rows.centres["xmb"]) - np.mean(rows.centres["xma"])
    print(f"pair_centroid_offset_um = {abs(offset):.3f}")
    print(f"lub_distance_max_um = {farthest_from_ties(rows.n_areas, [substrate]):.2f}")


if __name__ == "__main__":
    main()
