"""Output error of a candidate from the transistor tables"""

import math

import numpy as np

from emmer import mismatch

# Device, the mirror output whose current its threshold moves, and that output's share of Gm1 against its own gm
TERMS = (
    ("M1", "M1", 0.5), ("M2", "M1", 0.5), ("M3", "M1", 0.5), ("M4", "M1", 0.5),
    ("M7", "M7", 0.5), ("M8", "M7", 0.5),
    ("M17", "M13", 1.0), ("M13", "M13", 1.0),
    ("M18", "M19", "per_b2"), ("M19", "M19", "per_b2"),
    ("M16", "M22", "per_b2"), ("M22", "M22", "per_b2"),
    ("M26", "M29", 1.0), ("M29", "M29", 1.0), ("M28", "M28", "b1"), ("M31", "M31", 1.0),
)

# Low-voltage cascode over each main device
CASCODE_OF = {main: cascode for cascode, main in mismatch.CASCODES.items()}
COUNTED = (*(name for name, _, _ in TERMS), *mismatch.CASCODES)
CASCODE_VDS = 0.3
VSB_STEP = 0.05


class OutputErrorError(ValueError):
    """A candidate or coefficient that the output-error estimate cannot take."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise OutputErrorError(f"{name} = {value!r} must be a positive number")
    return float(value)


def _below_cascode(here, cascode, current):
    """VDS of an NMOS main device whose drain is the source of a cascode on VCN."""
    vds = 0.1
    for _ in range(4):
        vds = here.vcn() - here.look("vgs", cascode, current, CASCODE_VDS, max(vds, 0.0))
    return max(vds, 0.005)


def operating(here):
    """Current, VDS and VSB of each main device, from the candidate's own operating point at balance."""
    bias = here.bias
    i_b, i_ca, b1, b2 = (bias[name] for name in ("i_b", "i_ca", "b1", "b2"))
    stack = here.stack()
    _, vsd17, vsd13 = here.load_gate("M17", "M9", i_b)
    _, vsd26, vsd29 = here.load_gate("M26", "M27", i_ca)
    vds16 = _below_cascode(here, "M15", i_b / 2)
    vds28 = _below_cascode(here, "M35", i_ca)
    pair, follower = (i_b, stack["vds1"], stack["x1"]), (i_b, stack["vds3"], stack["x1"])
    return {
        "M1": pair, "M2": pair, "M3": follower, "M4": follower,
        "M7": (i_b, stack["vsd7"], 0.0), "M8": (i_b, stack["vsd7"], 0.0),
        "M17": (i_b, vsd17, 0.0), "M18": (i_b, vsd17, 0.0),
        "M13": (i_b / 2, vsd13, 0.0), "M19": (b2 / 2 * i_b, vsd13, 0.0),
        "M16": (i_b / 2, vds16, 0.0), "M22": (b2 / 2 * i_b, vds16, 0.0),
        "M26": (i_ca, vsd26, 0.0), "M29": (b1 * i_ca, vsd29, 0.0),
        "M28": (i_ca, vds28, 0.0), "M31": (b1 * i_ca, vds28, 0.0),
    }


def _gds(here, name, current, vds):
    """gds of the whole device, interpolated in its logarithm between the VDS rows of the table.

    M26 and M29 sit between the rows at 0.1 and 0.2 V, where gds falls by a factor of about nine, and a
    straight line between the rows puts it about half again above ngspice there.
    """
    axis = here.tables.vds_axis
    vds = float(np.clip(vds, axis[0], axis[-1]))
    lower = int(np.clip(np.searchsorted(axis, vds, side="right") - 1, 0, axis.size - 2))
    fraction = (vds - axis[lower]) / (axis[lower + 1] - axis[lower])
    low = float(here.look("gds", name, current, axis[lower]))
    high = float(here.look("gds", name, current, axis[lower + 1]))
    return math.exp((1 - fraction) * math.log(low) + fraction * math.log(high)) * here.sized[name].width


def _body_factor(here, cascode, current, vsb):
    """(gm + gmbs) / gm of a cascode, from the shift of its VGS with VSB at a fixed current."""
    top = float(here.tables.vsb_axis[-1])
    low = min(max(vsb - VSB_STEP, 0.0), top - 2 * VSB_STEP)
    high = low + 2 * VSB_STEP
    slope = (here.look("vgs", cascode, current, CASCODE_VDS, high)
             - here.look("vgs", cascode, current, CASCODE_VDS, low)) / (high - low)
    return 1 + float(slope)


def gains(here):
    """VOUT per volt on the gate of each counted device (magnitude), and gm1.

    A threshold shift in a mirror device moves its output current by that output's gm, which reaches GATE
    through the mirror gain after it, and the loop refers it to the input by Gm1 = B2 gm1. An output under a
    low-voltage cascode delivers gm / (1 + gds / (gm + gmbs of the cascode)), which matters for M29, whose
    VSD the cascode holds near 0.1 V. A cascode moves the drain of the device under it, which counts as
    gds / gm of a step on that device's gate.
    """
    bias, sized = here.bias, here.sized
    for name in ("i_b", "i_ca", "b1", "b2"):
        if name not in bias:
            raise OutputErrorError(f"the bias lacks {name}")
        _positive(name, bias[name])
    missing = [name for name in COUNTED if name not in sized]
    if missing:
        raise OutputErrorError(f"the devices lack {', '.join(missing)}, which the estimate needs")

    point = operating(here)
    gm = {name: float(here.look("gm_id", name, current, vds, vsb)) * current
          for name, (current, vds, vsb) in point.items()}
    gds, source, follows = {}, {}, {}
    for cascode, main in mismatch.CASCODES.items():
        current, vds, _ = point[main]
        gds[main] = _gds(here, main, current, vds)
        body = _body_factor(here, cascode, current, vds)
        source[cascode] = float(here.look("gm_id", cascode, current, CASCODE_VDS, vds)) * current * body
        follows[cascode] = 1 / body

    def delivered(name):
        cascode = CASCODE_OF.get(name)
        return gm[name] / (1 + gds[name] / source[cascode]) if cascode else gm[name]

    shares = {"per_b2": 1 / bias["b2"], "b1": bias["b1"]}
    gm1 = gm["M1"]
    found = {name: delivered(output) * shares.get(share, share) / gm1 for name, output, share in TERMS}
    for cascode, main in mismatch.CASCODES.items():
        found[cascode] = found[main] * follows[cascode] * gds[main] / gm[main]
    bad = [name for name, value in found.items() if not (math.isfinite(value) and value >= 0)]
    if bad or not (math.isfinite(gm1) and gm1 > 0):
        raise OutputErrorError(f"no usable gain for {', '.join(bad) or 'M1'} at {here.corner}, {here.temp} C")
    return found, gm1


def estimate(here, coefficients):
    """Three sigma of VOUT - VREF at one point, and the sigma of each term, from the transistor tables.

    Each term is the device's threshold sigma times its gain from gains(). The kit's threshold moves the
    current of a PMOS by only 0.86 to 0.94 of the same step on the gate, which the tables cannot show, so the
    PMOS terms stay that much pessimistic. The mean is not estimated here.
    """
    found, _ = gains(here)
    terms = {}
    for name, gain in found.items():
        device = here.sized[name]
        if device.model not in coefficients:
            raise OutputErrorError(f"no matching coefficient for {device.model} of {name}")
        coefficient = _positive(f"the matching coefficient of {device.model}", coefficients[device.model])
        terms[name] = gain * coefficient / math.sqrt(device.w * device.fingers * device.l)
    sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
    return 3 * sigma, terms


def coefficients(corner="tt"):
    return {model: mismatch.matching(model, corner) for model in mismatch.MODELS}


# Gain of the first current amplifier to VOUT (design review R13)
def fast_path_time(values, c_ca):
    """tau = R_CA (C_CA + C_X) from a table or ngspice estimate of the small-signal elements."""
    return _element(values, "R_CA") * (_positive("C_CA", c_ca) + _element(values, "C_X"))


def ca_gain(values, c_ca):
    """Gain B (C_CA + C_X) / (Gm1 tau) from the gate of M26 to VOUT, which is B / (Gm1 R_CA) at DC."""
    tau = fast_path_time(values, c_ca)
    return _element(values, "B") * (c_ca + _element(values, "C_X")) / (_element(values, "Gm1") * tau)


def _element(values, name):
    try:
        value = values[name]
    except (KeyError, TypeError):
        raise OutputErrorError(f"no {name} among the small-signal elements") from None
    return _positive(name, value)
