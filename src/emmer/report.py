"""emmer size: search, checks and the device table"""

from pathlib import Path

from emmer import compensation, constraints, devices, exact, excursion, mismatch, outputerror, search, smallsignal
from emmer.sizing import SizingError, candidates, from_table, ldo_netlist, point, read_targets, render, size

UNITS = {"mp_drive": ("", 1.0), "shunt_range": ("", 1.0), "minimum_load": ("uA", 1e6)}
OWN_UNITS = {"minimum_load": ("uA", 1e6)}


def table_signal(tables, targets, candidate, sized, memo):
    """Small-signal parameters of a candidate from the transistor tables, at every point."""
    from emmer import tablesignal

    sinks = {(corner, temp, vin): point(tables, targets, candidate, sized, corner, temp, vin, memo).sink(0.0)
             for corner, temp, vin in constraints.every_point(targets)}
    bias = targets["bias"]
    return tablesignal.estimate(tables, sized, bias["i_b"], candidate.i_ca, candidate.b1, candidate.b2, sinks,
                                i_cascode=bias["i_cascode"], vref=targets["spec"]["vref"],
                                memo=memo.setdefault("tablesignal", {}))


def closed_forms(tables, targets, candidate, sized, memo):
    """C_CA and C_SM by equations (12) and (16) from the table figures at tt, 27 C, the search's starting point."""
    spec, goals = targets["spec"], targets["compensation"]
    here = point(tables, targets, candidate, sized, "tt", 27, min(spec["vin"]), memo)
    stack = here.stack()
    i_b = targets["bias"]["i_b"]
    gm1 = candidate.b2 * here.look("gm_id", "M1", i_b, stack["vds1"], stack["x1"]) * i_b
    sink = here.sink(0.0)
    vsd = min(spec["vin"]) - spec["vref"]
    gm2 = here.mp_gm(sink, vsd)
    width = sized["Mp"].width
    c_gg, c_gd = here.look("cgg", "Mp", sink, vsd) * width, here.look("cgd", "Mp", sink, vsd) * width
    b = candidate.b1 * candidate.b2
    c_ca = compensation.c_ca(goals["k_it"], goals["k_et"], b, gm1, gm2, c_gg - c_gd, max(spec["c_load"]))
    c_sm = compensation.c_sm(compensation.c_fb(goals["k_it"], b, c_ca), c_gd)
    return {"Gm1": gm1, "Gm2_min": gm2, "I_L_min": sink, "C_CA": c_ca, "C_SM": c_sm}


def _figure(entry):
    unit, scale = OWN_UNITS.get(entry.constraint, UNITS.get(entry.constraint, ("mV", 1e3)))
    if entry.constraint in ("mp_drive", "shunt_range"):
        return f"{entry.value:.3f}", f"{entry.margin:+.3f}"
    if entry.constraint == "no_load_balance":
        state = entry.value
        return f"{state['iq'] * 1e6:.1f} uA, {state['vout']:.4f} V", f"{entry.margin:+.3f} ({entry.item})"
    if entry.constraint == "ea_output_low":
        return f"{entry.value * 1e3:.1f} mV", f"{entry.margin * 1e3:+.1f} mV"
    return f"{entry.value * scale:.1f} {unit}", f"{entry.margin * scale:+.1f} {unit}"


def _where(entry):
    return f"{entry.corner}, {entry.temp} C, {entry.vin:g} V"


def _caps_where(where):
    corner, temp, vin, gm2, c_load = where
    return f"{corner}, {temp} C, {vin:g} V, Gm2 {gm2 * 1e3:.3g} mS, C_L {c_load * 1e12:.0f} pF"


def budget_lines(entry, limit):
    """Quiescent budget at a no-load balance, branch by branch, with what is left of the limit."""
    state = entry.value
    lines = [f"  Quiescent budget at {_where(entry)}, no load (VFB - VREF {state['shift'] * 1e3:.1f} mV, "
             f"gate {state['gap'] * 1e3:.1f} mV below VIN, Mp gm {state['gm2'] * 1e6:.0f} uA/V):"]
    for name, value in state["branches"].items():
        lines.append(f"    {name:26s} {value * 1e6:6.1f} uA")
    lines.append(f"    {'margin':26s} {(limit - state['iq']) * 1e6:6.1f} uA of {limit * 1e6:g} uA")
    return lines


CONFIRMED = 6


def excursion_verdicts(targets, steps):
    """FAIL and UNMET lines of the excursions past their limit, the open items, and whether any fails.

    An excursion past its limit is unmet where the targets name it out of reach, and fails the sizing
    otherwise.
    """
    spec, margin = targets["spec"], targets["margins"]["excursion"]
    lines, open_items = [], []
    missed = [entry for entry in steps if entry.margin < 0]
    failing = [entry for entry in missed if not constraints.excused(targets, entry)]
    for name, entry in constraints.worst(missed).items():
        count = sum(1 for item in missed if item.constraint == name)
        figure = (f"{name} (predicted) {entry.value * 1e3:.1f} mV at {_where(entry)} against "
                  f"{(spec[name] - margin) * 1e3:g} mV, over it at {count} points")
        if any(item.constraint == name for item in failing):
            lines.append(f"FAIL {figure}")
        else:
            lines.append(f"UNMET {figure}: out of reach, see targets")
            open_items.append(f"{name} {entry.value * 1e3:.1f} mV predicted")
    return lines, open_items, bool(failing)


def confirm(targets, found, cache, workers):
    """C_CA and C_SM on the exact model with the ngspice small-signal parameters of one candidate's netlist."""
    folder = Path(cache)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ldo_sized.spice"
    placeholder = found.details.get("caps") or {"C_CA": 5e-12, "C_SM": 25e-12}
    netlist.write_text(ldo_netlist(targets, found.candidate, found.sized, placeholder))
    return netlist, exact.compensate_exact(smallsignal.extract(netlist, cache, workers), targets)


def run(targets_path, tables_path=None, out=None, cache="build/smallsignal", workers=None, progress=print):
    """Search, check every constraint and write the device table. Returns (report, passed)."""
    targets = read_targets(targets_path)
    tables = devices.load(tables_path)
    memo = {}
    grid = candidates(targets)
    try:
        ranked = search.run(tables, targets, grid, table_signal, memo, progress)
    except SizingError as error:
        return f"Sizing of {targets_path}\nFAIL search: {error}\nemmer size FAIL: nothing written", False

    # Confirm the compensation with ngspice, best first, until one candidate holds it
    lines = [f"Sizing of {targets_path}", ""]
    feasible = [found for found in ranked if found.feasible][:CONFIRMED]
    chosen = None
    for rank, found in enumerate(feasible, 1):
        netlist, caps = confirm(targets, found, cache, workers)
        verdict = "holds" if caps["feasible"] else "fails"
        lines.append(f"  candidate {rank}: {found.candidate.label()}, score {found.score:+.3f}: exact model on the "
                     f"ngspice operating points {verdict} K_1, K_E and the phase margin within "
                     f"{targets['compensation']['ccomp'] * 1e12:g} pF (least K_1 {caps['K_1']:.3f}, least K_E "
                     f"{caps['K_E']:.3f}, least phase margin {caps['PM']:.1f} deg)")
        if caps["feasible"]:
            chosen, found_caps = found, caps
            break
    if chosen is None:
        goals = targets["compensation"]
        lines.append(f"FAIL compensation: none of the {len(feasible)} best candidates holds K_1 {goals['k1_min']:g}, "
                     f"K_E {goals['ke_min']:g} and {goals['pm_min']:g} deg within {goals['ccomp'] * 1e12:g} pF at the "
                     f"MIM high corner")
        lines.append("emmer size FAIL: nothing written")
        return "\n".join(lines), False
    candidate, sized = chosen.candidate, chosen.sized
    runner_up = next((found for found in ranked if found is not chosen), None)
    margins = constraints.evaluate(tables, targets, candidate, sized, memo=memo)

    # Least margin of each constraint, out-of-reach points apart
    lines += ["", f"  chosen of {len(grid)} candidates: {candidate.label()}, score {chosen.score:+.3f} "
              f"({', '.join(f'{name} {value:+.3f}' for name, value in chosen.parts.items())})"]
    if runner_up is not None:
        lines.append(f"  runner-up: {runner_up.candidate.label()}, score {runner_up.score:+.3f}, "
                     f"weakest {runner_up.weakest()}")
    lines += ["", f"  {'constraint':22s} {'least figure':>22s} {'margin':>24s}   where (corner, temp, VIN)"]
    held = [entry for entry in margins if not constraints.excused(targets, entry)]
    for name, entry in constraints.worst(held).items():
        figure, margin = _figure(entry)
        lines.append(f"  {name:22s} {figure:>22s} {margin:>24s}   {_where(entry)}")
    unmet = [entry for entry in margins if entry.margin < 0 and constraints.excused(targets, entry)]
    for name, entry in constraints.worst(unmet).items():
        count = sum(1 for item in unmet if item.constraint == name)
        figure, margin = _figure(entry)
        lines.append(f"  {name:22s} {figure:>22s} {margin:>24s}   {_where(entry)}, unmet at {count} points")

    # Devices and the quiescent budget at the worst balance
    mp = sized["Mp"]
    lines += ["", f"  Mp {mp.width:g}/{mp.l:g} um, M32 {sized['M32'].fingers} x {sized['M32'].w:g}/{sized['M32'].l:g} um, "
                  f"M1 to M4 {sized['M1'].fingers} x {sized['M1'].w:g}/{sized['M1'].l:g} um"]
    balances = [entry for entry in margins if entry.constraint == "no_load_balance"]
    worst_balance = max(balances, key=lambda entry: entry.value["iq"])
    lines += budget_lines(worst_balance, targets["spec"]["iq"] - targets["margins"]["quiescent_current"])
    typical = closed_forms(tables, targets, candidate, sized, memo)
    lines.append(f"  Closed forms (16) and (12) at tt, 27 C: Gm1 {typical['Gm1'] * 1e6:.1f} uA/V, Gm2,min "
                 f"{typical['Gm2_min'] * 1e6:.0f} uA/V at {typical['I_L_min'] * 1e6:.1f} uA, C_CA {typical['C_CA'] * 1e12:.2f} pF, "
                 f"C_SM {typical['C_SM'] * 1e12:.2f} pF")
    if "caps" in chosen.details:
        estimate = chosen.details["caps"]
        lines.append(f"  Exact model on the table estimate: C_CA {estimate['C_CA'] * 1e12:.2f} pF, "
                     f"C_SM {estimate['C_SM'] * 1e12:.2f} pF, least K_1 {estimate['K_1']:.3f}, "
                     f"least phase margin {estimate['PM']:.1f} deg")
    total = found_caps["C_CA"] + found_caps["C_SM"]
    lines.append(f"  Exact model on the ngspice operating points: C_CA = {found_caps['C_CA'] * 1e12:.2f} pF, "
                 f"C_SM = {found_caps['C_SM'] * 1e12:.2f} pF, C_CA + C_SM {total * 1e12:.1f} pF, "
                 f"{total * exact.MIM_HIGH * 1e12:.1f} pF at the MIM high corner")
    lines.append(f"  least K_1 {found_caps['K_1']:.3f} at {_caps_where(found_caps['K_1_at'])}, as the openloop bench "
                 f"fits it; {found_caps['loop_K_1']:.3f} at {_caps_where(found_caps['loop_K_1_at'])} from the "
                 f"loop's own denominator")
    lines.append(f"  least K_E {found_caps['K_E']:.3f} at {_caps_where(found_caps['K_E_at'])}, as fitted; "
                 f"{found_caps['loop_K_E']:.3f} at {_caps_where(found_caps['loop_K_E_at'])} from the denominator")
    lines.append(f"  least phase margin {found_caps['PM']:.1f} deg at {_caps_where(found_caps['PM_at'])}")
    if found_caps["unread"]:
        lines.append(f"  the fit left a right-half-plane pole at {len(found_caps['unread'])} points, which take K_1 "
                     f"and K_E of the denominator: " + "; ".join(_caps_where(where) for where in found_caps["unread"]))
    caps = {"C_CA": found_caps["C_CA"], "C_SM": found_caps["C_SM"]}

    # Load steps on the excursion model at every point, into the larger C_L
    spec = targets["spec"]
    found_design = excursion.design_of(tables, sized, candidate, caps)
    predicted = excursion.predict(netlist, tables, found_design, constraints.every_point(targets),
                                  Path(cache) / "excursion", max(spec["c_load"]), workers)
    steps = excursion.margins(targets, predicted)
    limit = {name: (spec[name] - targets["margins"]["excursion"]) * 1e3 for name in constraints.EXCURSIONS}
    lines.append(f"  Excursion model, 1 to 10 mA and back in 1 us into {max(spec['c_load']) * 1e12:g} pF, C_X "
                 f"{found_design.c_x * 1e12:.2f} pF:")
    for name, entry in constraints.worst(steps).items():
        count = sum(1 for item in steps if item.constraint == name and item.margin < 0)
        lines.append(f"  {name:22s} {entry.value * 1e3:>19.1f} mV {entry.margin * 1e3:>+21.1f} mV   {_where(entry)}"
                     f" (limit {limit[name]:g} mV), over the limit at {count} of {len(predicted)} points")

    # Output error from the kit's matching coefficients on the ngspice operating point
    held_error = targets["spec"]["output_error"] - targets["margins"]["output_error"]
    lines.append(f"  output error on the table estimate: 3 sigma {chosen.details['output_error'] * 1e3:.1f} mV at tt, 27 C, "
                 f"held at {held_error * 1e3:g} mV")
    error = mismatch.predict(netlist, Path(cache) / "mismatch")
    largest = sorted(error.contributors, key=lambda item: item.sigma, reverse=True)[:3]
    lines.append(f"  predicted output error at tt, 27 C, 1 mA: |mean| + 3 sigma {error.worst * 1e3:.1f} mV "
                 f"(mean {error.mean * 1e3:.2f} mV, sigma {error.sigma * 1e3:.2f} mV), largest "
                 + ", ".join(f"{item.device.name} {item.sigma * 1e3:.2f} mV" for item in largest))

    # Verdict: written with its open items named, or PASS
    open_items = [f"{name} at {sum(1 for item in unmet if item.constraint == name)} points"
                  for name in dict.fromkeys(entry.constraint for entry in unmet)]
    if error.worst > targets["spec"]["output_error"]:
        lines.append(f"UNMET output_error (predicted) {error.worst * 1e3:.1f} mV against "
                     f"{targets['spec']['output_error'] * 1e3:g} mV")
        open_items.append(f"output_error {error.worst * 1e3:.1f} mV predicted")
    for entry in unmet:
        figure, _ = _figure(entry)
        lines.append(f"UNMET {entry.constraint} ({entry.item}) {figure} at {_where(entry)}: out of reach, see targets")

    verdicts, unmet_steps, failing = excursion_verdicts(targets, steps)
    lines += verdicts
    open_items += unmet_steps
    if failing:
        lines.append("emmer size FAIL: nothing written")
        return "\n".join(lines), False
    if out:
        Path(out).write_text(render(targets, candidate, sized, caps, targets_path))
        lines.append(f"wrote {out}")
    if open_items:
        lines.append(f"emmer size UNMET: {'; '.join(open_items)}")
    else:
        lines.append("emmer size PASS")
    return "\n".join(lines), True
