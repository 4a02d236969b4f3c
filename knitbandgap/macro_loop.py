import re
import sys
from pathlib import Path

from knitbandgap import measure
from knitbandgap.ngspice import ROOT, BenchError, existing, report, run_deck, setting

DECK = ROOT / "benches" / "macro_loop.sp"
CELL = "knitbandgap"
CUT = "knitbandgap_cut"
FIGURES = ("pm_deg", "ugf_khz")
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def nodes(words):
    """The node words of an instance line: those before its first parameter, less its name and model."""
    first = next((n for n, word in enumerate(words) if "=" in word), len(words))
    return range(1, first - 1)


def cut(text):
    """The macro with the amplifier's output cut from VG: every device that touches VG and also DP
    or a net inside knit_amp (the second stage, its power-down series device and the Miller
    plates) moves its VG terminal onto VGO, and both become ports. The mirrors' gates and
    their pull-up stay on VG, as the schematic loop bench has them."""
    lines = text.splitlines()
    heads = [n for n, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    if len(heads) != 1:
        raise BenchError(f"the netlist holds {len(heads)} subcircuits {CELL}, not one")
    if lines[heads[0] + 1].startswith("+"):
        raise BenchError(f"the .subckt line of {CELL} continues, which this cut does not read")

    moved = kept = 0
    out = []
    for number, line in enumerate(lines):
        words = line.split()
        if number == heads[0]:
            out.append(" ".join([".subckt", CUT, *words[2:], "VG", "VGO"]))
            continue
        if not words or words[0][:1] not in "xX":
            out.append(line)
            continue
        positions = list(nodes(words))
        names = [words[n].lower() for n in positions]
        if "vg" not in names:
            out.append(line)
            continue
        if "dp" in names or any(name.startswith("xamp_") for name in names):
            for n in positions:
                if words[n].lower() == "vg":
                    words[n] = "VGO"
            moved += 1
            out.append(" ".join(words))
        else:
            kept += 1
            out.append(line)
    if not moved or not kept:
        raise BenchError(f"the cut moved {moved} devices and left {kept} on VG, so it found no loop to cut")
    return "\n".join(out) + "\n", moved, kept


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    text, moved, kept = cut(existing("SIGNOFF_NETLIST").read_text(errors="replace"))
    (folder / "cut.spice").write_text(text)

    # pins.sp is included from the benches folder
    body = DECK.read_text().replace(".include pins.sp", f'.include "{ROOT / "benches" / "pins.sp"}"')
    title, rest = body.split("\n", 1)
    deck = "\n".join([title, f'.include "{existing("SIGNOFF_HEADER")}"', f".param vdd={float(setting('SIGNOFF_VDD')):g}",
                      '.include "cut.spice"', rest])
    status, log, output = run_deck(folder, "macro_loop", deck)
    if status != 0:
        raise BenchError(f"ngspice exited with {status}, see {log}")
    if errors := measure.log_errors(output):
        raise BenchError(f"ngspice reported in {log}: {errors[0]}")

    printed = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in FIGURES:
            printed[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise BenchError(f"{log} prints no {', '.join(missing)}")
    report({**printed, "moved_devices": moved, "devices_left_on_vg": kept})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"macro_loop failed: {error}", file=sys.stderr)
        sys.exit(1)
