"""Search of B1, B2, I_CA and the minimum load"""

from dataclasses import dataclass, field

from emmer import constraints, devices, exact, outputerror
from emmer.sizing import SizingError, point, size


# Scored, not held: the compensation on the table estimate, which ngspice confirms for the chosen candidate
SCORED_ONLY = ("C_CA + C_SM",)


@dataclass
class Assessment:
    candidate: object
    sized: dict = None
    failed: list = field(default_factory=list)  # margins of the held constraints that fail
    parts: dict = field(default_factory=dict)  # relative margin of each scored row
    details: dict = field(default_factory=dict)
    error: str = ""

    @property
    def feasible(self):
        held = [value for name, value in self.parts.items() if name not in SCORED_ONLY]
        return not self.failed and not self.error and all(value >= 0 for value in held)

    @property
    def score(self):
        """Least relative margin over the scored rows."""
        if self.error:
            return float("-inf")
        return min(self.parts.values()) if self.parts else float("-inf")

    def weakest(self):
        if self.error:
            return self.error
        if self.failed:
            entry = min(self.failed, key=lambda item: item.margin)
            return f"{entry.constraint} ({entry.item}) at {entry.corner}, {entry.temp} C, {entry.vin:g} V"
        held = {name: value for name, value in self.parts.items() if name not in SCORED_ONLY}
        failing = {name: value for name, value in held.items() if value < 0} or self.parts
        part = min(failing, key=failing.get)
        return f"{part} {failing[part]:+.3f}"


def assess(tables, targets, candidate, memo, signal, coefficients):
    """Run one candidate through the DC constraints, the no-load balance, the output error and the compensation."""
    found = Assessment(candidate)
    try:
        found.sized = size(targets, tables, candidate, memo)
        margins = constraints.evaluate(tables, targets, candidate, found.sized, memo=memo)
    except (SizingError, devices.DeviceTableError) as error:
        found.error = str(error)
        return found
    found.failed = [entry for entry in margins if entry.margin < 0 and entry.constraint != "no_load_balance"
                    and not constraints.excused(targets, entry)]
    balance = [entry for entry in margins if entry.constraint == "no_load_balance"
               and not constraints.excused(targets, entry)]
    if balance:
        worst_balance = min(balance, key=lambda entry: entry.margin)
        found.parts["no-load balance"] = worst_balance.margin
        found.details["balance"] = worst_balance

    # Output error at tt, 27 C against the limit less its margin
    typical = point(tables, targets, candidate, found.sized, "tt", 27, min(targets["spec"]["vin"]), memo)
    error, terms = outputerror.estimate(typical, coefficients)
    limit = targets["spec"]["output_error"] - targets["margins"]["output_error"]
    found.parts["output error"] = (limit - error) / limit
    found.details["output_error"] = error

    # Compensation on the exact model with small-signal parameters from the tables
    if signal is not None and not found.failed:
        caps = exact.compensate_exact(signal(tables, targets, candidate, found.sized, memo), targets)
        total = (caps["C_CA"] + caps["C_SM"]) * exact.MIM_HIGH
        limit = targets["compensation"]["ccomp"]
        found.parts["C_CA + C_SM"] = (limit - total) / limit if caps["feasible"] else -1.0
        found.details["caps"] = caps
    return found


def rank(assessments):
    """Feasible first, then those that fail fewest held constraints, then the most margin, then the grid order."""
    return sorted(assessments, key=lambda item: (not item.feasible, bool(item.error), len(item.failed), -item.score,
                                                 item.candidate))


def pick(assessments):
    """Best and runner-up."""
    ranked = rank(assessments)
    return ranked[0], (ranked[1] if len(ranked) > 1 else None)


def run(tables, targets, grid, signal=None, memo=None, progress=print):
    """Assess every candidate of the grid and pick one. Raises SizingError when none is feasible."""
    memo = {} if memo is None else memo
    coefficients = outputerror.coefficients()
    assessments = []
    for index, candidate in enumerate(grid, 1):
        found = assess(tables, targets, candidate, memo, signal, coefficients)
        assessments.append(found)
        progress(f"search {index}/{len(grid)}: {candidate.label()}: "
                 + ("feasible" if found.feasible else "infeasible") + f", score {found.score:+.3f}, "
                 f"weakest {found.weakest()}")
    ranked = rank(assessments)
    if not ranked[0].feasible:
        raise SizingError(f"no candidate of the grid holds every constraint; the best is {ranked[0].candidate.label()}, "
                          f"which fails {ranked[0].weakest()}")
    return ranked
