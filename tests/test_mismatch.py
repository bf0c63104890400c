"""Tests of the output-error prediction"""

import math

import pytest

from emmer import devices, mismatch

# Gains of the prediction against a dc run with a source in the gate
GAIN_TOLERANCE = 0.2
CHECKED = ("M19", "M13", "M1", "M26", "M28", "M27")


def agrees(predicted, measured, tolerance=GAIN_TOLERANCE):
    return abs(predicted - measured) <= tolerance * abs(measured)


@pytest.fixture(scope="module")
def prediction(root, tmp_path_factory):
    print("mismatch: prediction at tt, 27 C, 1.2 V, 1 mA")
    found = mismatch.predict(root / "ldo" / "ldo.spice", tmp_path_factory.mktemp("predict"))
    print(found.table())
    return found


@pytest.fixture(scope="module")
def measured(root, tmp_path_factory):
    print("mismatch: dc run with 1 mV in the gate of", ", ".join((*CHECKED, "M32")))
    return mismatch.gate_sensitivities(root / "ldo" / "ldo.spice", (*CHECKED, "M32"), tmp_path_factory.mktemp("gates"))


def test_agrees_at_the_limit():
    assert agrees(1.19, 1.0) and agrees(0.81, 1.0)
    assert not agrees(1.21, 1.0) and not agrees(0.79, 1.0)
    assert agrees(-1.19, -1.0) and not agrees(-1.21, -1.0)
    assert not agrees(1.0, -1.0)


@pytest.mark.parametrize("name", CHECKED)
def test_gain_against_a_source_in_the_gate(prediction, measured, name):
    # Design review R8 for M19, M13 and M1, R7 for M26 and M28, a cascode for M27
    gain = {item.device.name: item.gain for item in prediction.contributors}[name]
    print(f"{name}: predicted {gain:.4f} mV/mV, dc run {measured[name]:.4f} mV/mV")
    assert agrees(gain, measured[name])


def test_sink_against_a_source_in_the_gate(prediction, measured):
    # The output moves by about 2 nV here, which the 10 digits of the dc run still resolve
    gain = {item.device.name: item.gain for item in prediction.contributors}["M32"]
    print(f"M32: predicted {gain:.3e} mV/mV, dc run {measured['M32']:.3e} mV/mV")
    assert agrees(gain, measured["M32"])
    assert abs(gain) < 1e-3


def test_every_contributor_named(prediction):
    names = {item.device.name for item in prediction.contributors}
    assert names == set(mismatch.COUNTED)
    assert not names & set(mismatch.LEFT_OUT)
    assert {"M1", "M2", "M3", "M4", "M13", "M19", "M26", "M29", "M31", "M32"} <= names


def test_kit_coefficients():
    assert mismatch.matching("nfet_01v8_lvt") == pytest.approx(5.456e-3)
    assert mismatch.matching("pfet_01v8_lvt") == pytest.approx(10.89e-3)


def test_sigma_by_hand(root):
    table = mismatch.read_netlist(root / "ldo" / "ldo.spice")
    coefficients = {model: mismatch.matching(model) for model in mismatch.MODELS}

    # M1 is 3 fingers of 5/1 um, M26 4 of 1/2 um, M29 16 of 1/2 um
    assert mismatch.sigma_vt(table["M1"], coefficients) == pytest.approx(5.456e-3 / math.sqrt(15))
    assert mismatch.sigma_vt(table["M26"], coefficients) == pytest.approx(10.89e-3 / math.sqrt(8))
    assert mismatch.sigma_vt(table["M29"], coefficients) == pytest.approx(10.89e-3 / math.sqrt(32))


@pytest.mark.parametrize("model, w, l, mult, current", [
    ("nfet_01v8_lvt", 5, 1, 3, 1e-6),
    ("pfet_01v8_lvt", 1, 2, 1, 0.25e-6),
    ("pfet_01v8_lvt", 1, 2, 16, 4e-6),
])
def test_threshold_spread_against_the_kit(tmp_path, model, w, l, mult, current):
    device = mismatch.Device("MX", model, "G", w, l, mult)
    spread = mismatch.threshold_spread(device, tmp_path, current=current, count=300)
    kit = mismatch.sigma_vt(device, {model: mismatch.matching(model)})
    bias = {"vgs": spread.vgs, "vds": spread.vgs, "vbs": 0.0}
    equivalent = mismatch.gate_equivalents({"MX": device}, {"MX": bias}, tmp_path)["MX"]
    print(f"{model} {device.size()} at {current * 1e6:g} uA: sigma VT {spread.sigma_vt * 1e3:.3f} mV "
          f"against {kit * 1e3:.3f} mV from the kit, sigma VGS {spread.sigma_vgs * 1e3:.3f} mV, "
          f"ratio {spread.sigma_vgs / spread.sigma_vt:.3f} against {equivalent:.3f}")

    # 300 samples hold sigma to about 4 %
    assert spread.sigma_vt == pytest.approx(kit, rel=0.1)
    assert spread.sigma_vgs / spread.sigma_vt == pytest.approx(equivalent, rel=0.05)


def fake_kit(root, term, factor="1"):
    folder = root / "sky130A" / "libs.tech" / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(f".lib tt_mm\n.param mismatch_factor={factor}\n.endl tt_mm\n")
    (folder / "continuous" / "models_global.spice").write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5e-3\n")
    (folder / "continuous" / "models_fet.spice").write_text(
        ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1\n"
        f"+ delvto = {{sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/{term}}}\n"
        ".ends sky130_fd_pr__nfet_01v8_lvt\n")


def test_kit_read_with_its_factor(tmp_path, monkeypatch):
    fake_kit(tmp_path, "sqrt(l*w*mult)", factor="2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert mismatch.matching("nfet_01v8_lvt") == pytest.approx(10e-3)


def test_kit_without_mult_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, "sqrt(l*w)")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="no threshold mismatch"):
        mismatch.matching("nfet_01v8_lvt")


def test_kit_without_the_model_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, "sqrt(l*w*mult)")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="sw_mm_vth0"):
        mismatch.matching("pfet_01v8_lvt")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(devices.DeviceTableError):
        mismatch.matching("nfet_01v8_lvt")


def edited(root, tmp_path, old, new):
    text = (root / "ldo" / "ldo.spice").read_text()
    assert old in text
    path = tmp_path / "ldo.spice"
    path.write_text(text.replace(old, new))
    return path


def test_netlist_read(root):
    table = mismatch.read_netlist(root / "ldo" / "ldo.spice")
    assert table["M29"] == mismatch.Device("M29", "pfet_01v8_lvt", "CA", 1.0, 2.0, 16)
    assert table["M27"].gate == "VCP" and table["M36"].gate == "VCN"


@pytest.mark.parametrize("old, new, message", [
    ("XM19 S19 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=1 mult=8 m=8",
     "XM19 S19 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=1 mult=8", "cannot read"),
    ("XM19 S19 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=1 mult=8 m=8",
     "XM19 S19 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=ten L=1 mult=8 m=8", "size of M19"),
    ("XM19 S19 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=1 mult=8 m=8",
     "XM19 S19 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=1 mult=1 m=8", "mult=1 and m=8"),
    ("XM19 S19 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=1 mult=8 m=8\n", "", "no device M19"),
    ("XM19 S19 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=1 mult=8 m=8",
     "XM19 S19 D2 VIN VIN sky130_fd_pr__pfet_01v8_hvt W=10 L=1 mult=8 m=8", "no matching coefficient"),
    ("XM20 GATE", "XM19 GATE", "defined twice"),
])
def test_garbled_netlist_fails(root, tmp_path, old, new, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_netlist(edited(root, tmp_path, old, new))


def test_source_on_an_unknown_gate_fails(root, tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no device M99"):
        mismatch.gate_sensitivities(root / "ldo" / "ldo.spice", ("M19", "M99"), tmp_path)


def contributor(name, sigma_vt, equivalent, gain):
    device = mismatch.Device(name, "nfet_01v8_lvt", "G", 1.0, 1.0, 1)
    return mismatch.Contributor("input pair", device, sigma_vt, equivalent, 20.0, gain)


@pytest.mark.parametrize("mean", [1e-3, -1e-3])
def test_prediction_by_hand(mean):
    # 3 mV and 0.5 * 2 * 4 mV add to 5 mV, so |mean| + 3 sigma is 1 + 15 mV
    small, large = contributor("MA", 3e-3, 1.0, 1.0), contributor("MB", 4e-3, 0.5, -2.0)
    for order in ([small, large], [large, small]):
        found = mismatch.Prediction(mean, 25e-6, 25.0, 0.04, order)
        assert found.sigma == pytest.approx(5e-3)
        assert found.worst == pytest.approx(16e-3)
        rows = [line.split()[2] for line in found.table().splitlines()[2:4]]
        assert rows == ["MB", "MA"]


def test_netlist_without_cascoded_loads(root, tmp_path):
    # Point T10 of the fourth design round has plain-diode loads, so no M9 and M10
    netlist = root / "tests" / "fixtures" / "point-t10.spice"
    found = mismatch.predict(netlist, tmp_path)
    names = {item.device.name for item in found.contributors}
    print(f"T10: |mean| + 3 sigma {found.worst * 1e3:.2f} mV, Gm1 {found.gm1 * 1e6:.2f} uA/V")
    assert names == set(mismatch.COUNTED) - {"M9", "M10"}
    assert 0 < found.worst < 0.05


@pytest.mark.parametrize("name", ["M17", "M26", "M32"])
def test_missing_or_renamed_device_is_named(root, tmp_path, name):
    text = (root / "ldo" / "ldo.spice").read_text()
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(text.replace(f"\nX{name} ", f"\nX{name}x "))
    with pytest.raises(mismatch.MismatchError, match=rf"no device {name}\b"):
        mismatch.read_netlist(renamed)
