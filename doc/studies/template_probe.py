"""Probe cells for the MOS and tap templates"""

import argparse
import sys
from pathlib import Path

from laygo2.object.database import Design

from emmer.layout import gds
from emmer.layout.shapes import Shapes
from emmer.layout.templates import mos_row, tap_ring, via_stack

# name, device, fingers, finger width and length in nm
PROBES = [
    ("probe_n", "nfet_01v8_lvt", 6, 1000, 350),
    ("probe_n2", "nfet_01v8_lvt", 3, 5000, 2000),
    ("probe_p", "pfet_01v8_lvt", 4, 420, 350),
    ("probe_p2", "pfet_01v8_lvt", 1, 3000, 500),
]

CONFIG = """kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27
[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 27
[library]
cells = [{cells}]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"
"""


def probe(folder, name, kind, fingers, width, length):
    shapes = Shapes()
    row, info = mos_row(kind, fingers=fingers, w_nm=width, l_nm=length,
                        source_to=width + 1000, drain_to=-1000, gate_left=-1100)
    shapes.extend(row)
    right = max(info["S"][-1][2], info["D"][-1][2])

    # source, drain and gate landings
    source = shapes.add("met1", info["S"][0][0], width + 800, right, width + 1300)
    drain = shapes.add("met1", info["S"][0][0], -1300, right, -800)
    gate = shapes.add("met1", -1100, info["gate_li"][1] - 100, -700, info["gate_li"][3] + 100)
    shapes.add("mcon", -985, info["gate_li"][1], -815, info["gate_li"][3])

    # body ring, and a well for the p devices
    ring, metal = tap_ring("p" if kind.startswith("n") else "n", -2200, -2200, info["length"] + 1200, width + 2200)
    shapes.extend(ring)
    if kind.startswith("p"):
        edge = 290 + 180
        shapes.add("nwell", -2200 - edge, -2200 - edge, info["length"] + 1200 + edge, width + 2200 + edge)

    # ports on met2
    bottom, top = metal[0], metal[1]
    body = (bottom[0] + 1000, bottom[1] - 100, bottom[0] + 2000, bottom[3] + 100)
    via_stack(shapes, "met1", "met2", top[0] + 1000, top[1] - 100, top[0] + 2000, top[3] + 100)
    for net, box in (("S", source), ("D", drain), ("G", gate), ("B", body)):
        via_stack(shapes, "met1", "met2", *box)
        shapes.pin(net, "met2", box)

    design = Design(name=name, libname="probe")
    design.append(shapes.virtual_instance("all", cellname=name))
    gds.write(design, folder / "build" / "gds" / f"{name}.gds", name)
    model = f"sky130_fd_pr__{kind}"
    (folder / "cells" / f"{name}.spice").write_text(
        f"* probe {name}\n.subckt {name} S D G B\n"
        f"X1 D G S B {model} W={width / 1000:g} L={length / 1000:g} m={fingers}\n.ends\n")


def main():
    parser = argparse.ArgumentParser(description="write probe cells and a signoff configuration for them")
    parser.add_argument("folder", type=Path)
    folder = parser.parse_args().folder
    for part in ("build/gds", "cells", "signoff"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    for name, kind, fingers, width, length in PROBES:
        print(f"writing {name}: {kind}, {fingers} x {width} nm, L = {length} nm")
        probe(folder, name, kind, fingers, width, length)
    cells = ", ".join(f'"{p[0]}"' for p in PROBES)
    (folder / "signoff" / "probe.toml").write_text(CONFIG.format(cells=cells))
    print(f"run: cd {folder} && signoff run signoff/probe.toml --only drc,lvs")


if __name__ == "__main__":
    sys.exit(main())
