import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "knit_npn"

spec = importlib.util.spec_from_file_location("npn_selft", ROOT / "layout" / "npn_selft.py")
extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract)


def case(name):
    return (CASES / name).read_text()


def is_unit(line):
    return line[:1] in "xX" and "npn13g2" in line.lower().split()


# rewritten units

def test_every_unit_has_self_heating_off():
    out = extract.rewrite(case("extracted.spice")).splitlines()
    units = [line for line in out if is_unit(line)]
    assert len(units) == 4
    for line in units:
        parameters = line.split()[6:]
        assert [p for p in parameters if p.lower().startswith("selft=")] == ["selft=0"]
        assert "nx=1" in parameters


def test_unit_nodes_and_order_kept():
    out = extract.rewrite(case("extracted.spice")).splitlines()
    units = [line.split()[:6] for line in out if is_unit(line)]
    assert units == [
        ["X0", "VQ2", "VQ2", "VSS", "VSS", "npn13g2"],
        ["X1", "VA", "VA", "VSS", "VSS", "npn13g2"],
        ["X3", "VQ2", "VQ2", "VSS", "VSS", "npn13g2"],
        ["X4", "VA", "VA", "VSS", "VSS", "npn13g2"],
    ]


def test_shorted_dummy_dropped():
    out = extract.rewrite(case("extracted.spice")).splitlines()
    assert not [line for line in out if line.startswith("X2 ")]
    assert [line for line in out if line.startswith("* selft=0")] == [
        "* selft=0 on all 4 npn13g2 units, 1 shorted dummies dropped, written by layout/npn_selft.py"]


def test_unit_with_one_open_terminal_kept():
    text = case("extracted.spice").replace("X2 VSS VSS VSS VSS", "X2 VSS VSS VSS VA")
    out = extract.rewrite(text).splitlines()
    assert "X2 VSS VSS VSS VA npn13g2 nx=1 selft=0" in out


def test_other_lines_pass_unchanged():
    source = case("extracted.spice").splitlines()
    out = extract.rewrite(case("extracted.spice")).splitlines()
    kept = [line for line in source if not is_unit(line) and not line.startswith("+")]
    added = [line for line in out if line.startswith("* selft=0")]
    assert len(added) == 1
    assert [line for line in out if not is_unit(line) and line not in added] == kept


def test_own_output_reads_back():
    once = extract.rewrite(case("extracted.spice"))
    twice = extract.rewrite(once)
    assert [line for line in twice.splitlines() if is_unit(line)] == [line for line in once.splitlines() if is_unit(line)]


def test_capacitance_kept():
    out = extract.rewrite(case("extracted.spice"))
    assert "Cw2 VQ2 VSS 8.1985e-13\n" in out


# garbled or missing input

@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.spice", "empty"),
        ("three_nodes.spice", "four nodes"),
        ("bad_parameter.spice", "unreadable parameter"),
        ("truncated.spice", ".ends"),
        ("no_units.spice", "no npn13g2"),
        ("no_nx.spice", "without nx"),
    ],
)
def test_garbled_netlist_fails(name, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.rewrite(case(name))


def test_missing_file_fails(tmp_path):
    target = tmp_path / "knit_npn.spice"
    assert extract.main([str(tmp_path / "absent.spice"), str(target)]) == 1
    assert not target.exists()


def test_garbled_file_writes_nothing(tmp_path):
    target = tmp_path / "knit_npn.spice"
    assert extract.main([str(CASES / "three_nodes.spice"), str(target)]) == 1
    assert not target.exists()


def test_script_writes_its_netlist(tmp_path):
    target = tmp_path / "out" / "knit_npn.spice"
    assert extract.main([str(CASES / "extracted.spice"), str(target)]) == 0
    assert target.read_text() == extract.rewrite(case("extracted.spice"))
