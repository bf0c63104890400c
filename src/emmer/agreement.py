"""The exact model against the loop and openloop benches"""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from emmer import caps, exact, model, openloop, simulate, smallsignal, table

# Least points of the k1 and phase_margin rows and of the crossing run
POINTS = (("sf", -40, 1.2), ("ss", 125, 1.2), ("fs", -40, 1.5), ("ff", -40, 1.5))
LOADS = {"0A_100pF": 100e-12, "0A_1nF": 1e-9}
K1_TOLERANCE = 0.15
PM_TOLERANCE = 5.0

# The model with the regulator's terms switched on one group at a time
MODELS = {"paper": (), "G_F": ("G_F", "tau_F"), "N16": ("tau_16", "Gm1_16"), "all": model.TERMS}

# The loop bench prints pm_deg for its loads and capacitors in this order
LOOP_ORDER = tuple(f"{load}A_{capacitor}F" for load in ("0", "0.1m", "1m", "10m") for capacitor in ("100p", "1n"))

# A signoff configuration of the schematic alone, for scratch copies of the project
SCHEMATIC_CONFIG = """include = "signoff/ldo.limits.toml"
name = "ldo"

[library]
cells = ["ldo"]
layout = "build/gds/{cell}.gds"
schematic = "ldo/{cell}.spice"

[[cell]]
name = "ldo"
layout = ""
ports = "VIN VSS VREF VFB VOUT IBIAS"
"""

CONFIG = SCHEMATIC_CONFIG + """
[[bench]]
name = "loop"
deck = "ldo/benches/loop.spice"

[[bench]]
name = "openloop"
deck = "ldo/benches/openloop.spice"
post = ".venv/bin/python -m emmer.openloop"
"""


class AgreementError(RuntimeError):
    """A bench run or a netlist that gives no figure to compare."""


@dataclass
class Row:
    netlist: str
    point: tuple
    load: str
    bench_k1: float
    bench_pm: float
    models: dict = field(default_factory=dict)  # name: (K_1, phase margin)
    values: dict = field(default_factory=dict)  # the small-signal parameters of the point
    capacitors: tuple = ()  # C_CA and C_SM at the corner

    def misses(self, name="all"):
        """What of the model named misses the bench, as words; empty where both figures agree."""
        k1, margin = self.models[name]
        found = []
        if abs(k1 / self.bench_k1 - 1.0) > K1_TOLERANCE:
            found.append(f"K_1 {k1:.3f} against {self.bench_k1:.3f}")
        if abs(margin - self.bench_pm) > PM_TOLERANCE:
            found.append(f"phase margin {margin:.1f} against {self.bench_pm:.1f} deg")
        return found


def project(root, netlist, folder):
    """A scratch copy of the project that signoff can run the two benches in, on the given netlist."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "ldo" / "benches").mkdir(parents=True)
    (folder / "signoff").mkdir()
    shutil.copy(netlist, folder / "ldo" / "ldo.spice")
    for name in ("loop", "openloop"):
        shutil.copy(Path(root) / "ldo" / "benches" / f"{name}.spice", folder / "ldo" / "benches")
    shutil.copy(Path(root) / "signoff" / "ldo.limits.toml", folder / "signoff")
    (folder / "signoff" / "ldo.toml").write_text(CONFIG)
    (folder / ".venv").symlink_to((Path(root) / ".venv").resolve())
    return folder


def bench(copy, point, out):
    """Phase margin of the loop bench and K_1 of the openloop fit at no load, as signoff runs them."""
    corner, temp, vin = point
    out = Path(out).resolve()
    if shutil.which("signoff") is None:
        raise AgreementError("signoff is not on PATH")
    command = ["signoff", "sim", "signoff/ldo.toml", "loop", "openloop", "--schematic", "--corner", corner,
               "--at", f"temp={temp:g}", "--at", f"vdd={vin:g}", "-j", "1", "--out", str(out)]
    run = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    if run.returncode != 0 and "row" not in run.stdout:
        raise AgreementError(f"signoff sim at {corner}, {temp} C, {vin:g} V exited with {run.returncode}:\n"
                             + "\n".join((run.stdout + run.stderr).splitlines()[-5:]))
    folders = {}
    for name in ("loop", "openloop"):
        found = sorted((out / "spec" / name).glob(f"{corner}_*"))
        if len(found) != 1:
            raise AgreementError(f"signoff sim left {len(found)} run folders of {name} at {corner}, {temp} C, "
                                 f"{vin:g} V in {out}")
        folders[name] = found[0]

    margins = loop_margins(folders["loop"] / "run.log")
    figures = {}
    for load in LOADS:
        fitted = openloop.fit_point(folders["openloop"], load)
        figures[load] = (fitted.k1, margins[load])
    return figures


def loop_margins(log):
    """Phase margin at each point of the loop bench, from its log."""
    log = Path(log)
    if not log.is_file():
        raise AgreementError(f"{log} is missing")
    found = re.findall(r"^pm_deg\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if len(found) != len(LOOP_ORDER):
        raise AgreementError(f"{log}: {len(found)} values of pm_deg where {len(LOOP_ORDER)} are printed")
    garbled = [value for value in found if not re.fullmatch(simulate.VALUE, value)]
    if garbled:
        raise AgreementError(f"{log}: pm_deg = {garbled[0]} is not a number")
    return {point: float(value) for point, value in zip(LOOP_ORDER, found)}


def capacitors(netlist, corner):
    """C_CA and C_SM of the netlist at the cap corner of a process corner, in F."""
    found = {mim.top.upper(): mim for mim in caps.find_mims(Path(netlist).read_text())}
    missing = [node for node in ("CA", "GATE") if node not in found]
    if missing:
        raise AgreementError(f"{netlist}: no MIM capacitor from {' or '.join(missing)} to VOUT")
    values = {}
    for node in ("CA", "GATE"):
        mim = found[node]
        if mim.bottom.upper() != "VOUT" or set(mim.params) != {"w", "l"}:
            raise AgreementError(f"{netlist}: {mim.name} must run from {node} to VOUT with W and L alone")
        values[node] = table.mim_pf(mim.params["w"], mim.params["l"], corner) * 1e-12
    return values["CA"], values["GATE"]


def model_figures(values, c_ca, c_sm, c_load):
    """Fitted K_1 and phase margin of each model at one point. C_CA and C_SM are taken at the corner."""
    figures = {}
    for name, terms in MODELS.items():
        point = smallsignal.to_params(values, c_load, c_sm, c_ca, terms)
        try:
            k1, _ = exact.fitted_k(point)
        except openloop.FitError:
            k1 = float("nan")
        figures[name] = (k1, model.phase_margin(point)[0])
    return figures


def compare(root, netlist, label, folder, workers=None):
    """Rows of the model against the benches at every point of POINTS, on one netlist."""
    folder = Path(folder)
    copy = project(root, netlist, folder / "project")
    extracted = smallsignal.extract(netlist, folder / "smallsignal", workers, points=list(POINTS))

    with ThreadPoolExecutor(max_workers=workers or 1) as pool:
        runs = list(pool.map(lambda point: bench(copy, point, folder / "runs" / "_".join(map(str, point))), POINTS))
    rows = []
    for point, figures in zip(POINTS, runs):
        c_ca, c_sm = capacitors(netlist, point[0])
        for load, c_load in LOADS.items():
            k1, margin = figures[load]
            values = extracted[point][0]
            rows.append(Row(label, point, load, k1, margin, model_figures(values, c_ca, c_sm, c_load), values,
                            (c_ca, c_sm)))
    return rows


def report(rows):
    """The table of rows, and a line for every point where the whole model misses a bench."""
    lines = ["The exact model against the benches, no load: K_1 against the openloop fit, phase margin in deg "
             "against the loop bench",
             f"tolerance {K1_TOLERANCE:.0%} on K_1 and {PM_TOLERANCE:g} deg on the phase margin", "",
             f"  {'netlist':10s} {'point':16s} {'C_L':7s} {'bench':>14s}" + "".join(f" {name:>14s}" for name in MODELS)]
    for row in rows:
        corner, temp, vin = row.point
        where = f"{corner}, {temp} C, {vin:g} V"
        line = f"  {row.netlist:10s} {where:16s} {row.load[3:-1]:7s} {row.bench_k1:7.3f} {row.bench_pm:6.1f}"
        line += "".join(f" {k1:7.3f} {margin:6.1f}" for k1, margin in row.models.values())
        lines.append(line)
    misses = [(row, row.misses()) for row in rows if row.misses()]
    lines.append("")
    for row, found in misses:
        corner, temp, vin = row.point
        lines.append(f"MISS {row.netlist} {corner}, {temp} C, {vin:g} V, {row.load}: " + ", ".join(found))
    lines.append(f"{len(rows) - len(misses)} of {len(rows)} points agree")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m emmer.agreement", description=__doc__)
    parser.add_argument("netlists", nargs="+", help="LABEL=NETLIST")
    parser.add_argument("--root", default=".", help="the project, for its benches and limits")
    parser.add_argument("--out", default="build/agreement")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    rows = []
    for entry in args.netlists:
        label, _, netlist = entry.partition("=")
        if not netlist:
            print(f"agreement: {entry} is not LABEL=NETLIST", file=sys.stderr)
            return 2
        print(f"agreement: {label}, {netlist}, {len(POINTS)} points", flush=True)
        rows += compare(args.root, netlist, label, Path(args.out) / label, args.workers)
    text = report(rows)
    print(text)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "report.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
