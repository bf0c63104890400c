"""Template geometry against the kit's rule decks"""

import re

import pytest

from emmer.layout import cells, tech
from emmer.layout.templates import mos_row


def klayout_deck():
    return (tech.pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc").read_text()


def magic_tech():
    return (tech.pdk_root() / "libs.tech" / "magic" / "sky130A.tech").read_text()


def klayout_value(rule):
    """Value in nm from the deck's message, 'licon.2: min. licon spacing ... : 0.17um'."""
    found = re.search(r'"%s ?:[^"]*:\s*([0-9.]+)\s*um' % re.escape(rule), klayout_deck())
    if not found:
        raise LookupError(f"rule {rule} not in the KLayout deck")
    return round(float(found.group(1)) * 1000)


def magic_value(rule, layers):
    """Value in nm of the Magic rule on the given layers whose message names the rule."""
    text = magic_tech().replace("\\\n", " ")
    for line in text.splitlines():
        if f"({rule})" in line and line.split()[1:2] == [layers]:
            numbers = [token for token in line.split('"')[0].split() if token.isdigit()]
            return int(numbers[-1])
    raise LookupError(f"rule {rule} on {layers} not in Magic's technology file")


def boxes(shapes, layer):
    return [r[2:] for r in shapes.rects if r[0] == layer]


@pytest.fixture(scope="module")
def row():
    shapes, info = mos_row("pfet_01v8_lvt", fingers=4, w_nm=2000, l_nm=1000,
                           source_to=2600, drain_to=-600, gate_left=-800)
    return shapes, info


def test_parsers_find_known_values():
    assert klayout_value("licon.2") == 170
    assert magic_value("licon.11", "ndc,pdc") == 55
    with pytest.raises(LookupError):
        klayout_value("nokit.1")
    with pytest.raises(LookupError):
        magic_value("nokit.1", "pdc")


@pytest.mark.parametrize("rule", ["licon.2", "licon.3", "li.1", "li.3", "ct.2", "m1.1", "m1.2", "via.2",
                                  "via.4a", "via.5a", "m2.4", "m2.5", "via2.2", "via2.4", "m3.1", "m3.2",
                                  "m3.4", "via3.2", "via3.4", "via3.5", "m4.3", "nwell.1", "difftap.3",
                                  "poly.1a", "poly.2", "lvtn.1a", "capm.1", "capm.2a", "capm.11"])
def test_rule_values_equal_klayout_deck(rule):
    assert tech.RULES[rule] == klayout_value(rule)


@pytest.mark.parametrize("rule, layers", [
    ("poly.7", "*pdiff,rpdiff"), ("poly.8", "*poly"), ("licon.11", "ndc,pdc"), ("licon.14", "pc"),
    ("licon.5a", "pdc/a"), ("licon.5c", "pdc/a"), ("licon.7", "nsc/a"), ("licon.8", "pc/a"),
    ("licon.8a", "pc/a"), ("poly.4", "allpolynonfet,polyfill"), ("poly.5", "allpolynonfet,polyfill"),
])
def test_rule_values_equal_magic_rules(rule, layers):
    assert tech.RULES[rule] == magic_value(rule, layers)


def test_well_enclosure_values_equal_magic_rules():
    text = magic_tech()
    for rule in ("diff/tap.8", "diff/tap.10"):
        line = next(l for l in text.replace("\\\n", " ").splitlines() if f"({rule})" in l and "surround" in l)
        value = int([t for t in line.split('"')[0].split() if t.isdigit()][-1])
        assert tech.RULES[rule.replace("diff/tap", "difftap")] == value


def test_poly_extension_is_the_rule(row):
    shapes, _ = row
    diff = boxes(shapes, "diff")[0]
    fingers = [b for b in boxes(shapes, "poly") if b[2] - b[0] == 1000]
    assert len(fingers) == 4
    assert min(diff[1] - b[1] for b in fingers) == magic_value("poly.8", "*poly")


def test_diffusion_extension_meets_the_rule(row):
    shapes, _ = row
    diff = boxes(shapes, "diff")[0]
    fingers = [b for b in boxes(shapes, "poly") if b[2] - b[0] == 1000]
    ends = (fingers[0][0] - diff[0], diff[2] - fingers[-1][2])
    assert min(ends) >= magic_value("poly.7", "*pdiff,rpdiff")
    assert min(ends) < magic_value("poly.7", "*pdiff,rpdiff") + 100


def test_contact_to_gate_is_the_rule(row):
    shapes, _ = row
    diff = boxes(shapes, "diff")[0]
    fingers = [b for b in boxes(shapes, "poly") if b[2] - b[0] == 1000]
    on_diff = [b for b in boxes(shapes, "licon1") if b[1] >= diff[1] and b[3] <= diff[3]]
    gaps = []
    for contact in on_diff:
        for gate in fingers:
            gaps.append(max(gate[0] - contact[2], contact[0] - gate[2]))
    assert min(gaps) == magic_value("licon.11", "ndc,pdc")


def test_contact_spacing_and_enclosure_are_the_rules(row):
    shapes, _ = row
    diff = boxes(shapes, "diff")[0]
    column = sorted((b for b in boxes(shapes, "licon1") if b[0] == boxes(shapes, "licon1")[-1][0]
                     and b[3] <= diff[3]), key=lambda b: b[1])
    column = [b for b in column if b[3] <= diff[3]]
    spaces = {upper[1] - lower[3] for lower, upper in zip(column, column[1:])}
    assert spaces == {klayout_value("licon.2")}
    assert min(column[0][1] - diff[1], diff[3] - column[-1][3]) >= magic_value("licon.5c", "pdc/a")


def test_well_encloses_ring_by_the_rule(devices):
    design, _ = cells.pass_device(devices)
    wiring = design.elements["wiring"]
    rects = [element for element in wiring.native_elements.values() if hasattr(element, "layer")]
    well = next(r.bbox for r in rects if r.layer[0] == "nwell")
    taps = [r.bbox for r in rects if r.layer[0] == "tap"]
    outer_left = min(b[0][0] for b in taps)
    outer_bottom = min(b[0][1] for b in taps)
    assert outer_left - well[0][0] == tech.RULES["difftap.10"]
    assert outer_bottom - well[0][1] == tech.RULES["difftap.10"]


def test_met3_encloses_capacitor_by_the_rule(devices):
    design, _ = cells.mim_capacitor(devices)
    plate = design.elements["plate"]
    rects = [e for e in plate.native_elements.values() if hasattr(e, "layer") and e.layer[1] == "drawing"]
    capm = next(r.bbox for r in rects if r.layer[0] == "capm")
    met3 = [r.bbox for r in rects if r.layer[0] == "met3"]
    plate_box = max(met3, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    assert capm[0][0] - plate_box[0][0] == klayout_value("capm.3")
    assert plate_box[1][1] - capm[1][1] == klayout_value("capm.3")


def cut_spacing(shapes, layer):
    """Least spacing between the cuts of one layer, in nm."""
    import klayout.db as kdb

    region = kdb.Region()
    for box in boxes(shapes, layer):
        region.insert(kdb.Box(*box))
    least = None
    for a in region.each():
        for b in region.each():
            if a is b or a == b:
                continue
            ba, bb = a.bbox(), b.bbox()
            dx = max(bb.left - ba.right, ba.left - bb.right, 0)
            dy = max(bb.bottom - ba.top, ba.bottom - bb.top, 0)
            if dx == 0 and dy == 0:
                return 0
            gap = max(dx, dy) if min(dx, dy) == 0 else (dx * dx + dy * dy) ** 0.5
            least = gap if least is None else min(least, gap)
    return least


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("inner", [(-2200, -2200, 7650, 7200), (-2200, -2200, 5000, 3000), (0, 0, 3000, 3000)])
def test_ring_corners_keep_cut_spacing(kind, inner):
    from emmer.layout.templates import tap_ring

    shapes, _ = tap_ring(kind, *inner)
    assert cut_spacing(shapes, "mcon") >= klayout_value("ct.2")
    assert cut_spacing(shapes, "licon1") >= klayout_value("licon.2")
