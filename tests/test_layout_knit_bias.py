import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "knit_bias.gds"


def figures(*command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_drawing_holds_its_own_figures():
    drawn = figures(sys.executable, "layout/knit_bias.py")
    assert drawn["centroid_offset_um"] == 0
    assert drawn["lub_distance_max_um"] <= 20
    assert drawn["lua_distance_max_um"] <= 20

    # rb as drawn against the schematic
    counts = figures(sys.executable, "-m", "knitbandgap.rescheck", str(GDS), "spice/knit_bias.spice")
    assert counts["pairs"] == 8
    assert counts["drawn_shorted"] == 2
    assert counts["mismatched"] == 0 and counts["unpaired"] == 0

    rules = figures(sys.executable, "layout/rules.py", str(GDS), "--netlist", "spice/knit_bias.spice")
    assert rules["wide_space_violations"] == 0
