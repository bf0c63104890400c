"""Compensation sized on the exact model of Fig. 2"""

import math

import numpy as np

from emmer import compensation, model

MIM_HIGH = 2.231 / 2.0  # MIM capacitance at its high corner against nominal, with the edge allowance

# Compensation on the exact model
STEPS_BETWEEN_LOADS = 6


def operating_set(extracted, c_loads):
    """Parameter arrays over every corner, temperature, input voltage and C_L, with Gm2 stepped between the
    extracted loads by interpolating every parameter in log."""
    fields = ("Gm1", "R_o1", "C_o1", "Gm2", "R_o2", "C_gd", "R_CA", "B", "C_X")
    rows, where = [], []
    for key, loads in extracted.items():
        for low, high in zip(loads, loads[1:]):
            for step in range(STEPS_BETWEEN_LOADS + (1 if high is loads[-1] else 0)):
                fraction = step / STEPS_BETWEEN_LOADS
                row = {name: math.exp((1 - fraction) * math.log(low[name]) + fraction * math.log(high[name]))
                       for name in fields}
                for c_load in c_loads:
                    rows.append({**row, "C_L": c_load})
                    where.append((*key, row["Gm2"], c_load))
    arrays = {name: np.array([row[name] for row in rows]) for name in fields + ("C_L",)}
    return arrays, where


def exact_k(arrays, c_ca, c_sm):
    """K_1 and K_E at every point of the set for one pair of capacitors."""
    params = model.Params(Gm1=arrays["Gm1"], R_o1=arrays["R_o1"], C_o1=arrays["C_o1"], Gm2=arrays["Gm2"],
                          R_o2=arrays["R_o2"], C_L=arrays["C_L"], C_FB=c_sm + arrays["C_gd"], C_CA=c_ca,
                          R_CA=arrays["R_CA"], B=arrays["B"], C_X=arrays["C_X"])
    coefficients = model.exact(params)
    return compensation.k1(coefficients), compensation.ke(coefficients)


def _least_margin(arrays, where, c_ca, c_sm, points):
    """Least phase margin of the exact model over the given points, and where it lies."""
    least = (float("inf"), None)
    for index in points:
        params = model.Params(**{name: float(arrays[name][index]) for name in
                                 ("Gm1", "R_o1", "C_o1", "Gm2", "R_o2", "C_L", "R_CA", "B", "C_X")},
                              C_FB=c_sm + float(arrays["C_gd"][index]), C_CA=c_ca)
        margin = model.phase_margin(params)[0]
        least = min(least, (margin, where[index]), key=lambda item: item[0])
    return least


PM_POINTS = 40


def compensate_exact(extracted, targets):
    """Least C_CA + C_SM on a grid that holds K_1, K_E and the phase margin at every point.

    The phase margin is taken at the points of least K_E, which is where the external loop is weakest.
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

    # Cheapest first among those that hold K_1 and K_E, then the phase margin
    feasible = sorted(entry for entry in candidates if entry[1] >= 1.0 and entry[0] <= limit)
    chosen, margin = None, (float("-inf"), None)
    for total, score, c_ca, c_sm in feasible:
        _, ke = exact_k(arrays, c_ca, c_sm)
        margin = _least_margin(arrays, where, c_ca, c_sm, np.argsort(ke)[:PM_POINTS])
        if margin[0] >= goals["pm_min"]:
            chosen = (c_ca, c_sm)
            break
    if chosen is None:
        _, _, c_ca, c_sm = max(candidates, key=lambda entry: entry[1])
    else:
        c_ca, c_sm = chosen
    k1, ke = exact_k(arrays, c_ca, c_sm)
    if chosen is None:
        margin = _least_margin(arrays, where, c_ca, c_sm, np.argsort(ke)[:PM_POINTS])
    worst_k1, worst_ke = int(np.argmin(k1)), int(np.argmin(ke))
    return {"C_CA": round(c_ca * 1e12, 2) * 1e-12, "C_SM": round(c_sm * 1e12, 2) * 1e-12,
            "K_1": float(k1[worst_k1]), "K_1_at": where[worst_k1], "K_E": float(ke[worst_ke]),
            "K_E_at": where[worst_ke], "PM": margin[0], "PM_at": margin[1], "feasible": chosen is not None}
