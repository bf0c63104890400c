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
