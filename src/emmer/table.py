"""Device table of the regulator"""

import math
import tomllib
from pathlib import Path

# cap_mim_m3_1 at the nominal corner: C = CA (W + DW)(L + DW)
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15

REQUIRED = {
    "pass": {"model": str, "w_um": float, "l_um": float, "finger_w_um": float, "rows": int, "i_max_ma": float},
    "cmim": {"model": str, "c_pf": float},
}


def load(path):
    """Read and check the device table."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"device table {path} not found")
    with path.open("rb") as handle:
        try:
            table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    for section, keys in REQUIRED.items():
        if section not in table:
            raise ValueError(f"{path}: section [{section}] missing")
        for key, kind in keys.items():
            if key not in table[section]:
                raise ValueError(f"{path}: [{section}] {key} missing")
            value = table[section][key]
            if kind is str and not isinstance(value, str):
                raise ValueError(f"{path}: [{section}] {key} must be a string")
            if kind in (int, float):
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ValueError(f"{path}: [{section}] {key} must be a number")
                if not math.isfinite(value) or value <= 0:
                    raise ValueError(f"{path}: [{section}] {key} = {value} must be positive")
    return table


def pass_fingers(table):
    spec = table["pass"]
    fingers = spec["w_um"] / spec["finger_w_um"]
    if abs(fingers - round(fingers)) > 1e-6:
        raise ValueError(f"W = {spec['w_um']} um is no whole number of {spec['finger_w_um']} um fingers")
    return int(round(fingers))


def mim_side_um(c_pf):
    """Side of a square cap_mim_m3_1 plate for a capacitance, on the 10 nm grid."""
    side = math.sqrt(c_pf * 1000 / MIM_FF_PER_UM2) - MIM_DW_UM
    return math.floor(side * 100 + 1e-9) / 100

