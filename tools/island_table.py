#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# island_table.py    README table of the array's island wiring
# ------------------------------------------------------------------------------------------

"""Print, for each floating island, the wire load that the schematic estimated before the
array was drawn and the wiring that extraction finds: to ground (VSS, VDD and control lines),
to the step nodes and VREF (the metal-finger compensation included), and to other islands.
Run: python3 tools/island_table.py build/extracted/hutsar_array.spice > table.md
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools"), str(ROOT / "cells")]

from fit_compensation import SCHEMATIC_WIRES_FF, extracted_wiring, island_names   # noqa: E402


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: island_table.py EXTRACTED_NETLIST")
    ground, coupling = extracted_wiring(sys.argv[1])
    print("| island | schematic estimate (fF) | extracted to ground (fF) "
          "| to step nodes and VREF (fF) | to other islands (fF) |")
    print("|---|---|---|---|---|")
    islands = island_names()
    for island in islands:
        kind, index = island[0], island[1:]
        estimate = SCHEMATIC_WIRES_FF[kind] if kind == "X" else SCHEMATIC_WIRES_FF[kind][int(index) - 1]
        driven = sum(value for (node, other), value in coupling.items()
                     if node == island and other not in islands)
        others = sum(value for (node, other), value in coupling.items()
                     if island in (node, other) and node in islands and other in islands)
        print(f"| {island} | {estimate:.1f} | {ground[island]:.1f} | {driven:.1f} | {others:.1f} |")


if __name__ == "__main__":
    main()
