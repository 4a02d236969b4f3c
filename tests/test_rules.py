import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = Path(__file__).resolve().parent / "cases" / "rules"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def write(folder, name, boxes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    for layer, (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(*paths):
    result = run(*paths)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        found[name] = float(value)
    return found


def tie(x0, y0, x1=None, y1=None):
    x1 = x0 + 1 if x1 is None else x1
    y1 = y0 + 1 if y1 is None else y1
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)),
            (CONT, (x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58))]


def n_plus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


# LU.b

def test_far_corner_25_um_from_its_tie(tmp_path):
    # far corner (16, 21) against the tie's corner (1, 1): 15 by 20, so 25 um; the centre is 13.4 um away
    path = write(tmp_path, "far", tie(0, 0) + n_plus(5, 0, 16, 21))
    found = figures(path)
    assert found["lub_distance_max_um"] == pytest.approx(25.0, abs=0.02)
    assert found["lub_areas"] == 1


def test_far_corner_15_um_from_its_tie(tmp_path):
    path = write(tmp_path, "near", tie(0, 0) + n_plus(5, 0, 10, 13))
    assert figures(path)["lub_distance_max_um"] == pytest.approx(15.0, abs=0.02)


def test_farthest_point_inside_an_area(tmp_path):
    # ties left and right of a 30 um wide area: the worst points lie on the middle line, 15 um out
    path = write(tmp_path, "between", tie(0, 0, 1, 10) + tie(31, 0, 32, 10) + n_plus(1.5, 0, 30.5, 10))
    assert figures(path)["lub_distance_max_um"] == pytest.approx(15.0, abs=0.02)


def test_sloped_area(tmp_path):
    path = write(tmp_path, "triangle", tie(0, 0))
    library = gdstk.read_gds(path)
    library.top_level()[0].add(gdstk.Polygon([(5, 1), (16, 1), (16, 21)], layer=ACTIV[0], datatype=ACTIV[1]))
    library.write_gds(path)
    assert figures(path)["lub_distance_max_um"] == pytest.approx(25.0, abs=0.02)


@pytest.mark.parametrize("order", ["far first", "near first"])
def test_worst_area_in_both_orders(tmp_path, order):
    near = n_plus(5, 0, 10, 13)
    far = n_plus(-15, 0, -4, 21)
    areas = far + near if order == "far first" else near + far
    path = write(tmp_path, "two", tie(0, 0) + areas)
    found = figures(path)
    assert found["lub_distance_max_um"] == pytest.approx(25.0, abs=0.02)
    assert found["lub_areas"] == 2


@pytest.mark.parametrize("order", ["far tie first", "near tie first"])
def test_nearest_tie_in_both_orders(tmp_path, order):
    ties = [tie(0, 0), tie(40, 0)]
    if order == "near tie first":
        ties.reverse()
    # the near end is 24 um from one tie and 15 um from the other
    path = write(tmp_path, "ties", ties[0] + ties[1] + n_plus(25, 0, 30, 1))
    assert figures(path)["lub_distance_max_um"] == pytest.approx(15.0, abs=0.02)


def test_area_in_a_well_and_tie_without_contact_are_left_out(tmp_path):
    boxes = tie(0, 0) + n_plus(5, 0, 10, 13)
    boxes += [(NWELL, (60, -1, 90, 30))] + n_plus(62, 0, 88, 28)
    boxes += [(ACTIV, (11, 12, 12, 13)), (PSD, (10.9, 11.9, 12.1, 13.1))]
    found = figures(write(tmp_path, "well", boxes))
    assert found["lub_areas"] == 1
    assert found["lub_distance_max_um"] == pytest.approx(15.0, abs=0.02)


def test_n_plus_without_any_tie_fails(tmp_path):
    result = run(write(tmp_path, "untied", n_plus(0, 0, 5, 5)))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


# spacing beside wide metal

def pair_on_metal2(gap, run=2.0, width=0.5, neighbour=0.2):
    return [(METAL2, (0, 0, width, run)), (METAL2, (width + gap, 0, width + gap + neighbour, run))]


@pytest.mark.parametrize("gap, run, expected", [(0.2, 2.0, 1), (0.3, 2.0, 0), (0.2, 0.8, 0)])
def test_metal2_beside_a_wide_line(tmp_path, gap, run, expected):
    found = figures(write(tmp_path, "metal2", tie(-5, -5) + pair_on_metal2(gap, run)))
    assert found["wide_space_violations"] == expected
    assert found["wide_lines"] == 1


def test_two_wide_lines_count_once(tmp_path):
    found = figures(write(tmp_path, "both", pair_on_metal2(0.2, neighbour=0.5)))
    assert found["wide_space_violations"] == 1
    assert found["wide_space_min_um"] == pytest.approx(0.2)


def test_12_um_line_needs_0_6_um(tmp_path):
    boxes = [(METAL2, (0, 0, 12, 12)), (METAL2, (12.5, 0, 13, 12))]
    found = figures(write(tmp_path, "wide", boxes))
    assert found["wide_space_violations"] == 1
    assert found["wide_space_min_um"] == pytest.approx(0.5)


def test_12_um_line_at_0_6_um_passes(tmp_path):
    boxes = [(METAL2, (0, 0, 12, 12)), (METAL2, (12.6, 0, 13.1, 12))]
    assert figures(write(tmp_path, "wide_ok", boxes))["wide_space_violations"] == 0


@pytest.mark.parametrize("width, expected", [(0.3, 0), (0.31, 1)])
def test_metal1_wide_means_wider_than_0_3_um(tmp_path, width, expected):
    boxes = [(METAL1, (0, 0, width, 2)), (METAL1, (width + 0.2, 0, width + 0.4, 2))]
    assert figures(write(tmp_path, "metal1", boxes))["wide_space_violations"] == expected


@pytest.mark.parametrize("order", ["close first", "close last"])
def test_closest_spacing_in_both_orders(tmp_path, order):
    close = (METAL2, (-0.4, 0, -0.2, 2))
    far = (METAL2, (0.8, 0, 1.0, 2))
    boxes = [close, (METAL2, (0, 0, 0.5, 2)), far]
    if order == "close last":
        boxes.reverse()
    found = figures(write(tmp_path, "sides", boxes))
    assert found["wide_space_min_um"] == pytest.approx(0.2)
    assert found["wide_space_violations"] == 1


# inputs that must fail

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails():
    result = run(CASES / "garbled_layout.txt")
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_empty_layout_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("top")
    path = tmp_path / "empty.gds"
    library.write_gds(path)
    result = run(path)
    assert result.returncode != 0
    assert "empty layout" in result.stderr


def test_no_file_named_fails():
    assert run().returncode != 0


def test_truncated_stream_fails(tmp_path):
    whole = write(tmp_path, "whole", pair_on_metal2(0.3))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:120])
    result = run(cut)
    assert result.returncode != 0
    assert "unreadable" in result.stderr


# the netlist signed off against the layout

def labelled(folder, names):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    boxes = tie(0, 0) + n_plus(2, 0, 4, 2)
    for layer, (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for index, name in enumerate(names):
        cell.add(gdstk.rectangle((10 * index, 5), (10 * index + 1, 6), layer=10, datatype=2))
        cell.add(gdstk.Label(name, (10 * index + 0.5, 5.5), layer=10, texttype=25))
    path = folder / "labelled.gds"
    library.write_gds(path)
    return path


def test_netlist_of_this_cell_with_every_port_labelled(tmp_path):
    result = run(labelled(tmp_path, ["A", "B"]), "--netlist", CASES / "two_ports.spice")
    assert result.returncode == 0, result.stderr


def test_unlabelled_port_fails(tmp_path):
    result = run(labelled(tmp_path, ["A"]), "--netlist", CASES / "two_ports.spice")
    assert result.returncode != 0
    assert "without a label" in result.stderr and "B" in result.stderr


def test_netlist_of_another_cell_fails(tmp_path):
    result = run(labelled(tmp_path, ["A", "B"]), "--netlist", CASES / "other_cell.spice")
    assert result.returncode != 0
    assert "no subcircuit" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(labelled(tmp_path, ["A", "B"]), "--netlist", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no such file" in result.stderr
