import subprocess
import sys
from pathlib import Path

import pytest

from knitbandgap import model, trim
from textbook import textbook_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"
NOMINAL = model.read_parameters(trim.NOMINAL)


def ideal(tmp_path):
    """The textbook core on file: every answer follows from the line r3 + ru (68 - code)."""
    parameters = textbook_parameters()
    path = tmp_path / "ideal.toml"
    model.write_parameters(path, parameters, "tt", "tests/test_trim.py")
    return path, parameters


def ladder(code):
    return 154000.0 + 220.0 * (68 - code)


def run(capsys, *arguments):
    status = trim.main(list(arguments))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def answer(out):
    lines = out.splitlines()
    assert len(lines) == 3, out
    code = int(lines[0].removeprefix("code = "))
    assert lines[1] == f"TRIM5..TRIM0 = {code:06b}"
    return code, float(lines[2].removeprefix("predicted_residual_mv = "))


# known answers

def test_reading_of_603_1_mv_at_27_c(capsys):
    status, out, err = run(capsys, "--vref", "0.6031", "--temp", "27")
    assert status == 0, err
    code, residual = answer(out)
    # 3.1 mV above at about 0.79 mV a code: four codes up, a little under 600 mV
    assert code == 36
    assert out.splitlines()[1] == "TRIM5..TRIM0 = 100100"
    assert -0.3 < residual < 0


def test_ideal_ladder_line(tmp_path, capsys):
    path, _ = ideal(tmp_path)
    status, out, err = run(capsys, "--vref", "0.6031", "--temp", "27", "--parameters", str(path))
    assert status == 0, err
    code, residual = answer(out)
    expected = min(range(64), key=lambda c: abs(0.6031 * ladder(c) / ladder(32) - 0.6))
    assert code == expected
    assert residual == pytest.approx((0.6031 * ladder(expected) / ladder(32) - 0.6) * 1e3, abs=5e-4)


@pytest.mark.parametrize("end", [0, 63])
def test_span_ends(tmp_path, capsys, end):
    path, _ = ideal(tmp_path)
    exact = 0.6 * ladder(32) / ladder(end)
    status, out, err = run(capsys, "--vref", f"{exact:.9f}", "--temp", "27", "--parameters", str(path))
    assert status == 0, err
    assert answer(out) == (end, pytest.approx(0.0, abs=1e-3))

    # 1.4 mV past the end still trims inside the guard band, 1.6 mV does not
    sign = 1 if end == 0 else -1
    inside = (0.6 - sign * 1.4e-3) * ladder(32) / ladder(end)
    status, out, err = run(capsys, "--vref", f"{inside:.9f}", "--temp", "27", "--parameters", str(path))
    assert status == 0, err
    assert answer(out) == (end, pytest.approx(-sign * 1.4, abs=1e-3))
    outside = (0.6 - sign * 1.6e-3) * ladder(32) / ladder(end)
    status, out, err = run(capsys, "--vref", f"{outside:.9f}", "--temp", "27", "--parameters", str(path))
    assert status == 1
    assert out == ""
    assert len(err.splitlines()) == 1


def test_reading_between_two_codes_takes_the_lower(tmp_path, capsys):
    path, _ = ideal(tmp_path)
    # Vref at codes 40 and 41 lie equally far either side of 600 mV
    between = 1.2 * ladder(32) / (ladder(40) + ladder(41))
    status, out, err = run(capsys, "--vref", repr(between), "--temp", "27", "--parameters", str(path))
    assert status == 0, err
    code, residual = answer(out)
    half_step = 0.5 * between * 220.0 / ladder(32) * 1e3
    assert code == 40
    assert residual == pytest.approx(half_step, abs=1e-3)


def test_reading_at_another_code(tmp_path, capsys):
    path, _ = ideal(tmp_path)
    # a nominal part read at code 40 reads 600 mV at its best code
    reading = 0.6 * ladder(40) / ladder(36)
    status, out, err = run(capsys, "--vref", f"{reading:.9f}", "--temp", "27", "--code", "40", "--parameters", str(path))
    assert status == 0, err
    assert answer(out) == (36, pytest.approx(0.0, abs=1e-3))


@pytest.mark.parametrize("temperature", [0.0, 85.0])
def test_reading_away_from_27_c_follows_the_model(capsys, temperature):
    # a part 0.5% above nominal, read hot or cold, gets the code of the same part read at 27 C
    hot = 1.005 * model.vref(NOMINAL, 32, temperature, 1.2)
    room = 1.005 * model.vref(NOMINAL, 32, 27.0, 1.2)
    status, out, err = run(capsys, "--vref", repr(hot), "--temp", f"{temperature:g}")
    assert status == 0, err
    away = answer(out)
    status, out, err = run(capsys, "--vref", repr(room), "--temp", "27")
    assert status == 0, err
    assert answer(out) == (away[0], pytest.approx(away[1], abs=1e-6))


def test_nominal_part_keeps_code_32(capsys):
    reading = model.vref(NOMINAL, 32, 27.0, 1.2)
    status, out, err = run(capsys, "--vref", repr(reading), "--temp", "27")
    assert status == 0, err
    code, residual = answer(out)
    assert code == min(range(64), key=lambda c: abs(model.vref(NOMINAL, c, 27.0, 1.2) - 0.6))
    assert abs(residual) < 0.45


# bad input

@pytest.mark.parametrize("reading", ["603.1", "0.3", "0.9"])
def test_reading_no_part_gives_names_the_range(capsys, reading):
    status, out, err = run(capsys, "--vref", reading, "--temp", "27")
    low, high = trim.accepted(NOMINAL, 27.0)
    assert status == 1
    assert out == ""
    assert f"the tool accepts {low:.4f} to {high:.4f} V" in err
    assert len(err.splitlines()) == 1


def test_accepted_range_ends_trim_to_the_band_edges():
    low, high = trim.accepted(NOMINAL, 27.0)
    assert 0.55 < low < 0.58 < 0.62 < high < 0.65
    for reading, edge in ((low, -trim.GUARD), (high, trim.GUARD)):
        code, residual = trim.nearest(NOMINAL, reading, 27.0)
        assert residual == pytest.approx(edge, abs=1e-9)
    code, residual = trim.choose(NOMINAL, low * 1.0001, 27.0)
    assert abs(residual) <= trim.GUARD


def test_accepted_range_follows_the_temperature_of_the_reading():
    cold, hot = trim.accepted(NOMINAL, 0.0), trim.accepted(NOMINAL, 85.0)
    for (low, high), temperature in ((cold, 0.0), (hot, 85.0)):
        assert low / high == pytest.approx(trim.accepted(NOMINAL, 27.0)[0] / trim.accepted(NOMINAL, 27.0)[1])
        assert low == pytest.approx(trim.accepted(NOMINAL, 27.0)[0] * model.vref(NOMINAL, 32, temperature, 1.2)
                                    / model.vref(NOMINAL, 32, 27.0, 1.2))

@pytest.mark.parametrize("arguments", [
    ["--temp", "27"],
    ["--vref", "0.6031"],
    ["--vref", "", "--temp", "27"],
    ["--vref", "abc", "--temp", "27"],
    ["--vref", "0.60.31", "--temp", "27"],
    ["--vref", "nan", "--temp", "27"],
    ["--vref", "inf", "--temp", "27"],
    ["--vref", "-inf", "--temp", "27"],
    ["--vref", "0", "--temp", "27"],
    ["--vref", "-0.6", "--temp", "27"],
    ["--vref", "0.6031", "--temp", "-1"],
    ["--vref", "0.6031", "--temp", "85.5"],
    ["--vref", "0.6031", "--temp", "nan"],
    ["--vref", "0.6031", "--temp", "warm"],
    ["--vref", "0.6031", "--temp", "27", "--code", "64"],
    ["--vref", "0.6031", "--temp", "27", "--code", "-1"],
    ["--vref", "0.6031", "--temp", "27", "--code", "3.5"],
    ["--vref", "0.630", "--temp", "27"],
    ["--vref", "0.570", "--temp", "27"],
    ["--vref", "6.031", "--temp", "27"],
])
def test_bad_input_fails_with_one_line(arguments):
    done = subprocess.run([sys.executable, "-m", "knitbandgap.trim", *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1, done.stderr
    assert done.stderr.startswith("trim: ")


@pytest.mark.parametrize("name", ["garbled.toml", "missing_parameter.toml", "nan_parameter.toml"])
def test_bad_parameter_file_fails(capsys, name):
    status, out, err = run(capsys, "--vref", "0.6031", "--temp", "27", "--parameters", str(CASES / name))
    assert status == 1
    assert out == ""
    assert len(err.splitlines()) == 1


def test_missing_parameter_file_fails(tmp_path, capsys):
    status, out, err = run(capsys, "--vref", "0.6031", "--temp", "27", "--parameters", str(tmp_path / "none.toml"))
    assert status == 1
    assert out == ""
