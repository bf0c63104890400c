"""laygo2 design to GDS through klayout.db"""

from pathlib import Path

import klayout.db as kdb
import numpy as np
import laygo2.object.physical as physical
import laygo2.util.transform as transform

from emmer.layout.tech import DBU_UM, LAYERS

LABEL_PURPOSE = "label"


def _rect_box(rect, offset, matrix):
    xy = np.sort(np.asarray(rect.xy), axis=0)
    hext, vext = getattr(rect, "hextension", 0), getattr(rect, "vextension", 0)
    xy = xy + np.array([[-hext, -vext], [hext, vext]])
    xy = offset + xy @ matrix.T
    return kdb.Box(int(xy[:, 0].min()), int(xy[:, 1].min()), int(xy[:, 0].max()), int(xy[:, 1].max()))


def _layer(layout, cache, name, purpose):
    key = (name, purpose)
    if key not in LAYERS:
        raise KeyError(f"layer {name}/{purpose} has no GDS number")
    if key not in cache:
        number, datatype = LAYERS[key]
        cache[key] = layout.layer(number, datatype)
    return cache[key]


def _flatten(obj, offset, matrix, emit):
    if isinstance(obj, physical.Rect):
        emit("rect", obj.layer[0], obj.layer[1], _rect_box(obj, offset, matrix), None)
    elif isinstance(obj, physical.Text):
        point = offset + np.asarray(obj.xy, dtype=float).reshape(-1, 2)[0] @ matrix.T
        emit("text", obj.layer[0], obj.layer[1], point, obj.text)
    elif isinstance(obj, physical.Pin):
        emit("pin", obj.layer[0], "pin", _rect_box(obj, offset, matrix), obj.netname)
    elif isinstance(obj, physical.VirtualInstance):
        inner = transform.Mt(obj.transform)
        shape = (1, 1) if obj.shape is None else tuple(obj.shape)
        for i, j in np.ndindex(shape):
            shift = np.asarray(obj.xy) + np.array([i, j]) * np.asarray(obj.pitch)
            for element in obj.native_elements.values():
                _flatten(element, offset + shift @ matrix.T, matrix @ inner, emit)
    elif isinstance(obj, (physical.Instance, physical.Path)):
        raise TypeError(f"{type(obj).__name__} {obj.name} cannot be written flat")


def write(design, path, cellname):
    """Write a laygo2 design as one flat cell, with every pin labelled on its metal."""
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(cellname)
    cache = {}
    regions = {}

    def emit(kind, name, purpose, box, net):
        if kind == "text":
            point = kdb.Point(int(round(box[0])), int(round(box[1])))
            top.shapes(_layer(layout, cache, name, purpose)).insert(kdb.Text(net, kdb.Trans(point)))
            return
        if kind == "rect":
            regions.setdefault((name, purpose), kdb.Region()).insert(box)
            return
        regions.setdefault((name, "drawing"), kdb.Region()).insert(box)
        regions.setdefault((name, "pin"), kdb.Region()).insert(box)
        label = _layer(layout, cache, name, LABEL_PURPOSE)
        top.shapes(label).insert(kdb.Text(net, kdb.Trans(box.center())))

    for element in design.elements.values():
        _flatten(element, np.array([0, 0]), np.eye(2), emit)

    # merge each layer so abutting rectangles become one polygon
    for (name, purpose), region in regions.items():
        top.shapes(_layer(layout, cache, name, purpose)).insert(region.merged())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout
