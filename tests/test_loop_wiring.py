import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "knitbandgap.spice"
LOOP = ROOT / "benches" / "loop.sp"

# the single net that the loop bench cuts
CUT = ("xamp", 5, "vg", "vgo")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def top_instances(text):
    """Instances of the knitbandgap subcircuit, name: [nets..., cell], lower case."""
    instances, inside = {}, False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == "knitbandgap"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            instances[words[0]] = words[1:]
    return instances


def deck_instances(text):
    """Top-level instances of a deck, skipping its title line and any subcircuit."""
    instances, depth = {}, 0
    for line in logical_lines(text)[1:]:
        words = line.lower().split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif words[0] == ".control":
            break
        elif depth == 0 and words[0].startswith("x"):
            instances[words[0]] = words[1:]
    return instances


def wiring_problems(top_text, loop_text):
    top, loop = top_instances(top_text), deck_instances(loop_text)
    problems = []
    if len(top) != 7:
        problems.append(f"the top holds {len(top)} instances, not 7")
    for name in sorted(set(top) ^ set(loop)):
        problems.append(f"{name} is in only one of the two netlists")

    name, position, old, new = CUT
    for instance in sorted(set(top) & set(loop)):
        expected = list(top[instance])
        if instance == name:
            if expected[position] != old:
                problems.append(f"the top's {name} no longer drives {old} at net {position + 1}")
            expected[position] = new
        if loop[instance] != expected:
            problems.append(f"{instance}: loop has {' '.join(loop[instance])}, expected {' '.join(expected)}")

    injection = [line.lower().split()[:3] for line in logical_lines(loop_text) if line.lower().startswith("vinj ")]
    if injection != [["vinj", old, new]]:
        problems.append(f"the loop is not closed by exactly one Vinj from {old} to {new}")
    return problems


def test_loop_deck_matches_top():
    assert wiring_problems(TOP.read_text(), LOOP.read_text()) == []


def moved_startup(text):
    return re.sub(r"(?im)^(XSTART(\s+\S+){2}\s+)VA\b", r"\1VB", text)


def uncut_amplifier(text):
    return re.sub(r"(?im)^(XAMP(\s+\S+){5}\s+)VGO\b", r"\1VG", text)


@pytest.mark.parametrize("slip", [moved_startup, uncut_amplifier])
def test_check_catches_a_slip(slip):
    text = LOOP.read_text()
    broken = slip(text)
    assert broken != text
    assert wiring_problems(TOP.read_text(), broken)
