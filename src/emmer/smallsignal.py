"""Small-signal parameters of the regulator from operating points"""

import hashlib
import json
import re
from pathlib import Path

from emmer import devices, model, simulate

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
VIN = (1.2, 1.5)
LOADS = (0.0, 1e-4, 1e-3, 1e-2)
QUANTITIES = ("gm", "gds", "gmbs", "cgg", "cgd", "cgso", "cgdo", "cgbo", "cdd", "id")
DEVICES = {
    "Mp": "pfet", "M1": "nfet", "M2": "nfet", "M13": "pfet", "M16": "nfet", "M17": "pfet", "M18": "pfet",
    "M19": "pfet", "M20": "pfet", "M21": "nfet", "M22": "nfet", "M26": "pfet", "M27": "pfet", "M29": "pfet",
    "M32": "nfet", "M35": "nfet",
}


def probe(name, kind, quantity):
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{kind}_01v8_lvt[{quantity}]"


def deck(netlist, corner, temp, vin):
    lines = []
    for load in LOADS:
        lines += [f"alter iload dc={load:g}", "op", f"echo point {load:g}"]
        lines += [f"print {probe(name, kind, quantity)}" for name, kind in DEVICES.items() for quantity in QUANTITIES]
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


def parse(text, source):
    """Device quantities at each load, from the printed output of one run."""
    parts = re.split(r"^point (\S+)\s*$", text, flags=re.MULTILINE)
    if len(parts) != 2 * len(LOADS) + 1:
        raise simulate.SimulationError(f"{source}: expected {len(LOADS)} operating points, found {(len(parts) - 1) // 2}")
    points = []
    for index, load in enumerate(LOADS):
        if abs(float(parts[1 + 2 * index]) - load) > 1e-12:
            raise simulate.SimulationError(f"{source}: operating points out of order")
        block = parts[2 + 2 * index]
        names = [probe(name, kind, quantity) for name, kind in DEVICES.items() for quantity in QUANTITIES]
        values = simulate.values(block, names, source=f"{source} at {load:g} A")
        points.append({name: {quantity: values[probe(name, kind, quantity)] for quantity in QUANTITIES}
                       for name, kind in DEVICES.items()})
    return points


def _cascode(main, cascode):
    """Output conductance of a device with a cascode on top."""
    return cascode["gds"] * main["gds"] / (abs(cascode["gm"]) + abs(cascode["gmbs"]) + cascode["gds"] + main["gds"])


def _gate(device):
    """Gate capacitance to ground and to the drain, overlaps included."""
    total = device["cgg"] + device["cgso"] + device["cgdo"] + device["cgbo"]
    drain = device["cgdo"] - device["cgd"]
    return total - drain, drain


def parameters(point):
    """Elements of Fig. 2 at one operating point, C_L, C_FB and C_CA left out."""
    d = point
    gm = {name: abs(values["gm"]) for name, values in d.items()}

    # EA: I_D2 up through M18 to M19, I_D1 down through M17 to M13 and M16 to M22
    gm1 = gm["M19"] / gm["M18"] * gm["M2"] + gm["M13"] / gm["M17"] * gm["M22"] / gm["M16"] * gm["M1"]
    r_o1 = 1.0 / (_cascode(d["M19"], d["M20"]) + _cascode(d["M22"], d["M21"]))
    c_gs, c_gd = _gate(d["Mp"])
    c_o1 = c_gs + abs(d["M20"]["cdd"]) + abs(d["M21"]["cdd"])

    # Output node, current amplifier and its input node
    r_o2 = 1.0 / (d["Mp"]["gds"] + d["M32"]["gds"])
    b = gm["M29"] / gm["M26"] * gm["M22"] / gm["M16"]
    c_x = sum(_gate(d[name])[0] + _gate(d[name])[1] for name in ("M26", "M29")) \
        + abs(d["M27"]["cdd"]) + abs(d["M35"]["cdd"])
    return {"Gm1": gm1, "R_o1": r_o1, "C_o1": c_o1, "Gm2": gm["Mp"], "R_o2": r_o2, "C_gd": c_gd,
            "R_CA": 1.0 / gm["M26"], "B": b, "C_X": c_x, "I_p": abs(d["Mp"]["id"])}


def to_params(values, c_load, c_sm, c_ca):
    return model.Params(Gm1=values["Gm1"], R_o1=values["R_o1"], C_o1=values["C_o1"], Gm2=values["Gm2"],
                        R_o2=values["R_o2"], C_L=c_load, C_FB=c_sm + values["C_gd"], C_CA=c_ca,
                        R_CA=values["R_CA"], B=values["B"], C_X=values["C_X"])


def _key(netlist_text):
    # The capacitors do not move the operating point, so they are left out of the key
    kept = [line for line in netlist_text.splitlines() if "cap_mim" not in line]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()[:16]


def extract(netlist, cache="build/smallsignal", workers=None):
    """Parameters at every corner, temperature, input voltage and load: {(corner, temp, vin): [per load]}."""
    text = Path(netlist).read_text()
    path = Path(cache) / f"{_key(text)}.json"
    if path.is_file():
        stored = json.loads(path.read_text())
        return {tuple(json.loads(key)): value for key, value in stored.items()}

    points = [(corner, temp, vin) for corner in CORNERS for temp in TEMPERATURES for vin in VIN]
    decks = {f"{corner}_{temp}_{vin:g}": deck(netlist, corner, temp, vin) for corner, temp, vin in points}
    outputs = simulate.run(decks, Path(cache) / "runs", workers)
    result = {}
    for corner, temp, vin in points:
        name = f"{corner}_{temp}_{vin:g}"
        result[(corner, temp, vin)] = [parameters(point) for point in parse(outputs[name], name)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({json.dumps(list(key)): value for key, value in result.items()}, indent=1))
    return result
