import os
import subprocess
from pathlib import Path

from knitbandgap import measure

ROOT = Path(__file__).resolve().parent.parent
MARKER = "knit_step"
TRIM_VDD = 1.2
# the transient operating point's step: at 100 ns it stopped with "timestep too small" in the
# npn array on one tt mismatch seed of the fully extracted macro, which 50 ns carries through
OPTRAN = "optran 0 0 0 50n 40u 10u"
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


def deck(title, code, control, elements=()):
    includes = [ROOT / "benches/pins.sp", ROOT / "benches/fixture.sp", ROOT / "spice/knit_core.spice", ROOT / "spice/knitbandgap.spice"]
    for path in includes:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    lines = [
        f"* knitbandgap {title}",
        f'.include "{existing("SIGNOFF_HEADER")}"',
        f".param vdd={TRIM_VDD}",
        f'.include "{existing("SIGNOFF_NETLIST")}"',
        f".param code={code}",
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
