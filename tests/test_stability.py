"""The sizing of the compensation against the loop and openloop benches"""

import re

import numpy as np
import pytest

from emmer import compensation, devices, exact, model, openloop, simulate, sizing, smallsignal, table

LOADS = {"0A": 0, "0.1mA": 1, "1mA": 2, "10mA": 3}


def run_bench(root, name, corner, temp, vdd, folder):
    """One run of a bench deck on the committed netlist, with the kit and parameters that signoff gives."""
    lines = (root / "ldo" / "benches" / f"{name}.spice").read_text().splitlines()
    added = [f".lib {devices.library()} {corner}", f".include {root / 'ldo' / 'ldo.spice'}",
             f".param vdd={vdd:g}", f".option temp={temp}"]
    deck = "\n".join(lines[:1] + added + lines[1:]) + "\n"
    return simulate.run({name: deck}, folder)[name], folder / "worker0"


@pytest.fixture(scope="module")
def extracted(root):
    return smallsignal.extract(root / "ldo" / "ldo.spice", root / "build" / "smallsignal")


@pytest.fixture(scope="module")
def capacitors(root):
    caps = table.load(root / "ldo" / "devices.toml")["caps"]
    return caps["C_CA"]["c_pf"] * 1e-12, caps["C_SM"]["c_pf"] * 1e-12


def tool(extracted, capacitors, key, load, c_load):
    c_ca, c_sm = capacitors
    params = smallsignal.to_params(extracted[key][LOADS[load]], c_load, c_sm, c_ca)
    coefficients = model.exact(params)
    return compensation.k1(coefficients), compensation.ke(coefficients), model.phase_margin(params)[0]


@pytest.mark.xfail(strict=True, reason="listed in tests/misses: at sf, -40 C, no load and 100 pF the exact model "
                                       "gives K_1 2.53 where the openloop fit gives 1.83")
def test_k1_against_openloop_bench(root, tmp_path, extracted, capacitors):
    # The first schematic's least K_1 of the bench lay at sf, -40 C, no load and 100 pF
    _, folder = run_bench(root, "openloop", "sf", -40, 1.2, tmp_path)
    fitted = openloop.fit_point(folder, "0A_100pF")
    k1, _, _ = tool(extracted, capacitors, ("sf", -40, 1.2), "0A", 100e-12)
    print(f"K_1 at sf, -40 C, 1.2 V, no load, 100 pF: tool {k1:.3f}, bench {fitted.k1:.3f}")
    assert k1 == pytest.approx(fitted.k1, rel=0.10)


def test_k1_against_openloop_bench_at_its_least(root, tmp_path, extracted, capacitors):
    # The present design's least K_1 of the bench lies at ss, 125 C, no load and 1 nF
    _, folder = run_bench(root, "openloop", "ss", 125, 1.2, tmp_path)
    fitted = openloop.fit_point(folder, "0A_1nF")
    k1, _, _ = tool(extracted, capacitors, ("ss", 125, 1.2), "0A", 1e-9)
    print(f"K_1 at ss, 125 C, 1.2 V, no load, 1 nF: tool {k1:.3f}, bench {fitted.k1:.3f}")
    assert k1 == pytest.approx(fitted.k1, rel=0.10)


@pytest.fixture(scope="module")
def cold_loop(root, tmp_path_factory):
    # The tool's least phase margin lies at fs, -40 C, 1.5 V, no load and 1 nF
    text, _ = run_bench(root, "loop", "fs", -40, 1.5, tmp_path_factory.mktemp("loop"))
    margins = [float(value) for value in re.findall(r"^pm_deg\s*=\s*(\S+)", text, re.MULTILINE)]
    assert len(margins) == 8
    return margins


@pytest.fixture(scope="module")
def cold_feedforward(root, tmp_path_factory):
    # Take the devices of D4 into the operating-point deck for this run only
    with pytest.MonkeyPatch.context() as patch:
        for name, kind in (("M4", "nfet"), ("M6", "nfet"), ("M8", "pfet")):
            patch.setitem(smallsignal.DEVICES, name, kind)
        deck = smallsignal.deck(root / "ldo" / "ldo.spice", "fs", -40, 1.5)
        text = simulate.run({"cold": deck}, tmp_path_factory.mktemp("op"))["cold"]
        point = smallsignal.parse(text, "cold")[LOADS["0A"]]
    return model.feedforward(point)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses: the parameters of the sizing have no path for "
                                       "the minimum load M32, which the loop bench has, so the exact model "
                                       "gives 56.7 deg where the bench gives 74.6 deg")
def test_phase_margin_against_loop_bench(extracted, capacitors, cold_loop):
    _, _, margin = tool(extracted, capacitors, ("fs", -40, 1.5), "0A", 1e-9)
    print(f"phase margin at fs, -40 C, 1.5 V, no load, 1 nF: tool {margin:.1f} deg, bench {cold_loop[1]:.1f} deg")
    assert margin == pytest.approx(cold_loop[1], abs=5.0)


def test_phase_margin_with_feedforward_against_loop_bench(extracted, capacitors, cold_loop, cold_feedforward):
    c_ca, c_sm = capacitors
    g_f, omega_f = cold_feedforward
    params = smallsignal.to_params(extracted[("fs", -40, 1.5)][LOADS["0A"]], 1e-9, c_sm, c_ca)
    print(f"G_F {g_f * 1e6:.0f} uA/V against Gm2 {params.Gm2 * 1e6:.0f} uA/V, pole at D4 {omega_f / 2e6 / np.pi:.2f} MHz")

    # The path must be there with its own size and sense
    margins = {}
    for label, scale in (("G_F", 1.0), ("2 G_F", 2.0), ("-G_F", -1.0)):
        margins[label] = model.phase_margin(params.replace(G_F=scale * g_f, omega_F=omega_f))[0]
        print(f"phase margin with {label}: {margins[label]:.1f} deg, bench {cold_loop[1]:.1f} deg")
    assert margins["G_F"] == pytest.approx(cold_loop[1], abs=5.0)
    assert abs(margins["2 G_F"] - cold_loop[1]) > 5.0
    assert abs(margins["-G_F"] - cold_loop[1]) > 5.0


# Elements at fs, -40 C, 1.5 V, no load and 1 nF, rounded
COLD = model.Params(Gm1=35.6e-6, R_o1=39.2e6, C_o1=4.13e-12, Gm2=498e-6, R_o2=75.2e3, C_L=1e-9, C_FB=24.4e-12,
                    C_CA=10.95e-12, R_CA=170e3, B=4.16, C_X=0.139e-12)


@pytest.mark.parametrize("g_f", [378e-6, -378e-6])
def test_feedforward_transfer_against_nodal_matrix(g_f):
    # D4 is a fourth node, driven by the input through the conductance of M6
    p, conductance = COLD.replace(G_F=g_f, omega_F=26.4e6), 13.1e-6
    for omega in (10.0, 1e5, 8e5, 2.6e7, 1e9):
        s = 1j * omega
        matrix = np.array([
            [1 / p.R_o1 + s * (p.C_o1 + p.C_FB), -s * p.C_FB, -p.B / p.R_CA, 0.0],
            [p.Gm2 - s * p.C_FB, 1 / p.R_o2 + s * (p.C_L + p.C_FB + p.C_CA), -s * p.C_CA, p.G_F],
            [0.0, -s * p.C_CA, 1 / p.R_CA + s * (p.C_CA + p.C_X), 0.0],
            [0.0, 0.0, 0.0, conductance * (1 + s / p.omega_F)],
        ])
        v1, vo, vc, vd = np.linalg.solve(matrix, np.array([p.Gm1, 0.0, 0.0, conductance]))
        print(f"omega {omega:g} rad/s: |T| {abs(vo):.4g}, with G_F alone {abs(vo + model.transfer(COLD, s)):.4g}")
        assert model.transfer(p, s) == pytest.approx(-vo, rel=1e-9)
    assert min(abs(model.poles(p) + p.omega_F)) < 1e-6 * p.omega_F


def test_feedforward_leaves_fig2_alone():
    plain = model.phase_margin(COLD)
    assert model.phase_margin(COLD.replace(G_F=0.0, omega_F=26.4e6)) == pytest.approx(plain, rel=1e-9)
    assert model.phase_margin(COLD.replace(G_F=378e-6)) != pytest.approx(plain, rel=1e-3)
    assert model.exact(COLD.replace(G_F=378e-6)) == model.exact(COLD)


def device_point(changes=None):
    point = {"M2": {"gm": 36.9e-6}, "M6": {"gm": 13.1e-6}, "M32": {"gm": 134e-6},
             "M4": {"cdd": 7.3e-17}, "M8": {"cdd": -6.4e-18}}
    for name, gate in (("M6", 45.4e-15), ("M32", 443e-15)):
        point[name].update(cgg=gate, cgso=0.0, cgdo=0.0, cgbo=0.0)
    for (name, quantity), value in (changes or {}).items():
        if value is None:
            del point[name][quantity]
        else:
            point[name][quantity] = value
    return point


def test_feedforward_from_device_quantities():
    g_f, omega_f = model.feedforward(device_point())
    assert g_f == pytest.approx(134e-6 / 13.1e-6 * 36.9e-6, rel=1e-12)
    assert omega_f == pytest.approx(13.1e-6 / (45.4e-15 + 443e-15 + 7.3e-17 + 6.4e-18), rel=1e-12)

    # M6 and M32 in the other order give the inverse copy ratio
    swapped, _ = model.feedforward(device_point({("M6", "gm"): 134e-6, ("M32", "gm"): 13.1e-6}))
    assert swapped == pytest.approx(13.1e-6 / 134e-6 * 36.9e-6, rel=1e-12)


@pytest.mark.parametrize("change", [{("M6", "gm"): None}, {("M8", "cdd"): None}, {("M6", "gm"): 0.0},
                                    {("M2", "gm"): float("nan")}, {("M32", "cgg"): -1e-12}])
def test_feedforward_needs_every_device(change):
    with pytest.raises(ValueError, match="feedforward path"):
        model.feedforward(device_point(change))


def test_footnote_relation_disagrees_on_the_regulator(extracted, capacitors):
    # Design review R2: at 10 mA the zeros put the phase margin far above what K_E would give two poles
    k1, ke, margin = tool(extracted, capacitors, ("tt", 27, 1.2), "10mA", 1e-9)
    from_margin = compensation.k_from_phase_margin(min(margin, 89.9))
    print(f"tt, 27 C, 10 mA, 1 nF: K_E {ke:.2f} from the poles, {from_margin:.1f} from PM {margin:.1f} deg")
    assert from_margin > 3 * ke


@pytest.mark.xfail(strict=True, reason="listed in tests/misses: on the design with B = 4 the exact K_1 at 100 pF "
                                       "lies above equation (10), so the collapse of design review R3 does not show")
def test_k1_collapse_at_100pF_and_the_sizing(extracted, capacitors):
    # Design review R3 on the regulator: the closed forms leave the exact K_1 at 100 pF well below
    # equation (10), while the exact sizing holds 1.15 there
    arrays, where = exact.operating_set(extracted, [100e-12])
    for c_ca, c_sm, holds in ((2.56e-12, 16.47e-12, False), (*capacitors, True)):
        k1, _ = exact.exact_k(arrays, c_ca, c_sm)
        index = int(np.argmin(k1))
        predicted = compensation.k1_min(arrays["B"][index], c_ca, c_sm + arrays["C_gd"][index])
        print(f"C_CA {c_ca * 1e12:.2f} pF, C_SM {c_sm * 1e12:.2f} pF: exact least K_1 {k1[index]:.3f} "
              f"at {where[index]}, equation (10) {predicted:.3f}")
        assert (k1[index] >= 1.15) == holds
        assert k1[index] < predicted


def test_compensation_picks_the_worst_point_in_either_order(extracted):
    # Two corners of unequal stability, given in both orders
    weak, strong = extracted[("fs", -40, 1.5)], extracted[("sf", 125, 1.2)]
    targets = {"spec": {"c_load": [1e-9]}, "compensation": {"k1_min": 0.1, "ke_min": 0.1, "pm_min": 0.0,
                                                            "ccomp": 100e-12}}
    first = exact.compensate_exact({("fs", -40, 1.5): weak, ("sf", 125, 1.2): strong}, targets)
    second = exact.compensate_exact({("sf", 125, 1.2): strong, ("fs", -40, 1.5): weak}, targets)
    assert first["K_E_at"] == second["K_E_at"]
    assert first["K_E_at"][:3] == ("fs", -40, 1.5)


def test_infeasible_compensation_fails(root, tmp_path, capsys):
    from emmer import cli

    # Narrow the search to the committed candidate, whose operating points the build's cache holds
    parts = table.load(root / "ldo" / "devices.toml")["bias"]
    text = (root / "ldo" / "targets.toml").read_text().replace('ccomp = "50 pF"', 'ccomp = "5 pF"')
    grid = (f"b1 = [{parts['b1']:g}]\nb2 = [{parts['b2']:g}]\ni_ca = [\"{parts['i_ca_ua']:g} uA\"]\n"
            f"i_l_min = [\"{parts['i_l_min_ua']:g} uA\"]")
    text = re.sub(r"^b1 = .*\nb2 = .*\ni_ca = .*\ni_l_min = .*$", grid, text, count=1, flags=re.MULTILINE)
    assert grid in text
    path = tmp_path / "targets.toml"
    path.write_text(text)
    out_file = tmp_path / "devices.toml"
    code = cli.main(["size", str(path), "--out", str(out_file), "--cache", str(root / "build" / "smallsignal")])
    out = capsys.readouterr().out
    assert code == 1
    assert "FAIL compensation" in out
    assert not out_file.exists()
