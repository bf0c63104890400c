"""Crossing run of the regulator"""

import csv
import math
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from emmer import devices, openloop, simulate

LOADS = ("0", "30u", "100u", "300u", "1m", "3m", "10m")
CAPACITORS = ("100p", "220p", "470p", "1n")
VINS = (1.2, 1.35, 1.5)
SWEPT = {"loop": ("load", "cap"), "openloop": ("load", "cap"), "loadstep": ("cap",)}

LOOP_FIGURES = ("pm_deg", "ugf_hz", "gain_db")
OPENLOOP_FIGURES = ("k1", "ke", "fit_residual")
STEP_FIGURES = ("undershoot_mv", "overshoot_mv", "settle_up_us", "settle_down_us")
LOOP_MARK = re.compile(r"^loop point: load (\S+) cload (\S+)[ \t]*$", re.M)
STEP_MARK = re.compile(r"^load step: cload (\S+)[ \t]*$", re.M)
STEP_LOAD = re.compile(r"^iload out 0 (.*?)[ \t]*$", re.M)

# The load-step bench names the figures below 500 pF with this tag and those above without it
STEP_TAG = "_100pf"

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class DeckError(ValueError):
    """A committed bench that no longer has the lines the crossing run rewrites."""


@dataclass
class Point:
    bench: str
    corner: str
    temp: float
    vin: float
    load: str
    cap: str
    figures: dict = field(default_factory=dict)
    failure: str = ""

    @property
    def where(self):
        load = "1 to 10 mA and back" if self.bench == "loadstep" else f"{milli(self.load):g} mA"
        return f"{self.corner}, {self.temp:g} C, VIN {self.vin:g} V, {load}, {pico(self.cap):g} pF"


@dataclass
class Job:
    bench: str
    corner: str
    temp: float
    vin: float
    loads: tuple
    caps: tuple
    deck: str

    @property
    def name(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.bench}_{self.corner}_{temp}_{self.vin:g}v"

    def points(self, failure=""):
        return [Point(self.bench, self.corner, self.temp, self.vin, load, cap, failure=failure)
                for load in self.loads for cap in self.caps]


def value(label):
    match = re.fullmatch(r"(\d+\.?\d*)([munp]?)", label)
    if not match:
        raise ValueError(f"cannot read the value {label!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def milli(label):
    return round(value(label) * 1e3, 9)


def pico(label):
    return round(value(label) * 1e12, 6)


# Deck derivation

def replace_line(deck, pattern, line, bench):
    """The deck with the one line matching pattern replaced by line, keeping its indent."""
    matches = list(re.finditer(rf"^([ \t]*){pattern}[ \t]*$", deck, re.M))
    if len(matches) != 1:
        raise DeckError(f"{bench}: expected one line matching '{pattern}', found {len(matches)}")
    match = matches[0]
    return deck[:match.start()] + match.group(1) + line + deck[match.end():]


def derive(bench, deck, loads=LOADS, caps=CAPACITORS):
    """The bench deck with the crossing grid put into its sweeps and its load capacitor."""
    if "load" in SWEPT[bench]:
        deck = replace_line(deck, r"foreach load \S.*?", f"foreach load {' '.join(loads)}", bench)
    deck = replace_line(deck, r"foreach cap \S.*?", f"foreach cap {' '.join(caps)}", bench)
    return replace_line(deck, r"cload out 0 \S+", f"cload out 0 {caps[0]}", bench)


def kit_lines(netlist, corner, temp, vin):
    return [f".lib {devices.library()} {corner}", f".include {netlist}", f".param vdd={vin:g}", f".temp {temp:g}"]


def with_lines(deck, lines):
    title, _, body = deck.partition("\n")
    return "\n".join([title, *lines, body])


def plan(netlist, benches, corners, temperatures, vins, loads, caps):
    """Every deck of the run, the longest bench first."""
    jobs = []
    for bench in ("loadstep", "loop", "openloop"):
        derived = derive(bench, (Path(benches) / f"{bench}.spice").read_text(), loads, caps)
        bench_loads = tuple(loads) if "load" in SWEPT[bench] else ("",)
        for corner in corners:
            for temp in temperatures:
                for vin in vins:
                    deck = with_lines(derived, kit_lines(netlist, corner, temp, vin))
                    jobs.append(Job(bench, corner, temp, vin, bench_loads, tuple(caps), deck))
    return jobs


# Readers

def sections(mark, text, expected, source):
    """{key: text} after each mark line, whose keys must be the expected ones in order."""
    parts = mark.split(text)
    width = mark.groups + 1
    keys = [tuple(parts[index:index + mark.groups]) for index in range(1, len(parts), width)]
    if keys != list(expected):
        raise simulate.SimulationError(f"{source}: expected the points {list(expected)}, found {keys}")
    return dict(zip(keys, parts[width::width]))


def numbers(text, names, count, source):
    """Floats of the lines 'name = value' under any of the names, which must be count lines in all."""
    pattern = "|".join(re.escape(name) for name in names)
    found = re.findall(rf"^(?:{pattern})\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != count:
        raise simulate.SimulationError(f"{source}: expected {count} line{'s' if count > 1 else ''} "
                                       f"'{' or '.join(names)} = value', found {len(found)}")
    for word in found:
        if not re.fullmatch(simulate.VALUE, word):
            raise simulate.SimulationError(f"{source}: {' or '.join(names)} = {word} is not a number")
    return [float(word) for word in found]


def read_loop(text, job, folder=None):
    points = job.points()
    found = sections(LOOP_MARK, text, [(point.load, point.cap) for point in points], job.name)
    for point in points:
        try:
            point.figures = simulate.values(found[point.load, point.cap], LOOP_FIGURES,
                                            source=f"{job.name} at {point.load}A, {point.cap}F")
        except simulate.SimulationError as error:
            point.failure = str(error)
    return points


def read_openloop(text, job, folder):
    points = job.points()
    for point in points:
        try:
            fit = openloop.fit_point(folder, f"{point.load}A_{point.cap}F")
            figures = {"k1": fit.k1, "ke": fit.ke, "fit_residual": fit.residual}
            if not all(math.isfinite(figure) for figure in figures.values()):
                raise openloop.FitError(f"{point.load}A_{point.cap}F: a figure that is not finite, {figures}")
            point.figures = figures
        except openloop.FitError as error:
            point.failure = f"{job.name}: {error}"
    return points


def read_loadstep(text, job, folder=None):
    points = job.points()
    found = sections(STEP_MARK, text, [(point.cap,) for point in points], job.name)
    for point in points:
        body, source = found[(point.cap,)], f"{job.name} into {point.cap}F"
        try:
            undershoot = numbers(body, ("undershoot_mv", f"undershoot{STEP_TAG}_mv"), 1, source)[0]
            overshoot = numbers(body, ("overshoot_mv", f"overshoot{STEP_TAG}_mv"), 1, source)[0]
            settle = numbers(body, ("settle_us", f"settle{STEP_TAG}_us"), 2, source)

            # Refuse a peak that the bench signed negative
            # The bench makes the figure negative when VOUT moved further the wrong way than the
            # right way, which a largest-value pick would pass over as a small peak.
            if undershoot < 0 or overshoot < 0:
                raise simulate.SimulationError(f"{source}: VOUT moved the wrong way, undershoot {undershoot:g} mV, "
                                               f"overshoot {overshoot:g} mV")
            point.figures = {"undershoot_mv": undershoot, "overshoot_mv": overshoot,
                             "settle_up_us": settle[0], "settle_down_us": settle[1]}
        except simulate.SimulationError as error:
            point.failure = str(error)
    return points


READERS = {"loop": read_loop, "openloop": read_openloop, "loadstep": read_loadstep}


# Runs

def run_job(job, runs):
    """Points of one deck, each with its figures or its failure."""
    folder = Path(runs) / job.name

    # Clear the folder first, so that the fit never reads a file of an earlier run
    shutil.rmtree(folder, ignore_errors=True)
    try:
        text = simulate.run({job.name: job.deck}, folder, workers=1)[job.name]

        # simulate.run gives its only worker the folder worker0
        return READERS[job.bench](text, job, folder / "worker0")
    except simulate.SimulationError as error:
        return job.points(failure=str(error))


def run(netlist, out, workers=None, benches="ldo/benches", corners=None, temperatures=None, vins=None,
        loads=None, caps=None):
    """Every point of the grid in grid order, and the wall time in seconds. None takes the whole axis."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise OSError(f"no netlist at {netlist}")
    unknown = [corner for corner in corners or () if corner not in devices.CORNERS]
    if unknown:
        raise ValueError(f"unknown corner {', '.join(unknown)}, choose from {', '.join(devices.CORNERS)}")
    jobs = plan(netlist, benches, corners or devices.CORNERS, temperatures or devices.TEMPERATURES, vins or VINS,
                loads or LOADS, caps or CAPACITORS)
    workers = workers or len(os.sched_getaffinity(0))
    runs = Path(out) / "runs"
    print(f"crossings: {len(jobs)} decks on {workers} workers in {runs}", flush=True)

    # Run the decks, one ngspice process a worker
    start, points = time.monotonic(), {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, runs): job for job in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            job = futures[future]
            points[job.name] = future.result()
            failed = sum(1 for point in points[job.name] if point.failure)
            print(f"crossings: {done}/{len(jobs)} {job.name} after {time.monotonic() - start:.0f} s"
                  + (f", {failed} points FAILED" if failed else ""), flush=True)
    return [point for job in jobs for point in points[job.name]], time.monotonic() - start


# Report

def worst(points, figure, pick):
    """The point with the least (pick=min) or greatest (pick=max) figure among those that gave it."""
    candidates = [point for point in points if figure in point.figures]
    if not candidates:
        raise ValueError(f"no point gave {figure}")
    return pick(candidates, key=lambda point: point.figures[figure])


WORST = (
    ("least phase margin", "loop", "pm_deg", min, "{:.2f} deg"),
    ("least K_1", "openloop", "k1", min, "{:.3f}"),
    ("largest undershoot", "loadstep", "undershoot_mv", max, "{:.1f} mV"),
    ("largest overshoot", "loadstep", "overshoot_mv", max, "{:.1f} mV"),
)


def report(points, netlist, elapsed, workers, step_load, command):
    failed = [point for point in points if point.failure]
    counts = {bench: sum(1 for point in points if point.bench == bench) for bench in SWEPT}
    corners = [corner for corner in devices.CORNERS if any(point.corner == corner for point in points)]
    temps = sorted({point.temp for point in points})
    vins = sorted({point.vin for point in points})
    loads = dict.fromkeys(point.load for point in points if point.bench != "loadstep")
    caps = dict.fromkeys(point.cap for point in points)
    lines = [
        f"Generated by {command}",
        "",
        f"Crossing run of {netlist}",
        f"Corners {' '.join(corners)} at {', '.join(f'{temp:g}' for temp in temps)} C "
        f"and VIN {', '.join(f'{vin:g}' for vin in vins)} V",
        f"C_L of {', '.join(f'{pico(cap):g}' for cap in caps)} pF",
        f"loop and openloop at loads of {', '.join(f'{milli(load):g}' for load in loads)} mA",
        f"loadstep with iload {step_load}",
        f"{counts['loop']} loop, {counts['openloop']} openloop and {counts['loadstep']} loadstep points, "
        f"{len(failed)} failed",
        f"{elapsed / 60:.1f} min on {workers} workers",
        "",
    ]

    # Worst of each figure
    for title, bench, figure, pick, form in WORST:
        chosen = [point for point in points if point.bench == bench]
        given = sum(1 for point in chosen if figure in point.figures)
        if not chosen or not given:
            lines.append(f"{title:<20} none, {len(chosen)} points ran and none gave a figure")
            continue
        point = worst(chosen, figure, pick)
        share = f" ({given} of {len(chosen)} points gave a figure)" if given < len(chosen) else ""
        lines.append(f"{title:<20} {form.format(point.figures[figure]):>11}  at {point.where}{share}")

    # Failures
    if failed:
        lines += ["", f"FAILED, {len(failed)} points:"]
        lines += [f"  {point.bench} at {point.where}: {point.failure}" for point in failed]
    return "\n".join(lines) + "\n"


def write_tables(points, out):
    """points.csv for loop and openloop, steps.csv for loadstep, one row a point."""
    keys = ("corner", "temp_c", "vin_v", "load_ma", "cload_pf")
    rows = {}
    for point in points:
        if point.bench == "loadstep":
            continue
        row = rows.setdefault((point.corner, point.temp, point.vin, point.load, point.cap), {
            "corner": point.corner, "temp_c": f"{point.temp:g}", "vin_v": f"{point.vin:g}",
            "load_ma": f"{milli(point.load):g}", "cload_pf": f"{pico(point.cap):g}", "failure": ""})
        row.update({name: f"{figure:.6g}" for name, figure in point.figures.items()})
        if point.failure:
            row["failure"] = "; ".join(filter(None, [row["failure"], point.failure]))
    paths = [Path(out) / "points.csv", Path(out) / "steps.csv"]
    with open(paths[0], "w", newline="") as handle:
        writer = csv.DictWriter(handle, [*keys, *LOOP_FIGURES, *OPENLOOP_FIGURES, "failure"], restval="")
        writer.writeheader()
        writer.writerows(rows.values())
    with open(paths[1], "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["corner", "temp_c", "vin_v", "cload_pf", *STEP_FIGURES, "failure"], restval="")
        writer.writeheader()
        for point in points:
            if point.bench == "loadstep":
                writer.writerow({"corner": point.corner, "temp_c": f"{point.temp:g}", "vin_v": f"{point.vin:g}",
                                 "cload_pf": f"{pico(point.cap):g}", "failure": point.failure,
                                 **{name: f"{figure:.6g}" for name, figure in point.figures.items()}})
    return paths


def step_load(benches):
    loads = STEP_LOAD.findall((Path(benches) / "loadstep.spice").read_text())
    if len(loads) != 1:
        raise DeckError(f"loadstep: expected one line 'iload out 0 ...', found {len(loads)}")
    return loads[0]


def crossings(netlist, out, workers=None, benches="ldo/benches", **grid):
    """Run the grid, write report.txt, points.csv and steps.csv into out, and raise if a point failed."""
    workers = workers or len(os.sched_getaffinity(0))
    options = [f"--{name} {' '.join(f'{item:g}' if isinstance(item, (int, float)) else str(item) for item in axis)}"
               for name, axis in grid.items() if axis]
    command = " ".join(["emmer crossings", f"--netlist {netlist}", f"--out {out}", f"--workers {workers}", *options])
    load = step_load(benches)
    points, elapsed = run(netlist, out, workers, benches, **grid)

    # Write the report and the tables
    Path(out).mkdir(parents=True, exist_ok=True)
    text = report(points, netlist, elapsed, workers, load, command)
    path = Path(out) / "report.txt"
    path.write_text(text)
    tables = write_tables(points, out)
    print(text, end="")
    print(f"crossings: wrote {path}, {tables[0]} and {tables[1]}", flush=True)

    failed = sum(1 for point in points if point.failure)
    if failed:
        raise RuntimeError(f"{failed} of {len(points)} points failed, see {path}")
    return points
