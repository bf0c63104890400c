"""Tests of the sizing of the regulator"""

import copy
import re

import pytest

from emmer import cli, constraints, devices, report, search, sizing, table

TARGETS = "ldo/targets.toml"
TABLES = "build/tables/sky130_lvt.npz"
WORKERS = 3

# Steps around the least slack
VOLTAGE_STEP = 1e-4
RATIO_STEP = 1e-3
CURRENT_STEP = 1e-8
RELATIVE_STEP = 1e-4
STEPS = {"mp_drive": RATIO_STEP, "shunt_range": RATIO_STEP}
MARGINS = [name for name in constraints.CONSTRAINTS
           if name not in ("minimum_load", "no_load_balance", *constraints.EXCURSIONS)]
BALANCE_PARTS = ("quiescent current", "VOUT", "gm of Mp")


# Shared sizing of the committed candidate
@pytest.fixture(scope="module")
def tables(root):
    return devices.load(root / TABLES)


@pytest.fixture(scope="module")
def targets(root):
    return sizing.read_targets(root / TARGETS)


@pytest.fixture(scope="module")
def committed(root):
    candidate = sizing.candidate_of(table.load(root / "ldo" / "devices.toml"))
    print(f"committed candidate: {candidate.label()}")
    return candidate


@pytest.fixture(scope="module")
def memo():
    return {}


@pytest.fixture(scope="module")
def sized(tables, targets, committed, memo):
    return sizing.size(targets, tables, committed, memo)


@pytest.fixture(scope="module")
def margins(tables, targets, committed, sized, memo):
    found = constraints.evaluate(tables, targets, committed, sized, memo=memo)
    for name, entry in constraints.worst(found).items():
        print(f"{name}: least margin {entry.margin:+.6g} ({entry.item}) at {where(entry)}")
    return found


def where(entry):
    return f"{entry.corner}, {entry.temp} C, {entry.vin:g} V"


def at(entry):
    return entry.corner, entry.temp, entry.vin


def held(targets, entries, constraint):
    """Entries of one constraint that no out-of-reach entry excuses, or all of them where every one is excused."""
    own = [entry for entry in entries if entry.constraint == constraint]
    return [entry for entry in own if not constraints.excused(targets, entry)] or own


def evaluated(tables, targets, candidate, sized, memo, section, name, value):
    """Margins of the candidate with one entry of the targets replaced."""
    changed = copy.deepcopy(targets)
    changed[section][name] = value
    return constraints.evaluate(tables, changed, candidate, sized, memo=memo)


# Targets files for the command line
def narrowed(root, folder, grid, changes=()):
    """A copy of the targets whose search grid holds exactly the candidates given, with lines replaced."""
    values = {name: sorted({getattr(candidate, name) for candidate in grid}) for name in ("b1", "b2", "i_ca", "i_l_min")}
    count = 1
    for entries in values.values():
        count *= len(entries)
    assert count == len(grid), "the candidates must span a full grid"
    currents = {name: ", ".join(f'"{value * 1e6:g} uA"' for value in values[name]) for name in ("i_ca", "i_l_min")}
    block = (f"[search]\nb1 = {values['b1']}\nb2 = {values['b2']}\ni_ca = [{currents['i_ca']}]\n"
             f"i_l_min = [{currents['i_l_min']}]\n")
    text, replaced = re.subn(r"^\[search\]\n(?:\w+ = .*\n)+", block, (root / TARGETS).read_text(), flags=re.MULTILINE)
    assert replaced == 1, f"{TARGETS} has no [search] block"
    for old, new in changes:
        assert text.count(old) == 1, f"{TARGETS} has no single {old!r}"
        text = text.replace(old, new)
    path = folder / "targets.toml"
    path.write_text(text)
    return path


def size_cli(root, capsys, targets_path, out, cache):
    code = cli.main(["size", str(targets_path), "--tables", str(root / TABLES), "--out", str(out),
                     "--cache", str(cache), "--workers", str(WORKERS)])
    captured = capsys.readouterr()
    print(captured.out)
    print(captured.err)
    return code, captured.out, captured.err


def failure_line(out):
    lines = [line for line in out.splitlines() if line.startswith("FAIL ")]
    assert lines, "no FAIL line"
    return lines[0]


def neighbour(targets, candidate):
    """The committed candidate with the next B1 of the grid."""
    gains = [int(round(value)) for value in targets["search"]["b1"]]
    index = gains.index(candidate.b1)
    other = gains[index + 1] if index + 1 < len(gains) else gains[index - 1]
    return sizing.Candidate(other, candidate.b2, candidate.i_ca, candidate.i_l_min)


# Full search against the committed table
@pytest.fixture(scope="module")
def full_run(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("full")
    print(f"emmer size on the full grid of {TARGETS}")

    # Run from the top folder, because the table names its targets file as it was given. The operating points
    # go into the build's own cache, which make size then reads instead of running them again
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(root)
        text, passed = report.run(TARGETS, TABLES, folder / "devices.toml", "build/smallsignal", WORKERS)
    print(text)
    return text, passed, folder / "devices.toml"


def test_committed_table_is_what_size_writes(root, full_run):
    _, passed, written = full_run
    assert passed
    assert written.read_text() == (root / "ldo" / "devices.toml").read_text()
    table.load(written)


def test_excused_constraints_print_as_unmet(targets, margins, full_run):
    text, _, _ = full_run
    excused = [entry for entry in margins if entry.margin < 0 and constraints.excused(targets, entry)]
    assert any(entry.constraint == "shunt_range" for entry in excused)
    for entry in excused:
        assert re.search(rf"^UNMET {entry.constraint} \({entry.item}\) .* at {where(entry)}: out of reach", text,
                         re.MULTILINE), f"{entry.constraint} at {where(entry)} is not printed as unmet"
    assert not re.search(r"^FAIL ", text, re.MULTILINE)
    assert re.search(r"^emmer size UNMET: .*shunt_range", text, re.MULTILINE)


def test_unexcused_shunt_range_fails(root, tmp_path, capsys, committed, margins):
    least = constraints.worst(margins)["shunt_range"]
    entry = re.search(r'^\[\[out_of_reach\]\]\nconstraint = "shunt_range"\nreason = .*\n', (root / TARGETS).read_text(),
                      re.MULTILINE).group(0)
    out_file = tmp_path / "devices.toml"
    path = narrowed(root, tmp_path, [committed], [(entry, "")])
    code, out, _ = size_cli(root, capsys, path, out_file, tmp_path / "cache")
    assert code == 1
    assert f"shunt_range (M5, M6) at {where(least)}" in failure_line(out)
    assert not out_file.exists()


# Each held margin just past and just inside its least slack
@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("constraint", MARGINS)
def test_margin_around_least_slack(tables, targets, committed, sized, memo, margins, constraint, side):
    least = min(held(targets, margins, constraint), key=lambda entry: entry.margin)
    slack = least.margin + targets["margins"][constraint]
    step = STEPS.get(constraint, VOLTAGE_STEP)
    required = slack + step if side == "past" else slack - step
    print(f"{constraint}: least slack {slack:.6g} at {where(least)}, asking for {required:.6g}")
    assert required >= sizing.SCHEMA["margins"][constraint].least, "the committed candidate has no slack here"

    found = evaluated(tables, targets, committed, sized, memo, "margins", constraint, required)
    failing = [entry for entry in held(targets, found, constraint) if entry.margin < 0]
    if side == "past":
        assert at(least) in [at(entry) for entry in failing]
    else:
        assert not failing


def test_margin_past_limit_through_cli(root, tmp_path, capsys, committed, targets, margins):
    least = constraints.worst(margins)["follower_saturation"]
    slack = least.margin + targets["margins"]["follower_saturation"]
    line = f'follower_saturation = "{targets["margins"]["follower_saturation"] * 1e3:g} mV"'
    past = f'follower_saturation = "{(slack + VOLTAGE_STEP) * 1e3:.4f} mV"'
    out_file = tmp_path / "devices.toml"
    code, out, _ = size_cli(root, capsys, narrowed(root, tmp_path, [committed], [(line, past)]), out_file,
                            tmp_path / "cache")
    assert code == 1
    assert f"follower_saturation (M3, M4) at {where(least)}" in failure_line(out)
    assert "emmer size FAIL: nothing written" in out
    assert not out_file.exists()


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("end", ["low", "high"])
def test_minimum_load_around_sink(tables, targets, committed, sized, memo, margins, end, side):
    sinks = held(targets, margins, "minimum_load")
    low, high = targets["sink"]["i_l_min"]
    sign = 1 if side == "past" else -1
    if end == "low":
        extreme = min(sinks, key=lambda entry: entry.value)
        window = [extreme.value + sign * CURRENT_STEP, high]
    else:
        extreme = max(sinks, key=lambda entry: entry.value)
        window = [low, extreme.value - sign * CURRENT_STEP]
    print(f"sink at the {end} end {extreme.value * 1e6:.4f} uA at {where(extreme)}, range {window[0] * 1e6:.4f} "
          f"to {window[1] * 1e6:.4f} uA")

    found = evaluated(tables, targets, committed, sized, memo, "sink", "i_l_min", window)
    failing = [entry for entry in held(targets, found, "minimum_load") if entry.margin < 0]
    if side == "past":
        assert at(extreme) in [at(entry) for entry in failing]
    else:
        assert not failing


# No-load balance, one part at a time
def balance_change(part, targets, candidate, state, sign):
    if part == "quiescent current":
        return "margins", "quiescent_current", targets["spec"]["iq"] - (state["iq"] - sign * CURRENT_STEP)
    if part == "VOUT":
        return "spec", "vout_noload", state["vout"] - sign * VOLTAGE_STEP + targets["margins"]["vout_noload"]
    return "sink", "gm_over_current", state["gm2"] / candidate.i_l_min * (1 + sign * RELATIVE_STEP)


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("part", BALANCE_PARTS)
def test_balance_part_around_limit(tables, targets, committed, sized, memo, margins, part, side):
    balances = [entry for entry in margins if entry.constraint == "no_load_balance"
                and not constraints.excused(targets, entry)]
    assert balances, "the balance is excused at every point"
    figure = {"quiescent current": lambda entry: entry.value["iq"], "VOUT": lambda entry: entry.value["vout"],
              "gm of Mp": lambda entry: -entry.value["gm2"]}[part]
    extreme = max(balances, key=figure)
    sign = 1 if side == "past" else -1
    section, name, value = balance_change(part, targets, committed, extreme.value, sign)
    print(f"{part} at {where(extreme)}: iq {extreme.value['iq'] * 1e6:.3f} uA, VOUT {extreme.value['vout']:.4f} V, "
          f"gm {extreme.value['gm2'] * 1e6:.1f} uA/V; {section}.{name} = {value:.6g}")
    assert value >= sizing.SCHEMA[section][name].least

    found = evaluated(tables, targets, committed, sized, memo, section, name, value)
    balance = {at(entry): entry for entry in found if entry.constraint == "no_load_balance"
               and not constraints.excused(targets, entry)}
    if side == "past":
        assert balance[at(extreme)].margin < 0
        assert balance[at(extreme)].item == part
    else:
        assert all(entry.margin >= 0 for entry in balance.values())


@pytest.mark.parametrize("bad", BALANCE_PARTS)
def test_balance_margin_names_the_least_part(targets, committed, bad):
    # A state inside every limit by a tenth, with one part pushed out by a fifth
    spec, required = targets["spec"], targets["margins"]
    iq_limit = spec["iq"] - required["quiescent_current"]
    vout_limit = spec["vout_noload"] - required["vout_noload"]
    gm_min = targets["sink"]["gm_over_current"] * committed.i_l_min
    shares = {"quiescent current": (0.9, 1.2), "VOUT": (0.9, 1.2), "gm of Mp": (1.1, 0.8)}
    chosen = {name: shares[name][1 if name == bad else 0] for name in BALANCE_PARTS}
    state = {"iq": chosen["quiescent current"] * iq_limit,
             "vout": spec["vref"] + chosen["VOUT"] * (vout_limit - spec["vref"]),
             "gm2": chosen["gm of Mp"] * gm_min, "found": True}
    margin, part = constraints.balance_margin(targets, committed, state)
    assert part == bad
    assert margin == pytest.approx(-0.2)


def test_balance_without_reach_fails(targets, committed):
    spec = targets["spec"]
    state = {"iq": 0.5 * spec["iq"], "vout": spec["vref"], "gm2": 10 * committed.i_l_min, "found": False}
    assert constraints.balance_margin(targets, committed, state) == (-1.0, "pull-up reach")


def test_balance_state_with_a_part_missing_fails(targets, committed):
    with pytest.raises(KeyError):
        constraints.balance_margin(targets, committed, {"iq": 1e-6, "vout": 1.0, "found": True})


def test_worst_picks_the_least_in_either_order():
    def entry(margin, corner):
        return constraints.Margin("shunt_saturation", "M5, M6", margin, margin, corner, 27, 1.2)

    low, high = entry(0.01, "ss"), entry(0.05, "ff")
    assert constraints.worst([low, high])["shunt_saturation"] is low
    assert constraints.worst([high, low])["shunt_saturation"] is low


# Search
def assessment(candidate, balance, failed=()):
    found = search.Assessment(candidate, failed=list(failed))
    found.parts = {"no-load balance": balance, "output error": 0.5, "C_CA + C_SM": 0.2}
    return found


def test_pick_takes_the_most_margin_in_either_order():
    first = assessment(sizing.Candidate(4, 1, 0.5e-6, 20e-6), 0.05)
    second = assessment(sizing.Candidate(6, 1, 0.5e-6, 20e-6), 0.08)
    assert search.pick([first, second])[0] is second
    assert search.pick([second, first])[0] is second
    assert search.pick([first, second])[1] is first


def test_pick_takes_a_feasible_candidate_over_more_margin_in_either_order():
    feasible = assessment(sizing.Candidate(4, 1, 0.5e-6, 20e-6), 0.01)
    broken = constraints.Margin("follower_saturation", "M3, M4", -0.001, 0.049, "sf", 125, 1.2)
    failing = assessment(sizing.Candidate(6, 1, 0.5e-6, 20e-6), 0.3, failed=[broken])
    assert search.pick([feasible, failing])[0] is feasible
    assert search.pick([failing, feasible])[0] is feasible


def test_pick_holds_the_output_error_in_either_order():
    # Just past the held limit, the output error makes a candidate infeasible whatever its other margins
    holding = assessment(sizing.Candidate(4, 1, 0.5e-6, 20e-6), 0.01)
    holding.parts["output error"] = 0.001
    missing = assessment(sizing.Candidate(6, 1, 0.5e-6, 20e-6), 0.3)
    missing.parts["output error"] = -0.001
    assert holding.feasible and not missing.feasible
    assert search.pick([holding, missing])[0] is holding
    assert search.pick([missing, holding])[0] is holding


def test_output_error_is_held_just_past_its_limit(tables, targets, committed, memo, monkeypatch):
    limit = targets["spec"]["output_error"] - targets["margins"]["output_error"]
    for error, holds in ((limit - 1e-6, True), (limit + 1e-6, False)):
        monkeypatch.setattr(search.outputerror, "estimate", lambda here, coefficients: (error, {}))
        found = search.assess(tables, targets, committed, memo, None, {})
        print(f"output error {error * 1e3:.3f} mV against {limit * 1e3:g} mV: part {found.parts['output error']:+.5f}")
        assert (found.parts["output error"] >= 0) is holds
        assert found.feasible is holds


def test_infeasible_ranking_puts_fewer_failed_constraints_first_in_either_order():
    # Neither holds: one misses the balance by a little, the other fails a DC constraint with more margin elsewhere
    broken = constraints.Margin("follower_saturation", "M3, M4", -0.001, 0.049, "sf", 125, 1.2)
    balance_only = assessment(sizing.Candidate(4, 1, 0.5e-6, 20e-6), -0.02)
    dc_failure = assessment(sizing.Candidate(6, 1, 0.5e-6, 20e-6), 0.3, failed=[broken])
    assert search.rank([balance_only, dc_failure])[0] is balance_only
    assert search.rank([dc_failure, balance_only])[0] is balance_only


def test_pick_breaks_a_tie_by_grid_order():
    first = assessment(sizing.Candidate(4, 1, 0.5e-6, 20e-6), 0.05)
    second = assessment(sizing.Candidate(4, 2, 0.5e-6, 20e-6), 0.05)
    assert search.pick([second, first])[0] is first
    assert search.pick([first, second])[0] is first


def test_weakest_names_the_least_failure_in_either_order():
    def entry(constraint, margin):
        return constraints.Margin(constraint, "M3, M4", margin, margin, "ss", -40, 1.2)

    worse, milder = entry("follower_saturation", -0.02), entry("shunt_saturation", -0.01)
    for failed in ([worse, milder], [milder, worse]):
        found = assessment(sizing.Candidate(4, 1, 0.5e-6, 20e-6), 0.1, failed=failed)
        assert not found.feasible
        assert found.weakest().startswith("follower_saturation (M3, M4) at ss, -40 C")


def test_impossible_margin_names_the_best_and_writes_nothing(root, tmp_path, capsys, targets, committed):
    grid = [committed, neighbour(targets, committed)]
    change = ('follower_saturation = "50 mV"', 'follower_saturation = "500 mV"')
    out_file = tmp_path / "devices.toml"
    code, out, _ = size_cli(root, capsys, narrowed(root, tmp_path, grid, [change]), out_file, tmp_path / "cache")
    assert code == 1
    match = re.match(r"FAIL search: no candidate of the grid holds every constraint; the best is (.+), which fails (.+)$",
                     failure_line(out))
    assert match
    assert match.group(1) in [candidate.label() for candidate in grid]
    assert match.group(2).startswith("follower_saturation (M3, M4) at ")
    assert "emmer size FAIL: nothing written" in out
    assert not out_file.exists()


def test_small_ccomp_fails_compensation_and_writes_nothing(root, tmp_path, capsys, targets, committed):
    grid = [committed, neighbour(targets, committed)]
    out_file = tmp_path / "devices.toml"
    path = narrowed(root, tmp_path, grid, [('ccomp = "50 pF"', 'ccomp = "5 pF"')])
    code, out, _ = size_cli(root, capsys, path, out_file, tmp_path / "cache")
    assert code == 1
    tried = re.findall(r"^  candidate \d+: (.+), score \S+: exact model on the ngspice operating points fails K_1, K_E "
                       r"and the phase margin within 5 pF", out, re.MULTILINE)
    assert tried and set(tried) <= {candidate.label() for candidate in grid}
    assert failure_line(out).startswith(f"FAIL compensation: none of the {len(tried)} best candidates holds")
    assert "emmer size FAIL: nothing written" in out
    assert not out_file.exists()


# Pass device, design review R10
def test_dropout_row_and_strap_widen_mp(tables, targets, committed, sized, memo):
    vin, vout = sizing.dropout_point(targets)
    strap = targets["pass"]["strap_resistance"]
    assert (vin, vout, strap) == pytest.approx((1.19, 0.99, 0.83))
    gate = sizing.point(tables, targets, committed, sized, "sf", -40, vin, memo).ea_low(vout)
    widths = {
        "dropout row, strap": sizing.mp_width(tables, targets, gate, vin, vout, strap, "sf", -40),
        "dropout row": sizing.mp_width(tables, targets, gate, vin, vout, 0.0, "sf", -40),
        "strap": sizing.mp_width(tables, targets, gate, 1.2, 1.0, strap, "sf", -40),
        "neither": sizing.mp_width(tables, targets, gate, 1.2, 1.0, 0.0, "sf", -40),
    }
    print(f"Mp at sf, -40 C, gate {gate * 1e3:.1f} mV: " + ", ".join(f"{name} {value:.0f} um" for name, value in widths.items()))
    assert widths["dropout row, strap"] > widths["neither"]
    assert widths["dropout row"] > widths["neither"]
    assert widths["strap"] > widths["neither"]


# Garbled inputs
@pytest.mark.parametrize("old, new, message", [
    ('i_bias = "1 uA"\n', "", "bias.i_bias is missing"),
    ('i_bias = "1 uA"', 'i_bias = "one uA"', "bias.i_bias"),
    ('i_bias = "1 uA"', 'i_bias = "1 uF"', "bias.i_bias"),
    ('i_bias = "1 uA"', "i_bias = 1e-6", "bias.i_bias"),
    ('i_bias = "1 uA"', 'i_bias = "1.1 uA"', "whole number of bias.i_unit"),
    ('dropout = "200 mV"', 'dropout = "-200 mV"', "spec.dropout"),
    ("b1 = [", "b1 = [6.5, ", "whole number"),
    ('i_l_min = ["19 uA", "25 uA"]', 'i_l_min = ["25 uA", "19 uA"]', "sink.i_l_min"),
    ('strap_resistance = "0.83 ohm"', 'strap_resistance = "-0.83 ohm"', "pass.strap_resistance"),
    ('M5 = { w = "1 um", l = "8 um", fingers = 1 }', 'M5 = { w = "1 um", l = "8 um", fingers = 0 }', "fingers"),
    ('M5 = { w = "1 um", l = "8 um", fingers = 1 }', 'M5 = { w = "1 um", l = "8 mV", fingers = 1 }', "devices.M5.l"),
    ('M5 = { w = "1 um", l = "8 um", fingers = 1 }\n', "", "misses M5"),
    ('constraint = "shunt_range"', 'constraint = "shunt_range"\ncorner = "nokit"\ntemp = 125', "out_of_reach"),
    ('constraint = "shunt_range"', 'constraint = "shunt_range"\ncorner = "fs"', "out_of_reach"),
    ('constraint = "shunt_range"', 'constraint = "shunt_ranges"', "out_of_reach"),
])
def test_garbled_targets_fail_without_output(root, tmp_path, capsys, committed, old, new, message):
    out_file = tmp_path / "devices.toml"
    path = narrowed(root, tmp_path, [committed], [(old, new)])
    code, _, err = size_cli(root, capsys, path, out_file, tmp_path / "cache")
    assert code == 1
    assert message in err
    assert not out_file.exists()


@pytest.mark.parametrize("old, inside, past", [
    ("shunt_range = 10", "shunt_range = 1", "shunt_range = 0.999"),
    ("mp_drive = 1.05", "mp_drive = 1.0", "mp_drive = 0.999"),
    ('quiescent_current = "0 uA"', 'quiescent_current = "0 uA"', 'quiescent_current = "-0.001 uA"'),
    ('strap_resistance = "0.83 ohm"', 'strap_resistance = "0 ohm"', 'strap_resistance = "-0.001 ohm"'),
    ('i_l_min = ["19 uA", "25 uA"]', 'i_l_min = ["19 uA", "19.001 uA"]', 'i_l_min = ["19 uA", "19 uA"]'),
    ("b2 = [", "b2 = [1, ", "b2 = [0.999, "),
])
def test_targets_just_inside_and_past_a_bound(root, tmp_path, committed, old, inside, past):
    text = (root / TARGETS).read_text()
    assert text.count(old) == 1
    (tmp_path / "inside.toml").write_text(text.replace(old, inside))
    (tmp_path / "past.toml").write_text(text.replace(old, past))
    sizing.read_targets(tmp_path / "inside.toml")
    with pytest.raises(sizing.InputError):
        sizing.read_targets(tmp_path / "past.toml")


def test_garbled_tables_fail_without_output(root, tmp_path, capsys, committed):
    path = narrowed(root, tmp_path, [committed])
    broken = tmp_path / "tables.npz"
    broken.write_bytes((root / TABLES).read_bytes()[:5000])
    out_file = tmp_path / "devices.toml"
    for tables_path in (broken, tmp_path / "none.npz"):
        code = cli.main(["size", str(path), "--tables", str(tables_path), "--out", str(out_file),
                         "--cache", str(tmp_path / "cache")])
        err = capsys.readouterr().err
        print(err)
        assert code == 1 and not out_file.exists()
        assert "make tables" in err


def test_wrong_kit_device_fails(tables):
    with pytest.raises(devices.DeviceTableError):
        tables.vgs("nokit_nfet", "tt", 27, 1.0, 1e-7, 0.2)


def test_quarter_micron_pair_fails(root, tmp_path, capsys, committed):
    # Design review R9: a 1/4 um pair in strong inversion starves the shunts or the pair itself
    text = (root / TARGETS).read_text()
    pair = re.search(r"\[pair\]\ngm_id = .+\nw = .+\nl = .+", text).group(0)
    path = narrowed(root, tmp_path, [committed], [(pair, '[pair]\ngm_id = 8\nw = "1 um"\nl = "4 um"')])
    out_file = tmp_path / "devices.toml"
    code, out, _ = size_cli(root, capsys, path, out_file, tmp_path / "cache")
    assert code == 1 and not out_file.exists()
    assert re.search(r"which fails (shunt_saturation|input_pair_headroom) \(M\d, M\d\) at \w+, -?\d+ C", failure_line(out))
