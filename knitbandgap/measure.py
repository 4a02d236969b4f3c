import math
import re

import numpy as np

TARGET = 0.6
ROOM = 27.0
COLD, HOT = 0.0, 85.0
CODES = range(64)

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*(?:\([^()\s]*\))?)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(
    r"^\s*(?:error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|undefined parameter|unable to open|could not find include|"
    r"too (?:few|many) parameters|is not available or has zero length|no simulations run|"
    r"transient op failed",
    re.IGNORECASE)
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")


class MeasureError(ValueError):
    pass


def number(text):
    if not NUMBER.fullmatch(text.strip()):
        raise MeasureError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number: {text!r}")
    return value


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def analysis_temperatures(text):
    return [number(match) for match in ANALYSIS.findall(text)]


def sections(text, marker):
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == marker:
            name = words[1]
            if name in found:
                raise MeasureError(f"step {name} appears twice in the log")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {name: "\n".join(lines) for name, lines in found.items()}


def values(text):
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name = match[1].lower()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = number(match[2])
    return found


def value(text, name):
    found = values(text)
    if name.lower() not in found:
        raise MeasureError(f"no line '{name} = number' in the log")
    return found[name.lower()]


def finite(array, what):
    array = np.asarray(array, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a NaN or infinity")
    return array


def nearest_tried(tried, target=TARGET):
    """The code nearest the target among the codes that a search tried, ties to the lower code."""
    if not tried:
        raise MeasureError("the search tried no code")
    for code, vref in tried.items():
        if code not in CODES:
            raise MeasureError(f"{code} is not a 6-bit code")
        if not np.isfinite(vref):
            raise MeasureError(f"Vref at code {code} is not finite")
    return min(tried, key=lambda code: (abs(tried[code] - target), code))


def box_ppm(temperatures, vrefs):
    temperatures = finite(temperatures, "the temperatures")
    vrefs = finite(vrefs, "the temperature sweep")
    if temperatures.shape != vrefs.shape:
        raise MeasureError("temperatures and Vref differ in length")
    if temperatures.min() != COLD or temperatures.max() != HOT:
        raise MeasureError(f"the sweep runs from {temperatures.min():g} to {temperatures.max():g} C, not 0 to 85 C")
    room = np.flatnonzero(np.abs(temperatures - ROOM) < 1e-9)
    if room.size != 1:
        raise MeasureError("the sweep must hold 27 C exactly once")
    return (vrefs.max() - vrefs.min()) / (vrefs[room[0]] * (HOT - COLD)) * 1e6


def envelope(supplies, temperatures, vrefs, target=TARGET):
    supplies = finite(supplies, "the supplies")
    temperatures = finite(temperatures, "the temperatures")
    vrefs = finite(vrefs, "the envelope")
    if not supplies.shape == temperatures.shape == vrefs.shape:
        raise MeasureError("supplies, temperatures and Vref differ in length")
    errors = np.abs(vrefs - target)
    worst = int(np.argmax(errors))
    return errors[worst] * 1e3, float(supplies[worst]), float(temperatures[worst])
