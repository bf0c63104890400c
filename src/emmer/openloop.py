"""Open-loop fit of the regulator"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from emmer import compensation

LOADS = ("0", "0.1m", "1m", "10m")
CAPACITORS = ("100p", "1n")
POINTS = tuple(f"{load}A_{capacitor}F" for load in LOADS for capacitor in CAPACITORS)
HEADER = ("frequency", "v(out)", "v(out)", "v(fb)", "v(fb)")

RESIDUAL_LIMIT = 0.05
RETURN_LIMIT = 1e-3
LEAST_GAIN = 10.0
LEAST_SAMPLES = 40
ITERATIONS = 100
TOLERANCE = 1e-9

# Fit up to half a decade above unity gain. The pair that brings K_1 near 1 lies within
# that span, and further up the regulator has poles that the three-pole form lacks.
BAND_ABOVE_UNITY = 10.0**0.5

# At light loads with 100 pF the third pole lies one to two decades above that band, which cannot
# place it, and the fit may put a pole in the right half plane. The fit is then taken again over
# these wider bands in turn, and the point fails if every band leaves a pole there.
WIDER_BANDS_ABOVE_UNITY = (10.0**1.5, 10.0**2)

# T(0) must come from data, so the band must reach a decade below the dominant pole
BELOW_DOMINANT = 10.0


class FitError(ValueError):
    """Data of a point that cannot give K_1 and K_E."""


@dataclass(frozen=True)
class Fit:
    """T(s) = (b0 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2 + a3 s^3) in rad/s, with T0 = b0."""

    point: str
    T0: float
    a1: float
    a2: float
    a3: float
    numerator: tuple
    poles: np.ndarray
    zeros: np.ndarray
    residual: float
    band: tuple
    unity: float
    samples: int
    iterations: int

    @property
    def k1(self):
        return compensation.k1(self)

    @property
    def ke(self):
        return compensation.ke(self)

    def transfer(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return np.polyval(self.numerator[::-1], s) / np.polyval([self.a3, self.a2, self.a1, 1.0], s)


def file_name(point):
    return f"openloop_{point}.data"


def read(path):
    """Frequency, T and the signal returned to VFB from one wrdata file of the bench."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split()) != HEADER:
        raise FitError(f"{path}: the first line must name the columns {' '.join(HEADER)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(HEADER):
            raise FitError(f"{path}, line {number}: {len(words)} columns where {len(HEADER)} are needed")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitError(f"{path}, line {number}: cannot read '{line.strip()}'") from None
    if not rows:
        raise FitError(f"{path} holds no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise FitError(f"{path}: the frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def unity_gain(frequency, transfer):
    """The highest frequency at which |T| falls through 1, interpolated on log scales."""
    magnitude = np.abs(transfer)
    falls = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if falls.size == 0:
        raise FitError(f"|T| does not fall through 1 between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    index = falls[-1]
    share = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
    return float(frequency[index] * (frequency[index + 1] / frequency[index]) ** share)


class RightHalfPlane(FitError):
    """A fit with a pole in the right half plane."""


def choose_band(frequency, transfer, returned, above=BAND_ABOVE_UNITY):
    """Samples to fit and the unity-gain frequency."""
    if transfer[0].real <= 0.0 or abs(transfer[0]) < LEAST_GAIN:
        raise FitError(f"T is {transfer[0]:.4g} at {frequency[0]:.3g} Hz instead of a large positive gain. "
                       "The loop is not open, or the sign is wrong")
    unity = unity_gain(frequency, transfer)
    top = unity * above
    if top > frequency[-1]:
        raise FitError(f"the band ends at {top:.3g} Hz, above the last sample at {frequency[-1]:.3g} Hz")

    # Start above the last sample where VFB still carries part of VOUT back
    disturbed = np.nonzero((np.abs(returned) > RETURN_LIMIT) & (frequency <= top))[0]
    start = disturbed[-1] + 1 if disturbed.size else 0
    chosen = np.zeros(frequency.size, dtype=bool)
    chosen[start:] = frequency[start:] <= top
    count = np.count_nonzero(chosen)
    if count < LEAST_SAMPLES:
        low = frequency[min(start, frequency.size - 1)]
        raise FitError(f"{count} samples from {low:.3g} to {top:.3g} Hz, at least {LEAST_SAMPLES} are needed")
    return chosen, unity


def sanathanan_koerner(s, transfer, iterations=ITERATIONS, tolerance=TOLERANCE):
    """Numerator (b0, b1, b2) and denominator (1, a1, a2, a3) in the scaled s, and the passes taken.

    Each pass solves N - T (D - 1) = T in least squares, weighted by 1 / |T D| with D of the pass
    before, so that the error it weighs tends to the relative error of N / D.
    """
    # Start from even weights, which is 1 / |T D| where N is close to T(0)
    weight = np.full(s.size, 1.0 / abs(transfer[0]))
    columns = np.column_stack([np.ones_like(s), s, s**2, -transfer * s, -transfer * s**2, -transfer * s**3])
    previous = None
    for iteration in range(1, iterations + 1):
        rows = columns * weight[:, None]
        target = transfer * weight
        matrix = np.vstack([rows.real, rows.imag])
        scale = np.linalg.norm(matrix, axis=0)
        solution, _, rank, _ = np.linalg.lstsq(matrix / scale, np.concatenate([target.real, target.imag]), rcond=None)
        if rank < matrix.shape[1]:
            raise FitError(f"the fit is singular (rank {rank} of {matrix.shape[1]}) in pass {iteration}")
        solution /= scale
        numerator = solution[:3]
        denominator = np.concatenate([[1.0], solution[3:]])

        # Stop once the fitted response no longer moves
        fitted_denominator = np.polyval(denominator[::-1], s)
        fitted = np.polyval(numerator[::-1], s) / fitted_denominator
        if previous is not None and np.max(np.abs(fitted - previous) / np.abs(transfer)) < tolerance:
            return numerator, denominator, iteration
        previous = fitted
        weight = 1.0 / np.abs(transfer * fitted_denominator)
    raise FitError(f"the fit did not converge in {iterations} passes")


def fit(frequency, transfer, returned, point, iterations=ITERATIONS, above=BAND_ABOVE_UNITY):
    """Two zeros and three poles over the band, with its checks."""
    chosen, unity = choose_band(frequency, transfer, returned, above)
    frequency, transfer = frequency[chosen], transfer[chosen]

    # Scale s to the unity-gain frequency to keep the matrix well conditioned
    omega = 2.0 * np.pi * unity
    scaled = 2j * np.pi * frequency / omega
    numerator, denominator, passes = sanathanan_koerner(scaled, transfer, iterations)
    fitted = np.polyval(numerator[::-1], scaled) / np.polyval(denominator[::-1], scaled)
    residual = float(np.sqrt(np.mean(np.abs(fitted / transfer - 1.0) ** 2)))

    # Return to rad/s
    powers = omega ** -np.arange(4.0)
    numerator, denominator = numerator * powers[:3], denominator * powers
    result = Fit(
        point=point, T0=float(numerator[0]), a1=float(denominator[1]), a2=float(denominator[2]), a3=float(denominator[3]),
        numerator=tuple(float(term) for term in numerator), poles=np.roots(denominator[::-1]),
        zeros=np.roots(numerator[::-1]), residual=residual, band=(float(frequency[0]), float(frequency[-1])),
        unity=unity, samples=int(frequency.size), iterations=passes,
    )

    # Judge the fit
    if not np.isfinite(residual) or residual > RESIDUAL_LIMIT:
        raise FitError(f"the fit residual is {residual:.2%} over {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                       f"above the limit of {RESIDUAL_LIMIT:.0%}")
    unstable = [pole for pole in result.poles if pole.real >= 0.0]
    if unstable:
        listed = ", ".join(f"{pole / (2.0 * np.pi):.3g}" for pole in unstable)
        raise RightHalfPlane(f"the fit has poles in the right half plane at {listed} Hz")
    dominant = min(abs(pole) for pole in result.poles) / (2.0 * np.pi)
    if frequency[0] * BELOW_DOMINANT > dominant:
        raise FitError(f"the band starts at {frequency[0]:.3g} Hz, less than a decade below the dominant pole "
                       f"at {dominant:.3g} Hz, so T(0) is not measured")
    return result


def fit_bands(frequency, transfer, returned, point, iterations=ITERATIONS):
    """The fit over the first band, or over the wider ones in turn where it leaves a right-half-plane pole."""
    try:
        return fit(frequency, transfer, returned, point, iterations)
    except RightHalfPlane as error:
        first = error
    for above in WIDER_BANDS_ABOVE_UNITY:
        try:
            return fit(frequency, transfer, returned, point, iterations, above)
        except FitError:
            continue
    raise first


def fit_point(folder, point, iterations=ITERATIONS):
    """The fit of one point of the bench, with the point named in any failure."""
    try:
        return fit_bands(*read(Path(folder) / file_name(point)), point, iterations)
    except FitError as error:
        raise FitError(f"{point}: {error}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python -m emmer.openloop [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("openloop: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Fit every point before any figure is printed
    fits, failed = [], []
    for point in POINTS:
        try:
            result = fit_point(folder, point)
        except FitError as error:
            failed.append(point)
            print(f"openloop: FAIL {error}", flush=True)
            continue
        fits.append(result)
        print(f"openloop: {point} fitted on {result.samples} samples from {result.band[0]:.3g} to {result.band[1]:.3g} Hz, "
              f"unity gain at {result.unity:.4g} Hz, {result.iterations} passes, residual {result.residual:.3%}", flush=True)
    if failed:
        print(f"openloop: {len(failed)} of {len(POINTS)} points failed ({', '.join(failed)}), no figures printed",
              file=sys.stderr)
        return 1

    # Print the figures
    for result in fits:
        print(f"k1 = {result.k1:.5g} ({result.point})")
        print(f"ke = {result.ke:.5g} ({result.point})")
        print(f"fit_residual = {result.residual:.4g} ({result.point})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
