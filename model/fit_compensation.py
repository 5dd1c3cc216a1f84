#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# fit_compensation.py    Minimax sizing of the array's compensation capacitors
# ------------------------------------------------------------------------------------------

"""The transistor levels of the present design are the starting point, and the charge model
gives only how each level moves with each capacitor. A step is then the minimax solution of
that linear problem over tt, ss_cold and ff_hot together, held within a trust region.
Run: python3 model/fit_compensation.py tt=LOG ss_cold=LOG ff_hot=LOG
where each LOG is a transcript of the levels bench of the present cells/gen_array.py."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools"), str(ROOT / "cells")]

import gen_array                                  # noqa: E402
from array_charge import Array, linearity         # noqa: E402
from measure import read_levels                   # noqa: E402

# ---- Island parasitics -----------------------------------------------------------------------

# fF to ground with every switch open, from an AC run of the open array at each corner with the
# comparator on X (schematic, before the step nodes were added); MIM density moves with the
# cap corner, the rest barely does.
PARASITIC_FF = {
    "tt":      {"X": 86.3, "T": [28.4, 16.4, 11.8, 11.8, 11.9, 11.9, 7.8],
                "B": [37.6, 37.0, 37.0, 37.1, 37.1, 34.7], "N": [10.4, 10.4, 10.4, 10.4, 8.1]},
    "ss_cold": {"X": 88.3, "T": [27.2, 14.6, 9.9, 10.0, 10.0, 10.0, 5.9],
                "B": [38.5, 37.8, 37.8, 37.8, 37.9, 35.6], "N": [10.6, 10.6, 10.6, 10.6, 8.3]},
    "ff_hot":  {"X": 83.2, "T": [30.1, 18.6, 14.0, 14.1, 14.2, 14.2, 10.0],
                "B": [37.1, 36.7, 36.7, 36.6, 36.6, 34.2], "N": [10.2, 10.2, 10.2, 10.2, 7.9]},
}
MIM_SCALE = {"tt": 1.0, "ss_cold": 1.1, "ff_hot": 0.9}

# ---- Fit settings ----------------------------------------------------------------------------

CANDIDATES = [("X", w) for w in range(1, 7)] + [(f"B{a}", w) for a in range(1, 6)
                                                for w in range(a + 1, 7)]
SMALLEST_FF = 2.13                    # square cap_cmim of the kit's least side, 1.14 um
ABSOLUTE_WEIGHT = 0.5                 # absolute INL counts half
ALL_ONES_WEIGHT = 1.2                 # the all-ones levels at tt, in LSB
ALL_ONES = [31, 47, 55, 59, 61, 62]   # transitions 32, 48, 56, 60, 62 and 63
TRUST_FF = 8.0                        # or 40 % of a capacitor, whichever is more
C1_TRIM_FF = 40.0


def mim_ff(side_um):
    return gen_array.MIM_FF_PER_UM2 * side_um ** 2 + 4 * gen_array.MIM_FF_PER_UM * side_um


def model(sizes, c1_ff, corner):
    table, scale = PARASITIC_FF[corner], MIM_SCALE[corner]
    parasitic = {"X": table["X"]}
    parasitic.update({f"T{u + 1}": value for u, value in enumerate(table["T"])})
    parasitic.update({f"B{u + 1}": value for u, value in enumerate(table["B"])})
    parasitic.update({f"N{i + 1}": value for i, value in enumerate(table["N"])})
    compensation = {}
    for (island, unit), value in zip(CANDIDATES, sizes):
        if value > 0:
            compensation[(island, f"S{unit}")] = value * scale
            parasitic[island] += gen_array.wire_ff(gen_array.COMPENSATION_WIRE_UM) * scale
    unit_ff = 2 * mim_ff(gen_array.UNIT_HALF_UM) * scale
    return Array(unit_ff=[c1_ff * scale] + [unit_ff] * 6, parasitic_ff=parasitic,
                 compensation=compensation).transition_levels()


def figures(levels, corner):
    dnl, inl, absolute = linearity(levels)
    parts = [dnl, inl, ABSOLUTE_WEIGHT * absolute]
    if corner == "tt":
        parts.append(ALL_ONES_WEIGHT * absolute[ALL_ONES])
    return np.concatenate(parts)


def box_least_squares(matrix, target, weight, low, high, iterations=1500):
    """Weighted least squares with bounds, by accelerated projected gradient."""
    root = np.sqrt(weight)[:, None]
    scaled = matrix * root
    norm = np.linalg.norm(scaled, axis=0).clip(1e-12)
    scaled, goal = scaled / norm, target * root[:, 0]
    lipschitz = np.linalg.norm(scaled, 2) ** 2
    point = np.clip((low + high) / 2 * norm, low * norm, high * norm)
    lead, momentum = point.copy(), 1.0
    for _ in range(iterations):
        gradient = scaled.T @ (scaled @ lead - goal)
        step = np.clip(lead - gradient / lipschitz, low * norm, high * norm)
        following = (1 + math.sqrt(1 + 4 * momentum ** 2)) / 2
        lead = step + (momentum - 1) / following * (step - point)
        point, momentum = step, following
    return point / norm


def main():
    logs = dict(argument.split("=", 1) for argument in sys.argv[1:])
    corners = ["tt", "ss_cold", "ff_hot"]
    measured = {corner: read_levels(Path(logs[corner]).read_text()) for corner in corners}

    # Present design, with C1 as a trim on top of the model's own precharge rule
    present = np.array([gen_array.COMPENSATION_FF.get(key, 0.0) for key in CANDIDATES])
    c1_present = 2 * mim_ff(gen_array.C1_HALF_UM)
    variables = np.append(present, c1_present)
    jacobian = {}
    for corner in corners:
        base = model(present, c1_present, corner)
        columns = []
        for index in range(len(variables)):
            moved = variables.copy()
            moved[index] += 1.0
            columns.append(model(moved[:-1], moved[-1], corner) - base)
        jacobian[corner] = np.array(columns).T

    def predicted(point, corner):
        return measured[corner] + jacobian[corner] @ (point - variables)

    def worst(point):
        return max(np.abs(figures(predicted(point, corner), corner)).max() for corner in corners)

    reach = np.maximum(TRUST_FF, 0.4 * variables)
    low = np.maximum(0.0, variables - reach)
    high = variables + reach
    low[-1], high[-1] = c1_present - C1_TRIM_FF, c1_present + C1_TRIM_FF

    # ---- Lawson's minimax iteration on the linear problem
    point = variables.copy()
    for _ in range(6):
        rows, targets = [], []
        for corner in corners:
            base = figures(predicted(point, corner), corner)
            sensitivity = np.array([figures(predicted(point + unit, corner), corner) - base
                                    for unit in np.eye(len(point))]).T
            rows.append(sensitivity)
            targets.append(sensitivity @ point - base)
        matrix, target = np.vstack(rows), np.concatenate(targets)
        weight = np.full(len(target), 1.0 / len(target))
        for _ in range(60):
            trial = box_least_squares(matrix, target, weight, low, high)
            residual = np.abs(matrix @ trial - target)
            weight = weight * residual / (weight * residual).sum()
        for fraction in (1.0, 0.5, 0.25):
            candidate = point + fraction * (trial - point)
            if worst(candidate) < worst(point):
                point = candidate
                break

    # ---- Capacitors below the kit's least size go or grow to it
    sizes = point[:-1]
    sizes = np.where(sizes < SMALLEST_FF / 2, 0.0, np.maximum(sizes, SMALLEST_FF))
    point = np.append(sizes, point[-1])

    print(f"present worst {worst(variables):.3f} LSB, predicted {worst(point):.3f} LSB")
    for corner in corners:
        dnl, inl, absolute = linearity(predicted(point, corner))
        print(f"{corner:8} DNL {np.abs(dnl).max():.3f}  INL {np.abs(inl).max():.3f}  "
              f"absolute INL {np.abs(absolute).max():.3f}")
    print("COMPENSATION_FF = {")
    for (island, unit), value in zip(CANDIDATES, sizes):
        if value > 0:
            print(f'    ("{island}", {unit}): {value:.2f},')
    print("}")
    half = point[-1] / 2
    perimeter = 4 * gen_array.MIM_FF_PER_UM
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * gen_array.MIM_FF_PER_UM2 * half)) \
        / (2 * gen_array.MIM_FF_PER_UM2)
    print(f"C1_HALF_UM = {side:.2f}")


if __name__ == "__main__":
    main()
