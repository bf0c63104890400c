"""Small-signal model of Fig. 2"""

import dataclasses
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from emmer import nodal

PAPER = ("Gm1", "R_o1", "C_o1", "Gm2", "R_o2", "C_L", "C_FB", "C_CA", "R_CA", "B", "C_X")
TERMS = ("tau_16", "Gm1_16", "G_F", "tau_F")


@dataclass(frozen=True)
class Params:
    """Elements of Fig. 2 in SI units, and the regulator's terms that Fig. 2 leaves out. Any field may be
    a numpy array.

    C_X is the capacitance at the current amplifier's input (node CA), which the reference paper leaves out.

    tau_16 is the time constant of node N16, the input of the second current amplifier (the gates of M16
    and M22). Both the first amplifier's current and the part Gm1_16 of Gm1 that comes from I_D1 pass it on
    their way to the EA output, so it is a pole inside the internal loop.

    G_F is the transconductance of the minimum load M32 from the input to the output node. I_D2 flows
    through the shunt M6, whose gate D4 M32 shares, so G_F = gm32 gm2 / gm6, after the pole of D4 at
    1 / tau_F. The path adds zeros and that pole but leaves the poles of the loop alone.

    Every term is off at zero, which gives the paper's model.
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
    tau_16: float = 0.0
    Gm1_16: float = 0.0
    G_F: float = 0.0
    tau_F: float = 0.0

    def values(self):
        """Every element, in the order of the nodal functions."""
        return tuple(np.asarray(getattr(self, field.name), dtype=float) for field in dataclasses.fields(self))

    def paper(self):
        """The same elements with the regulator's terms off."""
        return self.replace(**{name: 0.0 for name in TERMS})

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
    """Coefficients of the nodal solution.

    a1 to a3 are the first coefficients of the loop's own denominator, with the pole at N16 and without
    the feedforward path, whose pole lies outside the loop. With tau_16 they leave out the fourth-order
    term. The zeros are those of Fig. 2 alone.
    """
    d0, d1, d2, d3 = nodal.loop_denominator(*params.values())[:4]
    n0 = nodal.numerator(*params.values())[0]

    # Without C_CA the zero of the current amplifier goes to infinity
    with np.errstate(divide="ignore"):
        z_lhp, z_rhp = nodal.zeros(*params.paper().values()[:len(PAPER)])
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


def polynomials(params):
    """Numerator and denominator of T(s) from the constant term up, every term included."""
    return list(nodal.numerator(*params.values())), list(nodal.denominator(*params.values()))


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
    numerator, denominator = (np.array([float(term) for term in terms]) for terms in polynomials(params))
    zeros, roots = _roots(numerator), _roots(denominator)
    sign = np.angle(float(numerator[0]) / float(denominator[0]))

    # Sum the phase of each factor so that no unwrapping is needed
    def phase(omega):
        s = 1j * omega
        return sign + sum(np.angle(1.0 - s / zero) for zero in zeros) - sum(np.angle(1.0 - s / pole) for pole in roots)

    def log_gain(log_omega):
        s = 1j * 10.0**log_omega
        return np.log(np.abs(np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)))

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
