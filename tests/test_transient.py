"""Tests of the load-step and start-up benches"""

import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from emmer import simulate
from benchkit import NO_LOAD_OP, checked, kit_lines, read_columns, with_lines

TAGS = {"1n": "", "100p": "_100pf"}
MARK = re.compile(r"^load step: cload (\S+)\s*$", re.M)
LOAD = "pwl(0 1m 20u 1m 21u 10m 120u 10m 121u 1m 220u 1m)"
SWAPPED = "pwl(0 10m 20u 10m 21u 1m 120u 1m 121u 10m 220u 10m)"
BOTH_CAPS = "foreach cap 1n 100p"
STARTUP_TRAN = "tran 10n 100u 0 20n uic\n"

# One cycle with other timing from a pulse source, measured in Python from its waveform
SECOND = """Load step of the regulator, one cycle from a pulse source

vin vin 0 {vdd}
vref vref 0 1.0
ibias 0 ibias 1u
xdut vin 0 vref out out ibias ldo
iload out 0 pulse(1m 10m 5u 1u 1u 59u 200u)
cload out 0 1n

.control
set num_threads=1
set wr_singlescale
tran 5n 130u 0 5n
wrdata second.txt v(out)
.endc
.end
"""
SECOND_EDGES = (5e-6, 65e-6, 130e-6)

def changed(deck, old, new):
    """The deck with one exact piece of text replaced, which must occur once."""
    if deck.count(old) != 1:
        raise ValueError(f"expected '{old.strip()}' once in the deck, found it {deck.count(old)} times")
    return deck.replace(old, new)




def numbers(text, name, count, source):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != count:
        raise simulate.SimulationError(f"{source}: expected {count} lines '{name} = value', found {len(found)}")
    for word in found:
        if not re.fullmatch(simulate.VALUE, word):
            raise simulate.SimulationError(f"{source}: {name} = {word} is not a number")
    return [float(word) for word in found]


def read_steps(text, caps=tuple(TAGS)):
    """{cap: figures} of the load-step bench, for the capacitors in the order the bench runs them."""
    parts = MARK.split(text)
    found = parts[1::2]
    if found != list(caps):
        raise simulate.SimulationError(f"expected the load capacitors {list(caps)}, found {found}")
    steps = {}
    for cap, body in zip(found, parts[2::2]):
        tag, source = TAGS[cap], f"load step into {cap}F"
        settle = numbers(body, f"settle{tag}_us", 2, source)
        steps[cap] = {"undershoot_mv": numbers(body, f"undershoot{tag}_mv", 1, source)[0],
                      "overshoot_mv": numbers(body, f"overshoot{tag}_mv", 1, source)[0],
                      "settle_up_us": settle[0], "settle_down_us": settle[1]}
    return steps


def read_waveform(path):
    """Time and VOUT from a wrdata file with one time column."""
    data = read_columns(path, 2, "time and VOUT")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise simulate.SimulationError(f"{path}: values that are not finite, or time that does not rise")
    return data[:, 0], data[:, 1]


def excursions(time, vout, start, end):
    """Fall below and rise above the value at start, within start to end."""
    inside = (time >= start) & (time <= end)
    before = np.interp(start, time, vout)
    return before - vout[inside].min(), vout[inside].max() - before


def settling(time, vout, start, end):
    """Time from start until VOUT stays within 1 % of its value at end, the crossing interpolated."""
    final = np.interp(end, time, vout)
    band = 0.01 * abs(final)
    inside = (time >= start) & (time <= end)
    span, level = time[inside], vout[inside]
    outside = np.flatnonzero(np.abs(level - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = final + band if level[last] > final else final - band
    share = (edge - level[last]) / (level[last + 1] - level[last])
    return span[last] + share * (span[last + 1] - span[last]) - start


def limits(root, figure):
    rows = tomllib.loads((root / "signoff" / "ldo.limits.toml").read_text())["spec"]
    found = [row for row in rows if row["figure"] == figure]
    if len(found) != 1:
        raise KeyError(f"expected one row for {figure}, found {len(found)}")
    return found[0]


def meets(value, row):
    """The row's verdict on one value, as signoff gives it."""
    if not math.isfinite(value):
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False

    # A lone max met only by a negative value is refused
    return not ("max" in row and "min" not in row and value < 0)


def run_patched_startup(root, folder, patch):
    copy = folder / "copy"
    (copy / "ldo" / "benches").mkdir(parents=True)
    shutil.copy(root / "ldo" / "benches" / "startup.spice", copy / "ldo" / "benches")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    if applied.returncode != 0:
        raise RuntimeError(f"the patch did not apply: {applied.stdout}{applied.stderr}")
    deck = (copy / "ldo" / "benches" / "startup.spice").read_text()
    return checked(with_lines(deck, kit_lines(root)), folder, "startup_fault")


@pytest.fixture(scope="module")
def runs(root, tmp_path_factory):
    """Futures of the kit runs at tt, 27 C, 1.2 V, started together with one folder each."""
    folder = tmp_path_factory.mktemp("transient")
    kit = kit_lines(root)
    benches = root / "ldo" / "benches"
    loadstep = (benches / "loadstep.spice").read_text()
    startup = (benches / "startup.spice").read_text()

    # Prepare every deck
    swapped = changed(changed(loadstep, LOAD, SWAPPED), BOTH_CAPS, "foreach cap 1n")
    startup_from_zero = changed(startup, STARTUP_TRAN, STARTUP_TRAN + "let vout_start = v(out)[0]\n"
                                "let vin_start = v(vin)[0]\nlet time_start = time[0]\n"
                                "print vout_start vin_start time_start\n")
    decks = {"loadstep": loadstep, "swapped": swapped, "second": SECOND,
             "startup": startup_from_zero, "startup_op": NO_LOAD_OP}

    # Start the runs, four at a time
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {name: pool.submit(checked, with_lines(deck, kit), folder / name, name)
                   for name, deck in decks.items()}
        futures["startup_fault"] = pool.submit(run_patched_startup, root, folder / "startup_fault",
                                               root / "tests" / "faults" / "startup_vref_low.patch")
        print(f"started {len(futures)} runs in {folder}")
        yield {name: (future, folder / name) for name, future in futures.items()}


def output(runs, name):
    future, _ = runs[name]
    text = future.result()
    print(f"{name}: run finished")
    return text


@pytest.fixture(scope="module")
def steps(runs):
    return read_steps(output(runs, "loadstep"))


# Load step at tt, 27 C, 1.2 V

def test_load_step_figures_at_tt(steps):
    for cap, figures in steps.items():
        print(f"{cap}F: " + ", ".join(f"{name} {value:.2f}" for name, value in figures.items()))
        assert all(math.isfinite(value) for value in figures.values())
        assert figures["undershoot_mv"] > 0 and figures["overshoot_mv"] > 0
        assert 0 < figures["settle_up_us"] < 50 and 0 < figures["settle_down_us"] < 50


def test_load_step_against_second_simulation(runs, steps):
    output(runs, "second")
    time, vout = read_waveform(runs["second"][1] / "second.txt")
    up, down, end = SECOND_EDGES
    fall_up, rise_up = excursions(time, vout, up, down)
    fall_down, rise_down = excursions(time, vout, down, end)
    second = {"undershoot_mv": fall_up * 1e3, "overshoot_mv": rise_down * 1e3,
              "settle_up_us": settling(time, vout, up, down) * 1e6,
              "settle_down_us": settling(time, vout, down, end) * 1e6}
    bench = steps["1n"]
    for name, value in second.items():
        print(f"{name}: bench {bench[name]:.3f}, second simulation {value:.3f}")
    assert fall_up > rise_up and rise_down > fall_down
    assert bench["undershoot_mv"] == pytest.approx(second["undershoot_mv"], rel=0.01)
    assert bench["overshoot_mv"] == pytest.approx(second["overshoot_mv"], rel=0.01)
    assert bench["settle_up_us"] == pytest.approx(second["settle_up_us"], abs=0.1)
    assert bench["settle_down_us"] == pytest.approx(second["settle_down_us"], abs=0.1)


def test_swapped_edge_fails_undershoot(root, runs, steps):
    swapped = read_steps(output(runs, "swapped"), caps=("1n",))["1n"]
    print(f"load stepping down first: undershoot_mv {swapped['undershoot_mv']:.2f}, "
          f"overshoot_mv {swapped['overshoot_mv']:.2f}")
    assert swapped["undershoot_mv"] < 0 and swapped["overshoot_mv"] < 0

    # The figure is the rise that the real down-step gives, made negative
    assert -swapped["undershoot_mv"] == pytest.approx(steps["1n"]["overshoot_mv"], rel=0.02)
    assert not meets(swapped["undershoot_mv"], limits(root, "loadstep.undershoot_mv"))
    assert not meets(swapped["overshoot_mv"], limits(root, "loadstep.overshoot_mv"))


# Measurement of the bench on a stand-in whose output follows a given waveform

BASE = [(0, 1.0), (20, 1.0), (21, 0.95), (31, 1.0)]
DOWN = [(120, 1.0), (121, 1.05), (131, 1.0), (220, 1.0)]


def stand_in(knots):
    points = " ".join(f"{time:g}u {volts:.6g}" for time, volts in knots)
    return [".subckt ldo VIN VSS VREF VFB VOUT IBIAS", "rbias IBIAS VSS 1k",
            f"vforce VOUT VSS pwl({points})", ".ends ldo", ".param vdd=1.2"]


# Waveforms before the down edge, and the figures worked out by hand (undershoot mV, settling us)
# Each band crossing is at 0.99 or 1.01 V on a straight segment, e.g. 21 + 10 * 0.04 / 0.05 = 29 us.
UP_CASES = {
    "dip": (BASE, 50.0, 9.0),
    "dip then smaller bump": (BASE + [(40, 1.0), (41, 1.03), (51, 1.0)], 50.0, 41 + 10 * 2 / 3 - 20),
    "bump then larger dip": ([(0, 1.0), (20, 1.0), (21, 1.03), (31, 1.0), (40, 1.0), (41, 0.95), (51, 1.0)],
                             50.0, 29.0),
    "dip then larger bump": (BASE + [(40, 1.0), (41, 1.0505), (51, 1.0)], -50.5, 41 + 10 * 0.0405 / 0.0505 - 20),
    "dip then slightly smaller bump": (BASE + [(40, 1.0), (41, 1.0495), (51, 1.0)], 50.0,
                                       41 + 10 * 0.0395 / 0.0495 - 20),
    "swapped edge": ([(0, 1.0), (20, 1.0), (21, 1.05), (31, 1.0)], -50.0, 9.0),
    "just outside the band": (BASE + [(60, 1.0), (65, 1.0105), (70, 1.0)], 50.0, 65 + 5 * 0.0005 / 0.0105 - 20),
    "just inside the band": (BASE + [(60, 1.0), (65, 1.0095), (70, 1.0)], 50.0, 9.0),
    "never outside the band": ([(0, 1.0), (20, 1.0), (21, 0.995), (31, 1.0)], 5.0, 0.0),
}

# Waveforms after the down edge, and the overshoot (mV) and settling (us) by hand
DOWN_CASES = {
    "rise": (DOWN, 50.0, 9.0),
    "rise then smaller fall": ([(120, 1.0), (121, 1.05), (131, 1.0), (140, 1.0), (141, 0.97), (151, 1.0),
                                (220, 1.0)], 50.0, 141 + 10 * 2 / 3 - 120),
    "fall then larger rise": ([(120, 1.0), (121, 0.97), (131, 1.0), (140, 1.0), (141, 1.05), (151, 1.0),
                               (220, 1.0)], 50.0, 149 - 120),
    "rise then larger fall": ([(120, 1.0), (121, 1.03), (131, 1.0), (140, 1.0), (141, 0.95), (151, 1.0),
                               (220, 1.0)], -50.0, 149 - 120),
}


@pytest.fixture(scope="module")
def bench(root):
    return (root / "ldo" / "benches" / "loadstep.spice").read_text()


@pytest.mark.parametrize("case", UP_CASES)
def test_stand_in_up_edge(bench, tmp_path, case):
    knots, undershoot_mv, settle_us = UP_CASES[case]
    steps = read_steps(checked(with_lines(bench, stand_in(knots + DOWN)), tmp_path, "stand_in"))
    for cap, figures in steps.items():
        print(f"{case}, {cap}F: undershoot {figures['undershoot_mv']:.3f} mV against {undershoot_mv:.3f}, "
              f"settling {figures['settle_up_us']:.3f} us against {settle_us:.3f}")
        assert figures["undershoot_mv"] == pytest.approx(undershoot_mv, abs=1e-3)
        assert figures["settle_up_us"] == pytest.approx(settle_us, abs=0.02)
        assert figures["overshoot_mv"] == pytest.approx(50.0, abs=1e-3)
        assert figures["settle_down_us"] == pytest.approx(9.0, abs=0.02)


@pytest.mark.parametrize("case", DOWN_CASES)
def test_stand_in_down_edge(bench, tmp_path, case):
    knots, overshoot_mv, settle_us = DOWN_CASES[case]
    steps = read_steps(checked(with_lines(bench, stand_in(BASE + knots)), tmp_path, "stand_in"))
    for cap, figures in steps.items():
        print(f"{case}, {cap}F: overshoot {figures['overshoot_mv']:.3f} mV against {overshoot_mv:.3f}, "
              f"settling {figures['settle_down_us']:.3f} us against {settle_us:.3f}")
        assert figures["overshoot_mv"] == pytest.approx(overshoot_mv, abs=1e-3)
        assert figures["settle_down_us"] == pytest.approx(settle_us, abs=0.02)


# Readers and helpers

def sample_steps():
    return ("load step: cload 1n\nundershoot_mv = 1.9e+02\novershoot_mv = 1.7e+02\nsettle_us = 1.2e+01\n"
            "settle_us = 1.3e+01\nload step: cload 100p\nundershoot_100pf_mv = 1.8e+02\n"
            "overshoot_100pf_mv = 1.6e+02\nsettle_100pf_us = 1.1e+01\nsettle_100pf_us = 1.4e+01\n")


def test_step_reader_takes_the_sample():
    steps = read_steps(sample_steps())
    assert steps["1n"] == {"undershoot_mv": 190.0, "overshoot_mv": 170.0, "settle_up_us": 12.0, "settle_down_us": 13.0}
    assert steps["100p"]["settle_down_us"] == 14.0


@pytest.mark.parametrize("change", [
    lambda text: text.replace("undershoot_mv = 1.9e+02\n", "", 1),
    lambda text: text.replace("settle_us = 1.3e+01\n", "", 1),
    lambda text: text.replace("settle_us = 1.3e+01\n", "settle_us = 1.3e+01\nsettle_us = 1.5e+01\n", 1),
    lambda text: text.replace("overshoot_100pf_mv = 1.6e+02", "overshoot_100pf_mv = 1.6e+0x", 1),
    lambda text: text.replace("undershoot_mv = 1.9e+02", "undershoot_mv = nan", 1),
    lambda text: text.replace("cload 100p", "cload 1n"),
    lambda text: text[:text.index("load step: cload 100p")],
    lambda text: "",
])
def test_step_reader_fails_on_missing_or_garbled(change):
    with pytest.raises(simulate.SimulationError):
        read_steps(change(sample_steps()))


def write_waveform(path, knots, step=1e-8):
    time = np.arange(0, knots[-1][0] + step / 2, step)
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in
                            zip(time, np.interp(time, [k[0] for k in knots], [k[1] for k in knots]))))


@pytest.mark.parametrize("knots, settle_s", [
    ([(0, 1.0), (1e-6, 0.95), (11e-6, 1.0), (20e-6, 1.0)], 9e-6),
    ([(0, 1.0), (1e-6, 0.95), (11e-6, 1.0), (12e-6, 1.0105), (13e-6, 1.0), (20e-6, 1.0)],
     12e-6 + 1e-6 * 0.0005 / 0.0105),
    ([(0, 1.0), (1e-6, 0.95), (11e-6, 1.0), (12e-6, 1.0095), (13e-6, 1.0), (20e-6, 1.0)], 9e-6),
    ([(0, 1.0), (1e-6, 1.0095), (20e-6, 1.0)], 0.0),
])
def test_settling_by_hand(tmp_path, knots, settle_s):
    write_waveform(tmp_path / "wave.txt", knots)
    time, vout = read_waveform(tmp_path / "wave.txt")
    assert settling(time, vout, 0.0, 20e-6) == pytest.approx(settle_s, abs=1e-10)


def test_excursions_in_both_orders(tmp_path):
    for knots in ([(0, 1.0), (1e-6, 0.95), (2e-6, 1.03), (3e-6, 1.0)], [(0, 1.0), (1e-6, 1.03), (2e-6, 0.95), (3e-6, 1.0)]):
        write_waveform(tmp_path / "wave.txt", knots)
        fall, rise = excursions(*read_waveform(tmp_path / "wave.txt"), 0.0, 3e-6)
        assert fall == pytest.approx(0.05, abs=1e-9) and rise == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("text", ["", "1e-9 1.0\n2e-9 1.0x\n", "1e-9 1.0 3.0\n2e-9 1.0 3.0\n",
                                  "2e-9 1.0\n1e-9 1.0\n", "1e-9 1.0\n2e-9 nan\n"])
def test_waveform_reader_fails_on_garbled(tmp_path, text):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(simulate.SimulationError):
        read_waveform(tmp_path / "wave.txt")


def test_waveform_reader_fails_on_missing(tmp_path):
    with pytest.raises(simulate.SimulationError):
        read_waveform(tmp_path / "none.txt")


@pytest.mark.parametrize("figure, value, verdict", [
    ("loadstep.undershoot_mv", 99.99, True),
    ("loadstep.undershoot_mv", 100.01, False),
    ("loadstep.undershoot_mv", -0.01, False),
    ("loadstep.overshoot_mv", float("nan"), False),
    ("startup.vout_v", 0.9501, True),
    ("startup.vout_v", 0.9499, False),
    ("startup.vout_v", 1.0499, True),
    ("startup.vout_v", 1.0501, False),
])
def test_row_verdict_just_past_each_limit(root, figure, value, verdict):
    assert meets(value, limits(root, figure)) is verdict


def test_row_lookup_fails_on_unknown_figure(root):
    with pytest.raises(KeyError):
        limits(root, "loadstep.no_such_mv")


# Start-up at tt, 27 C, 1.2 V

def test_startup_at_tt(root, runs):
    text = output(runs, "startup")
    vout_v = numbers(text, "vout_v", 1, "startup")[0]
    start = {name: numbers(text, name, 1, "startup")[0] for name in ("vout_start", "vin_start", "time_start")}
    print(f"vout_v {vout_v:.4f} V, first point: {start}")

    # The first point lies within 1 ns of zero, where the ramps have barely begun
    assert 0 <= start["time_start"] < 1e-9
    assert abs(start["vout_start"]) < 1e-3 and abs(start["vin_start"]) < 1e-3
    assert meets(vout_v, limits(root, "startup.vout_v"))


def test_startup_against_operating_point(runs):
    vout_v = numbers(output(runs, "startup"), "vout_v", 1, "startup")[0]
    vout_op = numbers(output(runs, "startup_op"), "vout_op", 1, "operating point")[0]
    print(f"start-up {vout_v:.5f} V, operating point {vout_op:.5f} V")
    assert vout_v == pytest.approx(vout_op, abs=1e-3)


def test_low_reference_fails_startup(root, runs):
    vout_v = numbers(output(runs, "startup_fault"), "vout_v", 1, "startup with VREF at 0.9 V")[0]
    print(f"VREF at 0.9 V: vout_v {vout_v:.4f} V")
    assert vout_v == pytest.approx(0.9, abs=0.01)
    assert not meets(vout_v, limits(root, "startup.vout_v"))
