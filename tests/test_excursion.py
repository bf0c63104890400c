"""Tests of the load-step excursion model"""

import dataclasses
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from benchkit import kit_lines, with_lines
from emmer import constraints, devices, excursion, report, simulate, sizing

# The bench's typical point and the worst points of its two rows on the committed design
POINTS = (("tt", 27, 1.2), ("fs", 125, 1.2), ("fs", 125, 1.5))
EDGES = ("undershoot", "overshoot")
C_LOAD = 1e-9

# Relative agreement with the loadstep bench. The committed design agrees within 3.1 % at every point and
# edge, and the tight tolerance is what catches a model without the class-A cut-off (11 % at fs, 125 C, 1.5 V).
TOLERANCE = 0.25
TIGHT = 0.05
WORKERS = 3


def label(point):
    return f"{point[0]}_{point[1]}_{point[2]:g}"


@pytest.fixture(scope="module")
def tables(root):
    return devices.load(root / "build" / "tables" / "sky130_lvt.npz")


@pytest.fixture(scope="module")
def design(root, tables):
    return excursion.design(root / "ldo" / "devices.toml", tables)


@pytest.fixture(scope="module")
def surfaces(root, tmp_path_factory):
    return excursion.surfaces(root / "ldo" / "ldo.spice", POINTS, tmp_path_factory.mktemp("surfaces"), WORKERS)


@pytest.fixture(scope="module")
def bench(root, tmp_path_factory):
    """(undershoot, overshoot) in V of the loadstep bench at each point, 1 nF."""
    deck = (root / "ldo" / "benches" / "loadstep.spice").read_text()
    decks = {label(point): with_lines(deck, kit_lines(root, *point)) for point in POINTS}
    texts = simulate.run(decks, tmp_path_factory.mktemp("loadstep"), WORKERS)
    found = {}
    for point in POINTS:
        values = simulate.values(texts[label(point)], ["undershoot_mv", "overshoot_mv"], source=label(point))
        found[point] = (values["undershoot_mv"] * 1e-3, values["overshoot_mv"] * 1e-3)
        print(f"loadstep bench at {label(point)}: undershoot {values['undershoot_mv']:.1f} mV, "
              f"overshoot {values['overshoot_mv']:.1f} mV")
    return found


@pytest.fixture(scope="module")
def predicted(surfaces, tables, design):
    found = {}
    for point in POINTS:
        found[point] = excursion.Model(surfaces[point], tables, design, C_LOAD).excursions()
        print(f"excursion model at {label(point)}: undershoot {found[point][0] * 1e3:.1f} mV, "
              f"overshoot {found[point][1] * 1e3:.1f} mV")
    return found


# Model against the bench
@pytest.mark.parametrize("edge", range(2), ids=EDGES)
@pytest.mark.parametrize("point", POINTS, ids=label)
def test_model_against_bench(predicted, bench, point, edge):
    assert excursion.within(predicted[point][edge], bench[point][edge], TOLERANCE)


@pytest.mark.parametrize("edge", range(2), ids=EDGES)
@pytest.mark.parametrize("point", POINTS, ids=label)
def test_model_tightly_against_bench(predicted, bench, point, edge):
    assert excursion.within(predicted[point][edge], bench[point][edge], TIGHT)


@pytest.mark.parametrize("point", POINTS, ids=label)
def test_doubled_model_fails(predicted, bench, point):
    for edge in range(2):
        assert not excursion.within(2 * predicted[point][edge], bench[point][edge], TOLERANCE)
        assert not excursion.within(predicted[point][edge] / 2, bench[point][edge], TOLERANCE)


def test_swapped_edge_fails(surfaces, tables, design, bench):
    # A down edge measured as the undershoot moves VOUT the wrong way, so its figure turns negative
    point = ("tt", 27, 1.2)
    model = excursion.Model(surfaces[point], tables, design, C_LOAD)
    swapped = model.step(excursion.HIGH_LOAD, excursion.LOW_LOAD)
    fall, rise = swapped.start - swapped.vout.min(), swapped.vout.max() - swapped.start
    peak = fall if fall >= rise else -rise
    print(f"down edge read as an undershoot: {peak * 1e3:.1f} mV")
    assert peak < 0
    assert not excursion.within(peak, bench[point][0], TOLERANCE)
    assert not excursion.within(bench[point][1], bench[point][0], TIGHT)


# Tolerance just past its limit, both sides
@pytest.mark.parametrize("ratio, agrees", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_within_limits(ratio, agrees):
    assert excursion.within(0.2 * ratio, 0.2, TOLERANCE) is agrees


@pytest.mark.parametrize("predicted, measured", [(float("nan"), 0.2), (0.2, float("inf")), (0.2, 0.0), (0.2, -0.1)])
def test_within_refuses_garbled(predicted, measured):
    with pytest.raises(excursion.ExcursionError):
        excursion.within(predicted, measured, TOLERANCE)


# The current-amplifier path and its cut-off
def test_tenth_of_i_ca_raises_overshoot(surfaces, tables, design):
    point = ("fs", 125, 1.5)
    surface = surfaces[point]
    full = excursion.Model(surface, tables, design, C_LOAD).step(excursion.HIGH_LOAD, excursion.LOW_LOAD)
    tenth = excursion.Model(surface, tables, design, C_LOAD, i_ca=surface.ca_balance()[1] / 10).step(
        excursion.HIGH_LOAD, excursion.LOW_LOAD)
    print(f"overshoot {full.peak * 1e3:.1f} mV, {tenth.peak * 1e3:.1f} mV at a tenth of I_CA")
    assert tenth.peak > full.peak + 1e-3
    assert tenth.charges["current amplifier"] < full.charges["current amplifier"]


def test_no_path_without_c_ca(surfaces, tables, design):
    model = excursion.Model(surfaces[("tt", 27, 1.2)], tables, design, C_LOAD, c_ca=0.0)
    for first, last in ((excursion.LOW_LOAD, excursion.HIGH_LOAD), (excursion.HIGH_LOAD, excursion.LOW_LOAD)):
        step = model.step(first, last)
        print(f"{step.edge} edge without C_CA: path charge {step.charges['current amplifier']:.3g} C")
        assert step.charges["current amplifier"] == 0.0


def test_path_cuts_off_at_i_ca(surfaces, tables, design):
    model = excursion.Model(surfaces[("tt", 27, 1.2)], tables, design, C_LOAD)
    assert model.m26(1.0) == 0.0
    assert model.m26(0.0) == pytest.approx(model.i_ca)
    up, down, path = model.gate_currents(1.2, 0.6, 1.0)
    assert down >= 0.0 and path >= -model.design.b * model.i_ca - 1e-15


def test_r_ca_against_tables(surfaces, tables, design, root):
    # R_CA from the slope of the surface run against 1 / gm26 of the tables at I_CA, where M26 sits at a small VSD
    surface = surfaces[("tt", 27, 1.2)]
    sized = sizing.from_table(excursion.device_table.load(root / "ldo" / "devices.toml"))
    m26 = sized["M26"]
    vca, current = surface.ca_balance()
    vsd = 0.1
    gm = tables.gm_id("pfet_01v8_lvt", "tt", 27, m26.l, current / m26.width, vsd, width=m26.w) * current
    print(f"R_CA {surface.r_ca() / 1e3:.0f} kohm from the surface, {1 / gm / 1e3:.0f} kohm from the tables at "
          f"VSD {vsd:g} V")
    assert surface.r_ca() == pytest.approx(1 / gm, rel=0.25)


# Constraint margins just past the limit
def test_margins_just_past_limit():
    targets = {"spec": {"undershoot": 0.1, "overshoot": 0.1}, "margins": {"excursion": 0.01}}
    found = excursion.margins(targets, {("tt", 27, 1.2): (0.0899, 0.0901)})
    margins = {entry.constraint: entry.margin for entry in found}
    assert margins["undershoot"] > 0 > margins["overshoot"]
    worst = constraints.worst(excursion.margins(targets, {("tt", 27, 1.2): (0.05, 0.2), ("fs", 125, 1.5): (0.3, 0.1)}))
    assert (worst["undershoot"].corner, worst["overshoot"].corner) == ("fs", "tt")
    worst = constraints.worst(excursion.margins(targets, {("fs", 125, 1.5): (0.3, 0.1), ("tt", 27, 1.2): (0.05, 0.2)}))
    assert (worst["undershoot"].corner, worst["overshoot"].corner) == ("fs", "tt")


# Surface runs that cannot be read
def test_missing_surface_fails(tmp_path):
    with pytest.raises(excursion.ExcursionError, match="printed 0 of"):
        excursion.read_surface(tmp_path, "tt", 27, 1.2, "")
    marks = "\n".join(f"surface point: gate {gate:.4f}" for gate in np.linspace(0, 1.2, excursion.GATE_POINTS))
    with pytest.raises(excursion.ExcursionError, match="is missing"):
        excursion.read_surface(tmp_path, "tt", 27, 1.2, marks + "\nsurface point: ca")


def test_garbled_surface_fails(tmp_path):
    marks = "\n".join(f"surface point: gate {gate:.4f}" for gate in np.linspace(0, 1.2, excursion.GATE_POINTS))
    (tmp_path / "surface.data").write_text("0.1 2e-6 garbled 0.5\n")
    with pytest.raises(excursion.ExcursionError):
        excursion.read_surface(tmp_path, "tt", 27, 1.2, marks + "\nsurface point: ca")
    (tmp_path / "surface.data").write_text("0.1 2e-6 1e-6 0.5\n")
    with pytest.raises(excursion.ExcursionError, match="shape"):
        excursion.read_surface(tmp_path, "tt", 27, 1.2, marks + "\nsurface point: ca")


def test_surface_of_unknown_kit_fails(root, tmp_path):
    deck = excursion.surface_deck(root / "ldo" / "ldo.spice", "tt", 27, 1.2).replace(
        str(devices.library()), str(tmp_path / "nokit.lib.spice"))
    with pytest.raises(simulate.SimulationError):
        simulate.run({"nokit": deck}, tmp_path, 1)


# Planted fault: the model without its cut-off
FAULT_SCRIPT = """
import sys
from emmer import devices, excursion
tables = devices.load(sys.argv[1])
design = excursion.design(sys.argv[2], tables)
point = ("fs", 125, 1.5)
surface = excursion.surfaces(sys.argv[3], [point], sys.argv[4], 1)[point]
print("overshoot", excursion.Model(surface, tables, design, 1e-9).step(excursion.HIGH_LOAD, excursion.LOW_LOAD).peak)
"""


@pytest.fixture(scope="module")
def faulty_overshoot(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("fault")
    copy = folder / "copy"
    shutil.copytree(root / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    patch = root / "tests" / "faults" / "ca_class_a_cut.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run(
        [sys.executable, "-c", FAULT_SCRIPT, str(root / "build" / "tables" / "sky130_lvt.npz"),
         str(root / "ldo" / "devices.toml"), str(root / "ldo" / "ldo.spice"), str(folder / "runs")],
        cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy / "src")), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    value = float(result.stdout.split()[-1])
    print(f"overshoot without the cut-off at fs, 125 C, 1.5 V: {value * 1e3:.1f} mV")
    return value


def test_fault_without_cut_off_fails_tight_comparison(faulty_overshoot, bench):
    assert not excursion.within(faulty_overshoot, bench[("fs", 125, 1.5)][1], TIGHT)


@pytest.mark.xfail(strict=True, reason="without the cut-off the overshoot at fs, 125 C, 1.5 V falls only 11 %, "
                   "inside 25 %, because the slow path (R_CA (C_CA + C_X) about 2.8 us) and the N16 floor bound it")
def test_fault_without_cut_off_fails_comparison(faulty_overshoot, bench):
    assert not excursion.within(faulty_overshoot, bench[("fs", 125, 1.5)][1], TOLERANCE)


def test_design_has_the_committed_caps(design, root):
    parts = excursion.device_table.load(root / "ldo" / "devices.toml")
    assert design.c_sm == pytest.approx(parts["caps"]["C_SM"]["c_pf"] * 1e-12)
    assert design.c_ca == pytest.approx(parts["caps"]["C_CA"]["c_pf"] * 1e-12)
    assert 0 < design.c_x < design.c_ca
    assert dataclasses.replace(design, b1=2).b == 2 * design.b2


# Verdict of emmer size on the predicted excursions
def steps_of(figures):
    targets = {"spec": {"undershoot": 0.1, "overshoot": 0.1}, "margins": {"excursion": 0.015}}
    return targets, excursion.margins(targets, figures)


def test_excursion_within_limit_passes():
    targets, steps = steps_of({("tt", 27, 1.2): (0.0849, 0.0849)})
    targets["out_of_reach"] = []
    assert report.excursion_verdicts(targets, steps) == ([], [], False)


def test_excursion_past_limit_fails_unless_out_of_reach():
    targets, steps = steps_of({("tt", 27, 1.2): (0.0851, 0.05), ("fs", 125, 1.5): (0.06, 0.0851)})
    targets["out_of_reach"] = []
    lines, items, failing = report.excursion_verdicts(targets, steps)
    assert failing and [line.split()[:2] for line in lines] == [["FAIL", "undershoot"], ["FAIL", "overshoot"]]
    assert "at tt, 27 C" in lines[0] and "at fs, 125 C" in lines[1]

    # Excused at one point only, the other point still fails
    targets["out_of_reach"] = [{"constraint": "overshoot", "corner": "tt", "temp": 27, "reason": "x"}]
    lines, items, failing = report.excursion_verdicts(targets, steps)
    assert failing and any(line.startswith("FAIL overshoot") for line in lines)

    targets["out_of_reach"] = [{"constraint": "undershoot", "reason": "x"}, {"constraint": "overshoot", "reason": "x"}]
    lines, items, failing = report.excursion_verdicts(targets, steps)
    assert not failing and all(line.startswith("UNMET") for line in lines) and len(items) == 2
