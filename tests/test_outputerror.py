"""Output error from the tables against the predictor and a dc run"""

import math
import tomllib
from dataclasses import replace

import pytest

import benchkit
from emmer import devices, mismatch, outputerror, tablesignal
from emmer.outputerror import OutputErrorError
from emmer.point import Point
from emmer.sizing import candidate_of, from_table, point, read_targets

TYPICAL = ("tt", 27, 1.2)
LOAD = 1e-3
STEP = 1e-3

# M26 and M29 share one gain and carry about 60 % of the variance, so an error e in that gain moves the
# output error by about 0.6 e. 15 % keeps that within the 10 % to which the table estimate is held
# against the predictor, and a factor of 2 fails by far.
GAIN_TOLERANCE = 0.15
TERM_TOLERANCE = 0.15
TOTAL_TOLERANCE = 0.10
LARGEST = ("M26", "M29", "M28", "M22", "M16")


def agrees(value, reference, tolerance):
    """Same sign, and the ratio within 1 + tolerance either way."""
    ratio = value / reference
    return ratio > 0 and max(ratio, 1 / ratio) <= 1 + tolerance


def term_misses(terms, prediction, names, tolerance=TERM_TOLERANCE):
    """Names whose table term lies outside the tolerance of the predictor's sigma at VOUT."""
    predicted = {item.device.name: item.sigma for item in prediction.contributors}
    return [name for name in names if not agrees(terms[name], predicted[name], tolerance)]


@pytest.fixture(scope="module")
def tables(root):
    return devices.load(root / "build" / "tables" / "sky130_lvt.npz")


@pytest.fixture(scope="module")
def design(root):
    parts = tomllib.loads((root / "ldo" / "devices.toml").read_text())
    return read_targets(root / "ldo" / "targets.toml"), candidate_of(parts), from_table(parts), parts


@pytest.fixture(scope="module")
def here(tables, design):
    targets, candidate, sized, _ = design
    return point(tables, targets, candidate, sized, *TYPICAL)


@pytest.fixture(scope="module")
def coefficients():
    return outputerror.coefficients()


@pytest.fixture(scope="module")
def signal(tables, design, here):
    targets, candidate, sized, _ = design
    bias = targets["bias"]
    found = tablesignal.estimate(tables, sized, bias["i_b"], candidate.i_ca, candidate.b1, candidate.b2,
                                 {TYPICAL: here.sink(0.0)}, i_cascode=bias["i_cascode"],
                                 vref=targets["spec"]["vref"], points=[TYPICAL])
    return found[TYPICAL][tablesignal.LOADS.index(LOAD)]


@pytest.fixture(scope="module")
def c_ca(design):
    return design[3]["caps"]["C_CA"]["c_pf"] * 1e-12


@pytest.fixture(scope="module")
def r13_gain(signal, c_ca):
    tau = outputerror.fast_path_time(signal, c_ca)
    gain = outputerror.ca_gain(signal, c_ca)
    print(f"R13 at tt, 27 C, 1.2 V: B {signal['B']:.3g}, C_CA {c_ca * 1e12:.2f} pF, C_X {signal['C_X'] * 1e12:.3f} pF, "
          f"R_CA {signal['R_CA'] / 1e3:.1f} kohm, tau {tau * 1e6:.3f} us, Gm1 {signal['Gm1'] * 1e6:.2f} uA/V, "
          f"gain {gain:.4f}")
    return gain


@pytest.fixture(scope="module")
def prediction(root, tmp_path_factory):
    print("mismatch: prediction at tt, 27 C, 1.2 V, 1 mA")
    return mismatch.predict(root / "ldo" / "ldo.spice", tmp_path_factory.mktemp("predict"))


@pytest.fixture(scope="module")
def shifted(root, tmp_path_factory):
    """VOUT of the committed netlist, and of copies with 0 and 1 mV in series with the gate of M26."""
    folder = tmp_path_factory.mktemp("gate")
    netlist = root / "ldo" / "ldo.spice"
    found = {"original": benchkit.loaded_vout(root, folder, "original", netlist, LOAD)}
    for name, volts in (("zero", 0.0), ("step", STEP)):
        copy = folder / f"ldo_{name}.spice"
        copy.write_text(benchkit.with_gate_source(netlist.read_text(), "M26", volts))
        found[name] = benchkit.loaded_vout(root, folder, name, copy, LOAD)
        print(f"dc run, {volts * 1e3:g} mV in the gate of M26: VOUT {found[name]:.9f} V")
    print(f"dc run, committed netlist: VOUT {found['original']:.9f} V")
    return found


@pytest.fixture(scope="module")
def measured(shifted):
    return (shifted["step"] - shifted["original"]) / STEP


def threshold_sensitivity(prediction, name):
    entry = {item.device.name: item for item in prediction.contributors}[name]
    return abs(entry.gain) * entry.equivalent


# The check itself
def test_agrees_at_the_limit():
    assert agrees(1.149, 1.0, 0.15) and agrees(1 / 1.149, 1.0, 0.15)
    assert not agrees(1.151, 1.0, 0.15) and not agrees(1 / 1.151, 1.0, 0.15)
    assert agrees(-1.1, -1.0, 0.15) and not agrees(-1.0, 1.0, 0.15) and not agrees(1.0, -1.0, 0.15)
    assert not agrees(2.0, 1.0, GAIN_TOLERANCE) and not agrees(0.5, 1.0, GAIN_TOLERANCE)
    assert not agrees(math.nan, 1.0, 0.15)
    with pytest.raises(ZeroDivisionError):
        agrees(1.0, 0.0, 0.15)


# Design review R13 at tt, 27 C, 1.2 V, 1 mA
def test_the_edit_leaves_the_netlist_alone(shifted):
    # Each op converges to about 1e-12 V, far below the 0.8 mV that the step gives
    assert shifted["zero"] == pytest.approx(shifted["original"], abs=1e-9)


def test_r13_gain_against_a_source_in_the_gate(r13_gain, measured):
    # The source raises the gate of M26 by 1 mV. M28 holds its current, so CA falls by 1 mV, M29 puts
    # gm29 x 1 mV more into N16, M22 pulls GATE down, and the loop settles with VOUT above VREF.
    print(f"M26: R13 gain {r13_gain:.4f}, dc run {measured:.4f} mV/mV, ratio {r13_gain / measured:.3f}")
    assert measured > 0
    assert agrees(r13_gain, measured, GAIN_TOLERANCE)


def test_swapped_sign_fails(r13_gain, measured):
    assert not agrees(-r13_gain, measured, GAIN_TOLERANCE)


def test_estimate_gain_against_a_source_in_the_gate(here, measured):
    gain = outputerror.gains(here)[0]["M26"]
    print(f"M26: table estimate {gain:.4f}, dc run {measured:.4f} mV/mV, ratio {gain / measured:.3f}")
    assert agrees(gain, measured, GAIN_TOLERANCE)
    assert not agrees(2 * gain, measured, GAIN_TOLERANCE) and not agrees(gain / 2, measured, GAIN_TOLERANCE)


def test_r13_gain_against_the_predictor_gain(r13_gain, prediction):
    gain = abs({item.device.name: item for item in prediction.contributors}["M26"].gain)
    print(f"M26: R13 gain {r13_gain:.4f}, predictor's gate gain {gain:.4f}, ratio {r13_gain / gain:.3f}")
    assert agrees(r13_gain, gain, GAIN_TOLERANCE)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed in tests/misses: R13's gain B / (Gm1 R_CA) leaves out the cascode degeneration of M29, "
    "1 + gds29 / (gm30 + gmbs30), which the table estimate holds (1.17 from the tables, 1.13 in ngspice), and "
    "its Gm1 has the give of X1 and X2, which the estimate of the output error leaves out"))
def test_r13_gain_against_the_estimate(here, coefficients, r13_gain):
    sigma_vt = coefficients[here.sized["M26"].model] / math.sqrt(
        here.sized["M26"].w * here.sized["M26"].fingers * here.sized["M26"].l)
    sensitivity = outputerror.estimate(here, coefficients)[1]["M26"] / sigma_vt
    print(f"M26: R13 gain {r13_gain:.4f}, table estimate per volt of threshold {sensitivity:.4f}, "
          f"ratio {r13_gain / sensitivity:.3f}")
    assert agrees(r13_gain, sensitivity, GAIN_TOLERANCE)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed in tests/misses: R13's gain is a gain from the gate, and in the kit's model a threshold shift moves "
    "the current of M26 by only 0.876 of the same step on the gate"))
def test_r13_gain_against_the_predictor_threshold(r13_gain, prediction):
    sensitivity = threshold_sensitivity(prediction, "M26")
    print(f"M26: R13 gain {r13_gain:.4f}, predictor per volt of threshold {sensitivity:.4f}, "
          f"ratio {r13_gain / sensitivity:.3f}")
    assert agrees(r13_gain, sensitivity, GAIN_TOLERANCE)


# Table estimate against the predictor
def test_output_error_against_the_predictor(here, coefficients, prediction):
    error, terms = outputerror.estimate(here, coefficients)
    print(f"3 sigma at tt, 27 C, 1.2 V: table estimate {error * 1e3:.2f} mV, predictor {3 * prediction.sigma * 1e3:.2f} mV "
          f"(mean {prediction.mean * 1e3:.2f} mV, |mean| + 3 sigma {prediction.worst * 1e3:.2f} mV)")
    for name in sorted(terms, key=terms.get, reverse=True)[:8]:
        print(f"  {name:4s} {terms[name] * 1e3:.3f} mV")
    assert agrees(error, 3 * prediction.sigma, TOTAL_TOLERANCE)


def test_largest_terms_named(prediction):
    ranked = sorted(prediction.contributors, key=lambda item: -item.sigma)
    assert {item.device.name for item in ranked[:5]} == set(LARGEST)


@pytest.mark.parametrize("name", LARGEST)
def test_term_against_the_predictor(here, coefficients, prediction, name):
    terms = outputerror.estimate(here, coefficients)[1]
    predicted = {item.device.name: item.sigma for item in prediction.contributors}[name]
    print(f"{name}: table estimate {terms[name] * 1e3:.3f} mV, predictor {predicted * 1e3:.3f} mV")
    assert not term_misses(terms, prediction, [name])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed in tests/misses: the tables give M26 and M29 a gds / gm of 0.37 at their VSD of 0.11 V, where "
    "ngspice has 0.25 at 0.12 V, so the cascode terms are 1.37 and 1.50 times those of the predictor"))
def test_cascode_terms_against_the_predictor(here, coefficients, prediction):
    terms = outputerror.estimate(here, coefficients)[1]
    for name in ("M27", "M30"):
        predicted = {item.device.name: item.sigma for item in prediction.contributors}[name]
        print(f"{name}: table estimate {terms[name] * 1e3:.3f} mV, predictor {predicted * 1e3:.3f} mV")
    assert not term_misses(terms, prediction, ["M27", "M30"])


@pytest.mark.parametrize("name", LARGEST)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_one_term_off_by_two_is_caught(here, coefficients, prediction, name, factor):
    terms = outputerror.estimate(here, coefficients)[1]
    assert term_misses({**terms, name: factor * terms[name]}, prediction, LARGEST) == [name]


@pytest.mark.parametrize("name", ["M16", "M26"])
def test_doubled_share_is_caught(here, coefficients, prediction, monkeypatch, name):
    # A share of 2 / B2 in place of 1 / B2 or 1, as a slip in the table of terms would give
    doubled = tuple((device, output, 2 * here.bias["b2"] ** -1 if share == "per_b2" else 2 * share)
                    if device == name else (device, output, share) for device, output, share in outputerror.TERMS)
    monkeypatch.setattr(outputerror, "TERMS", doubled)
    terms = outputerror.estimate(here, coefficients)[1]
    assert term_misses(terms, prediction, LARGEST) == [name]


def test_cascode_and_mirror_terms_counted(here, coefficients):
    terms = outputerror.estimate(here, coefficients)[1]
    assert set(terms) == set(outputerror.COUNTED)
    assert {"M27", "M30", "M26", "M29", "M28", "M31"} <= set(terms)
    assert all(value > 0 for value in terms.values())


def test_m26_at_its_own_drain_voltage(here):
    # The cascode M27 holds the VSD of M26 near 0.12 V in ngspice, not at 0.2 V
    _, vsd, _ = outputerror.operating(here)["M26"]
    print(f"VSD of M26 from the tables {vsd * 1e3:.1f} mV")
    assert 0.08 < vsd < 0.15


# Inputs that must fail
@pytest.mark.parametrize("entry, match", [
    ({"nfet_01v8_lvt": 5.456e-3}, "no matching coefficient for pfet_01v8_lvt"),
    ({"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 0.0}, "matching coefficient of pfet_01v8_lvt"),
    ({"nfet_01v8_lvt": math.nan, "pfet_01v8_lvt": 10.89e-3}, "matching coefficient of nfet_01v8_lvt"),
    ({"nfet_01v8_lvt": "5.456e-3", "pfet_01v8_lvt": 10.89e-3}, "matching coefficient of nfet_01v8_lvt"),
])
def test_garbled_coefficients(here, entry, match):
    with pytest.raises(OutputErrorError, match=match):
        outputerror.estimate(here, entry)


@pytest.mark.parametrize("name, value", [("b2", 0), ("i_ca", -0.5e-6), ("b1", "4"), ("i_b", math.inf),
                                         ("b2", True)])
def test_garbled_bias(tables, here, coefficients, name, value):
    odd = Point(tables, {**here.bias, name: value}, here.vref, here.sized, *TYPICAL)
    with pytest.raises(OutputErrorError, match=name):
        outputerror.estimate(odd, coefficients)


def test_missing_bias(tables, here, coefficients):
    bias = {key: value for key, value in here.bias.items() if key != "i_ca"}
    with pytest.raises(OutputErrorError, match="lacks i_ca"):
        outputerror.estimate(Point(tables, bias, here.vref, here.sized, *TYPICAL), coefficients)


@pytest.mark.parametrize("name", ["M27", "M29", "M1"])
def test_missing_device(tables, here, coefficients, name):
    fewer = {key: value for key, value in here.sized.items() if key != name}
    with pytest.raises(OutputErrorError, match=rf"lack {name}\b"):
        outputerror.estimate(Point(tables, here.bias, here.vref, fewer, *TYPICAL), coefficients)


def test_device_off_the_table(tables, here, coefficients):
    sized = {**here.sized, "M26": replace(here.sized["M26"], l=0.6)}
    with pytest.raises(devices.DeviceTableError, match="not on the grid"):
        outputerror.estimate(Point(tables, here.bias, here.vref, sized, *TYPICAL), coefficients)


@pytest.mark.parametrize("change, match", [
    ({"R_CA": 0.0}, "R_CA"), ({"C_X": math.nan}, "C_X"), ({"Gm1": -2e-5}, "Gm1"), ({"B": None}, "B"),
])
def test_garbled_elements(signal, c_ca, change, match):
    with pytest.raises(OutputErrorError, match=match):
        outputerror.ca_gain({**signal, **change}, c_ca)


def test_missing_elements(signal, c_ca):
    for name in ("B", "R_CA", "C_X", "Gm1"):
        with pytest.raises(OutputErrorError, match=f"no {name}"):
            outputerror.ca_gain({key: value for key, value in signal.items() if key != name}, c_ca)
    with pytest.raises(OutputErrorError, match="C_CA"):
        outputerror.ca_gain(signal, -1e-12)
    with pytest.raises(OutputErrorError, match="no R_CA"):
        outputerror.ca_gain(None, 1e-12)


def test_ca_gain_by_hand():
    # B 4, C_CA + C_X 10 pF, R_CA 200 kohm: tau 2 us, and 4 x 10 pF / (25 uA/V x 2 us) = 0.8
    values = {"B": 4.0, "C_X": 1e-12, "R_CA": 2e5, "Gm1": 25e-6}
    assert outputerror.fast_path_time(values, 9e-12) == pytest.approx(2e-6)
    assert outputerror.ca_gain(values, 9e-12) == pytest.approx(0.8)


def test_gate_source_on_an_unknown_device(root):
    with pytest.raises(ValueError, match="found 0"):
        benchkit.with_gate_source((root / "ldo" / "ldo.spice").read_text(), "M99", STEP)


def test_gate_source_on_a_doubled_device(root):
    text = (root / "ldo" / "ldo.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("XM26 "))
    with pytest.raises(ValueError, match="found 2"):
        benchkit.with_gate_source(text + line + "\n", "M26", STEP)


def test_gate_source_on_a_garbled_line():
    with pytest.raises(ValueError, match="terminals"):
        benchkit.with_gate_source("XM26 S26 CA\n", "M26", STEP)


def test_gate_source_twice(root):
    once = benchkit.with_gate_source((root / "ldo" / "ldo.spice").read_text(), "M26", STEP)
    assert "XM26 S26 G_M26 VIN VIN" in once and "Vgate_M26 G_M26 CA dc 0.001" in once
    with pytest.raises(ValueError, match="already has a node G_M26"):
        benchkit.with_gate_source(once, "M26", STEP)
