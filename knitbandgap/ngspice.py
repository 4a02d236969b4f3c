import os
import subprocess
import sys
from pathlib import Path

from knitbandgap import measure

ROOT = Path(__file__).resolve().parent.parent
MARKER = "knit_step"
TRIM_VDD = 1.2
OPTRAN = "optran 0 0 0 100n 40u 10u"
# a start-up that stops with "timestep too small" is run again with the supply on from the
# start, then at finer steps: ss parts read at 85 C stopped at 100, 50 and 20 ns and went
# through with no ramp, and on the fully extracted macro one tt mismatch seed stopped at 100 ns
# and one slow_cold point at 50 ns, each going through at the other steps (doc/failures.rst)
RETRIES = (("noramp", OPTRAN.rsplit(" ", 1)[0] + " 0", "with the supply on from the start"),
           ("50n", OPTRAN.replace(" 100n ", " 50n "), "at a step of 50n"),
           ("20n", OPTRAN.replace(" 100n ", " 20n "), "at a step of 20n"))
STOPPED = "Transient op failed, timestep too small"
STARTED = "Transient op finished successfully"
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


def defines(path, cell):
    return any(line.split()[:2] == [".subckt", cell] for line in path.read_text(errors="replace").splitlines())


def deck(title, code, control, elements=(), slope=16):
    # the parents' schematics join the leaves, unless the netlist is the extracted macro itself
    netlist = existing("SIGNOFF_NETLIST")
    includes = [ROOT / "benches/pins.sp", ROOT / "benches/fixture.sp"]
    if not defines(netlist, "knitbandgap"):
        includes += [ROOT / "spice/knit_core.spice", ROOT / "spice/knitbandgap.spice"]
    for path in includes:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    lines = [
        f"* knitbandgap {title}",
        f'.include "{existing("SIGNOFF_HEADER")}"',
        f".param vdd={TRIM_VDD}",
        f'.include "{netlist}"',
        f".param code={code}",
        f".param slope={slope}",
        "Vsup vsup 0 {vdd}",
        *(f'.include "{path}"' for path in includes),
        *elements,
        ".control",
        # every operating point is the end of a start-up from a 10 us supply ramp, because
        # source stepping lands on wrong or unconverged states of this circuit
        OPTRAN,
        *control,
        f"echo {MARKER} end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step(name, *commands):
    return [f"echo {MARKER} {name}", *commands]


def point(name, temperature, vdd):
    return [f"option temp={temperature:g}", f"alter vsup dc = {vdd:g}",
            *step(name, "op", "print v(vref) v(vsup)")]


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"

    # stdbuf keeps ngspice's own messages in order with the printed steps
    with open(log, "wb") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    return done.returncode, log, log.read_text(errors="replace")


def simulate(name, text):
    folder = Path(setting("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"$SIGNOFF_DIR is not a folder: {folder}")
    status, log, output = run_deck(folder, name, text)
    for suffix, optran, how in RETRIES:
        if STOPPED not in output or OPTRAN not in text:
            break
        print(f"note: {log.name}: a start-up stopped, run again {how}", file=sys.stderr)
        status, log, output = run_deck(folder, f"{name}_{suffix}", text.replace(OPTRAN, optran))
    if status != 0:
        raise BenchError(f"ngspice exited with {status} on {log.with_suffix('.sp').name}, see {log}")

    if errors := measure.log_errors(output):
        raise BenchError(f"ngspice reported in {log}: {errors[0]}")
    found = measure.sections(output, MARKER)
    if "end" not in found:
        raise BenchError(f"{log} stops before the end of the control section")
    return found


def operating_point(found, name, temperature, vdd):
    text = found.get(name)
    if text is None:
        raise BenchError(f"the log has no step {name}")
    if measure.analysis_temperatures(text) != [temperature]:
        raise BenchError(f"step {name} did not run at {temperature:g} C")
    if STARTED not in text:
        raise BenchError(f"step {name} has no operating point from a start-up")
    supply = measure.value(text, "v(vsup)")
    if abs(supply - vdd) > SUPPLY_TOLERANCE:
        raise BenchError(f"step {name} ran at {supply:g} V, not {vdd:g} V")
    return measure.value(text, "v(vref)")


def report(figures):
    """Each figure as 'name = number', whole numbers as they are."""
    for name, figure in figures.items():
        print(f"{name} = {figure}" if isinstance(figure, int) else f"{name} = {figure:.9g}")
