#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# array_charge.py    Charge model of the unit-capacitor array
# ------------------------------------------------------------------------------------------

"""Ideal switches, conserved charge on every floating island, and the sequencer's switch
pattern cycle by cycle. Capacitances are in fF and voltages in V."""

from dataclasses import dataclass, field

import numpy as np

UNITS = 7
TRIALS = 6
CYCLES = 16

# Step node S<w> is high while unit w is in the stack.
STEPS = [f"S{w}" for w in range(1, 7)]

# ---- Sequencer pattern ----------------------------------------------------------------------


def chain(index):
    return "X" if index == 0 else f"N{index}"


def controls(cycle, bits):
    """Closed switches and high step nodes of one cycle, as the sequencer sets them.
    bits[i] is the decision of trial i (MSB first), known at the start of trial i + 1."""
    closed, steps = [], set()
    gnd = set(range(1, 7))
    if cycle == 0:
        closed += [(f"T{unit}", "GND") for unit in range(1, UNITS + 1)] + [("X", "GND")]
        closed += [(f"T{unit}", chain(unit - 1)) for unit in range(1, 7)]
        closed += [(f"B{unit}", chain(unit)) for unit in range(1, 6)]
        closed += [(chain(unit - 1), chain(unit)) for unit in range(1, 6)]
    elif cycle in (1, 2, 3):
        closed.append(("T1", "X"))
        if cycle == 1:
            closed.append(("T1", "VREF"))
        if cycle == 2:
            closed.append(("T1", "T2"))
        steps.add("S1")
    else:
        trial = (cycle - 4) // 2
        closed.append((f"T{trial + 1}", chain(trial)))
        steps.add(f"S{trial + 1}")
        for unit in range(1, trial + 1):
            if bits[unit - 1]:
                closed += [(f"T{unit}", chain(unit - 1)), (f"B{unit}", chain(unit))]
                gnd.discard(unit)
                steps.add(f"S{unit}")
            else:
                closed.append((chain(unit - 1), chain(unit)))
        if cycle % 2 == 0 and trial <= 4:
            closed.append((f"T{trial + 2}", f"T{trial + 3}"))
    closed += [(f"B{unit}", "GND") for unit in gnd]
    return closed, steps


# ---- Network --------------------------------------------------------------------------------


@dataclass
class Array:
    """Units, island parasitics to ground and compensation capacitors to the step nodes.
    compensation maps (island node, step node) to fF, and coupling (node, node) to fF for
    wiring between islands or from an island to a driven node."""
    unit_ff: list = field(default_factory=lambda: [4000.0] * UNITS)
    parasitic_ff: dict = field(default_factory=dict)
    compensation: dict = field(default_factory=dict)
    coupling: dict = field(default_factory=dict)
    vref: float = 0.8

    def nodes(self):
        floating = ["X"] + [f"T{u}" for u in range(1, 8)] + [f"B{u}" for u in range(1, 7)]
        floating += [f"N{i}" for i in range(1, 6)]
        driven = ["VREF"] + STEPS
        return floating + driven

    def matrix(self):
        names = self.nodes()
        index = {name: i for i, name in enumerate(names)}
        size = len(names)
        cap = np.zeros((size, size))

        def add(a, b, value):
            if a != "GND":
                cap[index[a], index[a]] += value
            if b != "GND":
                cap[index[b], index[b]] += value
            if a != "GND" and b != "GND":
                cap[index[a], index[b]] -= value
                cap[index[b], index[a]] -= value

        for unit in range(1, UNITS + 1):
            bottom = "GND" if unit == UNITS else f"B{unit}"
            add(f"T{unit}", bottom, self.unit_ff[unit - 1])
        for node, value in self.parasitic_ff.items():
            add(node, "GND", value)
        for (node, step), value in self.compensation.items():
            add(node, step, value)
        for (node, other), value in self.coupling.items():
            add(node, other, value)
        # VREF and the step nodes are driven; a small self term keeps the matrix regular.
        for name in names[-len(STEPS) - 1:]:
            add(name, "GND", 1.0)
        # A node that no parasitic names still gets a trace, so a lone island is regular.
        for name in names[:-7]:
            add(name, "GND", 1e-3)
        return names, index, cap

    # ---- Transient of one conversion --------------------------------------------------

    def convert(self, bits, last_cycle=CYCLES - 1):
        """X at the end of every cycle up to last_cycle, for forced decisions bits."""
        names, index, cap = self.matrix()
        voltage = np.zeros(len(names))
        x_levels = []
        for cycle in range(last_cycle + 1):
            closed, steps = controls(cycle, bits)
            driven = {"GND": 0.0, "VREF": self.vref}
            for step in STEPS:
                driven[step] = self.vref if step in steps else 0.0
            voltage = self._settle(names, index, cap, voltage, closed, driven)
            x_levels.append(voltage[index["X"]])
        return np.array(x_levels)

    def _settle(self, names, index, cap, old, closed, driven):
        parent = {name: name for name in names + ["GND"]}

        def find(name):
            while parent[name] != name:
                parent[name] = parent[parent[name]]
                name = parent[name]
            return name

        for a, b in closed:
            parent[find(a)] = find(b)

        groups = {}
        for name in names:
            groups.setdefault(find(name), []).append(name)
        new = np.zeros(len(names))
        forced = np.zeros(len(names), dtype=bool)
        floating = []
        for root, members in groups.items():
            sources = {driven[m] for m in members + ([root] if root == "GND" else []) if m in driven}
            if find("GND") == root:
                sources.add(0.0)
            if len(sources) > 1:
                raise ValueError(f"short between driven nodes in {members}")
            if sources:
                value = sources.pop()
                for m in members:
                    new[index[m]] = value
                    forced[index[m]] = True
            else:
                floating.append([index[m] for m in members])

        # Each floating island keeps its charge from the last cycle.
        incidence = np.zeros((len(names), len(floating)))
        for column, members in enumerate(floating):
            incidence[members, column] = 1.0
        charge = incidence.T @ (cap @ old)
        reduced = incidence.T @ cap @ incidence
        island = np.linalg.solve(reduced, charge - incidence.T @ (cap @ new))
        return new + incidence @ island

    # ---- Trial levels ----------------------------------------------------------------

    def transition_levels(self):
        """The 63 code transitions, each from its own forced conversion."""
        levels = []
        for transition in range(1, 64):
            bits = [(transition >> (5 - i)) & 1 for i in range(TRIALS)]
            trial = TRIALS - 1 - ((transition & -transition).bit_length() - 1)
            x = self.convert(bits, last_cycle=4 + 2 * trial)
            levels.append(x[-1])
        return np.array(levels)


def linearity(levels, vref=0.8):
    lsb = vref / 64
    step = (levels[-1] - levels[0]) / 62
    dnl = np.diff(levels) / step - 1
    inl = (levels - levels[0] - np.arange(63) * step) / step
    absolute = (levels - lsb * np.arange(1, 64)) / lsb
    return dnl, inl, absolute
