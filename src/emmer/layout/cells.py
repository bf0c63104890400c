"""Cell generators of the regulator"""

from laygo2.object.database import Design

from emmer import table as devices
from emmer.layout import analog, gds, grids, straps
from emmer.layout.shapes import Shapes, cut_array
from emmer.layout.tech import RULES, VIAS, snap
from emmer.layout.templates import TEMPLATES, mim_plate, mos_geometry, mos_row, tap_ring, tap_strip, via_stack

# Row stack of the pass device, in nm
DRAIN_GAP = 400          # diffusion to drain bus
SOURCE_GAP = 600         # diffusion to source bus
TAP_CLEARANCE = 655      # diffusion to the centre of the tap under the source bus
GATE_STRAP = (-1300, -500)
RING_MARGIN = 700
RING_WIDTH = 290
BUS_GAP = 700            # ring to the met3 buses outside it
STRAP_SPACE = 400


def _um(value_nm):
    return value_nm / 1000.0


def _width_nm(layer, current_ma, temp_c):
    """Least width on a 10 nm step, so that half of it stays on the grid."""
    return 2 * snap(straps.min_width_um(layer, current_ma, temp_c) * 500)


def _pass_rows(design, shapes, spec, per_row, bus_width):
    """Finger rows of the pass device with their met1 buses, taps, gate strap, ring and well."""
    kind = spec["model"]
    l_nm = int(round(spec["l_um"] * 1000))
    finger_nm = int(round(spec["finger_w_um"] * 1000))
    rows = int(spec["rows"])
    geometry = mos_geometry(l_nm)
    row_length = 2 * geometry["end"] + per_row * l_nm + (per_row - 1) * geometry["inner"]

    # rows on a placement grid of two origins a row pair
    source_span = max(2 * TAP_CLEARANCE, bus_width + 2 * SOURCE_GAP)
    drain_span = bus_width + 2 * DRAIN_GAP
    pair_pitch = 2 * finger_nm + source_span + drain_span
    first = bus_width + DRAIN_GAP
    grid = grids.mos_placement_grid(geometry["pitch"], [first, first + 2 * finger_nm + source_span], pair_pitch)
    row_params = {
        "fingers": per_row, "w_nm": finger_nm, "l_nm": l_nm,
        "source_to": finger_nm + SOURCE_GAP + bus_width // 2,
        "drain_to": -DRAIN_GAP - bus_width // 2,
        "gate_left": GATE_STRAP[0] + 200,
    }
    template = TEMPLATES[kind]
    _, row_info = mos_row(kind, **row_params)
    bottoms = []
    for r in range(rows):
        flipped = r % 2 == 1
        instance = template.generate(name=f"row{r}", params=row_params, transform="MX" if flipped else "R0")
        design.place(inst=instance, grid=grid, mn=[0, r])
        y = int(instance.xy[1])
        bottoms.append(y - finger_nm if flipped else y)

    # met1 buses and the n-taps under the source buses
    bus_x0 = row_info["S"][0][0]
    bus_x1 = row_info["S"][-1][2]
    buses = {"D": [], "S": []}
    buses["D"].append(shapes.add("met1", bus_x0, 0, bus_x1, bus_width))
    for r in range(0, rows, 2):
        low, high = bottoms[r] + finger_nm, bottoms[r + 1]
        middle = (low + high) // 2
        buses["S"].append(shapes.add("met1", bus_x0, middle - bus_width // 2, bus_x1, middle + bus_width // 2))
        tap, _ = tap_strip("n", geometry["end"], middle - 145, row_length - geometry["end"], middle + 145)
        shapes.extend(tap)
        top = bottoms[r + 1] + finger_nm
        y0 = top + DRAIN_GAP
        buses["D"].append(shapes.add("met1", bus_x0, y0, bus_x1, y0 + bus_width))
    cell_top = buses["D"][-1][3]

    # gate strap joining every gate bar
    mcon = VIAS["mcon"]["size"]
    for r in range(rows):
        li = row_info["gate_li"]
        y_local = (li[1], li[3])
        if r % 2 == 0:
            y_lo, y_hi = bottoms[r] + y_local[0], bottoms[r] + y_local[1]
        else:
            origin = bottoms[r] + finger_nm
            y_lo, y_hi = origin - y_local[1], origin - y_local[0]
        x = GATE_STRAP[0] + 400
        shapes.add("mcon", x, y_lo, x + mcon, y_hi)
    shapes.add("met1", GATE_STRAP[0], 0, GATE_STRAP[1], cell_top)

    # n-tap ring on VIN, n-well over all
    ring_box = (GATE_STRAP[0] - RING_MARGIN, -RING_MARGIN, row_length + RING_MARGIN, cell_top + RING_MARGIN)
    ring, ring_metal = tap_ring("n", *ring_box, width=RING_WIDTH)
    shapes.extend(ring)
    outer = (ring_box[0] - RING_WIDTH, ring_box[1] - RING_WIDTH, ring_box[2] + RING_WIDTH, ring_box[3] + RING_WIDTH)
    well = RULES["difftap.10"]
    shapes.add("nwell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)

    # widen the top side of the ring where the source straps land on it
    side = ring_metal[1]
    ring_landing = shapes.add("met1", side[0], side[1] - 100, side[2], side[3] + 100)
    return {
        "row_length": row_length, "bus_x0": bus_x0, "bus_x1": bus_x1, "buses": buses,
        "cell_top": cell_top, "outer": outer, "ring_landing": ring_landing,
    }


def _pass_straps(design, shapes, frame, widths, current, bus_current, pairs, temp_c):
    """Met2 straps and met3 and met4 buses of the pass device, with their via arrays and current checks."""
    bus_x0, bus_x1 = frame["bus_x0"], frame["bus_x1"]
    buses, outer, ring_landing = frame["buses"], frame["outer"], frame["ring_landing"]
    bus_width, strap_width, main_bus = widths["met1"], widths["met2"], widths["main"]

    # strap tracks, alternating source and drain, as wide as the row allows
    span = bus_x1 - bus_x0
    pitch = snap(span // (2 * pairs), up=False)
    width = 2 * snap((pitch - STRAP_SPACE) / 2, up=False)
    if width < strap_width:
        raise ValueError(f"met2 straps need {strap_width} nm but only {width} nm fit in the row")
    first_centre = bus_x0 + (span - (2 * pairs - 1) * pitch) // 2
    centres = [snap(first_centre + k * pitch) for k in range(2 * pairs)]
    vin_centre = outer[3] + BUS_GAP + main_bus // 2
    vout_centre = outer[1] - BUS_GAP - main_bus // 2

    # met1 buses and via arrays on a met1 to met2 grid
    landings = buses["S"] + buses["D"] + [ring_landing]
    grid12 = grids.routing_grid(
        "met1", vtracks=centres, htracks=[(b[1] + b[3]) // 2 for b in landings],
        vwidth=[width] * len(centres), hwidth=[b[3] - b[1] for b in landings],
        scope=([0, bus_x1 + pitch], [min(b[1] for b in landings) - 1, ring_landing[3] + 1]))
    report = {"via": [], "via2": [], "via3": []}
    for k in range(len(centres)):
        net = "S" if k % 2 == 0 else "D"
        own = [j for j, bus in enumerate(landings) if bus in buses[net]]
        if net == "S":
            own.append(len(landings) - 1)
        for j in own:
            box = landings[j]
            via = grid12.via(mn=[k, j], params={"width": width, "height": box[3] - box[1], "pads": False})
            design.append(via)
            count = grid12.viamap[k, j].count({"width": width, "height": box[3] - box[1], "pads": False})
            if box is not ring_landing:
                report["via"].append(count)

    # met2 straps and met3 buses on a met2 to met3 grid
    bus_tracks = [vout_centre] + [(b[1] + b[3]) // 2 for b in buses["S"] + buses["D"]] + [vin_centre]
    grid23 = grids.routing_grid(
        "met2", vtracks=centres, htracks=sorted(bus_tracks),
        vwidth=[width] * len(centres), hwidth=[main_bus] * len(bus_tracks),
        scope=([0, bus_x1 + pitch], [vout_centre - main_bus, vin_centre + main_bus]),
        vextension=[main_bus // 2] * len(centres), hextension=[width // 2] * len(bus_tracks))
    rows_y = sorted(bus_tracks)
    vin_j, vout_j = len(rows_y) - 1, 0
    source_low = rows_y.index((buses["S"][0][1] + buses["S"][0][3]) // 2)
    drain_high = rows_y.index((buses["D"][-1][1] + buses["D"][-1][3]) // 2)
    for k in range(len(centres)):
        if k % 2 == 0:
            design.route(grid=grid23, mn=[[k, source_low], [k, vin_j]])
            end = vin_j
        else:
            design.route(grid=grid23, mn=[[k, vout_j], [k, drain_high]])
            end = vout_j
        params = {"width": width, "height": main_bus, "pads": False}
        design.append(grid23.via(mn=[k, end], params=params))
        report["via2"].append(grid23.viamap[k, end].count(params))
    last = len(centres) - 1
    design.route(grid=grid23, mn=[[0, vin_j], [last, vin_j]])
    design.route(grid=grid23, mn=[[0, vout_j], [last, vout_j]])

    # met4 buses over the met3 buses
    main_buses = {}
    for net, centre in (("VIN", vin_centre), ("VOUT", vout_centre)):
        x0, x1 = centres[0] - width // 2, centres[-1] + width // 2
        box = (x0, centre - main_bus // 2, x1, centre + main_bus // 2)
        shapes.add("met4", *box)
        report["via3"].append(cut_array(shapes, "via3", *box))
        main_buses[net] = box

    # check every strap and cut array against its current
    straps.check_width("met1", _um(bus_width), bus_current, temp_c)
    straps.check_width("met2", _um(width), current / pairs, temp_c)
    straps.check_width("met3", _um(main_bus), current, temp_c)
    straps.check_width("met4", _um(main_bus), current, temp_c)
    straps.check_cuts("via", min(report["via"]), bus_current, temp_c)
    straps.check_cuts("via2", min(report["via2"]), current / pairs, temp_c)
    straps.check_cuts("via3", min(report["via3"]), current, temp_c)
    return {"width": width, "report": report, "main_buses": main_buses}


def _pass_pins(shapes, frame, routing):
    """Ports of the pass device: VIN and VOUT on the met4 buses, GATE on a pad over the gate strap."""
    for net, box in routing["main_buses"].items():
        shapes.pin(net, "met4", box)

    # gate pad stacked up to met4
    cell_top = frame["cell_top"]
    gate_pad = (GATE_STRAP[0], cell_top // 2 - 1000, GATE_STRAP[1], cell_top // 2 + 1000)
    via_stack(shapes, "met1", "met4", *gate_pad)
    shapes.pin("GATE", "met4", gate_pad)


def pass_device(table, temp_c=125.0):
    """Design of the pass device ldo_pass, and a summary of its straps."""
    spec = table["pass"]
    rows = int(spec["rows"])
    fingers = devices.pass_fingers(table)
    if fingers % rows:
        raise ValueError(f"{fingers} fingers do not fill {rows} rows")
    per_row = fingers // rows
    if per_row % 2 or rows % 2:
        raise ValueError("rows and fingers a row must be even, so source ends every row and the top bus is a drain bus")
    current = float(spec["i_max_ma"])
    pairs = int(spec.get("strap_pairs", 4))

    # strap and bus widths from the current they carry
    row_current = current / rows
    bus_current = 2 * row_current / pairs
    widths = {
        "met1": max(_width_nm("met1", bus_current, temp_c), 1000),
        "met2": max(_width_nm("met2", current / pairs, temp_c), 1000),
        "main": max(_width_nm("met3", current, temp_c), _width_nm("met4", current, temp_c)),
    }

    # rows, straps and ports in turn
    design = Design(name="ldo_pass", libname="emmer")
    shapes = Shapes()
    frame = _pass_rows(design, shapes, spec, per_row, widths["met1"])
    routing = _pass_straps(design, shapes, frame, widths, current, bus_current, pairs, temp_c)
    _pass_pins(shapes, frame, routing)

    design.append(shapes.virtual_instance("wiring", cellname="ldo_pass_wiring"))
    report = routing["report"]
    summary = {
        "fingers": fingers, "rows": rows, "row_length_um": _um(frame["row_length"]),
        "met1_bus_um": _um(widths["met1"]), "met2_strap_um": _um(routing["width"]),
        "main_bus_um": _um(widths["main"]),
        "min_via": min(report["via"]), "min_via2": min(report["via2"]), "min_via3": min(report["via3"]),
    }
    return design, summary


def mim_capacitor(table):
    """Shapes of the compensation capacitor ldo_cmim, one plate of C = 2 fF/um2 (W + dw)(L + dw)."""
    side = int(round(devices.mim_side_um(table["cmim"]["c_pf"]) * 1000))
    design = Design(name="ldo_cmim", libname="emmer")
    shapes = Shapes()
    bottom, top = mim_plate(shapes, 0, 0, side, side)
    shapes.pin("TOP", "met4", top)

    # bottom plate tab for the BOT port
    tab = shapes.add("met3", bottom[0], bottom[1] - 3000, bottom[2], bottom[1])
    shapes.pin("BOT", "met3", tab)
    design.append(shapes.virtual_instance("plate", cellname="ldo_cmim_plate"))
    return design, {"side_um": _um(side)}


GENERATORS = {"ldo_pass": pass_device, "ldo_cmim": mim_capacitor}
GENERATORS.update({cell: lambda table, cell=cell: analog.block(cell, table) for cell in analog.GROUPS})


def build(cell, table, path):
    if cell not in GENERATORS:
        raise KeyError(f"no generator for cell {cell!r}")
    design, summary = GENERATORS[cell](table)
    gds.write(design, path, cell)
    return summary
