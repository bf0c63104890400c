"""Named constraints of the sizing at every corner"""

from dataclasses import dataclass

from emmer import devices
from emmer.sizing import CORNERS, TEMPERATURES, dropout_point, mp_current_per_um, point

CONSTRAINTS = ("follower_saturation", "shunt_saturation", "shunt_range", "input_pair_headroom", "source_headroom",
               "ea_output_low", "mp_drive", "minimum_load", "no_load_balance", "undershoot", "overshoot")

# Held on the excursion model once ngspice has confirmed the compensation
EXCURSIONS = ("undershoot", "overshoot")

# The no-load balance is solved where Mp leaks most
BALANCE_POINTS = (("fs", 125), ("ff", 125))


@dataclass(frozen=True)
class Margin:
    constraint: str
    item: str  # the devices or node that the margin belongs to
    margin: float  # positive when met, in the unit of the constraint or relative for the balance
    value: object  # the figure itself, SI, or the balance state
    corner: str
    temp: int
    vin: float


def every_point(targets):
    return [(corner, temp, vin) for corner in CORNERS for temp in TEMPERATURES for vin in targets["spec"]["vin"]]


def balance_margin(targets, candidate, state):
    """Least relative margin of the no-load balance over its three parts, with the part that sets it."""
    spec, required = targets["spec"], targets["margins"]
    iq_limit = spec["iq"] - required["quiescent_current"]
    vout_limit = spec["vout_noload"] - required["vout_noload"]
    gm2_min = targets["sink"]["gm_over_current"] * candidate.i_l_min
    parts = {
        "quiescent current": (iq_limit - state["iq"]) / iq_limit,
        "VOUT": (vout_limit - state["vout"]) / (vout_limit - spec["vref"]),
        "gm of Mp": (state["gm2"] - gm2_min) / gm2_min,
    }
    if not state["found"]:
        parts["pull-up reach"] = -1.0
    part = min(parts, key=parts.get)
    return parts[part], part


def evaluate(tables, targets, candidate, sized, points=None, memo=None, balance=True):
    """Every margin at the given corners, temperatures and input voltages, all of them by default."""
    spec, required = targets["spec"], targets["margins"]
    i_b = targets["bias"]["i_b"]
    mp = sized["Mp"]
    strap = targets["pass"]["strap_resistance"]
    vin_drop, vout_drop = dropout_point(targets)
    low_limit, high_limit = targets["sink"]["i_l_min"]
    results = []
    for corner, temp, vin in points or every_point(targets):
        here = point(tables, targets, candidate, sized, corner, temp, vin, memo)
        stack = here.stack()

        def add(constraint, item, slack, figure, at_vin=vin):
            wanted = required.get(constraint, 0.0)
            results.append(Margin(constraint, item, slack - wanted, figure, corner, temp, at_vin))

        # Saturation and range of the input stack
        slack = stack["vds3"] - here.look("vdsat", "M3", i_b, stack["vds3"], stack["x1"])
        add("follower_saturation", "M3, M4", slack, slack)
        slack = stack["x1"] - here.look("vdsat", "M5", 2 * i_b, stack["x1"])
        add("shunt_saturation", "M5, M6", slack, slack)
        ratio = here.shunt_range()
        add("shunt_range", "M5, M6", ratio, ratio)
        slack = stack["vds1"] - max(here.look("vdsat", "M1", i_b, stack["vds1"], stack["x1"]), 4 * here.thermal)
        add("input_pair_headroom", "M1, M2", slack, slack)
        slack = stack["vsd7"] - here.look("vdsat", "M7", i_b, stack["vsd7"])
        add("source_headroom", "M7, M8", slack, slack)

        # Sink at balance against the minimum-load range
        sink = here.sink(0.0)
        add("minimum_load", "M32", min(sink - low_limit, high_limit - sink), sink)

        # Gate at the dropout: the lowest that the pull-down reaches against what Mp needs for i_load
        if vin == min(spec["vin"]):
            dropout = point(tables, targets, candidate, sized, corner, temp, vin_drop, memo)
            low = dropout.ea_low(vout_drop)
            try:
                needed = _gate_for(tables, mp, corner, temp, vin_drop, vout_drop, spec["i_load"], strap)
            except devices.DeviceTableError:
                needed = float("-inf")
            add("ea_output_low", "GATE", needed - low, low, vin_drop)
            per_um = mp_current_per_um(tables, corner, temp, mp.l, mp.w, vin_drop, vout_drop, low, spec["i_load"],
                                       strap)
            drive = per_um * mp.width / spec["i_load"]
            add("mp_drive", "Mp", drive, drive, vin_drop)

        # No-load balance where Mp leaks most, at the highest input voltage
        if balance and (corner, temp) in BALANCE_POINTS and vin == max(spec["vin"]):
            state = here.balance()
            margin, part = balance_margin(targets, candidate, state)
            results.append(Margin("no_load_balance", part, margin, state, corner, temp, vin))
    return results


def _gate_for(tables, mp, corner, temp, vin, vout, current, strap):
    """Gate voltage at which Mp carries the current through its straps."""
    drop = current * strap / 2
    vsg = tables.vgs(mp.model, corner, temp, mp.l, current / mp.width, vin - vout - 2 * drop, width=mp.w)
    return vin - drop - vsg


def worst(margins):
    """Least margin of each constraint, with where it lies."""
    least = {}
    for entry in margins:
        if entry.constraint not in least or entry.margin < least[entry.constraint].margin:
            least[entry.constraint] = entry
    return least


def excused(targets, entry):
    return any(entry.constraint == item["constraint"] and entry.corner == item.get("corner", entry.corner)
               and entry.temp == item.get("temp", entry.temp) for item in targets["out_of_reach"])
