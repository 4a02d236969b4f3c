import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

from scipy.optimize import brentq

from knitbandgap import measure, model

NOMINAL = Path(__file__).resolve().with_name("nominal.toml")
ROOM_VDD = 1.2
MEASURED_CODE = 32
GUARD = 1.5e-3
RESOLUTION = 1e-7

# the two-temperature procedure: both readings at slope code 16, at least MIN_SEPARATION apart,
# on a tester that holds the difference of the readings to DIFFERENCE_ERROR (one instrument on
# one range) and each chuck temperature to CHUCK_ERROR
SLOPE_MEASURED = model.SLOPE_UNTRIMMED
MIN_SEPARATION = 20.0
DIFFERENCE_ERROR = 25e-6
CHUCK_ERROR = 0.25
# R2 errors beyond these give slopes of some 300 ppm/C, far outside the slope trim's span
R2_ERRORS = (-0.2, 0.2)
SLOPE_RESOLUTION = 1e-3
ENVELOPE_VDDS = (1.08, 1.2, 1.32)
ENVELOPE_TEMPERATURES = tuple(float(temperature) for temperature in sorted({*range(0, 86, 5), 27}))


class TrimError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"trim: {message}", file=sys.stderr)
        sys.exit(2)


def reading(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrimError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{what} {text!r} is not a finite number")
    return value


def code_reading(text):
    try:
        code = int(text, 10)
    except (TypeError, ValueError):
        raise TrimError(f"code {text!r} is not a whole number") from None
    if code not in measure.CODES:
        raise TrimError(f"code {code} is not a 6-bit code")
    return code


def nearest(parameters, measured, temperature, code=MEASURED_CODE):
    """The code whose predicted Vref at 27 C and 1.2 V lies nearest 600 mV, ties to the lower code,
    and its predicted residual. A part differs from the nominal macro mainly in its core current,
    so its Vref is the nominal curve scaled by one factor, found from the reading: the ladder's
    ratios move it from code to code, and the model's temperature curve brings a reading away
    from 27 C back to 27 C."""
    if not measure.COLD <= temperature <= measure.HOT:
        raise TrimError(f"{temperature:g} C lies outside 0 to 85 C")
    if measured <= 0:
        raise TrimError(f"a reading of {measured:g} V is not a running part")
    nominal = model.vref(parameters, code, temperature, ROOM_VDD)
    scale = measured / nominal
    predicted = {candidate: scale * model.vref(parameters, candidate, measure.ROOM, ROOM_VDD)
                 for candidate in measure.CODES}
    # distances are compared in steps of 0.1 uV, so a reading halfway between two codes, which
    # rounding would tip either way, goes to the lower code
    best = min(predicted, key=lambda candidate: (round(abs(predicted[candidate] - measure.TARGET) / RESOLUTION),
                                                   candidate))
    return best, predicted[best] - measure.TARGET


def accepted(parameters, temperature, code=MEASURED_CODE):
    """The readings at this code and temperature of every part that some code brings within
    600 +- 1.5 mV: the nominal curve scaled down until its highest code reaches the band, and up
    until its lowest code does."""
    at_room = [model.vref(parameters, candidate, measure.ROOM, ROOM_VDD) for candidate in measure.CODES]
    nominal = model.vref(parameters, code, temperature, ROOM_VDD)
    return (measure.TARGET - GUARD) / max(at_room) * nominal, (measure.TARGET + GUARD) / min(at_room) * nominal


def choose(parameters, measured, temperature, code=MEASURED_CODE):
    """The nearest code, refused where the reading is one that no trimmable part gives, or where
    even that code leaves the part outside 600 +- 1.5 mV."""
    low, high = accepted(parameters, temperature, code)
    if measured > 0 and not low <= measured <= high:
        raise TrimError(f"no part that trims to 600 mV reads {measured:g} V at code {code} and {temperature:g} C; "
                        f"the tool accepts {low:.4f} to {high:.4f} V (a reading in volts)")
    best, residual = nearest(parameters, measured, temperature, code)
    if abs(residual) > GUARD:
        side = "above" if residual > 0 else "below"
        raise TrimError(f"a part reading {measured:g} V at code {code} and {temperature:g} C stays "
                        f"{abs(residual) * 1e3:.2f} mV {side} 600 mV at its best code {best}")
    return best, residual


class Part(NamedTuple):
    """A part as the two readings see it: the nominal parameters with R2a, R2b and their slope
    ladders scaled by 1 + r2_error, and its Vref scaled by one factor."""
    parameters: dict
    r2_error: float
    scale: float

    def vref(self, code, temperature, vdd=ROOM_VDD, slope=SLOPE_MEASURED):
        return self.scale * model.vref(self.parameters, code, temperature, vdd, slope)

    def slope_ppm(self, code, slope):
        """(Vref at 85 C - Vref at 0 C) / 85 C against Vref at 27 C, at 1.2 V"""
        room = self.vref(code, measure.ROOM, slope=slope)
        return (self.vref(code, measure.HOT, slope=slope) - self.vref(code, measure.COLD, slope=slope)) / (
            (measure.HOT - measure.COLD) * room) * 1e6

    def derivative(self, code, temperature):
        return self.vref(code, temperature + 0.5) - self.vref(code, temperature - 0.5)


class TwoTemperatureTrim(NamedTuple):
    code: int
    slope: int
    residual: float
    envelope: float
    tester_error: float
    part: Part


def with_r2_error(parameters, error):
    scaled = dict(parameters)
    for name in ("r2a", "r2b", "ru_r2"):
        scaled[name] = parameters[name] * (1 + error)
    return scaled


def reading_ratio(parameters, error, code, low, high):
    scaled = with_r2_error(parameters, error)
    return (model.vref(scaled, code, high, ROOM_VDD, SLOPE_MEASURED)
            / model.vref(scaled, code, low, ROOM_VDD, SLOPE_MEASURED))


def fit_part(parameters, readings, code=MEASURED_CODE, refuse=True):
    """The part from two readings, (Vref, temperature) each, at this code and slope code 16.
    Most of a part's slope error is the npn arrays' mismatch, which scales the PTAT current, and
    a PTAT error with the room scale factor is, to first order, the same curve as an R2 error:
    the ratio of the readings gives the R2 error, and the lower reading then gives the scale.
    Readings beyond every R2 error in R2_ERRORS are refused, or else take the nearer end."""
    (low_vref, low), (high_vref, high) = sorted(readings, key=lambda reading: reading[1])
    measured = high_vref / low_vref

    def miss(error):
        return reading_ratio(parameters, error, code, low, high) - measured

    ends = [miss(error) for error in R2_ERRORS]
    if ends[0] * ends[1] <= 0:
        error = brentq(miss, *R2_ERRORS, xtol=1e-12)
    elif refuse:
        reach = [low_vref * reading_ratio(parameters, error, code, low, high) for error in R2_ERRORS]
        raise TrimError(f"no trimmable part reads {low_vref:g} V at {low:g} C and {high_vref:g} V at {high:g} C; "
                        f"with that first reading the tool accepts {min(reach):.4f} to {max(reach):.4f} V "
                        f"at {high:g} C")
    else:
        error = min(R2_ERRORS, key=lambda end: abs(miss(end)))
    scaled = with_r2_error(parameters, error)
    return Part(scaled, error, low_vref / model.vref(scaled, code, low, ROOM_VDD, SLOPE_MEASURED))


def slope_code(part, code=MEASURED_CODE):
    """The slope code that brings the part's slope nearest zero, ties to the code nearer 16, and
    that slope."""
    slopes = {candidate: part.slope_ppm(code, candidate) for candidate in model.SLOPE_CODES}
    best = min(slopes, key=lambda candidate: (round(abs(slopes[candidate]) / SLOPE_RESOLUTION),
                                              abs(candidate - SLOPE_MEASURED), candidate))
    return best, slopes


def room_code(part, slope):
    """The trim code whose predicted Vref at 27 C and 1.2 V lies nearest 600 mV at this slope
    code, ties to the lower code, and its residual: the room step is the model's at that slope code."""
    predicted = {candidate: part.vref(candidate, measure.ROOM, slope=slope) for candidate in measure.CODES}
    best = min(predicted, key=lambda candidate: (round(abs(predicted[candidate] - measure.TARGET) / RESOLUTION),
                                                   candidate))
    return best, predicted[best] - measure.TARGET


def envelope(part, code, slope):
    return max(abs(part.vref(code, temperature, vdd, slope) - measure.TARGET)
               for vdd in ENVELOPE_VDDS for temperature in ENVELOPE_TEMPERATURES)


def tester_error(part, readings, code, trimmed, slope):
    """Vref error at the ends of the range from the tester: the difference of the readings known
    to DIFFERENCE_ERROR and each temperature to CHUCK_ERROR, which the part's own slope at that
    temperature turns into volts, give an error of the slope that pivots about 27 C."""
    (_, low), (_, high) = sorted(readings, key=lambda reading: reading[1])
    difference = DIFFERENCE_ERROR + CHUCK_ERROR * (abs(part.derivative(code, low)) + abs(part.derivative(code, high)))
    gain = part.vref(trimmed, measure.ROOM, slope=slope) / part.vref(code, measure.ROOM)
    reach = max(measure.ROOM - measure.COLD, measure.HOT - measure.ROOM)
    return difference / (high - low) * reach * gain


def separation(readings):
    (_, low), (_, high) = sorted(readings, key=lambda reading: reading[1])
    apart = high - low
    if apart <= 0:
        raise TrimError(f"both readings were taken at {low:g} C, which gives no slope")
    if apart < MIN_SEPARATION:
        slope = DIFFERENCE_ERROR / (apart * measure.TARGET) * 1e6
        raise TrimError(f"readings {apart:g} C apart leave the slope uncertain by {slope:.1f} ppm/C from the "
                        f"tester's {DIFFERENCE_ERROR * 1e6:g} uV alone, more than half a slope step; "
                        f"the tool needs at least {MIN_SEPARATION:g} C between them")


def two_readings(parameters, room, room_temperature, hot, hot_temperature, code=MEASURED_CODE, refuse=True):
    """Both codes from two readings at slope code 16, in either order of temperature. The part is
    refused where its readings are ones that no trimmable part gives, where no slope code brings
    its slope within half a step of zero, or where no trim code then brings it within 600 +- 1.5 mV.
    With refuse=False the nearest codes are given all the same, so a bench's figures stay measured."""
    readings = [(room, room_temperature), (hot, hot_temperature)]
    for measured, temperature in readings:
        if not measure.COLD <= temperature <= measure.HOT:
            raise TrimError(f"{temperature:g} C lies outside 0 to 85 C")
        if measured <= 0:
            raise TrimError(f"a reading of {measured:g} V is not a running part")
    separation(readings)
    (low_vref, low), _ = sorted(readings, key=lambda reading: reading[1])
    accepted_low, accepted_high = accepted(parameters, low, code)
    if refuse and not accepted_low <= low_vref <= accepted_high:
        raise TrimError(f"no part that trims to 600 mV reads {low_vref:g} V at code {code} and {low:g} C; "
                        f"the tool accepts {accepted_low:.4f} to {accepted_high:.4f} V (a reading in volts)")
    part = fit_part(parameters, readings, code, refuse)

    # the slope falls monotonically with the code, so only an end code can leave more than half a step
    slope, slopes = slope_code(part, code)
    first, last = min(model.SLOPE_CODES), max(model.SLOPE_CODES)
    inner = {first: first + 1, last: last - 1}.get(slope)
    if refuse and inner is not None and abs(slopes[slope]) > 0.5 * abs(slopes[slope] - slopes[inner]):
        raise TrimError(f"the part's slope of {slopes[SLOPE_MEASURED]:+.1f} ppm/C lies beyond the slope trim's "
                        f"span: its best slope code {slope} leaves {slopes[slope]:+.1f} ppm/C, "
                        f"more than half a step")

    trimmed, residual = room_code(part, slope)
    if refuse and abs(residual) > GUARD:
        side = "above" if residual > 0 else "below"
        raise TrimError(f"the part stays {abs(residual) * 1e3:.2f} mV {side} 600 mV at its best code {trimmed} "
                        f"and slope code {slope}")
    tester = tester_error(part, readings, code, trimmed, slope)
    return TwoTemperatureTrim(trimmed, slope, residual, envelope(part, trimmed, slope) + tester, tester, part)


def main(argv=None):
    parser = Parser(prog="python -m knitbandgap.trim",
                    description="trim codes for one part from its Vref reading at one or two temperatures")
    parser.add_argument("--vref", help="measured Vref in V")
    parser.add_argument("--temp", help="temperature of the reading in C, 0 to 85")
    parser.add_argument("--vref-hot", help="a second Vref reading in V, at slope code 16")
    parser.add_argument("--temp-hot", help="temperature of the second reading in C, at least 20 C from the first")
    parser.add_argument("--code", default=str(MEASURED_CODE), help="code at which the part was read (32)")
    parser.add_argument("--parameters", default=str(NOMINAL), help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)
    two = arguments.vref_hot is not None or arguments.temp_hot is not None
    try:
        if arguments.vref is None or arguments.temp is None:
            if two:
                raise TrimError("a hot reading needs the room reading as well: give --vref and --temp")
            raise TrimError("give the reading with --vref and --temp")
        if two and (arguments.vref_hot is None or arguments.temp_hot is None):
            raise TrimError("a hot reading needs both --vref-hot and --temp-hot")
        readings = [(reading(arguments.vref, "Vref"), reading(arguments.temp, "temperature"))]
        if two:
            readings.append((reading(arguments.vref_hot, "hot Vref"), reading(arguments.temp_hot, "hot temperature")))
        code = code_reading(arguments.code)
        parameters = model.read_parameters(arguments.parameters)
        if two:
            result = two_readings(parameters, *readings[0], *readings[1], code)
        else:
            best, residual = choose(parameters, *readings[0], code)
    except (TrimError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    if not two:
        print(f"code = {best}")
        print(f"TRIM5..TRIM0 = {best:06b}")
        print(f"predicted_residual_mv = {residual * 1e3:+.3f}")
        return 0
    print(f"code = {result.code}")
    print(f"TRIM5..TRIM0 = {result.code:06b}")
    print(f"slope = {result.slope}")
    print(f"SLOPE4..SLOPE0 = {result.slope:05b}")
    print(f"predicted_residual_mv = {result.residual * 1e3:+.3f}")
    print(f"predicted_envelope_mv = {result.envelope * 1e3:.3f}")
    print(f"tester_error_mv = {result.tester_error * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
