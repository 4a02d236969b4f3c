import argparse
import os
import sys

import numpy as np

from knitbandgap import measure, model, trim
from knitbandgap.ngspice import TRIM_VDD, BenchError, deck, operating_point, point, report, setting, simulate

ENVELOPE_VDDS = (1.08, 1.2, 1.32)
SAME_DRAW = 2e-6
TEMPCO_TEMPERATURES = (0.0, 10.0, 20.0, 27.0, 35.0, 45.0, 55.0, 65.0, 75.0, 85.0)
ENVELOPE_TEMPERATURES = (0.0, 15.0, 27.0, 45.0, 65.0, 85.0)
# nominal ladder step at tt, only to start the search near its end
STEP_NOMINAL = 0.787e-3


def vref_at(code):
    found = simulate(f"code_{code}", deck(f"trim search, code {code} at 27 C and 1.2 V", code,
                                          point("check", measure.ROOM, TRIM_VDD)))
    return operating_point(found, "check", measure.ROOM, TRIM_VDD)


def search():
    """Code 32 first, then a walk from the code that the nominal step predicts: Vref falls as
    the code rises, so the walk goes up while Vref is at or above 600 mV and down while it is
    below, and stops once two neighbouring codes bracket 600 mV or an end is reached. The
    nearest of the tried codes is the trimmed code."""
    tried = {32: vref_at(32)}
    predicted = 32 + (tried[32] - measure.TARGET) / STEP_NOMINAL
    code = min(max(round(predicted), 0), 63)
    while True:
        if code not in tried:
            tried[code] = vref_at(code)
        high = tried[code] >= measure.TARGET
        neighbour = code + 1 if high else code - 1
        if neighbour not in measure.CODES:
            break
        if neighbour not in tried:
            tried[neighbour] = vref_at(neighbour)
        if (tried[neighbour] >= measure.TARGET) != high:
            break
        code = neighbour
    return measure.nearest_tried(tried), tried


def check(found, code, searched):
    # a second run draws its own mismatch, which must be the same as the search's
    vref = operating_point(found, "check", measure.ROOM, TRIM_VDD)
    if abs(vref - searched[code]) > SAME_DRAW:
        raise BenchError(f"Vref at code {code} is {vref * 1e3:.6f} mV here and "
                         f"{searched[code] * 1e3:.6f} mV in the search, so the runs differ")
    return vref


def trimmed():
    code, searched = search()
    # the first trial is code 32, the untrimmed setting
    untrimmed = searched[32]
    vref = searched[code]

    # the production trim tool from the same untrimmed reading, simulated at its own code; its
    # nearest code is taken even where the tool would refuse the part, so the figures stay measured
    tool_code, predicted = trim.nearest(model.read_parameters(trim.NOMINAL), untrimmed, measure.ROOM)
    if tool_code not in searched:
        searched[tool_code] = vref_at(tool_code)
    return {
        "code": code,
        "vref_untrimmed_mv": untrimmed * 1e3,
        "offset_before_mv": (untrimmed - measure.TARGET) * 1e3,
        "vref_mv": vref * 1e3,
        "offset_after_mv": (vref - measure.TARGET) * 1e3,
        "tool_code": tool_code,
        "tool_code_distance": abs(tool_code - code),
        "tool_predicted_mv": (measure.TARGET + predicted) * 1e3,
        "tool_residual_mv": abs(searched[tool_code] - measure.TARGET) * 1e3,
    }


def tempco():
    vdd = float(setting("SIGNOFF_VDD"))
    code, searched = search()
    control = point("check", measure.ROOM, TRIM_VDD)
    for temperature in TEMPCO_TEMPERATURES:
        control += point(f"temp_{temperature:g}", temperature, vdd)
    found = simulate("tempco", deck(f"tempco at code {code}", code, control))
    check(found, code, searched)
    vrefs = np.array([operating_point(found, f"temp_{temperature:g}", temperature, vdd)
                      for temperature in TEMPCO_TEMPERATURES])
    return {
        "code": code,
        "box_ppm": measure.box_ppm(np.array(TEMPCO_TEMPERATURES), vrefs),
        "vref_min_mv": vrefs.min() * 1e3,
        "vref_max_mv": vrefs.max() * 1e3,
    }


def envelope():
    code, searched = search()
    control = point("check", measure.ROOM, TRIM_VDD)
    for vdd in ENVELOPE_VDDS:
        for temperature in ENVELOPE_TEMPERATURES:
            control += point(f"at_{vdd:g}_{temperature:g}", temperature, vdd)
    found = simulate("envelope", deck(f"envelope at code {code}", code, control))
    check(found, code, searched)

    supplies, temperatures, vrefs = [], [], []
    for vdd in ENVELOPE_VDDS:
        for temperature in ENVELOPE_TEMPERATURES:
            supplies.append(vdd)
            temperatures.append(temperature)
            vrefs.append(operating_point(found, f"at_{vdd:g}_{temperature:g}", temperature, vdd))
    error, worst_vdd, worst_temp = measure.envelope(supplies, temperatures, vrefs)
    return {"code": code, "error_max_mv": error, "worst_vdd": worst_vdd, "worst_temp": worst_temp}


def trimmed_part(name, code, slope):
    """Envelope and box temperature coefficient of one part at its codes, over the envelope's
    supplies and temperatures; the coefficient at the corner's supply."""
    vdd = float(setting("SIGNOFF_VDD"))
    points = [(supply, temperature) for supply in ENVELOPE_VDDS for temperature in ENVELOPE_TEMPERATURES]
    control = []
    for supply, temperature in points:
        control += point(f"at_{supply:g}_{temperature:g}", temperature, supply)
    found = simulate(name, deck(f"{name}: trim code {code}, slope code {slope}", code, control, slope=slope))
    vrefs = {(supply, temperature): operating_point(found, f"at_{supply:g}_{temperature:g}", temperature, supply)
             for supply, temperature in points}
    box = measure.box_ppm(np.array(ENVELOPE_TEMPERATURES), np.array([vrefs[vdd, t] for t in ENVELOPE_TEMPERATURES]))
    error, _, _ = measure.envelope([supply for supply, _ in points], [temperature for _, temperature in points],
                                   [vrefs[key] for key in points])
    return error, box


def two_temperature():
    """The production flow with two readings: the part read at trim code 32 and slope code 16 at
    27 and 85 C and 1.2 V, trimmed by the tool, and simulated at the tool's codes. The code that
    the room reading alone gives is printed beside them; `make two-temperature` also simulates
    the part at that code, for the figures before the second trim."""
    control = point("room", measure.ROOM, TRIM_VDD) + point("hot", measure.HOT, TRIM_VDD)
    found = simulate("readings", deck("readings at 27 and 85 C", trim.MEASURED_CODE, control, slope=trim.SLOPE_MEASURED))
    room = operating_point(found, "room", measure.ROOM, TRIM_VDD)
    hot = operating_point(found, "hot", measure.HOT, TRIM_VDD)

    # the tool's codes are simulated even where it would refuse the part, so the figures stay measured
    parameters = model.read_parameters(trim.NOMINAL)
    single, _ = trim.nearest(parameters, room, measure.ROOM)
    chosen = trim.two_readings(parameters, room, measure.ROOM, hot, measure.HOT, refuse=False)
    error, box = trimmed_part("after", chosen.code, chosen.slope)
    figures = {
        "vref_room_mv": room * 1e3,
        "vref_hot_mv": hot * 1e3,
        "code_before": single,
        "code": chosen.code,
        "slope_code": chosen.slope,
        "envelope_mv": error,
        "box_ppm": box,
        "predicted_envelope_mv": chosen.envelope * 1e3,
    }
    if os.environ.get("KNIT_BEFORE"):
        before_error, before_box = trimmed_part("before", single, trim.SLOPE_MEASURED)
        figures |= {"envelope_before_mv": before_error, "box_before_ppm": before_box}
    return figures


BENCHES = {"trimmed": trimmed, "tempco": tempco, "envelope": envelope, "two_temperature": two_temperature}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knitbandgap.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench]()
    except (BenchError, ValueError, OSError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
