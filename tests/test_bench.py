import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from knitbandgap import bench

ROOT = Path(__file__).resolve().parent.parent
ROOM = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"

# stands in for ngspice and prints the log prepared for its deck
FAKE = """#!/bin/sh
echo "$(pwd -P) $*" >> "$FAKE_LOGS/calls"
cat "$FAKE_LOGS/${2%.sp}.log" || exit 3
exit "${FAKE_STATUS:-0}"
"""


def operating_point(vref, vsup):
    return [ROOM, "", "No. of Data Rows : 1", f"v(vref) = {vref:.10e}", f"v(vsup) = {vsup:.10e}"]


def table(scale, points, vrefs, vsup, analysis=ROOM):
    header = f"Index   {scale:<16}v(vref)         v(vsup)         "
    rule = "-" * 80
    lines = [analysis, "", f"No. of Data Rows : {len(points)}", "                  * knitbandgap",
             "                  DC transfer characteristic  Fri Dec 25 10:36:07  2026", rule, header, rule]
    for index, (point, vref) in enumerate(zip(points, vrefs)):
        if index and index % 55 == 0:
            lines += ["\f", header, rule]
        lines.append(f"{index}\t{point:.10e}\t{vref:.10e}\t{vsup:.10e}\t")
    return lines


def log(*steps, end=True):
    lines = ["", "Note: No compatibility mode selected!", "", "Circuit: * knitbandgap", ""]
    for name, body in steps:
        lines += [f"knit_step {name}", *body]
    if end:
        lines += ["knit_step end", "Note: Simulation executed from .control section "]
    return "\n".join(lines) + "\n"


CODES = np.arange(64.0)


def search_log(vrefs, **options):
    return log(("codes", table("v-sweep", CODES, vrefs, 1.2, **options)))


class Rig:
    def __init__(self, folder, monkeypatch):
        self.logs = folder / "logs"
        self.run = folder / "run"
        binaries = folder / "bin"
        for path in (self.logs, self.run, binaries):
            path.mkdir()
        fake = binaries / "ngspice"
        fake.write_text(FAKE)
        fake.chmod(0o755)
        (folder / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
        (folder / "cells.spice").write_text("* cells\n")

        self.environment = {
            "PATH": f"{binaries}{os.pathsep}{os.environ['PATH']}",
            "FAKE_LOGS": str(self.logs),
            "SIGNOFF_DIR": str(self.run),
            "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_VDD": "1.2",
        }
        for name, value in self.environment.items():
            monkeypatch.setenv(name, value)
        monkeypatch.delenv("FAKE_STATUS", raising=False)

    def prepare(self, **logs):
        for name, text in logs.items():
            (self.logs / f"{name}.log").write_text(text)

    def calls(self):
        path = self.logs / "calls"
        return path.read_text().splitlines() if path.exists() else []

    def deck(self, name):
        return (self.run / f"{name}.sp").read_text()


@pytest.fixture
def rig(tmp_path, monkeypatch):
    return Rig(tmp_path, monkeypatch)


def run(name, capsys):
    status = bench.main([name])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"stray output line: {line!r}"
        found[match[1]] = float(match[2])
    return found


# trimmed

FALLING = 0.625 - 0.0008 * CODES
RISING = 0.575 + 0.0008 * CODES


@pytest.mark.parametrize("vrefs, before", [(FALLING, -0.6), (RISING, 0.6)])
def test_trimmed_known_answer(rig, capsys, vrefs, before):
    rig.prepare(search=search_log(vrefs), trimmed=log(("check", operating_point(vrefs[31] + 1e-6, 1.2))))
    status, out, err = run("trimmed", capsys)
    assert status == 0, err
    found = figures(out)
    assert list(found) == ["code", "vref_untrimmed_mv", "offset_before_mv", "vref_mv", "offset_after_mv"]
    assert found["code"] == 31
    assert found["vref_untrimmed_mv"] == pytest.approx(600 + before, abs=1e-6)
    assert found["offset_before_mv"] == pytest.approx(before, abs=1e-6)
    assert found["vref_mv"] == pytest.approx(vrefs[31] * 1e3 + 1e-3, abs=1e-6)
    assert found["offset_after_mv"] == pytest.approx((vrefs[31] - 0.6) * 1e3 + 1e-3, abs=1e-6)


def test_trimmed_decks(rig, capsys):
    rig.prepare(search=search_log(FALLING), trimmed=log(("check", operating_point(FALLING[31], 1.2))))
    status, _, err = run("trimmed", capsys)
    assert status == 0, err
    assert rig.calls() == [f"{rig.run.resolve()} -b search.sp", f"{rig.run.resolve()} -b trimmed.sp"]

    search = rig.deck("search").splitlines()
    header = search.index(f'.include "{rig.environment["SIGNOFF_HEADER"]}"')
    assert search[header + 1] == ".param vdd=1.2"
    assert f'.include "{rig.environment["SIGNOFF_NETLIST"]}"' in search
    assert f'.include "{ROOT / "benches/fixture.sp"}"' in search
    assert f'.include "{ROOT / "spice/knit_core.spice"}"' in search
    assert f'.include "{ROOT / "spice/knitbandgap.spice"}"' in search
    assert "Vsup vsup 0 {vdd}" in search
    assert ".param code=32" in search
    assert search.index("option temp=27") < search.index("dc vcode 0 63 1")
    assert ".param code=31" in rig.deck("trimmed").splitlines()


@pytest.mark.parametrize("shift", [3e-6, -3e-6])
def test_trimmed_other_mismatch_draw_fails(rig, capsys, shift):
    rig.prepare(search=search_log(FALLING), trimmed=log(("check", operating_point(FALLING[31] + shift, 1.2))))
    status, out, err = run("trimmed", capsys)
    assert status == 1
    assert out == ""
    assert "differ" in err


def test_ngspice_exit_status_fails(rig, capsys, monkeypatch):
    rig.prepare(search=search_log(FALLING), trimmed=log(("check", operating_point(FALLING[31], 1.2))))
    monkeypatch.setenv("FAKE_STATUS", "1")
    status, out, err = run("trimmed", capsys)
    assert status == 1
    assert out == ""
    assert "exited with 1" in err


def test_ngspice_exit_status_fails_from_the_command_line(rig):
    rig.prepare(search=search_log(FALLING), trimmed=log(("check", operating_point(FALLING[31], 1.2))))
    environment = os.environ | {"FAKE_STATUS": "1", "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "knitbandgap.bench", "trimmed"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_command_line_prints_figures(rig):
    rig.prepare(search=search_log(FALLING), trimmed=log(("check", operating_point(FALLING[31], 1.2))))
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "knitbandgap.bench", "trimmed"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["code"] == 31


def broken_search_logs():
    good = search_log(FALLING)
    nan = FALLING.copy()
    nan[5] = np.nan
    missing = log(("codes", [ROOM, "Warning from checkvalid: vector vref is not available or has zero length."]))
    return {
        "truncated": good[:good.index("\n40\t")] + "\n",
        "short table": good.replace("No. of Data Rows : 64", "No. of Data Rows : 65"),
        "nan": search_log(nan),
        "missing vector": missing,
        "wrong temperature": search_log(FALLING, analysis=ROOM.replace("27.000000 and", "85.000000 and")),
        "error line": good.replace("knit_step end", "Error: no such vector v(vref)\nknit_step end"),
        "garbled": good.replace("6.0020000000e-01", "6.00200000-01"),
    }


@pytest.mark.parametrize("broken", sorted(broken_search_logs()))
def test_broken_search_fails(rig, capsys, broken):
    rig.prepare(search=broken_search_logs()[broken], trimmed=log(("check", operating_point(FALLING[31], 1.2))))
    status, out, _ = run("trimmed", capsys)
    assert status == 1
    assert out == ""


def test_log_that_stops_early_fails(rig, capsys):
    rig.prepare(search=search_log(FALLING), trimmed=log(("check", operating_point(FALLING[31], 1.2)), end=False))
    status, out, err = run("trimmed", capsys)
    assert status == 1
    assert out == ""
    assert "stops before" in err


def test_search_with_codes_skipped_fails(rig, capsys):
    rig.prepare(search=log(("codes", table("v-sweep", CODES[::2], FALLING[::2], 1.2))),
                trimmed=log(("check", operating_point(FALLING[30], 1.2))))
    status, out, err = run("trimmed", capsys)
    assert status == 1
    assert "other points" in err


def test_check_at_the_wrong_supply_fails(rig, capsys):
    rig.prepare(search=search_log(FALLING), trimmed=log(("check", operating_point(FALLING[31], 1.08))))
    status, out, err = run("trimmed", capsys)
    assert status == 1
    assert "1.08 V" in err


def test_missing_header_fails(rig, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(rig.run / "nothing.spice"))
    status, out, err = run("trimmed", capsys)
    assert status == 1
    assert "SIGNOFF_HEADER" in err
    assert rig.calls() == []


def test_unset_folder_fails(rig, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    status, _, err = run("trimmed", capsys)
    assert status == 1
    assert "SIGNOFF_DIR" in err


# tempco

TEMPS = np.arange(0.0, 86.0)


def test_tempco_known_answer(rig, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    vrefs = FALLING[31] * (1 + 20e-6 * (TEMPS - 27))
    rig.prepare(search=search_log(FALLING), tempco=log(
        ("check", operating_point(FALLING[31], 1.2)),
        ("temps", table("temp-sweep", TEMPS, vrefs, 1.08))))
    status, out, err = run("tempco", capsys)
    assert status == 0, err
    found = figures(out)
    assert list(found) == ["code", "box_ppm", "vref_min_mv", "vref_max_mv"]
    assert found["code"] == 31
    assert found["box_ppm"] == pytest.approx(20.0, rel=1e-6)
    assert found["vref_min_mv"] == pytest.approx(600.2 * (1 - 20e-6 * 27), abs=1e-6)
    assert found["vref_max_mv"] == pytest.approx(600.2 * (1 + 20e-6 * 58), abs=1e-6)

    control = rig.deck("tempco").splitlines()
    assert control.index("alter vsup dc = 1.08") < control.index("dc temp 0 85 1")


def test_tempco_supply_not_applied_fails(rig, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    rig.prepare(search=search_log(FALLING), tempco=log(
        ("check", operating_point(FALLING[31], 1.2)),
        ("temps", table("temp-sweep", TEMPS, FALLING[31] + 0 * TEMPS, 1.2))))
    status, out, err = run("tempco", capsys)
    assert status == 1
    assert out == ""
    assert "1.32 V" in err


def test_tempco_sweep_missing_fails(rig, capsys):
    rig.prepare(search=search_log(FALLING), tempco=log(("check", operating_point(FALLING[31], 1.2))))
    status, out, err = run("tempco", capsys)
    assert status == 1
    assert "temps" in err


# envelope

COARSE = np.arange(0.0, 90.0, 5.0)


def envelope_log(room, sweeps):
    steps = [("check", operating_point(room[1.2], 1.2))]
    for vdd in (1.08, 1.2, 1.32):
        if vdd != 1.2:
            steps.append((f"room_{vdd:g}", operating_point(room[vdd], vdd)))
        steps.append((f"temps_{vdd:g}", table("temp-sweep", COARSE, sweeps[vdd], vdd)))
    return log(*steps)


def flat(value):
    return np.full(COARSE.shape, value)


@pytest.mark.parametrize("worst, expected", [
    ({1.32: (0, -1.3e-3)}, (1.3, 1.32, 0.0)),
    ({1.08: (17, +1.7e-3), 1.32: (0, -1.3e-3)}, (1.7, 1.08, 85.0)),
    ({1.08: (0, -1.7e-3), 1.32: (17, +1.3e-3)}, (1.7, 1.08, 0.0)),
    ({1.08: ("room", -2.2e-3), 1.32: (0, 1.3e-3)}, (2.2, 1.08, 27.0)),
    ({1.32: ("room", -2.2e-3), 1.08: (0, 1.3e-3)}, (2.2, 1.32, 27.0)),
])
def test_envelope_known_answer(rig, capsys, worst, expected):
    room = {vdd: 0.6002 for vdd in (1.08, 1.2, 1.32)}
    sweeps = {vdd: flat(0.6001) for vdd in (1.08, 1.2, 1.32)}
    for vdd, (where, error) in worst.items():
        if where == "room":
            room[vdd] = 0.6 + error
        else:
            sweeps[vdd][where] = 0.6 + error
    rig.prepare(search=search_log(FALLING), envelope=envelope_log(room, sweeps))
    status, out, err = run("envelope", capsys)
    assert status == 0, err
    found = figures(out)
    assert list(found) == ["code", "error_max_mv", "worst_vdd", "worst_temp"]
    assert found["code"] == 31
    assert (found["error_max_mv"], found["worst_vdd"], found["worst_temp"]) == pytest.approx(expected, abs=1e-6)


def test_envelope_decks(rig, capsys):
    room = {vdd: 0.6002 for vdd in (1.08, 1.2, 1.32)}
    sweeps = {vdd: flat(0.6001) for vdd in (1.08, 1.2, 1.32)}
    rig.prepare(search=search_log(FALLING), envelope=envelope_log(room, sweeps))
    status, _, err = run("envelope", capsys)
    assert status == 0, err
    control = rig.deck("envelope").splitlines()
    for vdd in ("1.08", "1.2", "1.32"):
        alter = control.index(f"alter vsup dc = {vdd}")
        assert alter < control.index(f"echo knit_step temps_{vdd}")
        assert control[control.index(f"echo knit_step temps_{vdd}") + 1] == "dc temp 0 85 5"


def test_envelope_room_point_missing_fails(rig, capsys):
    sweeps = {vdd: flat(0.6001) for vdd in (1.08, 1.2, 1.32)}
    text = envelope_log({vdd: 0.6002 for vdd in (1.08, 1.2, 1.32)}, sweeps)
    text = text.replace("knit_step room_1.32", "knit_step room_1.3")
    rig.prepare(search=search_log(FALLING), envelope=text)
    status, out, err = run("envelope", capsys)
    assert status == 1
    assert out == ""
    assert "room_1.32" in err
