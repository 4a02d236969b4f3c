import subprocess
import sys
from pathlib import Path

import pytest

from knitbandgap import measure, model, trim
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


# two readings: slope code from the part's own slope, then the room code at that slope code

def two(out):
    lines = out.splitlines()
    assert len(lines) == 7, out
    names = ["code", "TRIM5..TRIM0", "slope", "SLOPE4..SLOPE0", "predicted_residual_mv", "predicted_envelope_mv",
             "tester_error_mv"]
    found = dict(line.split(" = ") for line in lines)
    assert list(found) == names
    code, slope = int(found["code"]), int(found["slope"])
    assert found["TRIM5..TRIM0"] == f"{code:06b}"
    assert found["SLOPE4..SLOPE0"] == f"{slope:05b}"
    return code, slope, *(float(found[name]) for name in names[4:])


def textbook_part(**changes):
    part = textbook_parameters()
    part.update(changes)
    return part


def readings(part, temperatures=(27.0, 85.0), code=32):
    return [(model.vref(part, code, temperature, 1.2), temperature) for temperature in temperatures]


def arguments_of(pair):
    (room, room_temperature), (hot, hot_temperature) = pair
    return ["--vref", repr(room), "--temp", f"{room_temperature:g}", "--vref-hot", repr(hot),
            "--temp-hot", f"{hot_temperature:g}"]


def true_slope_code(part):
    def slope(code):
        return model.vref(part, 32, 85.0, 1.2, code) - model.vref(part, 32, 0.0, 1.2, code)
    return min(model.SLOPE_CODES, key=lambda code: abs(slope(code)))


def true_room_code(part, slope):
    return min(measure.CODES, key=lambda code: abs(model.vref(part, code, 27.0, 1.2, slope) - 0.6))


def level_at(slope):
    """A textbook part whose R2, ladders included, is longer by the ratio that puts it level at
    this slope code."""
    parameters = textbook_parameters()
    at_16 = model.ladder(parameters, "r2", 16, model.TNOM, model.VNOM)
    at_slope = model.ladder(parameters, "r2", slope, model.TNOM, model.VNOM)
    error = (parameters["r2a"] + at_16) / (parameters["r2a"] + at_slope) - 1
    return trim.with_r2_error(parameters, error)


@pytest.mark.parametrize("known", [19, 12, 16, 28, 2, 0, 31])
def test_textbook_part_with_a_known_slope_error_gets_its_slope_code(tmp_path, capsys, known):
    path, _ = ideal(tmp_path)
    part, scale = level_at(known), 1.004
    pair = [(scale * vref, temperature) for vref, temperature in readings(part)]
    status, out, err = run(capsys, *arguments_of(pair), "--parameters", str(path))
    assert status == 0, err
    code, slope, residual, envelope, tester = two(out)
    assert slope == known
    assert code == min(measure.CODES, key=lambda code: abs(scale * model.vref(part, code, 27.0, 1.2, slope) - 0.6))
    assert residual == pytest.approx((scale * model.vref(part, code, 27.0, 1.2, slope) - 0.6) * 1e3, abs=1e-3)


@pytest.mark.parametrize("shift", [1e-3, -1e-3, 2e-3])
def test_textbook_part_with_an_npn_mismatch_gets_the_level_code(tmp_path, capsys, shift):
    # a larger Q2 array area lowers its VBE, so a larger PTAT term and a rising Vref
    path, parameters = ideal(tmp_path)
    part = textbook_part(q2_vbe0=parameters["q2_vbe0"] - shift)
    status, out, err = run(capsys, *arguments_of(readings(part)), "--parameters", str(path))
    assert status == 0, err
    code, slope, residual, envelope, tester = two(out)
    assert slope == true_slope_code(part)
    assert (slope > 16) == (shift > 0)
    assert code == true_room_code(part, slope)
    # Q1's VBE moves with the PTAT current too, which the part's scale factor holds only to first order
    assert residual == pytest.approx((model.vref(part, code, 27.0, 1.2, slope) - 0.6) * 1e3, abs=0.03)
    true_envelope = max(abs(model.vref(part, code, temperature, vdd, slope) - 0.6)
                        for temperature in trim.ENVELOPE_TEMPERATURES for vdd in trim.ENVELOPE_VDDS)
    assert envelope - tester == pytest.approx(true_envelope * 1e3, abs=0.03)


def test_nominal_part_keeps_its_codes_from_two_readings(capsys):
    status, out, err = run(capsys, *arguments_of(readings(NOMINAL)))
    assert status == 0, err
    code, slope, residual, envelope, tester = two(out)
    assert slope == true_slope_code(NOMINAL)
    assert code == true_room_code(NOMINAL, slope)
    assert abs(residual) < 0.45
    assert tester < envelope < 1.2


@pytest.mark.parametrize("shift", [0.0, 1e-3, -1.5e-3])
def test_readings_in_either_order_give_the_same_codes(capsys, shift):
    part = dict(NOMINAL, q2_vbe0=NOMINAL["q2_vbe0"] - shift)
    pair = readings(part)
    status, forward, err = run(capsys, *arguments_of(pair))
    assert status == 0, err
    status, backward, err = run(capsys, *arguments_of(pair[::-1]))
    assert status == 0, err
    assert backward == forward
    assert two(forward)[1] == true_slope_code(part)


def test_readings_at_0_and_85_c(tmp_path, capsys):
    path, _ = ideal(tmp_path)
    part = level_at(21)
    status, out, err = run(capsys, *arguments_of(readings(part, (0.0, 85.0))), "--parameters", str(path))
    assert status == 0, err
    assert two(out)[1] == 21


def test_tester_error_of_a_level_part(tmp_path, capsys):
    # a level part: only the 25 uV on the difference, over 58 C, reaching 58 C from 27 C
    path, _ = ideal(tmp_path)
    status, out, err = run(capsys, *arguments_of(readings(textbook_parameters())), "--parameters", str(path))
    assert status == 0, err
    code, slope, residual, envelope, tester = two(out)
    assert slope == 16
    assert tester == pytest.approx(0.025, abs=0.002)
    # 85 C apart, the same difference error pivots over 58 of 85 C
    status, out, err = run(capsys, *arguments_of(readings(textbook_parameters(), (0.0, 85.0))), "--parameters",
                           str(path))
    assert status == 0, err
    assert two(out)[4] == pytest.approx(0.025 * 58 / 85, abs=0.002)


def test_tester_error_grows_with_the_parts_slope():
    part = trim.fit_part(NOMINAL, readings(NOMINAL))
    steep = trim.fit_part(NOMINAL, [(0.6, 27.0), (0.6035, 85.0)])
    assert trim.tester_error(steep, [(0, 27.0), (0, 85.0)], 32, 32, 16) > trim.tester_error(
        part, [(0, 27.0), (0, 85.0)], 32, 32, 16)


def test_fit_returns_the_r2_error_of_a_part():
    error = 0.012
    part = trim.with_r2_error(NOMINAL, error)
    found = trim.fit_part(NOMINAL, [(1.01 * model.vref(part, 32, temperature, 1.2), temperature)
                                    for temperature in (27.0, 85.0)])
    assert found.r2_error == pytest.approx(error, abs=1e-9)
    assert found.scale == pytest.approx(1.01, abs=1e-9)


# two readings refused

def refused(arguments):
    done = subprocess.run([sys.executable, "-m", "knitbandgap.trim", *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1, done.stderr
    assert done.stderr.startswith("trim: ")
    return done.stderr


@pytest.mark.parametrize("arguments", [
    ["--vref-hot", "0.6052", "--temp-hot", "85"],
    ["--vref-hot", "0.6052"],
    ["--temp-hot", "85"],
    ["--vref", "0.6031", "--vref-hot", "0.6052", "--temp-hot", "85"],
    ["--temp", "27", "--vref-hot", "0.6052", "--temp-hot", "85"],
])
def test_hot_reading_without_a_room_one_is_refused(arguments):
    assert "--vref and --temp" in refused(arguments)


@pytest.mark.parametrize("arguments", [
    ["--vref", "0.6031", "--temp", "27", "--vref-hot", "0.6052"],
    ["--vref", "0.6031", "--temp", "27", "--temp-hot", "85"],
])
def test_second_reading_without_its_pair_is_refused(arguments):
    assert "--vref-hot and --temp-hot" in refused(arguments)


@pytest.mark.parametrize("hot", [["--vref-hot", ""], ["--vref-hot", "abc"], ["--vref-hot", "0.60.52"],
                                 ["--vref-hot", "nan"], ["--vref-hot", "inf"], ["--vref-hot", "-0.6"],
                                 ["--vref-hot", "0"], ["--temp-hot", "hot"], ["--temp-hot", "nan"]])
def test_garbled_second_reading_is_refused(hot):
    arguments = {"--vref-hot": "0.6052", "--temp-hot": "85"}
    arguments[hot[0]] = hot[1]
    refused(["--vref", "0.6031", "--temp", "27", *(word for pair in arguments.items() for word in pair)])


@pytest.mark.parametrize("temperatures", [("27", "85.5"), ("27", "-1"), ("-0.5", "85"), ("27", "125")])
def test_temperature_outside_0_to_85_c_is_refused(temperatures):
    room, hot = temperatures
    assert "outside 0 to 85 C" in refused(["--vref", "0.6031", "--temp", room, "--vref-hot", "0.6052",
                                           "--temp-hot", hot])


def test_readings_at_one_temperature_are_refused():
    assert "no slope" in refused(["--vref", "0.6031", "--temp", "27", "--vref-hot", "0.6052", "--temp-hot", "27"])


@pytest.mark.parametrize("hot", ["40", "46.9", "12"])
def test_readings_too_close_are_refused_with_the_reason(hot):
    error = refused(["--vref", "0.6031", "--temp", "27", "--vref-hot", "0.6052", "--temp-hot", hot])
    assert "at least 20 C" in error and "ppm/C" in error


def test_readings_20_c_apart_are_taken(capsys):
    part = readings(NOMINAL, (27.0, 47.0))
    status, out, err = run(capsys, *arguments_of(part))
    assert status == 0, err
    assert two(out)[1] == true_slope_code(NOMINAL)


@pytest.mark.parametrize("pair", [
    ("603.1", "27", "605.2", "85"),
    ("0.6031", "27", "0.70", "85"),
    ("0.6031", "27", "0.50", "85"),
    ("0.6031", "27", "6.052", "85"),
    ("0.52", "27", "0.5221", "85"),
])
def test_readings_that_no_trimmable_part_gives_are_refused(pair):
    room, room_temperature, hot, hot_temperature = pair
    error = refused(["--vref", room, "--temp", room_temperature, "--vref-hot", hot, "--temp-hot", hot_temperature])
    assert "the tool accepts" in error


@pytest.mark.parametrize("units", [20, -20])
def test_part_beyond_the_slope_span_is_refused(tmp_path, units):
    path, parameters = ideal(tmp_path)
    error = units * parameters["ru_r2"]
    part = textbook_part(r2a=parameters["r2a"] + error, r2b=parameters["r2b"] + error)
    assert "span" in refused([*arguments_of(readings(part)), "--parameters", str(path)])


@pytest.mark.parametrize("end", [0, 31])
def test_part_half_a_step_past_an_end_is_taken_and_a_step_past_is_refused(tmp_path, capsys, end):
    path, _ = ideal(tmp_path)
    part = level_at(end)
    step = 1 if end == 31 else -1
    near = trim.with_r2_error(part, 0.4 * step * part["ru_r2"] / 280000.0)
    status, out, err = run(capsys, *arguments_of(readings(near)), "--parameters", str(path))
    assert status == 0, err
    assert two(out)[1] == end
    far = trim.with_r2_error(part, 1.2 * step * part["ru_r2"] / 280000.0)
    assert "span" in refused([*arguments_of(readings(far)), "--parameters", str(path)])


def test_nominal_readings_beyond_the_slope_span_are_refused():
    # about 4.2 ppm/C a code: 100 ppm/C above the nominal part is some 24 codes
    room = model.vref(NOMINAL, 32, 27.0, 1.2)
    hot = model.vref(NOMINAL, 32, 85.0, 1.2) + 100e-6 * 58 * room
    assert "span" in refused(["--vref", repr(room), "--temp", "27", "--vref-hot", repr(hot), "--temp-hot", "85"])


def test_part_between_two_slope_codes_is_taken(tmp_path, capsys):
    path, _ = ideal(tmp_path)
    low, high = level_at(20), level_at(21)
    error = 0.5 * (high["r2a"] / low["r2a"] - 1)
    status, out, err = run(capsys, *arguments_of(readings(trim.with_r2_error(low, error))), "--parameters", str(path))
    assert status == 0, err
    assert two(out)[1] in (20, 21)


def test_two_readings_without_refusal_give_the_nearest_codes():
    # a bench simulates the tool's codes even for a part that the tool refuses
    parameters = textbook_parameters()
    beyond = trim.with_r2_error(parameters, 0.06)
    (room, _), (hot, _) = readings(beyond)
    with pytest.raises(trim.TrimError, match="span"):
        trim.two_readings(parameters, room, 27.0, hot, 85.0)
    chosen = trim.two_readings(parameters, room, 27.0, hot, 85.0, refuse=False)
    assert chosen.slope == 31
    assert chosen.code == true_room_code(beyond, 31)
    assert trim.two_readings(parameters, hot, 85.0, room, 27.0, refuse=False) == chosen

    # readings beyond every R2 error in the fit's bracket take its nearer end
    chosen = trim.two_readings(parameters, room, 27.0, 1.2 * room, 85.0, refuse=False)
    assert chosen.part.r2_error == trim.R2_ERRORS[1]
    assert chosen.slope == 31


def test_two_readings_at_one_temperature_fail_even_without_refusal():
    with pytest.raises(trim.TrimError, match="no slope"):
        trim.two_readings(NOMINAL, 0.6, 27.0, 0.6, 27.0, refuse=False)
