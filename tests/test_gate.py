"""Tests of the gate figures of the DC bench"""

import math

import pytest

from emmer import eadrive, simulate
from benchkit import checked, kit_lines, with_lines

EXISTING = ("iq_ua", "load_mv_per_ma", "line_mv_per_v", "dropout_mv")


@pytest.fixture(scope="module")
def bench(root):
    return (root / "ldo" / "benches" / "dc.spice").read_text()


def test_gate_figures_at_tt(root, bench, tmp_path):
    print("running the dc bench at tt, 27 C, 1.2 V")
    text = checked(with_lines(bench, kit_lines(root)), tmp_path, "dc")
    gate = eadrive.read_gate(text)
    existing = simulate.values(text, EXISTING, source="dc")
    print(", ".join(f"{name} {value:.4g}" for name, value in {**gate, **existing}.items()))
    assert all(math.isfinite(value) for value in existing.values())

    # The gate sits below VIN at no load, and lower still at the dropout point
    assert 0 < gate["gate_gap_mv"] < 1200
    assert gate["gate_low_mv"] < 1200 - gate["gate_gap_mv"]


# The bench on a stand-in whose gate is a fixed share of VIN and whose output is VIN - 0.1 V, at most 1 V.
# VOUT is 1 % low at VIN = 1.09 V, so the gate there is 1.09 V times the share.

def stand_in(share):
    return [".subckt ldo VIN VSS VREF VFB VOUT IBIAS", "rbias IBIAS VSS 1k",
            "bout VOUT VSS v=min(v(VIN, VSS) - 0.1, 1.0)", f"egate GATE VSS VIN VSS {share:g}", ".ends ldo",
            ".param vdd=1.2"]


def test_stand_in_by_hand(bench, tmp_path):
    text = checked(with_lines(bench, stand_in(0.5)), tmp_path, "stand_in")
    gate = eadrive.read_gate(text)
    print(f"gate at half of VIN: {gate}, by hand 600 and 545 mV")
    assert gate["gate_gap_mv"] == pytest.approx(600.0, abs=1e-3)
    assert gate["gate_low_mv"] == pytest.approx(545.0, abs=0.5)
    assert simulate.values(text, ["dropout_mv"], source="stand-in")["dropout_mv"] == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("share", [1.1, -0.5])
def test_stand_in_gate_outside_the_supply_fails(bench, tmp_path, share):
    text = checked(with_lines(bench, stand_in(share)), tmp_path, "stand_in")
    print(f"gate at {share:g} VIN: " + ", ".join(line for line in text.splitlines() if line.startswith("gate_")))
    with pytest.raises(simulate.SimulationError):
        eadrive.read_gate(text)


# Reader

def sample(gap="3.071856e+02", low="3.943273e+01"):
    return f"iq_ua = 2.299044e+01\ngate_gap_mv = {gap}\nload_mv_per_ma = 3.2e-02\ndropout_mv = 1.24e+02\ngate_low_mv = {low}\n"


def test_reader_takes_the_sample():
    assert eadrive.read_gate(sample()) == {"gate_gap_mv": pytest.approx(307.1856), "gate_low_mv": pytest.approx(39.43273)}


@pytest.mark.parametrize("gap, low, accepted", [
    ("-0.01", "39.4", False), ("0", "39.4", True), ("0.01", "39.4", True),
    ("307.2", "-0.01", False), ("307.2", "0", True), ("307.2", "0.01", True),
])
def test_reader_just_past_zero(gap, low, accepted):
    if accepted:
        assert eadrive.read_gate(sample(gap, low))["gate_gap_mv"] == pytest.approx(float(gap))
    else:
        with pytest.raises(simulate.SimulationError):
            eadrive.read_gate(sample(gap, low))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("gate_gap_mv = 3.071856e+02\n", ""),
    lambda text: text.replace("gate_low_mv = 3.943273e+01\n", ""),
    lambda text: text.replace("3.071856e+02", "3.07l856e+02"),
    lambda text: text.replace("3.943273e+01", "nan"),
    lambda text: text.replace("3.943273e+01", "1e999"),
    lambda text: text + "gate_low_mv = 4.0e+01\n",
    lambda text: text[:text.index("gate_low_mv")],
    lambda text: "",
])
def test_reader_fails_on_missing_or_garbled(change):
    with pytest.raises(simulate.SimulationError):
        eadrive.read_gate(change(sample()))
