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


def test_quiescent_current_against_dc(balance):
    state, simulated = balance
    assert state["iq"] * 1e6 == pytest.approx(simulated["iq_ua"], rel=IQ_TOLERANCE)


def test_vout_at_no_load_against_dc(balance):
    state, simulated = balance
    assert state["vout"] == pytest.approx(simulated["vout_v"], abs=VOUT_TOLERANCE)


def test_gate_gap_against_dc(balance):
    state, simulated = balance
    assert state["gap"] == pytest.approx(simulated["gate_gap_mv"] * 1e-3, abs=GATE_TOLERANCE)


# Currents into N16 at the bench's own no-load point
PULL_DOWN = {"M1": "nfet", "M13": "pfet", "M22": "nfet", "M29": "pfet", "M31": "nfet"}
PULL_DOWN_OP = """Currents of the pull-down path with no external load

vin vin 0 {vdd}
vref vref 0 1.0
ibias 0 ibias 1u
xdut vin 0 vref out out ibias ldo

.control
set num_threads=1
set numdgt=8
op
let n16 = v(xdut.n16)
print n16
""" + "".join(f"print @m.xdut.x{name.lower()}.msky130_fd_pr__{kind}_01v8_lvt[id]\n" for name, kind in PULL_DOWN.items()) + """.endc
.end
"""


@pytest.fixture(scope="module")
def pull_down(root, tmp_path_factory, committed):
    corner, temp, vin = BALANCE
    text = run_bench(root, committed, tmp_path_factory.mktemp("pull_down"), "pull_down", PULL_DOWN_OP, corner, temp, vin)
    names = {name: f"@m.xdut.x{name.lower()}.msky130_fd_pr__{kind}_01v8_lvt[id]" for name, kind in PULL_DOWN.items()}
    found = simulate.values(text, ["n16", *names.values()], source="pull_down")
    return {"n16": found["n16"], **{name: abs(found[probe]) for name, probe in names.items()}}


def test_first_current_amplifier_error_against_op(tables, targets, committed, pull_down):
    # M27 in triode leaves M26 at less VSD than M29, so M29 passes more than M31 takes off
    here = predicted_point(tables, targets, committed, *BALANCE)
    predicted = here.ca_error(pull_down["n16"])
    simulated = pull_down["M29"] - pull_down["M31"]
    print(f"DC error into N16 at {BALANCE}: predicted {predicted * 1e9:.1f} nA, op {simulated * 1e9:.1f} nA "
          f"(M29 {pull_down['M29'] * 1e6:.3f} uA, M31 {pull_down['M31'] * 1e6:.3f} uA)")
    assert predicted == pytest.approx(simulated, rel=0.3)


def test_pull_down_against_op(tables, targets, committed, pull_down):
    # Same I_D1 as the op, so that only the mirrors and N16 are compared
    here = predicted_point(tables, targets, committed, *BALANCE)
    pull, i_13 = here.mirrored(pull_down["M1"])
    print(f"pull-down at I_D1 {pull_down['M1'] * 1e6:.3f} uA: predicted M13 {i_13 * 1e6:.3f} uA, M22 {pull * 1e6:.3f} uA; "
          f"op M13 {pull_down['M13'] * 1e6:.3f} uA, M22 {pull_down['M22'] * 1e6:.3f} uA")
    assert i_13 == pytest.approx(pull_down["M13"], rel=0.1)
    assert pull == pytest.approx(pull_down["M22"], rel=0.1)


def test_falling_root_takes_the_first_fall(tables, targets, committed):
    here = predicted_point(tables, targets, committed, *BALANCE)

    # Falls at 0.1 V, rises at 0.2 V and falls again at 0.3 V
    def excess(vsd):
        return -(vsd - 0.1) * (vsd - 0.2) * (vsd - 0.3)

    assert here._falling_root(excess, "M0", lambda vsd: True) == pytest.approx(0.1, abs=1e-5)
    assert here._falling_root(lambda vsd: -excess(vsd), "M0", lambda vsd: True) == pytest.approx(0.2, abs=1e-5)


@pytest.mark.parametrize("excess, allowed", [(lambda vsd: 1.0, lambda vsd: True), (lambda vsd: -1.0, lambda vsd: True),
                                             (lambda vsd: 0.1 - vsd, lambda vsd: vsd < 0.05),
                                             (lambda vsd: float("nan"), lambda vsd: True)])
def test_falling_root_without_a_fall_fails(tables, targets, committed, excess, allowed):
    here = predicted_point(tables, targets, committed, *BALANCE)
    with pytest.raises(devices.DeviceTableError, match="M0"):
        here._falling_root(excess, "M0", allowed)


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
