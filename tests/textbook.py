import math

from knitbandgap import model

R2 = 280000.0
R3 = 154000.0
SLOPE_UNIT = 800.0


def textbook_parameters():
    """A textbook core: ideal diodes 1:8 with eta = 0, no offset, an ideal mirror, ideal switches
    and no temperature coefficients. At slope code 16 R2a and R2b are R2 and R3 over the trim
    ladder is R3 + ru (68 - code), so Vref is the current times that. vg0 puts Vref at 0 C and at
    85 C level, and the foot unit leaves Vref at 27 C in place as the slope code moves."""
    vt = model.BOLTZMANN * model.TNOM / model.CHARGE
    parameters = dict.fromkeys(model.PARAMETERS, 0.0)
    parameters.update(tnom=model.TNOM, vnom=model.VNOM, iref=model.IREF, vsd0=model.VSD0, mirror_ratio=1.0,
                      ladder_fixed=5.0, ru=220.0, r1=33000.0, r3=R3, ru_r2=SLOPE_UNIT)
    open_units = 2**model.LADDERS["r2"].bits - 1 - model.SLOPE_UNTRIMMED
    parameters.update(r2a=R2 - open_units * SLOPE_UNIT, r2b=R2 - open_units * SLOPE_UNIT)
    for name, vbe0 in (("q1", 0.58), ("q2", 0.58 - vt * math.log(8))):
        parameters.update({f"{name}_vg0": 1.2, f"{name}_vbe0": vbe0, f"{name}_eta": 0.0,
                           f"{name}_n0": 1.0, f"{name}_n1": 0.0})

    # vref is linear in vg0 and does not move with it at 27 C
    def rise(vg0):
        trial = dict(parameters, q1_vg0=vg0, q2_vg0=vg0)
        return model.vref(trial, 32, 85.0, 1.2) - model.vref(trial, 32, 0.0, 1.2)

    vg0 = 1.2 - rise(1.2) * 0.1 / (rise(1.2) - rise(1.1))
    parameters.update(q1_vg0=vg0, q2_vg0=vg0)

    # dR3 / R3 = (VA / R2) / I * dR2 / R2
    state = model.core(parameters, model.TNOM, model.VNOM)
    r3 = R3 + 220.0 * (68 - 32)
    foot = SLOPE_UNIT * r3 / R2 * state["ir2"] / state["icore"]
    parameters.update(ru_foot=foot, r3=R3 - open_units * foot)
    return parameters
