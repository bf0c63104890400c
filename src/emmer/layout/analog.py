"""Matched device arrays of the analog core"""

from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid

from emmer import blocks
from emmer.layout.shapes import Shapes
from emmer.layout.tech import RULES, VIAS, snap
from emmer.layout.templates import TEMPLATES, mos_geometry, mos_row, tap_ring, tap_strip

# Device groups of each block, bottom to top. A matched group is placed in common
# centroid with a dummy at both ends of every row.
GROUPS = {
    "ldo_ea": [
        {"name": "pair", "devices": ["M1", "M2", "M3", "M4"], "rows": 2, "matched": True},
        {"name": "shunts", "devices": ["M5", "M6"], "rows": 1, "matched": True},
        {"name": "loads", "devices": ["M7", "M8"], "rows": 1, "matched": True},
    ],
    "ldo_b2": [
        {"name": "b2_mirror", "devices": ["M16", "M22"], "rows": 1, "matched": True},
        {"name": "b2_cascode", "devices": ["M15", "M21"], "rows": 1, "matched": True},
        {"name": "mirror_d1", "devices": ["M17", "M13"], "rows": 2, "matched": True},
        {"name": "cascode_d1", "devices": ["M9", "M14"], "rows": 2, "matched": True},
        {"name": "mirror_d2", "devices": ["M18", "M19"], "rows": 2, "matched": True},
        {"name": "cascode_d2", "devices": ["M10", "M20"], "rows": 2, "matched": True},
    ],
    "ldo_b1": [
        {"name": "b1_sink", "devices": ["M28", "M31"], "rows": 1, "matched": True},
        {"name": "b1_sink_cascode", "devices": ["M35", "M36"], "rows": 1, "matched": True},
        {"name": "b1_cascode", "devices": ["M27", "M30"], "rows": 1, "matched": True},
        {"name": "b1_mirror", "devices": ["M26", "M29"], "rows": 1, "matched": True},
    ],
    "ldo_bias": [
        {"name": "nbias", "devices": ["M23", "M24"], "rows": 1, "matched": True},
        {"name": "ncascode", "devices": ["M34"], "rows": 1, "matched": False},
        {"name": "vcn", "devices": ["M12"], "rows": 1, "matched": False},
        {"name": "sink", "devices": ["M32"], "rows": 1, "matched": False},
        {"name": "pbias", "devices": ["M25"], "rows": 1, "matched": False},
        {"name": "pcascode", "devices": ["M11"], "rows": 1, "matched": False},
        {"name": "vcp", "devices": ["M33"], "rows": 1, "matched": False},
    ],
}

# Channel and ring geometry, in nm
ISLAND_SPACE = 900       # finger pitch beyond L
TRACK_FIRST = 800        # diffusion top to the first track
TRACK_PITCH = 520
TRACK_WIDTH = 290
COLUMN_WIDTH = 290
ROW_GAP = 1400           # last track to the next diffusion
STRIP_DROP = 700         # diffusion to the centre of the tap strip below it
STRIP_WIDTH = 290
WELL_GAP = 1400          # extra gap from the nfet channels to the first pfet row
RING_MARGIN = 700
RING_BELOW = 800         # keeps the ring's implant 0.38 um off the tap strip's
RING_WIDTH = 290
SPINE_GAP = 1000         # ring or row to the first spine
SPINE_PITCH = 800
SPINE_WIDTH = 400
SPINE_LEAST = 700        # met3 area of a one-track spine
VIA_REACH = 185          # wire end beyond a via centre


def unit_fingers(group, table):
    """Finger count of each device of a group, finger width and length, all in nm.

    A matched group with an odd unit count draws every unit as two fingers of half
    its width, so that any group can be placed in common centroid.
    """
    specs = [table["devices"][name] for name in group["devices"]]
    shapes = {(spec["model"], spec["w_um"], spec["l_um"]) for spec in specs}
    if len(shapes) != 1:
        raise ValueError(f"group {group['name']} mixes unit devices {sorted(shapes)}")
    model, w_um, l_um = shapes.pop()
    counts = {name: int(spec["fingers"]) for name, spec in zip(group["devices"], specs)}
    split = 2 if group["matched"] and any(count % 2 for count in counts.values()) else 1
    w_nm = int(round(w_um * 1000)) // split
    if w_nm % 5:
        raise ValueError(f"group {group['name']}: finger width {w_nm} nm is off the grid")
    return model, {name: count * split for name, count in counts.items()}, w_nm, int(round(l_um * 1000))


def spread(counts):
    """Devices of a row in an even interleave, each at the ideal spacing of its count."""
    total = sum(counts.values())
    marks = []
    for order, (name, count) in enumerate(counts.items()):
        marks += [((k + 0.5) * total / count, order, name) for k in range(count)]
    return [name for _, _, name in sorted(marks)]


def centroid_rows(counts, rows):
    """Rows of device names with every device's centroid at the array's centre.

    One row is mirrored about its middle, two rows are the same row turned by 180
    degrees. Either needs an even count for every device.
    """
    odd = [name for name, count in counts.items() if count % 2]
    if odd:
        raise ValueError(f"odd finger counts of {odd} cannot be placed in common centroid")
    half = spread({name: count // 2 for name, count in counts.items()})
    if rows == 1:
        return [half + half[::-1]]
    if rows == 2:
        return [half, half[::-1]]
    raise ValueError(f"{rows} rows of a centroid group are not supported")


def arrange(cell, table):
    """Rows of the cell from bottom to top, nfet first, each with a dummy at both ends."""
    rows = []
    for group in GROUPS[cell]:
        model, counts, w_nm, l_nm = unit_fingers(group, table)
        if group["matched"]:
            patterns = centroid_rows(counts, group["rows"])
        else:
            patterns = [[name for name, count in counts.items() for _ in range(count)]]
        for pattern in patterns:
            rows.append({"group": group["name"], "model": model, "w": w_nm, "l": l_nm,
                         "slots": [None] + pattern + [None]})
    return sorted(rows, key=lambda row: row["model"].startswith("pfet"))


def _slot_nets(slot, model):
    """Gate, source and drain net of a finger; a dummy is tied off to its body."""
    rail = blocks.body(model)
    if slot is None:
        return rail, rail, rail
    drain, gate, source = blocks.NETS[slot]
    return gate, source, drain


def _cut(shapes, via, x, y):
    """One cut of a via layer centred on a point."""
    half = VIAS[via]["size"] // 2
    shapes.add(via, x - half, y - half, x + half, y + half)


def _column(shapes, x, y_bottom, y_track):
    """A met1 column from a terminal up to its track, with the via onto the track."""
    half = COLUMN_WIDTH // 2
    shapes.add("met1", x - half, y_bottom, x + half, y_track + VIA_REACH - 25)
    _cut(shapes, "via", x, y_track)


def _landing(shapes, x, y):
    """Met1 pad and via onto a track over a ring side."""
    pad = VIAS["via"]["size"] // 2 + VIAS["via"]["enclose_below"][1]
    shapes.add("met1", x - pad, y - pad, x + pad, y + pad)
    _cut(shapes, "via", x, y)


def place_rows(design, shapes, rows):
    """Fingers of every row, their columns and tracks; returns the tracks of each row."""
    y = 0
    previous = None
    channels = []
    for index, row in enumerate(rows):
        pfet = row["model"].startswith("pfet")
        if previous is not None and pfet and not previous:
            y += WELL_GAP
        previous = pfet
        geometry = mos_geometry(row["l"])
        end, l_nm, w_nm = geometry["end"], row["l"], row["w"]
        if l_nm < 600:
            raise ValueError(f"L = {l_nm} nm leaves no room for the gate column")
        pitch = snap(l_nm + ISLAND_SPACE)
        params = {"fingers": 1, "w_nm": w_nm, "l_nm": l_nm, "source_to": 0, "drain_to": 0, "gate_left": end}
        _, info = mos_row(row["model"], **params)
        grid = PlacementGrid(name=f"row{index}",
                             vgrid=OneDimGrid(name=f"row{index}_x", scope=[0, pitch], elements=[0]),
                             hgrid=OneDimGrid(name=f"row{index}_y", scope=[0, y + 1], elements=[y]))

        # tracks, the body rail nearest the fingers
        nets = [blocks.body(row["model"])]
        for slot in row["slots"]:
            for net in _slot_nets(slot, row["model"]):
                if net not in nets:
                    nets.append(net)
        tracks = {net: y + w_nm + TRACK_FIRST + k * TRACK_PITCH for k, net in enumerate(nets)}
        vias = {net: [] for net in nets}

        # fingers, labels and columns
        gate_li = info["gate_li"]
        mcon = VIAS["mcon"]["size"]
        for k, slot in enumerate(row["slots"]):
            x = k * pitch
            instance = TEMPLATES[row["model"]].generate(name=f"r{index}f{k}", params=params)
            design.place(inst=instance, grid=grid, mn=[k, 0])
            gate_x = x + end + l_nm // 2
            shapes.label(slot or blocks.DUMMY, "text", gate_x, y + w_nm // 2)
            gate, source, drain = _slot_nets(slot, row["model"])
            shapes.add("mcon", gate_x - mcon // 2, y + gate_li[1], gate_x + mcon // 2, y + gate_li[3])
            _column(shapes, gate_x, y + gate_li[1] - RULES["m1.4"], tracks[gate])
            for net, box in ((source, info["S"][0]), (drain, info["D"][0])):
                centre = x + (box[0] + box[2]) // 2
                _column(shapes, centre, y + box[3] - 100, tracks[net])
                vias[net].append(centre)
            vias[gate].append(gate_x)
        # one implant over the whole row, since single-finger islands sit closer than nsdm.1 and psdm.1 allow
        implant = RULES["psdm.enc"]
        shapes.add("psdm" if pfet else "nsdm", -implant, y - implant,
                   (len(row["slots"]) - 1) * pitch + info["length"] + implant, y + w_nm + implant)

        # body tap strip under the row
        kind = "n" if pfet else "p"
        centre = y - STRIP_DROP
        strip, metal = tap_strip(kind, 0, centre - STRIP_WIDTH // 2, (len(row["slots"]) - 1) * pitch + 2 * end + l_nm,
                                 centre + STRIP_WIDTH // 2)
        shapes.extend(strip)
        channels.append({"model": row["model"], "tracks": tracks, "vias": vias, "strip": metal,
                         "right": len(row["slots"]) * pitch, "bottom": y})
        y = max(tracks.values()) + TRACK_WIDTH // 2 + ROW_GAP
    return channels, y - ROW_GAP


def block(cell, table):
    """Design of one block of the analog core and a summary of its rows."""
    if cell not in GROUPS:
        raise KeyError(f"no device groups for cell {cell!r}")
    ports = blocks.BLOCKS[cell]["ports"]
    design = Design(name=cell, libname="emmer")
    shapes = Shapes()
    rows = arrange(cell, table)
    channels, top = place_rows(design, shapes, rows)
    right = max(channel["right"] for channel in channels)

    # n-tap ring on VIN round the pfet rows, inside their n-well
    pfet = [channel for channel in channels if channel["model"].startswith("pfet")]
    outer_left = -RING_MARGIN - RING_WIDTH
    landings = {}
    well = None
    if pfet:
        bottom = pfet[0]["bottom"] - STRIP_DROP - RING_BELOW
        inner = (-RING_MARGIN, bottom, right + RING_MARGIN, top + RING_MARGIN)
        ring, metals = tap_ring("n", *inner, width=RING_WIDTH)
        shapes.extend(ring)
        enclose = RULES["difftap.10"]
        well = (inner[0] - RING_WIDTH - enclose, inner[1] - RING_WIDTH - enclose,
                inner[2] + RING_WIDTH + enclose, inner[3] + RING_WIDTH + enclose)
        shapes.add("nwell", *well)
        landings["VIN"] = (metals[2][0] + metals[2][2]) // 2
        outer_left = well[0] - RING_MARGIN - RING_WIDTH

    # p-tap ring on VSS round everything, spines inside it
    spine_left = (well[2] if well else right + RING_MARGIN) + SPINE_GAP
    spanned = {}
    for channel in channels:
        for net, y in channel["tracks"].items():
            spanned.setdefault(net, []).append(y)
    spined = [net for net in spanned if net in ports or len(spanned[net]) > 1]
    spines = {net: spine_left + SPINE_WIDTH // 2 + k * SPINE_PITCH for k, net in enumerate(spined)}
    missing = [net for net in ports if net not in spines]
    if missing:
        raise ValueError(f"{cell}: ports {missing} reach no device")
    ring_right = spine_left + len(spined) * SPINE_PITCH + RING_MARGIN
    inner = (outer_left + RING_WIDTH, -STRIP_DROP - RING_BELOW, ring_right, top + (2 if pfet else 1) * RING_MARGIN + 600)
    ring, metals = tap_ring("p", *inner, width=RING_WIDTH)
    shapes.extend(ring)
    landings["VSS"] = (metals[2][0] + metals[2][2]) // 2

    # tap strips joined to the ring on their left
    for channel in channels:
        rail = blocks.body(channel["model"])
        metal = channel["strip"]
        shapes.add("met1", landings[rail], metal[1], metal[0] + 10, metal[3])

    # tracks from the first via, or the ring landing of a rail, to the spine
    for channel in channels:
        for net, y in channel["tracks"].items():
            xs = list(channel["vias"][net])
            if net in landings and net == blocks.body(channel["model"]):
                _landing(shapes, landings[net], y)
                xs.append(landings[net])
            if net in spines:
                x = spines[net]
                xs.append(x)
                _cut(shapes, "via2", x, y)
            shapes.add("met2", min(xs) - VIA_REACH, y - TRACK_WIDTH // 2, max(xs) + VIA_REACH, y + TRACK_WIDTH // 2)

    # met3 spines, labelled where they are ports
    for net, x in spines.items():
        ys = spanned[net]
        low, high = min(ys) - VIA_REACH, max(ys) + VIA_REACH
        grow = max(0, SPINE_LEAST - (high - low)) // 2
        box = (x - SPINE_WIDTH // 2, low - grow, x + SPINE_WIDTH // 2, high + grow)
        shapes.add("met3", *box)
        if net in ports:
            shapes.pin(net, "met3", box)

    design.append(shapes.virtual_instance("wiring", cellname=f"{cell}_wiring"))
    fingers = sum(len(row["slots"]) for row in rows)
    return design, {"rows": len(rows), "fingers": fingers, "width_um": (inner[2] - inner[0]) / 1000,
                    "height_um": (inner[3] - inner[1]) / 1000}
