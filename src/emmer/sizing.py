"""Device sizing of the regulator from its targets"""

import math
import tomllib
from dataclasses import dataclass

import numpy as np

from emmer import devices, netlist, table
from emmer.inputs import Field, InputError, check, quantity, read
from emmer.point import Point

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"

SCHEMA = {
    "spec": {
        "vin": Field("V", many=True),
        "vref": Field("V"),
        "i_load": Field("A"),
        "c_load": Field("F", many=True),
        "dropout": Field("V"),
        "iq": Field("A"),
        "vout_noload": Field("V"),
        "output_error": Field("V"),
        "undershoot": Field("V"),
        "overshoot": Field("V"),
    },
    "margins": {
        "follower_saturation": Field("V", inclusive=True),
        "shunt_saturation": Field("V", inclusive=True),
        "shunt_range": Field("", least=1.0, inclusive=True),
        "input_pair_headroom": Field("V", inclusive=True),
        "source_headroom": Field("V", inclusive=True),
        "ea_output_low": Field("V", inclusive=True),
        "mp_drive": Field("", least=1.0, inclusive=True),
        "vout_noload": Field("V", inclusive=True),
        "quiescent_current": Field("A", inclusive=True),
        "excursion": Field("V", inclusive=True),
        "output_error": Field("V", inclusive=True),
    },
    "bias": {
        "i_bias": Field("A"),
        "i_b": Field("A"),
        "i_unit": Field("A"),
        "i_cascode": Field("A"),
    },
    "sink": {
        "i_l_min": Field("A", many=True),
        "gm_over_current": Field(""),
    },
    "search": {
        "b1": Field("", least=1.0, inclusive=True, many=True),
        "b2": Field("", least=1.0, inclusive=True, many=True),
        "i_ca": Field("A", many=True),
        "i_l_min": Field("A", many=True),
    },
    "compensation": {"k_it": Field(""), "k_et": Field(""), "k1_min": Field(""), "ke_min": Field(""),
                     "pm_min": Field("deg"), "ccomp": Field("F")},
    "pass": {
        "l": Field("m"),
        "finger_w": Field("m"),
        "rows": Field("", integer=True),
        "strap_pairs": Field("", integer=True),
        "strap_resistance": Field("ohm", inclusive=True),
    },
    "pair": {"gm_id": Field(""), "w": Field("m"), "l": Field("m")},
}

CHOSEN = ("M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12", "M15", "M16", "M17", "M18", "M25", "M26", "M27",
          "M28", "M33", "M35")
PMOS = {"M7", "M8", "M9", "M10", "M11", "M13", "M14", "M17", "M18", "M19", "M20", "M25", "M26", "M27", "M29",
        "M30", "M33"}


class SizingError(ValueError):
    """Targets that cannot be sized or read."""


@dataclass(frozen=True)
class Device:
    model: str
    w: float  # finger width in um
    l: float  # um
    fingers: int

    @property
    def width(self):
        return self.w * self.fingers


@dataclass(frozen=True, order=True)
class Candidate:
    """One design point of the search: the two current gains, I_CA and the minimum load."""
    b1: int
    b2: int
    i_ca: float
    i_l_min: float

    def label(self):
        return f"B1 {self.b1}, B2 {self.b2}, I_CA {self.i_ca * 1e6:g} uA, I_L,min {self.i_l_min * 1e6:g} uA"


# Targets
def _device(name, entry, path):
    if not isinstance(entry, dict) or set(entry) != {"w", "l", "fingers"}:
        raise InputError(f"{path}: devices.{name} needs exactly w, l and fingers")
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise InputError(f"{path}: devices.{name}.fingers = {fingers!r} must be a whole number of at least 1")
    w = check(quantity(entry["w"], "m", f"devices.{name}.w"), Field("m"), f"devices.{name}.w")
    l = check(quantity(entry["l"], "m", f"devices.{name}.l"), Field("m"), f"devices.{name}.l")
    return Device(PFET if name in PMOS else NFET, round(w * 1e6, 6), round(l * 1e6, 6), fingers)


def read_targets(path):
    targets = read(path, SCHEMA, other=("devices", "out_of_reach"))
    with open(path, "rb") as handle:
        document = tomllib.load(handle)
    entries = document.get("devices", {})
    missing = [name for name in CHOSEN if name not in entries]
    extra = sorted(set(entries) - set(CHOSEN))
    if missing or extra:
        raise InputError(f"{path}: devices misses {', '.join(missing) or 'nothing'}, "
                         f"and {', '.join(extra) or 'nothing'} is not chosen there")
    targets["devices"] = {name: _device(name, entries[name], path) for name in CHOSEN}

    # Gains are whole, and every current a whole number of bias units
    search, bias = targets["search"], targets["bias"]
    for name in ("b1", "b2"):
        for value in search[name]:
            if abs(value - round(value)) > 1e-9:
                raise InputError(f"{path}: search.{name} = {value:g} must be a whole number")
    for label, value in [("bias.i_bias", bias["i_bias"]), ("bias.i_b", bias["i_b"]),
                         ("bias.i_cascode", bias["i_cascode"])] + [("search.i_ca", value) for value in search["i_ca"]]:
        units = value / bias["i_unit"]
        if abs(units - round(units)) > 1e-6:
            raise InputError(f"{path}: {label} = {value * 1e6:g} uA is not a whole number of "
                             f"bias.i_unit = {bias['i_unit'] * 1e6:g} uA")
    if len(targets["sink"]["i_l_min"]) != 2 or not 0 < targets["sink"]["i_l_min"][0] < targets["sink"]["i_l_min"][1]:
        raise InputError(f"{path}: sink.i_l_min must be a range of two rising currents")

    from emmer import constraints

    targets["out_of_reach"] = []
    for entry in document.get("out_of_reach", []):
        # Without corner and temp the entry holds at every point
        keys = set(entry)
        if not ({"constraint", "reason"} <= keys <= {"constraint", "corner", "temp", "reason"}) \
                or ("corner" in keys) != ("temp" in keys) or entry["constraint"] not in constraints.CONSTRAINTS \
                or entry.get("corner", "tt") not in CORNERS or entry.get("temp", 27) not in TEMPERATURES \
                or not isinstance(entry["reason"], str) or not entry["reason"].strip():
            raise InputError(f"{path}: out_of_reach entry {entry} needs a known constraint, a corner and temp or "
                             f"neither, and a reason")
        targets["out_of_reach"].append(entry)
    return targets


def candidates(targets):
    """Every candidate of the search grid, in a fixed order."""
    search = targets["search"]
    return [Candidate(int(round(b1)), int(round(b2)), i_ca, i_l_min)
            for b1 in search["b1"] for b2 in search["b2"] for i_ca in search["i_ca"] for i_l_min in search["i_l_min"]]


def bias_of(targets, candidate):
    """Bias currents and gains of one candidate, as Point takes them."""
    return {**targets["bias"], "i_ca": candidate.i_ca, "b1": candidate.b1, "b2": candidate.b2}


def _whole(value, what):
    if abs(value - round(value)) > 1e-6 or round(value) < 1:
        raise SizingError(f"{what} = {value:g} is not a whole number of fingers")
    return int(round(value))


def point(tables, targets, candidate, sized, corner, temp, vin, memo=None):
    return Point(tables, bias_of(targets, candidate), targets["spec"]["vref"], sized, corner, temp, vin, memo)


# Pass device
def mp_current_per_um(tables, corner, temp, l, finger_w, vin, vout, gate, current, strap):
    """Current per um of Mp at the gate, with the strap drop of the current on each side."""
    drop = current * strap / 2
    vsg, vsd = vin - drop - gate, vin - vout - 2 * drop
    try:
        return tables.density(PFET, corner, temp, l, vsg, vsd, width=finger_w)
    except devices.DeviceTableError:
        upper = tables.vds_axis[np.searchsorted(tables.vds_axis, vsd)]
        if upper == vsd:
            raise

    # The lower VDS row of the table stops short of this VSG: take the upper row, scaled by the ratio of the
    # two VDS at the highest VSG that both reach
    reach = vsg
    while reach > 0.3:
        reach -= 0.01
        try:
            ratio = (tables.density(PFET, corner, temp, l, reach, vsd, width=finger_w)
                     / tables.density(PFET, corner, temp, l, reach, upper, width=finger_w))
            return ratio * tables.density(PFET, corner, temp, l, vsg, upper, width=finger_w)
        except devices.DeviceTableError:
            continue
    raise devices.DeviceTableError(f"Mp at {corner}, {temp} C: no current at VSG = {vsg:g} V, VSD = {vsd:g} V")


def mp_width(tables, targets, gate, vin, vout, strap, corner, temp):
    """Width of Mp in um for i_load times the drive margin at the given point."""
    passing, spec = targets["pass"], targets["spec"]
    finger_w, l = round(passing["finger_w"] * 1e6, 6), round(passing["l"] * 1e6, 6)
    needed = targets["margins"]["mp_drive"] * spec["i_load"]
    per_um = mp_current_per_um(tables, corner, temp, l, finger_w, vin, vout, gate, spec["i_load"], strap)
    return needed / per_um


def dropout_point(targets):
    """VIN and VOUT of the dropout row: VOUT 1 % low, VIN above it by the dropout."""
    spec = targets["spec"]
    vout = 0.99 * spec["vref"]
    return vout + spec["dropout"], vout


def size(targets, tables, candidate, memo=None):
    """Device sizes of one candidate."""
    bias, chosen = targets["bias"], dict(targets["devices"])
    b1, b2, unit = candidate.b1, candidate.b2, bias["i_unit"]
    sized = dict(chosen)

    # Input pair and followers from gm/ID at tt, 27 C
    pair = targets["pair"]
    w, l = round(pair["w"] * 1e6, 6), round(pair["l"] * 1e6, 6)
    density = _density_for_gm_id(tables, NFET, w, l, pair["gm_id"])
    fingers = max(1, math.ceil(bias["i_b"] / density / w - 1e-9))
    for name in ("M1", "M2", "M3", "M4"):
        sized[name] = Device(NFET, w, l, fingers)

    # First current amplifier: its input devices take I_CA in units, so their density stays put
    units = _whole(candidate.i_ca / unit, "I_CA in bias units")
    for name in ("M26", "M27", "M28", "M35"):
        device = chosen[name]
        sized[name] = Device(device.model, device.w, device.l, device.fingers * units)

    # Mirrors by ratio: M13 carries I_D1 / 2, M19 and M22 give B2 / 2 each way, M29 to M31 give B1
    def scaled(name, reference, ratio):
        device = sized[reference]
        sized[name] = Device(PFET if name in PMOS else NFET, device.w, device.l,
                             _whole(device.fingers * ratio, f"{name} as {ratio:g} x {reference}"))

    scaled("M13", "M17", 0.5)
    scaled("M14", "M9", 0.5)
    scaled("M19", "M18", b2 / 2)
    scaled("M20", "M10", b2 / 2)
    scaled("M22", "M16", b2)
    scaled("M21", "M15", b2)
    scaled("M29", "M26", b1)
    scaled("M30", "M27", b1)
    scaled("M31", "M28", b1)
    scaled("M36", "M35", b1)

    # NMOS bias: fingers of the M28 unit, one bias unit each
    base = chosen["M28"]
    for name, current in (("M23", bias["i_bias"]), ("M24", bias["i_b"]), ("M34", bias["i_cascode"])):
        sized[name] = Device(NFET, base.w, base.l, _whole(current / unit, f"{name} in bias units"))

    # Minimum load: M32 on the gate of M6 at VDS = VREF, fingers for I_L,min at tt, 27 C
    spec = targets["spec"]
    sized["M32"] = chosen["M6"]
    typical = point(tables, targets, candidate, sized, "tt", 27, min(spec["vin"]), memo)
    per_finger = typical.sink(0.0) / chosen["M6"].fingers
    sized["M32"] = Device(NFET, chosen["M6"].w, chosen["M6"].l, max(1, int(round(candidate.i_l_min / per_finger))))

    # Pass device at the dropout row's own point, with the gate as low as the pull-down takes it, at the
    # weakest corner and temperature
    passing = targets["pass"]
    finger_w, lp = round(passing["finger_w"] * 1e6, 6), round(passing["l"] * 1e6, 6)
    vin_drop, vout_drop = dropout_point(targets)
    width = 0.0
    for corner in CORNERS:
        for temp in TEMPERATURES:
            low = point(tables, targets, candidate, sized, corner, temp, vin_drop, memo).ea_low(vout_drop)
            try:
                width = max(width, mp_width(tables, targets, low, vin_drop, vout_drop, passing["strap_resistance"],
                                            corner, temp))
            except devices.DeviceTableError:
                # Denser than the table reaches: far stronger than the weakest corner
                continue

    # The layout wants an even number of fingers in each row
    step = finger_w * passing["rows"] * 2
    sized["Mp"] = Device(PFET, finger_w, lp, _whole(math.ceil(width / step - 1e-9) * passing["rows"] * 2, "Mp"))
    return sized


def from_table(parts):
    """Devices of a device table as written by render()."""
    sized = {name: Device(entry["model"], entry["w_um"], entry["l_um"], entry["fingers"])
             for name, entry in parts["devices"].items()}
    passing = parts["pass"]
    sized["Mp"] = Device(passing["model"], passing["finger_w_um"], passing["l_um"], table.pass_fingers(parts))
    return sized


def candidate_of(parts):
    """The candidate that a device table was sized for."""
    bias = parts["bias"]
    return Candidate(int(bias["b1"]), int(bias["b2"]), bias["i_ca_ua"] * 1e-6, bias["i_l_min_ua"] * 1e-6)


def _density_for_gm_id(tables, model, w, l, target):
    """Current density at which gm/ID falls to the target, tt and 27 C."""
    grid = tables.density_axis
    values = []
    for density in grid:
        try:
            values.append(tables.gm_id(model, "tt", 27, l, density, 0.2, width=w))
        except devices.DeviceTableError:
            values.append(np.nan)
    values = np.array(values)
    below = np.flatnonzero(np.isfinite(values) & (values <= target))
    if below.size == 0 or below[0] == 0:
        raise SizingError(f"gm/ID of {target:g} /V is not in the table of {model}, L = {l} um")
    index = below[0]
    fraction = (values[index - 1] - target) / (values[index - 1] - values[index])
    return float(np.exp(np.log(grid[index - 1]) + fraction * (np.log(grid[index]) - np.log(grid[index - 1]))))


# Device table
def render(targets, candidate, sized, caps, source):
    """Text of ldo/devices.toml."""
    bias, passing, mp = targets["bias"], targets["pass"], sized["Mp"]
    lines = [
        f"# Generated by emmer size from {source}. Do not edit.",
        "",
        "[bias]",
        f"i_bias_ua = {bias['i_bias'] * 1e6:g}",
        f"i_b_ua = {bias['i_b'] * 1e6:g}",
        f"i_ca_ua = {candidate.i_ca * 1e6:g}",
        f"i_l_min_ua = {candidate.i_l_min * 1e6:g}",
        f"b1 = {candidate.b1}",
        f"b2 = {candidate.b2}",
        "",
        "[pass]",
        f'model = "{mp.model}"',
        f"w_um = {mp.width:.1f}",
        f"l_um = {mp.l:g}",
        f"finger_w_um = {mp.w:.1f}",
        f"rows = {int(passing['rows'])}",
        f"i_max_ma = {targets['spec']['i_load'] * 1e3:g}",
        f"strap_pairs = {int(passing['strap_pairs'])}",
        "",
        "# The test cell of the MIM capacitor is C_SM",
        "[cmim]",
        'model = "cap_mim_m3_1"',
        f"c_pf = {caps['C_SM'] * 1e12:.2f}",
        "",
        "[devices]",
    ]
    for name in table.DEVICES:
        device = sized[name]
        lines.append(f'{name} = {{ model = "{device.model}", w_um = {device.w:g}, l_um = {device.l:g}, '
                     f"fingers = {device.fingers} }}")
    lines += ["", "[caps]"]
    for name in table.CAPS:
        lines.append(f'{name} = {{ model = "cap_mim_m3_1", c_pf = {caps[name] * 1e12:.2f} }}')
    return "\n".join(lines) + "\n"


def ldo_netlist(targets, candidate, sized, caps):
    """Netlist of the regulator as the device table would give it."""
    return netlist.render("ldo", tomllib.loads(render(targets, candidate, sized, caps, "the sizing")))
