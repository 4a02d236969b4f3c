import math

from knitbandgap import model


def textbook_parameters():
    """A textbook core: ideal diodes 1:8 with eta = 0, no offset, an ideal mirror, ideal switches
    and no temperature coefficients, so Vref is the current times r3 + ru (68 - code)."""
    vt = model.BOLTZMANN * model.TNOM / model.CHARGE
    parameters = dict.fromkeys(model.PARAMETERS, 0.0)
    parameters.update(tnom=model.TNOM, vnom=model.VNOM, iref=model.IREF, vsd0=model.VSD0, mirror_ratio=1.0,
                      ladder_fixed=5.0, ru=220.0, r1=33000.0, r2a=280000.0, r2b=280000.0, r3=154000.0)
    for name, vbe0 in (("q1", 0.58), ("q2", 0.58 - vt * math.log(8))):
        parameters.update({f"{name}_vg0": 1.2, f"{name}_vbe0": vbe0, f"{name}_eta": 0.0,
                           f"{name}_n0": 1.0, f"{name}_n1": 0.0})
    return parameters
