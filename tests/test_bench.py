import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from knitbandgap import bench, model, trim

ROOT = Path(__file__).resolve().parent.parent
OPTRAN = "optran 0 0 0 100n 40u 10u"

# stands in for ngspice: it reads the trim code and the control section of the deck and
# prints each operating point from the test's Vref(code, temp, vdd, deck), then applies the
# test's edits to the log of one step ("*" is the whole log)
FAKE = """#!{python} -S
import json, math, os, re, sys
from pathlib import Path

config = json.loads(Path(os.environ["FAKE_CONFIG"]).read_text())
with open(os.environ["FAKE_CALLS"], "a") as calls:
    calls.write(os.getcwd() + " " + " ".join(sys.argv[1:]) + "\\n")
path = Path(sys.argv[-1])
deck = path.stem
text = path.read_text()

code = re.search(r"^\\.param code=(\\d+)$", text, re.M)
vdd = re.search(r"^\\.param vdd=(\\S+)$", text, re.M)
control = text.split("\\n.control\\n", 1)[1].split("\\n.endc\\n", 1)[0].splitlines()

blocks = [["*", "", "Note: No compatibility mode selected!", "", "", "Circuit: " + text.splitlines()[0], ""]]
lines = blocks[-1]
temp, supply, optran, vref = 27.0, float(vdd[1]), False, None
for command in control:
    words = command.split()
    if command == "{optran}" or re.fullmatch(r"optran 0 0 0 (50n 40u 10u|20n 40u 10u|100n 40u 0)", command):
        optran = True
    elif match := re.fullmatch(r"option temp=(\\S+)", command):
        temp = float(match[1])
    elif match := re.fullmatch(r"alter vsup dc = (\\S+)", command):
        supply = float(match[1])
    elif words[:2] == ["echo", "knit_step"] and len(words) == 3:
        blocks.append([words[2], "knit_step " + words[2]])
        lines = blocks[-1]
    elif command == "op":
        if code is None:
            lines.append("Error: undefined parameter code")
            continue
        lines += ["Doing analysis at TEMP = %f and TNOM = 27.000000" % temp, "", "Using KLU as Direct Linear Solver"]
        if optran:
            lines += ["Note: Transient op started", "Note: Ramptime enabled", "Note: Transient op finished successfully"]
        else:
            lines += ["Note: Starting source stepping", "Note: Source stepping completed"]
        lines += ["", "No. of Data Rows : 1"]
        scope = dict(code=int(code[1]), temp=temp, vdd=supply, deck=deck, math=math, nan=float("nan"))
        vref = float(eval(config["vref"], scope))
    elif words[:1] == ["print"]:
        for vector in words[1:]:
            found = dict(zip(("v(vref)", "v(vsup)"), (vref, supply)))
            if vref is None or vector not in found:
                lines.append("Error: no such vector " + vector)
            else:
                lines.append("%s = %.10e" % (vector, found[vector]))
    else:
        lines.append(words[0] + ": no such command available in ngspice")
lines.append("Note: Simulation executed from .control section ")

log = {{block[0]: "\\n".join(block[1:]) + "\\n" for block in blocks}}
for where, step, pattern, replacement in config["edits"]:
    if where == deck:
        if step == "*":
            log = {{"*": "".join(log.values())}}
        log[step] = re.sub(pattern, replacement, log[step], count=1)
sys.stdout.write("".join(log.values()))
sys.exit(config["status"].get(deck, 0))
"""

# Vref falls 0.8 mV a code from 625 mV, so code 31 (600.2 mV) is nearest
FALLING = "0.625 - 0.0008 * code"
SEARCHED = ["code_32", "code_31"]


class Rig:
    def __init__(self, folder, monkeypatch):
        self.run = folder / "run"
        binaries = folder / "bin"
        for path in (self.run, binaries):
            path.mkdir()
        fake = binaries / "ngspice"
        fake.write_text(FAKE.format(python=sys.executable, optran=OPTRAN))
        fake.chmod(0o755)
        (folder / "header.spice").write_text(".temp 27\n")
        (folder / "cells.spice").write_text("* cells\n")
        self.config = folder / "fake.json"
        self.calls_file = folder / "calls"

        self.environment = {
            "PATH": f"{binaries}{os.pathsep}{os.environ['PATH']}",
            "FAKE_CONFIG": str(self.config),
            "FAKE_CALLS": str(self.calls_file),
            "SIGNOFF_DIR": str(self.run),
            "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_VDD": "1.2",
        }
        for name, value in self.environment.items():
            monkeypatch.setenv(name, value)
        self.model(FALLING)

    def model(self, vref, edits=(), status=None):
        self.config.write_text(json.dumps({"vref": vref, "edits": list(edits), "status": status or {}}))

    def calls(self):
        return self.calls_file.read_text().splitlines() if self.calls_file.exists() else []

    def decks(self):
        return [call.split()[-1].removesuffix(".sp") for call in self.calls()]

    def deck(self, name):
        return (self.run / f"{name}.sp").read_text().splitlines()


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


def control(lines):
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def steps(lines):
    return [line.split()[2] for line in control(lines) if line.startswith("echo knit_step ")]


# trim search

def test_trimmed_known_answer(rig, capsys):
    status, out, err = run("trimmed", capsys)
    assert status == 0, err
    found = figures(out)
    assert list(found) == ["code", "vref_untrimmed_mv", "offset_before_mv", "vref_mv", "offset_after_mv",
                           "tool_code", "tool_code_distance", "tool_predicted_mv", "tool_residual_mv"]
    assert found["code"] == 31
    assert found["vref_untrimmed_mv"] == pytest.approx(599.4, abs=1e-6)
    assert found["offset_before_mv"] == pytest.approx(-0.6, abs=1e-6)
    assert found["vref_mv"] == pytest.approx(600.2, abs=1e-6)
    assert found["offset_after_mv"] == pytest.approx(0.2, abs=1e-6)
    # the trim tool picks the same code from the same reading, so no further run
    assert found["tool_code"] == 31
    assert found["tool_code_distance"] == 0
    assert found["tool_residual_mv"] == pytest.approx(0.2, abs=1e-6)
    assert rig.decks() == SEARCHED


@pytest.mark.parametrize("centre, code, decks", [
    # 600 mV between codes 20 and 21, nearer one side, then the other
    (20.3, 20, ["code_32", "code_20", "code_21"]),
    (20.7, 21, ["code_32", "code_21", "code_20"]),
    # exactly 600 mV at a tried code counts as at or above
    (20.0, 20, ["code_32", "code_20", "code_21"]),
    # every code above 600 mV, and every code below it
    (70.0, 63, ["code_32", "code_63"]),
    (-5.0, 0, ["code_32", "code_0"]),
    # untrimmed part already nearest at code 32
    (32.2, 32, ["code_32", "code_33"]),
    (31.8, 32, ["code_32", "code_31"]),
])
def test_trimmed_search_order(rig, capsys, centre, code, decks):
    rig.model(f"0.6 + 0.0008 * ({centre} - code)")
    status, out, err = run("trimmed", capsys)
    assert status == 0, err
    found = figures(out)
    assert found["code"] == code
    assert found["vref_mv"] == pytest.approx(600 + 0.8 * (centre - code), abs=1e-6)
    assert found["offset_after_mv"] == pytest.approx(0.8 * (centre - code), abs=1e-6)
    assert found["vref_untrimmed_mv"] == pytest.approx(600 + 0.8 * (centre - 32), abs=1e-6)
    # the search's runs first, then the trim tool's code where the search did not try it
    tool = int(found["tool_code"])
    assert rig.decks() == decks + ([] if f"code_{tool}" in decks else [f"code_{tool}"])
    assert found["tool_code_distance"] == abs(tool - code)
    assert found["tool_residual_mv"] == pytest.approx(abs(0.8 * (centre - tool)), abs=1e-6)


def test_trim_tool_against_the_search_on_its_own_curve(rig, capsys):
    # a part 1% above the nominal model at every code: the tool must land where the search does
    parameters = model.read_parameters(trim.NOMINAL)
    curve = [1.01 * model.vref(parameters, code, 27.0, 1.2) for code in range(64)]
    rig.model(f"{curve}[code]")
    status, out, err = run("trimmed", capsys)
    assert status == 0, err
    found = figures(out)
    assert found["tool_code"] == found["code"]
    assert found["tool_residual_mv"] == pytest.approx(abs(found["offset_after_mv"]), abs=1e-9)
    assert found["tool_predicted_mv"] == pytest.approx(found["vref_mv"], abs=1e-6)


def test_trim_tool_off_the_search_is_reported(rig, capsys):
    # a curve twice as steep as the ladder's: the tool, expecting the ladder's steps, goes about
    # twice as far from code 32 as the search
    rig.model("0.6 + 0.0016 * (40 - code)")
    status, out, err = run("trimmed", capsys)
    assert status == 0, err
    found = figures(out)
    assert found["code"] == 40
    assert found["tool_code"] == 48
    assert found["tool_code_distance"] == 8
    assert found["tool_residual_mv"] == pytest.approx(12.8, abs=1e-6)


def test_trimmed_uneven_steps(rig, capsys):
    # a bent trim curve, so the bit that stays set is not where a straight line would put it
    rig.model("0.6205 - 0.0005 * code - 0.00002 * code ** 2")
    status, out, err = run("trimmed", capsys)
    assert status == 0, err
    found = figures(out)
    assert found["code"] == 22
    assert found["vref_mv"] == pytest.approx(599.82, abs=1e-6)
    assert found["vref_untrimmed_mv"] == pytest.approx(584.02, abs=1e-6)
    # the nominal step predicts code 12, and the walk climbs from there; the trim tool, which
    # expects the ladder's straight steps, then asks for code 11
    assert rig.decks() == ["code_32"] + [f"code_{code}" for code in range(12, 23)] + ["code_11"]
    assert found["tool_code"] == 11


def test_trimmed_decks(rig, capsys):
    status, _, err = run("trimmed", capsys)
    assert status == 0, err
    assert rig.calls() == [f"{rig.run.resolve()} -b {name}.sp" for name in SEARCHED]

    for name in SEARCHED:
        deck = rig.deck(name)
        header = deck.index(f'.include "{rig.environment["SIGNOFF_HEADER"]}"')
        assert deck[header + 1] == ".param vdd=1.2"
        assert f'.include "{rig.environment["SIGNOFF_NETLIST"]}"' in deck
        for path in ("benches/pins.sp", "benches/fixture.sp", "spice/knit_core.spice", "spice/knitbandgap.spice"):
            assert f'.include "{ROOT / path}"' in deck
        assert "Vsup vsup 0 {vdd}" in deck
        assert f".param code={name.removeprefix('code_')}" in deck
        assert control(deck) == [OPTRAN, "option temp=27", "alter vsup dc = 1.2", "echo knit_step check", "op",
                                 "print v(vref) v(vsup)", "echo knit_step end"]


def test_command_line_prints_figures(rig):
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "knitbandgap.bench", "trimmed"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["code"] == 31


def test_ngspice_exit_status_fails_from_the_command_line(rig):
    rig.model(FALLING, status={"code_31": 3})
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "knitbandgap.bench", "trimmed"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "exited with 3" in done.stderr


# tempco

TEMPCO = [0, 10, 20, 27, 35, 45, 55, 65, 75, 85]


def parabola(top, curvature=1e-7):
    # zero at 27 C so that the search and the check step see the trim line alone
    return f"{curvature} * (({27 - top}) ** 2 - (temp - {top}) ** 2)"


@pytest.mark.parametrize("top", [40, 45])
def test_tempco_known_answer(rig, capsys, monkeypatch, top):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    rig.model(f"{FALLING} + 0.01 * (vdd - 1.2) + {parabola(top)}")
    status, out, err = run("tempco", capsys)
    assert status == 0, err
    found = figures(out)
    assert list(found) == ["code", "box_ppm", "vref_min_mv", "vref_max_mv"]
    assert found["code"] == 31

    # 599.0 mV at 27 C and 1.08 V, top of the parabola at the listed point nearest it
    room = 0.5990
    vrefs = [room + 1e-7 * ((27 - top) ** 2 - (temp - top) ** 2) for temp in TEMPCO]
    assert found["vref_min_mv"] == pytest.approx(min(vrefs) * 1e3, abs=1e-6)
    assert found["vref_max_mv"] == pytest.approx(max(vrefs) * 1e3, abs=1e-6)
    assert found["box_ppm"] == pytest.approx((max(vrefs) - min(vrefs)) / (room * 85) * 1e6, rel=1e-6)
    expected = {40: (-185.6e-6, 14.4e-6), 45: (-170.1e-6, 32.4e-6)}[top]
    assert found["vref_min_mv"] == pytest.approx((room + expected[0]) * 1e3, abs=1e-6)
    assert found["vref_max_mv"] == pytest.approx((room + expected[1]) * 1e3, abs=1e-6)


def test_tempco_linear_drift(rig, capsys):
    rig.model(f"{FALLING} + 0.6002 * 20e-6 * (temp - 27)")
    status, out, err = run("tempco", capsys)
    assert status == 0, err
    found = figures(out)
    assert found["box_ppm"] == pytest.approx(20.0, rel=1e-6)
    assert found["vref_min_mv"] == pytest.approx(600.2 * (1 - 20e-6 * 27), abs=1e-6)
    assert found["vref_max_mv"] == pytest.approx(600.2 * (1 + 20e-6 * 58), abs=1e-6)


def test_tempco_deck(rig, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    status, _, err = run("tempco", capsys)
    assert status == 0, err
    assert rig.decks() == [*SEARCHED, "tempco"]
    deck = rig.deck("tempco")
    assert ".param code=31" in deck
    expected = [OPTRAN, "option temp=27", "alter vsup dc = 1.2", "echo knit_step check", "op", "print v(vref) v(vsup)"]
    for temp in TEMPCO:
        expected += [f"option temp={temp}", "alter vsup dc = 1.32", f"echo knit_step temp_{temp}", "op",
                     "print v(vref) v(vsup)"]
    assert control(deck) == [*expected, "echo knit_step end"]


def test_tempco_without_corner_supply_fails(rig, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    status, out, err = run("tempco", capsys)
    assert status == 1
    assert out == ""
    assert "SIGNOFF_VDD" in err


# envelope

SUPPLIES = [1.08, 1.2, 1.32]
ENVELOPE = [0, 15, 27, 45, 65, 85]


@pytest.mark.parametrize("extra, expected", [
    # supply slope one way and the other, drift one way and the other
    ("0.01 * (vdd - 1.2) + 1e-6 * (temp - 27)", (1.458, 1.32, 85.0)),
    ("-0.01 * (vdd - 1.2) + 1e-6 * (temp - 27)", (1.458, 1.08, 85.0)),
    ("0.01 * (vdd - 1.2) - 1e-6 * (temp - 27)", (1.427, 1.32, 0.0)),
    ("-0.01 * (vdd - 1.2) - 1e-6 * (temp - 27)", (1.427, 1.08, 0.0)),
    # a sag at both ends of the supply puts the worst point below the target
    ("0.01 * (vdd - 1.2) - 0.2 * (vdd - 1.2) ** 2 - 2e-6 * (temp == 65)", (3.882, 1.08, 65.0)),
    ("-0.01 * (vdd - 1.2) - 0.2 * (vdd - 1.2) ** 2 - 2e-6 * (temp == 65)", (3.882, 1.32, 65.0)),
    # a single point off, away from the corners
    ("(0.0025 if (vdd, temp) == (1.32, 45) else 0)", (2.7, 1.32, 45.0)),
    ("(-0.0031 if (vdd, temp) == (1.08, 15) else 0)", (2.9, 1.08, 15.0)),
    ("(0.0025 if (vdd, temp) == (1.2, 65) else 0)", (2.7, 1.2, 65.0)),
])
def test_envelope_known_answer(rig, capsys, extra, expected):
    rig.model(f"{FALLING} + {extra}")
    status, out, err = run("envelope", capsys)
    assert status == 0, err
    found = figures(out)
    assert list(found) == ["code", "error_max_mv", "worst_vdd", "worst_temp"]
    assert found["code"] == 31
    assert (found["error_max_mv"], found["worst_vdd"], found["worst_temp"]) == pytest.approx(expected, abs=1e-6)


def test_envelope_deck(rig, capsys):
    status, _, err = run("envelope", capsys)
    assert status == 0, err
    assert rig.decks() == [*SEARCHED, "envelope"]
    deck = rig.deck("envelope")
    assert ".param code=31" in deck
    expected = [OPTRAN, "option temp=27", "alter vsup dc = 1.2", "echo knit_step check", "op", "print v(vref) v(vsup)"]
    for vdd in SUPPLIES:
        for temp in ENVELOPE:
            expected += [f"option temp={temp}", f"alter vsup dc = {vdd}", f"echo knit_step at_{vdd}_{temp}", "op",
                         "print v(vref) v(vsup)"]
    assert control(deck) == [*expected, "echo knit_step end"]


# the check step against the search

@pytest.mark.parametrize("name", ["tempco", "envelope"])
@pytest.mark.parametrize("shift", [3e-6, -3e-6])
def test_other_mismatch_draw_fails(rig, capsys, name, shift):
    rig.model(f"{FALLING} + ({shift} if deck == '{name}' else 0)")
    status, out, err = run(name, capsys)
    assert status == 1
    assert out == ""
    assert "differ" in err


@pytest.mark.parametrize("name", ["tempco", "envelope"])
@pytest.mark.parametrize("shift", [1.5e-6, -1.5e-6])
def test_same_draw_within_tolerance_passes(rig, capsys, name, shift):
    rig.model(f"{FALLING} + ({shift} if deck == '{name}' else 0)")
    status, out, err = run(name, capsys)
    assert status == 0, err
    assert figures(out)["code"] == 31


# broken runs

# the step and the temperature and supply it runs at, in one deck of each bench
TARGETS = {
    "trimmed": ("code_31", "check", "27", "1.2"),
    "tempco": ("tempco", "temp_85", "85", "1.32"),
    "envelope": ("envelope", "at_1.08_45", "45", "1.08"),
}


def faults(step, temp, vdd):
    analysis = f"TEMP = {float(temp):f}"
    return {
        "error line": ("*", "knit_step end", "Error: no such vector v(vref)\nknit_step end", "ngspice reported"),
        "transient op failed": ("*", "\nknit_step ", "\nWarning: Transient op failed, retrying\nknit_step ",
                                "Transient op failed"),
        "missing step": (step, f"knit_step {step}\n", f"knit_step {step}x\n", f"no step {step}"),
        "wrong temperature": (step, analysis, f"TEMP = {float(temp) + 1:f}", f"did not run at {temp} C"),
        "second analysis": (step, f"Doing analysis at {analysis}", f"Doing analysis at {analysis}\n" * 2,
                            f"did not run at {temp} C"),
        "wrong supply": (step, r"v\(vsup\) = \S+", "v(vsup) = 1.2500000000e+00", f"ran at 1.25 V, not {vdd} V"),
        "supply slightly off": (step, r"v\(vsup\) = \S+", f"v(vsup) = {float(vdd) + 1e-6:.10e}", f"not {vdd} V"),
        "no start-up": (step, "Note: Transient op finished successfully\n", "", "from a start-up"),
        "stops early": ("*", r"knit_step end[\s\S]*", "", "stops before"),
        "nan": (step, r"v\(vref\) = \S+", "v(vref) = nan", "not a number"),
        "garbled": (step, r"v\(vref\) = (\S+)e-01", r"v(vref) = \g<1>-01", "not a number"),
        "no vref": (step, r"v\(vref\) = \S+\n", "", "no line 'v(vref)"),
        "step twice": (step, r"(knit_step \S+\n)", r"\g<1>knit_step end\n", "twice"),
    }


CASES = [(name, fault) for name in TARGETS for fault in faults(*TARGETS["trimmed"][1:])]


@pytest.mark.parametrize("name, fault", CASES)
def test_broken_run_fails(rig, capsys, monkeypatch, name, fault):
    deck, step, temp, vdd = TARGETS[name]
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    where, pattern, replacement, message = faults(step, temp, vdd)[fault]
    rig.model(FALLING, edits=[(deck, where, pattern, replacement)])
    status, out, err = run(name, capsys)
    assert status == 1
    assert out == ""
    assert message in err
    assert deck in rig.decks()


@pytest.mark.parametrize("name", TARGETS)
def test_ngspice_exit_status_fails(rig, capsys, name):
    rig.model(FALLING, status={TARGETS[name][0]: 3})
    status, out, err = run(name, capsys)
    assert status == 1
    assert out == ""
    assert "exited with 3" in err


@pytest.mark.parametrize("name", TARGETS)
def test_nan_from_the_model_fails(rig, capsys, monkeypatch, name):
    deck, _, temp, vdd = TARGETS[name]
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    rig.model(f"nan if (deck, temp, vdd) == ('{deck}', {temp}, {vdd}) else {FALLING}")
    status, out, err = run(name, capsys)
    assert status == 1
    assert out == ""
    assert "not a number" in err


def test_log_before_the_first_step_is_checked(rig, capsys):
    rig.model(FALLING, edits=[("code_31", "*", "\n\nCircuit:", "\nError: unable to open include file\nCircuit:")])
    status, out, err = run("trimmed", capsys)
    assert status == 1
    assert out == ""
    assert "unable to open" in err


def test_stopped_start_up_runs_again_at_a_finer_step(rig, capsys):
    stopped = ("code_32", "*", "Note: Transient op finished successfully", "Error: Transient op failed, timestep too small")
    rig.model(FALLING, [stopped])
    status, out, err = run("trimmed", capsys)
    assert status == 0, err
    assert rig.decks()[:2] == ["code_32", "code_32_noramp"]
    assert "optran 0 0 0 100n 40u 0" in rig.deck("code_32_noramp")
    assert "code_32.log: a start-up stopped, run again with the supply on from the start" in err
    assert "code = 31" in out.splitlines()


def test_start_up_stopped_at_every_step_fails(rig, capsys):
    rig.model(FALLING, [(deck, "*", "Note: Transient op finished successfully",
                         "Error: Transient op failed, timestep too small")
                        for deck in ("code_32", "code_32_noramp", "code_32_50n", "code_32_20n")])
    status, out, err = run("trimmed", capsys)
    assert status == 1
    assert out == ""
    assert rig.decks() == ["code_32", "code_32_noramp", "code_32_50n", "code_32_20n"]
    assert "optran 0 0 0 50n 40u 10u" in rig.deck("code_32_50n")
    assert "code_32_20n.log" in err


def test_plain_transient_notes_pass(rig, capsys):
    # the fake prints "Transient op started" before every operating point
    status, out, err = run("trimmed", capsys)
    assert status == 0, err
    assert "Note: Transient op started" in (rig.run / "code_31.log").read_text()


# settings

@pytest.mark.parametrize("name", TARGETS)
def test_missing_header_fails(rig, capsys, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_HEADER", str(rig.run / "nothing.spice"))
    status, out, err = run(name, capsys)
    assert status == 1
    assert out == ""
    assert "SIGNOFF_HEADER" in err
    assert rig.calls() == []


def test_unset_header_fails(rig, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    status, out, err = run("trimmed", capsys)
    assert status == 1
    assert "SIGNOFF_HEADER is not set" in err
    assert rig.calls() == []


@pytest.mark.parametrize("name", TARGETS)
def test_unset_folder_fails(rig, capsys, monkeypatch, name):
    monkeypatch.delenv("SIGNOFF_DIR")
    status, out, err = run(name, capsys)
    assert status == 1
    assert out == ""
    assert "SIGNOFF_DIR" in err
    assert rig.calls() == []


def test_folder_that_is_a_file_fails(rig, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", rig.environment["SIGNOFF_HEADER"])
    status, out, err = run("trimmed", capsys)
    assert status == 1
    assert "not a folder" in err
