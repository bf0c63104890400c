"""Small-signal parameters from the tables against ngspice"""

import math
import re
import time
import tomllib
from dataclasses import dataclass, replace

import numpy as np
import pytest

from emmer import compensation, devices, model, smallsignal, tablesignal
from emmer.devices import DeviceTableError
from emmer.tablesignal import TableSignalError

# smallsignal's deck drives IBIAS with 1 uA
IBIAS = 1e-6
WORKERS = 4
FIELDS = ("Gm1", "R_o1", "C_o1", "Gm2", "R_o2", "C_gd", "R_CA", "B", "C_X")
C_LOADS = (100e-12, 1e-9)

# A ratio r passes when max(r, 1/r) is at most 1 + tolerance. The sizing holds K_1 at 1.15 and
# K_E at 1.3 where the rows need 1, so an estimate of K may be off by those factors and no more.
K_TOLERANCE = {"K_1": 0.15, "K_E": 0.30}

# K_E goes as 1/Gm1, and Gm2, B, R_CA and the capacitances move K_1 and K_E by about their own
# error, so each is held to 20 %, inside the 30 % of K_E. R_o1 and R_o2 scale T(0), a1, a2 and a3
# alike and cancel to first order in both K, so they are held to 30 %.
TOLERANCE = {"Gm1": 0.20, "R_o1": 0.30, "C_o1": 0.20, "Gm2": 0.20, "R_o2": 0.30, "C_gd": 0.20, "R_CA": 0.20,
             "B": 0.20, "C_X": 0.20}

TYPICAL = ("tt", 27, 1.2)
POINTS = (TYPICAL, ("ss", -40, 1.2), ("sf", -40, 1.2), ("ff", 125, 1.5))
LEAKY = ("fs", 125, 1.5)

MISSES = {
    (("ss", -40, 1.2), "R_o1"): "R_o1 is 31 to 34 % low up to 1 mA, where M19 and M22 have more gds per ampere than "
                                "in ngspice at their estimated VDS, and 4.1 times high at 10 mA, where ngspice has "
                                "M21 in triode",
    (("sf", -40, 1.2), "R_o1"): "R_o1 is 34 to 35 % low up to 1 mA for the same reason as at ss, -40 C, and 12 times "
                                "high at 10 mA, where ngspice has M21 in triode",
    (("ff", 125, 1.5), "R_o1"): "the gate of Mp is so close to VIN at no load and 0.1 mA that ngspice has M20 in "
                                "triode, and R_o1 is 37 and 6 times high there, and 1.3 and 1.9 times at 1 and 10 mA",
    (("sf", -40, 1.2), "Gm1"): "Gm1 is 21 to 24 % high, because ngspice's counts the output conductance of the "
                               "pair at D1 and D2 and each mirror's loss through its cascode, and the estimate "
                               "only the give of X1 and X2",
    (("ff", 125, 1.5), "Gm1"): "I_D1 + I_D2 is larger in ngspice than the 2 I_B of the design currents, and Gm1 is "
                               "11 % low at no load and 18 to 22 % low from 0.1 to 10 mA",
    (("ff", 125, 1.5), "C_gd"): "Mp at 10 mA and VSD 0.5 V lies between the table rows at 0.4 and 0.8 V, and C_gd "
                                "is 68 % high",
}
K_MISSES = {
    ("ff", 125, 1.5): "Gm1 is 11 to 22 % low, so K_E is 1.13 to 1.25 times that of ngspice, which is the unsafe "
                      "side, and K_1 at no load and 1 nF is 16 % low",
}


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    fingers: int

    @property
    def width(self):
        return self.w * self.fingers


def ratio_miss(value, reference, tolerance):
    ratio = value / reference
    return not (ratio > 0 and max(ratio, 1 / ratio) <= 1 + tolerance)


def read_netlist(path):
    """Devices of the regulator netlist, and the bias they set from IBIAS."""
    sized = {}
    pattern = r"^X(M\w+) \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+) W=(\S+) L=(\S+) mult=(\d+) m=\d+$"
    for name, kind, w, l, fingers in re.findall(pattern, path.read_text(), re.MULTILINE):
        sized[name] = Device(kind, float(w), float(l), int(fingers))

    # Take the bias from mirror ratios of devices of one finger size
    def ratio(name, reference):
        device, unit = sized[name], sized[reference]
        assert (device.w, device.l) == (unit.w, unit.l), f"{name} and {reference} differ in finger size"
        return device.fingers / unit.fingers

    bias = {"i_b": IBIAS * ratio("M24", "M23"), "i_ca": IBIAS * ratio("M28", "M23"),
            "i_cascode": IBIAS * ratio("M34", "M23"), "b1": ratio("M29", "M26"), "b2": ratio("M22", "M16")}

    # Leave out the leakage replica MR1 to MR3, which the estimate does not model
    return {name: device for name, device in sized.items() if not name.startswith("MR")}, bias


def k_values(values, c_load, caps):
    coefficients = model.exact(smallsignal.to_params(values, c_load, caps["C_SM"], caps["C_CA"]))
    return {"K_1": compensation.k1(coefficients), "K_E": compensation.ke(coefficients)}


def k_misses(estimated, extracted, caps):
    """K_1 and K_E of the exact model outside their tolerance, at every load and C_L."""
    found = []
    for load, mine, theirs in zip(smallsignal.LOADS, estimated, extracted):
        for c_load in C_LOADS:
            ours, reference = k_values(mine, c_load, caps), k_values(theirs, c_load, caps)
            for figure, tolerance in K_TOLERANCE.items():
                ratio = ours[figure] / reference[figure]
                print(f"  {load * 1e3:g} mA, {c_load * 1e12:g} pF: {figure} {ours[figure]:.3f} against "
                      f"{reference[figure]:.3f}, ratio {ratio:.3f}")
                if ratio_miss(ours[figure], reference[figure], tolerance):
                    found.append((load, c_load, figure, ratio))
    return found


@pytest.fixture(scope="module")
def tables(root):
    return devices.load(root / "build" / "tables" / "sky130_lvt.npz")


@pytest.fixture(scope="module")
def candidate(root):
    return read_netlist(root / "ldo" / "ldo.spice")


@pytest.fixture(scope="module")
def caps(root):
    with open(root / "ldo" / "devices.toml", "rb") as handle:
        entries = tomllib.load(handle)["caps"]
    return {name: entries[name]["c_pf"] * 1e-12 for name in ("C_CA", "C_SM")}


@pytest.fixture(scope="module")
def extracted(root):
    print(f"ngspice: operating points of {root / 'ldo' / 'ldo.spice'} at every corner")
    return smallsignal.extract(root / "ldo" / "ldo.spice", root / "build" / "smallsignal", WORKERS)


def estimate_at(tables, candidate, extracted, point):
    """Table estimate at one point, with the no-load current of Mp that ngspice found there."""
    sized, bias = candidate
    return tablesignal.estimate(tables, sized, **bias, i_l_min={point: extracted[point][0]["I_p"]},
                                points=[point])[point]


def label(point):
    corner, temp, vin = point
    return f"{corner}_{temp}_{vin:g}"


def missed(reason):
    if reason is None:
        return []
    return [pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"listed in tests/misses: {reason}")]


def parameter_cases():
    return [pytest.param(point, name, marks=missed(MISSES.get((point, name))), id=f"{label(point)}-{name}")
            for point in POINTS for name in FIELDS]


def k_cases():
    return [pytest.param(point, marks=missed(K_MISSES.get(point)), id=label(point)) for point in POINTS]


# Against ngspice
@pytest.mark.parametrize("point, name", parameter_cases())
def test_parameter_against_ngspice(tables, candidate, extracted, point, name):
    estimated = estimate_at(tables, candidate, extracted, point)
    outside = []
    for load, mine, theirs in zip(smallsignal.LOADS, estimated, extracted[point]):
        print(f"{label(point)} {load * 1e3:g} mA: {name} {mine[name]:.4g} against {theirs[name]:.4g}, "
              f"ratio {mine[name] / theirs[name]:.3f}")
        if ratio_miss(mine[name], theirs[name], TOLERANCE[name]):
            outside.append(load)
    assert not outside, f"{name} is off by more than {TOLERANCE[name]:.0%} at {outside} A"


@pytest.mark.parametrize("point", k_cases())
def test_k_against_ngspice(tables, candidate, extracted, caps, point):
    print(f"{label(point)}, C_CA {caps['C_CA'] * 1e12:.2f} pF, C_SM {caps['C_SM'] * 1e12:.2f} pF")
    found = k_misses(estimate_at(tables, candidate, extracted, point), extracted[point], caps)
    assert not found, f"K outside its tolerance at {found}"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed in tests/misses: at fs, 125 C, 1.5 V the gate of Mp sits so close to VIN that ngspice has M20 in "
    "triode, and R_o1 from the tables is 162 times that of ngspice at no load and 28 times at 0.1 mA"))
def test_leaky_corner_against_ngspice(tables, candidate, extracted, caps):
    estimated = estimate_at(tables, candidate, extracted, LEAKY)
    for name in FIELDS:
        for mine, theirs in zip(estimated, extracted[LEAKY]):
            assert not ratio_miss(mine[name], theirs[name], TOLERANCE[name]), name
    assert not k_misses(estimated, extracted[LEAKY], caps)


@pytest.mark.parametrize("name, figure", [
    ("Gm1", "K_E"),
    pytest.param("Gm2", "K_1", marks=missed("with Gm2 doubled K_1 moves only 6 % at no load and 1 nF, so the "
                                            "doubled Gm2 is caught at 7 of the 8 points")),
])
def test_doubled_transconductance_fails_the_k_check(tables, candidate, extracted, caps, name, figure):
    estimated = estimate_at(tables, candidate, extracted, TYPICAL)
    assert not k_misses(estimated, extracted[TYPICAL], caps)
    doubled = [{**values, name: 2 * values[name]} for values in estimated]
    print(f"{name} doubled at {label(TYPICAL)}:")
    found = k_misses(doubled, extracted[TYPICAL], caps)
    assert {entry[2] for entry in found} >= {figure}
    assert len({(entry[0], entry[1]) for entry in found if entry[2] == figure}) == len(smallsignal.LOADS) * len(C_LOADS)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed in tests/misses: C_X moves by 9 % at ss, -40 C between the cascode VDS of 0.2 and 0.45 V, through the drain "
    "capacitance of M27 and M35"))
def test_cascode_vds_matters_little(tables, candidate, extracted, monkeypatch):
    # The cascodes and M35 are looked up at a fixed VDS, and 0.2 to 0.45 V must move no parameter by 5 %
    chosen = {point: estimate_at(tables, candidate, extracted, point) for point in POINTS}
    for vds in (0.2, 0.45):
        monkeypatch.setattr(tablesignal, "CASCODE_VDS", vds)
        for point in POINTS:
            for mine, reference in zip(estimate_at(tables, candidate, extracted, point), chosen[point]):
                worst = max(FIELDS, key=lambda name: abs(math.log(mine[name] / reference[name])))
                print(f"cascode VDS {vds:g} V at {label(point)}: largest change {worst} "
                      f"{mine[worst] / reference[worst]:.3f}")
                assert not ratio_miss(mine[worst], reference[worst], 0.05)


# Layout, sharing and speed
def test_layout_matches_extract(tables, candidate, extracted):
    sized, bias = candidate
    sinks = {point: 20e-6 for point in extracted}
    start = time.monotonic()
    estimated = tablesignal.estimate(tables, sized, **bias, i_l_min=sinks)
    print(f"one candidate at {len(estimated)} points in {time.monotonic() - start:.2f} s without a memo")
    assert list(estimated) == list(extracted)
    for point, loads in estimated.items():
        assert len(loads) == len(extracted[point]) == len(tablesignal.LOADS)
        assert all(set(values) == set(extracted[point][0]) for values in loads)
        assert [values["I_p"] for values in loads] == pytest.approx([load + 20e-6 for load in tablesignal.LOADS])


def test_shared_memo_in_either_order(tables, candidate):
    sized, bias = candidate
    sinks = {(corner, temp, vin): 22e-6 for corner in tablesignal.CORNERS for temp in tablesignal.TEMPERATURES
             for vin in tablesignal.VIN}
    # A candidate with a quarter of the committed B1, its output devices cut to match
    quarter = {name: replace(sized[name], fingers=sized[name].fingers // 4) for name in ("M29", "M30")}
    smaller = {**sized, **quarter}
    cases = [(sized, bias["b1"]), (smaller, bias["b1"] / 4)]
    alone = [tablesignal.estimate(tables, chosen, **{**bias, "b1": b1}, i_l_min=sinks) for chosen, b1 in cases]
    assert alone[0][TYPICAL][0]["B"] > 3 * alone[1][TYPICAL][0]["B"]

    # Share one memo between the two candidates, first in one order and then in the other
    for order in ((0, 1), (1, 0)):
        memo = {}
        for index in order:
            chosen, b1 = cases[index]
            start = time.monotonic()
            shared = tablesignal.estimate(tables, chosen, **{**bias, "b1": b1}, i_l_min=sinks, memo=memo)
            print(f"B1 = {b1:g} with a memo of {len(memo)} entries: {time.monotonic() - start:.3f} s")
            assert shared == alone[index]


def test_below_the_table_in_weak_inversion(tables, candidate):
    # Mp at fs, 125 C draws about 13 nA/um near VSG = 0, so a lower density lies below the table
    sized, _ = candidate
    mp = sized["Mp"]
    block = tablesignal._Block(tables, sized, "fs", 125, {})
    (low, vgs_low), _ = block._floor(mp, 0.5, 0.0)
    print(f"lowest density of Mp in the table at fs, 125 C: {low:.3g} A/um at VSG {vgs_low * 1e3:.1f} mV")
    with pytest.raises(DeviceTableError):
        tables.gm_id(mp.model, "fs", 125, mp.l, 0.99 * low, 0.5, width=mp.w)

    # Look up just below and at the lowest point
    at, below = low * mp.width, 0.99 * low * mp.width
    assert block.look("gm_id", "Mp", below, 0.5) == pytest.approx(block.look("gm_id", "Mp", at, 0.5), rel=1e-12)
    assert block.look("cgg", "Mp", below, 0.5) == pytest.approx(block.look("cgg", "Mp", at, 0.5), rel=1e-12)
    assert block.look("gds", "Mp", below, 0.5) == pytest.approx(0.99 * block.look("gds", "Mp", at, 0.5), rel=1e-12)
    assert block.look("vgs", "Mp", below, 0.5) < vgs_low == pytest.approx(block.look("vgs", "Mp", at, 0.5))


# Inputs that must fail
def test_missing_table(tmp_path):
    with pytest.raises(DeviceTableError, match="no transistor table"):
        devices.load(tmp_path / "sky130_lvt.npz")


def test_garbled_table(tmp_path):
    path = tmp_path / "sky130_lvt.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(DeviceTableError, match="not a readable table"):
        devices.load(path)


def test_table_without_pmos(tables, candidate):
    sized, bias = candidate
    with np.load(tables.path) as stored:
        arrays = {key: stored[key] for key in stored.files if not key.startswith("pfet")}
    arrays["devices"] = np.array(["nfet_01v8_lvt"])
    nmos_only = devices.Tables(arrays, "an NMOS-only table")
    with pytest.raises(DeviceTableError, match="no device 'pfet_01v8_lvt'"):
        tablesignal.estimate(nmos_only, sized, **bias, i_l_min={TYPICAL: 20e-6}, points=[TYPICAL])


@pytest.mark.parametrize("name", ["M29", "Mp", "M33"])
def test_missing_device(tables, candidate, name):
    sized, bias = candidate
    fewer = {key: value for key, value in sized.items() if key != name}
    with pytest.raises(TableSignalError, match=rf"lack {name}\b"):
        tablesignal.estimate(tables, fewer, **bias, i_l_min={TYPICAL: 20e-6}, points=[TYPICAL])


@pytest.mark.parametrize("entry, match", [
    ({"w": 5.0, "l": 1.0, "fingers": 1}, "needs model, w, l and fingers"),
    (Device("pfet_01v8_lvt", 1.0, 2.0, 0), "whole number of at least 1"),
    (Device("pfet_01v8_lvt", 1.0, 2.0, 1.0), "whole number of at least 1"),
    (Device("pfet_01v8_lvt", math.nan, 2.0, 1), "M26.w"),
    (Device("pfet_01v8_lvt", 1.0, -2.0, 1), "M26.l"),
])
def test_garbled_device(tables, candidate, entry, match):
    sized, bias = candidate
    with pytest.raises(TableSignalError, match=match):
        tablesignal.estimate(tables, {**sized, "M26": entry}, **bias, i_l_min={TYPICAL: 20e-6}, points=[TYPICAL])


@pytest.mark.parametrize("change, match", [
    ({"w": 2.0}, "finger width"),
    ({"l": 0.6}, "not on the grid"),
    ({"model": "nfet_01v8"}, "no device"),
])
def test_device_off_the_table(tables, candidate, change, match):
    sized, bias = candidate
    with pytest.raises(DeviceTableError, match=match):
        tablesignal.estimate(tables, {**sized, "M26": replace(sized["M26"], **change)}, **bias,
                             i_l_min={TYPICAL: 20e-6}, points=[TYPICAL])


@pytest.mark.parametrize("name, value", [
    ("i_b", 0.0), ("i_b", -1e-15), ("i_ca", math.nan), ("b1", "16"), ("b2", True), ("i_cascode", math.inf),
    ("vref", 0.0),
])
def test_bad_bias(tables, candidate, name, value):
    sized, bias = candidate
    with pytest.raises(TableSignalError, match=name):
        tablesignal.estimate(tables, sized, **{**bias, "vref": 1.0, name: value}, i_l_min={TYPICAL: 20e-6},
                             points=[TYPICAL])


@pytest.mark.parametrize("sinks, match", [
    (20e-6, "must map"),
    ({}, "no minimum load current at tt, 27 C"),
    ({("tt", 27, 1.5): 20e-6}, "no minimum load current at tt, 27 C, VIN 1.2 V"),
    ({TYPICAL: 0.0}, "i_l_min at tt, 27 C"),
    ({TYPICAL: "20 uA"}, "i_l_min at tt, 27 C"),
])
def test_bad_minimum_load(tables, candidate, sinks, match):
    sized, bias = candidate
    with pytest.raises(TableSignalError, match=match):
        tablesignal.estimate(tables, sized, **bias, i_l_min=sinks, points=[TYPICAL])


def test_missing_point_of_the_default_set(tables, candidate):
    sized, bias = candidate
    sinks = {(corner, temp, vin): 20e-6 for corner in tablesignal.CORNERS for temp in tablesignal.TEMPERATURES
             for vin in tablesignal.VIN}
    del sinks[("sf", 125, 1.5)]
    with pytest.raises(TableSignalError, match="sf, 125 C, VIN 1.5 V"):
        tablesignal.estimate(tables, sized, **bias, i_l_min=sinks)


@pytest.mark.parametrize("vin, passes", [(1.05, True), (1.049, False), (2.2, True), (2.201, False)])
def test_dropout_of_mp_within_the_table(tables, candidate, vin, passes):
    # Mp is looked up at VSD = VIN - VREF, which must lie on the table's 0.05 to 1.2 V. It is made ten
    # times wider, so that it can carry 10 mA at 50 mV.
    sized, bias = candidate
    sized = {**sized, "Mp": replace(sized["Mp"], fingers=10 * sized["Mp"].fingers)}
    point = ("tt", 27, vin)
    if passes:
        found = tablesignal.estimate(tables, sized, **bias, i_l_min={point: 20e-6}, points=[point])
        print(f"VIN {vin:g} V: Gm2 at 10 mA {found[point][-1]['Gm2'] * 1e3:.1f} mA/V")
        assert list(found) == [point]
    else:
        with pytest.raises(TableSignalError, match="outside the table"):
            tablesignal.estimate(tables, sized, **bias, i_l_min={point: 20e-6}, points=[point])


def test_unknown_corner(tables, candidate):
    sized, bias = candidate
    point = ("typical", 27, 1.2)
    with pytest.raises(DeviceTableError, match="no corner 'typical'"):
        tablesignal.estimate(tables, sized, **bias, i_l_min={point: 20e-6}, points=[point])
