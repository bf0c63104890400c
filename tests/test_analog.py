"""Placement of the analog core blocks"""

import copy

import pytest

from emmer.layout import analog


def positions(row, name):
    return [k for k, slot in enumerate(row) if slot == name]


def test_one_row_is_mirrored():
    (row,) = analog.centroid_rows({"A": 2, "B": 8}, 1)
    print("one row:", " ".join(row))
    assert row == row[::-1]
    assert len(positions(row, "A")) == 2 and len(positions(row, "B")) == 8


def test_two_rows_share_the_centroid():
    rows = analog.centroid_rows({"M1": 6, "M2": 6, "M3": 6, "M4": 6}, 2)
    assert rows[1] == rows[0][::-1]
    width = len(rows[0]) - 1
    for name in ("M1", "M2", "M3", "M4"):
        spots = [(k, y) for y, row in enumerate(rows) for k in positions(row, name)]
        assert sum(k for k, _ in spots) * 2 == width * len(spots), name
        assert sum(y for _, y in spots) * 2 == len(spots), name


def test_odd_count_cannot_be_centred():
    with pytest.raises(ValueError, match="odd"):
        analog.centroid_rows({"A": 3, "B": 2}, 1)


def test_three_rows_are_refused():
    with pytest.raises(ValueError, match="rows"):
        analog.centroid_rows({"A": 2}, 3)


def test_odd_units_are_halved(devices):
    group = {"name": "shunts", "devices": ["M5", "M6"], "rows": 1, "matched": True}
    model, counts, w_nm, l_nm = analog.unit_fingers(group, devices)
    width = devices["devices"]["M5"]["w_um"] * 1000
    print(f"shunts: {counts}, finger {w_nm}/{l_nm} nm")
    assert w_nm * 2 == width
    assert counts == {name: devices["devices"][name]["fingers"] * 2 for name in ("M5", "M6")}


def test_unmatched_units_are_kept(devices):
    group = {"name": "sink", "devices": ["M32"], "rows": 1, "matched": False}
    _, counts, w_nm, _ = analog.unit_fingers(group, devices)
    assert counts["M32"] == devices["devices"]["M32"]["fingers"]
    assert w_nm == devices["devices"]["M32"]["w_um"] * 1000


def test_mixed_units_fail(devices):
    table = copy.deepcopy(devices)
    table["devices"]["M6"]["l_um"] = table["devices"]["M5"]["l_um"] / 2
    group = {"name": "shunts", "devices": ["M5", "M6"], "rows": 1, "matched": True}
    with pytest.raises(ValueError, match="mixes"):
        analog.unit_fingers(group, table)


@pytest.mark.parametrize("cell", sorted(analog.GROUPS))
def test_rows_end_in_dummies_nfet_first(devices, cell):
    rows = analog.arrange(cell, devices)
    kinds = [row["model"].startswith("pfet") for row in rows]
    assert kinds == sorted(kinds)
    for row in rows:
        assert row["slots"][0] is None and row["slots"][-1] is None
        assert None not in row["slots"][1:-1]


def test_unknown_block_fails(devices):
    with pytest.raises(KeyError):
        analog.block("ldo_nocell", devices)
