"""Layout rules beyond DRC and LVS"""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as kdb

from emmer import blocks
from emmer import table as device_table
from emmer.layout import straps
from emmer.layout.tech import GRID_NM, LAYERS

UNIT_LABEL = LAYERS[("text", "drawing")]
DUMMY = blocks.DUMMY
STACK = ("licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
LABELLED = ("li1", "met1", "met2", "met3", "met4")
TEMP_C = 125.0
BLOCKS = tuple(blocks.BLOCKS)
PASS_CELL = "ldo_pass"
CELLS = BLOCKS + (PASS_CELL,)


class LayoutError(Exception):
    pass


class Result(NamedTuple):
    passed: bool
    rule: str
    subject: str
    text: str

    def __str__(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.rule} {self.subject}: {self.text}"


class Gate(NamedTuple):
    box: kdb.Box
    labels: tuple
    rectangle: bool

    @property
    def label(self):
        return self.labels[0] if len(self.labels) == 1 else None

    # Fingers sit side by side along x, so L is the x extent and W the y extent.
    @property
    def width(self):
        return self.box.height()

    @property
    def length(self):
        return self.box.width()

    @property
    def cx2(self):
        return self.box.left + self.box.right

    @property
    def cy2(self):
        return self.box.bottom + self.box.top

    def where(self):
        return f"({self.cx2 / 2000:.3f}, {self.cy2 / 2000:.3f}) um"


def _summary(rule, subject, problems, text):
    if not problems:
        return Result(True, rule, subject, text)
    more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
    return Result(False, rule, subject, problems[0] + more)


def load(path, name=None):
    """Read a GDS file; the layout must stay referenced while its cells are used."""
    path = Path(path)
    name = name or path.stem
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} is unreadable: {str(error).splitlines()[0]}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise LayoutError(f"{path} has top cell {', '.join(tops) or 'none'}, not {name}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LayoutError(f"{path} has a database unit of {layout.dbu} um, not 0.001 um")
    return layout


def region(cell, name):
    layout = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[(name, "drawing")])))


def gate_region(cell):
    return (region(cell, "poly") & region(cell, "diff")).merged()


def gates(cell):
    """Every gate with the unit labels found inside it, bottom row first."""
    layout = cell.layout()
    texts = kdb.Texts(cell.begin_shapes_rec(layout.layer(*UNIT_LABEL)))
    marks = [(text.position(), text.string) for text in texts.each()]
    found = []
    for polygon in gate_region(cell).each():
        box = polygon.bbox()
        labels = tuple(string for point, string in marks if box.contains(point))
        found.append(Gate(box, labels, polygon.is_box()))
    return sorted(found, key=lambda gate: (gate.cy2, gate.cx2))


def by_label(found):
    devices = {}
    for gate in found:
        if gate.label is not None:
            devices.setdefault(gate.label, []).append(gate)
    return devices


def matched(groups):
    return [group for group in groups if group.get("matched")]


def check_labels(cell, found=None):
    found = gates(cell) if found is None else found
    if not found:
        return [Result(False, "label", cell.name, "no gate (poly over diff) in the cell")]
    problems = []
    for gate in found:
        if not gate.rectangle:
            problems.append(f"gate at {gate.where()} is not a rectangle")
        elif len(gate.labels) != 1:
            names = f" ({', '.join(gate.labels)})" if gate.labels else ""
            problems.append(f"gate at {gate.where()} has {len(gate.labels)} unit labels{names}")
    return [_summary("label", cell.name, problems, f"{len(found)} gates, one unit label each")]


def check_sizes(cell, table, groups, found=None):
    """Summed W, every L and the equal units of matched groups against the device table."""
    devices = by_label(gates(cell) if found is None else found)
    names = set(devices) - {DUMMY} | {name for group in groups for name in group["devices"]}
    names = sorted(names, key=lambda name: (len(name), name))
    problems = []
    for name in names:
        entry = table["devices"].get(name)
        units = devices.get(name, [])
        if entry is None:
            problems.append(f"{name} is not in the device table")
            continue
        if not units:
            problems.append(f"{name} has no gate")
            continue

        # Allow 1 nm a drawn finger, so that halved units may round.
        want_w = entry["w_um"] * entry["fingers"] * 1000
        drawn_w = sum(gate.width for gate in units)
        if abs(drawn_w - want_w) > len(units):
            problems.append(f"{name} has W {drawn_w / 1000:.3f} um in {len(units)} gates, table {want_w / 1000:.3f} um")
        want_l = round(entry["l_um"] * 1000)
        for gate in units:
            if gate.length != want_l:
                problems.append(f"{name} gate at {gate.where()} has L {gate.length} nm, table {want_l} nm")
                break

    # check the units of each matched group
    for group in matched(groups):
        sizes = {(gate.width, gate.length) for name in group["devices"] for gate in devices.get(name, [])}
        if len(sizes) > 1:
            listed = ", ".join(f"{w}/{l}" for w, l in sorted(sizes))
            problems.append(f"group {group['name']} mixes W/L {listed} nm")
    return [_summary("size", cell.name, problems, f"{len(names)} devices match the table")]


def centroid(units):
    count = 2 * len(units)
    return (sum(gate.cx2 for gate in units) / count, sum(gate.cy2 for gate in units) / count)


def check_centroids(cell, groups, found=None):
    """Worst centroid offset between two devices of a matched group."""
    devices = by_label(gates(cell) if found is None else found)
    worst = None
    for group in matched(groups):
        names = sorted(group["devices"])
        subject = f"{cell.name} {group['name']}"
        if len(names) < 2:
            return [Result(False, "centroid", subject, "a matched group needs two devices")]
        missing = [name for name in names if name not in devices]
        if missing:
            return [Result(False, "centroid", subject, f"{missing[0]} has no gate")]
        centres = {name: centroid(devices[name]) for name in names}
        mean = [sum(centre[axis] for centre in centres.values()) / len(names) for axis in (0, 1)]

        # name the device farther from the group's mean first
        for name in names:
            spread = abs(centres[name][0] - mean[0]) + abs(centres[name][1] - mean[1])
            for other in names:
                if other == name:
                    continue
                for axis in (0, 1):
                    key = (abs(centres[name][axis] - centres[other][axis]), spread)
                    if worst is None or key > worst[0]:
                        worst = (key, subject, name, other, "xy"[axis])
    if worst is None:
        return [Result(False, "centroid", cell.name, "no matched group")]
    (offset, _), subject, name, other, axis = worst
    text = f"{name} is {offset:g} nm off {other} in {axis}"
    if offset >= GRID_NM:
        return [Result(False, "centroid", subject, text)]
    return [Result(True, "centroid", cell.name, f"{len(matched(groups))} matched groups, worst {subject.split()[1]} {text}")]


def _dummy_problem(found, units, end, side, gap):
    sign = -1 if side == "left" else 1
    row = f"row at y {end.cy2 / 2000:.3f} um"
    beyond = [gate for gate in found if gate.cy2 == end.cy2 and sign * (gate.cx2 - end.cx2) > 0]
    if not beyond:
        return f"{row} has no gate {side} of {end.label}"
    dummy = min(beyond, key=lambda gate: abs(gate.cx2 - end.cx2))
    if dummy.label != DUMMY:
        return f"{row}: nearest gate {side} of {end.label} is {dummy.label or 'unlabelled'}, not {DUMMY}"
    if (dummy.width, dummy.length) != (end.width, end.length):
        return (f"{row}: {side} dummy has W/L {dummy.width}/{dummy.length} nm, "
                f"units {end.width}/{end.length} nm")

    # look for foreign gates in the gap between dummy and unit
    low, high = sorted((dummy.box.right, end.box.left) if side == "left" else (end.box.right, dummy.box.left))
    for gate in found:
        if gate in units or gate is dummy:
            continue
        if gate.box.left < high and gate.box.right > low and gate.box.bottom < end.box.top and gate.box.top > end.box.bottom:
            return f"{row}: {gate.label or 'unlabelled'} gate lies between {end.label} and its {side} dummy"

    # check the dummy sits at the units' own spacing, since a distant one leaves the end unit bare
    spacing = high - low
    if gap is not None and spacing != gap:
        return f"{row}: {side} dummy is {spacing} nm from {end.label}, units are {gap} nm apart"
    return None


def check_dummies(cell, groups, found=None):
    """A dummy of the units' size at both ends of every row of a matched group."""
    found = gates(cell) if found is None else found
    problems = []
    rows = 0
    for group in matched(groups):
        units = [gate for gate in found if gate.label in group["devices"]]
        if not units:
            problems.append(f"group {group['name']} has no gate")
        for cy2 in sorted({gate.cy2 for gate in units}):
            row = sorted((gate for gate in units if gate.cy2 == cy2), key=lambda gate: gate.cx2)
            rows += 1
            gaps = {"left": row[1].box.left - row[0].box.right if len(row) > 1 else None,
                    "right": row[-1].box.left - row[-2].box.right if len(row) > 1 else None}
            for side, end in (("left", row[0]), ("right", row[-1])):
                problem = _dummy_problem(found, units, end, side, gaps[side])
                if problem:
                    problems.append(f"group {group['name']} {problem}")
    text = f"{rows} rows of {len(matched(groups))} matched groups have both dummies"
    return [_summary("dummies", cell.name, problems, text)]


class Nets:
    """Connectivity from the taps up to met4, with the port labels on their metals."""

    def __init__(self, cell):
        layout = cell.layout()
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name in ("nwell", "tap") + STACK:
            self.layers[name] = self.l2n.make_polygon_layer(layout.layer(*LAYERS[(name, "drawing")]), name)
        self.layers["p-tap"] = self.layers["tap"] - self.layers["nwell"]
        self.layers["n-tap"] = self.layers["tap"] & self.layers["nwell"]
        self.l2n.register(self.layers["p-tap"], "ptap")
        self.l2n.register(self.layers["n-tap"], "ntap")

        # connect the stack
        for name in ("p-tap", "n-tap") + STACK:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(("p-tap", "n-tap") + STACK, ("licon1", "licon1") + STACK[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.texts = {}
        for metal in LABELLED:
            texts = self.l2n.make_text_layer(layout.layer(*LAYERS[(metal, "label")]), f"{metal}_label")
            self.l2n.connect(self.layers[metal], texts)
            self.texts[metal] = texts
        self.l2n.extract_netlist()

    def net_of(self, layer, polygon):
        inside = polygon.decompose_trapezoids()[0].bbox().center()
        return self.l2n.probe_net(self.layers[layer], inside)

    def labels(self, net):
        if net is None:
            return set()
        return {text.string for texts in self.texts.values() for text in self.l2n.shapes_of_net(net, texts, True).each()}

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()

    def port(self, name):
        """The one net that carries a port label."""
        nets = {}
        for metal, texts in self.texts.items():
            for text in texts.each():
                if text.string == name:
                    net = self.l2n.probe_net(self.layers[metal], text.position())
                    if net is None:
                        raise LayoutError(f"label {name} on {metal} lies on no {metal}")
                    nets[net.cluster_id] = net
        if len(nets) != 1:
            raise LayoutError(f"port {name} is labelled on {len(nets)} nets, not one")
        net = next(iter(nets.values()))
        others = self.labels(net) - {name}
        if others:
            raise LayoutError(f"port {name} is shorted to {', '.join(sorted(others))}")
        return net


def _ring(cell, nets, kind, gate_area, port):
    subject = f"{cell.name} {kind}"
    total = gate_area.count()
    best = None
    for polygon in nets.layers[kind].merged().each():
        if polygon.holes() == 0:
            continue
        hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hull()))) - kdb.Region(polygon)
        held = gate_area.inside(hole).count()
        if best is None or held > best[0]:
            best = (held, polygon)
    if best is None:
        return Result(False, "ring", subject, f"not closed: no {kind} polygon has a hole")
    held, polygon = best
    if held < total:
        return Result(False, "ring", subject, f"closed ring holds {held} of {total} gates")
    tied = nets.labels(nets.net_of(kind, polygon))
    if tied != {port}:
        return Result(False, "ring", subject, f"closed round {total} gates, tied to {', '.join(sorted(tied)) or 'no port'}, not {port}")
    return Result(True, "ring", subject, f"closed round {total} gates, tied to {port}")


def check_rings(cell, nets=None):
    """A p-tap ring on VSS round every gate and an n-tap ring on VIN round the n-well ones."""
    nets = nets or Nets(cell)
    area = gate_region(cell)
    if area.is_empty():
        return [Result(False, "ring", cell.name, "no gate in the cell")]
    results = [_ring(cell, nets, "p-tap", area, "VSS")]
    in_well = area.overlapping(region(cell, "nwell"))
    if in_well.is_empty():
        results.append(Result(True, "ring", f"{cell.name} n-tap", "no gate in n-well (no PMOS), no ring needed"))
    else:
        results.append(_ring(cell, nets, "n-tap", in_well, "VIN"))
    return results


def least_width(polygon):
    """Narrowest cross-section in nm along the longer side of the bounding box."""
    box = polygon.bbox()
    vertical = box.height() >= box.width()
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    steps = sorted({point.y if vertical else point.x for point in points})
    shape = kdb.Region(polygon)
    widths = []
    for low, high in zip(steps, steps[1:]):
        band = kdb.Box(box.left, low, box.right, high) if vertical else kdb.Box(low, box.bottom, high, box.top)
        widths.append((shape & kdb.Region(band)).area() / (high - low))
    return min(widths)


def strap_widths(cell, i_max_ma, nets=None, limits=None):
    """(port, layer, least width um, current mA, limit um) of every met2 strap and met3/met4 bus."""
    nets = nets or Nets(cell)
    found = []
    for port in ("VIN", "VOUT"):
        net = nets.port(port)
        bars = nets.shapes(net, "met2").interacting(nets.shapes(net, "via2"))
        if bars.is_empty():
            raise LayoutError(f"no met2 strap with via2 on {port}")
        share = i_max_ma / bars.count()
        for polygon in bars.each():
            found.append((port, "met2", least_width(polygon) / 1000, share, straps.min_width_um("met2", share, TEMP_C, limits)))
        for metal in ("met3", "met4"):
            buses = nets.shapes(net, metal)
            if buses.is_empty():
                raise LayoutError(f"no {metal} bus on {port}")
            for polygon in buses.each():
                found.append((port, metal, least_width(polygon) / 1000, i_max_ma, straps.min_width_um(metal, i_max_ma, TEMP_C, limits)))
    return found


def check_straps(cell, table, limits=None):
    """met2 straps and met3/met4 buses of the pass device against the kit's DC limit at 125 C."""
    try:
        found = strap_widths(cell, float(table["pass"]["i_max_ma"]), limits=limits)
    except (LayoutError, RuntimeError, KeyError, ValueError) as error:
        return [Result(False, "strap", cell.name, str(error))]
    results = []
    for port in ("VIN", "VOUT"):
        for metal in ("met2", "met3", "met4"):
            entries = [entry for entry in found if entry[:2] == (port, metal)]
            _, _, width, current, limit = min(entries, key=lambda entry: entry[2] - entry[4])
            what = f"least {width:.3f} um of {len(entries)} straps" if metal == "met2" else f"bus {width:.3f} um"
            text = f"{what}, {current:.3f} mA, limit {limit:.3f} um"
            results.append(Result(width + 1e-9 >= limit, "strap", f"{cell.name} {port} {metal}", text))
    return results


def cell_groups(name):
    from emmer.layout.analog import GROUPS

    if name not in GROUPS:
        raise LayoutError(f"emmer.layout.analog has no groups for {name}")
    return GROUPS[name]


def check_cell(cell, table, groups=None):
    if cell.name == PASS_CELL:
        return check_straps(cell, table)
    if cell.name not in BLOCKS:
        return [Result(False, "rules", cell.name, f"no rules for this cell, only for {', '.join(CELLS)}")]
    if groups is None:
        groups = cell_groups(cell.name)
    # the gates and their labels are read once for the four checks that use them
    found = gates(cell)
    return (check_labels(cell, found) + check_sizes(cell, table, groups, found)
            + check_centroids(cell, groups, found) + check_dummies(cell, groups, found) + check_rings(cell))


def check_file(path, table, name=None, groups=None):
    name = name or Path(path).stem
    try:
        layout = load(path, name)
        return check_cell(layout.cell(name), table, groups)
    except LayoutError as error:
        return [Result(False, "gds", name, str(error))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emmer.layout.rules", description="Layout rules that DRC and LVS do not check")
    parser.add_argument("--table", default="ldo/devices.toml")
    parser.add_argument("--gds", default="build/gds", help="folder of <cell>.gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    try:
        table = device_table.load(args.table)
    except (OSError, ValueError) as error:
        print(f"FAIL table {args.table}: {error}")
        return 1

    # run every cell, a crash counts as a failure
    failed = 0
    for name in args.cells:
        try:
            results = check_file(Path(args.gds) / f"{name}.gds", table, name)
        except Exception as error:
            results = [Result(False, "rules", name, f"{type(error).__name__}: {error}")]
        for result in results:
            print(result, flush=True)
            failed += not result.passed
    print(f"{failed} rule checks failed" if failed else "all rule checks passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
