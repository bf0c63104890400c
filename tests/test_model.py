"""Tests of the small-signal model of Fig. 2"""

import numpy as np
import pytest

from emmer import derive, model

# Worked example of Section V with the resistances of tests/cases/paper_example.toml
EXAMPLE = model.Params(
    Gm1=140e-6, R_o1=20e6, C_o1=40e-12, Gm2=500e-6, R_o2=330e3,
    C_L=1e-9, C_FB=41.33e-12, C_CA=6.2e-12, R_CA=20e3, B=20.0,
)


def test_generated_module_is_current(root):
    committed = (root / "src" / "emmer" / "nodal.py").read_text()
    assert derive.render(*derive.derive()) == committed, "run: python -m emmer.derive --out src/emmer/nodal.py"


@pytest.mark.parametrize("c_x", [0.0, 0.8e-12])
def test_transfer_matches_nodal_matrix(c_x):
    # Solve the three node equations directly at a few frequencies
    p = EXAMPLE.replace(C_X=c_x)
    for omega in (1.0, 1e5, 3e6, 1e8):
        s = 1j * omega
        matrix = np.array([
            [1 / p.R_o1 + s * (p.C_o1 + p.C_FB), -s * p.C_FB, -p.B / p.R_CA],
            [p.Gm2 - s * p.C_FB, 1 / p.R_o2 + s * (p.C_L + p.C_FB + p.C_CA), -s * p.C_CA],
            [0.0, -s * p.C_CA, 1 / p.R_CA + s * (p.C_CA + p.C_X)],
        ])
        v1, vo, vc = np.linalg.solve(matrix, np.array([p.Gm1, 0.0, 0.0]))
        assert model.transfer(p, s) == pytest.approx(-vo, rel=1e-9)
        print(f"omega {omega:g} rad/s: |T| {abs(vo):.4g}")


def test_exact_figures_against_hand():
    c = model.exact(EXAMPLE)

    # T(0) = Gm1 R_o1 Gm2 R_o2 = 2800 x 165
    assert c.T0 == pytest.approx(462000.0, rel=1e-9)

    # Zeros: -1/(20 kohm x 6.2 pF) and 500 uA/V / 41.33 pF
    assert c.z_lhp == pytest.approx(-8.0645e6, rel=1e-4)
    assert c.z_rhp == pytest.approx(1.20977e7, rel=1e-4)

    # a1: (B C_CA + C_FB) Gm2 R_o1 R_o2 = 165.33 pF x 3.3e9 ohm = 0.54559 s,
    # plus C_L R_o2 330 us, C_FB R_o1 826.6 us, C_o1 R_o1 800 us,
    # C_FB R_o2 13.64 us, C_CA R_o2 2.046 us and C_CA R_CA 0.124 us
    a1 = 0.54559 + 330e-6 + 826.6e-6 + 800e-6 + 13.64e-6 + 2.046e-6 + 0.124e-6
    assert c.a1 == pytest.approx(a1, rel=1e-4)

    # a3: R_CA R_o1 R_o2 C_CA (C_FB C_L + C_FB C_o1 + C_L C_o1)
    #   = 1.32e17 x 6.2 pF x (41330 + 1653.2 + 40000) pF^2 = 6.7916e-11 s^3
    assert c.a3 == pytest.approx(1.32e17 * 6.2e-12 * 82983.2e-24, rel=1e-4)

    # a2 at 1 nF is mostly C_L (C_FB + C_o1) R_o1 R_o2 = 81330 pF^2 x 6.6e12 ohm^2
    # = 5.3678e-7 s^2, and the other terms add up to less than 1 % here
    assert c.a2 == pytest.approx(5.3678e-7, rel=0.01)


def test_exact_close_to_equation_2_at_paper_point():
    exact, approx = model.exact(EXAMPLE), model.approx(EXAMPLE)
    for name in ("T0", "z_lhp", "z_rhp", "a1", "a2", "a3"):
        ratio = getattr(exact, name) / getattr(approx, name)
        print(f"C_L 1 nF: {name} exact / (2) = {ratio:.4f}")
        assert ratio == pytest.approx(1.0, abs=0.05)


def left_out_of_a2(p):
    """Every term of the exact a2 that equation (2) does not keep, written out by hand."""
    return (
        -p.B * p.C_CA * p.C_FB * p.R_o1 * p.R_o2
        + p.C_CA * p.C_FB * p.R_o1 * p.R_o2
        + p.C_CA * p.C_o1 * p.R_o1 * p.R_o2
        + p.C_FB * p.C_o1 * p.R_o1 * p.R_o2
        + p.C_CA * p.C_FB * p.R_CA * (p.R_o1 + p.R_o2)
        + p.C_CA * p.C_o1 * p.R_CA * p.R_o1
    )


@pytest.mark.parametrize("load", [100e-12, 1e-9, 10e-9])
def test_a2_is_equation_2_and_the_terms_left_out(load):
    p = EXAMPLE.replace(C_L=load)
    assert model.exact(p).a2 == pytest.approx(model.approx(p).a2 + left_out_of_a2(p), rel=1e-9)


def test_a2_term_left_out_at_100pF():
    # Design review R3: at 100 pF the term -B C_CA C_FB R_o1 R_o2 is a large
    # part of a2, and the largest term that equation (2) leaves out
    small, large = EXAMPLE.replace(C_L=100e-12), EXAMPLE.replace(C_L=10e-9)
    scale = 1e24 / (EXAMPLE.R_o1 * EXAMPLE.R_o2)
    term, kept = model.omitted_a2(small), model.approx(small).a2
    print(f"C_L 100 pF: -B C_CA C_FB R_o1 R_o2 = {term * scale:.0f} pF^2 against {kept * scale:.0f} pF^2 kept")
    assert term * scale == pytest.approx(-20 * 6.2 * 41.33, rel=1e-6)
    assert term / kept < -0.4
    assert abs(term) > 0.5 * abs(left_out_of_a2(small))
    assert abs(model.omitted_a2(large) / model.approx(large).a2) < 0.01

    # The exact a2 falls below equation (2) by about a quarter
    assert model.exact(small).a2 / kept == pytest.approx(0.725, abs=0.02)


def test_poles_match_coefficients():
    roots = model.poles(EXAMPLE)
    c = model.exact(EXAMPLE)
    assert np.real(np.sum(-1 / roots)) == pytest.approx(c.a1, rel=1e-6)
    assert np.real(np.prod(-1 / roots)) == pytest.approx(c.a3, rel=1e-6)
    assert np.all(np.real(roots) < 0)


def test_phase_margin_of_two_pole_loop():
    # A loop of two real poles with no zeros: T0 / ((1 + s/p1)(1 + s/p2)).
    # With T0 = 1000, p1 = 1 rad/s and p2 = 1000 rad/s, x = omega^2 solves
    # x^2 + (1e6 + 1) x + 1e6 - 1e12 = 0, so the crossing is near 786 rad/s.
    p = model.Params(Gm1=1e-3, R_o1=1e3, C_o1=1e-3, Gm2=1e-3, R_o2=1e6, C_L=1e-9, C_FB=0.0, C_CA=0.0, R_CA=1.0, B=0.0)
    margin, omega = model.phase_margin(p)
    hand = np.sqrt((-(1e6 + 1) + np.sqrt((1e6 + 1) ** 2 - 4 * (1e6 - 1e12))) / 2)
    assert omega == pytest.approx(hand, rel=1e-4)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(omega) + np.arctan(omega / 1000)), abs=1e-3)
    assert margin == pytest.approx(51.9, abs=0.1)


def test_phase_margin_needs_a_crossing():
    p = EXAMPLE.replace(Gm1=1e-12)
    with pytest.raises(ValueError, match="unity gain"):
        model.phase_margin(p)


# The regulator's terms

# Elements at fs, -40 C, 1.5 V and no load on the third operating point, rounded, and what the model gave
# for them before the terms were added (K_1, K_E, phase margin in deg)
COLD = model.Params(Gm1=35.6e-6, R_o1=39.2e6, C_o1=4.13e-12, Gm2=498e-6, R_o2=75.2e3, C_L=1e-9, C_FB=24.4e-12,
                    C_CA=10.95e-12, R_CA=170e3, B=4.16, C_X=0.139e-12)
BEFORE = {100e-12: (3.3851016305729402, 2.7137145932647306, 109.59697803696264),
          1e-9: (1.3943126773891832, 1.3602677930471334, 56.712952836934846)}
TERMS = {"tau_16": 8.5e-9, "Gm1_16": 17e-6, "G_F": 371e-6, "tau_F": 83e-9}


@pytest.mark.parametrize("load", sorted(BEFORE))
def test_terms_off_give_the_model_before_them(load):
    from emmer import compensation

    p = COLD.replace(C_L=load)
    coefficients = model.exact(p)
    found = (compensation.k1(coefficients), compensation.ke(coefficients), model.phase_margin(p)[0])
    print(f"C_L {load * 1e12:g} pF: K_1 {found[0]:.6f}, K_E {found[1]:.6f}, phase margin {found[2]:.6f} deg")
    assert found == pytest.approx(BEFORE[load], rel=1e-12)


@pytest.mark.parametrize("on", [(), ("tau_16",), ("tau_16", "Gm1_16"), ("G_F",), ("G_F", "tau_F"), tuple(TERMS)])
def test_terms_match_a_nodal_matrix(on):
    # N16 and D4 as nodes with their own conductance and capacitance: M16 at 12 uA/V feeds M22 by B2 = 4,
    # and M6 at 11.5 uA/V feeds M32 at 117 uA/V
    p = COLD.replace(**{name: TERMS[name] for name in on})
    b2, g16, g6, gm32 = 4.0, 12e-6, 11.5e-6, 117e-6
    c16, c4, gm2 = p.tau_16 * g16, p.tau_F * g6, p.G_F * g6 / gm32
    for omega in (10.0, 1e5, 8e5, 2.6e7, 1e9):
        s = 1j * omega
        matrix = np.array([
            [1 / p.R_o1 + s * (p.C_o1 + p.C_FB), -s * p.C_FB, 0.0, -b2 * g16, 0.0],
            [p.Gm2 - s * p.C_FB, 1 / p.R_o2 + s * (p.C_L + p.C_FB + p.C_CA), -s * p.C_CA, 0.0, gm32],
            [0.0, -s * p.C_CA, 1 / p.R_CA + s * (p.C_CA + p.C_X), 0.0, 0.0],
            [0.0, 0.0, -p.B / b2 / p.R_CA, g16 + s * c16, 0.0],
            [0.0, 0.0, 0.0, 0.0, g6 + s * c4],
        ])
        drive = np.array([p.Gm1 - p.Gm1_16, 0.0, 0.0, p.Gm1_16 / b2, gm2])
        vo = np.linalg.solve(matrix, drive)[1]
        print(f"{'+'.join(on) or 'none'}, omega {omega:g} rad/s: |T| {abs(vo):.4g}")
        assert model.transfer(p, s) == pytest.approx(-vo, rel=1e-9)


@pytest.mark.parametrize("name", sorted(TERMS))
def test_each_term_moves_the_model(name):
    # Gm1_16 needs the pole at N16 to matter, and tau_F needs G_F
    base = COLD.replace(**{"tau_16": TERMS["tau_16"]} if name == "Gm1_16" else {"G_F": TERMS["G_F"]} if name == "tau_F" else {})
    plain, moved = model.phase_margin(base)[0], model.phase_margin(base.replace(**{name: TERMS[name]}))[0]
    print(f"{name}: phase margin {plain:.2f} deg without, {moved:.2f} deg with")
    assert abs(moved - plain) > 0.1


def test_exact_leaves_the_feedforward_out():
    full = COLD.replace(**TERMS)
    with_path, without = model.exact(full), model.exact(full.replace(G_F=0.0, tau_F=0.0))
    assert (with_path.a1, with_path.a2, with_path.a3) == (without.a1, without.a2, without.a3)
    assert with_path.T0 - without.T0 == pytest.approx(full.G_F * full.R_o2, rel=1e-9)
    assert abs(model.exact(full).a3 / model.exact(COLD).a3 - 1.0) > 1e-3

    # The feedforward's pole at D4 is among the poles of T(s)
    assert min(abs(model.poles(full) + 1.0 / full.tau_F)) < 1e-6 / full.tau_F


def test_paper_switches_every_term_off():
    assert COLD.replace(**TERMS).paper() == COLD
