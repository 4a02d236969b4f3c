import copy

import gdstk
import numpy as np

from layers import CONT, CUT, CUT_PITCH, EXTBLOCK, GATPOLY, HEATRES, METAL1, POLYRES, PSD, SALBLOCK

GRID = 0.005

# rppd with bar 0, as the kit's rppd cell draws it (um)
RPPD_HEAD = 0.43
RPPD_CUT_FROM_END = 0.07
RPPD_CUT_FROM_SIDE = 0.07
RPPD_MARK_PAST_SIDE = 0.18
RPPD_MARK_PAST_END = 0.61
RPPD_BLOCK_PAST_SIDE = 0.2
RPPD_M1_FROM_SIDE = 0.02
RPPD_M1_FROM_BODY = 0.13


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """Boxes by layer, snapped to the grid, with the cut rule that cuts() takes unless told otherwise."""

    def __init__(self, size=None, pitch=None, inset=None, array_pitch=None, via=None):
        self.shapes = {}
        self.size = size
        self.pitch = pitch
        self.inset = inset
        self.array_pitch = array_pitch
        self.via_size = via

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.setdefault(layer, []).append((x0, y0, x1, y1))

    def hbar(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vbar(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def via(self, layer, x, y, size=None):
        half = (self.via_size if size is None else size) / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def rppd(self, x, y, width, length, along="y"):
        """One straight rppd unit, the body's corner at (x, y) and its length along x or y; returns the two pad centres on that axis."""
        if along not in ("x", "y"):
            raise ValueError(f"an rppd unit runs along x or y, not {along!r}")

        def corners(side0, end0, side1, end1):
            if along == "y":
                return x + side0, y + end0, x + side1, y + end1
            return x + end0, y + side0, x + end1, y + side1

        def box(layer, *edges):
            self.box(layer, *corners(*edges))

        # body and marks
        box(POLYRES, 0, 0, width, length)
        box(HEATRES, 0, 0, width, length)
        box(PSD, -RPPD_MARK_PAST_SIDE, -RPPD_MARK_PAST_END, width + RPPD_MARK_PAST_SIDE, length + RPPD_MARK_PAST_END)
        box(EXTBLOCK, -RPPD_MARK_PAST_SIDE, -RPPD_MARK_PAST_END, width + RPPD_MARK_PAST_SIDE, 0)
        box(EXTBLOCK, -RPPD_BLOCK_PAST_SIDE, 0, width + RPPD_BLOCK_PAST_SIDE, length)
        box(EXTBLOCK, -RPPD_MARK_PAST_SIDE, length, width + RPPD_MARK_PAST_SIDE, length + RPPD_MARK_PAST_END)
        box(SALBLOCK, -RPPD_BLOCK_PAST_SIDE, 0, width + RPPD_BLOCK_PAST_SIDE, length)

        # heads, each a row of cuts across the body
        for outer, inward in ((-RPPD_HEAD, 1), (length + RPPD_HEAD, -1)):
            box(GATPOLY, 0, outer, width, outer + inward * RPPD_HEAD)
            first, last = sorted((outer + inward * RPPD_CUT_FROM_END, outer + inward * (RPPD_CUT_FROM_END + CUT)))
            self.cuts(CONT, *corners(0, first, width, last), CUT, CUT_PITCH, RPPD_CUT_FROM_SIDE)
            box(METAL1, RPPD_M1_FROM_SIDE, outer, width - RPPD_M1_FROM_SIDE, outer + inward * (RPPD_HEAD - RPPD_M1_FROM_BODY))
        pad = (RPPD_HEAD + RPPD_M1_FROM_BODY) / 2
        start = y if along == "y" else x
        return start - pad, start + length + pad

    def cuts(self, layer, x0, y0, x1, y1, size=None, pitch=None, inset=None):
        """An array of square cuts centred in the box, as many as fit inside the inset."""
        size = self.size if size is None else size
        inset = self.inset if inset is None else inset

        # the wider array pitch belongs to the default rule, so a pitch given here turns it off
        wide = None
        if pitch is None:
            pitch, wide = self.pitch, self.array_pitch

        def count(length, pitch):
            space = pitch - size
            return max(1, int((length - 2 * inset + space) / pitch + 1e-9))

        nx, ny = count(x1 - x0, pitch), count(y1 - y0, pitch)
        if wide is not None and nx > 3 and ny > 3:
            pitch = wide
            nx, ny = count(x1 - x0, pitch), count(y1 - y0, pitch)
        space = pitch - size
        left = (x0 + x1 - (nx * pitch - space)) / 2
        bottom = (y0 + y1 - (ny * pitch - space)) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(left + i * pitch)
                y = snap(bottom + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def cut_margin(self, length, size=None, pitch=None, inset=None):
        """Distance from an edge to the first cut of a row that cuts() centres on a span of this length."""
        size = self.size if size is None else size
        pitch = self.pitch if pitch is None else pitch
        inset = self.inset if inset is None else inset
        space = pitch - size
        count = int((length - 2 * inset + space) / pitch + 1e-9)
        return (length - count * pitch + space) / 2

    def add(self, other):
        for layer, boxes in other.shapes.items():
            self.shapes.setdefault(layer, []).extend(boxes)

    def rotated(self):
        """The drawing turned by 180 degrees about the origin."""
        image = copy.copy(self)
        image.shapes = {}
        for layer, boxes in self.shapes.items():
            for x0, y0, x1, y1 in boxes:
                image.box(layer, -x1, -y1, -x0, -y0)
        return image

    def write(self, cell, merged, unique=False):
        """Adds every box to the cell, the layers in merged as the union of their boxes."""
        for layer, boxes in self.shapes.items():
            if unique:
                boxes = sorted(set(boxes))
            polygons = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in boxes]
            if layer in merged:
                polygons = gdstk.boolean(polygons, [], "or", precision=1e-4)
            for polygon in polygons:
                polygon.layer, polygon.datatype = layer
                cell.add(polygon)


def label(cell, layers, name, x, y, half_x, half_y=None):
    """A pin box centred on (x, y) and its text; layers is the (pin, text) pair of one metal."""
    pin, text = layers
    half_y = half_x if half_y is None else half_y
    cell.add(gdstk.rectangle((snap(x - half_x), snap(y - half_y)), (snap(x + half_x), snap(y + half_y)),
                             layer=pin[0], datatype=pin[1]))
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=text[0], texttype=text[1]))


def farthest_from_ties(areas, ties, pitch=0.05):
    """Largest distance from a point of the areas to the nearest tie, on a grid of this pitch; boxes as (x0, y0, x1, y1)."""
    worst = 0.0
    for x0, y0, x1, y1 in areas:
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
