#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# model_bench.py    Model parameters from block runs, and the model's runs
# ------------------------------------------------------------------------------------------

"""Run by signoff as a command bench, once for each corner and sample: `ramp` for the bench
model, `convert` for the bench convert and `levels` for the bench model_levels."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "model")]

import measure                                   # noqa: E402
from array_levels import (LOAD_LEVELS, OFFSET_LEVELS, PEDESTAL_INPUTS,   # noqa: E402
                          ModelError, run_program)

ISLANDS = ["x"] + [f"t{u}" for u in range(1, 8)] + [f"b{u}" for u in range(1, 7)] \
    + [f"n{i}" for i in range(1, 6)]
DRIVEN = ["vref"] + [f"s{w}" for w in range(1, 7)]

# ---- Switch sets of benches/model_array.sp --------------------------------------------------

# The deck's transient reads the sets in slots 1 to 4 of five, all at 0 V. For each control,
# the nodes of its own switches; no node meets two switches of one set.
SLOTS_PER_LEVEL = 5
CHARGE_LEVELS   = [0.0]


def chain(index):
    return "x" if index == 0 else f"n{index}"


SWITCH_NODES = {0: ["x"] + [f"t{u}" for u in range(1, 8)], 1: ["t1"]}
SWITCH_NODES.update({1 + u: [f"b{u}"] for u in range(1, 7)})
SWITCH_NODES.update({7 + u: [f"t{u}", chain(u - 1)] for u in range(1, 7)})
SWITCH_NODES.update({13 + u: [f"b{u}", f"n{u}"] for u in range(1, 6)})
SWITCH_NODES.update({18 + u: [chain(u - 1), f"n{u}"] for u in range(1, 6)})
SWITCH_NODES.update({23 + s: [f"t{s}", f"t{s + 1}"] for s in range(1, 7)})

RESET, PRE, GROUND = [0], [1], list(range(2, 8))
TOP, BOTTOM = list(range(8, 14)), list(range(14, 19))
BYPASS_ODD, BYPASS_EVEN = [19, 21, 23], [20, 22]
SHARE_ODD, SHARE_EVEN = [24, 26, 28], [25, 27, 29]
SETS = {
    # (level, slot)  controls
    (0, 1): RESET + BOTTOM,
    (0, 2): GROUND + TOP,
    (0, 3): BYPASS_ODD + SHARE_ODD,
    (0, 4): BYPASS_EVEN + SHARE_EVEN + PRE,
}

# A conductance under this is left out of the leakage, which it could not move by a microvolt
# in a conversion.
LEAKAGE_FLOOR_S = 1e-15


class BenchError(Exception):
    pass


# ---- Block runs ---------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff runs this bench")
    return value


def flattened(path, cells):
    """A deck's lines with $ROOT filled in and the project's own includes written in place, as
    signoff writes a plain deck; an include of a cell that the corner's netlist holds is left
    out, as signoff leaves out a deck's own copy of a cell."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            included = path.parent / fields[1]
            if included.stem.lower() not in cells:
                lines += flattened(included, cells)
        else:
            lines.append(line)
    return lines


class StepTooSmall(BenchError):
    pass


def simulate(deck, name, options=()):
    """The deck with the corner's header and cells, and any further option lines, after its
    title line, run in SIGNOFF_DIR. Returns the transcript."""
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text().lower().split("\n")
    cells = {line.split()[1] for line in netlist if line.startswith(".subckt ")}
    lines = flattened(ROOT / deck, cells)
    text = [lines[0], f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}", *options] + lines[1:]
    (folder / f"{name}.sp").write_text("\n".join(text) + "\n")
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=err).returncode
    transcript = (folder / f"{name}.log").read_text(errors="replace")
    messages = (folder / f"{name}.err").read_text(errors="replace")
    # An analysis that stops on its time step leaves the rest of the control script running.
    if "timestep too small" in messages.lower():
        raise StepTooSmall(f"{name}.sp failed: a transient stopped with timestep too small")
    reason = failure(transcript, messages) or (f"exit status {status}" if status != 0 else None)
    if reason:
        raise BenchError(f"{name}.sp failed: {reason}")
    return transcript


# ngspice only warns of these and goes on with the last element of a vector, a vector without
# data or no initial condition. signoff voids a deck bench's run on them, and so does this.
VOIDING_WARNINGS = ("warning from checkvalid", "warning: upper limit", "warning: lower limit",
                    "warning : ic on non-existent node")


def failure(transcript, messages):
    """The first line of a deck's run that voids it: an error, a failed measure or a warning
    that leaves a wrong value behind."""
    for line in messages.splitlines() + transcript.splitlines():
        text = line.strip().lower()
        if text.startswith("error") or text.startswith(VOIDING_WARNINGS):
            return line.strip()
    return None


def figures(transcript, names):
    return {name: value for name, (value, _) in measure.read_figures(transcript, names).items()}


def array_parameters():
    """Nodal capacitance matrix and switch edge charges of the array."""
    columns = [f"{kind}_{other}_{node}" for kind in ("cap", "cond") for node in ISLANDS
               for other in ISLANDS + DRIVEN]
    # Gear integration stalls now and then in the array's drivers at ss_cold; the
    # trapezoidal rule gives the same edge charges to 0.1 fC (failure note 25).
    try:
        transcript = simulate("benches/model_array.sp", "array")
    except StepTooSmall:
        transcript = simulate("benches/model_array.sp", "array_trap", [".option method=trap"])
    found = figures(transcript, columns + ["capacitances_done", "bias_v", "slot_s", "width_s",
                                           "switches_done"])
    matrix = {(other, node): found[f"cap_{other}_{node}"]
              for node in ISLANDS for other in ISLANDS + DRIVEN}
    leakage = leakage_paths(found, found["bias_v"], thermal_voltage())
    data = np.loadtxt(Path(environment("SIGNOFF_DIR")) / "switch_currents.dat", ndmin=2)
    return matrix, edge_charges(data, found["slot_s"], found["width_s"]), leakage


def edge_charges(data, slot, width):
    """Charge that each set's closing and opening edges put on their islands, from the held
    currents of the switch transient: time, then a current column for every island."""
    period = SLOTS_PER_LEVEL * slot
    if data.ndim != 2 or data.shape[1] != 2 * len(ISLANDS):
        raise BenchError(f"switch currents have {data.shape[-1]} columns, not {2 * len(ISLANDS)}")
    time, currents = data[:, 0], data[:, 1::2]
    if np.any(np.diff(time) <= 0) or time[-1] < len(CHARGE_LEVELS) * period * (1 - 1e-6):
        raise BenchError("switch currents are cut short or out of order")

    def charge(start, stop):
        inside = (time >= start) & (time <= stop)
        return np.trapezoid(currents[inside], time[inside], axis=0)

    charges = {}
    for (level, position), controls in SETS.items():
        edge = level * period + position * slot
        closing = charge(edge - 1e-9, edge + width - 1e-9)
        opening = charge(edge + width - 1e-9, edge + slot - 1e-9)
        for control in controls:
            for node in SWITCH_NODES[control]:
                column = ISLANDS.index(node)
                charges[(control, node, level)] = (closing[column], opening[column])
    return charges


def release_charges(matrix):
    transcript = simulate("benches/model_release.sp", "release")
    names = ISLANDS + DRIVEN[1:]
    found = figures(transcript, [f"release_{node}" for node in names])
    return released(matrix, {node: found[f"release_{node}"] for node in names})


def released(matrix, voltages):
    """Charge on each island after the reset opens, against the emptied array: the nodal
    matrix times the voltages of the islands and step nodes. VREF does not move."""
    return {island: sum(matrix[(node, island)] * voltages[node] for node in voltages)
            for island in ISLANDS}


def thermal_voltage():
    return 1.380649e-23 * (float(environment("SIGNOFF_TEMP")) + 273.15) / 1.602176634e-19


def leakage_paths(found, bias, thermal):
    """Between islands, the scale current of the open switches' subthreshold law,
    I = K (exp(-vb/UT) - exp(-va/UT)) from a to b, from their conductance with both sides at
    the bias, G = K/UT exp(-bias/UT). To ground, what the island leaks to no other island, as
    a conductance: that law does not hold with its two sides apart."""
    scale = thermal * np.exp(bias / thermal)
    paths, ground = {}, {}
    for index, node in enumerate(ISLANDS):
        row = sum(found[f"cond_{other}_{node}"] for other in ISLANDS + DRIVEN)
        for other in ISLANDS[index + 1:]:
            conductance = -(found[f"cond_{other}_{node}"] + found[f"cond_{node}_{other}"]) / 2
            if conductance > LEAKAGE_FLOOR_S:
                paths[(node, other)] = conductance * scale
        if row > LEAKAGE_FLOOR_S:
            ground[node] = row
    return paths, ground


def comparator_parameters():
    transcript = simulate("benches/model_comp.sp", "comparator")
    names = [f"offset{i}_mv" for i in range(len(OFFSET_LEVELS))] \
        + [f"load{i}_ff" for i in range(len(LOAD_LEVELS))]
    found = figures(transcript, names)
    offsets = [found[f"offset{i}_mv"] / 1000 for i in range(len(OFFSET_LEVELS))]
    loads = [found[f"load{i}_ff"] * 1e-15 for i in range(len(LOAD_LEVELS))]
    return offsets, loads


def hold_parameters():
    transcript = simulate("benches/model_th.sp", "hold")
    found = figures(transcript, [f"pedestal{i}_mv" for i in range(len(PEDESTAL_INPUTS))])
    return [found[f"pedestal{i}_mv"] / 1000 for i in range(len(PEDESTAL_INPUTS))]


def write_parameters(path):
    matrix, charges, leakage = array_parameters()
    released = release_charges(matrix)
    offsets, loads = comparator_parameters()
    pedestals = hold_parameters()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    sample = os.environ.get("SIGNOFF_SEED") or "nominal"
    lines = [f"# Hutsar model parameters at {corner}, sample {sample}, written by "
             "model/model_bench.py from its block runs"]
    lines += [f"cap {other} {node} {value:.6e}" for (other, node), value in matrix.items()]
    lines += [f"switch {control} {node} {CHARGE_LEVELS[level]} {closing:.6e} {opening:.6e}"
              for (control, node, level), (closing, opening) in sorted(charges.items())]
    lines += [f"release {node} {value:.6e}" for node, value in released.items()]
    lines += [f"thermal {thermal_voltage():.6e}"]
    paths, ground = leakage
    lines += [f"leak {a} {b} {value:.6e}" for (a, b), value in paths.items()]
    lines += [f"ground {node} {value:.6e}" for node, value in ground.items()]
    lines += [f"offset {level} {value:.6e}" for level, value in zip(OFFSET_LEVELS, offsets)]
    lines += [f"load {level} {value:.6e}" for level, value in zip(LOAD_LEVELS, loads)]
    lines += [f"pedestal {level} {value:.6e}" for level, value in zip(PEDESTAL_INPUTS, pedestals)]
    path.write_text("\n".join(lines) + "\n")


# ---- Model runs ----------------------------------------------------------------------------------

def convert_deck_figures(transcript, conversions):
    """The convert deck's own figures, in the order that it prints them."""
    names = [name for index in range(1, conversions + 1)
             for name in (f"code{index}", f"input{index}_mv", f"held{index}_error_mv")]
    names += ["held_pedestal_mv", "held_pedestal_span_mv", "conversions", "power_uw"]
    names += [name for index in range(1, measure.BITS + 1)
              for name in (f"last_trial{index}_mv", f"unit{index}_before_mv",
                           f"unit{index}_after_mv")]
    found = figures(transcript, names)
    return [(name, found[name]) for name in names]


def ramp_figures(folder, parameters):
    write_parameters(parameters)
    inputs, codes = measure.read_ramp(run_program(parameters, "ramp", folder / "ramp.txt"))
    return measure.linearity_figures(measure.ramp_linearity(inputs, codes))


def convert_figures(folder, parameters):
    """The convert deck's figures and its code error, then the model's codes for the deck's
    inputs against the transistors' codes."""
    transcript = simulate("benches/convert.sp", "convert")
    inputs, transistor = measure.read_conversions(transcript)
    expected = [measure.expected_code(value) for value in inputs]
    result = convert_deck_figures(transcript, len(inputs))
    result.append(("code_error_lsb", measure.code_error(expected, transistor)))

    write_parameters(parameters)
    (folder / "inputs.txt").write_text("".join(f"{value:.9f}\n" for value in inputs))
    _, model = measure.read_conversions(run_program(parameters, "inputs", folder / "codes.txt",
                                                    f"+inputs={folder / 'inputs.txt'}"))
    for index, (value, ours) in enumerate(zip(transistor, model), 1):
        result += [(f"transistor_code{index}", value), (f"model_code{index}", ours)]
    return result + [("code_diff_lsb", measure.code_error(transistor, model))]


def level_figures(folder, parameters):
    write_parameters(parameters)
    model = measure.read_levels(run_program(parameters, "levels", folder / "levels.txt"))
    transistor = measure.read_levels(simulate("benches/levels.sp", "levels"))
    result = []
    for index, (value, ours) in enumerate(zip(transistor, model), 1):
        result += [(f"transistor_level{index}_mv", value * 1000),
                   (f"model_level{index}_mv", ours * 1000)]
    difference = (model - transistor) / (measure.VREF / measure.CODES)
    return result + [("level_diff_lsb", float(np.abs(difference).max())),
                     ("level_diff_transition", int(np.abs(difference).argmax()) + 1)]


MODES = {"ramp": ramp_figures, "convert": convert_figures, "levels": level_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise BenchError(f"usage: model_bench.py {'|'.join(MODES)}")
    folder = Path(environment("SIGNOFF_DIR"))
    for name, value in MODES[argv[1]](folder, folder / "model.params"):
        print(measure.format_figure(name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
