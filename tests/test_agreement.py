"""The exact model against the loop and openloop benches at the least points"""

import os
import shutil

import pytest

from emmer import agreement, model, smallsignal, table

NETLISTS = {"today": "ldo/ldo.spice", "t10": "tests/fixtures/point-t10.spice"}

# Points where the model misses a bench, each listed in tests/misses with its figures and cause
MISSES = {}


@pytest.fixture(scope="module")
def rows(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("agreement")
    workers = min(4, len(os.sched_getaffinity(0)))
    found = []
    for label, netlist in NETLISTS.items():
        print(f"model against the benches on {netlist}, {len(agreement.POINTS)} points")
        found += agreement.compare(root, root / netlist, label, folder / label, workers)
    print(agreement.report(found))
    return {(row.netlist, row.point, row.load): row for row in found}


CASES = [pytest.param(label, point, load, id=f"{label}-{point[0]}_{point[1]}_{point[2]:g}-{load}",
                      marks=[pytest.mark.xfail(strict=True, reason=MISSES[(label, point, load)])]
                      if (label, point, load) in MISSES else [])
         for label in NETLISTS for point in agreement.POINTS for load in agreement.LOADS]


@pytest.mark.parametrize("label, point, load", CASES)
def test_model_against_the_benches(rows, label, point, load):
    row = rows[(label, point, load)]
    k1, margin = row.models["all"]
    print(f"{label} {point} {load}: K_1 {k1:.3f} against {row.bench_k1:.3f}, phase margin {margin:.1f} against "
          f"{row.bench_pm:.1f} deg")
    assert k1 == pytest.approx(row.bench_k1, rel=agreement.K1_TOLERANCE)
    assert margin == pytest.approx(row.bench_pm, abs=agreement.PM_TOLERANCE)


def test_feedforward_in_its_own_size_and_sense(rows):
    # The loop bench's least phase margin of today's design, no load and 1 nF at fs, -40 C, 1.5 V
    row = rows[("today", ("fs", -40, 1.5), "0A_1nF")]
    c_ca, c_sm = row.capacitors
    point = smallsignal.to_params(row.values, 1e-9, c_sm, c_ca)
    margins = {}
    for label, scale in (("G_F", 1.0), ("2 G_F", 2.0), ("-G_F", -1.0), ("no G_F", 0.0)):
        margins[label] = model.phase_margin(point.replace(G_F=scale * point.G_F))[0]
        print(f"phase margin with {label}: {margins[label]:.1f} deg, bench {row.bench_pm:.1f} deg")
    assert margins["G_F"] == pytest.approx(row.bench_pm, abs=agreement.PM_TOLERANCE)
    for label in ("2 G_F", "-G_F", "no G_F"):
        assert abs(margins[label] - row.bench_pm) > agreement.PM_TOLERANCE


def test_paper_model_misses_where_the_terms_agree(rows):
    # Without the terms the model is 9 to 19 deg low on the phase margin at every 1 nF point
    for (label, point, load), row in rows.items():
        if load == "0A_1nF":
            assert row.bench_pm - row.models["paper"][1] > agreement.PM_TOLERANCE


def synthetic(k1, margin):
    return agreement.Row("case", ("tt", 27, 1.2), "0A_1nF", 2.0, 60.0, {"all": (k1, margin)})


@pytest.mark.parametrize("k1, margin, missed", [
    (2.0 * 1.149, 60.0, False), (2.0 * 1.151, 60.0, True), (2.0 * 0.851, 60.0, False), (2.0 * 0.849, 60.0, True),
    (2.0, 64.9, False), (2.0, 65.1, True), (2.0, 55.1, False), (2.0, 54.9, True)])
def test_tolerance_on_either_side(k1, margin, missed):
    row = synthetic(k1, margin)
    assert bool(row.misses()) == missed
    text = agreement.report([row])
    assert ("MISS case" in text) == missed
    assert text.endswith(f"{0 if missed else 1} of 1 points agree")


def test_loop_log_is_read_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"pm_deg = {60 + index}\n" for index in range(8)))
    margins = agreement.loop_margins(log)
    assert margins["0A_100pF"] == 60.0 and margins["0A_1nF"] == 61.0 and margins["10mA_1nF"] == 67.0


@pytest.mark.parametrize("text", ["", "pm_deg = 60\n" * 7, "pm_deg = 60\n" * 7 + "pm_deg = nan(x)\n"])
def test_short_or_garbled_loop_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(agreement.AgreementError):
        agreement.loop_margins(log)


def test_missing_loop_log_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="missing"):
        agreement.loop_margins(tmp_path / "run.log")


def test_capacitors_at_the_corner(root):
    netlist = root / "ldo" / "ldo.spice"
    nominal, high = agreement.capacitors(netlist, "tt"), agreement.capacitors(netlist, "ss")
    caps = table.load(root / "ldo" / "devices.toml")["caps"]
    side = table.mim_side_um(caps["C_SM"]["c_pf"])
    print(f"C_SM {nominal[1] * 1e12:.3f} pF at tt, {high[1] * 1e12:.3f} pF at ss, side {side} um")
    assert nominal[1] * 1e12 == pytest.approx(caps["C_SM"]["c_pf"], rel=0.005)
    assert high[1] * 1e12 == pytest.approx(2.23 * (side + 0.245) ** 2 * 1e-3, rel=1e-9)
    assert nominal[0] < nominal[1]


@pytest.mark.parametrize("old, new", [("XCCA CA VOUT", "XCCA CA2 VOUT"), ("XCSM GATE VOUT", "XCSM GATE VIN")])
def test_capacitors_need_both_in_place(root, tmp_path, old, new):
    text = (root / "ldo" / "ldo.spice").read_text()
    assert old in text
    netlist = tmp_path / "ldo.spice"
    netlist.write_text(text.replace(old, new))
    with pytest.raises(agreement.AgreementError):
        agreement.capacitors(netlist, "tt")


def test_bench_needs_signoff(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(agreement.AgreementError, match="signoff"):
        agreement.bench(tmp_path, ("tt", 27, 1.2), tmp_path / "out")


def test_relative_folder_is_taken_from_where_it_is_given(root, tmp_path, monkeypatch):
    # signoff runs in the scratch copy, so a relative run folder must not land inside it
    copy = agreement.project(root, root / "ldo" / "ldo.spice", tmp_path / "copy")
    monkeypatch.chdir(tmp_path)
    figures = agreement.bench(copy, ("tt", 27, 1.2), "runs")
    assert (tmp_path / "runs" / "spec" / "loop").is_dir()
    assert set(figures) == set(agreement.LOADS)
