"""Tests of the caps command bench"""

import os
import re
import shutil
import subprocess
import sys

import pytest

from emmer import agreement, caps, simulate

CONFIG = agreement.SCHEMATIC_CONFIG + """
[[bench]]
name = "caps"
command = ".venv/bin/python -m emmer.caps"
cell = "ldo"
"""

# Capacitance per area and growth of each side in the kit's cap_nom, cap_high and cap_low parameters
KIT = {"tt": (2.0, 0.15), "ss": (2.23, 0.245), "ff": (1.78, 0.055)}

NO_MIM = ".subckt ldo VIN VSS VREF VFB VOUT IBIAS\nR1 VIN VOUT 1k\n.ends ldo\n"
GARBLED_W = ".subckt ldo VIN VSS VREF VFB VOUT IBIAS\nXCCA CA VOUT sky130_fd_pr__cap_mim_m3_1 W=58.6x2 L=58.62\n.ends ldo\n"
ONE_NODE = ".subckt ldo VIN VSS VREF VFB VOUT IBIAS\nXCCA CA sky130_fd_pr__cap_mim_m3_1 W=58.62 L=58.62\n.ends ldo\n"


def sizes(netlist):
    """W and L of XCCA and XCSM as the schematic gives them, in um."""
    found = {}
    for name in ("XCCA", "XCSM"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)\s*$", netlist, re.M)
        assert match, f"{name} not found in the schematic"
        found[name] = (float(match.group(1)), float(match.group(2)))
    return found


def hand_pf(w, l, corner="tt"):
    per_area, growth = KIT[corner]
    return per_area * (w + growth) * (l + growth) * 1e-3


@pytest.fixture(scope="module")
def signoff_run(root, tmp_path_factory):
    """The caps bench run by signoff at every corner, in a copy of the project."""
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        raise RuntimeError("signoff and ngspice must be on PATH")
    project = tmp_path_factory.mktemp("project")
    (project / "ldo").mkdir()
    (project / "signoff").mkdir()
    shutil.copy(root / "ldo" / "ldo.spice", project / "ldo")
    shutil.copy(root / "signoff" / "ldo.limits.toml", project / "signoff")
    (project / "signoff" / "ldo.toml").write_text(CONFIG)
    (project / ".venv").symlink_to(root / ".venv")

    print("running the caps bench with signoff at every corner")
    run = subprocess.run(["signoff", "sim", "signoff/ldo.toml", "caps", "--schematic"], cwd=project,
                         capture_output=True, text=True)
    print(run.stdout[-3000:], run.stderr[-3000:])
    folder = re.search(r"runs in (\S+)", run.stdout)
    assert folder, "signoff did not say where it ran"
    runs = project / folder.group(1) / "caps"
    totals = {}
    for corner in KIT:
        log = (runs / corner / "command.log").read_text()
        totals[corner] = simulate.values(log, ["ccomp_pf"], source=f"caps {corner}")["ccomp_pf"]
    return runs, totals


def run_command(tmp_path, header=None, netlist=None):
    """python -m emmer.caps with the variables that signoff sets, as far as given."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    if header is not None:
        environment["SIGNOFF_HEADER"] = str(header)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    run = subprocess.run([sys.executable, "-m", "emmer.caps"], cwd=tmp_path, capture_output=True, text=True,
                         env=environment)
    print(f"exit {run.returncode}\n{run.stdout}{run.stderr}")
    return run


def test_nominal_against_hand(root, signoff_run, tmp_path):
    runs, totals = signoff_run
    drawn = sizes((root / "ldo" / "ldo.spice").read_text())
    hand = {name: hand_pf(w, l) for name, (w, l) in drawn.items()}
    print(f"tt: signoff {totals['tt']:.4f} pF, hand {sum(hand.values()):.4f} pF")
    assert totals["tt"] == pytest.approx(sum(hand.values()), rel=0.01)

    # Each capacitor alone with the header that signoff wrote
    mims = caps.find_mims((root / "ldo" / "ldo.spice").read_text())
    values = caps.simulate_mims(runs / "tt" / "header.spice", mims, tmp_path)
    for mim, value in zip(mims, values):
        print(f"{mim.name}: simulated {value * 1e12:.4f} pF, hand {hand[mim.name]:.4f} pF")
        assert value * 1e12 == pytest.approx(hand[mim.name], rel=0.01)


def test_corners_move_with_the_cap_variable(root, signoff_run):
    _, totals = signoff_run
    drawn = sizes((root / "ldo" / "ldo.spice").read_text())
    for corner in ("ss", "ff"):
        hand = sum(hand_pf(w, l, corner) for w, l in drawn.values())
        print(f"{corner}: signoff {totals[corner]:.4f} pF, hand {hand:.4f} pF")
        assert totals[corner] == pytest.approx(hand, rel=0.01)
    assert totals["ss"] > totals["tt"] > totals["ff"]


def test_hand_calculation():
    # 58.62 um square at 2.0 fF/um2 on (W + 0.15)(L + 0.15)
    assert hand_pf(58.62, 58.62) == pytest.approx(6.9078, abs=1e-4)
    assert hand_pf(58.62, 58.62, "ss") == pytest.approx(2.23 * 58.865 ** 2 * 1e-3)


def test_command_prints_the_sum(root, signoff_run, tmp_path):
    runs, totals = signoff_run
    run = run_command(tmp_path, runs / "tt" / "header.spice", root / "ldo" / "ldo.spice")
    assert run.returncode == 0
    assert "XCCA, XCSM" in run.stdout
    assert simulate.values(run.stdout, ["ccomp_pf"])["ccomp_pf"] == pytest.approx(totals["tt"], rel=1e-5)


def test_extracted_names_and_continuations():
    netlist = """* extracted
.subckt ldo VIN VSS VREF VFB VOUT IBIAS
X0 CA VOUT sky130_fd_pr__cap_mim_m3_1 l=58.62
+ w=58.62
x1 gate VOUT sky130_fd_pr__cap_mim_m3_1 w = 100 l = 50 m=2 ; two units
C0 CA VSS 1.5f
.ends ldo
"""
    mims = caps.find_mims(netlist)
    assert [mim.name for mim in mims] == ["X0", "x1"]
    assert mims[0].params == {"l": 58.62, "w": 58.62}
    assert mims[1].params == {"w": 100.0, "l": 50.0, "m": 2.0}


@pytest.mark.parametrize("netlist, message", [
    (NO_MIM, "no sky130_fd_pr__cap_mim_m3_1 instance"),
    (GARBLED_W, "not a number"),
    (ONE_NODE, "exactly two nodes"),
    ("XCCA CA VOUT sky130_fd_pr__cap_mim_m3_1 W=1 L=1\n", "no subcircuit ldo"),
    (".subckt ldo VIN VSS VREF VFB VOUT IBIAS\nXCCA CA VOUT sky130_fd_pr__cap_mim_m3_1 W=1\n.ends ldo\n", "no L"),
    (".subckt ldo_cmim TOP BOT\nX0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n"
     ".subckt ldo VIN VSS VREF VFB VOUT IBIAS\nXC1 CA VOUT ldo_cmim\n.ends ldo\n", "not counted"),
])
def test_unreadable_netlist_fails(netlist, message):
    with pytest.raises(caps.CapsError, match=message):
        caps.find_mims(netlist)


@pytest.mark.parametrize("netlist", [NO_MIM, GARBLED_W, ONE_NODE])
def test_command_fails_on_netlist(root, signoff_run, tmp_path, netlist):
    runs, _ = signoff_run
    path = tmp_path / "cells.spice"
    path.write_text(netlist)
    run = run_command(tmp_path, runs / "tt" / "header.spice", path)
    assert run.returncode != 0
    assert "ccomp_pf" not in run.stdout


def test_command_fails_without_variables_or_files(root, tmp_path):
    netlist = root / "ldo" / "ldo.spice"
    for header, path, message in ((None, netlist, "SIGNOFF_HEADER is not set"),
                                  (tmp_path / "header.spice", None, "SIGNOFF_NETLIST is not set"),
                                  (tmp_path / "header.spice", netlist, "does not exist"),
                                  (root / "ldo" / "ldo.spice", tmp_path / "cells.spice", "does not exist")):
        run = run_command(tmp_path, header, path)
        assert run.returncode != 0
        assert message in run.stderr
        assert "ccomp_pf" not in run.stdout


@pytest.mark.parametrize("header, message", [
    # A kit that is not there
    (".lib /opt/pdk/nokit/libs.tech/combined/nokit.lib.spice tt\n", "ngspice failed"),
    # A MIM that is a resistor
    (".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mult=1\nr1 c0 c1 1meg\n.ends\n", "no capacitor"),
    # ngspice that stops before the print
    (".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mult=1\nc1 c0 c1 1p\n.ends\n.control\nquit\n.endc\n",
     "expected one line"),
])
def test_command_fails_on_simulation(root, tmp_path, header, message):
    path = tmp_path / "header.spice"
    path.write_text(f"* nokit\n{header}")
    run = run_command(tmp_path, path, root / "ldo" / "ldo.spice")
    assert run.returncode != 0
    assert message in run.stderr
    assert "ccomp_pf" not in run.stdout


@pytest.mark.parametrize("ohms, passes", [(176.8e6, True), (144.7e6, False)])
def test_loss_limit(root, tmp_path, ohms, passes):
    # 1 pF at 1 MHz with a shunt resistor: an in-phase part of 0.9e-3 and 1.1e-3 of the current
    path = tmp_path / "header.spice"
    path.write_text(f"* nokit\n.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mult=1\n"
                    f"c1 c0 c1 1p\nr1 c0 c1 {ohms:g}\n.ends\n")
    mims = caps.find_mims(".subckt ldo VIN VSS VREF VFB VOUT IBIAS\n"
                          "XC CA VOUT sky130_fd_pr__cap_mim_m3_1 W=1 L=1\n.ends ldo\n")
    if passes:
        assert caps.simulate_mims(path, mims, tmp_path)[0] == pytest.approx(1e-12, rel=1e-5)
    else:
        with pytest.raises(caps.CapsError, match="no capacitor"):
            caps.simulate_mims(path, mims, tmp_path)
