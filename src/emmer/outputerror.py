"""Output error of a candidate from the transistor tables"""

import math

from emmer import mismatch

# Device, the current it carries, the current of the mirror output that it sets, and the factor from
# that output's gm to the input against gm1
TERMS = (
    ("M1", "i_b", "i_b", 0.5), ("M2", "i_b", "i_b", 0.5), ("M3", "i_b", "i_b", 0.5), ("M4", "i_b", "i_b", 0.5),
    ("M7", "i_b", "i_b", 0.5), ("M8", "i_b", "i_b", 0.5),
    ("M17", "i_b", "half", 1.0), ("M13", "half", "half", 1.0),
    ("M18", "i_b", "gate", "per_b2"), ("M19", "gate", "gate", "per_b2"),
    ("M16", "half", "gate", "per_b2"), ("M22", "gate", "gate", "per_b2"),
    ("M26", "i_ca", "ca", 1.0), ("M29", "ca", "ca", 1.0), ("M28", "i_ca", "ca", 1.0), ("M31", "ca", "ca", 1.0),
)


def estimate(here, coefficients):
    """Three sigma of VOUT - VREF at one point, and the sigma of each term, from gm/ID in the tables.

    A threshold shift in a device of current I moves the current balance at GATE by gm ΔVT through
    the mirror gain after it, which the loop refers to the input by Gm1 = B2 gm1. The mean is not
    estimated here.
    """
    bias = here.bias
    i_b, i_ca, b1, b2 = bias["i_b"], bias["i_ca"], bias["b1"], bias["b2"]
    stack = here.stack()
    currents = {"i_b": i_b, "half": i_b / 2, "gate": b2 / 2 * i_b, "i_ca": i_ca, "ca": b1 * i_ca}
    gm1 = here.look("gm_id", "M1", i_b, stack["vds1"], stack["x1"]) * i_b

    terms = {}
    for name, own, output, factor in TERMS:
        device = here.sized[name]
        gm = here.look("gm_id", name, currents[own], 0.2) * currents[output]
        factor = 1 / b2 if factor == "per_b2" else factor
        sigma_vt = coefficients[device.model] / math.sqrt(device.w * device.fingers * device.l)
        terms[name] = gm / gm1 * factor * sigma_vt
    sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
    return 3 * sigma, terms


def coefficients(corner="tt"):
    return {model: mismatch.matching(model, corner) for model in mismatch.MODELS}
