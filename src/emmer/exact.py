"""Compensation sized on the exact model of Fig. 2"""

import math

import numpy as np

from emmer import compensation, model, openloop, table

MIM_HIGH = 2.231 / 2.0  # MIM capacitance at its high corner against nominal, with the edge allowance

# Compensation on the exact model
STEPS_BETWEEN_LOADS = 6
FIELDS = ("Gm1", "R_o1", "C_o1", "Gm2", "R_o2", "C_gd", "R_CA", "B", "C_X", *model.TERMS)

# The sweep of the openloop bench, ac dec 40 1m 1g
BENCH_FREQUENCY = np.logspace(-3.0, 9.0, 12 * 40 + 1)


def _between(low, high, fraction):
    """Log interpolation, or linear where a value is not positive (a term that is off)."""
    if low > 0.0 and high > 0.0:
        return math.exp((1 - fraction) * math.log(low) + fraction * math.log(high))
    return (1 - fraction) * low + fraction * high


def operating_set(extracted, c_loads):
    """Parameter arrays over every corner, temperature, input voltage and C_L, with Gm2 stepped between the
    extracted loads by interpolating every parameter in log. A parameter that a point does not give is off.
    MIM is the capacitance of both capacitors at the point's corner against nominal, and MEASURED marks the
    extracted loads, which are the loads of the benches."""
    rows, where = [], []
    for key, loads in extracted.items():
        scale = table.mim_scale(key[0])
        for low, high in zip(loads, loads[1:]):
            for step in range(STEPS_BETWEEN_LOADS + (1 if high is loads[-1] else 0)):
                fraction = step / STEPS_BETWEEN_LOADS
                row = {name: _between(low.get(name, 0.0), high.get(name, 0.0), fraction) for name in FIELDS}
                measured = fraction in (0.0, 1.0)
                for c_load in c_loads:
                    rows.append({**row, "C_L": c_load, "MIM": scale, "MEASURED": measured})
                    where.append((*key, row["Gm2"], c_load))
    arrays = {name: np.array([row[name] for row in rows]) for name in FIELDS + ("C_L", "MIM", "MEASURED")}
    return arrays, where


def params(arrays, c_ca, c_sm, index=None):
    """The model's elements at every point of the set, or at one."""
    pick = (lambda name: arrays[name]) if index is None else (lambda name: float(arrays[name][index]))
    mim = pick("MIM")
    return model.Params(Gm1=pick("Gm1"), R_o1=pick("R_o1"), C_o1=pick("C_o1"), Gm2=pick("Gm2"), R_o2=pick("R_o2"),
                        C_L=pick("C_L"), C_FB=c_sm * mim + pick("C_gd"), C_CA=c_ca * mim, R_CA=pick("R_CA"),
                        B=pick("B"), C_X=pick("C_X"), **{name: pick(name) for name in model.TERMS})


def exact_k(arrays, c_ca, c_sm):
    """K_1 and K_E from the loop's own denominator at every point of the set, for one pair of capacitors."""
    coefficients = model.exact(params(arrays, c_ca, c_sm))
    return compensation.k1(coefficients), compensation.ke(coefficients)


def fitted_k(point):
    """K_1 and K_E as the openloop bench reads them: its own fit over its own sweep of the model's T(s)."""
    transfer = model.transfer(point, 2j * np.pi * BENCH_FREQUENCY)
    result = openloop.fit_bands(BENCH_FREQUENCY, transfer, np.zeros_like(transfer), "model")
    return result.k1, result.ke


def least_fitted(arrays, where, c_ca, c_sm, points, floor=None):
    """Least fitted K_1 and K_E over the given points, each with where it lies, and the points whose fit
    failed. At 10 mA the fit can leave a right-half-plane pole in every band, and such a point takes K_1
    and K_E of the loop's own denominator instead. With floor = (K_1, K_E) the pass stops at the first
    point below either, so give the points of least K first."""
    least = {"K_1": (math.inf, None), "K_E": (math.inf, None)}
    unread = []
    for index in points:
        point = params(arrays, c_ca, c_sm, index)
        try:
            k1, ke = fitted_k(point)
        except openloop.FitError:
            unread.append(where[index])
            coefficients = model.exact(point)
            k1, ke = compensation.k1(coefficients), compensation.ke(coefficients)
        for name, value in (("K_1", k1), ("K_E", ke)):
            if value < least[name][0]:
                least[name] = (float(value), where[index])
        if floor is not None and (k1 < floor[0] or ke < floor[1]):
            break
    return least, unread


def _least_margin(arrays, where, c_ca, c_sm, points):
    """Least phase margin of the exact model over the given points, and where it lies."""
    least = (float("inf"), None)
    for index in points:
        margin = model.phase_margin(params(arrays, c_ca, c_sm, index))[0]
        least = min(least, (margin, where[index]), key=lambda item: item[0])
    return least


PM_POINTS = 40


def compensate_exact(extracted, targets):
    """Least C_CA + C_SM on a grid that holds K_1, K_E and the phase margin at every point.

    The grid is screened on K_1 and K_E of the loop's own denominator at every point. A pair that passes must
    then hold the phase margin at the points of least K_E, which is where the external loop is weakest, and
    K_1 and K_E as the openloop bench fits them at its own loads, taken from the least K_1 up.
    """
    spec, goals = targets["spec"], targets["compensation"]
    arrays, where = operating_set(extracted, spec["c_load"])
    limit = goals["ccomp"] / MIM_HIGH
    # Take every C_SM of the grid at once for each C_CA
    column = {name: value[np.newaxis, :] for name, value in arrays.items()}
    sms = np.geomspace(1e-12, 60e-12, 60)
    candidates = []
    for c_ca in np.geomspace(0.5e-12, 20e-12, 50):
        k1, ke = exact_k(column, c_ca, sms[:, np.newaxis])
        scores = np.minimum(np.min(k1, axis=1) / goals["k1_min"], np.min(ke, axis=1) / goals["ke_min"])
        candidates += [(c_ca + c_sm, float(score), c_ca, c_sm) for c_sm, score in zip(sms, scores)]

    floor = (goals["k1_min"], goals["ke_min"])

    def holds(fitted):
        return fitted["K_1"][0] >= floor[0] and fitted["K_E"][0] >= floor[1]

    # Cheapest first among those that hold K_1 and K_E, then the phase margin and the fit
    feasible = sorted(entry for entry in candidates if entry[1] >= 1.0 and entry[0] <= limit)
    # The fit reads K only where the openloop bench does
    every = np.flatnonzero(arrays["MEASURED"])
    chosen, margin, fitted, unread = None, (float("-inf"), None), None, []
    for total, score, c_ca, c_sm in feasible:
        k1, ke = exact_k(arrays, c_ca, c_sm)
        margin = _least_margin(arrays, where, c_ca, c_sm, np.argsort(ke)[:PM_POINTS])
        if margin[0] < goals["pm_min"]:
            continue
        fitted, unread = least_fitted(arrays, where, c_ca, c_sm, every[np.argsort(k1[every])], floor)
        if holds(fitted):
            chosen = (c_ca, c_sm)
            break
    if chosen is None:
        _, _, c_ca, c_sm = max(candidates, key=lambda entry: entry[1])
    else:
        c_ca, c_sm = chosen
    k1, ke = exact_k(arrays, c_ca, c_sm)
    if chosen is None:
        fitted, unread = least_fitted(arrays, where, c_ca, c_sm, every)

    # Report the least phase margin over the benches' loads too
    margin = _least_margin(arrays, where, c_ca, c_sm, np.union1d(np.argsort(ke)[:PM_POINTS], every))
    worst_k1, worst_ke = int(np.argmin(k1)), int(np.argmin(ke))
    return {"C_CA": round(c_ca * 1e12, 2) * 1e-12, "C_SM": round(c_sm * 1e12, 2) * 1e-12,
            "K_1": fitted["K_1"][0], "K_1_at": fitted["K_1"][1], "K_E": fitted["K_E"][0],
            "K_E_at": fitted["K_E"][1], "loop_K_1": float(k1[worst_k1]), "loop_K_1_at": where[worst_k1],
            "loop_K_E": float(ke[worst_ke]), "loop_K_E_at": where[worst_ke],
            "PM": margin[0], "PM_at": margin[1], "unread": unread, "feasible": chosen is not None}
