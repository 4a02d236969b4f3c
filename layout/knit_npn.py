import os
import pathlib

import gdstk

from layers import ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, NSD_BLOCK, NWELL, PSD, VIA1, VIA2, VIA3

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_GDS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
OUTPUT = ROOT / "build/gds/knit_npn.gds"

PIN = {METAL1: (8, 2), METAL4: (50, 2)}

# the kit cell's own pSD box, so neighbouring units abut
PITCH_X = 6.7
PITCH_Y = 7.11
COLUMNS = 24
ROWS = 18
STEP = 3

# unit geometry relative to the npn13G2 origin
RING_INNER_X = 2.65
RING_OUTER_X = 3.15
RING_BOTTOM = (-3.13, -2.63)
RING_TOP = (3.08, 3.58)
COLLECTOR_Y = (1.01, 1.25)
BASE_Y = (-1.26, -1.02)
JUMPER_X = (1.3, 1.9)
VIA_SIZE = 0.19
CONT_SIZE = 0.16
CONT_PITCH = 0.36

FRAME = 2.0
BUS_WIDTH = 2.0
BUS_GAP = 2.0


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_row(cell, x0, y0, x1, y1):
    # one row of contacts along the centre line of a ring side
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 0.3 - CONT_SIZE) / CONT_PITCH) + 1
    start = (length - (count - 1) * CONT_PITCH) / 2
    for k in range(count):
        if horizontal:
            square(cell, CONT, x0 + start + k * CONT_PITCH, (y0 + y1) / 2, CONT_SIZE)
        else:
            square(cell, CONT, (x0 + x1) / 2, y0 + start + k * CONT_PITCH, CONT_SIZE)


def role(column, row):
    # q1 on every third column and row, so each q1 unit sits among eight q2 units
    if column in (0, COLUMNS + 1) or row in (0, ROWS + 1):
        return "dummy"
    if (column - 1) % STEP == 1 and (row - 1) % STEP == 1:
        return "q1"
    return "q2"


def unit_wiring(top, x, y, kind):
    # substrate tie on the kit cell's own pSD ring
    contact_row(top, x - RING_OUTER_X, y + RING_BOTTOM[0], x + RING_OUTER_X, y + RING_BOTTOM[1])
    contact_row(top, x - RING_OUTER_X, y + RING_TOP[0], x + RING_OUTER_X, y + RING_TOP[1])
    for side in (-1, 1):
        inner, outer = sorted((x + side * RING_INNER_X, x + side * RING_OUTER_X))
        contact_row(top, inner, y + RING_BOTTOM[1] + 0.3, outer, y + RING_TOP[0] - 0.3)

    # collector to base on both sides
    for side in (-1, 1):
        near, far = sorted((x + side * JUMPER_X[0], x + side * JUMPER_X[1]))
        reach = RING_OUTER_X if kind == "dummy" else JUMPER_X[1]
        left, right = sorted((x + side * 0.8, x + side * reach))
        rect(top, METAL1, near, y + BASE_Y[0], far, y + COLLECTOR_Y[1])
        rect(top, METAL1, left, y + COLLECTOR_Y[0], right, y + COLLECTOR_Y[1])
        rect(top, METAL1, left, y + BASE_Y[0], right, y + BASE_Y[1])

    # emitter strap to the ring on both sides, 0.38 um wide to stay below the
    # 0.39 um at which the wider Metal2 spacing applies
    rect(top, METAL2, x - 3.05, y - 0.19, x + 3.05, y + 0.19)
    for side in (-1, 1):
        square(top, VIA1, x + side * (RING_INNER_X + RING_OUTER_X) / 2, y, VIA_SIZE)

    # diode node up to its column line, Q1 on the left and Q2 on the right
    if kind != "dummy":
        side = -1 if kind == "q1" else 1
        near, far = sorted((x + side * JUMPER_X[0], x + side * JUMPER_X[1]))
        centre = (near + far) / 2
        rect(top, METAL2, near, y + 0.5, far, y + COLLECTOR_Y[1])
        for via_y in (0.655, 1.065):
            square(top, VIA1, centre, y + via_y, VIA_SIZE)
            square(top, VIA2, centre, y + via_y, VIA_SIZE)


def label(top, layer, text, x0, y0, x1, y1):
    pin = PIN[layer]
    rect(top, pin, x0, y0, x1, y1)
    top.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=pin[0], texttype=pin[1]))


def farthest_tie_distance(top):
    """Largest distance from any N+ area outside an NWell to a contacted substrate tie."""
    polygons = top.get_polygons()

    def layer(spec):
        return [p for p in polygons if (p.layer, p.datatype) == spec]

    nplus = gdstk.boolean(layer(ACTIV), layer(PSD) + layer(NSD_BLOCK), "not")
    nplus = gdstk.boolean(nplus, layer(NWELL), "not")
    ptap = gdstk.boolean(layer(ACTIV), layer(PSD), "and")
    ptap = gdstk.boolean(ptap, layer(NWELL), "not")
    centres = [contact.points.mean(axis=0) for contact in layer(CONT)]
    ties = [p for p in ptap if gdstk.any_inside(centres, p)]
    if not nplus or not ties:
        raise SystemExit("no N+ area or no substrate tie found")

    low, high = 0.0, 40.0
    while high - low > 0.01:
        middle = (low + high) / 2
        reach = gdstk.offset(ties, middle, join="round", tolerance=0.005)
        if gdstk.boolean(nplus, reach, "not"):
            low = middle
        else:
            high = middle
    return high


def main():
    kit = gdstk.read_gds(str(KIT_GDS))
    npn = kit["npn13G2"]

    library = gdstk.Library("knit_npn", unit=1e-6, precision=1e-9)
    top = library.new_cell("knit_npn")
    library.add(npn, *npn.dependencies(True))

    # placement
    units = {}
    for row in range(ROWS + 2):
        for column in range(COLUMNS + 2):
            x, y = column * PITCH_X, row * PITCH_Y
            kind = role(column, row)
            units[(column, row)] = (x, y, kind)
            top.add(gdstk.Reference(npn, (x, y)))
            unit_wiring(top, x, y, kind)

    x_min = -RING_OUTER_X - 0.2
    x_max = (COLUMNS + 1) * PITCH_X + RING_OUTER_X + 0.2
    y_min = RING_BOTTOM[0] - 0.2
    y_max = (ROWS + 1) * PITCH_Y + RING_TOP[1] + 0.2

    # VSS grid over the tie rings and a frame around it
    for column in range(COLUMNS + 3):
        centre = column * PITCH_X - PITCH_X / 2
        rect(top, METAL1, max(centre - 0.7, x_min), y_min, min(centre + 0.7, x_max), y_max)
    for row in range(ROWS + 3):
        low = (row - 1) * PITCH_Y + RING_TOP[0]
        rect(top, METAL1, x_min, max(low, y_min), x_max, min(low + 1.4, y_max))
    rect(top, METAL1, x_min - FRAME, y_min - FRAME, x_max + FRAME, y_min)
    rect(top, METAL1, x_min - FRAME, y_max, x_max + FRAME, y_max + FRAME)
    rect(top, METAL1, x_min - FRAME, y_min, x_min, y_max)
    rect(top, METAL1, x_max, y_min, x_max + FRAME, y_max)

    # column lines down to the buses below the frame
    q2_bus = y_min - FRAME - BUS_GAP - BUS_WIDTH
    va_bus = q2_bus - BUS_GAP - BUS_WIDTH
    top_row = ROWS * PITCH_Y + COLLECTOR_Y[1]
    for column in range(1, COLUMNS + 1):
        x = column * PITCH_X
        rect(top, METAL3, x + JUMPER_X[0], q2_bus, x + JUMPER_X[1], top_row)
        for via_y in (q2_bus + 0.5, q2_bus + 1.3):
            square(top, VIA3, x + sum(JUMPER_X) / 2, via_y, VIA_SIZE)
        if (column - 1) % STEP == 1:
            rect(top, METAL3, x - JUMPER_X[1], va_bus, x - JUMPER_X[0], top_row)
            for via_y in (va_bus + 0.5, va_bus + 1.3):
                square(top, VIA3, x - sum(JUMPER_X) / 2, via_y, VIA_SIZE)
    rect(top, METAL4, x_min - FRAME, q2_bus, x_max + FRAME, q2_bus + BUS_WIDTH)
    rect(top, METAL4, x_min - FRAME, va_bus, x_max + FRAME, va_bus + BUS_WIDTH)

    # ports
    label(top, METAL4, "VA", x_min - FRAME, va_bus, x_min, va_bus + BUS_WIDTH)
    label(top, METAL4, "VQ2", x_min - FRAME, q2_bus, x_min, q2_bus + BUS_WIDTH)
    label(top, METAL1, "VSS", x_min - FRAME, y_min, x_min, y_min + FRAME)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))

    # figures
    (left, bottom), (right, upper) = top.bounding_box()
    centre_x = (COLUMNS + 1) * PITCH_X / 2
    centre_y = (ROWS + 1) * PITCH_Y / 2
    centroids = {}
    for kind in ("q1", "q2"):
        placed = [(x, y) for x, y, k in units.values() if k == kind]
        centroids[kind] = (
            round(sum(x for x, _ in placed) / len(placed) - centre_x, 3) + 0.0,
            round(sum(y for _, y in placed) / len(placed) - centre_y, 3) + 0.0,
            len(placed),
        )
    print(f"area_um2 = {(right - left) * (upper - bottom):.1f}")
    print(f"width_um = {right - left:.2f}")
    print(f"height_um = {upper - bottom:.2f}")
    for kind in ("q1", "q2"):
        print(f"{kind}_units = {centroids[kind][2]}")
        print(f"{kind}_centroid_x_um = {centroids[kind][0]:.3f}")
        print(f"{kind}_centroid_y_um = {centroids[kind][1]:.3f}")
    print(f"centroid_offset_x_um = {centroids['q1'][0] - centroids['q2'][0]:.3f}")
    print(f"centroid_offset_y_um = {centroids['q1'][1] - centroids['q2'][1]:.3f}")
    print(f"dummy_units = {sum(1 for *_, k in units.values() if k == 'dummy')}")
    print(f"tie_distance_max_um = {farthest_tie_distance(top):.2f}")


if __name__ == "__main__":
    main()
