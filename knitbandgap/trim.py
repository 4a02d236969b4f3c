import argparse
import math
import sys
from pathlib import Path

from knitbandgap import measure, model

NOMINAL = Path(__file__).resolve().with_name("nominal.toml")
ROOM_VDD = 1.2
MEASURED_CODE = 32
GUARD = 1.5e-3
RESOLUTION = 1e-7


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


def main(argv=None):
    parser = Parser(prog="python -m knitbandgap.trim",
                                     description="trim code for one part from its Vref reading")
    parser.add_argument("--vref", required=True, help="measured Vref in V")
    parser.add_argument("--temp", required=True, help="temperature of the reading in C, 0 to 85")
    parser.add_argument("--code", default=str(MEASURED_CODE), help="code at which the part was read (32)")
    parser.add_argument("--parameters", default=str(NOMINAL), help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)
    try:
        measured = reading(arguments.vref, "Vref")
        temperature = reading(arguments.temp, "temperature")
        code = code_reading(arguments.code)
        parameters = model.read_parameters(arguments.parameters)
        best, residual = choose(parameters, measured, temperature, code)
    except (TrimError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {best}")
    print(f"TRIM5..TRIM0 = {best:06b}")
    print(f"predicted_residual_mv = {residual * 1e3:+.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
