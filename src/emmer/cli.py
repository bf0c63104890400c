"""Command line of emmer"""

import argparse
import sys

from emmer import blocks, netlist, table

LAID_OUT = ("ldo_pass", "ldo_cmim", *blocks.BLOCKS)
CELLS = LAID_OUT + ("ldo",)


def _netlist(args):
    devices = table.load(args.table)
    for cell in args.cells:
        path = netlist.write(cell, devices, args.out)
        print(f"wrote {path}")


def _layout(args):
    from emmer.layout import cells

    devices = table.load(args.table)
    for cell in args.cells:
        summary = cells.build(cell, devices, f"{args.out}/{cell}.gds")
        details = ", ".join(f"{key} {value}" for key, value in summary.items())
        print(f"wrote {args.out}/{cell}.gds: {details}")


def _paper(args):
    from emmer import paper

    text = paper.run(args.case)
    print(text)
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text + "\n")
        print(f"wrote {args.out}")


def _check_model(args):
    from emmer import checkmodel

    text, passed = checkmodel.run(args.cases, args.folder, args.workers)
    print(text)
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text + "\n")
        print(f"wrote {args.out}")
    if not passed:
        raise RuntimeError("the model and ngspice disagree, see the FAIL lines above")


def _size(args):
    from emmer import report

    text, passed = report.run(args.targets, args.tables, None if args.dry else args.out, args.cache, args.workers)
    print(text)
    if not passed:
        raise RuntimeError("a sizing constraint failed, see the FAIL lines above")


def _op(args):
    from emmer import operating

    points = operating.run(args.netlist, args.table, args.targets, args.tables, args.folder, workers=args.workers)
    command = "emmer op"
    text, flagged = operating.report(points, command)
    print(text)
    if args.doc:
        operating.write_into(args.doc, text)
        print(f"wrote the table into {args.doc}, {flagged} devices differ from the sizing by more than 50 mV")


def _crossings(args):
    from emmer import crossings

    crossings.crossings(args.netlist, args.out, args.workers, corners=args.corners, temperatures=args.temperatures,
                        vins=args.vins)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emmer")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, handler, default_out, cells in (("netlist", _netlist, "ldo", CELLS), ("layout", _layout, "build/gds", LAID_OUT)):
        command = commands.add_parser(name)
        command.add_argument("cells", nargs="*", default=list(cells), help=" ".join(cells))
        command.set_defaults(known=cells)
        command.add_argument("--table", default="ldo/devices.toml")
        command.add_argument("--out", default=default_out)
        command.set_defaults(handler=handler)
    command = commands.add_parser("paper", help="the worked example of Section V against its printed values")
    command.add_argument("case", nargs="?", default="tests/cases/paper_example.toml")
    command.add_argument("--out", help="also write the table to this file")
    command.set_defaults(handler=_paper, cells=[], known=())
    command = commands.add_parser("check-model", help="K_1, K_E and phase margin of the model against ngspice")
    command.add_argument("cases", nargs="+")
    command.add_argument("--folder", default="build/check-model", help="run folders, one a worker")
    command.add_argument("--workers", type=int, help="ngspice processes at once, all cores by default")
    command.add_argument("--out", help="also write the report to this file")
    command.set_defaults(handler=_check_model, cells=[], known=())
    command = commands.add_parser("size", help="device table of the regulator from its targets")
    command.add_argument("targets", nargs="?", default="ldo/targets.toml")
    command.add_argument("--tables", help="transistor tables, build/tables/sky130_lvt.npz by default")
    command.add_argument("--out", default="ldo/devices.toml")
    command.add_argument("--dry", action="store_true", help="check and print, write nothing")
    command.add_argument("--cache", default="build/smallsignal", help="operating points of the netlist, reused")
    command.add_argument("--workers", type=int)
    command.set_defaults(handler=_size, cells=[], known=())
    command = commands.add_parser("op", help="operating point of every device at every corner against the sizing")
    command.add_argument("--netlist", default="ldo/ldo.spice")
    command.add_argument("--table", default="ldo/devices.toml")
    command.add_argument("--targets", default="ldo/targets.toml")
    command.add_argument("--tables", help="transistor tables, build/tables/sky130_lvt.npz by default")
    command.add_argument("--folder", default="build/op")
    command.add_argument("--workers", type=int)
    command.add_argument("--doc", help="write the table into this document between its markers")
    command.set_defaults(handler=_op, cells=[], known=())
    command = commands.add_parser("crossings", help="phase margin, K_1 and load-step peaks over the crossing grid")
    command.add_argument("--netlist", default="ldo/ldo.spice")
    command.add_argument("--out", default="build/crossings", help="report, tables and run folders")
    command.add_argument("--workers", type=int, help="ngspice processes at once, the affinity count by default")
    command.add_argument("--corners", nargs="+", help="a part of the grid, all of it by default")
    command.add_argument("--temperatures", nargs="+", type=float)
    command.add_argument("--vins", nargs="+", type=float)
    command.set_defaults(handler=_crossings, cells=[], known=())
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in args.known]
    if unknown:
        print(f"emmer: unknown cell {', '.join(unknown)}, choose from {', '.join(args.known)}", file=sys.stderr)
        return 1
    try:
        args.handler(args)
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"emmer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
