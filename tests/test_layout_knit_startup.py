import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "knit_startup.gds"


def figures(*command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_drawing_holds_its_own_figures():
    drawn = figures(sys.executable, "layout/knit_startup.py")
    assert drawn["pair_centroid_offset_um"] == 0
    assert drawn["lub_distance_max_um"] <= 20

    rules = figures(sys.executable, "layout/rules.py", str(GDS), "--netlist", "spice/knit_startup.spice")
    assert rules["wide_space_violations"] == 0
