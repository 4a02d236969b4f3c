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


def table(text):
    # ngspice repeats the column header after every form feed
    header = None
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "Index":
            if header is not None and words != header:
                raise MeasureError(f"the table changes its columns: {line.strip()}")
            header = words
        elif header is not None and words[0][0].isdigit():
            if len(words) != len(header):
                raise MeasureError(f"a table row has {len(words)} fields, not {len(header)}: {line.strip()}")
            if not words[0].isdigit() or int(words[0]) != len(rows):
                raise MeasureError(f"table row {words[0]} follows {len(rows)} rows")
            rows.append([number(word) for word in words[1:]])
    if header is None:
        raise MeasureError("no printed table in the log")

    counts = re.findall(r"No\. of Data Rows : (\d+)", text)
    if len(counts) != 1:
        raise MeasureError(f"expected one 'No. of Data Rows' line, found {len(counts)}")
    if int(counts[0]) != len(rows):
        raise MeasureError(f"the table has {len(rows)} rows of {counts[0]}")

    columns = np.array(rows, dtype=float).reshape(len(rows), len(header) - 1).T
    return {name.lower(): column for name, column in zip(header[1:], columns)}


def column(found, name):
    if name.lower() not in found:
        raise MeasureError(f"the table has no column {name} (only {', '.join(found)})")
    return found[name.lower()]


def finite(array, what):
    array = np.asarray(array, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a NaN or infinity")
    return array


def by_code(codes, vrefs):
    codes = finite(codes, "the codes")
    vrefs = finite(vrefs, "the trim sweep")
    if codes.shape != vrefs.shape:
        raise MeasureError("codes and Vref differ in length")
    if np.any(codes != np.round(codes)):
        raise MeasureError("a code is not a whole number")
    ordered = sorted(int(code) for code in codes)
    if ordered != list(CODES):
        missing = sorted(set(CODES) - set(ordered))
        raise MeasureError(f"the sweep must hold every code 0 to 63 once (missing {missing})")
    return {int(code): float(vref) for code, vref in zip(codes, vrefs)}


def nearest_code(codes, vrefs, target=TARGET):
    vref_of = by_code(codes, vrefs)
    return min(CODES, key=lambda code: (abs(vref_of[code] - target), code))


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
