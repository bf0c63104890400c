"""Transistor tables of the SKY130 low-Vt devices"""

import argparse
import os
import re
import shutil
import sys
import time
import zipfile
from pathlib import Path

import numpy as np

from emmer import netlist, simulate

# Polarity of each device, +1 for NMOS and -1 for PMOS
DEVICES = {"nfet_01v8_lvt": 1, "pfet_01v8_lvt": -1}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
LENGTHS = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0, 8.0)
VDS = (0.05, 0.1, 0.2, 0.4, 0.8, 1.2)
VSB = (0.0, 0.25, 0.5, 0.75)
OFF_VDS = (1.2, 1.5)
WIDTHS = (1.0, 5.0, 10.0)
DEFAULT_WIDTH = 5.0
GATE_STOP = 1.5
GATE_STEP = 0.005
DENSITY = np.geomspace(1e-9, 200e-6, 107)
QUANTITIES = ("vgs", "gm_id", "vdsat", "gds", "cgg", "cgd")
SPICE_QUANTITIES = ("id", "gm", "gds", "vdsat", "cgg", "cgd", "cgso", "cgdo", "cgbo")
DEFAULT_PATH = Path("build/tables/sky130_lvt.npz")
FILE_NAME = DEFAULT_PATH.name
AXES = ("devices", "corners", "temperatures", "widths", "lengths", "vsb", "vds", "density", "off_vds", "quantities")
LENGTH_TOLERANCE = 1e-3
WIDTH_TOLERANCE = 1e-3
EDGE_TOLERANCE = 1e-9


class DeviceTableError(ValueError):
    """A transistor table that cannot be built or read, or a point outside it."""


def library():
    """The kit's combined model library under PDK_ROOT and PDK."""
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    path = root / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise DeviceTableError(f"no SKY130 model library at {path}, set PDK_ROOT and PDK to the kit")
    return path.resolve()


def subckt(device):
    return f"sky130_fd_pr__{device}"


def _temperature_label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def run_name(device, corner, temperature):
    return f"{device}_{corner}_{_temperature_label(temperature)}"


def _transistors(device, widths, lengths):
    found = []
    for width_index, width in enumerate(widths):
        for length_index, length in enumerate(lengths):
            for body_index in range(len(VSB)):
                for drain_index in range(len(VDS)):
                    label = f"w{width_index}l{length_index}b{body_index}"
                    name = f"x{label}v{drain_index}"
                    found.append({
                        "name": name, "drain": drain_index, "bulk": body_index, "width": f"{width:g}",
                        "length": f"{length:g}", "label": label, "path": f"m.{name}.m{subckt(device)}",
                    })
    return found


def deck(device, corner, temperature, widths, lengths, name):
    """ngspice deck of one device at one corner and temperature."""
    polarity = DEVICES[device]
    transistors = _transistors(device, widths, lengths)
    top = len(VDS) - 1
    template = netlist.environment().get_template("device_table.spice.j2")

    # Move the bulk instead of the source, so that the gate and drain supplies stay referred to the source
    return template.render(
        subckt=subckt(device), corner=corner, temperature=f"{temperature:g}", library=library(),
        drains=[f"{polarity * value:g}" for value in VDS],
        bulks=[f"{-polarity * value:g}" for value in VSB],
        transistors=transistors, quantities=SPICE_QUANTITIES, name=name,
        gate_stop=f"{polarity * GATE_STOP:g}", gate_step=f"{polarity * GATE_STEP:g}",
        off_drains=[{"value": f"{polarity * value:g}", "label": _off_label(value)} for value in OFF_VDS],
        off_drain_index=top,
        off_transistors=[transistor for transistor in transistors if transistor["drain"] == top],
    )


def _off_label(vds):
    return "off" + f"{vds:g}".replace(".", "p")


def _read_data(path, names, rows, source):
    """Columns of one wrdata file, checked by name and count."""
    if not path.is_file():
        raise simulate.SimulationError(f"{source}: ngspice wrote no {path.name}")
    with path.open() as handle:
        header = handle.readline().split()
        expected = ["v-sweep", *[name.lower() for name in names]]
        if [name.lower() for name in header] != expected:
            raise simulate.SimulationError(f"{source}: {path.name} does not hold the expected {len(names)} vectors")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise simulate.SimulationError(f"{source}: cannot read {path.name}: {error}") from None
    if data.shape != (rows, len(expected)):
        raise simulate.SimulationError(f"{source}: {path.name} holds {data.shape[0]} rows of {data.shape[1]} "
                                       f"columns, expected {rows} of {len(expected)}")
    if not np.isfinite(data).all():
        raise simulate.SimulationError(f"{source}: {path.name} holds a value that is not finite")
    return data[:, 0], data[:, 1:]


def read_run(folder, device, widths, lengths, name, text):
    """Sweep and off-current of one run: ({quantity: (points, curves)}, off (W, L, VSB, OFF_VDS), gate sweep)."""
    polarity = DEVICES[device]
    transistors = _transistors(device, widths, lengths)
    rows = int(round(GATE_STOP / GATE_STEP)) + 1
    gate = np.arange(rows) * GATE_STEP

    # Read one file a quantity
    sweep = {}
    for quantity in SPICE_QUANTITIES:
        names = [f"@{transistor['path']}[{quantity}]" for transistor in transistors]
        scale, sweep[quantity] = _read_data(folder / f"{name}.{quantity}.data", names, rows, name)
        if np.abs(polarity * scale - gate).max() > 1e-9:
            raise simulate.SimulationError(f"{name}: the gate sweep in {name}.{quantity}.data is not 0 to "
                                           f"{GATE_STOP:g} V in {GATE_STEP * 1e3:g} mV steps")

    # Read the off-current lines
    off = np.empty((len(widths), len(lengths), len(VSB), len(OFF_VDS)))
    for off_index, vds in enumerate(OFF_VDS):
        for width_index, width in enumerate(widths):
            for length_index in range(len(lengths)):
                labels = [f"{_off_label(vds)}_w{width_index}l{length_index}b{index}" for index in range(len(VSB))]
                found = simulate.values(text, labels, name)
                off[width_index, length_index, :, off_index] = [found[label] / width for label in labels]
    if not (off > 0).all():
        raise simulate.SimulationError(f"{name}: an off-current is not positive")
    return sweep, off, gate


def _rising_tail(current):
    """First index of the part of the sweep where the current is positive and rises at every step."""
    bad = np.flatnonzero((current[1:] <= current[:-1]) | (current[1:] <= 0))
    start = bad[-1] + 1 if bad.size else 0
    if current[start] <= 0:
        start += 1
    return start


def tabulate(sweep, gate, widths, lengths):
    """Quantities on the density grid, shaped (W, L, VSB, VDS, density, quantity), NaN where the sweep ends."""
    table = np.full((len(widths), len(lengths), len(VSB), len(VDS), DENSITY.size, len(QUANTITIES)), np.nan)
    for curve in range(len(widths) * len(lengths) * len(VSB) * len(VDS)):
        biased, drain_index = divmod(curve, len(VDS))
        finger, body_index = divmod(biased, len(VSB))
        width_index, length_index = divmod(finger, len(lengths))
        width = widths[width_index]
        current = sweep["id"][:, curve]
        start = _rising_tail(current)
        if current.size - start < 2:
            continue
        points = slice(start, None)

        # Add the overlaps, because ngspice gives cgg and cgd without them and cgd as dQg/dVd, which is negative
        columns = {
            "vgs": gate,
            "gm_id": sweep["gm"][:, curve] / np.where(current > 0, current, np.nan),
            "vdsat": sweep["vdsat"][:, curve],
            "gds": sweep["gds"][:, curve] / width,
            "cgg": (sweep["cgg"] + sweep["cgso"] + sweep["cgdo"] + sweep["cgbo"])[:, curve] / width,
            "cgd": (sweep["cgdo"] - sweep["cgd"])[:, curve] / width,
        }
        target = np.log(DENSITY * width)
        abscissa = np.log(current[points])
        for index, quantity in enumerate(QUANTITIES):
            table[width_index, length_index, body_index, drain_index, :, index] = np.interp(
                target, abscissa, columns[quantity][points], left=np.nan, right=np.nan)
    return table


def _check_signs(table, source):
    for index, quantity in enumerate(QUANTITIES):
        if quantity == "vgs":
            continue
        values = table[..., index]
        if (values[np.isfinite(values)] <= 0).any():
            raise simulate.SimulationError(f"{source}: {quantity} is not positive everywhere")


def _version(text, source):
    match = re.search(r"^\*\* (ngspice-\S+)", text, re.MULTILINE)
    if not match:
        raise simulate.SimulationError(f"{source}: ngspice printed no version line")
    return match.group(1)


def _select(name, given, allowed):
    if given is None:
        return tuple(allowed)
    chosen = tuple(given)
    unknown = [value for value in chosen if value not in allowed]
    if unknown or not chosen:
        raise DeviceTableError(f"unknown {name} {', '.join(map(str, unknown)) or '(none given)'}, "
                               f"choose from {', '.join(map(str, allowed))}")
    return chosen


def build(out_folder, workers=None, devices=None, corners=None, temperatures=None, widths=None, lengths=None):
    """Run ngspice for every device, corner and temperature and write the tables into out_folder.

    devices, corners, temperatures, widths and lengths restrict the table to a subset of the full grid.
    Every finger width and VSB is a set of transistors of its own in the same run. The runs go in
    batches of one a worker, and each batch is read and its data files deleted before the next
    starts, so that the data of a few runs at most is on disk at a time. Returns the path of the
    written file.
    """
    devices = _select("device", devices, DEVICES)
    corners = _select("corner", corners, CORNERS)
    temperatures = tuple(sorted(_select("temperature", temperatures, TEMPERATURES)))
    widths = tuple(sorted(_select("width", widths, WIDTHS)))
    lengths = tuple(sorted(_select("length", lengths, LENGTHS)))
    kit = library()
    out_folder = Path(out_folder).resolve()
    runs = out_folder / "runs"
    if re.search(r"\s", str(runs)) or re.search(r"\s", str(kit)):
        raise DeviceTableError(f"ngspice cannot take the path {runs} or {kit}, because it holds a space")
    if workers is None:
        workers = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()

    # Write the decks into an empty run folder, so that no old data file is read
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    decks, jobs = {}, {}
    for device in devices:
        for corner in corners:
            for temperature in temperatures:
                name = run_name(device, corner, temperature)
                decks[name] = deck(device, corner, temperature, widths, lengths, name)
                jobs[name] = (device, corners.index(corner), temperatures.index(temperature))

    # Run ngspice in batches
    workers = max(1, min(workers, len(decks)))
    transistors = len(_transistors(devices[0], widths, lengths))
    print(f"devices: {len(decks)} ngspice runs of {transistors} transistors on {workers} workers in {runs}",
          flush=True)
    shape = (len(corners), len(temperatures), len(widths), len(lengths), len(VSB))
    arrays = {device: np.full((*shape, len(VDS), DENSITY.size, len(QUANTITIES)), np.nan) for device in devices}
    off = {device: np.full((*shape, len(OFF_VDS)), np.nan) for device in devices}
    versions = set()
    names = list(decks)
    start = time.monotonic()
    for first in range(0, len(names), workers):
        batch = names[first:first + workers]
        outputs = simulate.run({name: decks[name] for name in batch}, runs, workers)

        # Tabulate every run of the batch
        for name in batch:
            device, corner_index, temperature_index = jobs[name]
            folder = next(runs.glob(f"worker*/{name}.spice")).parent
            sweep, off_current, gate = read_run(folder, device, widths, lengths, name, outputs[name])
            table = tabulate(sweep, gate, widths, lengths)
            _check_signs(table, name)
            arrays[device][corner_index, temperature_index] = table
            off[device][corner_index, temperature_index] = off_current
            versions.add(_version(outputs[name], name))
            print(f"devices: {name} read after {time.monotonic() - start:.1f} s, "
                  f"{np.isfinite(table[..., 0]).sum()} of {table[..., 0].size} points reached", flush=True)

            # Drop the data files once read, keeping the deck and the logs
            for quantity in SPICE_QUANTITIES:
                (folder / f"{name}.{quantity}.data").unlink()
            (folder / f"{name}.raw").unlink(missing_ok=True)
    if len(versions) != 1:
        raise simulate.SimulationError(f"the runs report different ngspice versions: {', '.join(sorted(versions))}")

    # Store both devices with their axes
    path = out_folder / FILE_NAME
    contents = {
        "devices": np.array(devices), "corners": np.array(corners),
        "temperatures": np.array(temperatures, dtype=float), "widths": np.array(widths, dtype=float),
        "lengths": np.array(lengths, dtype=float), "vsb": np.array(VSB), "vds": np.array(VDS), "density": DENSITY,
        "off_vds": np.array(OFF_VDS), "quantities": np.array(QUANTITIES),
        "ngspice": np.array(versions.pop()), "kit": np.array(str(kit)),
    }
    for device in devices:
        contents[f"{device}.table"] = arrays[device]
        contents[f"{device}.off"] = off[device]
    np.savez_compressed(path, **contents)
    print(f"devices: wrote {path}", flush=True)
    return path


def _bracket(axis, values):
    """Index of the lower grid point and the fraction towards the next, for values inside the axis."""
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, axis.size - 2)
    fraction = np.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
    return index, fraction


def _blend(low, high, fraction):
    # Pick a grid point outright when its neighbour carries no weight, so that a NaN beyond the edge stays out
    mixed = (1.0 - fraction) * low + fraction * high
    return np.where(fraction == 0.0, low, np.where(fraction == 1.0, high, mixed))


def _result(values):
    return values.item() if values.ndim == 0 else values


class Tables:
    """Transistor tables of nfet_01v8_lvt and pfet_01v8_lvt at fingers of 1, 5 and 10 um.

    Every value is a magnitude in SI units, with the width in um of drawn gate width: VGS, VDS, VSB
    and VDsat in V, drain current density in A/um, gm/ID in 1/V, gds in S/um, Cgg and Cgd in F/um.
    L is given in um and must be on the grid. Cgg is the whole gate capacitance with the overlaps,
    Cgd the gate-drain capacitance with the drain overlap. The drain and source junctions are left
    out (AD = AS = 0), so the off-current is that of the channel alone.

    VGS and VDS are referred to the source. VSB is the reverse bias from source to bulk, chosen with
    the keyword vsb in V (0 by default, the source tied to the bulk). It covers 0 to 0.75 V, which is
    an NMOS source above its bulk or a PMOS source below its n-well. A forward-biased junction is not
    tabulated.

    The kit bins its models by W and L, and the current per um changes with the finger width (by up
    to about 18 % from 5 to 10 um, and by about 30 mV of VGS from 5 to 1 um for a long NMOS). Every
    finger width therefore has a table of its own, chosen with the keyword width in um (5 by
    default). Widths are not interpolated, so a width more than 1 nm off the axis raises
    DeviceTableError. A device of nf fingers uses the table of W/nf when ngspice bins by W/nf
    (option wnflag=1, which the kit's spinit sets through ngbehavior=hsa).

    Note that ngspice places a finger of exactly 1 or 5 um in the narrower of the two bins that meet
    there. The kit's bins join without a step at these widths, so a finger a little wider gives the
    same values. Note also that in this kit fs is the slow NMOS with the fast PMOS and sf the
    reverse, unlike the comment at the top of its library.

    Values are interpolated linearly in VSB, in VDS and in log density. A point outside the grid, or
    one that the VGS sweep from 0 to 1.5 V does not reach, raises DeviceTableError.
    """

    def __init__(self, arrays, path):
        self.path = path
        self.devices = tuple(str(name) for name in arrays["devices"])
        self.corners = tuple(str(name) for name in arrays["corners"])
        self.temperatures = arrays["temperatures"]
        self.widths = arrays["widths"]
        self.lengths = arrays["lengths"]
        self.vsb_axis = arrays["vsb"]
        self.vds_axis = arrays["vds"]
        self.density_axis = arrays["density"]
        self.off_vds = arrays["off_vds"]
        self.quantities = tuple(str(name) for name in arrays["quantities"])
        self.ngspice = str(arrays["ngspice"])
        self.kit = str(arrays["kit"])
        self._tables = {device: arrays[f"{device}.table"] for device in self.devices}
        self._off = {device: arrays[f"{device}.off"] for device in self.devices}
        self._log_density = np.log(self.density_axis)

    def _block(self, device, corner, temp, L, width):
        if device not in self.devices:
            raise DeviceTableError(f"no device {device!r} in {self.path}, choose from {', '.join(self.devices)}")
        if corner not in self.corners:
            raise DeviceTableError(f"no corner {corner!r} in {self.path}, choose from {', '.join(self.corners)}")
        temperature = np.flatnonzero(np.abs(self.temperatures - float(temp)) < 1e-6)
        if temperature.size != 1:
            raise DeviceTableError(f"no temperature {temp} C in {self.path}, "
                                   f"choose from {', '.join(f'{value:g}' for value in self.temperatures)}")
        finger = np.flatnonzero(np.abs(self.widths - float(width)) <= WIDTH_TOLERANCE)
        if finger.size != 1:
            raise DeviceTableError(f"no finger width of {width} um in {self.path}, "
                                   f"choose from {', '.join(f'{value:g}' for value in self.widths)} um")
        length = np.flatnonzero(np.abs(self.lengths - float(L)) <= LENGTH_TOLERANCE)
        if length.size != 1:
            raise DeviceTableError(f"L = {L} um is not on the grid of {self.path}, "
                                   f"choose from {', '.join(f'{value:g}' for value in self.lengths)} um")
        return self.corners.index(corner), temperature[0], finger[0], length[0]

    def _vsb(self, vsb):
        vsb = np.asarray(vsb, dtype=float)
        low, high = self.vsb_axis[0], self.vsb_axis[-1]
        outside = ~((vsb >= low - EDGE_TOLERANCE * high) & (vsb <= high * (1 + EDGE_TOLERANCE)))
        if outside.any():
            raise DeviceTableError(f"VSB = {vsb[outside].flat[0]:g} V is outside the table, {low:g} to {high:g} V")
        return vsb

    def _vds(self, vds):
        vds = np.asarray(vds, dtype=float)
        low, high = self.vds_axis[0], self.vds_axis[-1]
        outside = ~((vds >= low * (1 - EDGE_TOLERANCE)) & (vds <= high * (1 + EDGE_TOLERANCE)))
        if outside.any():
            raise DeviceTableError(f"VDS = {vds[outside].flat[0]:g} V is outside the table, {low:g} to {high:g} V")
        return vds

    def _density(self, density):
        density = np.asarray(density, dtype=float)
        low, high = self.density_axis[0], self.density_axis[-1]
        outside = ~((density >= low * (1 - EDGE_TOLERANCE)) & (density <= high * (1 + EDGE_TOLERANCE)))
        if outside.any():
            raise DeviceTableError(f"a current density of {density[outside].flat[0]:g} A/um is outside the table, "
                                   f"{low:g} to {high:g} A/um")
        return density

    def _rows(self, vds, vsb):
        """Bracketing VSB and VDS rows of every point, with the fractions towards the upper rows."""
        body, body_fraction = _bracket(self.vsb_axis, vsb)
        drain, drain_fraction = _bracket(self.vds_axis, vds)
        upper_body = np.minimum(body + 1, self.vsb_axis.size - 1)
        upper_drain = np.minimum(drain + 1, self.vds_axis.size - 1)
        return body, upper_body, body_fraction, drain, upper_drain, drain_fraction

    def _values(self, quantity, device, corner, temp, L, density, vds, width, vsb):
        where = self._block(device, corner, temp, L, width)
        density, vds, vsb = np.broadcast_arrays(self._density(density), self._vds(vds), self._vsb(vsb))
        block = self._tables[device][where][..., self.quantities.index(quantity)]
        body, upper_body, body_fraction, drain, upper_drain, drain_fraction = self._rows(vds, vsb)
        point, point_fraction = _bracket(self._log_density, np.log(density))

        def plane(rows):
            low = _blend(block[rows, drain, point], block[rows, drain, point + 1], point_fraction)
            high = _blend(block[rows, upper_drain, point], block[rows, upper_drain, point + 1], point_fraction)
            return _blend(low, high, drain_fraction)

        return density, vds, vsb, _blend(plane(body), plane(upper_body), body_fraction)

    def curve(self, quantity, device, corner, temp, L, vds, *, width=DEFAULT_WIDTH, vsb=0.0):
        """A quantity over the whole density axis at one VDS and VSB, NaN where the VGS sweep does not reach."""
        return self._values(quantity, device, corner, temp, L, self.density_axis, vds, width, vsb)[3]

    def _lookup(self, quantity, device, corner, temp, L, density, vds, width, vsb):
        density, vds, vsb, values = self._values(quantity, device, corner, temp, L, density, vds, width, vsb)
        missing = np.isnan(values)
        if missing.any():
            index = np.flatnonzero(missing.ravel())[0]
            raise DeviceTableError(
                f"{device} {corner} {temp} C W = {width} um L = {L} um: {density.ravel()[index]:g} A/um at VDS = "
                f"{vds.ravel()[index]:g} V and VSB = {vsb.ravel()[index]:g} V is not reached by the VGS sweep "
                f"to {GATE_STOP:g} V")
        return _result(values)

    def vgs(self, device, corner, temp, L, density, vds, *, width=DEFAULT_WIDTH, vsb=0.0):
        """|VGS| in V that draws the density in A/um."""
        return self._lookup("vgs", device, corner, temp, L, density, vds, width, vsb)

    def gm_id(self, device, corner, temp, L, density, vds, *, width=DEFAULT_WIDTH, vsb=0.0):
        """gm/ID in 1/V."""
        return self._lookup("gm_id", device, corner, temp, L, density, vds, width, vsb)

    def vdsat(self, device, corner, temp, L, density, vds, *, width=DEFAULT_WIDTH, vsb=0.0):
        """|VDsat| in V."""
        return self._lookup("vdsat", device, corner, temp, L, density, vds, width, vsb)

    def gds(self, device, corner, temp, L, density, vds, *, width=DEFAULT_WIDTH, vsb=0.0):
        """Output conductance in S/um."""
        return self._lookup("gds", device, corner, temp, L, density, vds, width, vsb)

    def cgg(self, device, corner, temp, L, density, vds, *, width=DEFAULT_WIDTH, vsb=0.0):
        """Whole gate capacitance in F/um."""
        return self._lookup("cgg", device, corner, temp, L, density, vds, width, vsb)

    def cgd(self, device, corner, temp, L, density, vds, *, width=DEFAULT_WIDTH, vsb=0.0):
        """Gate-drain capacitance in F/um."""
        return self._lookup("cgd", device, corner, temp, L, density, vds, width, vsb)

    def density(self, device, corner, temp, L, vgs, vds, *, width=DEFAULT_WIDTH, vsb=0.0):
        """Drain current density in A/um at |VGS| in V, the inverse of vgs() at the same width, VDS and VSB."""
        where = self._block(device, corner, temp, L, width)
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, dtype=float), self._vds(vds), self._vsb(vsb))
        block = self._tables[device][where][..., self.quantities.index("vgs")]
        body, upper_body, body_fraction, drain, upper_drain, drain_fraction = self._rows(vds, vsb)
        result = np.empty(vgs.shape)
        for index in np.ndindex(vgs.shape):
            # Invert the same blend of the four rows that vgs() uses, so that the two agree exactly
            lower_rows, upper_rows = block[body[index]], block[upper_body[index]]
            low = _blend(lower_rows[drain[index]], lower_rows[upper_drain[index]], drain_fraction[index])
            high = _blend(upper_rows[drain[index]], upper_rows[upper_drain[index]], drain_fraction[index])
            curve = _blend(low, high, body_fraction[index])
            reached = np.flatnonzero(np.isfinite(curve))
            if reached.size < 2 or not curve[reached[0]] <= vgs[index] <= curve[reached[-1]]:
                raise DeviceTableError(f"{device} {corner} {temp} C W = {width} um L = {L} um: VGS = {vgs[index]:g} V "
                                       f"at VDS = {vds[index]:g} V and VSB = {vsb[index]:g} V is outside the table")
            result[index] = np.exp(np.interp(vgs[index], curve[reached], self._log_density[reached]))
        return _result(result)

    def off_current(self, device, corner, temp, L, vds, *, width=DEFAULT_WIDTH, vsb=0.0):
        """Drain current density in A/um with the gate at 0 V, at VDS of 1.2 or 1.5 V.

        The current falls roughly exponentially with VSB, so it is interpolated linearly in its
        logarithm between the VSB points rather than in its value.
        """
        where = self._block(device, corner, temp, L, width)
        vds, vsb = np.broadcast_arrays(np.asarray(vds, dtype=float), self._vsb(vsb))
        block = np.log(self._off[device][where])
        body, body_fraction = _bracket(self.vsb_axis, vsb)
        upper_body = np.minimum(body + 1, self.vsb_axis.size - 1)
        result = np.empty(vds.shape)
        for index in np.ndindex(vds.shape):
            match = np.flatnonzero(np.abs(self.off_vds - vds[index]) < 1e-6)
            if match.size != 1:
                raise DeviceTableError(f"the off-current is tabulated at VDS = "
                                       f"{', '.join(f'{value:g}' for value in self.off_vds)} V, not {vds[index]:g} V")
            low, high = block[body[index], match[0]], block[upper_body[index], match[0]]
            result[index] = np.exp(_blend(low, high, body_fraction[index]))
        return _result(result)


def load(path=None):
    """Read the tables that build() wrote, by default from build/tables under the current folder."""
    path = Path(path) if path is not None else DEFAULT_PATH
    if not path.is_file():
        raise DeviceTableError(f"no transistor table at {path}, run `make tables` to build it")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise DeviceTableError(f"{path} is not a readable table ({error}), run `make tables` again") from None

    # Check every array against the axes
    required = [*AXES, "ngspice", "kit"]
    missing = [key for key in required if key not in arrays]
    devices = arrays.get("devices", np.array([]))
    missing += [f"{device}.{part}" for device in devices for part in ("table", "off") if f"{device}.{part}" not in arrays]
    if missing:
        raise DeviceTableError(f"{path} lacks {', '.join(missing)}, run `make tables` again")
    sizes = {axis: arrays[axis].size for axis in AXES}
    grid = (sizes["corners"], sizes["temperatures"], sizes["widths"], sizes["lengths"], sizes["vsb"])
    expected = {
        "table": (*grid, sizes["vds"], sizes["density"], sizes["quantities"]),
        "off": (*grid, sizes["off_vds"]),
    }
    for device in devices:
        for part, shape in expected.items():
            if arrays[f"{device}.{part}"].shape != shape:
                raise DeviceTableError(f"{path}: {device}.{part} has the shape {arrays[f'{device}.{part}'].shape}, "
                                       f"expected {shape}, run `make tables` again")
    if 0 in sizes.values() or set(QUANTITIES) - {str(name) for name in arrays["quantities"]}:
        raise DeviceTableError(f"{path} holds an empty axis or lacks a quantity, run `make tables` again")
    for axis in ("temperatures", "widths", "lengths", "vsb", "vds", "density", "off_vds"):
        if not np.all(np.diff(arrays[axis]) > 0):
            raise DeviceTableError(f"{path}: the {axis} axis does not rise, run `make tables` again")
    return Tables(arrays, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emmer.devices",
                                     description="Build the transistor tables of nfet_01v8_lvt and pfet_01v8_lvt")
    parser.add_argument("--out", default=str(DEFAULT_PATH.parent), help="folder of the table and its runs")
    parser.add_argument("--workers", type=int, help="ngspice processes at once, one a core by default")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        build(args.out, args.workers)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    print(f"devices: done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
