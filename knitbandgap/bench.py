import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from knitbandgap import measure

ROOT = Path(__file__).resolve().parent.parent
MARKER = "knit_step"
TRIM_VDD = 1.2
ENVELOPE_VDDS = (1.08, 1.2, 1.32)
SAME_DRAW = 2e-6
SUPPLY_TOLERANCE = 1e-9


class BenchError(RuntimeError):
    pass


def setting(name):
    text = os.environ.get(name, "").strip()
    if not text:
        raise BenchError(f"${name} is not set")
    return text


def existing(name):
    path = Path(setting(name))
    if not path.is_file():
        raise BenchError(f"${name} names no file: {path}")
    return path.resolve()


def deck(title, code, control):
    includes = [ROOT / "benches/fixture.sp", ROOT / "spice/knit_core.spice", ROOT / "spice/knitbandgap.spice"]
    for path in includes:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    lines = [
        f"* knitbandgap {title}",
        f'.include "{existing("SIGNOFF_HEADER")}"',
        f".param vdd={TRIM_VDD}",
        # the default gmin shunts each of the 432 npn junctions and the default reltol lets a sweep lag,
        # so a swept point and a fresh operating point differ by up to 0.1 mV. gmin stepping stalls
        # at this gmin and is skipped, and source stepping finds the operating point.
        ".option gmin=1e-15 gminsteps=0 reltol=1e-5",
        f'.include "{existing("SIGNOFF_NETLIST")}"',
        f".param code={code}",
        "Vsup vsup 0 {vdd}",
        *(f'.include "{path}"' for path in includes),
        ".control",
        # the header sets the corner temperature, and every step here must start at 27 C
        f"option temp={measure.ROOM:g}",
        *control,
        f"echo {MARKER} end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step(name, *commands):
    return [f"echo {MARKER} {name}", *commands]


def simulate(name, text):
    folder = Path(setting("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"$SIGNOFF_DIR is not a folder: {folder}")
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"

    # stdbuf keeps ngspice's own messages in order with the printed steps
    with open(log, "wb") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}.sp, see {log}")

    output = log.read_text(errors="replace")
    if errors := measure.log_errors(output):
        raise BenchError(f"ngspice reported in {log}: {errors[0]}")
    found = measure.sections(output, MARKER)
    if "end" not in found:
        raise BenchError(f"{log} stops before the end of the control section")
    return found


def operating_point(found, name, vdd):
    text = found.get(name)
    if text is None:
        raise BenchError(f"the log has no step {name}")
    if measure.analysis_temperatures(text) != [measure.ROOM]:
        raise BenchError(f"step {name} did not run at {measure.ROOM:g} C")
    supply = measure.value(text, "v(vsup)")
    if abs(supply - vdd) > SUPPLY_TOLERANCE:
        raise BenchError(f"step {name} ran at {supply:g} V, not {vdd:g} V")
    return measure.value(text, "v(vref)")


def sweep(found, name, scale, expected, vdd):
    text = found.get(name)
    if text is None:
        raise BenchError(f"the log has no step {name}")
    if measure.analysis_temperatures(text) != [measure.ROOM]:
        raise BenchError(f"step {name} did not start at {measure.ROOM:g} C")
    columns = measure.table(text)
    points = measure.column(columns, scale)
    if points.shape != expected.shape or np.any(np.abs(points - expected) > 1e-9):
        raise BenchError(f"step {name} swept {scale} over other points than asked")
    supply = measure.column(columns, "v(vsup)")
    if np.any(np.abs(supply - vdd) > SUPPLY_TOLERANCE):
        raise BenchError(f"step {name} did not run at {vdd:g} V")
    return points, measure.column(columns, "v(vref)")


def search():
    found = simulate("search", deck("trim search at 27 C and 1.2 V", 32, step(
        "codes", "dc vcode 0 63 1", "print v(vref) v(vsup)")))
    codes, vrefs = sweep(found, "codes", "v-sweep", np.arange(64.0), TRIM_VDD)
    return measure.nearest_code(codes, vrefs), measure.by_code(codes, vrefs)


def check(found, code, searched):
    # a second run draws its own mismatch, which must be the same as the search's
    vref = operating_point(found, "check", TRIM_VDD)
    if abs(vref - searched[code]) > SAME_DRAW:
        raise BenchError(f"Vref at code {code} is {vref * 1e3:.6f} mV here and "
                         f"{searched[code] * 1e3:.6f} mV in the search, so the runs differ")
    return vref


def trimmed():
    code, searched = search()
    found = simulate("trimmed", deck(f"trimmed at code {code}", code, step(
        "check", "op", "print v(vref) v(vsup)")))
    vref = check(found, code, searched)
    untrimmed = searched[32]
    return {
        "code": code,
        "vref_untrimmed_mv": untrimmed * 1e3,
        "offset_before_mv": (untrimmed - measure.TARGET) * 1e3,
        "vref_mv": vref * 1e3,
        "offset_after_mv": (vref - measure.TARGET) * 1e3,
    }


def tempco():
    vdd = float(setting("SIGNOFF_VDD"))
    code, searched = search()
    found = simulate("tempco", deck(f"tempco at code {code}", code, [
        *step("check", "op", "print v(vref) v(vsup)"),
        f"alter vsup dc = {vdd:g}",
        *step("temps", "dc temp 0 85 1", "print v(vref) v(vsup)"),
    ]))
    check(found, code, searched)
    temperatures, vrefs = sweep(found, "temps", "temp-sweep", np.arange(0.0, 86.0), vdd)
    return {
        "code": code,
        "box_ppm": measure.box_ppm(temperatures, vrefs),
        "vref_min_mv": vrefs.min() * 1e3,
        "vref_max_mv": vrefs.max() * 1e3,
    }


def envelope():
    code, searched = search()
    control = step("check", "op", "print v(vref) v(vsup)")
    for vdd in ENVELOPE_VDDS:
        control.append(f"alter vsup dc = {vdd:g}")
        if vdd != TRIM_VDD:
            control += step(f"room_{vdd:g}", "op", "print v(vref) v(vsup)")
        control += step(f"temps_{vdd:g}", "dc temp 0 85 5", "print v(vref) v(vsup)")
    found = simulate("envelope", deck(f"envelope at code {code}", code, control))
    check(found, code, searched)

    supplies, temperatures, vrefs = [], [], []
    for vdd in ENVELOPE_VDDS:
        room = operating_point(found, "check" if vdd == TRIM_VDD else f"room_{vdd:g}", vdd)
        swept, swept_vrefs = sweep(found, f"temps_{vdd:g}", "temp-sweep", np.arange(0.0, 86.0, 5.0), vdd)
        supplies += [vdd] * (len(swept) + 1)
        temperatures += [measure.ROOM, *swept]
        vrefs += [room, *swept_vrefs]
    error, worst_vdd, worst_temp = measure.envelope(supplies, temperatures, vrefs)
    return {"code": code, "error_max_mv": error, "worst_vdd": worst_vdd, "worst_temp": worst_temp}


BENCHES = {"trimmed": trimmed, "tempco": tempco, "envelope": envelope}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knitbandgap.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench]()
    except (BenchError, ValueError, OSError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    for name, figure in figures.items():
        print(f"{name} = {figure}" if isinstance(figure, int) else f"{name} = {figure:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
