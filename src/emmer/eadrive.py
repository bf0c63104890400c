"""Gate drive of the error amplifier"""

import math
import re

from emmer import simulate

LOADS = ("1m", "10m")
DIRECTIONS = ("pull-down", "pull-up")
MARK = re.compile(r"^ea drive point: load (\S+) (\S+)\s*$", re.MULTILINE)
GATE_NAMES = {"1m": "gate_1ma_v", "10m": "gate_10ma_v"}
CURRENTS = {
    "pull-down": ("quiescent_down_ua", "peak_down_ua"),
    "pull-up": ("quiescent_up_ua", "peak_up_ua", "up_20mv_ua", "id2_ua"),
}
RATIO_NAMES = {"pull-down": "down_ratio", "pull-up": "up_ratio"}

# V_D of the small-signal point in the bench (up_20mv_ua)
SMALL_VD = 0.02

# Relative difference allowed between the pull-up at SMALL_VD and the weak-inversion estimate.
# A missing B2 / 2 at B2 = 1 or 4 is a factor of 2, and a swapped V_D a factor of about 0.37.
PULL_UP_TOLERANCE = 0.15


def _number(value, name, source):
    if not math.isfinite(value):
        raise simulate.SimulationError(f"{source}: {name} = {value} is not finite")
    return value


def read(text):
    """{load: figures} of the ea_drive bench, for both loads in the order the bench runs them.

    Each load gives its gate voltage (gate_v), the quiescent and peak currents of both directions
    in uA, the pull-up at SMALL_VD, I_D2 at V_D = 0, and class_ab_ratio as down_ratio and up_ratio.
    """
    parts = MARK.split(text)
    found = list(zip(parts[1::3], parts[2::3]))
    expected = [(load, direction) for load in LOADS for direction in DIRECTIONS]
    if found != expected:
        raise simulate.SimulationError(f"ea_drive: expected the points {expected}, found {found}")

    points = {load: {} for load in LOADS}
    for (load, direction), body in zip(found, parts[3::3]):
        source = f"ea_drive at {load}A, {direction}"
        names = CURRENTS[direction] + ("class_ab_ratio",)
        if direction == "pull-down":
            names += (GATE_NAMES[load],)
        values = simulate.values(body, names, source=source)
        figures = points[load]

        # Check every value, then file it under its load
        for name, value in values.items():
            _number(value, name, source)
            if name != GATE_NAMES[load] and value <= 0:
                raise simulate.SimulationError(f"{source}: {name} = {value:g} must be positive")
        figures.update({name: values[name] for name in CURRENTS[direction]})
        figures[RATIO_NAMES[direction]] = values["class_ab_ratio"]
        if direction == "pull-down":
            figures["gate_v"] = values[GATE_NAMES[load]]
    return points


def predicted_pull_up(id2_ua, b2, gm_id, vd=SMALL_VD):
    """Pull-up in uA at V_D from I_D2 at V_D = 0, for M2 in weak inversion.

    The follower M4 holds the source of M2 while V_D moves its gate, so I_D2 grows as
    exp(gm/ID V_D), and M18 to M19 pass B2 / 2 of it to the gate.
    """
    for name, value in (("I_D2", id2_ua), ("B2", b2), ("gm/ID", gm_id)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value} must be positive and finite")
    return b2 / 2 * id2_ua * math.exp(gm_id * vd)


def pull_up_agrees(found_ua, predicted_ua, tolerance=PULL_UP_TOLERANCE):
    if not (math.isfinite(found_ua) and math.isfinite(predicted_ua)) or predicted_ua <= 0:
        raise ValueError(f"cannot compare a pull-up of {found_ua} uA with {predicted_ua} uA")
    return abs(found_ua / predicted_ua - 1) <= tolerance


def read_gate(text):
    """gate_gap_mv and gate_low_mv of the dc bench.

    A negative gap puts the gate above VIN and a negative gate_low_mv puts it below VSS, and both are refused.
    """
    values = simulate.values(text, ("gate_gap_mv", "gate_low_mv"), source="dc")
    for name, value in values.items():
        _number(value, name, "dc")
    if values["gate_gap_mv"] < 0:
        raise simulate.SimulationError(f"dc: gate_gap_mv = {values['gate_gap_mv']:g}, the gate is above VIN")
    if values["gate_low_mv"] < 0:
        raise simulate.SimulationError(f"dc: gate_low_mv = {values['gate_low_mv']:g}, the gate is below VSS")
    return values
