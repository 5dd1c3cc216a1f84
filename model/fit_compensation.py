#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# fit_compensation.py    Minimax sizing of the array's compensation capacitors
# ------------------------------------------------------------------------------------------

"""The transistor levels of the present design are the starting point, and the charge model
(the SystemVerilog model with ideal switches, through array_levels.py) gives only how each
level moves with each capacitor. A step is then the minimax solution of that linear problem
over tt, ss_cold and ff_hot together, held within a trust region.
Run: python3 model/fit_compensation.py [extracted=NETLIST] tt=LOG ss_cold=LOG ff_hot=LOG
where each LOG is a transcript of the levels bench of the present cells/gen_array.py, and
NETLIST the array's extracted netlist (build/extracted/hutsar_array.spice) when the levels
come from the layout."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools"), str(ROOT / "cells")]

import array_levels                               # noqa: E402
import gen_array                                  # noqa: E402
from measure import linearity, read_levels        # noqa: E402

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

# The wire loads that the schematic carried when the table was taken. With the layout drawn,
# the extracted wiring takes their place: to ground where it meets VSS, VDD or a control
# line, and as couplings where it meets another island, VREF or a step node. A unit's own
# top-to-bottom coupling adds to the unit and is left out.
SCHEMATIC_WIRES_FF = {"X": 5.5, "T": [2.48, 1.93, 1.93, 1.93, 1.93, 1.93, 2.48],
                      "B": [33.73, 32.08, 31.53, 31.53, 30.98, 30.43], "N": [1.1] * 5}


def island_names():
    return (["X"] + [f"T{u}" for u in range(1, 8)] + [f"B{u}" for u in range(1, 7)]
            + [f"N{i}" for i in range(1, 6)])


def extracted_wiring(path):
    """fF from each island to ground, and between node pairs, in an extracted netlist."""
    islands = island_names()
    driven = ["VREF"] + [f"S{w}" for w in range(1, 7)]
    ground = dict.fromkeys(islands, 0.0)
    coupling = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[0].upper().startswith("C"):
            continue
        a, b = sorted((fields[1].upper(), fields[2].upper()), key=lambda n: n not in islands)
        value = float(fields[3]) * 1e15
        if a not in islands or {a, b} in [{f"T{u}", f"B{u}"} for u in range(1, 7)]:
            continue
        if b in islands or b in driven:
            coupling[(a, b)] = coupling.get((a, b), 0.0) + value
        else:
            ground[a] += value
    if not any(ground.values()):
        raise SystemExit(f"{path}: no capacitance on any island of the array")
    return ground, coupling


def with_layout(path):
    """The table with the schematic's wire loads swapped for the extracted wiring."""
    ground, coupling = extracted_wiring(path)
    table = {}
    for corner, row in PARASITIC_FF.items():
        table[corner] = {"X": row["X"] - SCHEMATIC_WIRES_FF["X"] + ground["X"], "coupling": coupling}
        for kind in "TBN":
            table[corner][kind] = [value - estimate + ground[f"{kind}{index + 1}"] for index, (value, estimate)
                                   in enumerate(zip(row[kind], SCHEMATIC_WIRES_FF[kind]))]
    return table


# ---- Fit settings ----------------------------------------------------------------------------

CANDIDATES = [("X", w) for w in range(1, 7)] + [(f"B{a}", w) for a in range(1, 6)
                                                for w in range(a + 1, 7)]
SMALLEST_FF = 2.17                    # square cap_cmim of 1.15 um, the least side on the 5 nm grid
ABSOLUTE_WEIGHT = 0.5                 # absolute INL counts half
# The all-ones levels at tt count 2.5 times. Their row is judged on the array bench, whose
# first level read 0.9 mV above the levels bench's on the extracted array, so the fit keeps
# them within about 1.5 mV rather than the row's 3.125.
ALL_ONES_WEIGHT = 2.5
ALL_ONES = [31, 47, 55, 59, 61, 62]   # transitions 32, 48, 56, 60, 62 and 63
ALL_ONES_MV = [400, 600, 700, 750, 775, 787.5]
TRUST_FF = 8.0                        # or 40 % of a capacitor, whichever is more
C1_TRIM_FF = 100.0


def mim_ff(side_um):
    return gen_array.MIM_FF_PER_UM2 * side_um ** 2 + 4 * gen_array.MIM_FF_PER_UM * side_um


def wiring_table(path=ROOT / "layout" / "hutsar_array.tcl"):
    """The layout's metal-finger compensation, fF by (island, step unit)."""
    text = Path(path).read_text()
    block = re.search(r"set wiring_compensation \{([^}]*)\}", text)
    if not block:
        raise SystemExit(f"{path}: no wiring_compensation table")
    fields = block.group(1).split()
    return {(fields[i], int(fields[i + 1][1:])): float(fields[i + 2]) for i in range(0, len(fields), 3)}


def model(sizes, c1_ff, corner, parasitics=PARASITIC_FF, wiring=None):
    """Levels for MIM sizes (which follow the MIM corner) and wiring sizes (which do not)."""
    table, scale = parasitics[corner], MIM_SCALE[corner]
    parasitic = {"X": table["X"]}
    parasitic.update({f"T{u + 1}": value for u, value in enumerate(table["T"])})
    parasitic.update({f"B{u + 1}": value for u, value in enumerate(table["B"])})
    parasitic.update({f"N{i + 1}": value for i, value in enumerate(table["N"])})
    wiring = np.zeros(len(CANDIDATES)) if wiring is None else wiring
    compensation = {}
    for (island, unit), value, drawn in zip(CANDIDATES, sizes, wiring):
        if value * scale + drawn != 0:
            compensation[(island, f"S{unit}")] = value * scale + drawn
    unit_ff = 4 * mim_ff(gen_array.UNIT_QUARTER_UM) * scale
    return array_levels.levels([c1_ff * scale] + [unit_ff] * 6, parasitic, compensation,
                               table.get("coupling", {}))


def figures(levels, corner):
    result = linearity(levels)
    parts = [result.dnl, result.inl, ABSOLUTE_WEIGHT * result.inl_abs]
    if corner == "tt":
        parts.append(ALL_ONES_WEIGHT * result.inl_abs[ALL_ONES])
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
    extracted = "extracted" in logs
    parasitics = with_layout(logs.pop("extracted")) if extracted else PARASITIC_FF
    corners = ["tt", "ss_cold", "ff_hot"]
    measured = {corner: read_levels(Path(logs[corner]).read_text()) for corner in corners}

    # Present design: MIM sizes, the layout's metal fingers and C1. An extracted netlist holds
    # the fingers already, so the model adds only their change.
    count = len(CANDIDATES)
    mim = np.array([gen_array.COMPENSATION_FF.get(key, 0.0) for key in CANDIDATES])
    drawn = wiring_table()
    wiring = np.array([drawn.get(key, 0.0) for key in CANDIDATES])
    c1_present = 4 * mim_ff(gen_array.C1_QUARTER_UM)
    variables = np.concatenate([mim, wiring, [c1_present]])

    def levels(point, corner):
        added = point[count:2 * count] - (wiring if extracted else 0.0)
        return model(point[:count], point[-1], corner, parasitics, added)

    jacobian = {}
    for corner in corners:
        base = levels(variables, corner)
        jacobian[corner] = np.array([levels(variables + unit, corner) - base
                                     for unit in np.eye(len(variables))]).T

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

    # ---- MIM capacitors below the kit's least size go or grow to it; fingers under 1 fF go
    sizes = point[:count]
    sizes = np.where(sizes < SMALLEST_FF / 2, 0.0, np.maximum(sizes, SMALLEST_FF))
    fingers = np.where(point[count:2 * count] < 1.0, 0.0, point[count:2 * count])
    point = np.concatenate([sizes, fingers, point[-1:]])

    print(f"present worst {worst(variables):.3f} LSB, predicted {worst(point):.3f} LSB")
    for corner in corners:
        result = linearity(predicted(point, corner))
        print(f"{corner:8} DNL {np.abs(result.dnl).max():.3f}  INL {np.abs(result.inl).max():.3f}  "
              f"absolute INL {np.abs(result.inl_abs).max():.3f}")
    errors = 1000 * (predicted(point, "tt")[ALL_ONES] - np.array(ALL_ONES_MV) / 1000)
    print("all-ones levels at tt, mV from nominal:", " ".join(f"{error:+.2f}" for error in errors))
    print("COMPENSATION_FF = {")
    for (island, unit), value in zip(CANDIDATES, sizes):
        if value > 0:
            print(f'    ("{island}", {unit}): {value:.2f},')
    print("}")
    print("set wiring_compensation {")
    print("   " + "".join(f" {island} S{unit} {value:.1f}" for (island, unit), value
                         in zip(CANDIDATES, fingers) if value > 0))
    print("}")
    print(f"C1_QUARTER_UM = {gen_array.mim_side_um(point[-1] / 4):.2f}")


if __name__ == "__main__":
    try:
        main()
    except array_levels.ModelError as error:
        sys.exit(f"fit_compensation.py: {error}")
