from pathlib import Path

import numpy as np
import pytest

from knitbandgap import measure
from knitbandgap.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# printed values

def test_values_of_an_operating_point():
    found = measure.sections(case("op_check.txt"), "knit_step")
    assert list(found) == ["check", "end"]
    assert measure.value(found["check"], "v(vref)") == pytest.approx(0.59980939048, abs=1e-14)
    assert measure.value(found["check"], "V(VSUP)") == 1.2
    assert measure.analysis_temperatures(found["check"]) == [27.0]


def test_missing_value_fails():
    with pytest.raises(MeasureError, match="no line"):
        measure.value(case("op_check.txt"), "v(xdut.vg)")


@pytest.mark.parametrize("line", ["v(vref) = 5.99e-01x", "v(vref) = ", "v(vref) = nan", "v(vref) = 6.0e-01 7.0e-01"])
def test_garbled_value_fails(line):
    with pytest.raises(MeasureError):
        measure.values(f"No. of Data Rows : 1\n{line}\n")


def test_value_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        measure.values("v(vref) = 6.0e-01\nv(vref) = 6.1e-01\n")


def test_step_repeated_fails():
    with pytest.raises(MeasureError, match="twice"):
        measure.sections("knit_step check\nknit_step check\n", "knit_step")


# log errors

def test_clean_log_has_no_errors():
    assert measure.log_errors(case("op_check.txt")) == []
    assert measure.log_errors("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n") == []


@pytest.mark.parametrize("name", ["missing_vector.txt", "bad_parameter.txt"])
def test_log_errors_found(name):
    assert measure.log_errors(case(name))


def test_timestep_too_small_is_an_error():
    assert measure.log_errors("Error: Transient op failed, timestep too small\n")


def test_failed_transient_op_is_an_error():
    assert measure.log_errors("Note: Transient op started\nWarning: Transient op failed\n")


def test_transient_op_notes_are_not_errors():
    text = "Note: Transient op started\nNote: Ramptime enabled\nNote: Transient op finished successfully\n"
    assert measure.log_errors(text) == []


# trim code

CODES = np.arange(64.0)


# nearest of the codes a search tried

def test_nearest_tried_of_a_search():
    tried = {32: 0.5994, 16: 0.6122, 24: 0.6058, 28: 0.6026, 30: 0.6010, 31: 0.6002}
    assert measure.nearest_tried(tried) == 31
    assert measure.nearest_tried(tried, target=0.6030) == 28
    assert measure.nearest_tried({32: 0.5994}) == 32


@pytest.mark.parametrize("low, high, expected", [(0.5 + 0.25, 0.5 - 0.125, 11), (0.5 + 0.125, 0.5 - 0.25, 10)])
def test_nearest_tried_unequal_in_both_orders(low, high, expected):
    assert measure.nearest_tried({10: low, 11: high, 40: 2.0}, target=0.5) == expected
    assert measure.nearest_tried({11: low, 10: high, 40: 2.0}, target=0.5) == 21 - expected


@pytest.mark.parametrize("first, second", [(0.75, 0.25), (0.25, 0.75)])
def test_nearest_tried_tie_takes_the_lower_code(first, second):
    assert measure.nearest_tried({41: second, 40: first}, target=0.5) == 40
    assert measure.nearest_tried({40: first, 41: second}, target=0.5) == 40
    assert measure.nearest_tried({63: first, 0: second}, target=0.5) == 0


def test_nearest_tried_ignores_codes_it_was_not_given():
    # code 20 would be exactly on target, but the search never ran it
    assert measure.nearest_tried({16: 0.6122, 24: 0.5958}) == 24


def test_nearest_tried_of_nothing_fails():
    with pytest.raises(MeasureError, match="no code"):
        measure.nearest_tried({})


@pytest.mark.parametrize("code", [64, -1, 100])
def test_nearest_tried_outside_the_codes_fails(code):
    with pytest.raises(MeasureError, match="6-bit"):
        measure.nearest_tried({31: 0.6002, code: 0.6})


@pytest.mark.parametrize("vref", [np.nan, np.inf, -np.inf])
def test_nearest_tried_with_nan_fails(vref):
    with pytest.raises(MeasureError, match="not finite"):
        measure.nearest_tried({31: 0.6002, 32: vref})


# box temperature coefficient

TEMPS = np.arange(0.0, 85.5, 0.5)


def test_box_of_a_linear_drift():
    vrefs = 0.6 * (1 + 50e-6 * (TEMPS - 27))
    assert measure.box_ppm(TEMPS, vrefs) == pytest.approx(50.0, rel=1e-9)
    assert measure.box_ppm(TEMPS, 0.6 * (1 - 25e-6 * (TEMPS - 27))) == pytest.approx(25.0, rel=1e-9)


def test_box_of_a_parabola():
    # top at 42.5 C, ends 180.625 uV below it, 27 C at 599.975975 mV
    vrefs = 0.6 - 1e-7 * (TEMPS - 42.5) ** 2
    assert measure.box_ppm(TEMPS, vrefs) == pytest.approx(180.625e-6 / (0.599975975 * 85) * 1e6, rel=1e-9)
    assert measure.box_ppm(TEMPS, vrefs) == pytest.approx(3.54181, abs=1e-5)


def test_box_uses_the_room_point_not_the_first():
    vrefs = 0.3 + 0.3 * (TEMPS == 27)
    assert measure.box_ppm(TEMPS, vrefs) == pytest.approx(0.3 / (0.6 * 85) * 1e6)


def test_box_without_room_point_fails():
    temps = np.arange(0.0, 90.0, 5.0)
    with pytest.raises(MeasureError, match="27 C"):
        measure.box_ppm(temps, 0.6 + 0 * temps)


@pytest.mark.parametrize("temps", [np.arange(1.0, 86.0), np.arange(0.0, 85.0), np.arange(-10.0, 86.0)])
def test_box_outside_the_range_fails(temps):
    with pytest.raises(MeasureError, match="0 to 85"):
        measure.box_ppm(temps, 0.6 + 0 * temps)


def test_box_with_nan_fails():
    vrefs = 0.6 + 0 * TEMPS
    vrefs[-1] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.box_ppm(TEMPS, vrefs)


# envelope

def test_envelope_picks_the_largest_error_below_target():
    supplies = [1.08, 1.2, 1.32, 1.32]
    temps = [27.0, 85.0, 0.0, 85.0]
    vrefs = [0.6005, 0.6012, 0.5987, 0.6]
    error, vdd, temp = measure.envelope(supplies, temps, vrefs)
    assert error == pytest.approx(1.3, abs=1e-9)
    assert (vdd, temp) == (1.32, 0.0)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_envelope_unequal_in_both_orders(order):
    supplies = np.array([1.08, 1.32])[order]
    temps = np.array([0.0, 85.0])[order]
    vrefs = np.array([0.6021, 0.5984])[order]
    error, vdd, temp = measure.envelope(supplies, temps, vrefs)
    assert error == pytest.approx(2.1, abs=1e-9)
    assert (vdd, temp) == (1.08, 0.0)


def test_envelope_with_nan_fails():
    with pytest.raises(MeasureError, match="NaN"):
        measure.envelope([1.2, 1.2], [0.0, 85.0], [0.6, np.nan])


def test_envelope_of_nothing_fails():
    with pytest.raises(MeasureError, match="empty"):
        measure.envelope([], [], [])


def test_envelope_lengths_must_agree():
    with pytest.raises(MeasureError, match="length"):
        measure.envelope([1.2, 1.32], [0.0], [0.6, 0.6])
