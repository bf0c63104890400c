"""Rectangle collector and cut arrays"""

import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from emmer.layout.tech import LAYERS, VIAS, GRID_NM, snap


class Shapes:
    """Rectangles in nm on named layers, turned into laygo2 objects at the end."""

    def __init__(self):
        self.rects = []
        self.pins = {}
        self.texts = []

    def add(self, layer, x0, y0, x1, y1, purpose="drawing"):
        if (layer, purpose) not in LAYERS:
            raise KeyError(f"unknown layer {layer}/{purpose}")
        x0, x1 = sorted((int(round(x0)), int(round(x1))))
        y0, y1 = sorted((int(round(y0)), int(round(y1))))
        for value in (x0, y0, x1, y1):
            if value % GRID_NM:
                raise ValueError(f"{layer} edge {value} nm is off the {GRID_NM} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle {x0},{y0} {x1},{y1}")
        self.rects.append((layer, purpose, x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def pin(self, net, layer, box):
        """A port: pin shape and label on metal, in the top cell."""
        self.pins.setdefault(net, []).append((layer, box))

    def label(self, text, layer, x, y, purpose="drawing"):
        """A text with no pin, such as a device name on the text layer."""
        if (layer, purpose) not in LAYERS:
            raise KeyError(f"unknown layer {layer}/{purpose}")
        self.texts.append((layer, purpose, int(x), int(y), text))

    def extend(self, other, dx=0, dy=0, mirror_y=False):
        for layer, purpose, x0, y0, x1, y1 in other.rects:
            if mirror_y:
                y0, y1 = -y1, -y0
            self.rects.append((layer, purpose, x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        for layer, purpose, x, y, text in other.texts:
            self.texts.append((layer, purpose, x + dx, (-y if mirror_y else y) + dy, text))

    def bbox(self, layers=None):
        boxes = [r[2:] for r in self.rects if layers is None or r[0] in layers]
        if not boxes:
            return None
        boxes = np.array(boxes)
        return (boxes[:, 0].min(), boxes[:, 1].min(), boxes[:, 2].max(), boxes[:, 3].max())

    def virtual_instance(self, name, cellname, xy=(0, 0), transform="R0"):
        elements = {}
        for index, (layer, purpose, x0, y0, x1, y1) in enumerate(self.rects):
            elements[f"r{index}"] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])
        pins = {}
        for net, shapes in self.pins.items():
            for index, (layer, (x0, y0, x1, y1)) in enumerate(shapes):
                key = net if index == 0 else f"{net}_{index}"
                pins[key] = Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net)
                elements[f"pin_{key}"] = pins[key]
        for index, (layer, purpose, x, y, text) in enumerate(self.texts):
            elements[f"t{index}"] = Text(xy=[x, y], layer=[layer, purpose], text=text)
        box = self.bbox() or (0, 0, 0, 0)
        return VirtualInstance(
            name=name,
            libname="emmer",
            cellname=cellname,
            xy=np.array(xy),
            native_elements=elements,
            shape=None,
            pitch=np.array([0, 0]),
            unit_size=np.array([box[2] - box[0], box[3] - box[1]]),
            pins=pins,
            transform=transform,
        )


def cut_count(length, cut, space, enclosure):
    """Cuts that fit in a length with the given enclosure at both ends."""
    room = length - 2 * enclosure
    if room < cut:
        return 0
    return int((room - cut) // (cut + space)) + 1


def cut_array(shapes, via, x0, y0, x1, y1, enclose=None, space=None):
    """Fill the overlap box of two layers with cuts, centred, and return their count.

    The enclosure is taken as the larger of the two layers' one-direction values on
    every side, so the box needs no further margin.
    """
    spec = VIAS[via]
    size = spec["size"]
    space = max(space or 0, spec["space"])
    if enclose is None:
        enclose = max(spec["enclose_below"][1], spec["enclose_above"][1])
    nx = cut_count(x1 - x0, size, space, enclose)
    ny = cut_count(y1 - y0, size, space, enclose)
    if nx == 0 or ny == 0:
        raise ValueError(f"no {via} fits in {x1 - x0} x {y1 - y0} nm")
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    start_x = snap((x0 + x1 - span_x) / 2, up=False)
    start_y = snap((y0 + y1 - span_y) / 2, up=False)
    for i in range(nx):
        for j in range(ny):
            cx = start_x + i * (size + space)
            cy = start_y + j * (size + space)
            shapes.add(via, cx, cy, cx + size, cy + size)
    return nx * ny

