"""Operating points of the regulator against the sizing"""

import re
from pathlib import Path

import numpy as np
from scipy import optimize

from emmer import devices, simulate, sizing, table

QUANTITIES = ("vds", "vgs", "vdsat", "vth", "id")
DIFFERENCE_LIMIT = 0.05  # V, between ngspice and the prediction
SHIFT_STEP = 0.005  # V, of the search for the loaded balance
SHIFT_LIMIT = 0.1  # V, either side of VREF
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


def loaded_shift(here, load):
    """VFB - VREF at which the pull-up holds the gap that Mp needs for the load and the sink.

    The no-load balance of the sizing with the load added to the current of Mp, solved on both
    sides of VREF, because a load can take the output below it.
    """
    def margin(shift):
        i_d1, i_d2 = here.pair_currents(shift)
        needed = here.mp_gap(here.sink(shift) + load, here.vin - here.vref - shift)
        pull, _ = here.mirrored(i_d1)
        return needed - here.pull_up_gap(i_d2, pull)

    previous, before = None, None
    for shift in np.arange(-SHIFT_LIMIT, SHIFT_LIMIT + 1e-9, SHIFT_STEP):
        value = margin(shift)
        if before is not None and before < 0.0 <= value:
            return optimize.brentq(margin, previous, shift, xtol=1e-6)
        previous, before = shift, value
    raise ValueError(f"no balance within {SHIFT_LIMIT * 1e3:g} mV of VREF at {here.corner}, {here.temp} C, "
                     f"VIN {here.vin:g} V, {load * 1e3:g} mA")


def shunt_margins(here, load):
    """VDS - VDsat of M4, M6 and M8 at the loaded balance, where M6 carries I_B + I_D2 and sets D4."""
    i_b = here.bias["i_b"]
    _, i_d2 = here.pair_currents(loaded_shift(here, load))
    x2 = here.vref - here.stack()["vgs3"]
    d4 = here.look("vgs", "M6", i_b + i_d2, x2)
    vds4, vsd8 = d4 - x2, here.vin - d4
    return {"M4": vds4 - here.look("vdsat", "M4", i_b, vds4, x2),
            "M6": x2 - here.look("vdsat", "M6", i_b + i_d2, x2),
            "M8": vsd8 - here.look("vdsat", "M8", i_b, vsd8)}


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
            here = sizing.point(tables, targets, candidate, sized, corner, temp, vin)
            predicted = {**here.device_margins(), **shunt_margins(here, load)}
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
