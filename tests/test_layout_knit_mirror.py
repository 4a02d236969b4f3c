import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("knit_mirror", ROOT / "layout" / "knit_mirror.py")
mirror = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mirror)


@pytest.fixture(scope="module")
def row():
    drawing = mirror.Drawing()
    fingers = mirror.draw_row(drawing)
    return drawing, fingers


def schematic_sizes():
    sizes = {}
    for line in (ROOT / "spice" / "knit_mirror.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XM1", "XM2", "XM3"):
            values = dict(re.fullmatch(r"(\w+)=([\d.]+)u?", word).groups() for word in words[6:])
            sizes[words[0].lower()] = (float(values["l"]), int(values["ng"]))
    return sizes


def test_fingers_as_in_the_schematic(row):
    _, fingers = row
    for finger, name in mirror.DEVICES.items():
        drawn = [g1 - g0 for g0, g1, f in fingers if f == finger]
        length, count = schematic_sizes()[name]
        assert len(drawn) == count
        assert drawn == pytest.approx([length] * count)


def test_centroids_on_the_row_centre(row):
    _, fingers = row
    for finger in mirror.DEVICES:
        centres = [(g0 + g1) / 2 for g0, g1, f in fingers if f == finger]
        assert sum(centres) / len(centres) == pytest.approx(0, abs=1e-6)


def test_drain_buses_congruent(row):
    drawing, _ = row
    buses = {}
    for index, net in enumerate(mirror.BUS_NETS):
        if net == "VDD":
            continue
        y0, y1 = mirror.bus_y(index)
        [bus] = [box for box in drawing.shapes[mirror.METAL2] if box[1] == pytest.approx(y0)]
        vias = [box for box in drawing.shapes[mirror.VIA1] if y0 <= box[1] and box[3] <= y1]
        buses[net] = (bus[0], bus[2], bus[3] - bus[1], len(vias))
    assert buses["VA"] == buses["VB"] == buses["VREF"]
