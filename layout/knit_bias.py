import math
from pathlib import Path

import gdstk
import numpy as np

from drawing import Drawing, farthest_from_ties, label
from layers import (ACTIV, CONT, CUT, CUT_IN_ACTIV, CUT_M1_END, CUT_PITCH, CUT_SPACE, CUT_TO_GATE,
                    EDGE_STRIP, EXTBLOCK, GATE_END, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2,
                    METAL2_PIN, METAL2_TEXT, NWELL, PSD, SALBLOCK, STRIP_M1, VIA, VIA1)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "knit_bias.gds"

# gate heads and buses (um)
HEAD = (0.25, 0.41)
HEAD_END = 0.6
HEAD_INSET = 0.13
STUB = 0.21
LANDING = 0.29
TRACK = 0.3
BUS = 0.6

# ties
TIE = 0.6
PSD_OVER = 0.1
RING = 0.8
RING_M1 = 0.6
RING_GAP = 1.0

# rb: eight units in series and a dummy at each end, bodies running in x
RB_UNITS = 8
RB_WIDTH = 1.0
RB_LENGTH = 70.0
RB_X = 2.8
RB_Y = 2.3
RB_PITCH = 2.0
RAIL_Y = 22.5

# nmos band: MB1 in the middle of eight MB2 fingers, one finger an island, end dummies
NMOS_Y = 24.3
NMOS_WIDTH = 8.0
MB_LENGTH = 2.0
MB_X = 2.5
ISLAND_GAP = 0.6
DEVICE_GAP = 1.0
RS_BUS_Y = NMOS_Y + 4.0
PC_BUS_Y = NMOS_Y + 6.3
NB_STUB_X = 25.0
# source side of the MB2 fingers right of MB1, from the middle outwards, mirrored on the left
SOURCE_LEFT = (True, False, True, False)

# routing channel between the bands, one metal2 track a net
TRACKS = ("NB", "SU", "VSS", "PD", "PDB", "PB")
TRACK_Y = 33.6
TRACK_PITCH = 0.8

# pmos band, heads down towards the channel
PMOS_Y = 38.8
MIRROR_WIDTH = 8.0
MIRROR_LENGTH = 4.0
PMOS_X = 2.5
# the leaker in two rows: XML4 and XML3 below, XML0 then XML1 and XML2 above, joined at SU2
LEAKER_WIDTH = 0.15
LEAKER_LENGTH = 20.0
LEAKER_PAD = 0.3
LEAKER_GAP = 0.3
LEAKER_ROW_PITCH = 2.0
LEAKER_STUB_X = 30.0
VDD_RAIL_GAP = 1.0
NWELL_OVER = 0.5


def track_y(net):
    return TRACK_Y + TRACKS.index(net) * TRACK_PITCH


def landing(drawing, x, y):
    drawing.box(METAL1, x - STUB / 2, y - LANDING / 2, x + STUB / 2, y + LANDING / 2)
    drawing.via(VIA1, x, y)


class Router:
    """Metal1 stubs from the devices to the metal2 tracks of the channel."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.reach = {}

    def drop(self, net, x, y_from, width=STUB):
        y = track_y(net)
        self.drawing.vbar(METAL1, x, y_from, y, width)
        landing(self.drawing, x, y)
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def tracks(self, extend):
        for net, (low, high) in self.reach.items():
            low, high = extend.get(net, (low, high))
            self.drawing.hbar(METAL2, low - TRACK / 2, high + TRACK / 2, track_y(net), TRACK)


def transistor(drawing, x0, y0, width, length, heads_up):
    """One finger on its own Activ. Returns the two strip centres, the gate centre and the outer edge of its head pad."""
    total = 2 * EDGE_STRIP + length
    drawing.box(ACTIV, x0, y0, x0 + total, y0 + width)
    g0, g1 = x0 + EDGE_STRIP, x0 + EDGE_STRIP + length
    strips = (x0 + CUT_IN_ACTIV + CUT / 2, x0 + total - CUT_IN_ACTIV - CUT / 2)
    end = drawing.cut_margin(width) - CUT_M1_END
    for centre in strips:
        drawing.cuts(CONT, centre - CUT / 2, y0, centre + CUT / 2, y0 + width)
        drawing.vbar(METAL1, centre, y0 + end, y0 + width - end, STRIP_M1)
    pad = head(drawing, g0, g1, y0, y0 + width, heads_up)
    return strips, (g0 + g1) / 2, pad


def head(drawing, g0, g1, bottom, top, up):
    """Gate poly with a contacted head above or below the Activ. Returns the outer edge of its metal1 pad."""
    if up:
        drawing.box(GATPOLY, g0, bottom - GATE_END, g1, top + HEAD_END)
        y0, y1 = top + HEAD[0], top + HEAD[1]
    else:
        drawing.box(GATPOLY, g0, bottom - HEAD_END, g1, top + GATE_END)
        y0, y1 = bottom - HEAD[1], bottom - HEAD[0]

    # contacts kept clear of the gate's edges, so a strip can pass the pad on metal1
    middle = (g0 + g1) / 2
    count = int((g1 - g0 - 2 * HEAD_INSET + CUT_SPACE) / CUT_PITCH + 1e-9)
    half = max(count * CUT_PITCH - CUT_SPACE, STUB) / 2
    drawing.cuts(CONT, middle - half, y0, middle + half, y1, inset=0)
    drawing.box(METAL1, middle - half, y0 - CUT_M1_END, middle + half, y1 + CUT_M1_END)
    return y1 + CUT_M1_END if up else y0 - CUT_M1_END


def tie(drawing, x0, x1, y0, substrate):
    drawing.box(ACTIV, x0, y0, x1, y0 + TIE)
    drawing.box(METAL1, x0, y0, x1, y0 + TIE)
    drawing.cuts(CONT, x0, y0, x1, y0 + TIE, inset=CUT_IN_ACTIV + 0.05)
    if substrate:
        drawing.box(PSD, x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y0 + TIE + PSD_OVER)
    return (x0, y0, x1, y0 + TIE)


def resistor(drawing, ring_top):
    ys = [RB_Y + n * RB_PITCH for n in range(RB_UNITS + 2)]
    pads = [drawing.rppd(RB_X, y, RB_WIDTH, RB_LENGTH, along="x") for y in ys]
    pad = 0.3

    # dummies down to the ring and up to the rail
    for x in pads[0]:
        drawing.vbar(METAL1, x, ring_top - 0.2, ys[0] + 0.5, pad)
    for x in pads[-1]:
        drawing.vbar(METAL1, x, ys[-1] + 0.5, RAIL_Y + 0.1, pad)

    # series links, alternating ends, from RS at the top unit's left pad down to VSS
    for n in range(1, RB_UNITS + 1):
        side = 1 if n % 2 == 0 else 0
        lower = n - 1
        drawing.vbar(METAL1, pads[n][side], ys[lower] + 0.02, ys[n] + RB_WIDTH - 0.02, pad)
    return pads[RB_UNITS][0], ys[RB_UNITS] + RB_WIDTH / 2


def mb_row(drawing, router, rs_pad):
    pattern = ["D", "B", "B", "B", "B", "A", "B", "B", "B", "B", "D"]
    island = 2 * EDGE_STRIP + MB_LENGTH
    rail_top = RAIL_Y + TIE
    top = NMOS_Y + NMOS_WIDTH
    x = MB_X
    gates, centres = [], {"A": [], "B": []}
    buses = {"RS": [], "PC": []}
    middle = len(pattern) // 2
    for index, finger in enumerate(pattern):
        x0 = x
        x += island + ISLAND_GAP
        g0, g1 = x0 + EDGE_STRIP, x0 + EDGE_STRIP + MB_LENGTH
        strips = (x0 + CUT_IN_ACTIV + CUT / 2, x0 + island - CUT_IN_ACTIV - CUT / 2)
        drawing.box(ACTIV, x0, NMOS_Y, x0 + island, top)
        end = drawing.cut_margin(NMOS_WIDTH) - CUT_M1_END
        for centre in strips:
            drawing.cuts(CONT, centre - CUT / 2, NMOS_Y, centre + CUT / 2, top)

        # dummy heads below, every terminal on the rail
        if finger == "D":
            pad = head(drawing, g0, g1, NMOS_Y, top, False)
            for centre in strips:
                drawing.vbar(METAL1, centre, rail_top, top - end, STRIP_M1)
            drawing.box(METAL1, strips[0] - STRIP_M1 / 2, pad, strips[1] + STRIP_M1 / 2, pad + 0.26)
            drawing.vbar(METAL1, (g0 + g1) / 2, rail_top, pad, STUB)
            continue

        head(drawing, g0, g1, NMOS_Y, top, True)
        gates.append((g0, g1))
        centres[finger].append(((g0 + g1) / 2, NMOS_Y + NMOS_WIDTH / 2))
        if finger == "A":
            # source to the rail, drain up into the NB bar
            drawing.vbar(METAL1, strips[0], rail_top, top - end, STRIP_M1)
            drawing.vbar(METAL1, strips[1], NMOS_Y + end, top + HEAD[1] + CUT_M1_END, STRIP_M1)
            continue
        offset = abs(index - middle) - 1
        source_left = SOURCE_LEFT[offset] if index > middle else not SOURCE_LEFT[offset]
        nets = ("RS", "PC") if source_left else ("PC", "RS")
        for centre, net in zip(strips, nets):
            drawing.vbar(METAL1, centre, NMOS_Y + end, top - end, STRIP_M1)
            drawing.via(VIA1, centre, RS_BUS_Y if net == "RS" else PC_BUS_Y)
            buses[net].append(centre)

    # NB bar over the heads, and its stub to the channel
    y = top + (HEAD[0] + HEAD[1]) / 2
    inset = drawing.cut_margin(MB_LENGTH) - CUT_M1_END
    drawing.hbar(METAL1, gates[0][0] + inset, gates[-1][1] - inset, y, HEAD[1] - HEAD[0] + 2 * CUT_M1_END)
    router.drop("NB", NB_STUB_X, y)

    # RS bus down to the top unit of rb
    x_rs, y_rs = rs_pad
    drawing.hbar(METAL2, x_rs - BUS / 2, max(buses["RS"]) + BUS / 2, RS_BUS_Y, BUS)
    drawing.vbar(METAL2, x_rs, y_rs - 0.3, RS_BUS_Y, BUS)
    drawing.via(VIA1, x_rs, y_rs)
    return x - ISLAND_GAP, centres, min(buses["PC"])


def small_nmos(drawing, router, x, pc_start):
    """XMS, XMK, XMC, XMND, XMSD and XMIN, tops level with the MB row."""
    rail_top = RAIL_Y + TIE
    top = NMOS_Y + NMOS_WIDTH
    # name: width, length, left net, gate net, right net
    devices = [
        ("XMS", 8.0, 2.0, "VSS", "NB", "SU"),
        ("XMK", 1.0, 1.0, "VSS", "SU", "PC"),
        ("XMC", 1.0, 1.0, "PC", "PDB", "PB"),
        ("XMND", 1.0, 0.5, "VSS", "PD", "NB"),
        ("XMSD", 0.5, 0.5, "VSS", "PD", "SU"),
        ("XMIN", 0.5, 0.5, "VSS", "PD", "PDB"),
    ]
    pc = [pc_start]
    for name, width, length, left, gate, right in devices:
        y0 = top - width
        strips, centre, pad = transistor(drawing, x, y0, width, length, True)
        router.drop(gate, centre, pad - 0.1)
        end = drawing.cut_margin(width) - CUT_M1_END
        for strip, net in zip(strips, (left, right)):
            if net == "VSS":
                drawing.vbar(METAL1, strip, rail_top, y0 + end, STRIP_M1)
            elif net == "PC":
                drawing.vbar(METAL1, strip, PC_BUS_Y - LANDING / 2, y0 + end, STRIP_M1)
                drawing.via(VIA1, strip, PC_BUS_Y)
                pc.append(strip)
            else:
                router.drop(net, strip, top - end, STRIP_M1)
        x += 2 * EDGE_STRIP + length + DEVICE_GAP
    drawing.hbar(METAL2, min(pc) - BUS / 2, max(pc) + BUS / 2, PC_BUS_Y, BUS)


def pmos_band(drawing, router):
    vdd_rail = PMOS_Y + MIRROR_WIDTH + VDD_RAIL_GAP
    p_areas = []
    x = PMOS_X

    # XMPA and XMPB on one Activ around a shared VDD source, both gates on PB
    island = 2 * EDGE_STRIP + 2 * MIRROR_LENGTH + 2 * CUT_TO_GATE + CUT
    top = PMOS_Y + MIRROR_WIDTH
    drawing.box(ACTIV, x, PMOS_Y, x + island, top)
    p_areas.append((x, PMOS_Y, x + island, top))
    g_a = (x + EDGE_STRIP, x + EDGE_STRIP + MIRROR_LENGTH)
    g_b = (g_a[1] + 2 * CUT_TO_GATE + CUT, g_a[1] + 2 * CUT_TO_GATE + CUT + MIRROR_LENGTH)
    strips = (x + CUT_IN_ACTIV + CUT / 2, (g_a[1] + g_b[0]) / 2, x + island - CUT_IN_ACTIV - CUT / 2)
    end = drawing.cut_margin(MIRROR_WIDTH) - CUT_M1_END
    for centre in strips:
        drawing.cuts(CONT, centre - CUT / 2, PMOS_Y, centre + CUT / 2, top)
    for g0, g1 in (g_a, g_b):
        pad = head(drawing, g0, g1, PMOS_Y, top, False)
        router.drop("PB", (g0 + g1) / 2, pad + 0.1)
    router.drop("PB", strips[0], PMOS_Y + MIRROR_WIDTH - end, STRIP_M1)
    drawing.vbar(METAL1, strips[1], PMOS_Y + end, vdd_rail, STRIP_M1)
    router.drop("NB", strips[2], PMOS_Y + MIRROR_WIDTH - end, STRIP_M1)
    x += island + DEVICE_GAP

    # XMIP and XMPU, sources on the left
    for width, length, gate, right in ((1.0, 0.5, "PD", "PDB"), (1.0, 0.5, "PDB", "PB")):
        strips, centre, pad = transistor(drawing, x, PMOS_Y, width, length, False)
        p_areas.append((x, PMOS_Y, x + 2 * EDGE_STRIP + length, PMOS_Y + width))
        end = drawing.cut_margin(width) - CUT_M1_END
        router.drop(gate, centre, pad + 0.1)
        drawing.vbar(METAL1, strips[0], PMOS_Y + end, vdd_rail, STRIP_M1)
        router.drop(right, strips[1], PMOS_Y + width - end, STRIP_M1)
        x += 2 * EDGE_STRIP + length + DEVICE_GAP

    # XML0 at the left of the upper row
    lower = PMOS_Y + LEAKER_PAD / 2
    upper = lower + LEAKER_ROW_PITCH
    width, length = 0.5, 1.0
    strips, centre, pad = transistor(drawing, x, upper - width / 2, width, length, False)
    p_areas.append((x, upper - width / 2, x + 2 * EDGE_STRIP + length, upper + width / 2))
    router.drop("PD", centre, pad + 0.1)
    drawing.vbar(METAL1, strips[0], upper, vdd_rail, STRIP_M1)
    su0 = strips[1]
    x += 2 * EDGE_STRIP + length + LEAKER_GAP

    # XML1 to XML4: each row a dogbone of two 0.15 um gates and a bare node between them
    row_length = 2 * LEAKER_PAD + 2 * LEAKER_LENGTH + LEAKER_GAP + 2 * 0.07
    ends = (x + LEAKER_PAD / 2, x + row_length - LEAKER_PAD / 2)
    for y in (lower, upper):
        drawing.box(ACTIV, x, y - LEAKER_PAD / 2, x + LEAKER_PAD, y + LEAKER_PAD / 2)
        drawing.box(ACTIV, x + row_length - LEAKER_PAD, y - LEAKER_PAD / 2, x + row_length, y + LEAKER_PAD / 2)
        drawing.box(ACTIV, x, y - LEAKER_WIDTH / 2, x + row_length, y + LEAKER_WIDTH / 2)
        p_areas.append((x, y - LEAKER_PAD / 2, x + row_length, y + LEAKER_PAD / 2))
        for centre in ends:
            drawing.box(CONT, centre - CUT / 2, y - CUT / 2, centre + CUT / 2, y + CUT / 2)
            drawing.box(METAL1, centre - CUT / 2, y - 0.13, centre + CUT / 2, y + 0.13)
        g0 = x + LEAKER_PAD + 0.07
        gates = [(g0, g0 + LEAKER_LENGTH), (g0 + LEAKER_LENGTH + LEAKER_GAP, g0 + 2 * LEAKER_LENGTH + LEAKER_GAP)]
        pads = [head(drawing, a, b, y - LEAKER_WIDTH / 2, y + LEAKER_WIDTH / 2, False) for a, b in gates]
        inset = drawing.cut_margin(LEAKER_LENGTH) - CUT_M1_END
        drawing.box(METAL1, gates[0][0] + inset, pads[0], gates[1][1] - inset, pads[0] + HEAD[1] - HEAD[0] + 2 * CUT_M1_END)

    # SU0 from XML0, SU2 between the rows, SU down to the channel, the gates to VSS
    drawing.hbar(METAL1, su0, ends[0] + CUT / 2, upper, 0.26)
    drawing.vbar(METAL1, ends[1], lower, upper, CUT)
    router.drop("SU", ends[0], lower, CUT + 0.05)
    router.drop("VSS", LEAKER_STUB_X, upper - LEAKER_WIDTH / 2 - HEAD[0])
    right = x + row_length

    # n+ well ties along the top, pSD over the devices, NWell over the band
    left = PMOS_X - 0.5
    rail = tie(drawing, left, right + 0.5, vdd_rail, False)
    drawing.box(PSD, PMOS_X - 0.3, PMOS_Y - 0.3, right + 0.3, top + 0.3)
    well = (left - NWELL_OVER, PMOS_Y - NWELL_OVER, right + 0.5 + NWELL_OVER, vdd_rail + TIE + NWELL_OVER)
    drawing.box(NWELL, *well)
    return rail, well, p_areas


def ring_bars(x0, y0, x1, y1):
    return [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0 + RING, x0 + RING, y1 - RING),
            (x1 - RING, y0 + RING, x1, y1 - RING)]


def draw_ring(drawing, bars):
    for x0, y0, x1, y1 in bars:
        drawing.box(ACTIV, x0, y0, x1, y1)
        drawing.box(PSD, x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y1 + PSD_OVER)
        drawing.cuts(CONT, x0, y0, x1, y1, inset=CUT_IN_ACTIV + 0.05)
        inset = (RING - RING_M1) / 2
        drawing.box(METAL1, x0 + inset, y0 + inset, x1 - inset, y1 - inset)


def main():
    drawing = Drawing(CUT, CUT_PITCH, CUT_IN_ACTIV, via=VIA)
    router = Router(drawing)

    # ring width set by rb
    ring_x = (0.0, RB_X + RB_LENGTH + 0.61 + RING_GAP + RING)
    ring_bottom = 0.0
    rs_pad = resistor(drawing, ring_bottom + RING)
    row_right, centres, pc_start = mb_row(drawing, router, rs_pad)
    small_nmos(drawing, router, row_right + DEVICE_GAP, pc_start)
    vdd_rail, well, p_areas = pmos_band(drawing, router)
    ring_top = well[3] + RING_GAP + RING
    bars = ring_bars(ring_x[0], ring_bottom, ring_x[1], ring_top)
    draw_ring(drawing, bars)

    # VSS rail between rb and the nmos band, joined to the ring at both ends
    rail = tie(drawing, ring_x[0] + RING + RING_GAP, ring_x[1] - RING - RING_GAP, RAIL_Y, True)
    drawing.hbar(METAL1, ring_x[0] + 0.1, ring_x[1] - 0.1, RAIL_Y + TIE / 2, TIE)

    # VSS track out to the ring, port tracks out to the right
    ring_middle = (ring_x[0] + RING / 2, ring_x[1] - RING / 2)
    router.tracks({"VSS": (ring_middle[0], router.reach["VSS"][1])})
    drawing.via(VIA1, ring_middle[0], track_y("VSS"))
    port_x = max(high for _, high in router.reach.values()) + 0.5
    for net in ("NB", "SU", "PD", "PDB"):
        drawing.hbar(METAL2, router.reach[net][1], port_x, track_y(net), TRACK)

    library = gdstk.Library("knit_bias", unit=1e-6, precision=1e-9)
    cell = library.new_cell("knit_bias")
    drawing.write(cell, {ACTIV, GATPOLY, PSD, NWELL, METAL1, METAL2, EXTBLOCK, SALBLOCK})

    # ports
    metal1 = (METAL1_PIN, METAL1_TEXT)
    metal2 = (METAL2_PIN, METAL2_TEXT)
    label(cell, metal1, "VDD", vdd_rail[0] + 0.5, (vdd_rail[1] + vdd_rail[3]) / 2, 0.2)
    label(cell, metal1, "VSS", ring_middle[0], (ring_bottom + ring_top) / 2, 0.2)
    for net in ("NB", "SU", "PD", "PDB"):
        label(cell, metal2, net, port_x - 0.2, track_y(net), 0.1)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)

    # figures
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
    print(f"width_um = {x1 - x0:.3f}")
    print(f"height_um = {y1 - y0:.3f}")
    a = np.mean(centres["A"], axis=0)
    b = np.mean(centres["B"], axis=0)
    print(f"centroid_offset_um = {math.hypot(*(a - b)):.3f}")
    n_areas = [box for box in drawing.shapes[ACTIV] if NMOS_Y - 0.01 <= box[1] and box[3] <= NMOS_Y + NMOS_WIDTH + 0.01]
    print(f"lub_distance_max_um = {farthest_from_ties(n_areas, bars + [rail]):.2f}")
    print(f"lua_distance_max_um = {farthest_from_ties(p_areas, [vdd_rail]):.2f}")


if __name__ == "__main__":
    main()
