# ------------------------------------------------------------------------------------------
# array_levels.py    Transition levels of a capacitor array from the model
# ------------------------------------------------------------------------------------------

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure                                   # noqa: E402

PROGRAM = ROOT / "build" / "model" / "hutsar_model"

UNITS   = 7
ISLANDS = (["X"] + [f"T{u}" for u in range(1, UNITS + 1)] + [f"B{u}" for u in range(1, 7)]
           + [f"N{i}" for i in range(1, 6)])
DRIVEN  = ["VREF"] + [f"S{w}" for w in range(1, 7)]

# The model needs every island's own capacitance above zero, and X and the chain nodes have
# none without parasitics, so every island gets this much to ground (fF).
TRACE_FF = 1e-3

# The points at which the parameter file gives the comparator's offset and load and the
# track-and-hold's pedestal; the model bench's decks read them there.
OFFSET_LEVELS   = [0.0125, 0.5, 0.7875]
LOAD_LEVELS     = [0.0125, 0.4, 0.7875]
PEDESTAL_INPUTS = [0.0, 0.4, 0.8]

# Ideal comparator and hold, and no leakage. The model still asks for a thermal voltage,
# which only the leakage would use.
THERMAL_V       = 0.0259


class ModelError(Exception):
    pass


# ---- Parameter file ------------------------------------------------------------------------

def matrix(unit_ff, parasitic_ff, compensation, coupling):
    """Nodal capacitance in fF over the islands and the driven nodes. Unit u lies between T<u>
    and B<u>, and unit 7's bottom is ground."""
    names = ISLANDS + DRIVEN
    index = {name: i for i, name in enumerate(names)}
    cap = np.zeros((len(names), len(names)))

    def add(a, b, value):
        for node in {a, b} - {"GND"}:
            cap[index[node], index[node]] += value
        if "GND" not in (a, b):
            cap[index[a], index[b]] -= value
            cap[index[b], index[a]] -= value

    for unit in range(1, UNITS + 1):
        add(f"T{unit}", "GND" if unit == UNITS else f"B{unit}", unit_ff[unit - 1])
    for node, value in parasitic_ff.items():
        add(node, "GND", value)
    for (node, step), value in compensation.items():
        add(node, step, value)
    for (node, other), value in coupling.items():
        add(node, other, value)
    for node in ISLANDS:
        add(node, "GND", TRACE_FF)
    return names, cap


def parameters(unit_ff, parasitic_ff=None, compensation=None, coupling=None, vref=measure.VREF):
    names, cap = matrix(unit_ff, parasitic_ff or {}, compensation or {}, coupling or {})
    islands = len(ISLANDS)

    # island rows of the matrix, F
    lines = [f"cap {names[i].lower()} {names[j].lower()} {cap[i, j] * 1e-15:.17g}"
             for i in range(islands) for j in range(i, len(names)) if cap[i, j] != 0]

    # The reset holds every island at ground with VREF high and the steps low; the charge
    # that this leaves is what each island keeps as the reset opens.
    reset = np.zeros(len(names))
    reset[names.index("VREF")] = vref
    released = cap[:islands] @ reset * 1e-15
    lines += [f"release {name.lower()} {value:.17g}" for name, value in zip(ISLANDS, released)]

    # ideal blocks
    lines.append(f"thermal {THERMAL_V}")
    lines += [f"offset {level} 0" for level in OFFSET_LEVELS]
    lines += [f"load {level} 0" for level in LOAD_LEVELS]
    lines += [f"pedestal {level} 0" for level in PEDESTAL_INPUTS]
    return "\n".join(lines) + "\n"


# ---- Model run -----------------------------------------------------------------------------

def run_program(parameters, mode, out, *extra, vref=measure.VREF):
    """The program's transcript in one mode (ramp, inputs or levels) for a parameter file."""
    if not PROGRAM.is_file():
        raise ModelError(f"{PROGRAM} is not built; run make model")
    result = subprocess.run([str(PROGRAM), f"+params={parameters}", f"+mode={mode}", f"+out={out}",
                             f"+vref={vref!r}", *extra], capture_output=True, text=True)
    if result.returncode != 0 or not Path(out).is_file():
        raise ModelError(f"model run ({mode}) failed: {(result.stdout + result.stderr).strip()}")
    return Path(out).read_text()


def run(parameter_text, vref=measure.VREF):
    """The program's levels transcript for a parameter file's text."""
    with tempfile.TemporaryDirectory(prefix="array_levels_") as folder:
        params, out = Path(folder) / "array.params", Path(folder) / "levels.txt"
        params.write_text(parameter_text)
        return run_program(params, "levels", out, vref=vref)


def levels(unit_ff, parasitic_ff=None, compensation=None, coupling=None, vref=measure.VREF):
    """The 63 transition levels in V. Capacitances are in fF: unit_ff for units 1 to 7,
    parasitic_ff by island to ground, compensation by (island, step node) and coupling by
    (island, island or driven node)."""
    text = parameters(unit_ff, parasitic_ff, compensation, coupling, vref)
    try:
        return measure.read_levels(run(text, vref))
    except measure.MeasureError as error:
        raise ModelError(f"model levels unread: {error}") from error
