"""Bench decks run directly through ngspice in the tests"""

import os
import re
import subprocess

import numpy as np

from emmer import devices, simulate

# VOUT of the regulator with no external load, one operating point
NO_LOAD_OP = """Operating point of the regulator with no external load

vin vin 0 {vdd}
vref vref 0 1.0
ibias 0 ibias 1u
xdut vin 0 vref out out ibias ldo

.control
set num_threads=1
op
let vout_op = v(out)
print vout_op
.endc
.end
"""


def with_lines(deck, lines):
    """The deck with lines put in after its title line."""
    title, _, body = deck.partition("\n")
    return "\n".join([title, *lines, body])


def kit_lines(root, corner="tt", temp=27, vdd=1.2, netlist=None):
    netlist = netlist or root / "ldo" / "ldo.spice"
    return [f".lib {devices.library()} {corner}", f".include {netlist}", f".param vdd={vdd:g}", f".temp {temp:g}"]


def ngspice(deck, folder, name):
    """ngspice output of the deck, and its error lines."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-n", "-b", path.name], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if run.returncode != 0:
        errors.append(f"exit code {run.returncode}")
    return output, errors


def checked(deck, folder, name):
    """ngspice output of the deck, run in its own folder; any error line or exit code raises."""
    output, errors = ngspice(deck, folder, name)
    if errors:
        raise simulate.SimulationError(f"{name}: " + "\n".join(errors[:5]))
    return output


def read_columns(path, columns, names):
    """Rows of a wrdata file with one scale column, checked for their count of columns."""
    if not path.is_file():
        raise simulate.SimulationError(f"{path} is missing")
    if not path.read_text().strip():
        raise simulate.SimulationError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise simulate.SimulationError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise simulate.SimulationError(f"{path}: expected rows of {names}, found shape {data.shape}")
    return data


# VOUT at one load current, one operating point
LOADED_OP = """Operating point of the regulator at one load current

vin vin 0 {vdd}
vref vref 0 1.0
ibias 0 ibias 1u
xdut vin 0 vref out out ibias ldo
iload out 0 {load:g}

.control
set num_threads=1
set numdgt=12
op
let vout_op = v(out)
print vout_op
.endc
.end
"""


def with_gate_source(netlist, device, volts):
    """Netlist text with a source in series with the gate of one device, plus at the device's gate.

    The gate of the device moves to a new node, and the source runs from the old gate node to it.
    """
    lines = netlist.splitlines()
    found = [index for index, line in enumerate(lines) if line.upper().split()[:1] == [f"X{device}".upper()]]
    if len(found) != 1:
        raise ValueError(f"expected one instance X{device} in the netlist, found {len(found)}")
    words = lines[found[0]].split()
    if len(words) < 6:
        raise ValueError(f"cannot read the terminals of X{device}: {lines[found[0]]}")
    gate, node = words[2], f"G_{device}"
    if any(node.upper() in (word.upper() for word in line.split()) for line in lines):
        raise ValueError(f"the netlist already has a node {node}")

    # Move the gate and put the source right after the device
    words[2] = node
    lines[found[0]] = " ".join(words)
    lines.insert(found[0] + 1, f"Vgate_{device} {node} {gate} dc {volts:.12g}")
    return "\n".join(lines) + "\n"


def loaded_vout(root, folder, name, netlist, load, corner="tt", temp=27, vdd=1.2):
    """VOUT of the regulator in unity gain at one load current, from an op of the given netlist."""
    deck = with_lines(LOADED_OP.format(vdd=vdd, load=load), kit_lines(root, corner, temp, vdd, netlist))
    output = checked(deck, folder, name)
    match = re.search(r"^vout_op\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise simulate.SimulationError(f"{name}: no vout_op in the ngspice output")
    return float(match.group(1))
