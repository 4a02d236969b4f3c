import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

from layers import ACTIV, CONT, METALS, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK


# layer, wider than (um), parallel run above (um), space (um)
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *[(name, width, run, space)
      for name in ("Metal2", "Metal3", "Metal4", "Metal5")
      for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# neighbours up to this far beyond the rule are measured, for the closest spacing
SEARCH_MARGIN = 1.0


class RuleError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if not tops or all(layout.cell(top.cell_index()).bbox().empty() for top in tops):
        raise RuleError(f"{path}: empty layout")
    return layout, tops


def region(layout, tops, layer):
    index = layout.find_layer(*layer)
    result = db.Region()
    if index is None:
        return result
    for top in tops:
        result += db.Region(top.begin_shapes_rec(index))
    return result.merged()


# LU.b

def n_plus_and_ties(layout, tops):
    activ = region(layout, tops, ACTIV)
    psd = region(layout, tops, PSD)
    outside_wells = activ - region(layout, tops, NWELL) - region(layout, tops, PWELL_BLOCK)
    n_plus = outside_wells - psd - region(layout, tops, NSD_BLOCK)
    # a ptap counts as a tie only with a contact on it
    ties = (outside_wells & psd).interacting(region(layout, tops, CONT))
    return n_plus, ties


def trapezoids(polygons, dbu):
    shapes = []
    for polygon in polygons.each():
        for piece in polygon.decompose_trapezoids():
            points = np.array([(p.x * dbu, p.y * dbu) for p in piece.each_point()])
            shapes.append(points)
    return shapes


def span_at(points, y):
    xs = []
    count = len(points)
    for i in range(count):
        (x0, y0), (x1, y1) = points[i], points[(i + 1) % count]
        if y0 == y1:
            if y == y0:
                xs += [x0, x1]
            continue
        if min(y0, y1) <= y <= max(y0, y1):
            xs.append(x0 + (x1 - x0) * (y - y0) / (y1 - y0))
    return (min(xs), max(xs)) if xs else None


def sample(points, pitch, window=None):
    bottom, top = points[:, 1].min(), points[:, 1].max()
    if window:
        bottom, top = max(bottom, window[1]), min(top, window[3])
    if bottom > top:
        return np.empty((0, 2))
    rows = np.append(np.arange(bottom, top, pitch), top)
    found = [points]
    for y in rows:
        span = span_at(points, y)
        if span is None:
            continue
        left, right = span
        if window:
            left, right = max(left, window[0]), min(right, window[2])
        if left > right:
            continue
        xs = np.append(np.arange(left, right, pitch), right)
        found.append(np.column_stack([xs, np.full(len(xs), y)]))
    result = np.vstack(found)
    if window:
        inside = ((result[:, 0] >= window[0]) & (result[:, 0] <= window[2])
                  & (result[:, 1] >= window[1]) & (result[:, 1] <= window[3]))
        result = result[inside]
    return result


def distances(points, segments):
    start, end = segments[:, :2], segments[:, 2:]
    along = end - start
    length2 = np.maximum((along ** 2).sum(axis=1), 1e-30)
    nearest = np.full(len(points), np.inf)
    chunk = max(1, 4_000_000 // max(1, len(segments)))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        t = np.clip(((block - start) * along).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + t[..., None] * along
        nearest[first:first + chunk] = np.sqrt(((block - foot) ** 2).sum(axis=2)).min(axis=1)
    return nearest


def farthest_from_ties(n_plus, ties, dbu):
    segments = np.array([(e.p1.x * dbu, e.p1.y * dbu, e.p2.x * dbu, e.p2.y * dbu) for e in ties.edges().each()])
    pieces = trapezoids(n_plus, dbu)
    area = n_plus.area() * dbu * dbu
    pitch = max(0.05, math.sqrt(area / 200_000))

    # coarse grid over every area, then finer grids around the worst points
    best = []
    for points in pieces:
        grid = sample(points, pitch)
        far = distances(grid, segments)
        worst = int(np.argmax(far))
        best.append((far[worst], points, grid[worst]))
    best.sort(key=lambda item: -item[0])
    result = best[0][0]
    for _, points, centre in best[:20]:
        step = pitch
        for _ in range(3):
            window = (centre[0] - step, centre[1] - step, centre[0] + step, centre[1] + step)
            grid = sample(points, step / 10, window)
            if not len(grid):
                break
            far = distances(grid, segments)
            worst = int(np.argmax(far))
            centre, step = grid[worst], step / 10
            result = max(result, far[worst])
    return result


# wide metal spacing

def wide_spacing(layout, tops):
    dbu = layout.dbu
    markers = set()
    closest = math.inf
    wide_lines = 0
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, tops, METALS[name])
        if metal.is_empty():
            continue
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half)
        if width == min(w for n, w, _, _ in WIDE_RULES if n == name):
            wide_lines += wide.count()
        if wide.is_empty():
            continue
        # unshielded, because a wide line drawn on the metal shields itself from its wide neighbour
        search = int(round((space + SEARCH_MARGIN) / dbu))
        pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None,
                                       int(round(run / dbu)) + 1, None, False)
        for pair in pairs.each():
            gap = pair.distance() * dbu
            closest = min(closest, gap)
            if gap < space - 1e-9:
                box = pair.bbox()
                markers.add((box.left, box.bottom, box.right, box.top))
    return len(markers), closest, wide_lines


# the netlist signed off must be this layout's cell, with every port labelled

def match_netlist(layout, tops, gds, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RuleError(f"{netlist}: no such file")
    names = [layout.cell(top.cell_index()).name for top in tops]
    ports = None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in names:
            ports = [word for word in words[2:] if "=" not in word]
            break
    if ports is None:
        raise RuleError(f"{netlist}: no subcircuit named as a top cell of {gds} ({', '.join(names)})")
    labels = set()
    for top in tops:
        for index in layout.layer_indexes():
            for shape in layout.cell(top.cell_index()).shapes(index).each():
                if shape.is_text():
                    labels.add(shape.text_string)
    unlabelled = [port for port in ports if port not in labels]
    if unlabelled:
        raise RuleError(f"{gds}: ports without a label in the top cell: {' '.join(unlabelled)}")


def check(path, netlist=None):
    layout, tops = load(path)
    dbu = layout.dbu
    figures = {}
    if netlist:
        match_netlist(layout, tops, path, netlist)

    n_plus, ties = n_plus_and_ties(layout, tops)
    figures["lub_areas"] = n_plus.count()
    if n_plus.is_empty():
        figures["lub_distance_max_um"] = 0.0
    elif ties.is_empty():
        raise RuleError(f"{path}: N+ areas but no substrate tie")
    else:
        figures["lub_distance_max_um"] = farthest_from_ties(n_plus, ties, dbu)

    violations, closest, wide_lines = wide_spacing(layout, tops)
    figures["wide_space_violations"] = violations
    figures["wide_lines"] = wide_lines
    if math.isfinite(closest):
        figures["wide_space_min_um"] = closest
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuit must be the GDS's top cell")
    options = parser.parse_args(arguments)
    for path in options.gds:
        try:
            figures = check(path, options.netlist)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            text = str(value) if isinstance(value, int) else f"{value:.3f}"
            print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
