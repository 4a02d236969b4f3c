import itertools
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from knitbandgap import rescheck
from knitbandgap.rescheck import RescheckError, Resistor

CASES = Path(__file__).resolve().parent / "cases" / "rescheck"
ROOT = Path(__file__).resolve().parent.parent


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def draw_unit(cell, x, width=2.0, length=32.0, shorted=False):
    rect(cell, (128, 0), x, 0, x + width, length)
    rect(cell, (5, 0), x, -0.43, x + width, 0)
    rect(cell, (5, 0), x, length, x + width, length + 0.43)
    rect(cell, (14, 0), x - 0.18, -0.61, x + width + 0.18, length + 0.61)
    rect(cell, (111, 0), x - 0.2, -0.61, x + width + 0.2, length + 0.61)
    rect(cell, (28, 0), x - 0.2, 0, x + width + 0.2, length)
    for y in (-0.36, length + 0.2):
        rect(cell, (6, 0), x + 0.07, y, x + 0.23, y + 0.16)
        rect(cell, (8, 0), x + 0.02, y - 0.07, x + width - 0.02, y + 0.23)
    if shorted:
        # heads and a substrate tie joined on Metal1
        rect(cell, (8, 0), x + 0.02, -0.43, x + 0.52, length + 0.43)
        rect(cell, (1, 0), x, -3.0, x + 1.0, -2.0)
        rect(cell, (14, 0), x - 0.1, -3.1, x + 1.1, -1.9)
        rect(cell, (6, 0), x + 0.42, -2.58, x + 0.58, -2.42)
        rect(cell, (8, 0), x + 0.02, -2.9, x + 0.98, -0.43)


def layout(tmp_path, units, name="units", pitch=4.0):
    """units: (width, length, shorted) for each unit, placed a pitch apart."""
    cell = gdstk.Cell(name)
    for n, (width, length, shorted) in enumerate(units):
        draw_unit(cell, pitch * n, width, length, shorted)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def check(tmp_path, units, schematic="units.spice"):
    cell, drawn = rescheck.read_layout(layout(tmp_path, units))
    return rescheck.compare(drawn, rescheck.read_netlist(CASES / schematic, cell))


def unit(length, width, name="R", nets=("a", "b", "VSS")):
    return Resistor(name, length, width, nets)


# drawn against the schematic

def test_drawn_units_match(tmp_path):
    result = check(tmp_path, [(2.0, 32.0, False)] * 4)
    assert (result["pairs"], len(result["mismatched"]), len(result["unpaired"])) == (4, 0, 0)


def test_drawn_sizes_read_in_nm(tmp_path):
    _, drawn = rescheck.read_layout(layout(tmp_path, [(2.0, 32.0, False), (1.0, 16.0, False), (0.5, 31.5, False)]))
    assert sorted((one.length, one.width) for one in drawn) == [(16000, 1000), (31500, 500), (32000, 2000)]


def test_narrow_unit_of_same_r_is_mismatched(tmp_path):
    result = check(tmp_path, [(2.0, 32.0, False)] * 3 + [(1.0, 16.0, False)])
    assert len(result["mismatched"]) == 1
    drawn, wanted = result["mismatched"][0]
    assert (drawn.length, drawn.width, wanted.length, wanted.width) == (16000, 1000, 32000, 2000)


def test_units_one_um_short_and_long_are_mismatched(tmp_path):
    result = check(tmp_path, [(2.0, 31.0, False), (2.0, 32.0, False), (2.0, 32.0, False), (2.0, 33.0, False)])
    assert (len(result["mismatched"]), len(result["unpaired"])) == (2, 0)


def test_shorted_dummies_are_dropped(tmp_path):
    result = check(tmp_path, [(2.0, 32.0, True), (2.0, 32.0, False), (2.0, 32.0, False), (2.0, 32.0, True)], "two_units.spice")
    assert (result["drawn_shorted"], result["pairs"], len(result["unpaired"])) == (2, 2, 0)


def test_unshorted_dummy_is_unpaired(tmp_path):
    result = check(tmp_path, [(2.0, 32.0, False)] * 3, "two_units.spice")
    assert (result["drawn_shorted"], len(result["mismatched"]), len(result["unpaired"])) == (0, 0, 1)


def test_missing_unit_is_unpaired(tmp_path):
    result = check(tmp_path, [(2.0, 32.0, False)] * 3)
    assert len(result["unpaired"]) == 1
    assert result["unpaired"][0].name.startswith("XR")


# known-answer pairs

@pytest.mark.parametrize("drawn, wanted, mismatched", [
    ((32000, 2000), (32000, 2000), 0),
    ((32000, 1980), (32000, 2000), 1),
    ((31980, 2000), (32000, 2000), 1),
    ((32008, 1992), (32000, 2000), 0),
    ((32000, 2010), (32000, 2000), 0),
    ((32000, 2011), (32000, 2000), 1),
    ((32000, 1004), (32000, 1006), 0),
])
def test_known_pairs(drawn, wanted, mismatched):
    result = rescheck.compare([unit(*drawn)], [unit(*wanted)])
    assert len(result["mismatched"]) == mismatched


def test_unequal_pair_same_answer_both_orders():
    narrow, wide = unit(16000, 1000), unit(32000, 2000)
    forward = rescheck.compare([narrow, wide, wide], [wide, wide, wide])
    backward = rescheck.compare([wide, wide, wide], [wide, narrow, wide])
    assert len(forward["mismatched"]) == len(backward["mismatched"]) == 1
    assert rescheck.compare([narrow], [wide])["mismatched"][0] == (narrow, wide)
    assert rescheck.compare([wide], [narrow])["mismatched"][0] == (wide, narrow)


def test_chain_inside_tolerance_pairs_in_any_order():
    # with the tolerance inside the ordering, 1.000 ~ 1.008 ~ 1.016 but 1.000 < 1.016
    widths = [1000, 1008, 1016]
    wanted = [unit(32000, width) for width in (1016, 1000, 1008)]
    for order in itertools.permutations(widths):
        result = rescheck.compare([unit(32000, width) for width in order], wanted)
        assert (len(result["mismatched"]), len(result["unpaired"])) == (0, 0)
    spread = rescheck.compare([unit(32000, 1000), unit(32000, 1016)], [unit(32000, 1008), unit(32000, 1008)])
    assert len(spread["mismatched"]) == 0


def test_length_orders_before_width():
    drawn = [unit(32000, 1000), unit(16000, 2000)]
    wanted = [unit(16000, 2000), unit(32000, 1000)]
    assert len(rescheck.compare(drawn, wanted)["mismatched"]) == 0


def test_extra_units_on_either_side_are_unpaired():
    one = unit(32000, 2000)
    assert len(rescheck.compare([one] * 3, [one])["unpaired"]) == 2
    assert len(rescheck.compare([one], [one] * 3)["unpaired"]) == 2


def test_shorted_schematic_device_dropped():
    dummy = unit(32000, 2000, nets=("VSS", "VSS", "VSS"))
    result = rescheck.compare([unit(32000, 2000)], [unit(32000, 2000), dummy])
    assert (result["schematic_shorted"], len(result["unpaired"])) == (1, 0)


# values

@pytest.mark.parametrize("text, nm", [
    ("2u", 2000), ("32u", 32000), ("1.005u", 1005), ("1005n", 1005), ("1.005e-6", 1005),
    ("2000N", 2000), ("0.0000315", 31500), ("1.0045u", 1005), ("1.0044u", 1004),
])
def test_values_in_nm(text, nm):
    assert rescheck.nanometres(rescheck.spice_value(text)) == nm


@pytest.mark.parametrize("text", ["", "2x", "u", "2.u.0", "1e", "2 u", "nan"])
def test_garbled_value_fails(text):
    with pytest.raises(RescheckError):
        rescheck.spice_value(text)


# inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("garbled_value.spice", "cannot read the value"),
    ("garbled_line.spice", "cannot read the parameter"),
    ("truncated.spice", "no .ends"),
    ("no_rppd.spice", "no rppd"),
    ("missing.spice", "no schematic"),
])
def test_bad_schematic_fails(name, message):
    with pytest.raises(RescheckError, match=message):
        rescheck.read_netlist(CASES / name, "units")


def test_wrong_cell_fails():
    with pytest.raises(RescheckError, match="no subcircuit"):
        rescheck.read_netlist(CASES / "units.spice", "other")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RescheckError, match="no layout"):
        rescheck.read_layout(tmp_path / "missing.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(RescheckError, match="cannot read"):
        rescheck.read_layout(path)


def test_layout_without_resistor_fails(tmp_path):
    cell = gdstk.Cell("units")
    rect(cell, (8, 0), 0, 0, 1, 1)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(tmp_path / "empty.gds")
    with pytest.raises(RescheckError, match="no rppd"):
        rescheck.read_layout(tmp_path / "empty.gds")


def test_bent_body_fails(tmp_path):
    cell = gdstk.Cell("units")
    draw_unit(cell, 0.0)
    rect(cell, (128, 0), 2.0, 10.0, 6.0, 12.0)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(tmp_path / "bent.gds")
    with pytest.raises(RescheckError, match="straight"):
        rescheck.read_layout(tmp_path / "bent.gds")


# subcircuits below the cell

def tree(*names):
    return rescheck.read_schematic([CASES / name for name in ("tree.spice", *names)], "tree")


def test_hierarchy_counts_every_occurrence():
    found = tree("twig.spice")
    sizes = sorted((one.length, one.width, one.shorted) for one in found)
    assert sizes == [(3150, 4000, False)] * 2 + [(3150, 4000, True)] * 2 + [(16000, 1000, False)] * 2 + [(32000, 2000, False)]
    assert sorted(one.name for one in found) == [
        "XR0", "XT1/XL/XD", "XT1/XL/XR0", "XT1/XR0", "XT2/XL/XD", "XT2/XL/XR0", "XT2/XR0"]


def test_hierarchy_maps_nets_through_ports():
    found = {one.name: one for one in tree("twig.spice")}
    assert found["XT1/XR0"].nets == ("n1", "XT1/m", "VSS")
    assert found["XT1/XL/XR0"].nets == ("XT1/m", "n2", "VSS")


def test_unit_shorted_by_the_parent_is_dropped():
    found = rescheck.read_schematic([CASES / "tied.spice", CASES / "twig.spice"], "tied")
    assert sorted(one.name for one in found if one.shorted) == ["XL0/XD", "XL1/XD", "XL1/XR0"]


def test_hierarchy_against_flat_extraction():
    extracted = rescheck.read_netlist(CASES / "tree_extracted.spice", "tree", "extracted netlist")
    result = rescheck.compare(extracted, tree("twig.spice"))
    assert (result["schematic"], result["schematic_shorted"], result["pairs"]) == (7, 2, 5)
    assert (len(result["mismatched"]), len(result["unpaired"])) == (0, 0)


@pytest.mark.parametrize("names, message", [
    ((), "XT1 is an instance of twig"),
    (("twig.spice", "twig_again.spice"), "twig is defined in both"),
    (("twig.spice", "twig.spice"), "twig is defined in both"),
    (("missing.spice",), "no schematic"),
])
def test_bad_hierarchy_fails(names, message):
    with pytest.raises(RescheckError, match=message):
        tree(*names)


def test_multiplier_fails():
    with pytest.raises(RescheckError, match="XT1 passes m=2 to twig"):
        rescheck.read_schematic([CASES / "multiplier.spice", CASES / "twig.spice"], "tree")


def test_instance_loop_fails():
    with pytest.raises(RescheckError, match="loop tree -> ring -> knot -> ring"):
        rescheck.read_schematic([CASES / "loop.spice"], "tree")


def test_unknown_device_fails():
    with pytest.raises(RescheckError, match="nokit"):
        rescheck.read_schematic([CASES / "nokit.spice"], "tree")


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "knitbandgap.rescheck", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_prints_figures(tmp_path):
    done = run("--counts", layout(tmp_path, [(2.0, 32.0, False)] * 3 + [(1.0, 16.0, False)]), CASES / "units.spice")
    assert done.returncode == 0
    assert "mismatched = 1" in done.stdout.splitlines()
    assert "unpaired = 0" in done.stdout.splitlines()
    assert "pairs = 4" in done.stdout.splitlines()


@pytest.mark.parametrize("schematic", ["truncated.spice", "missing.spice"])
def test_command_fails_on_bad_input(tmp_path, schematic):
    done = run(layout(tmp_path, [(2.0, 32.0, False)] * 2), CASES / schematic)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_command_fails_on_a_narrow_unit_of_the_same_resistance(tmp_path):
    done = run(layout(tmp_path, [(2.0, 32.0, False)] * 3 + [(1.9, 30.4, False)]), CASES / "units.spice")
    assert done.returncode == 1
    assert "mismatched = 1" in done.stdout.splitlines()
    assert "mismatch: drawn" in done.stderr


def test_command_fails_on_an_unpaired_unit(tmp_path):
    done = run(layout(tmp_path, [(2.0, 32.0, False)] * 5), CASES / "units.spice")
    assert done.returncode == 1
    assert "unpaired = 1" in done.stdout.splitlines()


def test_command_passes_a_matching_layout(tmp_path):
    done = run(layout(tmp_path, [(2.0, 32.0, False)] * 4), CASES / "units.spice")
    assert done.returncode == 0
    assert "mismatched = 0" in done.stdout.splitlines()


def test_command_fails_on_a_mismatched_extraction(tmp_path):
    done = run(layout(tmp_path, [(2.0, 32.0, False)] * 4), CASES / "units.spice", CASES / "extracted.spice")
    assert done.returncode == 1
    assert "extracted_mismatched = 2" in done.stdout.splitlines()


def tree_layout(tmp_path):
    units = [(2.0, 32.0, False)] + [(1.0, 16.0, False), (4.0, 3.15, False), (4.0, 3.15, True)] * 2
    return layout(tmp_path, units, "tree", pitch=6.0)


def test_command_reads_included_subcircuits(tmp_path):
    done = run(tree_layout(tmp_path), CASES / "tree.spice", CASES / "tree_extracted.spice",
               "--include", CASES / "twig.spice")
    lines = done.stdout.splitlines()
    assert done.returncode == 0
    assert "schematic = 7" in lines and "schematic_shorted = 2" in lines and "drawn_shorted = 2" in lines
    assert "pairs = 5" in lines and "mismatched = 0" in lines and "extracted_mismatched = 0" in lines


@pytest.mark.parametrize("includes", [
    (), ("--include",), ("--include", CASES / "twig.spice", CASES / "twig_again.spice")])
def test_command_fails_on_a_bad_include(tmp_path, includes):
    done = run(tree_layout(tmp_path), CASES / "tree.spice", *includes)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


# the simulated extraction

def test_extracted_netlist_read_with_its_wiring():
    found = rescheck.read_netlist(CASES / "extracted.spice", "units", "extracted netlist")
    assert sorted(one.length for one in found) == [31000, 32000, 32000, 32000, 33000]
    result = rescheck.compare(found, rescheck.read_netlist(CASES / "units.spice", "units"))
    assert (result["drawn_shorted"], len(result["mismatched"]), len(result["unpaired"])) == (1, 2, 0)


def test_rc_extraction_read_past_postsim():
    found = rescheck.read_netlist(CASES / "rc_extracted.spice", "units", "extracted netlist")
    assert sorted((one.length, one.width) for one in found) == [(31000, 2000), (32000, 2000), (32000, 2000), (33000, 2000)]
    # the pieces of a net are joined again
    assert {one.name: one.nets for one in found}["X1"] == ("n1", "n2", "VSS")
    result = rescheck.compare(found, rescheck.read_netlist(CASES / "units.spice", "units"))
    assert (result["pairs"], len(result["mismatched"]), len(result["unpaired"])) == (4, 2, 0)


def test_rc_extraction_dummy_with_heads_on_two_pieces_is_shorted(tmp_path):
    netlist = tmp_path / "dummy.spice"
    netlist.write_text((CASES / "rc_extracted.spice").read_text().replace(
        ".ends units", "X4 VSS__label2xt5 VSS__a_0_0t3 VSS__label2xt6 rppd l=32u w=2u postsim=1\n.ends units"))
    found = rescheck.read_netlist(netlist, "units", "extracted netlist")
    assert [one.shorted for one in found] == [False, False, False, False, True]
    result = rescheck.compare(found, rescheck.read_netlist(CASES / "units.spice", "units"))
    assert (result["drawn_shorted"], result["pairs"], len(result["unpaired"])) == (1, 4, 0)


def test_command_reads_rc_extraction(tmp_path):
    done = run(layout(tmp_path, [(2.0, 32.0, False)] * 4), CASES / "units.spice", CASES / "rc_extracted.spice")
    lines = done.stdout.splitlines()
    assert done.returncode == 1
    assert "mismatched = 0" in lines and "extracted_pairs = 4" in lines and "extracted_mismatched = 2" in lines


def test_unknown_line_fails():
    with pytest.raises(RescheckError, match="line 5"):
        rescheck.read_netlist(CASES / "unknown_line.spice", "units")


def test_command_reads_extracted_netlist(tmp_path):
    done = run("--counts", layout(tmp_path, [(2.0, 32.0, False)] * 4), CASES / "units.spice", CASES / "extracted.spice")
    lines = done.stdout.splitlines()
    assert done.returncode == 0
    assert "mismatched = 0" in lines and "extracted_mismatched = 2" in lines and "extracted_shorted = 1" in lines


def test_postsim_is_passed_over():
    plain = rescheck.read_instance("X12 a b VSS rppd w=2u l=32u".split(), 3)
    rc = rescheck.read_instance("X12 a b VSS rppd w=2u l=32u postsim=1".split(), 3)
    assert rc == plain == Resistor("X12", 32000, 2000, ("a", "b", "VSS"))


@pytest.mark.parametrize("line, message", [
    ("XR0 A n1 VSS rppd w=2u l=32u m=2", "unknown rppd parameter m"),
    ("XR0 A n1 VSS rppd w=2u l=32u postsim=1 b=1", "unknown rppd parameter b"),
    ("XR0 A n1 VSS rppd w=2u l=32u postsim=1 postsim=1", "cannot read the parameter"),
    ("XR0 A n1 VSS rppd w=2u postsim=1", "an rppd needs three nodes, w and l"),
])
def test_rc_rppd_line_fails(line, message):
    with pytest.raises(RescheckError, match=f"line 3: {message}"):
        rescheck.read_instance(line.split(), 3)


@pytest.mark.parametrize("line", [
    "XR0 A n1 VSS rppd w=2u l=32u m=2",
    "XR0 A n1 rppd w=2u l=32u",
    "XR0 A n1 VSS rppd w=2u VSS l=32u",
    "XR0 A n1 VSS rppd w = 2u l=32u",
    "XR0 A n1 VSS rppd w=2u w=2u l=32u",
])
def test_odd_rppd_line_fails(line):
    with pytest.raises(RescheckError, match="line 3"):
        rescheck.read_instance(line.split(), 3)
