"""Tests of the operating-point report"""

import pytest

from emmer import devices, operating, simulate, sizing, table


@pytest.fixture(scope="module")
def points(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    return operating.run(root / "ldo" / "ldo.spice", root / "ldo" / "devices.toml", root / "ldo" / "targets.toml",
                         root / "build" / "tables" / "sky130_lvt.npz", folder, workers=2)


def test_stack_saturated_where_the_review_asked(points):
    # Design review R9: M1, M5 and M6 in saturation at sf, -40 C and at ss, ff and fs, 125 C, all at 1.2 V
    for where in (("sf", -40), ("ss", 125), ("ff", 125), ("fs", 125)):
        measured, _ = points[where]
        for name in ("M1", "M5", "M6"):
            values = measured[name]
            print(f"{name} at {where}: VDS {values['vds'] * 1e3:.0f} mV, VDsat {values['vdsat'] * 1e3:.0f} mV, "
                  f"{operating.region(values)}")
            assert abs(values["vds"]) > abs(values["vdsat"])


def row(text, name):
    return text[text.index(f"   * - {name}\n"):].split("   * - ")[1]


def test_prediction_within_limit_for_the_stack(points):
    text, flagged = operating.report(points, "emmer op")
    print(text)
    for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7"):
        assert "differs" not in row(text, name), row(text, name)


def test_prediction_within_limit_for_m8(points):
    text, _ = operating.report(points, "emmer op")
    assert "differs" not in row(text, "M8"), row(text, "M8")


def test_loaded_shift_against_op(root, points):
    # At fs, 125 C and 1 mA the output sits above VREF; VFB - VREF is VGS2 - VGS4 of the op
    measured, _ = points[("fs", 125)]
    simulated = measured["M2"]["vgs"] - measured["M4"]["vgs"]
    parts = table.load(root / "ldo" / "devices.toml")
    here = sizing.point(devices.load(root / "build" / "tables" / "sky130_lvt.npz"),
                        sizing.read_targets(root / "ldo" / "targets.toml"), sizing.candidate_of(parts),
                        sizing.from_table(parts), "fs", 125, 1.2)
    shift = operating.loaded_shift(here, 1e-3)
    print(f"VFB - VREF at fs, 125 C, 1.2 V, 1 mA: predicted {shift * 1e3:.2f} mV, op {simulated * 1e3:.2f} mV")
    assert shift == pytest.approx(simulated, abs=2.5e-3)


class Balance:
    """Stand-in for a point whose loaded margin is given as a function of the shift."""

    corner, temp, vin, vref = "tt", 27, 1.2, 1.0

    def __init__(self, margin):
        self.margin = margin

    def pair_currents(self, shift):
        return shift, shift

    def sink(self, shift):
        return 0.0

    def mp_gap(self, current, vsd):
        return self.margin(self.vin - self.vref - vsd) + current

    def mirrored(self, i_d1):
        return 0.0, 0.0

    def pull_up_gap(self, i_d2, current):
        return 0.0


def test_loaded_shift_takes_the_first_rise():
    # Rises through zero at -32 mV, falls at 1 mV and rises again at 52 mV
    def margin(shift):
        return (shift + 0.032) * (shift - 0.001) * (shift - 0.052)

    assert operating.loaded_shift(Balance(margin), 0.0) == pytest.approx(-0.032, abs=1e-5)
    assert operating.loaded_shift(Balance(lambda shift: shift - 0.012), 0.0) == pytest.approx(0.012, abs=1e-5)
    assert operating.loaded_shift(Balance(lambda shift: shift + 0.012), 0.0) == pytest.approx(-0.012, abs=1e-5)


@pytest.mark.parametrize("margin", [lambda shift: 1.0, lambda shift: -1.0, lambda shift: 0.05 - shift,
                                    lambda shift: shift - 0.15, lambda shift: float("nan")])
def test_loaded_shift_without_a_balance_fails(margin):
    with pytest.raises(ValueError, match="no balance"):
        operating.loaded_shift(Balance(margin), 0.0)


def test_report_flags_a_difference(points):
    # Move one prediction by 60 mV: the row must say so
    moved = {}
    for where, (measured, predicted) in points.items():
        moved[where] = (measured, {**predicted, "M3": predicted["M3"] + 0.06})
    _, flagged = operating.report(moved, "emmer op")
    assert flagged >= 1


@pytest.mark.parametrize("values, region", [
    ({"vgs": 0.6, "vth": 0.4, "vds": 0.3, "vdsat": 0.1}, "saturation"),
    ({"vgs": 0.6, "vth": 0.4, "vds": 0.05, "vdsat": 0.1}, "triode"),
    ({"vgs": 0.3, "vth": 0.4, "vds": 0.3, "vdsat": 0.1}, "weak inversion"),
    ({"vgs": -0.3, "vth": -0.4, "vds": -0.05, "vdsat": -0.1}, "weak, triode"),
])
def test_region(values, region):
    assert operating.region(values) == region


def test_write_into_needs_one_block(tmp_path):
    document = tmp_path / "doc.rst"
    document.write_text(f"Title\n\n{operating.BEGIN}\nold\n{operating.END}\n\nAfter\n")
    operating.write_into(document, f"{operating.BEGIN}\nnew\n{operating.END}")
    assert "new" in document.read_text() and "old" not in document.read_text()
    document.write_text("Title\n")
    with pytest.raises(ValueError, match="exactly one block"):
        operating.write_into(document, "x")


def test_missing_device_in_output_fails():
    with pytest.raises(simulate.SimulationError, match="found 0"):
        simulate.values("@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] = 0.1\n",
                        ["@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]"])
