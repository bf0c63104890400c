"""Device templates for SKY130"""

import numpy as np
from laygo2.object.template import UserDefinedTemplate

from emmer.layout.shapes import Shapes, cut_array, cut_count
from emmer.layout.tech import CUT_ABOVE, RULES, STACK, VIAS, snap

# The n-well of a pfet row is drawn by the cell, which shares it between rows
MOS_KINDS = {
    "pfet_01v8_lvt": {"implant": "psdm", "threshold": "lvtn"},
    "nfet_01v8_lvt": {"implant": "nsdm", "threshold": "lvtn"},
}
# The project keeps every channel at 0.35 um or longer
MIN_LENGTH_NM = {"pfet_01v8_lvt": 350, "nfet_01v8_lvt": 350}


def mos_geometry(l_nm):
    """Pitches of a finger row: end diffusion, inner diffusion and poly pitch."""
    contact = VIAS["licon1"]["size"]
    gap = RULES["licon.11"]
    end = snap(max(RULES["poly.7"], gap + contact + RULES["licon.5c"]))
    inner = 2 * gap + contact
    return {"end": end, "inner": inner, "pitch": l_nm + inner}


def _oriented(box, vertical):
    """A box given along the long axis (u, v), turned into x and y."""
    u0, v0, u1, v1 = box
    return (v0, u0, v1, u1) if vertical else box


def _cut_line(shapes, layer, low, high, across, enclose, vertical):
    """A centred line of cuts from low to high on the long axis, with its lower edge at across.

    Returns the first and last edge of the line on the long axis.
    """
    spec = VIAS[layer]
    size, space = spec["size"], spec["space"]
    count = cut_count(high - low, size, space, enclose)
    if count == 0:
        raise ValueError(f"no {layer} fits between {low} and {high} nm")
    span = count * size + (count - 1) * space
    start = snap((low + high - span) / 2, up=False)
    for j in range(count):
        u = start + j * (size + space)
        shapes.add(layer, *_oriented((u, across, u + size, across + size), vertical))
    return start, start + span


def _contact_line(shapes, low, high, across, enclose, vertical):
    """Licon, li1 and mcon along one line, and the met1 box that covers them."""
    first, last = _cut_line(shapes, "licon1", low, high, across, enclose, vertical)
    size = VIAS["licon1"]["size"]
    li = (first - RULES["li.5"], across, last + RULES["li.5"], across + size)
    shapes.add("li1", *_oriented(li, vertical))
    first, last = _cut_line(shapes, "mcon", li[0], li[2], across, 0, vertical)
    metal = (first - RULES["m1.5"], across - RULES["m1.4"], last + RULES["m1.5"], across + size + RULES["m1.4"])
    return _oriented(metal, vertical)


def mos_row(kind, fingers, w_nm, l_nm, source_to, drain_to, gate_left):
    """One diffusion strip with a number of gate fingers.

    Columns alternate source, drain, source from the left, so an even finger count
    puts source at both ends. The gate fingers are joined by a contacted poly bar on
    the top edge, whose li1 runs left to x = gate_left. Source met1 columns run up to
    y = source_to and drain columns down to y = drain_to. Everything is in nm with the
    diffusion from (0, 0) to (length, w).
    """
    if kind not in MOS_KINDS:
        raise KeyError(f"unknown device {kind!r}")
    if l_nm < MIN_LENGTH_NM[kind] or l_nm % 5:
        raise ValueError(f"{kind}: L = {l_nm} nm is under {MIN_LENGTH_NM[kind]} nm or off grid")
    if w_nm < 420 or w_nm % 5:
        raise ValueError(f"{kind}: finger width {w_nm} nm is too small or off grid")
    if fingers < 1:
        raise ValueError("a row needs at least one finger")
    spec = MOS_KINDS[kind]
    geometry = mos_geometry(l_nm)
    end, inner, pitch = geometry["end"], geometry["inner"], geometry["pitch"]
    length = 2 * end + fingers * l_nm + (fingers - 1) * inner
    shapes = Shapes()
    pins = {"S": [], "D": []}

    # diffusion, implant and gates
    shapes.add("diff", 0, 0, length, w_nm)
    enclose = RULES["psdm.enc"]
    shapes.add(spec["implant"], -enclose, -enclose, length + enclose, w_nm + enclose)
    bar_y0 = w_nm + RULES["licon.9"] - RULES["licon.8"]
    bar_y1 = bar_y0 + VIAS["licon1"]["size"] + 2 * RULES["licon.8"]
    for i in range(fingers):
        x = end + i * pitch
        shapes.add("poly", x, -RULES["poly.8"], x + l_nm, bar_y0)
    first_gate, last_gate = end, end + (fingers - 1) * pitch + l_nm
    shapes.add("poly", first_gate, bar_y0, last_gate, bar_y1)

    # gate contacts on the poly bar
    cut = VIAS["licon1"]["size"]
    licon_y = bar_y0 + RULES["licon.8"]
    start, stop = _cut_line(shapes, "licon1", first_gate, last_gate, licon_y, RULES["licon.8a"], vertical=False)
    npc = RULES["npc.licon"]
    shapes.add("npc", start - npc, licon_y - npc, stop + npc, licon_y + cut + npc)
    gate_li = shapes.add("li1", gate_left, licon_y, stop + RULES["li.5"], licon_y + cut)

    # source and drain columns
    for k in range(fingers + 1):
        if k == 0:
            x0 = end - RULES["licon.11"] - cut
        else:
            x0 = end + (k - 1) * pitch + l_nm + RULES["licon.11"]
        box = _contact_line(shapes, 0, w_nm, x0, RULES["licon.5c"], vertical=True)
        if k % 2 == 0:
            column = shapes.add("met1", box[0], box[1], box[2], max(box[3], source_to))
            pins["S"].append(column)
        else:
            column = shapes.add("met1", box[0], min(box[1], drain_to), box[2], box[3])
            pins["D"].append(column)

    # threshold implant over every gate
    margin = RULES["lvtn.gate"]
    shapes.add(spec["threshold"], first_gate - margin, -RULES["poly.8"] - margin,
               last_gate + margin, w_nm + margin)
    return shapes, {"length": length, "gate_li": gate_li, **pins}


def tap_strip(kind, x0, y0, x1, y1, margin=0):
    """Contacted tap from x0 to x1 with its implant, li1, mcon and met1.

    (x0, y0, x1, y1) is the tap diffusion. kind is "n" (n-tap in an n-well) or "p".
    Contacts stay a margin away from both ends of the long side. Returns the shapes
    and the met1 box.
    """
    shapes = Shapes()
    implant = "nsdm" if kind == "n" else "psdm"
    shapes.add("tap", x0, y0, x1, y1)
    enclose = RULES["nsdm.enc"]
    shapes.add(implant, x0 - enclose, y0 - enclose, x1 + enclose, y1 + enclose)
    vertical = (y1 - y0) > (x1 - x0)
    low, high = (y0, y1) if vertical else (x0, x1)
    across = snap(((x0 + x1) if vertical else (y0 + y1)) / 2 - VIAS["licon1"]["size"] / 2, up=False)
    metal = _contact_line(shapes, low + margin, high - margin, across, RULES["licon.7"], vertical)
    shapes.add("met1", *metal)
    return shapes, metal


def tap_ring(kind, x0, y0, x1, y1, width=None):
    """Closed tap ring whose inner edge is the box (x0, y0, x1, y1).

    The four sides overlap at the corners, so tap, li1 and met1 each form one ring.
    Returns the shapes and the met1 boxes of the four sides.
    """
    width = width or 290
    shapes = Shapes()
    metals = []
    # bottom and top run over the corners, so no two sides put contacts there
    sides = [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]
    # keep the contacts of the sides clear of those of the corners
    margins = [0, 0, 200, 200]
    for side, margin in zip(sides, margins):
        part, metal = tap_strip(kind, *side, margin=margin)
        shapes.extend(part)
        metals.append(metal)
    # close li1 and met1 at the corners
    for layer in ("li1", "met1"):
        boxes = [r[2:] for r in shapes.rects if r[0] == layer][:4]
        bottom, top, left, right = boxes[0], boxes[1], boxes[2], boxes[3]
        shapes.add(layer, left[0], bottom[1], right[2], bottom[3])
        shapes.add(layer, left[0], top[1], right[2], top[3])
        shapes.add(layer, left[0], bottom[1], left[2], top[3])
        shapes.add(layer, right[0], bottom[1], right[2], top[3])
    return shapes, metals


def via_stack(shapes, bottom, top, x0, y0, x1, y1):
    """Cut arrays and metal pads from one layer up to another over one box."""
    counts = {}
    for layer in STACK[STACK.index(bottom):STACK.index(top)]:
        cut = CUT_ABOVE[layer]
        shapes.add(layer, x0, y0, x1, y1)
        shapes.add(VIAS[cut]["above"], x0, y0, x1, y1)
        counts[cut] = cut_array(shapes, cut, x0, y0, x1, y1)
    return counts


def mim_plate(shapes, x0, y0, side_w, side_l, strip=1200, strip_pitch=9000, cut_space=1800):
    """One cap_mim_m3_1 plate: capm over met3, with via3 to met4 strips on the top plate.

    The met4 over the plate is kept to strips joined by one bar, because the extraction
    counts met4 over met3 as coupling between the plates on top of the MIM device.
    (x0, y0) is the lower left corner of the capm. Returns the met3 and met4 bar boxes.
    """
    if side_w < RULES["capm.1"] or side_l < RULES["capm.1"]:
        raise ValueError(f"MIM plate {side_w} x {side_l} nm is under the capm width rule")
    capm = shapes.add("capm", x0, y0, x0 + side_w, y0 + side_l)
    enclose = RULES["capm.3"]
    bottom = (x0 - enclose, y0 - enclose, x0 + side_w + enclose, y0 + side_l + enclose)
    shapes.add("met3", *bottom)

    # met4 strips with a column of via3 each, joined by a bar along the top edge
    inset = RULES["capm.4"] + 60
    above = VIAS["via3"]["enclose_above"][1]
    count = max(1, (side_w - 2 * inset) // strip_pitch + 1)
    span = (count - 1) * strip_pitch + strip
    start = snap(capm[0] + (side_w - span) / 2, up=False)
    bar = shapes.add("met4", capm[0] + inset - above, capm[3] - inset - strip, capm[2] - inset + above,
                     capm[3] - inset + above)
    for i in range(count):
        left = start + i * strip_pitch
        shapes.add("met4", left, capm[1] + inset - above, left + strip, bar[3])
        cut_array(shapes, "via3", left, capm[1] + inset - above, left + strip, bar[3],
                  enclose=above, space=cut_space)
    return bottom, bar


def as_template(name, build):
    """Wrap a shape builder as a laygo2 template, parameters in, shapes out."""

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        shapes, _ = build(**params)
        return shapes.virtual_instance(name, cellname=name or "unnamed", transform=transform)

    def bbox(params):
        shapes, _ = build(**params)
        box = shapes.bbox()
        return np.array([[box[0], box[1]], [box[2], box[3]]])

    def pins(params):
        return {}

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


TEMPLATES = {
    "pfet_01v8_lvt": as_template("pfet_01v8_lvt", lambda **p: mos_row("pfet_01v8_lvt", **p)),
    "nfet_01v8_lvt": as_template("nfet_01v8_lvt", lambda **p: mos_row("nfet_01v8_lvt", **p)),
    "ntap": as_template("ntap", lambda **p: tap_strip("n", **p)),
    "ptap": as_template("ptap", lambda **p: tap_strip("p", **p)),
    "nring": as_template("nring", lambda **p: tap_ring("n", **p)),
    "pring": as_template("pring", lambda **p: tap_ring("p", **p)),
}
