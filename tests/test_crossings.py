"""Tests of the crossing run"""

import math

import numpy as np
import pytest

from emmer import crossings, simulate

LOOP_LISTS = ("foreach load 0 30u 100u 300u 1m 3m 10m", "foreach cap 100p 220p 470p 1n")


def bench(root, name):
    return (root / "ldo" / "benches" / f"{name}.spice").read_text()


def job(bench_name, loads=("0", "1m"), caps=("100p", "1n")):
    loads = loads if bench_name != "loadstep" else ("",)
    return crossings.Job(bench_name, "tt", 27.0, 1.2, tuple(loads), tuple(caps), deck="")


def point(bench_name, figure, value, corner="tt"):
    return crossings.Point(bench_name, corner, 27.0, 1.2, "1m", "1n", figures={figure: value})


# Deck derivation

@pytest.mark.parametrize("name", ["loop", "openloop"])
def test_swept_benches_take_the_grid(root, name):
    deck = crossings.derive(name, bench(root, name))
    print("\n".join(line for line in deck.splitlines() if "foreach" in line or line.startswith("cload")))
    for line in LOOP_LISTS:
        assert deck.count(line) == 1
    assert deck.count("cload out 0 100p\n") == 1
    assert "foreach load 0 100u 1m 10m" not in deck and "foreach load 0 0.1m 1m 10m" not in deck
    assert "foreach cap 100p 1n\n" not in deck


def test_loadstep_takes_the_capacitors(root):
    original = bench(root, "loadstep")
    deck = crossings.derive("loadstep", original)
    assert deck.count("foreach cap 100p 220p 470p 1n") == 1
    assert deck.count("cload out 0 100p\n") == 1
    assert "foreach cap 1n 100p" not in deck

    # Everything but the two rewritten lines stays as committed
    changed = [pair for pair in zip(original.splitlines(), deck.splitlines()) if pair[0] != pair[1]]
    print(changed)
    assert len(changed) == 2 and len(original.splitlines()) == len(deck.splitlines())


def test_kit_lines_follow_the_title(root):
    netlist = root / "ldo" / "ldo.spice"
    jobs = crossings.plan(netlist, root / "ldo" / "benches", ["ss"], [-40], [1.35], crossings.LOADS, crossings.CAPACITORS)
    assert [item.name for item in jobs] == ["loadstep_ss_m40_1.35v", "loop_ss_m40_1.35v", "openloop_ss_m40_1.35v"]
    for item in jobs:
        lines = item.deck.splitlines()
        print(lines[1:5])
        assert lines[1].startswith(".lib ") and lines[1].endswith(" ss")
        assert lines[2:5] == [f".include {netlist}", ".param vdd=1.35", ".temp -40"]


@pytest.mark.parametrize("name, line", [
    ("loop", "  foreach cap 100p 1n\n"),
    ("openloop", "foreach load 0 0.1m 1m 10m\n"),
    ("loadstep", "cload out 0 1n\n"),
])
def test_missing_pattern_fails(root, name, line):
    original = bench(root, name)
    assert original.count(line) == 1
    with pytest.raises(crossings.DeckError, match=name):
        crossings.derive(name, original.replace(line, ""))


def test_doubled_pattern_fails(root):
    original = bench(root, "loop")
    with pytest.raises(crossings.DeckError, match="found 2"):
        crossings.derive("loop", original.replace("cload out 0 100p\n", "cload out 0 100p\ncload out 0 100p\n"))


# Worst picks

@pytest.mark.parametrize("values", [(45.0, 60.0), (60.0, 45.0)])
def test_least_is_picked_in_either_order(values):
    points = [point("loop", "pm_deg", value, corner) for value, corner in zip(values, ("ss", "ff"))]
    chosen = crossings.worst(points, "pm_deg", min)
    assert chosen.figures["pm_deg"] == 45.0
    assert chosen.corner == ("ss" if values[0] == 45.0 else "ff")


@pytest.mark.parametrize("values", [(120.0, 95.0), (95.0, 120.0)])
def test_largest_is_picked_in_either_order(values):
    points = [point("loadstep", "undershoot_mv", value, corner) for value, corner in zip(values, ("ss", "ff"))]
    chosen = crossings.worst(points, "undershoot_mv", max)
    assert chosen.figures["undershoot_mv"] == 120.0
    assert chosen.corner == ("ss" if values[0] == 120.0 else "ff")


def test_failed_points_are_passed_over_but_none_left_raises():
    failed = crossings.Point("loop", "tt", 27.0, 1.2, "1m", "1n", failure="no figure")
    assert crossings.worst([failed, point("loop", "pm_deg", 70.0)], "pm_deg", min).figures["pm_deg"] == 70.0
    with pytest.raises(ValueError):
        crossings.worst([failed], "pm_deg", min)


# Readers

def loop_output(points=(("0", "100p"), ("0", "1n"), ("1m", "100p"), ("1m", "1n"))):
    lines = []
    for load, cap in points:
        lines += [f"loop point: load {load} cload {cap}", "pm_deg = 6.5e+01", "ugf_hz = 2.3e+05", "gain_db = 9.0e+01"]
    return "\n".join(lines) + "\n"


def test_loop_reader_takes_the_sample():
    points = crossings.read_loop(loop_output(), job("loop"))
    assert [(item.load, item.cap) for item in points] == [("0", "100p"), ("0", "1n"), ("1m", "100p"), ("1m", "1n")]
    assert all(item.figures == {"pm_deg": 65.0, "ugf_hz": 2.3e5, "gain_db": 90.0} for item in points)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("pm_deg = 6.5e+01\n", "", 1),
    lambda text: text.replace("ugf_hz = 2.3e+05", "ugf_hz = 2.3e+0x", 1),
    lambda text: text.replace("gain_db = 9.0e+01", "gain_db = nan", 1),
    lambda text: text.replace("pm_deg = 6.5e+01", "pm_deg =", 1),
])
def test_loop_point_with_a_bad_figure_fails(change):
    points = crossings.read_loop(change(loop_output()), job("loop"))
    print(points[0].failure)
    assert points[0].failure and points[0].figures == {}
    assert all(not item.failure for item in points[1:])


@pytest.mark.parametrize("change", [
    lambda text: text[:text.rindex("loop point")],
    lambda text: text.replace("cload 1n", "cload 220p", 1),
    lambda text: "",
])
def test_loop_output_without_its_points_fails(change):
    with pytest.raises(simulate.SimulationError):
        crossings.read_loop(change(loop_output()), job("loop"))


def step_output(caps=("100p", "1n"), undershoot="2.1e+02", overshoot="1.7e+02"):
    lines = []
    for cap in caps:
        tag = "" if cap == "1n" else "_100pf"
        lines += [f"load step: cload {cap}", f"undershoot{tag}_mv = {undershoot}", f"overshoot{tag}_mv = {overshoot}",
                  f"settle{tag}_us = 1.1e+01", f"settle{tag}_us = 1.2e+01"]
    return "\n".join(lines) + "\n"


def test_step_reader_takes_both_names():
    points = crossings.read_loadstep(step_output(), job("loadstep"))
    for item in points:
        assert item.figures == {"undershoot_mv": 210.0, "overshoot_mv": 170.0, "settle_up_us": 11.0, "settle_down_us": 12.0}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("undershoot_100pf_mv = 2.1e+02\n", ""),
    lambda text: text.replace("overshoot_100pf_mv = 1.7e+02", "overshoot_100pf_mv = 1.7e+0x"),
    lambda text: text.replace("settle_100pf_us = 1.2e+01\n", ""),
    lambda text: text.replace("undershoot_100pf_mv = 2.1e+02", "undershoot_100pf_mv = 2.1e+02\nundershoot_mv = 2.1e+02"),
    lambda text: text.replace("undershoot_100pf_mv = 2.1e+02", "undershoot_100pf_mv = -2.1e+02"),
    lambda text: text.replace("overshoot_100pf_mv = 1.7e+02", "overshoot_100pf_mv = -1.0e-03"),
])
def test_step_with_a_bad_figure_fails(change):
    points = crossings.read_loadstep(change(step_output()), job("loadstep"))
    print(points[0].failure)
    assert points[0].failure and points[0].figures == {}
    assert not points[1].failure


def test_step_output_without_its_capacitors_fails():
    with pytest.raises(simulate.SimulationError):
        crossings.read_loadstep(step_output(caps=("1n", "100p")), job("loadstep"))


def write_openloop(path, garble=False):
    """Three real poles at 100, 1e5 and 1e6 rad/s with T(0) = 1000, as wrdata writes the bench's file."""
    frequency = np.logspace(-3, 9, 12 * 40 + 1)
    s = 2j * np.pi * frequency
    transfer = 1000.0 / ((1 + s / 100.0) * (1 + s / 1e5) * (1 + s / 1e6))
    lines = [" frequency       v(out)          v(out)          v(fb)           v(fb)"]
    for row in zip(frequency, transfer.real, transfer.imag, 0 * frequency, 0 * frequency):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    if garble:
        lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_failed_fit_is_reported_not_dropped(tmp_path):
    write_openloop(tmp_path / "openloop_1mA_100pF.data")
    write_openloop(tmp_path / "openloop_1mA_1nF.data", garble=True)
    points = crossings.read_openloop("", job("openloop", loads=("1m", "10m")), tmp_path)
    for item in points:
        print(f"{item.load} {item.cap}: {item.figures} {item.failure}")
    assert points[0].figures["k1"] == pytest.approx(12.089, rel=1e-3)
    assert "cannot read" in points[1].failure and points[1].figures == {}
    assert all("is missing" in item.failure and item.figures == {} for item in points[2:])

    # The failures reach the report and the table
    text = crossings.report(points, "ldo/ldo.spice", 1.0, 1, "pwl(0 1m)", "emmer crossings")
    print(text)
    assert "3 failed" in text and "FAILED, 3 points" in text
    assert "least K_1                 12.089  at tt, 27 C, VIN 1.2 V, 1 mA, 100 pF (1 of 4 points gave a figure)" in text
    table, _ = crossings.write_tables(points, tmp_path)
    rows = table.read_text().splitlines()
    assert len(rows) == 5 and all(row.split(",")[-1] for row in rows[2:])


def test_run_with_a_failed_point_raises_after_the_report(tmp_path, monkeypatch):
    points = [point("loop", "pm_deg", 60.0), point("openloop", "k1", 2.0), point("loadstep", "undershoot_mv", 200.0),
              crossings.Point("loadstep", "ss", 27.0, 1.2, "", "1n", failure="no figure")]
    points[2].figures["overshoot_mv"] = 150.0
    monkeypatch.setattr(crossings, "run", lambda *args, **grid: (points, 2.0))
    with pytest.raises(RuntimeError, match="1 of 4 points failed"):
        crossings.crossings("ldo/ldo.spice", tmp_path, workers=1, benches="ldo/benches")
    assert "FAILED, 1 points" in (tmp_path / "report.txt").read_text()
    assert "no figure" in (tmp_path / "steps.csv").read_text()


def test_unknown_corner_fails(root, tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        crossings.run(root / "ldo" / "ldo.spice", tmp_path, workers=1, benches=root / "ldo" / "benches", corners=["nokit"])


# One point in ngspice

def test_one_point_in_ngspice(root, tmp_path):
    print("running loop, openloop and loadstep at tt, 27 C, 1.2 V, 1 mA and 1 nF")
    points, elapsed = crossings.run(root / "ldo" / "ldo.spice", tmp_path, workers=3, benches=root / "ldo" / "benches",
                                    corners=["tt"], temperatures=[27], vins=[1.2], loads=["1m"], caps=["1n"])
    for item in points:
        print(f"{item.bench} at {item.where}: {item.figures} {item.failure}")
    print(f"{elapsed:.1f} s")
    assert [item.bench for item in points] == ["loadstep", "loop", "openloop"]
    assert not any(item.failure for item in points)
    loadstep, loop, openloop = points
    assert 0 < loop.figures["pm_deg"] < 180 and loop.figures["ugf_hz"] > 0
    assert openloop.figures["k1"] > 0 and openloop.figures["fit_residual"] < 0.05
    assert loadstep.figures["undershoot_mv"] > 0 and loadstep.figures["overshoot_mv"] > 0
    assert all(math.isfinite(value) for item in points for value in item.figures.values())
