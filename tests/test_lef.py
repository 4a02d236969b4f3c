import re
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
# after the root, since layout/knitbandgap.py would hide the knitbandgap package
sys.path.append(str(ROOT / "layout"))

import knitbandgap_lef as lef  # noqa: E402
from knitbandgap_lef import LefError  # noqa: E402

SCRIPT = ROOT / "layout" / "knitbandgap_lef.py"
CASES = Path(__file__).resolve().parent / "cases" / "lef"
NETLIST = CASES / "macro.spice"

BOUNDARY = (189, 0)
METAL1 = (8, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
PITCH = {"Metal4": 0.48, "Metal5": 0.42}

# the synthetic macro is drawn with its outline's lower left here, to test the shift to 0 0
OFFSET = (-10.0, -5.0)
WIDTH, HEIGHT = 100.0, 80.0

# port, layer, pin box, label point, straight wire through the pin (outline coordinates)
PINS = [
    ("VREF", METAL4, (20, 0, 21, 1), (20.5, 0.5), (20, 0, 21, 30)),
    ("PD", METAL4, (40, 0, 41, 1), (40.5, 0.5), (40, 0, 41, 20)),
    ("TRIM0", METAL4, (0, 59, 1, 60), (0.5, 59.5), (0, 59, 30, 60)),
    ("VDD", METAL5, (0, 70, 2, 74), (1, 72), (0, 70, 100, 74)),
    ("VDD", METAL5, (98, 70, 100, 74), (99, 72), (0, 70, 100, 74)),
    ("VSS", METAL5, (0, 10, 2, 14), (1, 12), (0, 10, 100, 14)),
    ("VSS", METAL5, (98, 10, 100, 14), (99, 12), (0, 10, 100, 14)),
]

# metal inside the leaf, which the top references
LEAF_METAL = [
    (METAL4, (10, 30, 90, 32)),
    (METAL4, (38, 20, 43, 24)),
    (METAL4, (30, 56, 40, 64)),
    (METAL4, (60, 40, 70, 50)),
    (METAL5, (50, 40, 55, 45)),
    (METAL1, (5, 5, 95, 6)),
    (METAL1, (5, 6, 6, 25)),
]

# same-layer metal about two pitches from a wire, which must stay an obstruction
NEIGHBOURS = [(METAL4, (22, 0, 22.5, 20))]


def shifted(box):
    x0, y0, x1, y1 = box
    return (x0 + OFFSET[0], y0 + OFFSET[1]), (x1 + OFFSET[0], y1 + OFFSET[1])


def rect(cell, layer, box):
    cell.add(gdstk.rectangle(*shifted(box), layer=layer[0], datatype=layer[1]))


def draw(tmp_path, name="macro", drop_label=None, stray_label=None, boundary=True, top="knitbandgap",
         label_datatype=25):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    leaf = library.new_cell("leaf")
    for layer, box in LEAF_METAL:
        rect(leaf, layer, box)
    cell = library.new_cell(top)
    cell.add(gdstk.Reference(leaf))
    if boundary:
        rect(cell, BOUNDARY, (0, 0, WIDTH, HEIGHT))
    for port, layer, pin, label, wire in PINS:
        rect(cell, layer, wire)
        rect(cell, (layer[0], 2), pin)
        if port != drop_label:
            point = (label[0] + OFFSET[0], label[1] + OFFSET[1])
            cell.add(gdstk.Label(port, point, layer=layer[0], texttype=label_datatype))
    for layer, box in NEIGHBOURS:
        rect(cell, layer, box)
    if stray_label:
        cell.add(gdstk.Label(stray_label, (50 + OFFSET[0], 60 + OFFSET[1]), layer=METAL4[0], texttype=25))
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def run(gds, out, netlist=NETLIST):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), str(out), "--netlist", str(netlist)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        found[name] = float(value)
    return found


def sections(text):
    """Pin rects by port and obstruction regions by layer, in nm, read apart from the writer."""
    pins, obstructions = {}, {}
    target, layer = None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["PIN"]:
            target = pins.setdefault(words[1], [])
        elif words[:1] == ["OBS"]:
            target = None
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            box = db.Box(*(round(float(word) * 1000) for word in words[1:5]))
            if target is not None:
                target.append((layer, box))
            else:
                obstructions.setdefault(layer, db.Region()).insert(box)
    return pins, obstructions


def region(*boxes):
    result = db.Region()
    for x0, y0, x1, y1 in boxes:
        result.insert(db.Box(*(round(value * 1000) for value in (x0, y0, x1, y1))))
    return result.merged()


def drawn_metal(layer):
    boxes = [box for metal, box in LEAF_METAL + NEIGHBOURS if metal == layer]
    boxes += [wire for _, metal, _, _, wire in PINS if metal == layer]
    return region(*boxes)


def cut_outs(name, layer):
    wires = [wire for _, metal, _, _, wire in PINS if metal == layer]
    return region(*wires).sized(round(PITCH[name] * 1000))


@pytest.fixture
def written(tmp_path):
    out = tmp_path / "macro.lef"
    result = run(draw(tmp_path), out)
    assert result.returncode == 0, result.stderr
    return result, out.read_text()


# the abstract

def test_header_and_size_from_the_outline(written):
    _, text = written
    assert "MACRO knitbandgap" in text
    assert "CLASS BLOCK ;" in text
    assert "ORIGIN 0 0 ;" in text
    assert "SYMMETRY X Y ;" in text
    assert "SIZE 100.000 BY 80.000 ;" in text
    # the GDS origin lies at the negated offset of the outline
    assert "FOREIGN knitbandgap 10.000 5.000 ;" in text


def test_outline_from_all_shapes_without_boundary(tmp_path):
    out = tmp_path / "macro.lef"
    result = run(draw(tmp_path, boundary=False), out)
    assert result.returncode == 0, result.stderr
    # leftmost and rightmost shapes are the rails, lowest the pins, highest the rail VDD
    assert "SIZE 100.000 BY 74.000 ;" in out.read_text()


def test_pins_are_the_netlist_ports_in_order(written):
    _, text = written
    pins, _ = sections(text)
    assert list(pins) == lef.read_ports(NETLIST) == ["VDD", "VSS", "VREF", "TRIM0", "PD"]
    # the two pin boxes at the ends of a rail give the one rail
    assert [layer for layer, _ in pins["VDD"]] == ["Metal5"]
    # each pin is its wire from the edge to where other metal joins it
    assert pins["VREF"] == [("Metal4", db.Box(20000, 0, 21000, 30000))]
    assert pins["TRIM0"][0][0] == "Metal4" and pins["TRIM0"][0][1].left == 0


def test_labels_on_the_pin_datatype_are_read(tmp_path):
    out = tmp_path / "macro.lef"
    result = run(draw(tmp_path, label_datatype=2), out)
    assert result.returncode == 0, result.stderr
    assert list(sections(out.read_text())[0]) == ["VDD", "VSS", "VREF", "TRIM0", "PD"]


def test_direction_and_use(written):
    _, text = written
    pattern = r"PIN (\w+)\n\s+DIRECTION (\w+) ;\n\s+USE (\w+) ;"
    found = {name: (direction, use) for name, direction, use in re.findall(pattern, text)}
    assert found == {
        "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
        "VREF": ("OUTPUT", "ANALOG"),
        "TRIM0": ("INPUT", "SIGNAL"),
        "PD": ("INPUT", "SIGNAL"),
    }


def test_port_table_covers_numbered_trim_and_slope_pins():
    assert lef.port_kind("TRIM5") == ("INPUT", "SIGNAL")
    assert lef.port_kind("SLOPE4") == ("INPUT", "SIGNAL")
    with pytest.raises(LefError):
        lef.port_kind("TRIMX")


def test_every_port_of_the_macro_netlist_has_a_direction():
    ports = lef.read_ports(ROOT / "spice" / "knitbandgap.spice")
    assert ports[:3] == ["VDD", "VSS", "VREF"]
    for port in ports:
        lef.port_kind(port)


def test_no_obstruction_overlaps_a_pin(written):
    result, text = written
    found = figures(result)
    assert (found["pins"], found["pin_rects"], found["pins_overlapping_obs"]) == (5, 5, 0)
    assert found["obs_rects"] > 0
    pins, obstructions = sections(text)
    for rects in pins.values():
        for layer, box in rects:
            assert (obstructions.get(layer, db.Region()) & db.Region(box)).is_empty()


def test_wires_are_cut_out_and_other_metal_stays(written):
    _, text = written
    _, obstructions = sections(text)
    for name, layer in (("Metal4", METAL4), ("Metal5", METAL5)):
        cut = cut_outs(name, layer)
        assert (obstructions[name] & cut).is_empty(), name
        assert (drawn_metal(layer) - cut - obstructions[name]).is_empty(), name
    # the neighbour 1 um beside VREF's wire and the bus that the wire joins, outside the cut-out
    assert (region((22, 0, 22.5, 20)) - obstructions["Metal4"]).is_empty()
    assert (region((21.5, 30, 90, 32)) - obstructions["Metal4"]).is_empty()


def test_obstructions_cover_all_metal_and_nothing_else(written):
    _, text = written
    _, obstructions = sections(text)
    assert set(obstructions) == {"Metal1", "Metal4", "Metal5"}
    assert (region((5, 5, 95, 6), (5, 6, 6, 25)) ^ obstructions["Metal1"]).is_empty()
    for name, layer in (("Metal4", METAL4), ("Metal5", METAL5)):
        assert ((drawn_metal(layer) - cut_outs(name, layer)) ^ obstructions[name]).is_empty(), name


def test_uncovered_metal_is_the_wires_beside_their_pins(written):
    result, _ = written
    # the wires and rails are in their ports, which leaves the notch of 1.96 by 0.48 um where each
    # of VREF, PD and TRIM0 joins the leaf, within a pitch of the wire
    assert figures(result)["uncovered_metal_um2"] == pytest.approx(3 * 1.96 * 0.48, abs=0.001)


def test_check_counts_an_overlap(tmp_path, written):
    _, text = written
    path = tmp_path / "overlap.lef"
    path.write_text(text.replace("  OBS\n    LAYER Metal1 ;\n",
                                 "  OBS\n    LAYER Metal4 ;\n      RECT 20.000 0.000 20.500 0.500 ;\n"
                                 "    LAYER Metal1 ;\n"))
    assert lef.check(path)["pins_overlapping_obs"] == 1


# failures

def failure(tmp_path, gds, netlist=NETLIST):
    out = tmp_path / "failed.lef"
    result = run(gds, out, netlist)
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert not out.exists()
    with pytest.raises(LefError) as error:
        lef.abstract(gds, netlist)
    return result.stderr + str(error.value)


def test_pin_box_without_label_fails(tmp_path):
    assert "carries no label" in failure(tmp_path, draw(tmp_path, drop_label="PD"))


def test_label_off_every_pin_box_fails(tmp_path):
    assert "lies on no pin box" in failure(tmp_path, draw(tmp_path, stray_label="VREF"))


def test_port_missing_in_the_gds_fails(tmp_path):
    assert "TRIM1" in failure(tmp_path, draw(tmp_path), CASES / "extra_port.spice")


def test_label_that_is_no_port_fails(tmp_path):
    netlist = tmp_path / "fewer.spice"
    netlist.write_text(".subckt knitbandgap VDD VSS VREF PD\n.ends knitbandgap\n")
    assert "TRIM0" in failure(tmp_path, draw(tmp_path), netlist)


def test_missing_gds_fails(tmp_path):
    assert "no such file" in failure(tmp_path, tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    assert "unreadable" in failure(tmp_path, CASES / "garbled_layout.txt")


def test_gds_without_the_top_cell_fails(tmp_path):
    assert "no top cell knitbandgap" in failure(tmp_path, draw(tmp_path, top="other"))


def test_netlist_without_the_subcircuit_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends other\n")
    assert "no subcircuit knitbandgap" in failure(tmp_path, draw(tmp_path), netlist)
