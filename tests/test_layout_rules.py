"""Layout rules of the analog blocks and the pass device"""

import math
import os
import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from emmer.layout import cells, rules, straps
from emmer.layout.tech import GRID_NM, LAYERS

REAL_CELLS = rules.CELLS

# Synthetic gates and rings, in nm
GATE_W = 1000
GATE_L = 600
PITCH = 1500
RING = 300
EMPTY = "-"

PAIR = {"name": "pair", "devices": ["MA", "MB"], "rows": 1, "matched": True}


class Drawing:
    """A flat test cell in nm, written to GDS and read back the way the rules read it."""

    def __init__(self, name="ldo_ea"):
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.loaded = None

    def add(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[(layer, "drawing")])).insert(kdb.Box(x0, y0, x1, y1))

    def text(self, string, number, x, y):
        self.cell.shapes(self.layout.layer(*number)).insert(kdb.Text(string, kdb.Trans(kdb.Point(x, y))))

    def gate(self, x, y, *labels, w=GATE_W, l=GATE_L):
        self.add("poly", x, y - 130, x + l, y + w + 130)
        self.add("diff", x - 250, y, x + l + 250, y + w)
        for label in labels:
            self.text(label, rules.UNIT_LABEL, x + l // 2, y + w // 2)

    def row(self, y, names, shifts=None, sizes=None):
        """One gate a name at the finger pitch; None leaves a gate unlabelled, EMPTY leaves no gate."""
        shifts, sizes = shifts or {}, sizes or {}
        for k, name in enumerate(names):
            if name == EMPTY:
                continue
            dx, dy = shifts.get(k, (0, 0))
            w, l = sizes.get(k, (GATE_W, GATE_L))
            self.gate(k * PITCH + dx, y + dy, *([name] if name else []), w=w, l=l)

    def ring(self, box, port=None, gap=0):
        """Tap ring outside a box, tied up to a met1 port label on its left side."""
        x0, y0, x1, y1 = box
        middle = (x0 + x1) // 2
        self.add("tap", x0 - RING, y0 - RING, middle, y0)
        self.add("tap", middle + gap, y0 - RING, x1 + RING, y0)
        self.add("tap", x0 - RING, y1, x1 + RING, y1 + RING)
        self.add("tap", x0 - RING, y0, x0, y1)
        self.add("tap", x1, y0, x1 + RING, y1)
        if port is None:
            return
        x, y = x0 - RING // 2, (y0 + y1) // 2
        for layer, half in (("licon1", 85), ("li1", 200), ("mcon", 85), ("met1", 300)):
            self.add(layer, x - half, y - half, x + half, y + half)
        self.text(port, LAYERS[("met1", "label")], x, y)

    def save(self, folder):
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        self.loaded = rules.load(path)
        return self.loaded.cell(self.name)


def run_rules(root, *args):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(root / "src"), env.get("PYTHONPATH")]))
    run = subprocess.run([sys.executable, "-m", "emmer.layout.rules", *map(str, args)],
                         cwd=root, env=env, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    return run


def show(results):
    for result in results:
        print(result)
    return results


@pytest.fixture(scope="module")
def built(tmp_path_factory, devices):
    folder = tmp_path_factory.mktemp("gds")
    for cell in REAL_CELLS:
        print(f"building {cell}")
        cells.build(cell, devices, folder / f"{cell}.gds")
    return folder


@pytest.fixture(scope="module")
def limits():
    return straps.read_limits()


# centroids

def centroid_cell(offsets):
    """One mirrored row a group; a device's centroid is moved by half the shift of one of its units."""
    drawing = Drawing()
    for index, (names, offset) in enumerate(zip((("MA", "MB"), ("MC", "MD")), offsets)):
        first, second = names
        pattern = ["DUMMY", first, second, second, first, "DUMMY"]
        drawing.row(index * 5000, pattern, shifts={3: (round(2 * offset), 0)})
    return drawing


def two_groups(reverse):
    groups = [PAIR, {"name": "other", "devices": ["MC", "MD"], "rows": 1, "matched": True}]
    return groups[::-1] if reverse else groups


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("offsets", [(0, 10), (10, 0), (0, 2.5), (2.5, 0)])
def test_centroid_names_the_worst_group(tmp_path, offsets, reverse):
    drawing = centroid_cell(offsets)
    [result] = show(rules.check_centroids(drawing.save(tmp_path), two_groups(reverse)))
    worst = "pair" if offsets[0] > offsets[1] else "other"
    devices = ("MA", "MB") if worst == "pair" else ("MC", "MD")
    offset = max(offsets)
    assert result.passed == (offset < GRID_NM)
    assert f"{offset:g} nm off" in result.text
    assert all(name in result.text for name in devices)
    if result.passed:
        assert f"worst {worst} " in result.text
    else:
        assert result.subject == f"ldo_ea {worst}"


@pytest.mark.parametrize("offset, passed", [(0, True), (2.5, True), (GRID_NM, False)])
def test_centroid_one_grid_fails(tmp_path, offset, passed):
    drawing = centroid_cell((offset, 0))
    [result] = show(rules.check_centroids(drawing.save(tmp_path), [PAIR]))
    assert result.passed == passed
    assert f"MA is {offset:g} nm off MB in x" in result.text


def test_centroid_offset_in_y_fails(tmp_path):
    drawing = Drawing()
    drawing.row(0, ["DUMMY", "MA", "MB", "MB", "MA", "DUMMY"], shifts={3: (0, 2 * GRID_NM)})
    [result] = show(rules.check_centroids(drawing.save(tmp_path), [PAIR]))
    assert not result.passed
    assert result.text.endswith("in y")


@pytest.mark.parametrize("moved, worst", [((5, 10), "MC"), ((10, 5), "MB")])
def test_centroid_worst_pair_in_a_group(tmp_path, moved, worst):
    drawing = Drawing()
    drawing.row(0, ["DUMMY", "MA", "MB", "MC", "MC", "MB", "MA", "DUMMY"],
                shifts={5: (2 * moved[0], 0), 4: (2 * moved[1], 0)})
    group = {"name": "trio", "devices": ["MA", "MB", "MC"], "rows": 1, "matched": True}
    [result] = show(rules.check_centroids(drawing.save(tmp_path), [group]))
    assert not result.passed
    assert "10 nm off" in result.text and "MA" in result.text and worst in result.text


@pytest.mark.parametrize("devices", [["MA"], ["MA", "MB", "MZ"]])
def test_centroid_group_without_a_partner_fails(tmp_path, devices):
    drawing = centroid_cell((0, 0))
    group = {"name": "lone", "devices": devices, "rows": 1, "matched": True}
    [result] = show(rules.check_centroids(drawing.save(tmp_path), [group]))
    assert not result.passed


# labels and sizes

@pytest.mark.parametrize("labels, passed", [(("MB",), True), ((), False), (("MB", "MA"), False)])
def test_every_gate_has_one_label(tmp_path, labels, passed):
    drawing = Drawing()
    drawing.row(0, ["DUMMY", "MA", None, "MA", "DUMMY"])
    for label in labels:
        drawing.text(label, rules.UNIT_LABEL, 2 * PITCH + GATE_L // 2, GATE_W // 2)
    [result] = show(rules.check_labels(drawing.save(tmp_path)))
    assert result.passed == passed
    if not passed:
        assert f"has {len(labels)} unit labels" in result.text


def test_cell_without_gates_fails(tmp_path):
    drawing = Drawing()
    drawing.add("poly", 0, 0, 600, 2000)
    [result] = show(rules.check_labels(drawing.save(tmp_path)))
    assert not result.passed


SIZE_TABLE = {"devices": {"MA": {"model": "nfet_01v8_lvt", "w_um": 1.0, "l_um": 0.6, "fingers": 2}}}


# The table asks for 2 x 1.000 um, and 1 nm a finger is allowed.
@pytest.mark.parametrize("second, passed", [
    ((1002, GATE_L), True), ((1003, GATE_L), False), ((998, GATE_L), True), ((997, GATE_L), False),
    ((GATE_W, GATE_L + GRID_NM), False),
])
def test_summed_width_and_length(tmp_path, second, passed):
    drawing = Drawing()
    drawing.row(0, ["MA", "MA"], sizes={1: second})
    group = {"name": "single", "devices": ["MA"], "rows": 1, "matched": False}
    [result] = show(rules.check_sizes(drawing.save(tmp_path), SIZE_TABLE, [group]))
    assert result.passed == passed


def test_device_missing_from_table_or_cell_fails(tmp_path):
    drawing = Drawing()
    drawing.row(0, ["MA", "MA", "MZ"])
    group = {"name": "single", "devices": ["MA", "MY"], "rows": 1, "matched": False}
    [result] = show(rules.check_sizes(drawing.save(tmp_path), SIZE_TABLE, [group]))
    assert not result.passed
    assert "(and 1 more)" in result.text


# dummies

@pytest.mark.parametrize("case, pattern, sizes, passed", [
    ("both", ["DUMMY", "MA", "MB", "MB", "MA", "DUMMY"], {}, True),
    ("no left", ["MA", "MB", "MB", "MA", "DUMMY"], {}, False),
    ("no right", ["DUMMY", "MA", "MB", "MB", "MA"], {}, False),
    ("left L", ["DUMMY", "MA", "MB", "MB", "MA", "DUMMY"], {0: (GATE_W, GATE_L + 50)}, False),
    ("right L", ["DUMMY", "MA", "MB", "MB", "MA", "DUMMY"], {5: (GATE_W, GATE_L + 50)}, False),
    ("right W", ["DUMMY", "MA", "MB", "MB", "MA", "DUMMY"], {5: (GATE_W + 200, GATE_L)}, False),
    ("right W centred", ["DUMMY", "MA", "MB", "MB", "MA", "DUMMY"], {5: (GATE_W + 200, GATE_L)}, False),
    ("right two pitches off", ["DUMMY", "MA", "MB", "MB", "MA", EMPTY, "DUMMY"], {}, False),
    ("right one grid off", ["DUMMY", "MA", "MB", "MB", "MA", "DUMMY"], {}, False),
    ("unit at end", ["MA", "MA", "MB", "MB", "MA", "DUMMY"], {}, False),
])
def test_dummies_at_both_ends(tmp_path, case, pattern, sizes, passed):
    print(case)
    drawing = Drawing()
    shifts = {"right W centred": {5: (0, -100)}, "right one grid off": {5: (GRID_NM, 0)}}.get(case, {})
    drawing.row(0, pattern, shifts=shifts, sizes=sizes)
    [result] = show(rules.check_dummies(drawing.save(tmp_path), [PAIR]))
    assert result.passed == passed


# tap rings

ROW = ["DUMMY", "MA", "MB", "MB", "MA", "DUMMY"]
INSIDE = (-1500, -1500, len(ROW) * PITCH + 1000, GATE_W + 1500)


@pytest.mark.parametrize("case, port, gap, passed", [
    ("closed", "VSS", 0, True),
    ("one grid gap", "VSS", GRID_NM, False),
    ("untied", None, 0, False),
    ("wrong port", "VIN", 0, False),
    ("gate outside", "VSS", 0, False),
])
def test_p_tap_ring(tmp_path, case, port, gap, passed):
    print(case)
    drawing = Drawing()
    drawing.row(0, ROW)
    drawing.ring(INSIDE, port, gap)
    if port is None:
        # a VSS label on met1 that the ring does not reach
        drawing.add("met1", 0, 10000, 1000, 11000)
        drawing.text("VSS", LAYERS[("met1", "label")], 500, 10500)
    if case == "gate outside":
        drawing.gate(0, 8000, "MA")
    p_tap, n_tap = show(rules.check_rings(drawing.save(tmp_path)))
    assert p_tap.passed == passed
    assert n_tap.passed


@pytest.mark.parametrize("port, passed", [("VIN", True), ("VSS", False)])
def test_n_tap_ring(tmp_path, port, passed):
    drawing = Drawing()
    drawing.row(0, ROW)
    drawing.row(8000, ROW)
    well_inside = (INSIDE[0], 8000 + INSIDE[1], INSIDE[2], 8000 + INSIDE[3])
    drawing.ring(well_inside, port)
    drawing.add("nwell", well_inside[0] - RING - 200, well_inside[1] - RING - 200,
                well_inside[2] + RING + 200, well_inside[3] + RING + 200)
    drawing.ring((INSIDE[0] - 1500, INSIDE[1], INSIDE[2] + 1500, 8000 + INSIDE[3] + 1500), "VSS")
    p_tap, n_tap = show(rules.check_rings(drawing.save(tmp_path)))
    assert p_tap.passed
    assert n_tap.passed == passed
    assert "6 gates" in n_tap.text


# straps of the pass device

def hand_width_um(limits, current_ma):
    # Black's equation from the kit's 90 C limit to 125 C, Ea = 0.9 eV, n = 2
    boltzmann = 8.617333e-5
    j90 = limits["met2"]
    j125 = j90 * math.exp(0.9 / (2 * boltzmann) * (1 / 398.15 - 1 / 363.15))
    return current_ma / j125


def around(limit_um):
    """Widths one grid under and at or over a limit, in nm."""
    over = math.ceil(limit_um * 1000 / GRID_NM - 1e-9) * GRID_NM
    return over - GRID_NM, over


def pass_cell(strap_nm=None, bus_nm=None, via2=True, ports=("VIN", "VOUT")):
    """Four met2 straps a port onto a met3 bus with a met4 bus over it."""
    strap_nm = strap_nm or {}
    bus_nm = bus_nm or {}
    drawing = Drawing("ldo_pass")
    for port, base in (("VIN", 0), ("VOUT", 60000)):
        met3 = bus_nm.get((port, "met3"), 6000)
        met4 = bus_nm.get((port, "met4"), 6000)
        drawing.add("met3", 0, base, 40000, base + met3)
        drawing.add("met4", 0, base, 40000, base + met4)
        drawing.add("via3", 1000, base + 1000, 1200, base + 1200)
        if port in ports:
            drawing.text(port, LAYERS[("met4", "label")], 20000, base + 1000)
        for k in range(4):
            x = 3000 + k * 9000
            width = strap_nm.get((port, k), 4000)
            drawing.add("met2", x, base - 20000, x + width, base + 3000)
            if via2:
                drawing.add("via2", x + 100, base + 1000, x + 300, base + 1200)
    return drawing


def by_subject(results):
    return {result.subject.split(" ", 1)[1]: result for result in results}


def test_strap_width_by_hand(limits):
    hand = hand_width_um(limits, 2.5)
    tool = straps.min_width_um("met2", 2.5, 125.0)
    print(f"met2 strap for 2.5 mA at 125 C: hand {hand:.4f} um, straps.min_width_um {tool:.4f} um")
    assert tool == pytest.approx(hand, rel=0.01)
    assert 3.1 < hand < 3.2


@pytest.mark.parametrize("port", ["VIN", "VOUT"])
@pytest.mark.parametrize("over", [False, True])
@pytest.mark.parametrize("index", [0, 3])
def test_met2_strap_just_past_limit(tmp_path, limits, port, over, index):
    width = around(hand_width_um(limits, 2.5))[over]
    drawing = pass_cell(strap_nm={(port, index): width})
    results = by_subject(show(rules.check_straps(drawing.save(tmp_path), {"pass": {"i_max_ma": 10}}, limits)))
    assert results[f"{port} met2"].passed == over
    assert f"least {width / 1000:.3f} um of 4 straps, 2.500 mA" in results[f"{port} met2"].text
    assert all(result.passed for subject, result in results.items() if subject != f"{port} met2")


@pytest.mark.parametrize("over", [False, True])
def test_notched_strap_just_past_limit(tmp_path, limits, over):
    width = around(hand_width_um(limits, 2.5))[over]
    drawing = pass_cell()
    shapes = drawing.cell.shapes(drawing.layout.layer(*LAYERS[("met2", "drawing")]))
    notched = kdb.Region(shapes) - kdb.Region(kdb.Box(3000 + width, -10000, 7000, -9000))
    shapes.clear()
    shapes.insert(notched)
    results = by_subject(show(rules.check_straps(drawing.save(tmp_path), {"pass": {"i_max_ma": 10}}, limits)))
    assert results["VIN met2"].passed == over
    assert f"least {width / 1000:.3f} um" in results["VIN met2"].text


@pytest.mark.parametrize("port", ["VIN", "VOUT"])
@pytest.mark.parametrize("metal", ["met3", "met4"])
@pytest.mark.parametrize("over", [False, True])
def test_bus_just_past_limit(tmp_path, limits, port, metal, over):
    width = around(straps.min_width_um(metal, 10.0, 125.0, limits))[over]
    drawing = pass_cell(bus_nm={(port, metal): width})
    results = by_subject(show(rules.check_straps(drawing.save(tmp_path), {"pass": {"i_max_ma": 10}}, limits)))
    assert results[f"{port} {metal}"].passed == over
    assert all(result.passed for subject, result in results.items() if subject != f"{port} {metal}")


@pytest.mark.parametrize("case", ["no via2", "no VOUT label", "no i_max_ma"])
def test_broken_pass_cell_fails(tmp_path, limits, case):
    drawing = pass_cell(via2=case != "no via2", ports=("VIN",) if case == "no VOUT label" else ("VIN", "VOUT"))
    table = {"pass": {}} if case == "no i_max_ma" else {"pass": {"i_max_ma": 10}}
    [result] = show(rules.check_straps(drawing.save(tmp_path), table, limits))
    assert not result.passed


def test_real_pass_cell_straps(built, devices, limits):
    layout = rules.load(built / "ldo_pass.gds")
    results = show(rules.check_straps(layout.cell("ldo_pass"), devices, limits))
    assert len(results) == 6 and all(result.passed for result in results)
    hand = hand_width_um(limits, 2.5)
    for port in ("VIN", "VOUT"):
        met2 = by_subject(results)[f"{port} met2"]
        limit = float(met2.text.split("limit ")[1].split()[0])
        assert limit == pytest.approx(hand, rel=0.01)


# real cells and broken inputs through the command line

def test_real_cells_pass(root, built):
    run = run_rules(root, "--gds", built)
    assert run.returncode == 0
    assert "FAIL" not in run.stdout
    for cell in REAL_CELLS:
        assert f"PASS strap {cell}" in run.stdout or f"PASS ring {cell} p-tap" in run.stdout
    assert run.stdout.count("PASS ") == 6 * len(rules.BLOCKS) + 6
    assert run.stdout.rstrip().endswith("all rule checks passed")


def nested(built, folder):
    # a wrapper above the real cell, so the cell exists but is not the top
    layout = kdb.Layout()
    layout.read(str(built / "ldo_ea.gds"))
    wrapper = layout.create_cell("wrapper")
    wrapper.insert(kdb.CellInstArray(layout.cell("ldo_ea").cell_index(), kdb.Trans()))
    layout.write(str(folder / "ldo_ea.gds"))


@pytest.mark.parametrize("case", ["missing", "garbled", "other top cell", "not the top cell"])
def test_broken_gds_fails(root, built, tmp_path, case):
    path = tmp_path / "ldo_ea.gds"
    if case == "garbled":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif case == "other top cell":
        path.write_bytes((built / "ldo_b1.gds").read_bytes())
    elif case == "not the top cell":
        nested(built, tmp_path)
    run = run_rules(root, "--gds", tmp_path, "ldo_ea")
    assert run.returncode == 1
    assert any(line.startswith("FAIL ") and "ldo_ea" in line for line in run.stdout.splitlines())


def test_cell_without_rules_fails(root, devices, tmp_path):
    cells.build("ldo_cmim", devices, tmp_path / "ldo_cmim.gds")
    run = run_rules(root, "--gds", tmp_path, "ldo_cmim")
    assert run.returncode == 1
    assert "FAIL rules ldo_cmim" in run.stdout


def test_missing_table_fails(root, built, tmp_path):
    run = run_rules(root, "--table", tmp_path / "absent.toml", "--gds", built)
    assert run.returncode == 1
    assert run.stdout.startswith("FAIL table")
