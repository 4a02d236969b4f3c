import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from knitbandgap import measure

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
MODELS = "libs.tech/ngspice/models"

# sweep grid: both ends reach the fast_hot supply, and the lowest VDS stands in for VDS = 0
VGS = (0.0, 1.32, 0.01)
VDS = (0.01, 1.33, 0.02)
# 10 um fingers lie inside the model's fitted width range and keep edge effects small
WIDTH_UM = 10.0
QUANTITIES = ("ids", "gm", "gds", "cgg")
SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


class TablesError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Mos:
    cell: str
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    fingers: int


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    hbt: str = "typ"


def spice_number(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise TablesError(f"cannot read the value {text!r}")
    return float(match[1]) * 10.0 ** SCALE.get((match[2] or "").lower(), 0)


# netlists

def read_devices(paths):
    found = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TablesError(f"no netlist at {path}")
        cell = None
        lines = []
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for number, line in enumerate(lines, start=1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
                continue
            if words[0].lower() == ".ends":
                cell = None
                continue
            if not any(word in DEVICES for word in words):
                continue
            if cell is None or len(words) < 6 or words[5] not in DEVICES or not words[0].upper().startswith("X"):
                raise TablesError(f"{path.name}: cannot read the transistor on line {number}: {line.strip()}")
            parameters = {}
            for word in words[6:]:
                key, equals, text = word.partition("=")
                if not equals:
                    raise TablesError(f"{path.name}: cannot read {word!r} on line {number}")
                parameters[key.lower()] = text
            if "w" not in parameters or "l" not in parameters:
                raise TablesError(f"{path.name}: {words[0]} has no w or no l")
            fingers = spice_number(parameters.get("ng", "1"))
            if fingers < 1 or fingers != int(fingers):
                raise TablesError(f"{path.name}: {words[0]} has ng={parameters['ng']}")
            found.append(Mos(cell, words[0], *words[1:5], words[5], spice_number(parameters["w"]) * 1e6,
                             spice_number(parameters["l"]) * 1e6, int(fingers)))
    return found


def netlists(folder):
    paths = sorted(Path(folder).glob("knit_*.spice"))
    if not paths:
        raise TablesError(f"no netlist under {folder}")
    return paths


def lengths(devices, model):
    found = sorted({round(device.length, 4) for device in devices if device.model == model})
    if not found:
        raise TablesError(f"no {model} in the netlists")
    return found


def read_corners(path):
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"no limits file at {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise TablesError(f"{path}: {error}") from None
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                  entry.get("res", "typ"), entry.get("hbt", "typ")))
        except (KeyError, TypeError, ValueError):
            raise TablesError(f"{path}: a corner lacks name, process, temp or vdd") from None
    if not corners:
        raise TablesError(f"{path}: no corner")
    return corners


# deck

def device_name(index, model):
    return f"@n.xl{index}.n{model}"


def columns(model, count):
    names = ["v(g)", "v(d)"]
    for index in range(count):
        names += [f"{device_name(index, model)}[{quantity}]" for quantity in QUANTITIES]
    return names


def deck(model, corner, device_lengths, models, output):
    # a pmos is swept with its gate and drain below a grounded source, so both sources are reversed
    plus, minus = ("g", "0") if model == "sg13_lv_nmos" else ("0", "g")
    drain_plus, drain_minus = ("d", "0") if model == "sg13_lv_nmos" else ("0", "d")
    lines = [
        f"* {model} at {corner.name}: {corner.process}, {corner.temp:g} C",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f"Vg {plus} {minus} dc 0",
        f"Vd {drain_plus} {drain_minus} dc 0",
    ]
    for index, length in enumerate(device_lengths):
        lines.append(f"Xl{index} d g 0 0 {model} w={WIDTH_UM:g}u l={length:g}u ng=1")
    saved = " ".join(columns(model, len(device_lengths)))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"dc Vg {VGS[0]:g} {VGS[1]:g} {VGS[2]:g} Vd {VDS[0]:g} {VDS[1]:g} {VDS[2]:g}",
        f"wrdata {output} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


# output

def read_output(path, model, count):
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"ngspice wrote no {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise TablesError(f"{path.name} is empty")
    header = lines[0].split()
    wanted = columns(model, count)
    if [name.lower() for name in header[1:]] != [name.lower() for name in wanted]:
        raise TablesError(f"{path.name}: unexpected columns {' '.join(header[:4])} ...")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise TablesError(f"{path.name}: line {number} holds {len(words)} values, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TablesError(f"{path.name}: cannot read line {number}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TablesError(f"{path.name} holds a NaN or infinity")

    vgs_grid, vds_grid = grid(*VGS), grid(*VDS)
    if data.shape[0] != vgs_grid.size * vds_grid.size:
        raise TablesError(f"{path.name} holds {data.shape[0]} points, not {vgs_grid.size * vds_grid.size}")
    polarity = 1.0 if model == "sg13_lv_nmos" else -1.0
    vgs = polarity * data[:, 1].reshape(vds_grid.size, vgs_grid.size)
    vds = polarity * data[:, 2].reshape(vds_grid.size, vgs_grid.size)
    if np.abs(vgs - vgs_grid[None, :]).max() > 1e-6 or np.abs(vds - vds_grid[:, None]).max() > 1e-6:
        raise TablesError(f"{path.name}: the bias points do not follow the sweep grid")

    tables = []
    for index in range(count):
        block = data[:, 3 + 4 * index:7 + 4 * index].reshape(vds_grid.size, vgs_grid.size, 4)
        tables.append(table_from(vgs_grid, vds_grid, *np.moveaxis(block, 2, 0)))
    return tables


def table_from(vgs, vds, ids, gm, gds, cgg):
    ids, gm, gds, cgg = (np.abs(array) / WIDTH_UM for array in (ids, gm, gds, cgg))
    if np.any(ids <= 0) or np.any(cgg <= 0) or np.any(gds <= 0):
        raise TablesError("a drain current, gds or cgg of zero in the sweep")
    return {
        "vgs": vgs, "vds": vds,
        "id_w": ids, "gm_w": gm, "gds_w": gds, "cgg_w": cgg,
        "gm_id": gm / ids, "gm_gds": gm / gds, "ft": gm / (2 * math.pi * cgg),
    }


def table_path(folder, corner, model, length):
    return Path(folder) / corner / f"{model}_l{length:g}.npz"


def write_table(path, table, model, corner, length):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, model=model, corner=corner.name, process=corner.process, temp=corner.temp,
             length_um=length, width_um=WIDTH_UM, **table)


def summary(table, vds=0.31, gm_id=10.0):
    """Peak gm/ID, and gm/gds and fT at gm/ID = 10, at one VDS; the gate's off end is left out."""
    row = int(np.argmin(np.abs(table["vds"] - vds)))
    on = table["vgs"] >= 0.1
    ratio = table["gm_id"][row][on]
    nearest = int(np.argmin(np.abs(ratio - gm_id)))
    return (f"at vds {table['vds'][row]:.2f} V gm/id peaks at {ratio.max():.1f} /V; at gm/id {gm_id:g}, "
            f"gm/gds {table['gm_gds'][row][on][nearest]:.0f} and ft {table['ft'][row][on][nearest] / 1e6:.1f} MHz")


# run

def run(model, corner, device_lengths, folder):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = pdk_root / "ihp-sg13g2"
    spiceinit = kit / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise TablesError(f"no ngspice setup of the kit at {spiceinit}")
    if shutil.which("ngspice") is None:
        raise TablesError("ngspice is not installed")

    work = Path(folder) / "run" / f"{corner.name}_{model}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(spiceinit, work / ".spiceinit")
    (work / "sweep.sp").write_text(deck(model, corner, device_lengths, kit / MODELS, "sweep.txt"))
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=environment,
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise TablesError(f"ngspice took longer than 300 s on {model} at {corner.name}") from None
    log = result.stdout + result.stderr
    (work / "sweep.log").write_text(log)
    errors = measure.log_errors(log)
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise TablesError(f"ngspice failed on {model} at {corner.name}: {reason}")
    return read_output(work / "sweep.txt", model, len(device_lengths))


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m knitbandgap.tables")
    parser.add_argument("--spice", default=ROOT / "spice")
    parser.add_argument("--limits", default=ROOT / "signoff/knitbandgap.limits.toml")
    parser.add_argument("--out", default=ROOT / "build/tables")
    options = parser.parse_args(arguments)

    devices = read_devices(netlists(options.spice))
    corners = read_corners(options.limits)
    for corner in corners:
        for model in DEVICES:
            device_lengths = lengths(devices, model)
            tables = run(model, corner, device_lengths, options.out)
            for length, table in zip(device_lengths, tables):
                write_table(table_path(options.out, corner.name, model, length), table, model, corner, length)
                print(f"{corner.name} {model} l={length:g}u: {summary(table)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TablesError, OSError, measure.MeasureError) as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)
