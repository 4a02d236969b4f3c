import math
import pathlib

import gdstk

from drawing import Drawing
from layers import ACTIV, CONT, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, PSD, VIA1


UNIT_WIDTH = 2.0
UNIT_LENGTH = 32.0
PITCH = 3.0
ROW_PITCH = 44.0
ROWS = (-2, -1, 0, 1, 2)
COLUMNS = 19
TRACK_PITCH = 1.0
WIRE = 0.5
TRACK_OFFSET = 1.5
TAP_OFFSET = 6.0
STRINGS = ("R1", "R2A", "R2B", "R3")
ENDS = {"R1": ("VB", "VQ2"), "R2A": ("VA", "R2A"), "R2B": ("VB", "R2B"), "R3": ("VREF", "LAD")}

# interleaving, right half of the upper rows and of the middle row
# a and b are R2a and R2b, whose mirror site takes the other one, and a dot is a shorted
# dummy. The lower rows are the upper ones turned by 180 degrees. The middle row cannot be
# turned onto itself without putting R2a on R2b, so its b sites (5 7 9 15) and a sites
# (1 3 8 11 13) are chosen with equal sums, which keeps R2b's centroid on the axis.
UPPER = {
    1: "baR3bababR3abR1abR3aba",
    2: "abR1abR3ababaR3bababR3",
}
MIDDLE = "aR3a.bR3babR3a.aR3b"

# R1 has no unit in the middle row, so R2a and R2b cross it twice: in on R1's track on the
# given side to the far unit, then back through their units. Their lower ends then leave on
# the left, beside VSS.
FOLDS = {"R2A": (0, "B"), "R2B": (0, "T")}


def pattern(text):
    sites, position = [], 0
    while position < len(text):
        if text.startswith("R", position):
            sites.append(text[position:position + 2])
            position += 2
        else:
            sites.append(text[position])
            position += 1
    return sites


def floorplan():
    """{(row, column): string}, every centroid at (0, 0)."""
    mirror = {"a": "R2B", "b": "R2A"}
    own = {"a": "R2A", "b": "R2B"}
    # the centre site is a dummy: R3 gave one unit to the slope trim's foot ladder
    sites = {(row, 0): "R3" for row in ROWS if row != 0}
    for row, text in UPPER.items():
        for column, kind in enumerate(pattern(text), start=1):
            near, far = (own[kind], mirror[kind]) if kind in own else (kind, kind)
            sites[row, column] = sites[-row, -column] = near
            sites[row, -column] = sites[-row, column] = far
    for column, kind in enumerate(pattern(MIDDLE), start=1):
        if kind == ".":
            continue
        near, far = (own[kind], mirror[kind]) if kind in own else (kind, kind)
        sites[0, column], sites[0, -column] = near, far
    return sites


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def via(cell, x, y):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def unit(cell, x, y, length=UNIT_LENGTH, width=UNIT_WIDTH):
    """An rppd unit with its body from (x, y); returns the y of its two pads."""
    drawing = Drawing()
    low, high = drawing.rppd(x, y, width, length)
    drawing.write(cell, set())
    return {"B": low, "T": high}


def tap_strip(cell, x1, x2, y):
    rect(cell, ACTIV, x1, y - 0.3, x2, y + 0.3)
    rect(cell, PSD, x1 - 0.1, y - 0.4, x2 + 0.1, y + 0.4)
    rect(cell, METAL1, x1, y - WIRE / 2, x2, y + WIRE / 2)
    for n in range(int((x2 - x1 - 0.56) // 1.0) + 1):
        left = x1 + 0.2 + n * 1.0
        rect(cell, CONT, left, y - 0.08, left + 0.16, y + 0.08)


def bottom(row):
    return row * ROW_PITCH - UNIT_LENGTH / 2


def track(row, side, string):
    k = STRINGS.index(string)
    if side == "B":
        return bottom(row) - TRACK_OFFSET - k * TRACK_PITCH
    return bottom(row) + UNIT_LENGTH + TRACK_OFFSET + k * TRACK_PITCH


def stub(cell, x, y_from, y_to):
    low, high = sorted((y_from, y_to))
    rect(cell, METAL1, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)


def hwire(cell, x1, x2, y):
    low, high = sorted((x1, x2))
    rect(cell, METAL2, low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)


def draw():
    sites = floorplan()
    cell = gdstk.Cell("knit_res")
    edge = COLUMNS * PITCH + UNIT_WIDTH / 2
    tie_rows = [bottom(row) - TAP_OFFSET for row in ROWS] + [bottom(ROWS[-1]) + UNIT_LENGTH + TAP_OFFSET]
    low_y = tie_rows[0] - 1.5
    high_y = tie_rows[-1] + 1.5

    # units and their terminals
    terminals, dummies = {}, 0
    for row in ROWS:
        for column in range(-COLUMNS, COLUMNS + 1):
            x = column * PITCH
            pads = unit(cell, x - UNIT_WIDTH / 2, bottom(row))
            if (row, column) in sites:
                terminals[row, column] = pads
                continue
            dummies += 1
            stub(cell, x, pads["B"], bottom(row) - TAP_OFFSET)
            stub(cell, x, pads["T"], bottom(row) + UNIT_LENGTH + TAP_OFFSET)

    # series links, one track a string on each side of a row
    lines = []
    for string in STRINGS:
        rows = sorted({row for (row, _), name in sites.items() if name == string})
        previous, entry_side = None, -1
        for row in rows:
            columns = sorted(column for (r, column), name in sites.items() if r == row and name == string)
            folded = string in FOLDS and FOLDS[string][0] == row
            if (entry_side == 1) != folded:
                columns.reverse()
            exit_side = entry_side if folded else -entry_side
            side = FOLDS[string][1] if folded else "B"
            for n, column in enumerate(columns):
                x = column * PITCH
                if n == 0:
                    entry = (x, track(row, side, "R1" if folded else string))
                    stub(cell, x, terminals[row, column][side], entry[1])
                    via(cell, *entry)
                    hwire(cell, x, entry_side * edge, entry[1])
                else:
                    y = track(row, side, string)
                    for neighbour in (columns[n - 1], column):
                        stub(cell, neighbour * PITCH, terminals[row, neighbour][side], y)
                        via(cell, neighbour * PITCH, y)
                    hwire(cell, columns[n - 1] * PITCH, x, y)
                side = "B" if side == "T" else "T"
            exit_y = track(row, side, string)
            last = columns[-1]
            stub(cell, last * PITCH, terminals[row, last][side], exit_y)
            via(cell, last * PITCH, exit_y)
            hwire(cell, last * PITCH, exit_side * edge, exit_y)
            if previous is None:
                lines.append({"side": entry_side, "net": ENDS[string][0], "ys": [entry[1]], "pin": "bottom"})
            else:
                lines.append({"side": entry_side, "net": None, "ys": [previous, entry[1]], "pin": None})
            previous, entry_side = exit_y, exit_side
        pin = "bottom" if string in FOLDS else "top"
        lines.append({"side": entry_side, "net": ENDS[string][1], "ys": [previous], "pin": pin})

    # side columns: ground innermost, the rest packed by span
    vss_x = {side: side * (edge + TRACK_OFFSET) for side in (-1, 1)}
    for side, x in vss_x.items():
        stub(cell, x, low_y, high_y)
    for y in tie_rows:
        tap_strip(cell, vss_x[-1], vss_x[1], y)
    merged = {}
    for line in lines:
        key = (line["side"], line["net"]) if line["net"] else id(line)
        if key in merged:
            merged[key]["ys"] += line["ys"]
        else:
            merged[key] = dict(line)
    columns_used = {-1: [], 1: []}
    pins = []
    for line in merged.values():
        line["low"] = low_y if line["pin"] == "bottom" else min(line["ys"])
        line["high"] = high_y if line["pin"] == "top" else max(line["ys"])
    # the R2 ends run from the lower edge to the upper row, so they take the outermost columns
    for line in sorted(merged.values(), key=lambda line: (line["net"] in ("R2A", "R2B"), line["low"])):
        low, high = line["low"], line["high"]
        used = columns_used[line["side"]]
        index = next((n for n, last in enumerate(used) if last + 1.0 < low), len(used))
        if index == len(used):
            used.append(high)
        used[index] = high
        x = vss_x[line["side"]] + line["side"] * (index + 1) * TRACK_PITCH
        stub(cell, x, low, high)
        for y in line["ys"]:
            via(cell, x, y)
            hwire(cell, line["side"] * edge, x, y)
        if line["pin"]:
            pins.append((line["net"], x, low if line["pin"] == "bottom" else high - 1.0))
    pins.append(("VSS", vss_x[-1], low_y))

    # port pins and labels
    for name, x, y in pins:
        rect(cell, METAL1_PIN, x - WIRE / 2, y, x + WIRE / 2, y + 1.0)
        cell.add(gdstk.Label(name, (x, y + 0.5), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
    return cell, sites, dummies, tie_rows


def figures(cell, sites, dummies, tie_rows):
    (x1, y1), (x2, y2) = cell.bounding_box()
    print(f"area_um2 = {(x2 - x1) * (y2 - y1):.1f}")
    print(f"width_um = {x2 - x1:.2f}")
    print(f"height_um = {y2 - y1:.2f}")
    centroids = {}
    for string in STRINGS:
        places = [(column * PITCH, bottom(row) + UNIT_LENGTH / 2) for (row, column), name in sites.items() if name == string]
        centroids[string] = (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))
        print(f"{string.lower()}_units = {len(places)}")
        print(f"{string.lower()}_centroid_x_um = {centroids[string][0]:.4f}")
        print(f"{string.lower()}_centroid_y_um = {centroids[string][1]:.4f}")
    offset = max(math.dist(a, b) for a in centroids.values() for b in centroids.values())
    print(f"centroid_offset_um = {offset:.4f}")
    r2a = {place for place, name in sites.items() if name == "R2A"}
    r2b = {(row, -column) for (row, column), name in sites.items() if name == "R2B"}
    print(f"r2a_r2b_mirror_misses = {len(r2a ^ r2b)}")
    print(f"dummies = {dummies}")

    # resistor bodies against the tap rows; rppd has no n+ area of its own
    farthest = 0.0
    for row in ROWS:
        middle = bottom(row) + UNIT_LENGTH / 2
        farthest = max(farthest, min(abs(middle - y) for y in tie_rows))
    print("nplus_areas = 0")
    print(f"body_to_tie_um = {farthest:.2f}")


if __name__ == "__main__":
    cell, sites, dummies, tie_rows = draw()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = pathlib.Path("build/gds/knit_res.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    figures(cell, sites, dummies, tie_rows)
