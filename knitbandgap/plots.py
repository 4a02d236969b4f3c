import csv
import io
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter

from knitbandgap import bench, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/knitbandgap.toml"
LIMITS = ROOT / "signoff/knitbandgap.limits.toml"
OUT = ROOT / "build/plots"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow_cold", "fast_hot")
STARTUP_CORNERS = ("tt", "slow_cold")
SAMPLES = 30
JOBS = 2
EXTRACTED = ("knit_npn, extracted by", "knit_res, extracted by", "knit_pair, extracted by")
STARTUP_SHOWN = 50e-6
SIZE = (6.4, 4.0)
DPI = 100
PNG_LIMIT = 80_000
WRITE = ["set wr_singlescale", "set wr_vecnames"]


class PlotError(RuntimeError):
    pass


# reading what the runs leave

def repeated(text, name):
    """Every value printed as 'name = number', in the order of the log."""
    found = []
    for line in text.splitlines():
        match = measure.VALUE_LINE.match(line)
        if match and match[1].lower() == name.lower():
            found.append(measure.number(match[2]))
    return found


def once(text, name):
    found = repeated(text, name)
    if len(found) != 1:
        raise measure.MeasureError(f"{name} is printed {len(found)} times, not once")
    return found[0]


def wrdata(path, names):
    """The columns of a wrdata file written with one scale column and the vector names on top."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise measure.MeasureError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    if [word.lower() for word in header[1:]] != [name.lower() for name in names]:
        raise measure.MeasureError(f"{path} holds {' '.join(header[1:])}, not {' '.join(names)}")
    if len(rows) < 2:
        raise measure.MeasureError(f"{path} holds fewer than two points")
    table = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise measure.MeasureError(f"{path} line {number} has {len(row)} columns, not {len(header)}")
        table.append([measure.number(word) for word in row])
    table = np.array(table)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise measure.MeasureError(f"the scale of {path} does not rise")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def at_frequency(frequencies, values, frequency):
    frequencies = measure.finite(frequencies, "the frequencies")
    values = measure.finite(values, "the curve")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise measure.MeasureError(f"{frequency:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return float(np.interp(np.log10(frequency), np.log10(frequencies), values))


def trim_sweep(text):
    """Vref in mV at the end of each code's hold, as the trim bench measures it."""
    vrefs = np.array(repeated(text, "vend")) * 1e3
    words = np.array(repeated(text, "bits"))
    if vrefs.size != len(measure.CODES) or words.size != len(measure.CODES):
        raise measure.MeasureError(f"the log holds {vrefs.size} Vref and {words.size} code readings, not 64 each")
    if np.any(np.abs(words - np.arange(64)) > 1e-6):
        raise measure.MeasureError("the trim pins did not count from 0 to 63")
    if np.any(vrefs <= 0):
        raise measure.MeasureError("a code of the sweep was not measured")
    for name, expected in (("vref_min_mv", vrefs.min()), ("vref_max_mv", vrefs.max()), ("vref_untrimmed_mv", vrefs[32])):
        if abs(once(text, name) - expected) > 1e-3:
            raise measure.MeasureError(f"{name} differs from the code readings")
    return vrefs


def samples(text, row, count):
    """{sample: (where, value)} of one row of a values.csv, which must hold samples 1 to count, each once."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise measure.MeasureError("values.csv has no row, where and value columns")
    found = {}
    for line in reader:
        if line["row"] != row:
            continue
        match = re.search(r"\bsample (\d+)$", line["where"] or "")
        if not match:
            continue
        sample = int(match[1])
        if sample in found:
            raise measure.MeasureError(f"values.csv holds sample {sample} of {row} twice")
        found[sample] = (line["where"], measure.number(line["value"] or ""))
    missing = [sample for sample in range(1, count + 1) if sample not in found]
    if missing:
        raise measure.MeasureError(f"values.csv lacks sample {missing[0]} of {row} ({len(missing)} missing)")
    if len(found) != count:
        raise measure.MeasureError(f"values.csv holds {len(found)} samples of {row}, not {count}")
    return found


def spread(values, target=measure.TARGET * 1e3):
    """Mean, sample sigma, and the index of the value farthest from the target."""
    values = measure.finite(values, "the samples")
    if values.size < 2:
        raise measure.MeasureError("a spread needs two samples or more")
    worst = int(np.argmax(np.abs(values - target)))
    return float(values.mean()), float(values.std(ddof=1)), worst


def edited(text, pattern, count, replace=None, after=()):
    """The bench's text with each line matching pattern replaced and followed by more lines.
    It must match exactly count lines, so a changed bench stops the plot."""
    lines, hits = [], 0
    for line in text.splitlines():
        if re.search(pattern, line):
            hits += 1
            lines.append(re.sub(pattern, replace, line) if replace is not None else line)
            lines.extend(after)
        else:
            lines.append(line)
    if hits != count:
        raise PlotError(f"{hits} lines of the bench match {pattern!r}, not {count}")
    return "\n".join(lines) + "\n"


# running

def corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    for name in CORNERS:
        if not isinstance(found.get(name, {}).get("vdd"), (int, float)):
            raise PlotError(f"{LIMITS.name} has no corner {name} with a supply")
    return found


def signoff(name, benches, corner_names, count=0, conditions=()):
    out = OUT / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corner_names),
               "--samples", str(count), "-j", str(JOBS), "--out", str(out.relative_to(ROOT))]
    for condition in conditions:
        command += ["--at", condition]
    log = OUT / f"{name}.log"
    print(" ".join(command), flush=True)
    with open(log, "wb") as stream:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise PlotError(f"signoff sim {' '.join(benches)} exited with {done.returncode}, see {log}")
    return out


def extracted(folder):
    text = (folder / "cells.spice").read_text()
    for label in EXTRACTED:
        if not re.search(rf"^\* {re.escape(label)}", text, re.M):
            raise PlotError(f"{folder / 'cells.spice'} does not hold '{label}'")


def run_ngspice(folder, deck, environment):
    log = folder / "run.log"
    with open(log, "wb") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise PlotError(f"ngspice exited with {done.returncode} on {deck}, see {log}")
    text = log.read_text(errors="replace")
    if errors := measure.log_errors(text):
        raise PlotError(f"ngspice reported in {log}: {errors[0]}")
    return text


def included(name):
    path = (ROOT / "benches" / name.strip("\"'")).resolve()
    if not path.is_file():
        raise PlotError(f"the bench includes {name}, which is missing")
    return path


class Own:
    """A copy of one bench with wrdata lines, at one corner, on the header and cells of a signoff run."""

    def __init__(self, bench_name, corner, source, environment, edits):
        self.bench_name, self.corner = bench_name, corner
        self.source, self.environment, self.edits = source, environment, edits
        self.folder = OUT / f"{bench_name}_{corner}"

    def deck(self):
        text = (ROOT / "benches" / f"{self.bench_name}.sp").read_text()
        body = text.split("\n", 1)[1]
        body = re.sub(r"(?m)^\.include[ \t]+(\S+)[ \t]*$", lambda match: f'.include "{included(match[1])}"', body)
        for pattern, count, replace, after in self.edits:
            body = edited(body, pattern, count, replace, after)
        return (f"* knitbandgap {self.bench_name} at {self.corner} with its curves written out\n"
                f'.include "{self.source / "header.spice"}"\n'
                f'.include "{self.source / "cells.spice"}"\n' + body)

    def __call__(self):
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        deck = self.folder / "plot.sp"
        deck.write_text(self.deck())
        print(f"ngspice {deck.relative_to(ROOT)}", flush=True)
        return run_ngspice(self.folder, deck, self.environment)


PSRR_EDITS = [(r"^let psrr_db = ", 1, None, [*WRITE, "wrdata psrr.dat psrr_db"])]
NOISE_EDITS = [(r"^noise v\(vref\) ", 1, None, ["setplot noise1", *WRITE, "wrdata noise.dat onoise_spectrum"])]
# only the ramp run (the second) is written out
STARTUP_EDITS = [(r"^(\s*)save vref ", 2, r"\1save vref vdd ", []),
                 (r"^\s*let n = length\(time\)", 1, None,
                  ["if $run eq 2", *WRITE, "wrdata startup.dat v(vdd) v(vref)", "end"])]


def parallel(tasks):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        results = {}
        try:
            for name, future in futures.items():
                results[name] = future.result()
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
    return results


# gathering

def tempco(out, table):
    curves = {}
    for name in CORNERS:
        folder = out / "spec/tempco" / name
        if not folder.is_dir():
            raise PlotError(f"no tempco run at {name} in {out}")
        extracted(folder)
        vdd = float(table[name]["vdd"])
        summary = measure.values((folder / "command.log").read_text())
        found = measure.sections((folder / "tempco.log").read_text(errors="replace"), ngspice.MARKER)
        if "end" not in found:
            raise PlotError(f"the tempco log at {name} stops before its end")
        temperatures = np.array(bench.TEMPCO_TEMPERATURES)
        vrefs = np.array([ngspice.operating_point(found, f"temp_{temperature:g}", temperature, vdd)
                          for temperature in temperatures]) * 1e3
        box = measure.box_ppm(temperatures, vrefs)
        if "box_ppm" not in summary or "code" not in summary:
            raise PlotError(f"the tempco run at {name} printed no code or box_ppm")
        if abs(box - summary["box_ppm"]) > 1e-3:
            raise PlotError(f"the box at {name} is {box:.4f} ppm/C here and {summary['box_ppm']:.4f} in the run")
        curves[name] = {"vdd": vdd, "code": int(summary["code"]), "box": box,
                        "temperatures": temperatures, "vrefs": vrefs}
    return curves


def trim(out):
    folder = out / "spec/trim/tt"
    if not folder.is_dir():
        raise PlotError(f"no trim run at tt in {out}")
    extracted(folder)
    return trim_sweep((folder / "run.log").read_text(errors="replace"))


def started(log, name):
    if ngspice.STARTED not in log:
        raise PlotError(f"the {name} run has no operating point from a start-up")


def psrr(log, folder):
    started(log, "psrr")
    frequencies, columns = wrdata(folder / "psrr.dat", ["psrr_db"])
    rejection = columns["psrr_db"]
    if frequencies[0] > 10 * 1.001 or frequencies[-1] < 1e6 * 0.999:
        raise PlotError("the supply rejection does not span 10 Hz to 1 MHz")
    at_1k = once(log, "psrr_1k_db")
    if abs(at_frequency(frequencies, rejection, 1e3) - at_1k) > 0.01:
        raise PlotError("the curve and the bench disagree at 1 kHz")
    return {"frequencies": frequencies, "db": rejection, "at_1k": at_1k}


def noise(log, folder):
    started(log, "noise")
    frequencies, columns = wrdata(folder / "noise.dat", ["onoise_spectrum"])
    density = columns["onoise_spectrum"]
    if np.any(density <= 0):
        raise PlotError("the noise density is not positive")
    return {"frequencies": frequencies, "density": density, "total": once(log, "vn_uvrms")}


def startup(log, folder):
    times, columns = wrdata(folder / "startup.dat", ["v(vdd)", "v(vref)"])
    settles = repeated(log, "settle_us")
    finals = repeated(log, "vref_final_mv")
    if len(settles) != 2 or len(finals) != 2:
        raise PlotError("the start-up log does not hold both runs")
    if "the run ended in the wrong state" in log:
        raise PlotError("a start-up run ended in the wrong state")
    return {"times": times, "vdd": columns["v(vdd)"], "vref": columns["v(vref)"],
            "settle": settles[1], "settle_held": settles[0], "final": finals[1]}


def trimmed(out):
    after = samples((out / "spec/values.csv").read_text(), "trimmed_vref", SAMPLES)
    before = []
    for sample in range(1, SAMPLES + 1):
        where, vref = after[sample]
        # signoff names a run folder after its conditions
        folder = out / "spec/trimmed" / re.sub(r"[ =]", "_", where)
        if not folder.is_dir():
            raise PlotError(f"no run folder of trimmed sample {sample}: {folder}")
        extracted(folder)
        printed = measure.values((folder / "command.log").read_text())
        if "vref_untrimmed_mv" not in printed or "vref_mv" not in printed:
            raise PlotError(f"trimmed sample {sample} printed no vref_untrimmed_mv or vref_mv")
        if abs(printed["vref_mv"] - vref) > 1e-6:
            raise PlotError(f"trimmed sample {sample} differs between its log and values.csv")
        before.append(printed["vref_untrimmed_mv"])
    return np.array(before), np.array([after[sample][1] for sample in range(1, SAMPLES + 1)])


# drawing

def figure():
    fig = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(fig)
    axes = fig.add_subplot()
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name):
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    if buffer.tell() >= PNG_LIMIT:
        raise PlotError(f"plot_{name}.png would take {buffer.tell()} bytes")
    return name, buffer.getvalue()


def draw_tempco(curves, table):
    fig, axes = figure()
    for name, curve in curves.items():
        corner = table[name]
        axes.plot(curve["temperatures"], curve["vrefs"], marker="o", markersize=3,
                  label=f"{name}, {corner['vdd']:g} V, code {curve['code']}: {curve['box']:.1f} ppm/C")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.set_title("Vref over temperature at the trimmed code (" + ", ".join(curves) + ")")
    axes.legend()
    return save(fig, "tempco")


def draw_trim(vrefs):
    fig, axes = figure()
    axes.plot(np.arange(64), vrefs, marker=".", markersize=4)
    axes.axhline(measure.TARGET * 1e3, color="grey", linewidth=0.8)
    axes.set_xlim(0, 63)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Vref (mV)")
    axes.set_title("Vref over trim code (tt, 27 C, 1.2 V)")
    return save(fig, "trim")


def draw_psrr(curve):
    fig, axes = figure()
    axes.semilogx(curve["frequencies"], curve["db"])
    axes.set_xlim(curve["frequencies"][0], curve["frequencies"][-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.set_title("Supply rejection, code 32, 5 pF on VREF (tt, 27 C, 1.2 V)")
    return save(fig, "psrr")


def draw_noise(curve):
    fig, axes = figure()
    axes.loglog(curve["frequencies"], curve["density"] * 1e6)
    axes.set_xlim(curve["frequencies"][0], curve["frequencies"][-1])
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_locator(LogLocator(subs=(2, 3, 5)))
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (\u00b5V/\u221aHz)")
    axes.set_title("Output noise density, code 32 (tt, 27 C, 1.2 V)")
    return save(fig, "noise")


def draw_startup(runs):
    fig, axes = figure()
    for (name, run), colour in zip(runs.items(), ("C0", "C1")):
        times = run["times"] * 1e6
        axes.plot(times, run["vdd"], color=colour, linestyle="--", linewidth=1, label=f"VDD, {name}")
        axes.plot(times, run["vref"], color=colour, label=f"VREF, {name}: within 1% after {run['settle']:.1f} us")
    slowest = max(run["settle"] for run in runs.values()) * 1e-6
    axes.set_xlim(0, min(max(STARTUP_SHOWN, 2 * slowest), min(run["times"][-1] for run in runs.values())) * 1e6)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Start-up from a 10 us supply ramp, code 32 (" + ", ".join(runs) + ")")
    axes.legend(loc="lower right")
    return save(fig, "startup")


def draw_trimmed(before, after):
    fig, axes = figure()
    low = np.floor(min(before.min(), after.min()))
    high = np.ceil(max(before.max(), after.max()))
    bins = np.arange(low, high + 0.25, 0.5)
    axes.hist(before, bins=bins, alpha=0.6, label="before trim, code 32")
    axes.hist(after, bins=bins, alpha=0.6, label="after trim")
    axes.set_xlabel("Vref (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Vref over {len(before)} mismatch seeds (tt, 27 C, 1.2 V)")
    axes.legend()
    return save(fig, "trimmed")


def own_runs(tempco_out):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tempco_out / "spice"), PDK="ihp-sg13g2")
    sources = {name: tempco_out / "spec/tempco" / name for name in CORNERS}
    runs = {"psrr_tt": Own("psrr", "tt", sources["tt"], environment, PSRR_EDITS),
            "noise_tt": Own("noise", "tt", sources["tt"], environment, NOISE_EDITS)}
    for name in STARTUP_CORNERS:
        runs[f"startup_{name}"] = Own("startup", name, sources[name], environment, STARTUP_EDITS)
    return runs


def simulate():
    OUT.mkdir(parents=True, exist_ok=True)

    # the tempco runs also give each corner's header and cells for the own decks
    tempco_out = signoff("tempco", ["tempco"], CORNERS)
    if not (tempco_out / "spice/.spiceinit").is_file():
        raise PlotError(f"no .spiceinit in {tempco_out / 'spice'}")
    # the longest run first
    parallel({"trim": lambda: signoff("trim", ["trim"], ["tt"]), **own_runs(tempco_out)})
    # every row of the bench at 27 C and 1.2 V, so the rows without their own conditions share the runs
    signoff("trimmed", ["trimmed"], ["tt"], SAMPLES, [f"temp={measure.ROOM:g}", f"vdd={ngspice.TRIM_VDD:g}"])


def collect(table):
    def log(name):
        return (OUT / name / "run.log").read_text(errors="replace")

    return {
        "tempco": tempco(OUT / "tempco", table),
        "trim": trim(OUT / "trim"),
        "psrr": psrr(log("psrr_tt"), OUT / "psrr_tt"),
        "noise": noise(log("noise_tt"), OUT / "noise_tt"),
        "startup": {name: startup(log(f"startup_{name}"), OUT / f"startup_{name}") for name in STARTUP_CORNERS},
        "trimmed": trimmed(OUT / "trimmed"),
    }


def draw(data, table):
    return [draw_tempco(data["tempco"], table), draw_trim(data["trim"]), draw_psrr(data["psrr"]),
            draw_noise(data["noise"]), draw_startup(data["startup"]), draw_trimmed(*data["trimmed"])]


def summary(data):
    for name, curve in data["tempco"].items():
        yield (f"tempco {name}: code {curve['code']}, box {curve['box']:.2f} ppm/C, "
               f"Vref {curve['vrefs'].min():.3f} to {curve['vrefs'].max():.3f} mV")
    sweep = data["trim"]
    yield (f"trim tt: Vref {sweep.min():.2f} to {sweep.max():.2f} mV, code 32 at {sweep[32]:.2f} mV, "
           f"steps {np.min(-np.diff(sweep)):.3f} to {np.max(-np.diff(sweep)):.3f} mV")
    rejection = data["psrr"]
    lowest = int(np.argmin(rejection["db"]))
    yield (f"psrr tt: {rejection['at_1k']:.2f} dB at 1 kHz, lowest {rejection['db'][lowest]:.2f} dB "
           f"at {rejection['frequencies'][lowest]:.4g} Hz")
    density = data["noise"]
    at_10, at_1k = (at_frequency(density["frequencies"], density["density"], frequency) for frequency in (10, 1e3))
    yield (f"noise tt: {at_10 * 1e9:.0f} nV/rtHz at 10 Hz, {at_1k * 1e9:.0f} nV/rtHz at 1 kHz, "
           f"{density['total']:.2f} uVrms from 10 Hz to 10 kHz")
    for name, run in data["startup"].items():
        yield (f"startup {name}: within 1% {run['settle']:.2f} us after the ramp starts "
               f"({run['settle_held']:.2f} us after a held release), final Vref {run['final']:.2f} mV")
    for label, values in zip(("before trim", "after trim"), data["trimmed"]):
        mean, sigma, worst = spread(values)
        yield (f"trimmed tt {label}: mean {mean:.3f} mV, sigma {sigma:.3f} mV, "
               f"worst sample {worst + 1} at {values[worst]:.3f} mV")


def main():
    try:
        table = corners()
        simulate()
        data = collect(table)
        # every run is read before the first picture is written
        pictures = draw(data, table)
        for name, picture in pictures:
            (DOC / f"plot_{name}.png").write_bytes(picture)
    except (PlotError, ngspice.BenchError, ValueError, OSError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    for line in summary(data):
        print(line)
    print("wrote " + ", ".join(f"doc/plot_{name}.png" for name, _ in pictures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
