"""The sizing of the compensation against the loop and openloop benches"""

import re

import numpy as np
import pytest

from emmer import compensation, exact, model, openloop, smallsignal, table

LOADS = {"0A": 0, "0.1mA": 1, "1mA": 2, "10mA": 3}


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


def test_operating_set_takes_the_corner_capacitance(extracted):
    arrays, where = exact.operating_set({key: extracted[key] for key in (("ss", 125, 1.2), ("ff", -40, 1.5),
                                                                        ("tt", 27, 1.2))}, [1e-9])
    scale = {corner: set(arrays["MIM"][index] for index, point in enumerate(where) if point[0] == corner)
             for corner in ("ss", "ff", "tt")}
    assert scale == {"ss": {2.23 / 2.0}, "ff": {1.78 / 2.0}, "tt": {1.0}}
    point = exact.params(arrays, 10e-12, 20e-12, index=0)
    assert point.C_CA == pytest.approx(10e-12 * 2.23 / 2.0, rel=1e-12)
    assert point.C_FB == pytest.approx(20e-12 * 2.23 / 2.0 + arrays["C_gd"][0], rel=1e-12)


def test_least_fitted_k_in_either_order(extracted, capacitors):
    # No load with 100 pF at sf, -40 C and with 1 nF at ss, 125 C give unequal fitted K_1
    arrays, where = exact.operating_set({("sf", -40, 1.2): extracted[("sf", -40, 1.2)],
                                         ("ss", 125, 1.2): extracted[("ss", 125, 1.2)]}, [100e-12, 1e-9])
    chosen = [index for index, point in enumerate(where) if point[3] == where[0][3] or point[:3] == ("ss", 125, 1.2)]
    first = [index for index in chosen if where[index][:3] == ("sf", -40, 1.2)][:2]
    second = [index for index in chosen if where[index][:3] == ("ss", 125, 1.2)][:2]
    forward, _ = exact.least_fitted(arrays, where, *capacitors, first + second)
    backward, _ = exact.least_fitted(arrays, where, *capacitors, second + first)
    values = {index: exact.fitted_k(exact.params(arrays, *capacitors, index))[0] for index in first + second}
    print({where[index]: round(value, 3) for index, value in values.items()})
    assert forward == backward
    assert forward["K_1"][0] == min(values.values())
    assert len(set(round(value, 6) for value in values.values())) == len(values)


def test_a_point_that_the_fit_cannot_read_takes_the_loop_figures(extracted, capacitors, monkeypatch):
    arrays, where = exact.operating_set({("sf", -40, 1.2): extracted[("sf", -40, 1.2)]}, [1e-9])
    loop = exact.exact_k(arrays, *capacitors)

    def refuse(point):
        raise openloop.FitError("no band")

    monkeypatch.setattr(exact, "fitted_k", refuse)
    least, unread = exact.least_fitted(arrays, where, *capacitors, [0, 1])
    assert unread == [where[0], where[1]]
    assert least["K_1"][0] == pytest.approx(min(loop[0][:2]), rel=1e-12)
    assert least["K_E"][0] == pytest.approx(min(loop[1][:2]), rel=1e-12)


@pytest.mark.parametrize("floor, reads", [((2.0, 1.0), 1), ((1.0, 2.0), 2), ((1.0, 1.0), 3), (None, 3)])
def test_fit_stops_at_the_first_point_below_its_floor(extracted, capacitors, monkeypatch, floor, reads):
    arrays, where = exact.operating_set({("sf", -40, 1.2): extracted[("sf", -40, 1.2)]}, [1e-9])
    figures = iter([(1.5, 3.0), (3.0, 1.5), (4.0, 4.0)])
    read = []

    def fitted(point):
        read.append(point)
        return next(figures)

    monkeypatch.setattr(exact, "fitted_k", fitted)
    least, _ = exact.least_fitted(arrays, where, *capacitors, [0, 1, 2], floor)
    assert len(read) == reads
    assert least["K_1"][0] == 1.5
