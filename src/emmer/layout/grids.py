"""Placement and routing grids for laygo2"""

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import UserDefinedTemplate

from emmer.layout.shapes import Shapes, cut_array
from emmer.layout.tech import CUT_ABOVE, ROUTING, STACK, VIAS, snap

# Horizontal and vertical layer of each routing grid, named by its lower layer
GRID_LAYERS = {
    "li1": ("li1", "met1"),
    "met1": ("met2", "met1"),
    "met2": ("met2", "met3"),
    "met3": ("met4", "met3"),
}


def via_box(cut, width=None, height=None):
    """Landing box of a via array; by default the smallest box that holds one cut."""
    spec = VIAS[cut]
    single = spec["size"] + 2 * max(spec["enclose_below"][1], spec["enclose_above"][1])
    return snap(width or single), snap(height or single)


def via_template(cut):
    """Via array centred on the origin, filling a box given by width and height in nm."""

    def build(params):
        params = params or {}
        width, height = via_box(cut, params.get("width"), params.get("height"))
        shapes = Shapes()
        x0, y0 = -(width // 2), -(height // 2)
        x0, y0 = snap(x0, up=False), snap(y0, up=False)
        count = cut_array(shapes, cut, x0, y0, x0 + width, y0 + height)
        if params.get("pads", True):
            shapes.add(VIAS[cut]["below"], x0, y0, x0 + width, y0 + height)
            shapes.add(VIAS[cut]["above"], x0, y0, x0 + width, y0 + height)
        return shapes, count

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        shapes, _ = build(params)
        return shapes.virtual_instance(name, cellname=f"via_{cut}", transform=transform)

    def bbox(params):
        width, height = via_box(cut, (params or {}).get("width"), (params or {}).get("height"))
        return np.array([[-width // 2, -height // 2], [width // 2, height // 2]])

    template = UserDefinedTemplate(bbox_func=bbox, pins_func=lambda params: {}, generate_func=generate,
                                   name=f"via_{cut}")
    template.count = lambda params=None: build(params)[1]
    return template


def mapping(values, dtype=None):
    return CircularMapping(elements=np.array(values, dtype=dtype), dtype=dtype)


def routing_grid(lower, vtracks=None, htracks=None, vwidth=None, hwidth=None, scope=None,
                 vextension=None, hextension=None):
    """Routing grid between a layer and the one above, with its via template at every crossing.

    With no tracks given the grid is uniform at the layer pitch. Otherwise vtracks and
    htracks are track centres in nm inside scope, with one width each. A wire runs
    past its end points by its own half width unless an extension a track is given.
    """
    if lower not in GRID_LAYERS:
        raise KeyError(f"no routing grid above {lower!r}")
    vlayer, hlayer = GRID_LAYERS[lower]
    if vtracks is None:
        pitch_v, pitch_h = ROUTING[vlayer]["pitch"], ROUTING[hlayer]["pitch"]
        vtracks, htracks = [0], [0]
        vwidth, hwidth = [ROUTING[vlayer]["width"]], [ROUTING[hlayer]["width"]]
        scope_v, scope_h = [0, pitch_v], [0, pitch_h]
    else:
        scope_v, scope_h = scope
    cut = CUT_ABOVE[lower]
    template = via_template(cut)
    viamap = CircularMappingArray(
        elements=np.array([[template] * len(htracks)] * len(vtracks), dtype=object), dtype=object)
    return RoutingGrid(
        name=f"route_{lower}",
        vgrid=OneDimGrid(name=f"route_{lower}_x", scope=scope_v, elements=list(vtracks)),
        hgrid=OneDimGrid(name=f"route_{lower}_y", scope=scope_h, elements=list(htracks)),
        vwidth=mapping(vwidth),
        hwidth=mapping(hwidth),
        vextension=mapping(vextension or [w // 2 for w in vwidth]),
        hextension=mapping(hextension or [w // 2 for w in hwidth]),
        vlayer=mapping([[vlayer, "drawing"]] * len(vtracks), dtype=object),
        hlayer=mapping([[hlayer, "drawing"]] * len(htracks), dtype=object),
        pin_vlayer=mapping([[vlayer, "pin"]] * len(vtracks), dtype=object),
        pin_hlayer=mapping([[hlayer, "pin"]] * len(htracks), dtype=object),
        viamap=viamap,
        primary_grid="vertical",
    )


def routing_grids():
    """The uniform grids on li1 and met1 to met4."""
    return {lower: routing_grid(lower) for lower in STACK[:-1]}


def mos_placement_grid(pitch_nm, row_origins, period_nm):
    """Placement grid for MOS rows: a column a poly pitch, rows at the given origins."""
    return PlacementGrid(
        name="mos_rows",
        vgrid=OneDimGrid(name="mos_x", scope=[0, pitch_nm], elements=[0]),
        hgrid=OneDimGrid(name="mos_y", scope=[0, period_nm], elements=list(row_origins)),
    )
