"""Operating points of the regulator against the sizing"""

import re
from pathlib import Path

from emmer import devices, simulate, sizing, table

QUANTITIES = ("vds", "vgs", "vdsat", "vth", "id")
DIFFERENCE_LIMIT = 0.05  # V, between ngspice and the prediction
BEGIN = ".. begin emmer op"
END = ".. end emmer op"


def probe(name, model):
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{model}"


def deck(netlist, corner, temp, vin, vref, i_bias, load, names):
    kit = devices.library()
    prints = "\n".join(f"print {probe(name, model)}[{quantity}]" for name, model in names for quantity in QUANTITIES)
    return f"""* Operating point of the regulator, {corner}, {temp} C, VIN {vin:g} V, {load * 1e3:g} mA
.lib {kit} {corner}
.include {Path(netlist).resolve()}
.option temp={temp}
vin vin 0 {vin:g}
vref vref 0 {vref:g}
ibias 0 ibias {i_bias:g}
xdut vin 0 vref out out ibias ldo
iload out 0 {load:g}

.control
set num_threads=1
set numdgt=8
op
{prints}
.endc
.end
"""


def region(values):
    if abs(values["vgs"]) < abs(values["vth"]):
        return "weak inversion" if abs(values["vds"]) >= abs(values["vdsat"]) else "weak, triode"
    return "saturation" if abs(values["vds"]) >= abs(values["vdsat"]) else "triode"


def run(netlist="ldo/ldo.spice", device_table="ldo/devices.toml", targets_path="ldo/targets.toml", tables_path=None,
        folder="build/op", vin=1.2, load=1e-3, workers=None):
    """Operating points at every corner and temperature, and the sizing's prediction at each."""
    parts = table.load(device_table)
    names = [(name, parts["devices"][name]["model"]) for name in table.DEVICES]
    targets = sizing.read_targets(targets_path)
    spec = targets["spec"]
    decks = {f"{corner}_{temp}": deck(netlist, corner, temp, vin, spec["vref"], targets["bias"]["i_bias"], load, names)
             for corner in sizing.CORNERS for temp in sizing.TEMPERATURES}
    outputs = simulate.run(decks, folder, workers)

    # Predictions of the sizing for the devices of the input stack
    tables = devices.load(tables_path)
    sized = sizing.from_table(parts)
    candidate = sizing.candidate_of(parts)
    points = {}
    for corner in sizing.CORNERS:
        for temp in sizing.TEMPERATURES:
            key = f"{corner}_{temp}"
            wanted = [f"{probe(name, model)}[{quantity}]" for name, model in names for quantity in QUANTITIES]
            found = simulate.values(outputs[key], wanted, source=f"op {key}")
            measured = {name: {quantity: found[f"{probe(name, model)}[{quantity}]"] for quantity in QUANTITIES}
                        for name, model in names}
            predicted = sizing.point(tables, targets, candidate, sized, corner, temp, vin).device_margins()
            points[(corner, temp)] = (measured, predicted)
    return points


def report(points, command):
    """RST table: least VDS - VDsat of each device over the corners, beside the prediction there."""
    lines = [
        BEGIN,
        "",
        f".. list-table:: Least VDS - VDsat over every corner and temperature, VIN 1.2 V, 1 mA (``{command}``)",
        "   :header-rows: 1",
        "",
        "   * - Device",
        "     - Least VDS - VDsat (mV)",
        "     - Where",
        "     - Region there",
        "     - emmer size (mV)",
        "     - Note",
    ]
    names = list(next(iter(points.values()))[0])
    flagged = 0
    for name in names:
        margins = {where: abs(measured[name]["vds"]) - abs(measured[name]["vdsat"])
                   for where, (measured, _) in points.items()}
        where = min(margins, key=margins.get)
        measured, predicted = points[where]
        expected = predicted.get(name)
        note = ""
        if expected is not None and abs(expected - margins[where]) > DIFFERENCE_LIMIT:
            note = f"differs by {abs(expected - margins[where]) * 1e3:.0f} mV"
            flagged += 1
        lines += [
            f"   * - {name}",
            f"     - {margins[where] * 1e3:.0f}",
            f"     - {where[0]}, {where[1]} C",
            f"     - {region(measured[name])}",
            f"     - {expected * 1e3:.0f}" if expected is not None else "     - ",
            f"     - {note}",
        ]
    lines += ["", END]
    return "\n".join(lines), flagged


def write_into(document, text):
    """Replace the marked block of the document with the text."""
    path = Path(document)
    body = path.read_text()
    pattern = re.compile(rf"{re.escape(BEGIN)}.*?{re.escape(END)}", re.DOTALL)
    if len(pattern.findall(body)) != 1:
        raise ValueError(f"{document} needs exactly one block from '{BEGIN}' to '{END}'")
    path.write_text(pattern.sub(lambda _: text, body))
