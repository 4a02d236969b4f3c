import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# after the root, since layout/knitbandgap.py would hide the knitbandgap package
sys.path.append(str(ROOT / "layout"))

import knitbandgap_lef as lef  # noqa: E402

MODULE = ROOT / "verilog" / "knitbandgap.sv"
NETLIST = ROOT / "spice" / "knitbandgap.spice"

# slang's names, and yosys's, for the LEF directions
SLANG = {"In": "input", "Out": "output", "InOut": "inout"}
VERILOG = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


def elaborate(source, folder):
    """Ports as the SystemVerilog front end declares them, in order, and as yosys holds them."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on the PATH"
    rtlil = folder / "module.il"
    script = f"read_slang --dump-ast {source}; hierarchy -top knitbandgap; write_rtlil {rtlil}"
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr or result.stdout

    # the AST goes to stdout, possibly after warnings
    tree, _ = json.JSONDecoder().raw_decode(result.stdout[result.stdout.index("{"):])
    instances = [member for member in tree["members"]
                 if member.get("kind") == "Instance" and member.get("name") == "knitbandgap"]
    assert len(instances) == 1, "no single top instance knitbandgap in the AST"
    declared = [(member["name"], SLANG[member["direction"]])
                for member in instances[0]["body"]["members"] if member["kind"] == "Port"]

    text = rtlil.read_text()
    header = re.search(r"((?:attribute .*\n)*)module \\knitbandgap\n", text)
    assert header and "attribute \\blackbox 1'1" in header.group(1), "knitbandgap is no blackbox"
    held = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["wire"] and any(word in ("input", "output", "inout") for word in words):
            width = int(words[words.index("width") + 1]) if "width" in words else 1
            direction = next(word for word in words if word in ("input", "output", "inout"))
            held[words[-1].lstrip("\\")] = (direction, width)
    return declared, held


def expected():
    return [(port, VERILOG[lef.port_kind(port)[0]]) for port in lef.read_ports(NETLIST)]


def differences(declared, held, wanted):
    found = []
    if declared != wanted:
        found.append(f"declared {declared}, netlist {wanted}")
    if held != {port: (direction, 1) for port, direction in wanted}:
        found.append(f"elaborated {held}")
    return found


def test_module_matches_the_netlist(tmp_path):
    declared, held = elaborate(MODULE, tmp_path)
    assert differences(declared, held, expected()) == []


def test_vref_is_marked_analog():
    lines = MODULE.read_text().splitlines()
    at = next(n for n, line in enumerate(lines) if re.search(r"\boutput wire VREF\b", line))
    assert "analog" in (lines[at] + lines[at - 1]).lower()


def copy(tmp_path, old, new):
    text = MODULE.read_text()
    assert old in text
    path = tmp_path / "knitbandgap.sv"
    path.write_text(text.replace(old, new, 1))
    return path


def test_wrong_port_name_is_caught(tmp_path):
    declared, held = elaborate(copy(tmp_path, "TRIM3", "TRIM_3"), tmp_path)
    assert len(differences(declared, held, expected())) == 2


def test_wrong_direction_is_caught(tmp_path):
    declared, held = elaborate(copy(tmp_path, "output wire VREF", "inout wire VREF"), tmp_path)
    assert len(differences(declared, held, expected())) == 2


def test_wrong_order_is_caught(tmp_path):
    text = MODULE.read_text()
    path = tmp_path / "knitbandgap.sv"
    path.write_text(text.replace("    inout wire VDD,\n    inout wire VSS,\n",
                                 "    inout wire VSS,\n    inout wire VDD,\n"))
    assert path.read_text() != text
    declared, held = elaborate(path, tmp_path)
    assert differences(declared, held, expected()) == [f"declared {declared}, netlist {expected()}"]
