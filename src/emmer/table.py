"""Device table of the regulator"""

import math
import tomllib
from pathlib import Path

# cap_mim_m3_1 at the nominal corner: C = CA (W + DW)(L + DW)
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15

# CA in fF/um2 and DW in um of the kit's cap_nom, cap_high and cap_low, and the cap corner that goes with
# each process corner in signoff/ldo.limits.toml
MIM_CORNERS = {"nom": (2.0, 0.15), "high": (2.23, 0.245), "low": (1.78, 0.055)}
CAP_OF_PROCESS = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}

REQUIRED = {
    "bias": {"i_bias_ua": float, "i_b_ua": float, "i_ca_ua": float, "i_l_min_ua": float, "b1": float, "b2": float},
    "pass": {"model": str, "w_um": float, "l_um": float, "finger_w_um": float, "rows": int, "i_max_ma": float},
    "cmim": {"model": str, "c_pf": float},
}
DEVICE = {"model": str, "w_um": float, "l_um": float, "fingers": int}
CAP = {"model": str, "c_pf": float}
MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
# Every device of the regulator's netlist template
DEVICES = tuple(f"M{index}" for index in range(1, 37))
CAPS = ("C_CA", "C_SM")


def _check_entry(path, label, entry, keys):
    if not isinstance(entry, dict):
        raise ValueError(f"{path}: {label} must be a table")
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise ValueError(f"{path}: {label} has unknown key {', '.join(unknown)}")
    for key, kind in keys.items():
        if key not in entry:
            raise ValueError(f"{path}: {label} {key} missing")
        value = entry[key]
        if kind is str and not isinstance(value, str):
            raise ValueError(f"{path}: {label} {key} must be a string")
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise ValueError(f"{path}: {label} {key} must be a whole number")
        if kind in (int, float):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{path}: {label} {key} must be a number")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{path}: {label} {key} = {value} must be positive")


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
        _check_entry(path, f"[{section}]", {key: table[section][key] for key in keys}, keys)

    # Regulator devices and capacitors
    for section, names, keys in (("devices", DEVICES, DEVICE), ("caps", CAPS, CAP)):
        entries = table.get(section)
        if not isinstance(entries, dict):
            raise ValueError(f"{path}: section [{section}] missing")
        missing = [name for name in names if name not in entries]
        unknown = sorted(set(entries) - set(names))
        if missing or unknown:
            raise ValueError(f"{path}: [{section}] misses {', '.join(missing) or 'nothing'}, has unknown {', '.join(unknown) or 'nothing'}")
        for name in names:
            _check_entry(path, f"[{section}] {name}", entries[name], keys)
    for name, entry in table["devices"].items():
        if entry["model"] not in MODELS:
            raise ValueError(f"{path}: [devices] {name} model {entry['model']} is not one of {', '.join(MODELS)}")
    return table


def pass_fingers(table):
    spec = table["pass"]
    fingers = spec["w_um"] / spec["finger_w_um"]
    if abs(fingers - round(fingers)) > 1e-6:
        raise ValueError(f"W = {spec['w_um']} um is no whole number of {spec['finger_w_um']} um fingers")
    return int(round(fingers))


def mim_pf(w_um, l_um, process="tt"):
    """Capacitance of a cap_mim_m3_1 plate at the cap corner of a process corner, in pF."""
    per_area, growth = MIM_CORNERS[CAP_OF_PROCESS[process]]
    return per_area * (w_um + growth) * (l_um + growth) * 1e-3


def mim_scale(process):
    """Capacitance per area at the cap corner of a process corner against nominal."""
    return MIM_CORNERS[CAP_OF_PROCESS[process]][0] / MIM_CORNERS["nom"][0]


def mim_side_um(c_pf):
    """Side of a square cap_mim_m3_1 plate for a capacitance, on the 10 nm grid."""
    side = math.sqrt(c_pf * 1000 / MIM_FF_PER_UM2) - MIM_DW_UM
    return math.floor(side * 100 + 1e-9) / 100

