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


@pytest.mark.xfail(strict=True, reason="listed in tests/misses: the exact model gives 14 to 18 deg less phase "
                                       "margin than the Tian probe at no load and 1 nF")
def test_phase_margin_against_loop_bench(root, tmp_path, extracted, capacitors):
    # The tool's least phase margin lies at fs, -40 C, 1.5 V, no load and 1 nF
    text, _ = run_bench(root, "loop", "fs", -40, 1.5, tmp_path)
    margins = [float(value) for value in re.findall(r"^pm_deg\s*=\s*(\S+)", text, re.MULTILINE)]
    assert len(margins) == 8
    _, _, margin = tool(extracted, capacitors, ("fs", -40, 1.5), "0A", 1e-9)
    print(f"phase margin at fs, -40 C, 1.5 V, no load, 1 nF: tool {margin:.1f} deg, bench {margins[1]:.1f} deg")
    assert margin == pytest.approx(margins[1], abs=5.0)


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
