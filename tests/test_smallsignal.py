"""Tests of the small-signal parameters from operating points"""

import re

import numpy as np
import pytest

from emmer import model, simulate, smallsignal

POINT = ("fs", -40, 1.5)


@pytest.fixture(scope="module")
def committed(root):
    text = (root / "ldo" / "ldo.spice").read_text()
    return text, smallsignal.read_devices(text, "ldo.spice")


@pytest.fixture(scope="module")
def cold(root, committed, tmp_path_factory):
    """Device quantities of the committed netlist at fs, -40 C, 1.5 V and no load, from one run."""
    _, table = committed
    print("operating point of ldo/ldo.spice at fs, -40 C, 1.5 V")
    deck = smallsignal.deck(root / "ldo" / "ldo.spice", *POINT, table)
    text = simulate.run({"cold": deck}, tmp_path_factory.mktemp("op"))["cold"]
    return smallsignal.parse(text, "cold", table)[0]


def test_devices_and_nodes_from_the_netlist(committed, root):
    _, table = committed
    assert table["M16"].gate == "N16" and table["M32"].gate == "D4" and table["Mp"].kind == "pfet"
    assert "M9" in table

    # The plain-diode loads of point T10 leave out M9 and M10
    t10 = smallsignal.read_devices((root / "tests" / "fixtures" / "point-t10.spice").read_text(), "t10")
    assert "M9" not in t10 and "M10" not in t10
    assert t10["M17"].drain == t10["M17"].gate == "D1"


@pytest.mark.parametrize("name", ["M16", "M32", "Mp"])
def test_renamed_device_is_named(committed, name):
    text, _ = committed
    renamed = re.sub(rf"^X{name} ", f"X{name}a ", text, flags=re.MULTILINE)
    assert renamed != text
    with pytest.raises(smallsignal.SmallSignalError, match=rf"no device {name}\b"):
        smallsignal.read_devices(renamed, "renamed")


def test_missing_device_is_named(committed):
    text, _ = committed
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("XM22 "))
    with pytest.raises(smallsignal.SmallSignalError, match="no device M22"):
        smallsignal.read_devices(missing, "missing")


def test_missing_node_is_named(committed):
    text, _ = committed
    moved = text.replace("N16", "N17")
    with pytest.raises(smallsignal.SmallSignalError, match="no device on node N16"):
        smallsignal.read_devices(moved, "moved")


@pytest.mark.parametrize("line", ["XM40 D1 sky130_fd_pr__nfet_01v8_lvt W=1 L=1", "XM16 S16 N16 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5"])
def test_garbled_or_twice_defined_device_fails(committed, line):
    text, _ = committed
    with pytest.raises(smallsignal.SmallSignalError, match="cannot read|defined twice"):
        smallsignal.read_devices(text.replace(".ends ldo", f"{line}\n.ends ldo"), "garbled")


def test_pole_at_n16_against_hand(committed, cold):
    _, table = committed
    found = smallsignal.parameters(cold, table)

    # gm16 over the gates of M16 and M22 and the drains of M14, M15, M30 and M36, overlaps and junctions in
    gates = sum(cold[name][quantity] for name in ("M16", "M22") for quantity in ("cgg", "cgso", "cgdo", "cgbo"))
    drains = sum(abs(cold[name]["cdd"]) + cold[name]["cgdo"] + cold[name]["capbd"]
                 for name in ("M14", "M15", "M30", "M36"))
    hand = abs(cold["M16"]["gm"]) / (gates + drains)
    print(f"pole at N16: {1 / found['tau_16'] / 2e6 / np.pi:.2f} MHz, hand {hand / 2e6 / np.pi:.2f} MHz, "
          f"gates {gates * 1e15:.1f} fF, drains {drains * 1e15:.1f} fF")
    assert 1 / found["tau_16"] == pytest.approx(hand, rel=0.05)
    assert 1 / found["tau_16"] != pytest.approx(hand / 2, rel=0.3)


def test_feedforward_against_hand(committed, cold):
    _, table = committed
    found = smallsignal.parameters(cold, table)
    gm = {name: abs(cold[name]["gm"]) for name in ("M2", "M6", "M32", "M4")}
    hand = gm["M32"] * gm["M2"] / gm["M6"]
    print(f"G_F {found['G_F'] * 1e6:.1f} uA/V, hand gm32 gm2 / gm6 {hand * 1e6:.1f} uA/V, "
          f"Gm2 {found['Gm2'] * 1e6:.0f} uA/V")
    assert found["G_F"] == pytest.approx(hand, rel=0.1)

    # The pole at D4 closes the loop of the follower M4 and the shunt M6 around X2
    c_d4 = sum(cold[name][quantity] for name in ("M6", "M32") for quantity in ("cgg", "cgso", "cgdo", "cgbo"))
    c_d4 += sum(abs(cold[name]["cdd"]) + cold[name]["cgdo"] + cold[name]["capbd"] for name in ("M4", "M8"))
    hand_pole = gm["M4"] * gm["M6"] / (c_d4 * (gm["M2"] + gm["M4"]))
    assert 1 / found["tau_F"] == pytest.approx(hand_pole, rel=0.05)


def test_gm1_splits_into_its_halves(committed, cold):
    _, table = committed
    found = smallsignal.parameters(cold, table)
    gm = {name: abs(values["gm"]) for name, values in cold.items()}

    # The I_D1 half reaches the gate through M13 and M22, the I_D2 half through M19. X1 gives way to the
    # pair's current by gds3 / gm5 against the follower's whole conductance, and X2 likewise.
    def give(pair, follower, shunt):
        whole = {name: gm[name] + abs(cold[name]["gmbs"]) + cold[name]["gds"] for name in (pair, follower)}
        return 1 + whole[pair] * cold[follower]["gds"] / (gm[shunt] * whole[follower])

    down = gm["M13"] / gm["M17"] * gm["M22"] / gm["M16"] * gm["M1"] / give("M1", "M3", "M5")
    up = gm["M19"] / gm["M18"] * gm["M2"] / give("M2", "M4", "M6")
    print(f"Gm1 {found['Gm1'] * 1e6:.2f} uA/V of which {found['Gm1_16'] * 1e6:.2f} through N16; "
          f"hand {(up + down) * 1e6:.2f} and {down * 1e6:.2f}")
    assert found["Gm1_16"] == pytest.approx(down, rel=0.05)
    assert found["Gm1"] == pytest.approx(up + down, rel=0.05)
    assert found["Gm1"] != pytest.approx(2 * (up + down), rel=0.3)


def test_params_take_the_terms_named(committed, cold):
    _, table = committed
    found = smallsignal.parameters(cold, table)
    paper = smallsignal.to_params(found, 1e-9, 24e-12, 11e-12, terms=())
    full = smallsignal.to_params(found, 1e-9, 24e-12, 11e-12)
    assert paper == full.paper()
    assert all(getattr(full, name) > 0 for name in model.TERMS)


HELD = """Minimum load against VFB with GATE and VOUT held, fs, -40 C, 1.5 V
.lib {library} fs
.include {netlist}
.option temp=-40
vin vin 0 1.5
vref vref 0 1.0
ibias 0 ibias 1u
{body}
.control
set num_threads=1
set numdgt=10
{steps}
.endc
.end
"""


def test_feedforward_and_gm1_against_a_second_simulation(root, committed, cold, tmp_path):
    from emmer import devices

    _, table = committed
    found = smallsignal.parameters(cold, table)

    # Find GATE and VOUT in unity gain, then hold both in a copy that has GATE as a port
    library = devices.library()
    balance = HELD.format(library=library, netlist=root / "ldo" / "ldo.spice",
                          body="xdut vin 0 vref out out ibias ldo",
                          steps="op\nlet gate_v = v(xdut.gate)\nlet out_v = v(out)\nprint gate_v out_v")
    held = simulate.values(simulate.run({"balance": balance}, tmp_path / "balance")["balance"], ["gate_v", "out_v"])
    copy = tmp_path / "ldo_gate.spice"
    copy.write_text((root / "ldo" / "ldo.spice").read_text().replace(
        ".subckt ldo VIN VSS VREF VFB VOUT IBIAS", ".subckt ldo VIN VSS VREF VFB VOUT IBIAS GATE"))
    body = (f"xdut vin 0 vref fb out ibias gate ldo\nvgate gate 0 {held['gate_v']:.10g}\n"
            f"vout out 0 {held['out_v']:.10g}\nvfb fb 0 dc {held['out_v']:.10g} ac 1")
    steps = ("ac lin 1 1k 1k\nlet low = mag(i(vout))\nlet gate_gm = mag(i(vgate))\nprint low gate_gm\n"
             "ac lin 1 1meg 1meg\nlet lag = -180 / pi * cph(-i(vout))\nprint lag")
    text = simulate.run({"held": HELD.format(library=library, netlist=copy, body=body, steps=steps)},
                        tmp_path / "held")["held"]
    measured = simulate.values(text, ["low", "gate_gm", "lag"])

    # M32's current into the held VOUT is G_F vfb, lagging by the pole at D4
    pole = 1e6 / np.tan(np.radians(measured["lag"]))
    print(f"G_F {found['G_F'] * 1e6:.1f} uA/V, simulated {measured['low'] * 1e6:.1f} uA/V; pole at D4 "
          f"{1 / found['tau_F'] / 2e6 / np.pi:.2f} MHz, simulated {pole / 1e6:.2f} MHz ({measured['lag']:.1f} deg "
          f"at 1 MHz)")
    assert found["G_F"] == pytest.approx(measured["low"], rel=0.15)

    # The current into the held GATE is Gm1 vfb
    print(f"Gm1 {found['Gm1'] * 1e6:.2f} uA/V, simulated {measured['gate_gm'] * 1e6:.2f} uA/V")
    assert found["Gm1"] == pytest.approx(measured["gate_gm"], rel=0.1)
    assert 1 / found["tau_F"] / (2 * np.pi) == pytest.approx(pole, rel=0.3)
