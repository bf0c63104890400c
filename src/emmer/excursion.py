"""Load-step excursion of the regulator"""

import multiprocessing
import os
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from emmer import devices, netlist, simulate
from emmer import table as device_table

# Load step of the loadstep bench
LOW_LOAD = 1e-3
HIGH_LOAD = 10e-3
EDGE = 1e-6

# Integrate a while past the edge, which covers both peaks at every point of the bench
SETTLE = 6e-6
STEP = 5e-9

# Grid of the surface run. V_D reaches past the largest excursion of the first schematic, 335 mV.
VD_FIRST, VD_LAST, VD_STEP = -0.5, 0.5, 0.005
GATE_POINTS = 31
CA_SPAN, CA_STEP = 1.0, 0.01


class ExcursionError(ValueError):
    """A surface run or a design that the model cannot take."""


@dataclass(frozen=True)
class Surface:
    """Pull-up and pull-down into GATE against V_D and the gate voltage, and the current of M26 against CA.

    pull_up and pull_down are (gates, vd) arrays in A, taken with CA free at its own DC voltage.
    m26 is the drain current of M26 against the held CA voltage ca, taken at V_D = 0.
    """

    corner: str
    temp: float
    vin: float
    gates: np.ndarray
    vd: np.ndarray
    pull_up: np.ndarray
    pull_down: np.ndarray
    ca_free: np.ndarray
    ca: np.ndarray
    m26: np.ndarray

    def _bilinear(self, values, vd, gate):
        row = np.clip(np.interp(gate, self.gates, np.arange(self.gates.size)), 0, self.gates.size - 1.000001)
        column = np.clip(np.interp(vd, self.vd, np.arange(self.vd.size)), 0, self.vd.size - 1.000001)
        low, across = int(row), row - int(row)
        left, along = int(column), column - int(column)
        top = values[low, left] * (1 - along) + values[low, left + 1] * along
        bottom = values[low + 1, left] * (1 - along) + values[low + 1, left + 1] * along
        return top * (1 - across) + bottom * across

    def up(self, vd, gate):
        return self._bilinear(self.pull_up, vd, gate)

    def down(self, vd, gate):
        return self._bilinear(self.pull_down, vd, gate)

    def saturation(self, gate):
        """Pull-down at V_D = 0 relative to its saturated value, which falls where M21 and M22 enter triode."""
        column = np.argmin(np.abs(self.vd))
        curve = self.pull_down[:, column]
        return float(np.clip(np.interp(gate, self.gates, curve) / curve.max(), 0.0, 1.0))

    def ca_balance(self):
        """CA voltage and the current of M26 with the loop at rest."""
        column = np.argmin(np.abs(self.vd))
        voltage = float(np.median(self.ca_free[:, column]))
        return voltage, float(np.interp(voltage, self.ca, self.m26))

    def r_ca(self):
        """1 / gm of M26 at the balance, from the slope of its characteristic."""
        voltage, _ = self.ca_balance()
        slope = np.gradient(self.m26, self.ca)
        gm = -float(np.interp(voltage, self.ca, slope))
        if not gm > 0:
            raise ExcursionError(f"M26 has no positive gm at CA = {voltage:.3f} V ({self.corner}, {self.temp} C)")
        return 1 / gm


def surface_deck(netlist_path, corner, temp, vin, vref=1.0, i_bias=1e-6):
    gates = np.linspace(0.0, vin, GATE_POINTS)
    return netlist.environment().get_template("ea_surface.spice.j2").render(
        library=devices.library(), corner=corner, netlist=Path(netlist_path).resolve(), vin=f"{vin:g}",
        temp=f"{temp:g}", vref=f"{vref:g}", i_bias=f"{i_bias:g}", gates=[f"{gate:.4f}" for gate in gates],
        vd_first=f"{VD_FIRST:g}", vd_last=f"{VD_LAST:g}", vd_step=f"{VD_STEP:g}",
        ca_first=f"{vin - CA_SPAN:g}", ca_last=f"{vin:g}", ca_step=f"{CA_STEP:g}")


def _grid(first, last, step):
    return np.linspace(first, last, int(round((last - first) / step)) + 1)


def _data(path, columns, rows, source):
    if not path.is_file():
        raise ExcursionError(f"{source}: {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ExcursionError(f"{source}: {path}: {error}") from None
    if data.shape != (rows, columns):
        raise ExcursionError(f"{source}: {path} has shape {data.shape}, expected ({rows}, {columns})")
    if not np.isfinite(data).all():
        raise ExcursionError(f"{source}: {path} holds a value that is not finite")
    return data


def read_surface(folder, corner, temp, vin, text):
    """Surface of one run from its data files and its printed marks."""
    folder = Path(folder)
    source = f"surface at {corner}, {temp} C, {vin:g} V"
    gates = np.linspace(0.0, vin, GATE_POINTS)
    vd = _grid(VD_FIRST, VD_LAST, VD_STEP)
    ca = _grid(vin - CA_SPAN, vin, CA_STEP)
    marks = [line.split(":", 1)[1].strip() for line in text.splitlines() if line.startswith("surface point:")]
    expected = [f"gate {gate:.4f}" for gate in gates] + ["ca"]
    if marks != expected:
        raise ExcursionError(f"{source}: the run printed {len(marks)} of its {len(expected)} points")

    # Check the sweep axes against the grid before taking any current
    sweep = _data(folder / "surface.data", 4, gates.size * vd.size, source)
    if not np.allclose(sweep[:, 0], np.tile(vd, gates.size), atol=1e-9):
        raise ExcursionError(f"{source}: the V_D axis of surface.data is not the grid")
    characteristic = _data(folder / "ca.data", 2, ca.size, source)
    if not np.allclose(characteristic[:, 0], ca, atol=1e-9):
        raise ExcursionError(f"{source}: the CA axis of ca.data is not the grid")

    shape = (gates.size, vd.size)
    found = Surface(corner, temp, vin, gates, vd, sweep[:, 1].reshape(shape), sweep[:, 2].reshape(shape),
                    sweep[:, 3].reshape(shape), ca, characteristic[:, 1])
    if found.pull_up.max() <= 0 or found.pull_down.max() <= 0 or found.m26.max() <= 0:
        raise ExcursionError(f"{source}: a pull-up, pull-down or M26 current that never turns positive")
    return found


def surfaces(netlist_path, points, folder, workers=None, vref=1.0, i_bias=1e-6):
    """{(corner, temp, vin): Surface} from one ngspice run each."""
    folder = Path(folder)
    names = {f"surface_{corner}_{temp:g}_{vin:g}".replace(".", "p").replace("-", "m"): (corner, temp, vin)
             for corner, temp, vin in points}
    decks = {}
    for name, (corner, temp, vin) in names.items():
        own = folder / name
        own.mkdir(parents=True, exist_ok=True)
        for stale in ("surface.data", "ca.data"):
            (own / stale).unlink(missing_ok=True)
        decks[name] = surface_deck(netlist_path, corner, temp, vin, vref, i_bias).replace(
            "wrdata surface.data", f"wrdata {own.resolve()}/surface.data").replace(
            "wrdata ca.data", f"wrdata {own.resolve()}/ca.data")
    texts = simulate.run(decks, folder / "runs", workers)
    return {names[name]: read_surface(folder / name, *names[name], texts[name]) for name in names}


class PassDevice:
    """Current, gate capacitance and gate-drain capacitance of Mp from the transistor tables."""

    def __init__(self, tables, corner, temp, width, length, finger_width, vin):
        self.width = width
        self.vsd_axis = np.asarray(tables.vds_axis, dtype=float)
        self.vsg = np.linspace(0.0, vin + 0.1, 1301)
        log_density = np.log(tables.density_axis)
        rows = {"log_current": [], "cgg": [], "cgd": []}
        for vsd in self.vsd_axis:
            curve = tables.curve("vgs", "pfet_01v8_lvt", corner, temp, length, vsd, width=finger_width)
            reached = np.flatnonzero(np.isfinite(curve))
            if reached.size < 3:
                raise ExcursionError(f"Mp at {corner}, {temp} C: the tables reach only {reached.size} points at "
                                     f"VSD = {vsd:g} V")
            vgs, logs = curve[reached], log_density[reached]

            # Carry the subthreshold slope of the first two points below the table
            slope = (logs[1] - logs[0]) / (vgs[1] - vgs[0])
            below = logs[0] + slope * (self.vsg - vgs[0])
            rows["log_current"].append(np.where(self.vsg < vgs[0], below, np.interp(self.vsg, vgs, logs)))
            for quantity in ("cgg", "cgd"):
                values = tables.curve(quantity, "pfet_01v8_lvt", corner, temp, length, vsd,
                                      width=finger_width)[reached]
                rows[quantity].append(np.interp(self.vsg, vgs, values))
        self.log_current = np.array(rows["log_current"]) + np.log(width)
        self.cgg = np.array(rows["cgg"]) * width
        self.cgd = np.array(rows["cgd"]) * width

    def _at(self, values, vsg, vsd):
        column = np.interp(vsg, self.vsg, np.arange(self.vsg.size))
        left = min(int(column), self.vsg.size - 2)
        along = column - left
        curve = values[:, left] * (1 - along) + values[:, left + 1] * along
        return float(np.interp(min(max(vsd, self.vsd_axis[0]), self.vsd_axis[-1]), self.vsd_axis, curve))

    def current(self, vsg, vsd):
        """Drain current in A. Below the least VSD of the tables the device is taken as a resistor."""
        if vsd <= 0:
            return 0.0
        current = float(np.exp(self._at(self.log_current, vsg, vsd)))
        if vsd < self.vsd_axis[0]:
            current *= vsd / self.vsd_axis[0]
        return current

    def capacitances(self, vsg, vsd):
        return self._at(self.cgg, vsg, vsd), self._at(self.cgd, vsg, vsd)


@dataclass(frozen=True)
class Design:
    """What the model takes from the device table."""

    mp_width: float  # um
    mp_length: float
    mp_finger: float
    c_sm: float  # F
    c_ca: float
    b1: float
    b2: float
    i_ca: float  # A, design value
    i_sink: float  # A at no load
    c_x: float = 0.0

    @property
    def b(self):
        return self.b1 * self.b2


def design_of(tables, sized, candidate, caps, corner="tt", temp=27):
    """Design of a sized candidate with its C_CA and C_SM in F, and C_X from the tables at its balance."""
    mp = sized["Mp"]
    found = Design(mp_width=mp.width, mp_length=mp.l, mp_finger=mp.w, c_sm=caps["C_SM"], c_ca=caps["C_CA"],
                   b1=candidate.b1, b2=candidate.b2, i_ca=candidate.i_ca, i_sink=candidate.i_l_min)
    return replace(found, c_x=ca_capacitance(tables, sized, found, corner, temp))


def design(table_path, tables, corner="tt", temp=27):
    """Design of a device table."""
    from emmer.sizing import candidate_of, from_table

    parts = device_table.load(table_path)
    caps = {name: parts["caps"][name]["c_pf"] * 1e-12 for name in ("C_CA", "C_SM")}
    return design_of(tables, from_table(parts), candidate_of(parts), caps, corner, temp)


def ca_capacitance(tables, sized, found, corner, temp):
    """Gates of M26 and M29 and the drains of M27 and M35 at node CA."""
    total = 0.0
    for name, current, quantity in (("M26", found.i_ca, "cgg"), ("M29", found.b1 * found.i_ca, "cgg"),
                                    ("M27", found.i_ca, "cgd"), ("M35", found.i_ca, "cgd")):
        device = sized[name]
        look = getattr(tables, quantity)
        total += look(device.model.replace("sky130_fd_pr__", ""), corner, temp, device.l, current / device.width,
                      0.2, width=device.w) * device.width
    return total


@dataclass
class Step:
    """One edge of the load step as the model integrates it."""

    edge: str
    start: float  # VOUT at the start of the edge
    peak: float  # signed excursion in V, positive in the expected direction
    time: np.ndarray = field(repr=False, default=None)
    vout: np.ndarray = field(repr=False, default=None)
    gate: np.ndarray = field(repr=False, default=None)
    charges: dict = field(default_factory=dict)  # C into GATE by each path within the edge


class Model:
    """Gate, VOUT and CA of the regulator through one load edge.

    The error amplifier is the surface of its pull-up and pull-down, quasi-static. The first current
    amplifier is a first-order path: CA moves against R_CA = 1 / gm26 with C_CA + C_X, M26 carries
    I_CA + (CA rest - CA) / R_CA up to the largest current that the surface run showed, and the
    B1 mirror passes its change to N16, where the pull-down mirror multiplies it by B2.
    """

    def __init__(self, surface, tables, found, c_load, i_ca=None, c_ca=None, vref=1.0):
        self.surface = surface
        self.design = found
        self.c_load = c_load
        self.vin = surface.vin
        self.mp = PassDevice(tables, surface.corner, surface.temp, found.mp_width, found.mp_length,
                             found.mp_finger, surface.vin)
        self.r_ca = surface.r_ca()
        self.i_ca = surface.ca_balance()[1] if i_ca is None else i_ca
        self.c_ca = found.c_ca if c_ca is None else c_ca
        self.m26_most = float(surface.m26.max())
        self.vref = vref

    def m26(self, rise):
        """Current of M26 with CA risen by rise above its rest."""
        # Class A: M26 cuts off at zero, and the cascode M27 bounds it from above
        return float(np.clip(self.i_ca - rise / self.r_ca, 0.0, max(self.m26_most, self.i_ca)))

    def gate_currents(self, vout, gate, rise):
        """Pull-up, pull-down and the current amplifier's share of the pull-down, into GATE."""
        vd = vout - self.vref
        up = self.surface.up(vd, gate)
        own = self.surface.down(vd, gate)
        path = self.design.b * (self.m26(rise) - self.i_ca) * self.surface.saturation(gate)

        # The path can only take away the pull-down that N16 carries, so it never pushes GATE up
        down = max(own + path, 0.0)
        return up, down, down - own

    def _load(self, time, first, last):
        return first + (last - first) * min(max(time / EDGE, 0.0), 1.0)

    def _rates(self, time, state, first, last):
        vout, gate, rise = state
        vsg, vsd = self.vin - gate, self.vin - vout
        c_gg, c_gd = self.mp.capacitances(vsg, vsd)
        miller = self.design.c_sm + c_gd
        c_ca, c_x = self.c_ca, self.design.c_x
        up, down, _ = self.gate_currents(vout, gate, rise)
        mass = np.array([[self.c_load + miller + c_ca, -miller, -c_ca],
                         [-miller, miller + c_gg - c_gd, 0.0],
                         [-c_ca, 0.0, c_ca + c_x]])
        forcing = np.array([self.mp.current(vsg, vsd) - self._load(time, first, last) - self.design.i_sink,
                            up - down,
                            self.m26(rise) - self.i_ca])
        return np.linalg.solve(mass, forcing)

    def rest(self, load):
        """VOUT and the gate at rest under a load, with CA at its rest."""
        def residual(state):
            vout, gate = state
            up, down, _ = self.gate_currents(vout, gate, 0.0)
            current = self.mp.current(self.vin - gate, self.vin - vout)
            return [(current - load - self.design.i_sink) / load, (up - down) / 1e-7]

        # Start from the gate that passes the load at VOUT = VREF
        target = load + self.design.i_sink
        guess = brentq(lambda gate: self.mp.current(self.vin - gate, self.vin - self.vref) - target,
                       -0.5, self.vin)
        solved = least_squares(residual, [self.vref, guess], bounds=([self.vref - 0.2, -0.5],
                                                                     [self.vref + 0.2, self.vin]),
                               xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if np.max(np.abs(solved.fun)) > 1e-3:
            raise ExcursionError(f"no rest point at {load * 1e3:g} mA ({self.surface.corner}, {self.surface.temp} C, "
                                 f"{self.vin:g} V): residual {solved.fun}")
        return solved.x

    def step(self, first, last):
        """Integrate the edge from the rest at load first to load last, both in A."""
        edge = "up" if last > first else "down"
        vout, gate = self.rest(first)
        time = np.arange(0.0, SETTLE + STEP / 2, STEP)
        solution = solve_ivp(self._rates, (0.0, SETTLE), [vout, gate, 0.0], args=(first, last), method="Radau",
                             t_eval=time, rtol=1e-6, atol=[1e-6, 1e-6, 1e-6], max_step=20e-9)
        if not solution.success:
            raise ExcursionError(f"{edge} edge at {self.surface.corner}, {self.surface.temp} C, {self.vin:g} V: "
                                 f"{solution.message}")
        out, gate_v, rise = solution.y
        if edge == "up":
            fall, climb = vout - out.min(), out.max() - vout
            peak = fall if fall >= climb else -climb
        else:
            fall, climb = vout - out.min(), out.max() - vout
            peak = climb if climb >= fall else -fall

        # Charge into GATE by each path over the edge
        within = time <= EDGE
        shares = np.array([self.gate_currents(o, g, r) for o, g, r in zip(out[within], gate_v[within],
                                                                           rise[within])])
        charges = {"pull-up": np.trapezoid(shares[:, 0], time[within]),
                   "pull-down": -np.trapezoid(shares[:, 1] - shares[:, 2], time[within]),
                   "current amplifier": -np.trapezoid(shares[:, 2], time[within])}
        return Step(edge, float(vout), float(peak), time, out, gate_v, charges)

    def excursions(self):
        """(undershoot, overshoot) in V, signed as the loadstep bench signs them."""
        return self.step(LOW_LOAD, HIGH_LOAD).peak, self.step(HIGH_LOAD, LOW_LOAD).peak


# Shared with the worker processes of predict(), which fork after it is set
_JOB = {}


def _point(point):
    job = _JOB
    model = Model(job["surfaces"][point], job["tables"], job["design"], job["c_load"])
    return point, model.excursions()


def predict(netlist_path, tables, found, points, folder, c_load, workers=None, vref=1.0, i_bias=1e-6):
    """{(corner, temp, vin): (undershoot, overshoot)} in V at every point, signed as the bench signs them."""
    workers = max(1, min(workers or len(os.sched_getaffinity(0)), len(points)))
    _JOB.update(surfaces=surfaces(netlist_path, points, folder, workers, vref, i_bias), tables=tables,
                design=found, c_load=c_load)
    try:
        with multiprocessing.get_context("fork").Pool(workers) as pool:
            return dict(pool.map(_point, points))
    finally:
        _JOB.clear()


def margins(targets, predicted):
    """Margins of the undershoot and overshoot constraints at every point, in V."""
    from emmer.constraints import Margin

    spec, required = targets["spec"], targets["margins"]
    found = []
    for (corner, temp, vin), figures in predicted.items():
        for name, value in zip(("undershoot", "overshoot"), figures):
            found.append(Margin(name, "VOUT", spec[name] - required["excursion"] - value, value, corner, temp, vin))
    return found


def within(predicted, measured, tolerance):
    """True when a predicted excursion lies within tolerance of the measured one, relative, and has its sign."""
    for name, value in (("predicted", predicted), ("measured", measured), ("tolerance", tolerance)):
        if not np.isfinite(value):
            raise ExcursionError(f"the {name} figure {value} is not finite")
    if measured <= 0 or tolerance <= 0:
        raise ExcursionError(f"a measured excursion of {measured} V or a tolerance of {tolerance} cannot be compared")
    return abs(predicted / measured - 1) <= tolerance
