"""Tests of the open-loop bench and its fit"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from emmer import checkmodel, compensation, devices, model, netlist, openloop

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(-3, 9, 12 * 40 + 1)
K_TOLERANCE = 0.05


def case(name, gm2, load, **changes):
    base, _ = checkmodel.read_case(ROOT / "tests" / "cases" / f"{name}.toml")
    return base.replace(Gm2=gm2, R_o2=base.R_o2 / gm2, C_L=load, **changes)


def from_roots(gain, poles, zeros=(), frequency=FREQUENCY):
    """T(s) = T(0) times (1 - s/z) over (1 - s/p) for every zero and pole, in rad/s."""
    s = 2j * np.pi * np.asarray(frequency)
    transfer = np.full(s.shape, gain, dtype=complex)
    for zero in zeros:
        transfer *= 1.0 - s / zero
    for pole in poles:
        transfer /= 1.0 - s / pole
    return transfer


def from_coefficients(coefficients, frequency=FREQUENCY):
    c = coefficients
    s = 2j * np.pi * frequency
    numerator = c.T0 * (1.0 - s / c.z_lhp) * (1.0 - s / c.z_rhp)
    return numerator / np.polyval([c.a3, c.a2, c.a1, 1.0], s)


def write(path, frequency, transfer, returned=None):
    """One point's file as wrdata writes it, with nine digits."""
    returned = np.zeros_like(transfer) if returned is None else returned
    lines = [" frequency       v(out)          v(out)          v(fb)           v(fb)"]
    for row in zip(frequency, transfer.real, transfer.imag, returned.real, returned.imag):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def fit(transfer, frequency=FREQUENCY, returned=None, iterations=openloop.ITERATIONS):
    returned = np.zeros_like(transfer) if returned is None else returned
    return openloop.fit(frequency, transfer, returned, "test", iterations)


def within(found, expected, tolerance=K_TOLERANCE):
    return abs(found / expected - 1.0) <= tolerance


# Three real poles at 100, 1e5 and 1e6 rad/s and T(0) = 1000, by hand:
# a1 = 1/100 + 1/1e5 + 1/1e6 = 1.0011e-2
# a2 = 1/1e7 + 1/1e8 + 1/1e11 = 1.1001e-7
# a3 = 1/1e13
# K_1 = a2^2 / (a1 a3) = 12.089, K_E = a1^2 / (a2 T(0)) = 0.91101
HAND_POLES = (-100.0, -1e5, -1e6)


def test_hand_calculation():
    result = fit(from_roots(1000.0, HAND_POLES))
    print(f"K_1 {result.k1:.5g} (12.089), K_E {result.ke:.5g} (0.91101), T(0) {result.T0:.6g}, residual {result.residual:.2e}")
    assert result.k1 == pytest.approx(12.089, rel=1e-3)
    assert result.ke == pytest.approx(0.91101, rel=1e-3)
    assert result.T0 == pytest.approx(1000.0, rel=1e-6)
    assert result.residual < 1e-6


def ngspice_fig2(params, folder):
    """The controlled-source model swept in ngspice and written in the bench's format."""
    deck = netlist.fig2(params, loop=False)
    control = "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "ac dec 40 1m 1g",
        "let loop_gain = -v(out)", "wrdata fig2.data loop_gain", ".endc",
    ])
    deck = re.sub(r"(?s)^\.control.*?^\.endc", control, deck, flags=re.MULTILINE)
    (folder / "fig2.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "fig2.spice"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(folder / "fig2.data")
    return write(folder / openloop.file_name("fig2"), data[:, 0], data[:, 1] + 1j * data[:, 2])


@pytest.mark.parametrize("name, gm2, load, c_x", [
    ("model_paper", 5e-4, 1e-9, 0.0),
    ("model_sky130_gm1_150", 1e-3, 1e-9, 0.5e-12),
])
def test_model_in_ngspice(tmp_path, name, gm2, load, c_x):
    params = case(name, gm2, load, C_X=c_x)
    ngspice_fig2(params, tmp_path)
    result = openloop.fit_point(tmp_path, "fig2")
    exact = model.exact(params)
    k1, ke = compensation.k1(exact), compensation.ke(exact)
    print(f"{name}, Gm2 {gm2 * 1e3:g} mS, C_L {load * 1e12:g} pF, C_X {c_x * 1e12:g} pF: "
          f"K_1 {result.k1:.5g} (exact {k1:.5g}), K_E {result.ke:.5g} (exact {ke:.5g}), residual {result.residual:.2e}")
    assert within(result.k1, k1) and within(result.ke, ke)


def test_scaled_pair_fails_comparison():
    params = case("model_paper", 5e-4, 1e-9)
    exact = model.exact(params)
    poles = sorted(model.poles(params), key=abs)
    scaled = [poles[0], 2.0 * poles[1], 2.0 * poles[2]]
    result = fit(from_roots(exact.T0, scaled, (exact.z_lhp, exact.z_rhp)))
    k1, ke = compensation.k1(exact), compensation.ke(exact)
    print(f"pair scaled by 2: K_1 {result.k1:.5g} against {k1:.5g}, K_E {result.ke:.5g} against {ke:.5g}")

    # K_1 hardly moves, since a2^2 and a1 a3 both fall by four, so K_E must catch it
    assert not (within(result.k1, k1) and within(result.ke, ke))
    assert result.ke / ke == pytest.approx(2.0, rel=0.1)


def test_doubled_a3_halves_k1():
    exact = model.exact(case("model_paper", 5e-4, 1e-9))
    doubled = model.Coefficients(exact.T0, exact.z_lhp, exact.z_rhp, exact.a1, exact.a2, 2.0 * exact.a3)
    result = fit(from_coefficients(doubled))
    print(f"a3 doubled: K_1 {result.k1:.5g} against {compensation.k1(exact):.5g}")
    assert not within(result.k1, compensation.k1(exact))
    assert result.k1 == pytest.approx(compensation.k1(exact) / 2.0, rel=1e-3)


def test_far_pole_fits_within_limit():
    params = case("model_paper", 5e-4, 1e-9)
    transfer = model.transfer(params, 2j * np.pi * FREQUENCY)
    unity = openloop.unity_gain(FREQUENCY, transfer)
    result = fit(transfer / (1.0 + 1j * FREQUENCY / (30.0 * unity)))
    exact = model.exact(params)
    print(f"extra pole at 30 times {unity:.4g} Hz: residual {result.residual:.2e}, K_1 {result.k1:.4g} "
          f"(without it {compensation.k1(exact):.4g}), K_E {result.ke:.4g} (without it {compensation.ke(exact):.4g})")
    assert result.residual <= openloop.RESIDUAL_LIMIT


def test_resonance_fails_loudly():
    params = case("model_paper", 5e-4, 1e-9)
    transfer = model.transfer(params, 2j * np.pi * FREQUENCY)
    corner = 2.0 * openloop.unity_gain(FREQUENCY, transfer)
    ratio = FREQUENCY / corner
    with pytest.raises(openloop.FitError, match="residual") as caught:
        fit(transfer / (1.0 + 0.2j * ratio - ratio**2))
    print(caught.value)


def test_residual_at_limit():
    transfer = from_roots(1000.0, HAND_POLES)
    alternate = (-1.0) ** np.arange(FREQUENCY.size)
    result = fit(transfer * (1.0 + 0.0495 * alternate))
    print(f"4.95 % alternating error: residual {result.residual:.4%}")
    assert result.residual == pytest.approx(0.0495, rel=0.01)
    with pytest.raises(openloop.FitError, match=r"5\.0\d% .*above the limit of 5%") as caught:
        fit(transfer * (1.0 + 0.0505 * alternate))
    print(caught.value)


def test_unsettled_fit_fails():
    transfer = from_roots(1000.0, HAND_POLES) * (1.0 + 0.02 * (-1.0) ** np.arange(FREQUENCY.size))
    assert fit(transfer).iterations > 3
    with pytest.raises(openloop.FitError, match="did not converge in 3 passes"):
        fit(transfer, iterations=3)


def test_missing_file(tmp_path):
    with pytest.raises(openloop.FitError, match=r"^1mA_1nF: .*openloop_1mA_1nF\.data is missing"):
        openloop.fit_point(tmp_path, "1mA_1nF")


def test_garbled_line(tmp_path):
    path = write(tmp_path / openloop.file_name("0A_1nF"), FREQUENCY, from_roots(1000.0, HAND_POLES))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(openloop.FitError, match=r"^0A_1nF: .*line 101: cannot read"):
        openloop.fit_point(tmp_path, "0A_1nF")


def test_short_line(tmp_path):
    path = write(tmp_path / openloop.file_name("0A_1nF"), FREQUENCY, from_roots(1000.0, HAND_POLES))
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(openloop.FitError, match=r"line 51: 3 columns where 5 are needed"):
        openloop.fit_point(tmp_path, "0A_1nF")


def test_value_not_finite(tmp_path):
    path = write(tmp_path / openloop.file_name("0A_1nF"), FREQUENCY, from_roots(1000.0, HAND_POLES))
    lines = path.read_text().splitlines()
    words = lines[200].split()
    lines[200] = " ".join([words[0], "nan", *words[2:]])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(openloop.FitError, match="not finite"):
        openloop.fit_point(tmp_path, "0A_1nF")


def test_wrong_header(tmp_path):
    path = write(tmp_path / openloop.file_name("0A_1nF"), FREQUENCY, from_roots(1000.0, HAND_POLES))
    path.write_text(path.read_text().replace("v(fb)", "v(vref)"))
    with pytest.raises(openloop.FitError, match="must name the columns"):
        openloop.fit_point(tmp_path, "0A_1nF")


def test_empty_file(tmp_path):
    (tmp_path / openloop.file_name("0A_1nF")).write_text("")
    with pytest.raises(openloop.FitError, match="must name the columns"):
        openloop.fit_point(tmp_path, "0A_1nF")


def sparse(count):
    """count samples below the top of the band and five above it."""
    top = openloop.unity_gain(FREQUENCY, from_roots(1000.0, HAND_POLES)) * openloop.BAND_ABOVE_UNITY
    return np.concatenate([np.geomspace(1e-3, 0.8 * top, count), np.geomspace(2.0 * top, 1e8, 5)])


def test_least_samples():
    frequency = sparse(openloop.LEAST_SAMPLES)
    result = fit(from_roots(1000.0, HAND_POLES, frequency=frequency), frequency)
    assert result.samples == openloop.LEAST_SAMPLES
    frequency = sparse(openloop.LEAST_SAMPLES - 1)
    with pytest.raises(openloop.FitError, match=f"{openloop.LEAST_SAMPLES - 1} samples .* at least {openloop.LEAST_SAMPLES}"):
        fit(from_roots(1000.0, HAND_POLES, frequency=frequency), frequency)


def test_wrong_sign():
    with pytest.raises(openloop.FitError, match="sign is wrong"):
        fit(-from_roots(1000.0, HAND_POLES))


def test_least_gain():
    poles = (-1e4, -1e6, -1e7)
    assert fit(from_roots(10.5, poles)).T0 == pytest.approx(10.5, rel=1e-6)
    with pytest.raises(openloop.FitError, match="large positive gain"):
        fit(from_roots(9.5, poles))


def test_no_unity_crossing():
    frequency = FREQUENCY[FREQUENCY < 1e3]
    with pytest.raises(openloop.FitError, match="does not fall through 1"):
        fit(from_roots(1000.0, HAND_POLES, frequency=frequency), frequency)


def test_band_past_last_sample():
    transfer = from_roots(1000.0, HAND_POLES)
    unity = openloop.unity_gain(FREQUENCY, transfer)
    keep = FREQUENCY < 2.0 * unity
    with pytest.raises(openloop.FitError, match="above the last sample"):
        fit(transfer[keep], FREQUENCY[keep])


def test_right_half_plane():
    pair = (-2e5 + 5e5j, -2e5 - 5e5j)
    assert fit(from_roots(1000.0, (-100.0, *pair))).k1 > 0.0
    mirrored = [-pole.conjugate() for pole in pair]
    with pytest.raises(openloop.FitError, match="right half plane") as caught:
        fit(from_roots(1000.0, (-100.0, *mirrored)))
    print(caught.value)


def test_returned_signal_limit():
    # VFB returns part of VOUT up to 3 Hz, which moves the band start above a tenth of the 16 Hz dominant pole
    transfer = from_roots(1000.0, HAND_POLES)
    near = FREQUENCY <= 3.0
    below = np.where(near, 0.99 * openloop.RETURN_LIMIT, 0.0).astype(complex)
    assert fit(transfer, returned=below).band[0] == FREQUENCY[0]
    with pytest.raises(openloop.FitError, match="less than a decade below the dominant pole"):
        fit(transfer, returned=below * (1.01 / 0.99))


@pytest.mark.parametrize("early, late", [(0.1, 0.002), (0.002, 0.1)])
def test_band_starts_after_last_returned_sample(early, late):
    transfer = from_roots(1000.0, HAND_POLES)
    returned = np.zeros_like(transfer)
    returned[10] = early
    returned[30] = late
    assert fit(transfer, returned=returned).band[0] == FREQUENCY[31]


def test_dominant_pole_limit():
    dominant = 100.0 / (2.0 * np.pi)
    for start, passes in ((dominant / 10.5, True), (dominant / 9.5, False)):
        frequency = FREQUENCY[FREQUENCY >= start]
        transfer = from_roots(1000.0, HAND_POLES, frequency=frequency)
        if passes:
            assert fit(transfer, frequency).band[0] == frequency[0]
        else:
            with pytest.raises(openloop.FitError, match="T\\(0\\) is not measured"):
                fit(transfer, frequency)


@pytest.mark.parametrize("magnitudes", [(5.0, 0.5, 2.0, 0.1), (5.0, 0.1, 2.0, 0.5)])
def test_unity_gain_takes_highest_fall(magnitudes):
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    found = openloop.unity_gain(frequency, np.array(magnitudes, dtype=complex))
    expected = 100.0 * 10.0 ** (np.log(magnitudes[2]) / np.log(magnitudes[2] / magnitudes[3]))
    assert found == pytest.approx(expected, rel=1e-9)


def write_points(folder, skip=()):
    for point in openloop.POINTS:
        if point not in skip:
            write(folder / openloop.file_name(point), FREQUENCY, from_roots(1000.0, HAND_POLES))


def test_main_prints_every_point(tmp_path, capsys):
    write_points(tmp_path)
    assert openloop.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    for figure in ("k1", "ke", "fit_residual"):
        assert re.findall(rf"^{figure} = \S+ \((\S+)\)$", out, re.MULTILINE) == list(openloop.POINTS)


def test_main_prints_nothing_when_a_point_fails(tmp_path, capsys):
    write_points(tmp_path, skip=("10mA_100pF",))
    assert openloop.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert not re.search(r"^(k1|ke|fit_residual) =", captured.out, re.MULTILINE)
    assert "FAIL 10mA_100pF:" in captured.out


def test_main_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert openloop.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bench at tt, 27 C and 1.2 V, then its post script as signoff runs it."""
    folder = tmp_path_factory.mktemp("openloop")
    title, body = (ROOT / "ldo" / "benches" / "openloop.spice").read_text().split("\n", 1)
    header = [title, f".lib {devices.library()} tt", f".include {ROOT / 'ldo' / 'ldo.spice'}", ".param vdd=1.2", ".temp 27"]
    (folder / "openloop.spice").write_text("\n".join(header) + "\n" + body)
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    print(f"running the bench in {folder}")
    spice = subprocess.run(["ngspice", "-b", "openloop.spice"], cwd=folder, capture_output=True, text=True, env=environment)
    log = spice.stdout + spice.stderr
    assert spice.returncode == 0, log
    assert not re.search(r"(?mi)^\s*error", log), log
    post = subprocess.run([sys.executable, "-m", "emmer.openloop"], cwd=ROOT, capture_output=True, text=True,
                          env=environment | {"SIGNOFF_DIR": str(folder)})
    print(post.stdout, post.stderr)
    return folder, post


def test_bench_prints_every_point(bench):
    _, post = bench
    assert post.returncode == 0, post.stdout + post.stderr
    for figure in ("k1", "ke", "fit_residual"):
        found = re.findall(rf"^{figure} = (\S+) \((\S+)\)$", post.stdout, re.MULTILINE)
        assert [point for _, point in found] == list(openloop.POINTS)
        assert all(np.isfinite(float(value)) for value, _ in found)


def test_bench_gain_at_low_frequency(bench):
    folder, _ = bench
    result = openloop.fit_point(folder, "1mA_1nF")
    frequency, transfer, returned = openloop.read(folder / openloop.file_name("1mA_1nF"))
    print(f"1mA_1nF: |T| {abs(transfer[0]):.6g} at {frequency[0]:g} Hz, fitted T(0) {result.T0:.6g}, "
          f"largest v(fb) {np.max(np.abs(returned)):.2e}")
    assert result.T0 == pytest.approx(abs(transfer[0]), rel=1e-3)
    assert abs(transfer[0].imag) < 1e-2 * transfer[0].real


@pytest.mark.parametrize("case, least", [("openloop_0.1mA_100pF.data", 10.0**1.5),
                                         ("openloop_ss_m40_0.1mA_100pF.data", 10.0**2)])
def test_third_pole_beyond_the_band_takes_a_wider_band(root, tmp_path, case, least):
    # Bench runs whose third pole lies far above the half-decade band (tests/cases/openloop_0.1mA_100pF.txt)
    data = openloop.read(root / "tests" / "cases" / case)
    with pytest.raises(openloop.RightHalfPlane) as caught:
        openloop.fit(*data, "0.1mA_100pF")
    print(f"half-decade band: {caught.value}")

    (tmp_path / openloop.file_name("0.1mA_100pF")).write_text((root / "tests" / "cases" / case).read_text())
    result = openloop.fit_point(tmp_path, "0.1mA_100pF")
    print(f"band to {result.band[1]:.3g} Hz: poles {result.poles / (2 * np.pi)} Hz, k1 {result.k1:.3g}")
    assert result.band[1] >= least / 1.2 * result.unity
    assert all(pole.real < 0 for pole in result.poles)


def test_right_half_plane_pair_fails_in_every_band(tmp_path):
    # The mirrored pair of test_right_half_plane stays in the right half plane over the wider bands too
    pair = (2e5 + 5e5j, 2e5 - 5e5j)
    transfer = from_roots(1000.0, (-100.0, *pair))
    with pytest.raises(openloop.FitError, match="right half plane"):
        fit(transfer)

    lines = [" ".join(openloop.HEADER)]
    lines += [f"{f:.10e} {t.real:.10e} {t.imag:.10e} 0 0" for f, t in zip(FREQUENCY, transfer)]
    (tmp_path / openloop.file_name("0A_1nF")).write_text("\n".join(lines) + "\n")
    with pytest.raises(openloop.FitError, match="0A_1nF: .*right half plane"):
        openloop.fit_point(tmp_path, "0A_1nF")
