import functools
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
# after the root, since layout/knitbandgap.py would hide the knitbandgap package
sys.path.append(str(ROOT / "layout"))

import picture  # noqa: E402
from drawing import Drawing  # noqa: E402
from layers import CONT  # noqa: E402

# latch-up: farthest point of an active area from its tie
TIE_DISTANCE_MAX_UM = 20

# per cell: the figures that must be zero, and the tie distances it prints
FIGURES = {
    "knit_amp": (["mirror_centroid_offset_um"], ["lub_distance_max_um"]),
    "knit_bias": (["centroid_offset_um"], ["lub_distance_max_um", "lua_distance_max_um"]),
    "knit_startup": (["pair_centroid_offset_um"], ["lub_distance_max_um"]),
    "knit_slope": ([], ["lub_distance_max_um"]),
}

# per cell with resistors: unit pairs against the schematic, and dummies drawn shorted
RESISTORS = {
    "knit_amp": (4, 2),
    "knit_bias": (8, 2),
    "knit_slope": (93, 6),
}


def figures(*command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


@functools.cache
def drawn(cell):
    return figures(sys.executable, f"layout/{cell}.py")


def gds(cell):
    return str(ROOT / "build" / "gds" / f"{cell}.gds")


@pytest.mark.parametrize("cell", FIGURES)
def test_centroids_and_tie_distances(cell):
    zero, distances = FIGURES[cell]
    values = drawn(cell)
    for name in zero:
        assert values[name] == 0, name
    for name in distances:
        assert values[name] <= TIE_DISTANCE_MAX_UM, name


@pytest.mark.parametrize("cell", RESISTORS)
def test_resistors_as_in_the_schematic(cell):
    drawn(cell)
    counts = figures(sys.executable, "-m", "knitbandgap.rescheck", gds(cell), f"spice/{cell}.spice")
    pairs, shorted = RESISTORS[cell]
    assert counts["pairs"] == pairs
    assert counts["drawn_shorted"] == shorted
    assert counts["mismatched"] == 0 and counts["unpaired"] == 0


@pytest.mark.parametrize("cell", FIGURES)
def test_wide_space_rules(cell):
    drawn(cell)
    rules = figures(sys.executable, "layout/rules.py", gds(cell), "--netlist", f"spice/{cell}.spice")
    assert rules["wide_space_violations"] == 0


# knit_mirror, drawn in this process

spec = importlib.util.spec_from_file_location("knit_mirror", ROOT / "layout" / "knit_mirror.py")
mirror = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mirror)


@pytest.fixture(scope="module")
def mirror_row():
    drawing = mirror.Drawing(mirror.CUT, mirror.CUT_PITCH, mirror.CUT_IN_ACTIV)
    fingers = mirror.draw_row(drawing)
    return drawing, fingers


def mirror_schematic_sizes():
    sizes = {}
    for line in (ROOT / "spice" / "knit_mirror.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XM1", "XM2", "XM3"):
            values = dict(re.fullmatch(r"(\w+)=([\d.]+)u?", word).groups() for word in words[6:])
            sizes[words[0].lower()] = (float(values["l"]), int(values["ng"]))
    return sizes


def test_mirror_fingers_as_in_the_schematic(mirror_row):
    _, fingers = mirror_row
    for finger, name in mirror.DEVICES.items():
        drawn_lengths = [g1 - g0 for g0, g1, f in fingers if f == finger]
        length, count = mirror_schematic_sizes()[name]
        assert len(drawn_lengths) == count
        assert drawn_lengths == pytest.approx([length] * count)


def test_mirror_centroids_on_the_row_centre(mirror_row):
    _, fingers = mirror_row
    for finger in mirror.DEVICES:
        centres = [(g0 + g1) / 2 for g0, g1, f in fingers if f == finger]
        assert sum(centres) / len(centres) == pytest.approx(0, abs=1e-6)


def test_mirror_drain_buses_congruent(mirror_row):
    drawing, _ = mirror_row
    buses = {}
    for index, net in enumerate(mirror.BUS_NETS):
        if net == "VDD":
            continue
        y0, y1 = mirror.bus_y(index)
        [bus] = [box for box in drawing.shapes[mirror.METAL2] if box[1] == pytest.approx(y0)]
        vias = [box for box in drawing.shapes[mirror.VIA1] if y0 <= box[1] and box[3] <= y1]
        buses[net] = (bus[0], bus[2], bus[3] - bus[1], len(vias))
    assert buses["VA"] == buses["VB"] == buses["VREF"]


# the shared rppd unit

def test_rppd_along_x_is_the_unit_along_y_transposed():
    upright, lying = Drawing(), Drawing()
    assert upright.rppd(1.0, 2.0, 2.0, 32.0) == pytest.approx((1.72, 34.28))
    assert lying.rppd(2.0, 1.0, 2.0, 32.0, along="x") == pytest.approx((1.72, 34.28))
    assert upright.shapes.keys() == lying.shapes.keys()
    for layer, boxes in upright.shapes.items():
        assert sorted((y0, x0, y1, x1) for x0, y0, x1, y1 in boxes) == sorted(lying.shapes[layer])
    assert len(upright.shapes[CONT]) == 12


# pin texts in the pictures

def test_close_pin_texts_spread_apart():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaf")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100000, 20000))
    texts = layout.layer(30, 25)
    for bit, x in enumerate((40000, 45000, 70000)):
        top.shapes(texts).insert(db.Text(f"TRIM{bit}", db.Trans(x, 19600)))
    box = db.DBox(-3, -3, 103, 23)

    # at 400 px the pins stand 19 px apart and a text is 38 px long
    grown = picture.spread_labels(layout, top, box, 400)
    placed = {shape.text.string: (shape.text.x, shape.text.y) for shape in top.shapes(texts).each()}
    scale = 400 / box.width()
    assert placed["TRIM0"] == (40000, 19600) and placed["TRIM2"] == (70000, 19600)
    assert placed["TRIM1"][0] == 45000
    assert (placed["TRIM1"][1] - 19600) * layout.dbu * scale >= picture.LINE_PX
    assert grown.bottom == box.bottom and grown.top > box.top
