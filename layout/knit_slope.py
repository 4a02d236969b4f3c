"""Draws knit_slope: the slope trim's R2a, R2b and foot ladders with their NMOS shunts.

The 62 units of R2a and R2b stand in one row, a b a b, with segment i of both in one group of
columns, the LSB group on the left. The foot ladder has its own row below, each segment under the
R2 segment of the same bit. The switches stand in two rows between them, beside their segments,
and the five gate buses run between the switch rows. Links inside a group run on Metal2 tracks
along the rows (the foot's in Metal1 between neighbouring heads), and each ladder's nodes share
one node track, whose pieces reach from a switch's drain to the next switch's source. The foot
ladder's bottom (LAD) stays off the ring and runs on a Metal2 track under the foot row to the
right edge.
"""

from pathlib import Path

import gdstk

from drawing import Drawing, farthest_from_ties, label
from layers import (ACTIV, CONT, CUT, CUT_IN_ACTIV, CUT_PITCH, CUT_TO_GATE, GATPOLY, METAL1, METAL1_PIN,
                    METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT, PSD,
                    STRIP_M1, VIA, VIA1, VIA2, VIA_SPACE)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "knit_slope.gds"

# the ladders, as spice/knit_slope.py types them
BITS = 5
R2_UNIT = (2.0, 5.9)
FOOT_UNIT = (4.0, 3.55)
SWITCH_LSB = {"A": (26.8, 8), "B": (26.8, 8), "F": (43.2, 8)}
SWITCH_L = 0.13


def gate_bit(ladder, bit):
    return bit


# array (um)
PITCH = 3.0                         # R2 columns; a foot column covers two
FOOT_PITCH = 2 * PITCH
R2_COLUMNS = 2 * (2**BITS - 1)
FOOT_COLUMNS = 2**BITS - 1
DUMMIES = 2                         # R2 columns at each row end, one foot column
LSB_ROOM = 4.5                      # left of the dummies: the LSB switches' sources (VSS, and LAD
                                    # for the foot) stand left of their units to keep the node tracks apart
PAD = (0.13, 0.43)                  # a head's Metal1, from the body's end
RING = 1.2
RING_TO_BODY = 1.55                 # as in knit_trim
TRACK = 0.3
TRACK_PITCH = 0.8
TRACK_END = 0.2                     # past the last via's centre
GAP = 0.5                           # between a track and the Metal1 next to it

# switch geometry (kit rules, um)
STRIP_PITCH = CUT + 2 * CUT_TO_GATE + SWITCH_L
EDGE = CUT_IN_ACTIV + CUT / 2       # Activ edge to the first strip's centre
BAR = (0.2, 0.48)                   # source and drain bars, from the Activ's edge
GATE_BAR = (0.76, 1.06)             # poly bar and gate pad, below the source bar
SOURCE_SIDE = 0.45                  # source riser to the Activ
CLEAR = 0.64                        # between neighbouring switches

# the nodes of R2a and R2b below their row, nearest the row first
R2_TRACKS = ("B link", "A link", "B node", "A node")

RISER = 0.3
RISER_PITCH = 14.0                  # wider than the rule's 4 um, so the picture's labels stand side by side


def switch_width(ladder, bit):
    lsb_um, lsb_fingers = SWITCH_LSB[ladder]
    fingers = max(1, lsb_fingers >> bit)
    return lsb_um / 2**bit, fingers


def r2_x(column):
    return column * PITCH


def foot_x(column):
    return column * FOOT_PITCH + PITCH / 2


# ladders: units as (column, bottom pad, top pad), pads named by node or link

def r2_ladder(ladder):
    """R2a or R2b from VSS up: [(column, bottom, top)], with nodes 0 (VSS) to BITS (the top)."""
    offset = 0 if ladder == "A" else 1
    units = []
    for bit in range(BITS):
        count = 2**bit
        start = 2**(bit + 1) - 2
        for n in range(count):
            column = start + 2 * n + offset
            if count == 1:
                bottom, top = ("node", bit + 1), ("node", bit)
            else:
                bottom = ("node", bit) if n == 0 else ("node", bit + 1) if n == count - 1 else \
                         ("link", bit, (n - 1) // 2 * 2 + 1)
                top = ("link", bit, n // 2 * 2, "top")
            units.append((column, bottom, top))
    return units


def foot_ladder():
    """The foot ladder from VSS up: [(column, bottom, top)]; top pads of neighbours are bridged."""
    units = []
    for bit in range(BITS):
        count = 2**bit
        start = 2**bit - 1
        for n in range(count):
            if count == 1:
                bottom, top = ("node", bit), ("node", bit + 1)
            else:
                bottom = ("link", bit, n // 2 * 2)
                top = ("node", bit) if n == 0 else ("node", bit + 1) if n == count - 1 else \
                      ("link", bit, (n - 1) // 2 * 2 + 1, "top")
            units.append((start + n, bottom, top))
    return units


# switches

class Switch:
    """An NMOS shunt of vertical fingers, its gate side towards the buses; local y runs from
    the gate side's Activ edge towards the ladder's tracks."""

    def __init__(self, ladder, bit, source_x, grid, origin, direction):
        self.ladder, self.bit = ladder, bit
        self.width, self.fingers = switch_width(ladder, bit)
        self.finger_w = round(self.width / self.fingers, 4)
        self.source_x = source_x
        self.left = source_x + SOURCE_SIDE
        self.right = self.left + 2 * EDGE + self.fingers * STRIP_PITCH
        self.strips = [self.left + EDGE + j * STRIP_PITCH for j in range(self.fingers + 1)]
        self.drain_x = source_x + grid
        self.gate_x = self.strips[0] + CUT / 2 + CUT_TO_GATE + SWITCH_L / 2
        self.origin, self.direction = origin, direction

    @property
    def extent(self):
        return self.source_x - STRIP_M1 / 2, max(self.right, self.drain_x + STRIP_M1 / 2)

    def world(self, local):
        return self.origin + self.direction * local

    def local(self, world):
        return (world - self.origin) * self.direction

    def box(self, drawing, layer, x0, y0, x1, y1):
        drawing.box(layer, x0, self.world(y0), x1, self.world(y1))

    def activ(self):
        return self.left, min(self.world(0), self.world(self.finger_w)), self.right, \
            max(self.world(0), self.world(self.finger_w))

    def draw(self, drawing, track_y, bus_y):
        fw = self.finger_w
        half = STRIP_M1 / 2
        self.box(drawing, ACTIV, self.left, 0, self.right, fw)

        # fingers down to the gate bar, and the gate contact under the first
        for j in range(self.fingers):
            x0 = self.strips[j] + CUT / 2 + CUT_TO_GATE
            self.box(drawing, GATPOLY, x0, -GATE_BAR[1], x0 + SWITCH_L, fw + 0.18)
        g = self.gate_x
        last = self.strips[-1] - CUT / 2 - CUT_TO_GATE
        self.box(drawing, GATPOLY, min(self.strips[0] + CUT / 2 + CUT_TO_GATE, g - 0.15), -GATE_BAR[1],
                 max(last, g + 0.15), -GATE_BAR[0])
        self.box(drawing, CONT, g - CUT / 2, -GATE_BAR[1] + 0.07, g + CUT / 2, -GATE_BAR[0] - 0.07)

        # source strips (even) to the bar on the gate side, drain strips (odd) to the bar beyond
        margin = drawing.cut_margin(fw, CUT, CUT_PITCH, CUT_IN_ACTIV)
        cut_low, cut_high = margin - 0.05, fw - margin + 0.05
        lo, hi = sorted((self.world(0), self.world(fw)))
        for j, x in enumerate(self.strips):
            drawing.cuts(CONT, x - CUT / 2, lo, x + CUT / 2, hi, CUT, CUT_PITCH, CUT_IN_ACTIV)
            if j % 2 == 0:
                self.box(drawing, METAL1, x - half, -BAR[1], x + half, cut_high)
            else:
                self.box(drawing, METAL1, x - half, cut_low, x + half, fw + BAR[1])
        odd = self.strips[1::2]
        last_source = self.strips[self.fingers - self.fingers % 2]
        self.box(drawing, METAL1, self.source_x - half, -BAR[1], last_source + half, -BAR[0])
        self.box(drawing, METAL1, odd[0] - half, fw + BAR[0], max(odd[-1], self.drain_x) + half, fw + BAR[1])

        # risers to the node track, the gate down to its bus
        track = self.local(track_y)
        self.box(drawing, METAL1, self.source_x - half, -BAR[1], self.source_x + half, track + TRACK_END)
        self.box(drawing, METAL1, self.drain_x - half, fw + BAR[0], self.drain_x + half, track + TRACK_END)
        bus = self.local(bus_y)
        self.box(drawing, METAL1, g - half, bus - TRACK_END, g + half, -GATE_BAR[0])
        drawing.via(VIA1, g, bus_y, VIA)


def place(ladders, nodes, start, grid, offset):
    """Source risers on a grid of this pitch and offset, each switch right of the last. A drain
    stands right of its own node's units and a source left of the next node's, so that the
    pieces of a node track never overlap."""
    placed = []
    edge = start
    for bit in range(BITS):
        for ladder in ladders:
            low = edge + CLEAR + STRIP_M1 / 2
            if nodes[ladder].get(bit):
                low = max(low, max(nodes[ladder][bit]) + 1.0 - grid)
            source_x = offset + grid * -(-(low - offset) // grid)
            assert source_x + 1.0 < min(nodes[ladder][bit + 1]), f"switch {ladder}{bit} past its segment"
            placed.append((ladder, bit, source_x))
            _, fingers = switch_width(ladder, bit)
            right = source_x + SOURCE_SIDE + 2 * EDGE + fingers * STRIP_PITCH
            edge = max(right, source_x + grid + STRIP_M1 / 2)
    return placed


# tracks

class Track:
    def __init__(self, y):
        self.y = y
        self.pieces = {}

    def add(self, net, x):
        self.pieces.setdefault(net, []).append(x)

    def draw(self, drawing, stretch=None):
        spans = []
        for net, xs in self.pieces.items():
            low, high = min(xs), max(xs)
            if stretch and net in stretch:
                low, high = min(low, stretch[net]), max(high, stretch[net])
            spans.append((low - TRACK_END, high + TRACK_END, net))
            drawing.box(METAL2, low - TRACK_END, self.y - TRACK / 2, high + TRACK_END, self.y + TRACK / 2)
            for x in xs:
                drawing.via(VIA1, x, self.y, VIA)
        spans.sort()
        for (_, end, a), (start, _, b) in zip(spans, spans[1:]):
            assert start - end >= VIA_SPACE + 0.2, f"track pieces {a} and {b} at y {self.y:.2f} too close"


def stub(drawing, x, y0, y1):
    drawing.box(METAL1, x - STRIP_M1 / 2, y0, x + STRIP_M1 / 2, y1)


def draw():
    drawing = Drawing(size=VIA, pitch=VIA + VIA_SPACE, inset=0.05)
    r2_w, r2_l = R2_UNIT
    foot_w, foot_l = FOOT_UNIT
    r2_fw = SWITCH_LSB["A"][0] / SWITCH_LSB["A"][1]
    foot_fw = SWITCH_LSB["F"][0] / SWITCH_LSB["F"][1]

    # rows, bottom up
    bottom = 0.0
    foot_body = bottom + RING + RING_TO_BODY
    lad_track = bottom + RING + GAP + TRACK / 2
    foot_track = foot_body + foot_l + PAD[1] + GAP + TRACK / 2
    foot_activ = foot_track + TRACK / 2 + GAP + BAR[1]
    foot_gate_side = foot_activ + foot_fw
    bus_y = [foot_gate_side + GATE_BAR[1] + GAP + TRACK / 2 + k * TRACK_PITCH for k in range(BITS)]
    r2_activ = bus_y[-1] + TRACK / 2 + GAP + GATE_BAR[1]
    r2_track = {name: r2_activ + r2_fw + BAR[1] + GAP + TRACK / 2 + (len(R2_TRACKS) - 1 - k) * TRACK_PITCH
                for k, name in enumerate(R2_TRACKS)}
    r2_body = r2_track[R2_TRACKS[0]] + TRACK / 2 + GAP + PAD[1]
    top_track = {"A": r2_body + r2_l + PAD[1] + GAP + TRACK / 2}
    top_track["B"] = top_track["A"] + TRACK_PITCH
    top_rail = max(top_track["B"] + TRACK / 2 + GAP, r2_body + r2_l + RING_TO_BODY)
    top = top_rail + RING

    # columns, left to right
    left = foot_x(-DUMMIES // 2) - foot_w / 2 - LSB_ROOM - RING
    right = r2_x(R2_COLUMNS + DUMMIES - 1) + r2_w / 2 + RING_TO_BODY + RING

    # units, dummies at the row ends
    for column in range(-DUMMIES, R2_COLUMNS + DUMMIES):
        drawing.rppd(r2_x(column) - r2_w / 2, r2_body, r2_w, r2_l)
    for column in range(-DUMMIES // 2, FOOT_COLUMNS + DUMMIES // 2):
        drawing.rppd(foot_x(column) - foot_w / 2, foot_body, foot_w, foot_l)
    r2_pads = (r2_body - (PAD[0] + PAD[1]) / 2, r2_body + r2_l + (PAD[0] + PAD[1]) / 2)
    foot_pads = (foot_body - (PAD[0] + PAD[1]) / 2, foot_body + foot_l + (PAD[0] + PAD[1]) / 2)

    # substrate ring
    ties = []
    drawing.box(METAL1, left, bottom, right, bottom + RING)
    drawing.box(METAL1, left, top_rail, right, top)
    drawing.box(METAL1, left, bottom, left + RING, top)
    drawing.box(METAL1, right - RING, bottom, right, top)
    for x0, y0, x1, y1 in ((left, bottom, right, bottom + RING), (left, top_rail, right, top),
                           (left, bottom, left + RING, top), (right - RING, bottom, right, top)):
        a = (x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3)
        drawing.box(ACTIV, *a)
        drawing.box(PSD, a[0] - 0.1, a[1] - 0.1, a[2] + 0.1, a[3] + 0.1)
        ties.append(a)
    drawing.cuts(CONT, left + 0.3, bottom + 0.3, right - 0.3, bottom + RING - 0.3, CUT, 1.0, 0.1)
    drawing.cuts(CONT, left + 0.3, top_rail + 0.3, right - 0.3, top - 0.3, CUT, 1.0, 0.1)
    for x0 in (left, right - RING):
        drawing.cuts(CONT, x0 + 0.3, bottom + RING + 0.5, x0 + RING - 0.3, top_rail - 0.5, CUT, 1.0, 0.1)

    # dummies shorted onto the ring at both heads
    for y in r2_pads:
        drawing.box(METAL1, left, y - 0.15, r2_x(-1) + r2_w / 2 - 0.02, y + 0.15)
        drawing.box(METAL1, r2_x(R2_COLUMNS) - r2_w / 2 + 0.02, y - 0.15, right, y + 0.15)
    for y in foot_pads:
        drawing.box(METAL1, left, y - 0.15, foot_x(-1) + foot_w / 2 - 0.02, y + 0.15)
        drawing.box(METAL1, foot_x(FOOT_COLUMNS) - foot_w / 2 + 0.02, y - 0.15, right, y + 0.15)

    # R2a and R2b: links on their own tracks above and below the row, nodes on the node tracks
    tracks = {name: Track(y) for name, y in r2_track.items()}
    tracks.update({f"{ladder} top": Track(y) for ladder, y in top_track.items()})
    for ladder in ("A", "B"):
        units = r2_ladder(ladder)
        assert len(units) == 2**BITS - 1
        for column, low, high in units:
            x = r2_x(column)
            for pad, side in ((low, "bottom"), (high, "top")):
                y_pad = r2_pads[0] if side == "bottom" else r2_pads[1]
                if pad == ("node", 0):
                    stub(drawing, x, y_pad, top_rail + 0.1)
                    continue
                if pad[0] == "node":
                    track = tracks[f"{ladder} node"]
                elif side == "top":
                    track = tracks[f"{ladder} top"]
                else:
                    track = tracks[f"{ladder} link"]
                track.add(pad, x)
                if side == "bottom":
                    stub(drawing, x, track.y - TRACK_END, y_pad)
                else:
                    stub(drawing, x, y_pad, track.y + TRACK_END)

    # the foot: neighbouring heads bridged in Metal1, its nodes on one track above the row
    foot_track_pieces = Track(foot_track)
    units = foot_ladder()
    assert len(units) == 2**BITS - 1
    heads = {}
    for column, low, high in units:
        heads.setdefault(("bottom", low), []).append(column)
        heads.setdefault(("top", high), []).append(column)
    for (side, pad), columns in heads.items():
        y = foot_pads[0] if side == "bottom" else foot_pads[1]
        if pad == ("node", 0):
            [column] = columns
            lad_x = foot_x(column)
            stub(drawing, lad_x, lad_track - TRACK_END, y)
            continue
        if len(columns) == 2:
            a, b = sorted(columns)
            assert b == a + 1, f"foot {pad} joins columns {a} and {b}"
            drawing.box(METAL1, foot_x(a), y - 0.15, foot_x(b), y + 0.15)
            x = (foot_x(a) + foot_x(b)) / 2
        else:
            [column] = columns
            x = foot_x(column)
        if pad[0] == "node":
            assert side == "top"
            foot_track_pieces.add(pad, x)
            stub(drawing, x, y, foot_track + TRACK_END)

    # switches: R2a and R2b on the half pitch between columns, the foot's on the column pitch, so
    # that no riser meets a unit's stub on the tracks
    nodes = {ladder: {key[1]: xs for key, xs in tracks[f"{ladder} node"].pieces.items()} for ladder in "AB"}
    nodes["F"] = {key[1]: xs for key, xs in foot_track_pieces.pieces.items()}
    start = left + RING
    switches = [Switch(ladder, bit, source_x, PITCH, r2_activ, 1)
                for ladder, bit, source_x in place("AB", nodes, start, PITCH, PITCH / 2)]
    switches += [Switch(ladder, bit, source_x, PITCH, foot_gate_side, -1)
                 for ladder, bit, source_x in place("F", nodes, start, PITCH, 0.0)]
    for sw in switches:
        assert sw.extent[1] < right - RING - CLEAR, f"switch {sw.ladder}{sw.bit} runs into the ring"
        node_track = foot_track_pieces if sw.ladder == "F" else tracks[f"{sw.ladder} node"]
        sw.draw(drawing, node_track.y, bus_y[gate_bit(sw.ladder, sw.bit)])
        node_track.add(("node", sw.bit), sw.source_x)
        node_track.add(("node", sw.bit + 1), sw.drain_x)

    # VSS pieces of the node tracks start on the left of the ring, the tops end on its right
    node_tracks = {"A": tracks["A node"], "B": tracks["B node"], "F": foot_track_pieces}
    pins = {}
    for ladder, name in (("A", "R2A"), ("B", "R2B"), ("F", "FOOT")):
        track = node_tracks[ladder]
        if ladder != "F":
            track.add(("node", 0), left + RING / 2)
        track.draw(drawing, stretch={("node", BITS): right - TRACK_END})
        pins[name] = (METAL2_PIN, METAL2_TEXT, right - 0.8, track.y - TRACK / 2, right, track.y + TRACK / 2)
    for name in ("A link", "B link", "A top", "B top"):
        tracks[name].draw(drawing)

    # LAD from the foot's switch 0 down the LSB room and under the foot row
    [source_x] = [sw.source_x for sw in switches if sw.ladder == "F" and sw.bit == 0]
    drawing.box(METAL2, source_x - TRACK / 2, lad_track - TRACK / 2, source_x + TRACK / 2, foot_track + TRACK / 2)
    drawing.box(METAL2, source_x - TRACK / 2, lad_track - TRACK / 2, right, lad_track + TRACK / 2)
    drawing.via(VIA1, lad_x, lad_track, VIA)
    pins["LAD"] = (METAL2_PIN, METAL2_TEXT, right - 0.8, lad_track - TRACK / 2, right, lad_track + TRACK / 2)

    # gate buses, each with a Metal3 riser to the lower edge right of the foot's switch 2, clear
    # of the foot's switches; SLOPE0 to SLOPE4 left to right
    feet = [sw for sw in switches if sw.ladder == "F"]
    riser_x = [feet[2].extent[1] + 1.0 + k * RISER_PITCH for k in range(BITS)]
    for x in riser_x:
        assert all(not sw.extent[0] - 0.5 < x < sw.extent[1] + 0.5 for sw in feet), f"riser at {x:.2f} over a switch"
    for k, y in enumerate(bus_y):
        gates = [sw.gate_x for sw in switches if gate_bit(sw.ladder, sw.bit) == k]
        assert all(abs(g - riser_x[k]) > 0.5 for g in gates)
        xs = gates + [riser_x[k]]
        drawing.box(METAL2, min(xs) - TRACK_END, y - TRACK / 2, max(xs) + TRACK_END, y + TRACK / 2)
        drawing.via(VIA2, riser_x[k], y, VIA)
        drawing.box(METAL3, riser_x[k] - RISER / 2, bottom, riser_x[k] + RISER / 2, y + TRACK_END)
        pins[f"SLOPE{k}"] = (METAL3_PIN, METAL3_TEXT, riser_x[k] - RISER / 2, bottom,
                             riser_x[k] + RISER / 2, bottom + 0.8)
    pins["VSS"] = (METAL1_PIN, METAL1_TEXT, left, bottom, left + RING, bottom + RING)

    n_areas = [sw.activ() for sw in switches]
    return drawing, pins, n_areas, ties, switches


def main():
    drawing, pins, n_areas, ties, switches = draw()
    library = gdstk.Library("knit_slope", unit=1e-6, precision=1e-9)
    cell = library.new_cell("knit_slope")
    drawing.write(cell, {METAL1, METAL2, METAL3, ACTIV, GATPOLY, PSD})
    for name, (pin, text, x0, y0, x1, y1) in pins.items():
        label(cell, (pin, text), name, (x0 + x1) / 2, (y0 + y1) / 2, (x1 - x0) / 2, (y1 - y0) / 2)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)

    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
    print(f"width_um = {x1 - x0:.2f}")
    print(f"height_um = {y1 - y0:.2f}")
    print(f"r2_units = {2 * (2**BITS - 1)}")
    print(f"foot_units = {2**BITS - 1}")
    print(f"dummies = {2 * DUMMIES + 2 * (DUMMIES // 2)}")
    for ladder in ("A", "B"):
        columns = [column for column, _, _ in r2_ladder(ladder)]
        print(f"r2{ladder.lower()}_centroid_x_um = {sum(map(r2_x, columns)) / len(columns):.4f}")
    for sw in switches:
        print(f"switch_{sw.ladder.lower()}{sw.bit}_w_um = {sw.width:g}")
        print(f"switch_{sw.ladder.lower()}{sw.bit}_fingers = {sw.fingers}")
    print(f"lub_distance_max_um = {farthest_from_ties(n_areas, ties):.2f}")


if __name__ == "__main__":
    main()
