"""Tests of the error-amplifier drive bench"""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from emmer import devices, eadrive, simulate, table
from benchkit import checked, kit_lines, with_lines

# Operating point of M2 and the current of the gate hold, added to a copy of the bench
PULL_UP_PRINT = "  print quiescent_up_ua peak_up_ua up_20mv_ua id2_ua class_ab_ratio\n"
PROBES = """  meas dc m2_source find v(xdut.x2) when vdiff=0
  meas dc m2_drain find v(xdut.d2) when vdiff=0
  meas dc hold_peak find i(vgate) when vdiff=0.1
  meas dc down_at_peak find pull_down when vdiff=0.1
  let m2_vsb_v = m2_source
  let m2_vds_v = m2_drain - m2_source
  let hold_peak_ua = hold_peak * 1e6
  let down_at_peak_ua = down_at_peak * 1e6
  print m2_vsb_v m2_vds_v hold_peak_ua down_at_peak_ua
"""
PROBE_NAMES = ("m2_vsb_v", "m2_vds_v", "hold_peak_ua", "down_at_peak_ua")
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


def changed(deck, old, new):
    if deck.count(old) != 1:
        raise ValueError(f"expected '{old.strip()}' once in the deck, found it {deck.count(old)} times")
    return deck.replace(old, new)


def probes(text, load):
    """Values that the probed copy prints in the pull-up block of one load."""
    parts = eadrive.MARK.split(text)
    for found, direction, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        if (found, direction) == (load, "pull-up"):
            return simulate.values(body, PROBE_NAMES, source=f"probed ea_drive at {load}A")
    raise simulate.SimulationError(f"probed ea_drive: no pull-up block at {load}A")


def table_with_b2(root, folder, b2):
    """The device table of the regulator read back with another B2."""
    text = (root / "ldo" / "devices.toml").read_text()
    text, count = re.subn(r"^b2 = .*$", f"b2 = {b2}", text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"expected one line 'b2 = ...' in the device table, found {count}")
    path = folder / f"devices_b2_{b2}.toml"
    path.write_text(text)
    return table.load(path)


@pytest.fixture(scope="module")
def runs(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ea_drive")
    bench = (root / "ldo" / "benches" / "ea_drive.spice").read_text()
    decks = {"bench": bench, "probed": changed(bench, PULL_UP_PRINT, PULL_UP_PRINT + PROBES)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(checked, with_lines(deck, kit_lines(root)), folder / name, name)
                   for name, deck in decks.items()}
        print(f"started the bench and its probed copy at tt, 27 C, 1.2 V in {folder}")
        yield futures


def output(runs, name):
    text = runs[name].result()
    print(f"{name}: run finished")
    return text


@pytest.fixture(scope="module")
def points(runs):
    return eadrive.read(output(runs, "bench"))


@pytest.fixture(scope="module")
def tables(root):
    return devices.load(root / "build" / "tables" / "sky130_lvt.npz")


# Bench at tt, 27 C, 1.2 V

def test_bench_at_tt(points):
    for load, figures in points.items():
        print(f"{load}A: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))

    # More load needs a lower gate
    assert points["1m"]["gate_v"] > points["10m"]["gate_v"] > 0
    for figures in points.values():
        assert figures["down_ratio"] == pytest.approx(figures["peak_down_ua"] / figures["quiescent_down_ua"], rel=1e-5)
        assert figures["up_ratio"] == pytest.approx(figures["peak_up_ua"] / figures["quiescent_up_ua"], rel=1e-5)
        assert figures["down_ratio"] > 1 and figures["up_ratio"] > 1


def test_probed_copy_prints_the_same_figures(runs, points):
    probed = eadrive.read(output(runs, "probed"))
    assert probed == points


@pytest.mark.parametrize("load", eadrive.LOADS)
def test_hold_supplies_the_difference(runs, points, load):
    # The gate hold carries exactly what M20 and M21 leave over, so the probes are the currents into the gate
    found = probes(output(runs, "probed"), load)
    expected_ua = points[load]["peak_up_ua"] - found["down_at_peak_ua"]
    print(f"{load}A at +100 mV: hold {found['hold_peak_ua']:.4f} uA, M20 - M21 {expected_ua:.4f} uA")
    assert found["hold_peak_ua"] == pytest.approx(expected_ua, abs=2e-3)


@pytest.mark.parametrize("load", eadrive.LOADS)
def test_pull_up_against_weak_inversion(root, runs, points, tables, load):
    parts = table.load(root / "ldo" / "devices.toml")
    b2, m2 = parts["bias"]["b2"], parts["devices"]["M2"]
    figures, found = points[load], probes(output(runs, "probed"), load)

    # gm/ID of M2 from the transistor tables at its own current and voltages
    density = figures["id2_ua"] * 1e-6 / (m2["w_um"] * m2["fingers"])
    gm_id = tables.gm_id(m2["model"], "tt", 27, m2["l_um"], density, found["m2_vds_v"], width=m2["w_um"],
                         vsb=found["m2_vsb_v"])
    predicted = eadrive.predicted_pull_up(figures["id2_ua"], b2, gm_id)
    print(f"{load}A: B2 {b2:g}, I_D2 {figures['id2_ua']:.4f} uA, gm/ID {gm_id:.2f} /V (n {1 / (gm_id * THERMAL_VOLTAGE):.3f}), "
          f"pull-up at +20 mV {figures['up_20mv_ua']:.4f} uA against {predicted:.4f} uA by hand")
    assert eadrive.pull_up_agrees(figures["up_20mv_ua"], predicted)


# Reader of the bench

FIGURES = {
    "1m": {"gate_v": 0.616, "quiescent_down_ua": 0.564, "peak_down_ua": 2.739, "down_ratio": 4.857,
           "quiescent_up_ua": 0.522, "peak_up_ua": 2.850, "up_20mv_ua": 0.824, "id2_ua": 1.038, "up_ratio": 5.459},
    "10m": {"gate_v": 0.254, "quiescent_down_ua": 0.563, "peak_down_ua": 2.721, "down_ratio": 4.836,
            "quiescent_up_ua": 0.525, "peak_up_ua": 2.876, "up_20mv_ua": 0.828, "id2_ua": 1.038, "up_ratio": 5.483},
}


def sample(figures=FIGURES):
    """Bench output with the given figures, in the layout of ea_drive.spice."""
    lines = []
    for load, values in figures.items():
        tag = "1ma" if load == "1m" else "10ma"
        lines += [f"up_zero             =  {values['quiescent_up_ua'] * 1e-6:e}",
                  f"ea drive point: load {load} pull-down", f"gate_{tag}_v = {values['gate_v']:e}"]
        lines += [f"{name} = {values[name]:e}" for name in ("quiescent_down_ua", "peak_down_ua")]
        lines += [f"class_ab_ratio = {values['down_ratio']:e}", f"ea drive point: load {load} pull-up"]
        lines += [f"{name} = {values[name]:e}" for name in ("quiescent_up_ua", "peak_up_ua", "up_20mv_ua", "id2_ua")]
        lines += [f"class_ab_ratio = {values['up_ratio']:e}"]
    return "\n".join(lines) + "\n"


def test_reader_takes_the_sample():
    points = eadrive.read(sample())
    assert points == {load: pytest.approx(values) for load, values in FIGURES.items()}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("peak_down_ua = 2.739000e+00\n", ""),
    lambda text: text.replace("gate_10ma_v = 2.540000e-01\n", ""),
    lambda text: text.replace("class_ab_ratio = 5.483000e+00\n", ""),
    lambda text: text.replace("up_20mv_ua = 8.240000e-01", "up_20mv_ua = 8.24O000e-01"),
    lambda text: text.replace("id2_ua = 1.038000e+00\n", "id2_ua = 1.038000e+00\nid2_ua = 1.040000e+00\n", 1),
    lambda text: text.replace("peak_up_ua = 2.850000e+00", "peak_up_ua = nan"),
    lambda text: text.replace("peak_up_ua = 2.850000e+00", "peak_up_ua = 1e999"),
    lambda text: text.replace("gate_1ma_v = 6.160000e-01", "gate_1ma_v = -inf"),
    lambda text: text.replace("quiescent_down_ua = 5.640000e-01", "quiescent_down_ua = 0"),
    lambda text: text.replace("class_ab_ratio = 4.857000e+00", "class_ab_ratio = -4.857000e+00"),
    lambda text: text.replace("load 10m pull-up", "load 10m pull-down"),
    lambda text: text.replace("load 1m", "load 1mA"),
    lambda text: text[:text.index("ea drive point: load 10m pull-up")],
    lambda text: text[:text.index("class_ab_ratio = 5.483")] + "class_ab_ratio = ",
    lambda text: "",
])
def test_reader_fails_on_missing_or_garbled(change):
    with pytest.raises(simulate.SimulationError):
        eadrive.read(change(sample()))


def test_reader_fails_on_loads_in_the_other_order():
    swapped = {"10m": FIGURES["10m"], "1m": FIGURES["1m"]}
    with pytest.raises(simulate.SimulationError):
        eadrive.read(sample(swapped))


@pytest.mark.parametrize("value, accepted", [(1e-6, True), (0.0, False), (-1e-6, False)])
def test_reader_needs_positive_currents_just_past_zero(value, accepted):
    figures = {load: dict(values) for load, values in FIGURES.items()}
    figures["10m"]["up_20mv_ua"] = value
    if accepted:
        assert eadrive.read(sample(figures))["10m"]["up_20mv_ua"] == pytest.approx(value)
    else:
        with pytest.raises(simulate.SimulationError):
            eadrive.read(sample(figures))


# Weak-inversion estimate and its tolerance

def test_estimate_by_hand():
    # B2 / 2 I_D2 exp(gm/ID V_D) with gm/ID = 25 /V at +20 mV is B2 / 2 e^0.5 uA for 1 uA
    assert eadrive.predicted_pull_up(1.0, 4, 25.0) == pytest.approx(2 * math.exp(0.5), rel=1e-12)
    assert eadrive.predicted_pull_up(1.0, 1, 25.0) == pytest.approx(0.5 * math.exp(0.5), rel=1e-12)
    assert eadrive.predicted_pull_up(1.0, 1, 25.0, vd=-0.02) == pytest.approx(0.5 * math.exp(-0.5), rel=1e-12)


@pytest.mark.parametrize("arguments", [(0.0, 1, 25.0), (1.0, -1, 25.0), (1.0, 1, float("nan")), (float("inf"), 1, 25.0)])
def test_estimate_refuses_bad_inputs(arguments):
    with pytest.raises(ValueError):
        eadrive.predicted_pull_up(*arguments)


@pytest.mark.parametrize("ratio, agrees", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_tolerance_just_past_each_limit(ratio, agrees):
    assert eadrive.pull_up_agrees(2.0 * ratio, 2.0) is agrees


@pytest.mark.parametrize("found, predicted", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_tolerance_refuses_bad_inputs(found, predicted):
    with pytest.raises(ValueError):
        eadrive.pull_up_agrees(found, predicted)


# A made-up bench that leaves out B2 / 2 or swaps V_D must fail the estimate, for B2 read from a table
GM_ID = 25.0
MADE_UP = {
    "as built": lambda b2, id2: 0.96 * b2 / 2 * id2 * math.exp(GM_ID * eadrive.SMALL_VD),
    "B2 / 2 left out": lambda b2, id2: 0.96 * id2 * math.exp(GM_ID * eadrive.SMALL_VD),
    "V_D swapped": lambda b2, id2: 0.96 * b2 / 2 * id2 * math.exp(-GM_ID * eadrive.SMALL_VD),
}


@pytest.mark.parametrize("b2", [1, 4, 6.5])
@pytest.mark.parametrize("case", MADE_UP)
def test_made_up_bench_against_estimate(root, tmp_path, b2, case):
    b2 = table_with_b2(root, tmp_path, b2)["bias"]["b2"]
    figures = {load: dict(values) for load, values in FIGURES.items()}
    for values in figures.values():
        values["up_20mv_ua"] = MADE_UP[case](b2, values["id2_ua"])
    for load, values in eadrive.read(sample(figures)).items():
        predicted = eadrive.predicted_pull_up(values["id2_ua"], b2, GM_ID)
        verdict = eadrive.pull_up_agrees(values["up_20mv_ua"], predicted)
        print(f"B2 {b2:g}, {case}, {load}A: {values['up_20mv_ua']:.4f} uA against {predicted:.4f} uA, agrees {verdict}")
        assert verdict is (case == "as built")
