"""Small-signal parameters of the regulator from operating points"""

import hashlib
import json
import re
from dataclasses import dataclass
from pathlib import Path

from emmer import devices, model, simulate

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
VIN = (1.2, 1.5)
LOADS = (0.0, 1e-4, 1e-3, 1e-2)
QUANTITIES = ("gm", "gds", "gmbs", "cgg", "cgd", "cgso", "cgdo", "cgbo", "cdd", "capbd", "id")

# Devices named by the parameters, in the device table's names. The cascodes M9, M10, M14 and M15 are
# optional, and every node is read from the netlist.
NAMED = ("Mp", "M1", "M2", "M3", "M4", "M5", "M6", "M13", "M16", "M17", "M18", "M19", "M20", "M21", "M22", "M26",
         "M29", "M32")
NODES = ("GATE", "VOUT", "D1", "D2", "N16", "D4", "CA")

LINE = re.compile(r"^X(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_01v8_lvt\s", re.IGNORECASE)


class SmallSignalError(ValueError):
    """A netlist whose devices or nodes the parameters cannot be read from."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


def read_devices(text, source="netlist"):
    """The MOS devices of the regulator's subcircuit by name, checked for every device and node that the
    parameters name."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.upper().startswith("XM"):
            continue
        match = LINE.match(line)
        if not match:
            raise SmallSignalError(f"{source}:{number}: cannot read the device line: {line}")
        name, drain, gate, terminal, bulk, kind = match.groups()
        if name in found:
            raise SmallSignalError(f"{source}:{number}: {name} is defined twice")
        found[name] = Device(name, kind.lower(), drain.upper(), gate.upper(), terminal.upper(), bulk.upper())
    missing = [name for name in NAMED if name not in found]
    if missing:
        raise SmallSignalError(f"{source}: no device {', '.join(missing)}, which the small-signal parameters need")
    used = {node for device in found.values() for node in (device.drain, device.gate, device.source)}
    absent = [node for node in NODES if node not in used]
    if absent:
        raise SmallSignalError(f"{source}: no device on node {', '.join(absent)}")
    return found


def probe(device, quantity):
    return f"@m.xdut.x{device.name.lower()}.msky130_fd_pr__{device.kind}_01v8_lvt[{quantity}]"


def deck(netlist, corner, temp, vin, table=None):
    table = table or read_devices(Path(netlist).read_text(), str(netlist))
    lines = []
    for load in LOADS:
        lines += [f"alter iload dc={load:g}", "op", f"echo point {load:g}"]
        lines += [f"print {probe(device, quantity)}" for device in table.values() for quantity in QUANTITIES]
    body = "\n".join(lines)
    return f"""* Operating points of the regulator for its small-signal parameters, {corner}, {temp} C, VIN {vin:g} V
.lib {devices.library()} {corner}
.include {Path(netlist).resolve()}
.option temp={temp}
vin vin 0 {vin:g}
vref vref 0 1.0
ibias 0 ibias 1u
xdut vin 0 vref out out ibias ldo
iload out 0 0

.control
set num_threads=1
set numdgt=10
{body}
.endc
.end
"""


def parse(text, source, table):
    """Device quantities at each load, from the printed output of one run."""
    parts = re.split(r"^point (\S+)\s*$", text, flags=re.MULTILINE)
    if len(parts) != 2 * len(LOADS) + 1:
        raise simulate.SimulationError(f"{source}: expected {len(LOADS)} operating points, found {(len(parts) - 1) // 2}")
    points = []
    for index, load in enumerate(LOADS):
        if abs(float(parts[1 + 2 * index]) - load) > 1e-12:
            raise simulate.SimulationError(f"{source}: operating points out of order")
        block = parts[2 + 2 * index]
        names = [probe(device, quantity) for device in table.values() for quantity in QUANTITIES]
        values = simulate.values(block, names, source=f"{source} at {load:g} A")
        points.append({name: {quantity: values[probe(device, quantity)] for quantity in QUANTITIES}
                       for name, device in table.items()})
    return points


def _whole(device):
    """Conductance at a device's source with its gate and drain held: gm + gmbs + gds."""
    return abs(device["gm"]) + abs(device["gmbs"]) + device["gds"]


def _cascode(main, cascode):
    """Output conductance of a device with a cascode on top."""
    return cascode["gds"] * main["gds"] / (_whole(cascode) + main["gds"])


def _gate(device):
    """Gate capacitance to ground and to the drain, overlaps included."""
    total = device["cgg"] + device["cgso"] + device["cgdo"] + device["cgbo"]
    drain = device["cgdo"] - device["cgd"]
    return total - drain, drain


def _drain(device):
    """Drain capacitance to ground: intrinsic, gate overlap and junction."""
    return abs(device["cdd"]) + device["cgdo"] + device["capbd"]


def _terminals(table, node):
    return sum((device.drain == node) + (device.gate == node) + (device.source == node) for device in table.values())


def _under(table, device):
    """The device that a cascode sits on: the only other terminal at its source."""
    if _terminals(table, device.source) != 2:
        return None
    return next((other for other in table.values() if other.drain == device.source), None)


def _over(table, device):
    """The cascode that sits on a device: the only other terminal at its drain."""
    if _terminals(table, device.drain) != 2:
        return None
    return next((other for other in table.values() if other.source == device.drain), None)


def delivered(table, point, name):
    """gm of a device as its cascode passes it on. Where the cascode leaves the device near triode, as the
    gate of Mp near VIN does to M19 at fs and 125 C, its gds takes part of the current."""
    values = point[name]
    cascode = _over(table, table[name])
    if cascode is None:
        return abs(values["gm"])
    return abs(values["gm"]) / (1.0 + values["gds"] / _whole(point[cascode.name]))


def node_capacitance(table, point, node, skip=()):
    """Gates and drains on a node, with their overlaps and junctions."""
    total = 0.0
    for name, device in table.items():
        if name in skip:
            continue
        if device.gate == node:
            total += sum(_gate(point[name]))
        if device.drain == node:
            total += _drain(point[name])
    return total


def node_conductance(table, point, node):
    """Conductance of a diode node: the diode's gm, through its cascode where it has one, and the output
    conductance of every other drain there."""
    total = 0.0
    for name, device in table.items():
        if device.drain != node:
            continue
        values = point[name]
        under = _under(table, device)
        if device.gate == node:
            total += abs(values["gm"]) + values["gds"]
        elif under is not None and under.gate == node:
            # A diode through its cascode. Where the cascode is in triode (M9 and M10 at fs and 125 C) it
            # shorts the diode's drain to the node, and gds of the diode adds to its gm.
            low, passing = point[under.name], _whole(values)
            total += (abs(low["gm"]) + low["gds"] * values["gds"] / passing) / (1.0 + low["gds"] / passing)
        elif under is not None:
            total += _cascode(point[under.name], values)
        else:
            total += values["gds"]
    return total


def parameters(point, table):
    """Elements of Fig. 2 and the regulator's terms at one operating point, C_L, C_FB and C_CA left out."""
    d = point
    gm = {name: delivered(table, d, name) for name in d}
    g_d1, g_d2, g_16 = (node_conductance(table, d, node) for node in ("D1", "D2", "N16"))

    # The sources X1 and X2 give way to the pair's current through the followers and shunts, so the pair
    # delivers a few % less than its gm
    give1 = 1.0 + _whole(d["M1"]) * d["M3"]["gds"] / (gm["M5"] * _whole(d["M3"]))
    give2 = 1.0 + _whole(d["M2"]) * d["M4"]["gds"] / (gm["M6"] * _whole(d["M4"]))

    # EA: I_D2 up through M18 to M19, I_D1 down through M17 to M13 and M16 to M22. The pair's own
    # output conductance is part of each diode node.
    up = gm["M19"] / g_d2 * gm["M2"] / give2
    down = gm["M13"] / g_d1 * gm["M22"] / g_16 * gm["M1"] / give1
    r_o1 = 1.0 / (_cascode(d["M19"], d["M20"]) + _cascode(d["M22"], d["M21"]))
    c_gs, c_gd = _gate(d["Mp"])
    c_o1 = c_gs + node_capacitance(table, d, "GATE", skip=("Mp",))

    # Output node, current amplifier and its input node
    r_o2 = 1.0 / (d["Mp"]["gds"] + d["M32"]["gds"])
    r_ca = 1.0 / node_conductance(table, d, "CA")
    b = gm["M29"] * r_ca * gm["M22"] / g_16
    c_x = node_capacitance(table, d, "CA")

    # N16 carries the first amplifier's current and the I_D1 half of Gm1 to M22
    tau_16 = node_capacitance(table, d, "N16") / g_16

    # M32 copies I_D2 from the shunt M6. The follower M4 and M6 hold X2 in a loop through D4, which
    # settles at gm4 gm6 / (C_D4 (gm2 + gm4)).
    g_f = gm["M32"] / gm["M6"] * gm["M2"] / give2 * (1.0 - d["M2"]["gds"] / g_d2)
    tau_f = node_capacitance(table, d, "D4") * (gm["M2"] + gm["M4"]) / (gm["M4"] * gm["M6"])
    return {"Gm1": up + down, "R_o1": r_o1, "C_o1": c_o1, "Gm2": gm["Mp"], "R_o2": r_o2, "C_gd": c_gd,
            "R_CA": r_ca, "B": b, "C_X": c_x, "I_p": abs(d["Mp"]["id"]), "tau_16": tau_16,
            "Gm1_16": down, "G_F": g_f, "tau_F": tau_f}


def to_params(values, c_load, c_sm, c_ca, terms=model.TERMS):
    """The model's elements at one point, with the regulator's terms named in terms and the rest off."""
    return model.Params(Gm1=values["Gm1"], R_o1=values["R_o1"], C_o1=values["C_o1"], Gm2=values["Gm2"],
                        R_o2=values["R_o2"], C_L=c_load, C_FB=c_sm + values["C_gd"], C_CA=c_ca,
                        R_CA=values["R_CA"], B=values["B"], C_X=values["C_X"],
                        **{name: values.get(name, 0.0) for name in terms})


def _key(netlist_text):
    # The capacitors do not move the operating point, so they are left out of the key. This module is in
    # it, so that a change of the parameters' definitions is not met by an older cache.
    kept = [line for line in netlist_text.splitlines() if "cap_mim" not in line]
    own = Path(__file__).read_text()
    return hashlib.sha256("\n".join([*kept, own]).encode()).hexdigest()[:16]


def extract(netlist, cache="build/smallsignal", workers=None, points=None):
    """Parameters at every corner, temperature, input voltage and load: {(corner, temp, vin): [per load]}.

    points narrows the run to some (corner, temp, vin), which are then not cached.
    """
    text = Path(netlist).read_text()
    table = read_devices(text, str(netlist))
    path = Path(cache) / f"{_key(text)}.json"
    if points is None and path.is_file():
        stored = json.loads(path.read_text())
        return {tuple(json.loads(key)): value for key, value in stored.items()}

    chosen = points or [(corner, temp, vin) for corner in CORNERS for temp in TEMPERATURES for vin in VIN]
    decks = {f"{corner}_{temp}_{vin:g}": deck(netlist, corner, temp, vin, table) for corner, temp, vin in chosen}
    outputs = simulate.run(decks, Path(cache) / "runs", workers)
    result = {}
    for corner, temp, vin in chosen:
        name = f"{corner}_{temp}_{vin:g}"
        result[(corner, temp, vin)] = [parameters(point, table) for point in parse(outputs[name], name, table)]
    if points is None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({json.dumps(list(key)): value for key, value in result.items()}, indent=1))
    return result
