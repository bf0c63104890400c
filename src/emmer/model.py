"""Small-signal model of Fig. 2"""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from emmer import nodal


FEEDFORWARD = ("G_F", "omega_F")


@dataclass(frozen=True)
class Params:
    """Elements of Fig. 2 in SI units. Any field may be a numpy array.

    C_X is the capacitance at the current amplifier's input (node CA), which
    the reference paper leaves out. Keep it at zero to get the paper's model.

    G_F is a transconductance from the input straight to the output node, with
    a pole at omega_F, which Fig. 2 does not have either. On the regulator it is
    the minimum load M32, whose gate D4 carries I_D2 through the shunt M6. The
    path adds zeros and the pole omega_F but leaves the three poles of Fig. 2,
    so exact() and with it K_1 and K_E leave it out, while transfer(), poles()
    and phase_margin() take it in. Keep G_F at zero to get Fig. 2.
    """

    Gm1: float
    R_o1: float
    C_o1: float
    Gm2: float
    R_o2: float
    C_L: float
    C_FB: float
    C_CA: float
    R_CA: float
    B: float
    C_X: float = 0.0
    G_F: float = 0.0
    omega_F: float = math.inf

    def values(self):
        """The elements of Fig. 2, in the order of the nodal functions."""
        return tuple(np.asarray(getattr(self, field.name), dtype=float) for field in dataclasses.fields(self)
                     if field.name not in FEEDFORWARD)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


@dataclass(frozen=True)
class Coefficients:
    """T(s) = T0 (1 - s/z_lhp)(1 - s/z_rhp) / (1 + a1 s + a2 s^2 + a3 s^3)."""

    T0: float
    z_lhp: float
    z_rhp: float
    a1: float
    a2: float
    a3: float


def exact(params):
    """Coefficients of the nodal solution."""
    d0, d1, d2, d3 = nodal.denominator(*params.values())
    n0 = nodal.numerator(*params.values())[0]

    # Without C_CA the zero of the current amplifier goes to infinity
    with np.errstate(divide="ignore"):
        z_lhp, z_rhp = nodal.zeros(*params.values())
    return Coefficients(T0=n0 / d0, z_lhp=z_lhp, z_rhp=z_rhp, a1=d1 / d0, a2=d2 / d0, a3=d3 / d0)


def approx(params):
    """Coefficients by equation (2) of the reference paper, which has no C_X."""
    p = params
    return Coefficients(
        T0=p.Gm1 * p.R_o1 * p.Gm2 * p.R_o2,
        z_lhp=-1.0 / (p.R_CA * p.C_CA),
        z_rhp=p.Gm2 / p.C_FB,
        a1=(p.Gm2 * p.R_o1 * (p.B * p.C_CA + p.C_FB) + p.C_L) * p.R_o2,
        a2=p.C_L * (p.C_FB + p.C_o1) * p.R_o1 * p.R_o2 + p.C_CA * (p.C_FB * p.Gm2 * p.R_o1 + p.C_L) * p.R_o2 * p.R_CA,
        a3=p.C_L * p.C_CA * (p.C_FB + p.C_o1) * p.R_o1 * p.R_o2 * p.R_CA,
    )


def omitted_a2(params):
    """The a2 term -B C_CA C_FB R_o1 R_o2 that equation (2) leaves out."""
    p = params
    return -p.B * p.C_CA * p.C_FB * p.R_o1 * p.R_o2


def _product(first, second):
    """Product of two polynomials, each given from its constant term up."""
    terms = [0.0] * (len(first) + len(second) - 1)
    for i, a in enumerate(first):
        for j, b in enumerate(second):
            terms[i + j] = terms[i + j] + a * b
    return terms


def polynomials(params):
    """Numerator and denominator of T(s) from the constant term up, the feedforward path included.

    A current G_F vin / (1 + s/omega_F) drawn from the output sees the output impedance of Fig. 2,
    R_o2 (1 + s R_o1 (C_o1 + C_FB)) (1 + s R_CA (C_CA + C_X)) / d(s), and adds to n(s) / d(s).
    """
    p = params
    numerator = list(nodal.numerator(*p.values()))
    denominator = list(nodal.denominator(*p.values()))
    path = [p.G_F * p.R_o2 * term
            for term in _product([1.0, p.R_o1 * (p.C_o1 + p.C_FB)], [1.0, p.R_CA * (p.C_CA + p.C_X)])]

    # A pole at infinity leaves a zero leading term, which np.roots drops
    lag = [1.0, 1.0 / np.asarray(p.omega_F, dtype=float)]
    numerator = [main + extra for main, extra in zip(_product(numerator, lag), path + [0.0])]
    return numerator, _product(denominator, lag)


def transfer(params, s):
    """Exact T(s) = -vout/vin at complex frequencies s."""
    s = np.asarray(s, dtype=complex)
    numerator, denominator = polynomials(params)
    return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)


def _roots(terms):
    return np.roots([float(term) for term in terms[::-1]])


def poles(params):
    """Roots of the denominator, for scalar parameters."""
    return _roots(polynomials(params)[1])


def phase_margin(params, low=1e-3, high=1e13, per_decade=100):
    """Least phase margin over the unity-gain crossings of the exact T(s), and its frequency in rad/s."""
    numerator, denominator = polynomials(params)
    zeros, roots = _roots(numerator), _roots(denominator)
    sign = np.angle(float(numerator[0]) / float(denominator[0]))

    # Sum the phase of each factor so that no unwrapping is needed
    def phase(omega):
        s = 1j * omega
        return sign + sum(np.angle(1.0 - s / zero) for zero in zeros) - sum(np.angle(1.0 - s / pole) for pole in roots)

    def log_gain(log_omega):
        return np.log(np.abs(transfer(params, 1j * 10.0**log_omega)))

    grid = np.linspace(np.log10(low), np.log10(high), int(per_decade * np.log10(high / low)) + 1)
    gain = log_gain(grid)
    crossings = np.nonzero((gain[:-1] > 0.0) & (gain[1:] <= 0.0))[0]
    if crossings.size == 0:
        raise ValueError(f"T(s) does not cross unity gain between {low:g} and {high:g} rad/s")
    margins = []
    for index in crossings:
        log_omega = optimize.brentq(log_gain, grid[index], grid[index + 1], xtol=1e-12)
        omega = 10.0**log_omega
        margins.append((float(np.degrees(phase(omega))) + 180.0, omega))
    return min(margins)


# Feedforward path of the regulator
SHUNT_NODE = {"gate": ("M6", "M32"), "drain": ("M4", "M8")}


def feedforward(point):
    """G_F and omega_F from device quantities at one operating point, {name: {quantity: value}}.

    A change of I_D2 flows through the shunt M6, and M32 copies it onto the output by gm32 / gm6.
    M6 also sets the conductance of D4, which holds the gates of M6 and M32 and the drains of M4 and M8.
    """
    try:
        gm = {name: float(point[name]["gm"]) for name in ("M2", "M6", "M32")}
        capacitance = sum(float(point[name][quantity]) for name in SHUNT_NODE["gate"]
                          for quantity in ("cgg", "cgso", "cgdo", "cgbo"))
        capacitance += sum(abs(float(point[name]["cdd"])) for name in SHUNT_NODE["drain"])
    except KeyError as error:
        raise ValueError(f"the feedforward path needs {error.args[0]} at the operating point") from error
    if not all(np.isfinite(value) and value > 0.0 for value in (*gm.values(), capacitance)):
        raise ValueError(f"the feedforward path needs positive gm and capacitance, got gm {gm} and "
                         f"{capacitance:g} F at D4")
    return gm["M32"] / gm["M6"] * gm["M2"], gm["M6"] / capacitance
