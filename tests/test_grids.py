"""Routing grids and via templates"""

import pytest

from emmer.layout import grids
from emmer.layout.tech import RULES, ROUTING, VIAS

WIDTH = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
SPACE = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}
ENCLOSURE = {  # (layer, rule of its one-direction enclosure) below and above each cut
    "mcon": [("met1", "m1.5")],
    "via": [("met1", "via.5a"), ("met2", "m2.5")],
    "via2": [("met3", "via2.5")],
    "via3": [("met3", "via3.5")],
}


def flat(instance):
    """Rectangles of a via instance at its place, as (layer, x0, y0, x1, y1)."""
    out = []
    for element in instance.native_elements.values():
        (x0, y0), (x1, y1) = element.xy
        out.append((element.layer[0], x0 + instance.xy[0], y0 + instance.xy[1],
                    x1 + instance.xy[0], y1 + instance.xy[1]))
    return out


@pytest.fixture(scope="module")
def uniform():
    return grids.routing_grids()


@pytest.mark.parametrize("lower", ["li1", "met1", "met2", "met3"])
def test_wires_meet_width_and_spacing(uniform, lower):
    grid = uniform[lower]
    vertical = grid.route(mn=[[0, 0], [0, 4]])
    horizontal = grid.route(mn=[[0, 0], [4, 0]])
    for wire in (vertical, horizontal):
        layer = wire.layer[0]
        width = 2 * (wire.hextension if wire is vertical else wire.vextension)
        print(f"{lower} grid: {layer} wire {width} nm on a {ROUTING[layer]['pitch']} nm pitch")
        assert width >= RULES[WIDTH[layer]]
        assert ROUTING[layer]["pitch"] - width >= RULES[SPACE[layer]]


@pytest.mark.parametrize("lower", ["li1", "met1", "met2", "met3"])
def test_via_pads_fit_between_tracks(uniform, lower):
    grid = uniform[lower]
    via = grid.via(mn=[2, 3])
    cut = grids.CUT_ABOVE[lower]
    pads = [r for r in flat(via) if r[0] != cut]
    cuts = [r for r in flat(via) if r[0] == cut]
    assert len(cuts) == 1
    for layer, x0, y0, x1, y1 in pads:
        size = max(x1 - x0, y1 - y0)
        assert ROUTING[layer]["pitch"] - size >= RULES[SPACE[layer]], f"{layer} pads of {cut} collide"
    centre = ((cuts[0][1] + cuts[0][3]) / 2, (cuts[0][2] + cuts[0][4]) / 2)
    assert centre == (grid[2, 3][0], grid[2, 3][1])


@pytest.mark.parametrize("cut", ["mcon", "via", "via2", "via3"])
def test_via_enclosure_meets_rules(cut):
    template = grids.via_template(cut)
    instance = template.generate(params={"width": 3000, "height": 1000})
    rects = flat(instance)
    cuts = [r for r in rects if r[0] == cut]
    assert len(cuts) == template.count({"width": 3000, "height": 1000}) > 1
    for layer, rule in ENCLOSURE[cut]:
        pad = next(r for r in rects if r[0] == layer)
        margin = min(min(c[1] for c in cuts) - pad[1], pad[3] - max(c[3] for c in cuts),
                     min(c[2] for c in cuts) - pad[2], pad[4] - max(c[4] for c in cuts))
        assert margin >= RULES[rule], f"{layer} encloses {cut} by {margin} nm"
    spacing = sorted({c[1] for c in cuts})
    assert spacing[1] - spacing[0] - VIAS[cut]["size"] >= VIAS[cut]["space"]


@pytest.mark.parametrize("cut", ["via", "via2", "via3"])
def test_via_box_too_small_fails(cut):
    size = VIAS[cut]["size"]
    with pytest.raises(ValueError, match="no"):
        grids.via_template(cut).generate(params={"width": size, "height": size})


def test_unknown_grid_fails():
    with pytest.raises(KeyError):
        grids.routing_grid("met5")


def test_placement_grid_rows():
    grid = grids.mos_placement_grid(1280, [1460, 25000], 40000)
    assert grid[0, 0][1] == 1460 and grid[0, 1][1] == 25000 and grid[0, 2][1] == 41460
    assert grid[3, 0][0] == 3 * 1280
