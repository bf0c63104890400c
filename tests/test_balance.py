"""No-load balance and gate drive of the sizing against the DC bench"""

import pytest

from emmer import devices, eadrive, netlist, simulate, sizing, table
from benchkit import NO_LOAD_OP, checked, kit_lines, with_lines

TARGETS = "ldo/targets.toml"
TABLES = "build/tables/sky130_lvt.npz"
BALANCE = ("fs", 125, 1.5)
DROPOUT = ("sf", -40, 1.2)

IQ_TOLERANCE = 0.10
VOUT_TOLERANCE = 5e-3
GATE_TOLERANCE = 10e-3

# Committed devices and their netlist
@pytest.fixture(scope="module")
def committed(root, tmp_path_factory):
    parts = table.load(root / "ldo" / "devices.toml")
    folder = tmp_path_factory.mktemp("netlist")
    return {"candidate": sizing.candidate_of(parts), "sized": sizing.from_table(parts),
            "netlist": netlist.write("ldo", parts, folder)}


@pytest.fixture(scope="module")
def targets(root):
    return sizing.read_targets(root / TARGETS)


@pytest.fixture(scope="module")
def tables(root):
    return devices.load(root / TABLES)


def predicted_point(tables, targets, committed, corner, temp, vin):
    return sizing.point(tables, targets, committed["candidate"], committed["sized"], corner, temp, vin)


def run_bench(root, committed, folder, name, deck, corner, temp, vdd):
    print(f"running {name} at {corner}, {temp} C, {vdd:g} V")
    return checked(with_lines(deck, kit_lines(root, corner, temp, vdd, committed["netlist"])), folder, name)


# Bench and prediction at the no-load balance
@pytest.fixture(scope="module")
def balance(root, tmp_path_factory, tables, targets, committed):
    corner, temp, vin = BALANCE
    folder = tmp_path_factory.mktemp("balance")
    bench = (root / "ldo" / "benches" / "dc.spice").read_text()
    text = run_bench(root, committed, folder / "dc", "dc", bench, corner, temp, vin)
    simulated = {**simulate.values(text, ["iq_ua"], source="dc"), **eadrive.read_gate(text)}
    text = run_bench(root, committed, folder / "no_load", "no_load", NO_LOAD_OP, corner, temp, vin)
    simulated.update({"vout_v": simulate.values(text, ["vout_op"], source="no_load")["vout_op"]})

    state = predicted_point(tables, targets, committed, corner, temp, vin).balance()
    print(f"balance at {corner}, {temp} C, {vin:g} V: predicted iq {state['iq'] * 1e6:.2f} uA, VOUT {state['vout']:.4f} V, "
          f"gap {state['gap'] * 1e3:.1f} mV, found {state['found']}; dc bench iq {simulated['iq_ua']:.2f} uA, "
          f"VOUT {simulated['vout_v']:.4f} V, gap {simulated['gate_gap_mv']:.1f} mV")
    assert state["found"]
    return state, simulated


@pytest.mark.xfail(strict=True, reason="listed in tests/misses: the balance predicts 51.1 uA where the dc bench "
                                       "gives 58.4 uA, because VOUT is predicted 7.7 mV low")
def test_quiescent_current_against_dc(balance):
    state, simulated = balance
    assert state["iq"] * 1e6 == pytest.approx(simulated["iq_ua"], rel=IQ_TOLERANCE)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses: the balance predicts VOUT 1.0364 V where the dc "
                                       "bench gives 1.0441 V")
def test_vout_at_no_load_against_dc(balance):
    state, simulated = balance
    assert state["vout"] == pytest.approx(simulated["vout_v"], abs=VOUT_TOLERANCE)


def test_gate_gap_against_dc(balance):
    state, simulated = balance
    assert state["gap"] == pytest.approx(simulated["gate_gap_mv"] * 1e-3, abs=GATE_TOLERANCE)


# Gate at the bench's own dropout point
def test_gate_low_at_dropout_against_dc(root, tmp_path, tables, targets, committed):
    corner, temp, vdd = DROPOUT
    bench = (root / "ldo" / "benches" / "dc.spice").read_text()
    text = run_bench(root, committed, tmp_path, "dc", bench, corner, temp, vdd)
    gate = eadrive.read_gate(text)
    crossing = simulate.values(text, ["vin_drop", "vout_drop"], source="dc")
    predicted = predicted_point(tables, targets, committed, corner, temp, crossing["vin_drop"]).ea_low(crossing["vout_drop"])
    print(f"gate at the dropout, {corner}, {temp} C, VIN {crossing['vin_drop']:.4f} V, VOUT {crossing['vout_drop']:.4f} V: "
          f"predicted {predicted * 1e3:.1f} mV, dc bench {gate['gate_low_mv']:.1f} mV")
    assert predicted == pytest.approx(gate["gate_low_mv"] * 1e-3, abs=GATE_TOLERANCE)
