"""Small-signal parameters from the transistor tables"""

import math
from collections.abc import Mapping

import numpy as np

from emmer import devices

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
VIN = (1.2, 1.5)
LOADS = (0.0, 1e-4, 1e-3, 1e-2)

# Main device of each low-voltage cascode, and its cascode
CASCODES = {"M17": "M9", "M18": "M10", "M13": "M14", "M19": "M20", "M26": "M27", "M29": "M30", "M16": "M15",
            "M22": "M21"}
NEEDED = ("Mp", "M1", "M2", "M3", "M4", "M5", "M6", "M8", "M11", "M12", "M25", "M32", "M33", "M35", "M36", *CASCODES,
          *CASCODES.values())
CASCODE_VDS = 0.3
VSB_STEP = 0.05
EDGE = 1e-9


class TableSignalError(ValueError):
    """A candidate that the table estimate cannot take."""


class _Block:
    """Look-ups at one corner and temperature, extended into weak inversion below the table."""

    def __init__(self, tables, sized, corner, temp, memo):
        self.tables, self.sized = tables, sized
        self.corner, self.temp = corner, temp
        self.memo = memo

    def _floor(self, device, vds, vsb):
        """The two lowest densities that the VGS sweep reaches, with their VGS."""
        key = ("floor", device.model, self.corner, self.temp, device.l, device.w, vds, vsb)
        if key not in self.memo:
            found = []
            for density in self.tables.density_axis:
                try:
                    found.append((density, self.tables.vgs(device.model, self.corner, self.temp, device.l, density,
                                                           vds, width=device.w, vsb=vsb)))
                except devices.DeviceTableError:
                    if found:
                        break
                    continue
                if len(found) == 2:
                    break
            if len(found) < 2:
                raise devices.DeviceTableError(f"{device.model} {self.corner} {self.temp} C L = {device.l} um has no "
                                               f"weak-inversion points at VDS = {vds:g} V")
            self.memo[key] = found
        return self.memo[key]

    def _single(self, quantity, device, density, vds, vsb):
        method = getattr(self.tables, quantity)
        try:
            return method(device.model, self.corner, self.temp, device.l, density, vds, width=device.w, vsb=vsb)
        except devices.DeviceTableError as error:
            # Keep the table's own message for a corner, device or size that it does not hold
            try:
                (low, vgs_low), (high, vgs_high) = self._floor(device, vds, vsb)
            except devices.DeviceTableError:
                raise error from None
            if density >= low:
                raise

        # Extend the VGS slope, hold gm/ID and the capacitances, and scale gds with the current
        if quantity == "vgs":
            return vgs_low + (vgs_high - vgs_low) * math.log(density / low) / math.log(high / low)
        value = method(device.model, self.corner, self.temp, device.l, low, vds, width=device.w, vsb=vsb)
        return value * density / low if quantity == "gds" else value

    def look(self, quantity, name, current, vds, vsb=0.0):
        """Table value of a device at its current in A, per um for gds, cgg and cgd."""
        device = self.sized[name]
        axis = self.tables.vds_axis

        # Clip to the table, because a cascode squeezed against a rail can sit below its lowest VDS
        vds = np.clip(vds, axis[0], axis[-1])
        vsb = np.clip(vsb, 0.0, self.tables.vsb_axis[-1])
        density, vds, vsb = np.broadcast_arrays(np.asarray(current, dtype=float) / device.width, vds, vsb)
        key = (quantity, device.model, self.corner, self.temp, device.l, device.w, density.shape, density.tobytes(),
               vds.tobytes(), vsb.tobytes())
        if key in self.memo:
            return self.memo[key]

        try:
            values = np.asarray(getattr(self.tables, quantity)(device.model, self.corner, self.temp, device.l,
                                                               density, vds, width=device.w, vsb=vsb), dtype=float)
        except devices.DeviceTableError:
            values = np.empty(density.shape)
            for index in np.ndindex(density.shape):
                values[index] = self._single(quantity, device, float(density[index]), float(vds[index]),
                                             float(vsb[index]))
        values.flags.writeable = False
        self.memo[key] = values
        return values

    def gds(self, name, current, vds, vsb=0.0):
        """gds per um, interpolated in its logarithm between the VDS rows of the table.

        Past VDsat gds falls steeply between the rows at 0.4 and 0.8 V, and a straight line between
        them puts gds of Mp at VIN 1.5 V and 10 mA 70 % above ngspice.
        """
        axis = self.tables.vds_axis
        vds = np.clip(vds, axis[0], axis[-1])
        lower = np.clip(np.searchsorted(axis, vds, side="right") - 1, 0, axis.size - 2)
        fraction = (vds - axis[lower]) / (axis[lower + 1] - axis[lower])
        low = self.look("gds", name, current, axis[lower], vsb)
        high = self.look("gds", name, current, axis[lower + 1], vsb)
        return np.exp((1.0 - fraction) * np.log(low) + fraction * np.log(high))

    def gm(self, name, current, vds, vsb=0.0):
        return self.look("gm_id", name, current, vds, vsb) * current

    def gmbs(self, name, current, vds, vsb):
        """Body transconductance from the shift of VGS with VSB at a fixed current."""
        top = self.tables.vsb_axis[-1]
        low = np.clip(vsb - VSB_STEP, 0.0, top - 2 * VSB_STEP)
        high = low + 2 * VSB_STEP
        slope = (self.look("vgs", name, current, vds, high) - self.look("vgs", name, current, vds, low)) / (high - low)
        return self.gm(name, current, vds, vsb) * slope

    def total(self, quantity, name, current, vds, vsb=0.0):
        """gds, cgg or cgd of the whole device."""
        if quantity == "gds":
            return self.gds(name, current, vds, vsb) * self.sized[name].width
        return self.look(quantity, name, current, vds, vsb) * self.sized[name].width


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TableSignalError(f"{name} = {value!r} must be a positive number")
    return float(value)


def _device(name, device):
    try:
        model, w, l, fingers = device.model, device.w, device.l, device.fingers
    except AttributeError:
        raise TableSignalError(f"{name} = {device!r} needs model, w, l and fingers") from None
    if not isinstance(model, str) or isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise TableSignalError(f"{name} has model {model!r} and {fingers!r} fingers, which must be a name and a "
                               f"whole number of at least 1")
    _positive(f"{name}.w", w)
    _positive(f"{name}.l", l)


def estimate(tables, sized, i_b, i_ca, b1, b2, i_l_min, *, i_cascode, vref=1.0, points=None, memo=None):
    """Elements of Fig. 2 at each point and load, laid out as smallsignal.extract gives them.

    sized maps the device names of the netlist template to objects with model, w (finger width in
    um), l (um) and fingers. i_l_min maps each (corner, temp, vin) to the current of Mp at no load,
    which M32 sinks. i_cascode is the current of M33, which sets VCP. points are the (corner, temp,
    vin) to estimate, every corner, temperature and VIN by default. memo can be shared between the
    candidates of a search, so that a look-up that a candidate does not change is made once.
    """
    missing = [name for name in NEEDED if name not in sized]
    if missing:
        raise TableSignalError(f"the devices lack {', '.join(missing)}, which the estimate needs")
    for name in NEEDED:
        _device(name, sized[name])
    if not isinstance(i_l_min, Mapping):
        raise TableSignalError(f"i_l_min = {i_l_min!r} must map (corner, temp, vin) to a current")
    bias = {name: _positive(name, value) for name, value in
            (("i_b", i_b), ("i_ca", i_ca), ("b1", b1), ("b2", b2), ("i_cascode", i_cascode), ("vref", vref))}
    if points is None:
        points = [(corner, temp, vin) for corner in CORNERS for temp in TEMPERATURES for vin in VIN]

    # Check every point before the first look-up
    axis = tables.vds_axis
    groups, sinks = {}, {}
    for corner, temp, vin in points:
        where = f"{corner}, {temp} C, VIN {vin:g} V"
        if not axis[0] - EDGE <= _positive(f"VIN at {where}", vin) - bias["vref"] <= axis[-1] + EDGE:
            raise TableSignalError(f"VIN - VREF = {vin - bias['vref']:g} V at {where} is outside the table, "
                                   f"{axis[0]:g} to {axis[-1]:g} V")
        if (corner, temp, vin) not in i_l_min:
            raise TableSignalError(f"no minimum load current at {where}")
        sinks[(corner, temp, vin)] = _positive(f"i_l_min at {where}", i_l_min[(corner, temp, vin)])
        groups.setdefault((corner, temp), []).append(vin)

    # Evaluate each corner and temperature on a grid of VIN and load
    memo = {} if memo is None else memo
    load = np.array(LOADS)[None, :]
    found = {}
    for (corner, temp), inputs in groups.items():
        block = _Block(tables, sized, corner, temp, memo)
        vin = np.array(inputs)[:, None]
        sink = np.array([sinks[(corner, temp, value)] for value in inputs])[:, None]
        values = {name: np.broadcast_to(entry, (len(inputs), len(LOADS)))
                  for name, entry in _corner(block, vin, load, sink, bias).items()}
        for row, value in enumerate(inputs):
            found[(corner, temp, value)] = [{name: float(entry[row, column]) for name, entry in values.items()}
                                            for column in range(len(LOADS))]
    return {point: found[point] for point in points}


def _cascode(gds_main, gm_cascode, gmbs_cascode, gds_cascode):
    return gds_cascode * gds_main / (gm_cascode + gmbs_cascode + gds_cascode + gds_main)


def _corner(block, vin, load, sink, bias):
    """Parameters on a grid of VIN (rows) and load (columns) at one corner and temperature."""
    look, gm, total = block.look, block.gm, block.total
    i_b, i_ca, b1, b2, vref = bias["i_b"], bias["i_ca"], bias["b1"], bias["b2"], bias["vref"]
    pull = b2 / 2 * i_b
    currents = {"M17": i_b, "M18": i_b, "M13": i_b / 2, "M19": pull, "M26": i_ca, "M29": b1 * i_ca,
                "M16": i_b / 2, "M22": pull}

    # Set VCP by the diode M33, and VCN by M12, which M11 feeds as a copy of M25
    vcp = vcn = 0.5
    i_12 = block.sized["M11"].width / block.sized["M25"].width * i_b
    for _ in range(2):
        vcp = look("vgs", "M33", bias["i_cascode"], vcp)
        vcn = look("vgs", "M12", i_12, vcn)

    # Place the drain of each main device one cascode VGS below the cascode gate
    vds = {}
    for main, cascode in CASCODES.items():
        gate = vcp if block.sized[main].model.startswith("pfet") else vcn
        value = np.full(vin.shape, 0.1)
        for _ in range(3):
            value = gate - look("vgs", cascode, currents[main], CASCODE_VDS, value)
        vds[main] = value

    # Find the sources X1 and X2 of the input pair from VREF, at balance
    vsg17 = look("vgs", "M17", i_b, vds["M17"])
    x1 = np.full(vin.shape, vref / 2)
    for _ in range(3):
        x1 = np.clip(vref - look("vgs", "M1", i_b, vin - vsg17 - x1, x1), 0.0, vref)
    vds1 = vin - vsg17 - x1
    gm1 = gm("M1", i_b, vds1, x1)
    gm2 = gm("M2", i_b, vds1, x1)

    # X1 gives way to the pair's current through the follower M3 and the shunt M5, by the same share on
    # both sides at balance
    vgs5 = look("vgs", "M5", 2 * i_b, x1)
    whole1 = gm1 + block.gmbs("M1", i_b, vds1, x1) + total("gds", "M1", i_b, vds1, x1)
    whole3 = (gm("M3", i_b, vgs5 - x1, x1) + block.gmbs("M3", i_b, vgs5 - x1, x1)
              + total("gds", "M3", i_b, vgs5 - x1, x1))
    give = 1.0 + whole1 * total("gds", "M3", i_b, vgs5 - x1, x1) / (gm("M5", 2 * i_b, x1) * whole3)

    # Mirror both halves of the pair into the EA output
    mirror = {name: gm(name, current, vds[name]) for name, current in currents.items()}
    gm1_total = (mirror["M19"] / mirror["M18"] * gm2
                 + mirror["M13"] / mirror["M17"] * mirror["M22"] / mirror["M16"] * gm1) / give

    # Look up the pass device at VOUT = VREF, and the sink
    current = load + sink
    vsd_p = vin - vref
    vsg_p = look("vgs", "Mp", current, vsd_p)
    gm_p = gm("Mp", current, vsd_p)
    c_gg, c_gd = total("cgg", "Mp", current, vsd_p), total("cgd", "Mp", current, vsd_p)
    r_o2 = 1.0 / (total("gds", "Mp", current, vsd_p) + total("gds", "M32", sink, vref))

    # Combine the cascoded pull-up and pull-down at the gate of Mp
    vsd20, vds21 = vsg_p - vds["M19"], vin - vsg_p - vds["M22"]
    up = _cascode(total("gds", "M19", pull, vds["M19"]), gm("M20", pull, vsd20, vds["M19"]),
                  block.gmbs("M20", pull, vsd20, vds["M19"]), total("gds", "M20", pull, vsd20, vds["M19"]))
    down = _cascode(total("gds", "M22", pull, vds["M22"]), gm("M21", pull, vds21, vds["M22"]),
                    block.gmbs("M21", pull, vds21, vds["M22"]), total("gds", "M21", pull, vds21, vds["M22"]))

    # Take each drain capacitance as Cgd, because the netlist draws no junctions (AD = AS = 0)
    c_o1 = (c_gg - c_gd + total("cgd", "M20", pull, vsd20, vds["M19"])
            + total("cgd", "M21", pull, vds21, vds["M22"]))

    # Add up the capacitance at node CA, between M27 and M35
    vsg26 = look("vgs", "M26", i_ca, vds["M26"])
    c_x = (total("cgg", "M26", i_ca, vds["M26"]) + total("cgg", "M29", b1 * i_ca, vds["M29"])
           + total("cgd", "M27", i_ca, vsg26 - vds["M26"], vds["M26"])
           + total("cgd", "M35", i_ca, vin - vsg26 - CASCODE_VDS, CASCODE_VDS))
    # N16: the gates of M16 and M22 and the drains of the four cascodes on it
    vgs16 = look("vgs", "M16", i_b / 2, vds["M16"])
    c_16 = (total("cgg", "M16", i_b / 2, vds["M16"]) + total("cgg", "M22", pull, vds["M22"])
            + total("cgd", "M14", i_b / 2, vin - vds["M13"] - vgs16, vds["M13"])
            + total("cgd", "M15", i_b / 2, vgs16 - vds["M16"], vds["M16"])
            + total("cgd", "M30", b1 * i_ca, vin - vds["M29"] - vgs16, vds["M29"])
            + total("cgd", "M36", b1 * i_ca, vgs16 - CASCODE_VDS, CASCODE_VDS))
    down_half = mirror["M13"] / mirror["M17"] * mirror["M22"] / mirror["M16"] * gm1 / give

    # M32 copies the shunt M6, which carries I_B + I_D2, and D4 settles by the loop of M4 and M6
    vgs6 = look("vgs", "M6", 2 * i_b, x1)
    gm4, gm6 = gm("M4", i_b, vgs6 - x1, x1), gm("M6", 2 * i_b, x1)
    c_d4 = (total("cgg", "M6", 2 * i_b, x1) + total("cgg", "M32", sink, vref)
            + total("cgd", "M4", i_b, vgs6 - x1, x1) + total("cgd", "M8", i_b, vin - vgs6))
    return {"Gm1": gm1_total, "R_o1": 1.0 / (up + down), "C_o1": c_o1, "Gm2": gm_p, "R_o2": r_o2, "C_gd": c_gd,
            "R_CA": 1.0 / mirror["M26"], "B": mirror["M29"] / mirror["M26"] * mirror["M22"] / mirror["M16"],
            "C_X": c_x, "I_p": current, "tau_16": c_16 / mirror["M16"], "Gm1_16": down_half,
            "G_F": gm("M32", sink, vref) / gm6 * gm2 / give, "tau_F": c_d4 * (gm2 + gm4) / (gm4 * gm6)}
