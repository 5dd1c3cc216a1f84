#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# results_table.py    README results table from a sign-off run
# ------------------------------------------------------------------------------------------

"""Print the README's results table from the report of one `signoff run`.

Rows and limits come from the configuration and the limits file it includes; figures at each
corner come from the run's spec/values.csv (the worst over the other run settings, such as the
offset bench's levels); each row's status comes from report.json, and whether it comes from
the extracted array from the netlists of its bench's runs.
Run: python3 tools/results_table.py CONFIG RUN_FOLDER "RUN NAME" > table.md
"""

import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def spec_rows(config):
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += tomllib.loads(Path(data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def corner_figures(values_csv, rows):
    """Worst figure of each row at each corner: the largest under a maximum, the smallest
    under a minimum."""
    values = defaultdict(lambda: defaultdict(list))
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values[record["row"]][corner].append(float(record["value"]))
    pick = {row["name"]: (max if "max" in row else min) for row in rows}
    return {name: {corner: pick[name](found) for corner, found in corners.items()}
            for name, corners in values.items()}


def statuses(report_json):
    report = json.loads(Path(report_json).read_text())
    found = {}
    for item in report["checks"]["spec"]["items"]:
        if item["name"].startswith("pending/"):
            continue
        status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
        if "pending" in item:
            status = "pending"
        found[item["name"]] = status
    return found


# The sequencer's benches simulate no analog netlist.
LOGIC = {"seqbench": "RTL with the model", "seqreset": "RTL", "flow": "routed sequencer"}


def source(folder, row):
    """Whether the row's bench simulated the extracted array or schematics alone: read from
    the netlists that signoff handed to the bench's runs."""
    bench = row["figure"].split(".", 1)[0]
    if bench in LOGIC:
        return LOGIC[bench]
    netlists = list((folder / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        return "not measured"
    if any("extracted by Magic" in path.read_text() for path in netlists):
        return "extracted array"
    return "schematic"


def limit(row):
    return f"<= {row['max']}" if "max" in row else f">= {row['min']}"


def main():
    config, folder, run_name = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    rows = spec_rows(config)
    figures = corner_figures(folder / "spec" / "values.csv", rows)
    status = statuses(folder / "report.json")
    print("| row | limit | unit | " + " | ".join(CORNERS) + " | from | status |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for row in rows:
        name = row["name"]
        cells = []
        for corner in CORNERS:
            value = figures.get(name, {}).get(corner)
            cells.append("" if value is None else f"{value:.4g}")
        origin = source(folder, row) if name in figures else "not measured"
        if row.get("stretch"):
            value = figures.get(name, {})
            met = bool(value) and all(
                (v <= row["max"]) if "max" in row else (v >= row["min"]) for v in value.values())
            state = ("met" if met else "missed" if value else "not measured") + " (stretch, printed only)"
        elif status.get(f"{name}/schematic") == "met" and status.get(name) != "met":
            # Kind analog judges a row on the extracted layout; its schematic item stands in.
            state = f"met on the schematic; row {status.get(name, 'not judged')} until drawn"
        else:
            state = status.get(name, "not judged")
        print(f"| {name} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
              + f" | {origin} | {state} |")
    print()
    print(f"Figures from the run '{run_name}'. Blank: not measured at that corner.")


if __name__ == "__main__":
    main()
