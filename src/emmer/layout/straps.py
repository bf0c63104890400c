"""Strap widths and cut counts from the kit's current-density limits"""

import math
import re
from pathlib import Path

from emmer.layout.tech import pdk_root

# The kit's technology LEF gives DC limits at Tj = 90 C. They are derated to the
# highest operating temperature with Black's equation (J. R. Black, "Electromigration
# failure modes in aluminum metallization for semiconductor devices", Proc. IEEE,
# vol. 57, no. 9, 1969): for the same lifetime J2 = J1 exp(Ea/(n k) (1/T2 - 1/T1)).
# Ea = 0.9 eV is the upper end of the range for Al-Cu lines and n = 2, so the
# derating is the stronger one of the usual choices.
LIMIT_TEMP_C = 90.0
ACTIVATION_EV = 0.9
CURRENT_EXPONENT = 2.0
BOLTZMANN_EV = 8.617333e-5

METALS = ("met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")


def technology_lef():
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    if not path.is_file():
        raise RuntimeError(f"technology LEF missing: {path}")
    return path


def read_limits(path=None):
    """DCCURRENTDENSITY AVERAGE of every layer, mA/um for metals and mA a cut for vias."""
    path = Path(path) if path else technology_lef()
    text = path.read_text()
    limits = {}
    for match in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        name, body = match.group(1), match.group(2)
        found = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", body)
        if found:
            limits[name] = float(found.group(1))
    for name in METALS[:4] + CUTS[:4]:
        if name not in limits:
            raise RuntimeError(f"{path}: no DC current limit for {name}")
    return limits


def derating(temp_c):
    """Factor on the 90 C limit at another junction temperature."""
    t_limit = LIMIT_TEMP_C + 273.15
    t_use = temp_c + 273.15
    exponent = ACTIVATION_EV / (CURRENT_EXPONENT * BOLTZMANN_EV) * (1.0 / t_use - 1.0 / t_limit)
    return math.exp(exponent)


def _limit(layer, temp_c, limits):
    limits = limits if limits is not None else read_limits()
    if layer not in limits:
        raise KeyError(f"no current-density limit for layer {layer!r}")
    if not math.isfinite(temp_c):
        raise ValueError(f"temperature {temp_c} is not a number")
    return limits[layer] * derating(temp_c)


def _current(current_ma):
    value = float(current_ma)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"current {current_ma} mA is not a positive number")
    return value


def min_width_um(layer, current_ma, temp_c=125.0, limits=None):
    """Least metal width that carries a DC current at a temperature."""
    if layer not in METALS:
        raise KeyError(f"{layer!r} is not a metal layer")
    return _current(current_ma) / _limit(layer, temp_c, limits)


def min_cuts(via, current_ma, temp_c=125.0, limits=None):
    """Least number of cuts that carry a DC current at a temperature."""
    if via not in CUTS:
        raise KeyError(f"{via!r} is not a cut layer")
    per_cut = _limit(via, temp_c, limits)
    # Keep a count that lands exactly on the limit from rounding up by float noise.
    return max(1, math.ceil(_current(current_ma) / per_cut - 1e-9))


def check_width(layer, width_um, current_ma, temp_c=125.0, limits=None):
    """Raise when a strap is narrower than its current needs."""
    need = min_width_um(layer, current_ma, temp_c, limits)
    if width_um + 1e-9 < need:
        raise ValueError(f"{layer} strap {width_um:.3f} um carries {current_ma:.3f} mA, needs {need:.3f} um")
    return need


def check_cuts(via, count, current_ma, temp_c=125.0, limits=None):
    """Raise when a via array has fewer cuts than its current needs."""
    need = min_cuts(via, current_ma, temp_c, limits)
    if count < need:
        raise ValueError(f"{count} {via} cuts carry {current_ma:.3f} mA, need {need}")
    return need
