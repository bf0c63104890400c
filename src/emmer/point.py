"""Operating points of the regulator from the transistor tables"""

import math

import numpy as np
from scipy import optimize

from emmer import devices

BOLTZMANN_OVER_Q = 8.617333e-5
SHIFT_STEP = 0.005
SHIFT_LIMIT = 0.2
CASCODE_VDS = 0.2  # V, a cascode in saturation
CASCODE_VDS_MIN = 0.005  # V
CASCODE_STEPS = 6


class Point:
    """Node voltages and currents of the regulator at one corner, temperature and input voltage.

    bias holds i_bias, i_b, i_cascode, i_ca, b1 and b2 in SI units. memo is shared between the
    candidates of a search, and keeps what does not depend on them (the input stack and the
    cascode bias).
    """

    def __init__(self, tables, bias, vref, sized, corner, temp, vin, memo=None):
        self.tables, self.bias, self.vref, self.sized = tables, bias, vref, sized
        self.corner, self.temp, self.vin = corner, temp, vin
        self.thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
        self.memo = {} if memo is None else memo
        self.key = (corner, temp, vin)

    def _remember(self, name, compute):
        key = (name, *self.key)
        if key not in self.memo:
            self.memo[key] = compute()
        return self.memo[key]

    # Table look-ups with a weak-inversion extension below the table
    def _vds(self, vds):
        axis = self.tables.vds_axis
        return np.clip(vds, axis[0], axis[-1])

    def _vsb(self, vsb):
        return float(np.clip(vsb, 0.0, self.tables.vsb_axis[-1]))

    def _floor(self, device, vds, vsb):
        """The two lowest densities that the VGS sweep reaches, with their VGS."""
        axis = self.tables.density_axis
        curve = self.tables.curve("vgs", device.model, self.corner, self.temp, device.l, vds, width=device.w, vsb=vsb)
        reached = np.flatnonzero(np.isfinite(curve))
        if reached.size < 2 or reached[1] != reached[0] + 1:
            raise devices.DeviceTableError(f"{device.model} {self.corner} {self.temp} C L = {device.l} um has no "
                                           f"subthreshold points at VDS = {vds:g} V")
        first = reached[0]
        return [(axis[first], float(curve[first])), (axis[first + 1], float(curve[first + 1]))]

    def _shallow(self, vds):
        """Current of a device below the lowest VDS of the table against its current there, weak inversion."""
        floor = self.tables.vds_axis[0]
        vds = np.asarray(vds, dtype=float)
        ratio = (1 - np.exp(-np.maximum(vds, 1e-4) / self.thermal)) / (1 - math.exp(-floor / self.thermal))
        return np.where(vds >= floor, 1.0, ratio)

    def look(self, quantity, name, current, vds, vsb=0.0):
        device = self.sized[name]
        density = current / device.width
        if quantity == "vgs":
            density /= float(self._shallow(vds))
        vds, vsb = float(self._vds(vds)), self._vsb(vsb)
        method = getattr(self.tables, quantity)
        try:
            return method(device.model, self.corner, self.temp, device.l, density, vds, width=device.w, vsb=vsb)
        except devices.DeviceTableError:
            (low, vgs_low), (high, vgs_high) = self._floor(device, vds, vsb)
            if density >= low:
                raise

        # Extend the slope of the lowest points below the table
        if quantity == "vgs":
            return vgs_low + (vgs_high - vgs_low) * math.log(density / low) / math.log(high / low)
        if quantity == "vdsat":
            return method(device.model, self.corner, self.temp, device.l, low, vds, width=device.w, vsb=vsb)
        if quantity == "gm_id":
            return math.log(high / low) / (vgs_high - vgs_low)
        raise devices.DeviceTableError(f"{quantity} of {name} at {density:g} A/um lies below the table")

    def current(self, name, vgs, vds, vsb=0.0):
        """Drain current at one VGS and one or many VDS."""
        device = self.sized[name]
        shallow = self._shallow(vds)
        clipped, vsb = self._vds(vds), self._vsb(vsb)
        try:
            density = self.tables.density(device.model, self.corner, self.temp, device.l, vgs, clipped,
                                          width=device.w, vsb=vsb)
        except devices.DeviceTableError:
            if np.ndim(clipped):
                return np.array([self.current(name, vgs, value, vsb) for value in np.asarray(vds)])
            (low, vgs_low), (high, vgs_high) = self._floor(device, float(clipped), vsb)
            if vgs >= vgs_low:
                raise
            density = low * math.exp((vgs - vgs_low) / (vgs_high - vgs_low) * math.log(high / low))
        result = density * device.width * shallow
        return float(result) if np.ndim(result) == 0 else result

    def diode(self, name, current, vsb=0.0):
        """VGS of a device whose VDS equals its VGS."""
        def excess(vgs):
            # A VDS so low that the current is out of reach counts as too little VGS
            try:
                return self.look("vgs", name, current, vgs, vsb) - vgs
            except devices.DeviceTableError:
                return 1.0

        if excess(0.005) <= 0:
            return 0.005
        return optimize.brentq(excess, 0.005, 1.5, xtol=1e-6)

    def triode_vds(self, name, vgs, current, vsb=0.0):
        """VDS at which the device with this VGS carries the current, below saturation."""
        axis = self.tables.vds_axis
        currents = self.current(name, vgs, axis, vsb)
        if current >= currents[-1]:
            return float(axis[-1])
        if current <= currents[0]:
            # Below the first VDS the weak-inversion factor 1 - exp(-VDS / U_T) sets the current
            fraction = min(current / currents[0] * (1 - math.exp(-axis[0] / self.thermal)), 1 - 1e-12)
            return float(-self.thermal * math.log(1 - fraction))
        return float(np.interp(current, currents, axis))

    # Bias and the input stage
    def vcp(self):
        return self._remember("vcp", lambda: self.vin - self.diode("M33", self.bias["i_cascode"]))

    def vcn(self):
        def compute():
            m11 = self.sized["M11"].width / self.sized["M25"].width * self.bias["i_b"]
            return self.diode("M12", m11)
        return self._remember("vcn", compute)

    def load_gate(self, main, cascode, current):
        """Gate of a low-voltage cascode PMOS load below VIN, the VSD of its main device, and the VSD of a
        mirror device whose own cascode stays saturated.

        The drain of the cascode is the gate of the main device, so the main device never has more
        VSD than VSG: where the cascode gate is too low, the cascode falls into triode instead.
        """
        vcp = self.vcp()
        vsd = 0.1
        for _ in range(4):
            vsd = self.vin - (vcp + self.look("vgs", cascode, current, 0.2, max(vsd, 0.0)))
        vsg = self.look("vgs", main, current, max(vsd, 0.005))
        if vsd >= vsg:
            vsg = self.diode(main, current)
        return self.vin - vsg, min(vsd, vsg), vsd

    def stack(self):
        """Input stage at balance, VFB = VREF, with the body effect of M1 to M4."""
        return self._remember("stack", self._solve_stack)

    def _solve_stack(self):
        i_b = self.bias["i_b"]
        x1, vds3 = self.vref - 0.4, 0.2
        for _ in range(6):
            vgs3 = self.look("vgs", "M3", i_b, vds3, x1)
            x1 = self.vref - vgs3
            vgs5 = self.look("vgs", "M5", 2 * i_b, x1)
            vds3 = vgs3 + vgs5 - self.vref
        d1, _, _ = self.load_gate("M17", "M9", i_b)
        return {"vgs3": vgs3, "x1": x1, "vgs5": vgs5, "vds3": vds3, "vds1": d1 - x1, "vsd7": self.vin - vgs5}

    def device_margins(self):
        """Predicted VDS - VDsat of the devices of the input stack."""
        i_b = self.bias["i_b"]
        stack = self.stack()
        pair = stack["vds1"] - self.look("vdsat", "M1", i_b, stack["vds1"], stack["x1"])
        follower = stack["vds3"] - self.look("vdsat", "M3", i_b, stack["vds3"], stack["x1"])
        shunt = stack["x1"] - self.look("vdsat", "M5", 2 * i_b, stack["x1"])
        source = stack["vsd7"] - self.look("vdsat", "M7", i_b, stack["vsd7"])
        return {"M1": pair, "M2": pair, "M3": follower, "M4": follower, "M5": shunt, "M6": shunt,
                "M7": source, "M8": source}

    def shunt_range(self):
        """Current of M5 with its gate at VIN - VDsat7 against its current at balance."""
        i_b = self.bias["i_b"]
        stack = self.stack()
        vdsat7 = self.look("vdsat", "M7", i_b, stack["vsd7"])
        try:
            peak = self.current("M5", self.vin - vdsat7, stack["x1"])
        except devices.DeviceTableError:
            # Past the top of the table the densest point reached is a lower bound
            device = self.sized["M5"]
            peak = self.densest("M5", stack["x1"]) * device.width
        return peak / (2 * i_b)

    def densest(self, name, vds):
        device = self.sized[name]
        curve = self.tables.curve("vgs", device.model, self.corner, self.temp, device.l, vds, width=device.w)
        reached = np.flatnonzero(np.isfinite(curve))
        if reached.size == 0:
            raise devices.DeviceTableError(f"{name} {self.corner} {self.temp} C: no density reached at VDS = {vds:g} V")
        return float(self.tables.density_axis[reached[-1]])

    def pair_currents(self, shift):
        """I_D1 and I_D2 with VFB = VREF + shift."""
        stack = self.stack()
        i_d1 = self.current("M1", stack["vgs3"] - shift, stack["vds1"], stack["x1"])
        i_d2 = self.current("M2", stack["vgs3"] + shift, stack["vds1"], stack["x1"])
        return i_d1, i_d2

    # Error-amplifier output
    def ea_low(self, vout):
        """Lowest gate voltage with VOUT low by 1 % of VREF: the pull-down in triode carries the pull-up current."""
        i_d1, i_d2 = self.pair_currents(vout - self.vref)
        pull_up = self.bias["b2"] / 2 * i_d2
        vgs16 = self.diode("M16", i_d1 / 2)
        vds22 = self.triode_vds("M22", vgs16, pull_up)
        return vds22 + self.triode_vds("M21", self.vcn() - vds22, pull_up, vds22)

    def ca_input(self):
        """VSG and VSD of M26, the input of the first current amplifier, at I_CA.

        M27 sits between the drain and the gate of M26, so its VSD is VSG26 - VSD26 and it runs in
        triode at low currents. M26 then sits at less VSD than the saturated cascode would leave it.
        """
        def compute():
            i_ca, vcp = self.bias["i_ca"], self.vcp()

            def cascode_excess(vsd26):
                vsg26 = self.look("vgs", "M26", i_ca, vsd26)
                return self.current("M27", self.vin - vsd26 - vcp, vsg26 - vsd26, vsd26) - i_ca

            vsd26 = self._falling_root(cascode_excess, "M27",
                                       lambda vsd: self.look("vgs", "M26", i_ca, vsd) - vsd > CASCODE_VDS_MIN)
            return self.look("vgs", "M26", i_ca, vsd26), vsd26
        return self._remember(("ca_input", self.bias["i_ca"], self.sized["M26"], self.sized["M27"]), compute)

    def ca_error(self, n16):
        """DC current that the first current amplifier leaves in N16: M29 against the B1 I_CA of M31.

        M29 sits at the VSD that its saturated cascode M30 leaves, with N16 at the drain of M30. The
        memo holds N16 to 1 mV, which M30 sees only through its VDS.
        """
        n16 = round(n16, 3)

        def compute():
            vsg26, _ = self.ca_input()
            vcp = self.vcp()

            def mirror_excess(vsd29):
                source = self.vin - vsd29
                return self.current("M30", source - vcp, source - n16, vsd29) - self.current("M29", vsg26, vsd29)

            vsd29 = self._falling_root(mirror_excess, "M30", lambda vsd: self.vin - vsd - max(vcp, n16) > 0.0)
            return self.current("M29", vsg26, vsd29) - self.bias["b1"] * self.bias["i_ca"]
        return self._remember(("ca_error", self.bias["i_ca"], self.bias["b1"], self.sized["M26"], self.sized["M27"],
                               self.sized["M29"], self.sized["M30"], n16), compute)

    def _falling_root(self, excess, name, allowed):
        """VSD where the excess, positive at small VSD, first falls through zero, on a 5 mV grid."""
        previous, before = None, None
        for vsd in np.arange(0.005, self.vin, 0.005):
            if not allowed(vsd):
                break
            value = excess(vsd)
            if before is not None and before > 0.0 >= value:
                return optimize.brentq(excess, previous, vsd, xtol=1e-6)
            previous, before = vsd, value
        raise devices.DeviceTableError(f"{name} {self.corner} {self.temp} C: no VSD of the first current amplifier "
                                       f"carries I_CA at VIN {self.vin:g} V")

    def mirrored(self, i_d1):
        """Pull-down current from I_D1 through M17 to M13 and M16 to M22.

        M16 and M22 sit at the VDS that their cascodes M15 and M21 leave below VCN, not at VGS, and
        N16 takes the DC error of the first current amplifier on top of I_13.
        """
        d1, _, saturated = self.load_gate("M17", "M9", i_d1)
        i_13 = self.current("M13", self.vin - d1, saturated)
        vcn = self.vcn()

        # Iterate N16 and the source of M15 together
        vds16, vgs16 = CASCODE_VDS, self.look("vgs", "M16", i_13, CASCODE_VDS)
        for _ in range(CASCODE_STEPS):
            i_16 = i_13 + self.ca_error(vgs16)
            vgs16 = self.look("vgs", "M16", i_16, vds16)
            vds16 = vcn - self.look("vgs", "M15", i_16, max(vgs16 - vds16, CASCODE_VDS_MIN), vds16)

        # Iterate the source of M21
        vds22 = vds16
        for _ in range(CASCODE_STEPS):
            pull = self.current("M22", vgs16, vds22)
            vds22 = vcn - self.look("vgs", "M21", pull, self.vin - vds22, vds22)
        return self.current("M22", vgs16, vds22), i_13

    def pull_up_gap(self, i_d2, current):
        """Least VIN - GATE at which M19 and its cascode M20 carry the current."""
        d2, _, _ = self.load_gate("M18", "M10", i_d2)
        vsd19 = self.triode_vds("M19", self.vin - d2, current)
        vsg20 = self.vin - vsd19 - self.vcp()
        return vsd19 + self.triode_vds("M20", vsg20, current, vsd19)

    # Pass device
    def mp_current(self, gap, vsd):
        return self.current("Mp", gap, vsd)

    def mp_gap(self, current, vsd):
        """VSG of Mp that passes the current at this VSD."""
        return self.look("vgs", "Mp", current, vsd)

    def mp_gm(self, current, vsd):
        return self.look("gm_id", "Mp", current, vsd) * current

    def leakage(self, name, vds=None):
        device = self.sized[name]
        vds = self.vin if vds is None else vds
        nearest = min(self.tables.off_vds, key=lambda value: abs(value - vds))
        return self.tables.off_current(device.model, self.corner, self.temp, device.l, nearest,
                                       width=device.w) * device.width

    # No-load balance
    def sink(self, shift):
        """M32 on the gate of M6 at its own VDS, VOUT = VREF + shift."""
        stack = self.stack()
        _, i_d2 = self.pair_currents(shift)
        x2 = self.vref - stack["vgs3"]
        vgs6 = self.look("vgs", "M6", self.bias["i_b"] + i_d2, x2)
        return self.current("M32", vgs6, self.vref + shift)

    def no_load(self, shift):
        """Gap that Mp needs to pass the sink, against the least gap that the pull-up reaches, at VFB = VREF + shift."""
        i_d1, i_d2 = self.pair_currents(shift)
        vout = self.vref + shift
        sink = self.sink(shift)
        needed = self.mp_gap(sink, self.vin - vout)
        pull_down, i_13 = self.mirrored(i_d1)
        reach = self.pull_up_gap(i_d2, pull_down)
        return {"margin": needed - reach, "gap": needed, "reach": reach, "i_d1": i_d1, "i_d2": i_d2, "i_13": i_13,
                "sink": sink, "pull": pull_down, "vout": vout}

    def balance(self):
        """The no-load operating point: the least shift at which the pull-up holds the gap that Mp needs.

        Returns the state there with the quiescent current, its branches and the gm of Mp. A shift
        past SHIFT_LIMIT is returned as the limit with found False.
        """
        def state(shift):
            return self.no_load(shift)

        found, shift = True, 0.0
        if state(0.0)["margin"] < 0:
            previous, shift = 0.0, None
            for step in np.arange(SHIFT_STEP, SHIFT_LIMIT + 1e-9, SHIFT_STEP):
                try:
                    margin = state(step)["margin"]
                except devices.DeviceTableError:
                    break
                if margin >= 0:
                    shift = optimize.brentq(lambda value: state(value)["margin"], previous, step, xtol=1e-5)
                    break
                previous = step
            if shift is None:
                found, shift = False, previous
        result = state(shift)
        result.update(shift=shift, found=found, **self.budget(result))
        result["gm2"] = self.mp_gm(result["sink"], self.vin - result["vout"])
        return result

    def budget(self, state):
        """Quiescent current by branch at a no-load state, IBIAS included."""
        bias = self.bias
        i_b, i_ca = bias["i_b"], bias["i_ca"]
        m11 = self.sized["M11"].width / self.sized["M25"].width * i_b
        branches = {
            "Mp into M32": state["sink"],
            "error amplifier": 2 * i_b + state["i_d1"] + state["i_d2"] + state["i_13"] + state["pull"],
            "first current amplifier": (1 + bias["b1"]) * i_ca,
            "bias": bias["i_bias"] + i_b + m11 + bias["i_cascode"],
        }
        return {"branches": branches, "iq": sum(branches.values())}
