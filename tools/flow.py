#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# flow.py    Sequencer through the stock OpenROAD flow, then timed
# ------------------------------------------------------------------------------------------

"""Runs ORFS on rtl/hutsar_seq.sv for ihp-sg13g2 through detailed routing in a run folder
($SIGNOFF_DIR, or the folder given), times the routed design at the slow and the fast corner
and prints the figures as "name = number"."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
CONFIG      = ROOT / "flow" / "config.mk"
SDC         = ROOT / "flow" / "hutsar_seq.sdc"
TIMING_TCL  = ROOT / "flow" / "timing.tcl"
DESIGN      = "hutsar_seq"
PLATFORM    = "ihp-sg13g2"
DERATE      = 0.05

# Sign-off's IHP corners: slow Liberty with RC about 11 % above nominal, fast 11 % below.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "electrical_violations", "cells",
                  "cell_area_um2", "derate_pct")

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


class FlowError(Exception):
    pass


# ---- Parsing -------------------------------------------------------------------------------

def parse_figures(text, names):
    """Each name once, as "name = number" on a line of its own, and the corner line if any."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FlowError(f"{match.group(1)} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise FlowError(f"{match.group(1)} is not a finite number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no figure for {', '.join(missing)}")
    return found


BOX = re.compile(r"^\s*bbox = \( [^,]+, [^)]+ \) - \( [^,]+, [^)]+ \) on Layer \S+\s*$")


def drc_report_count(text):
    """Violations in TritonRoute's report, each three lines: its type, its sources, its box."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"DRC report cut: {len(lines)} lines, not whole entries of three")
    for first in range(0, len(lines), 3):
        kind, sources, box = lines[first:first + 3]
        if not (kind.strip().startswith("violation type:") and "srcs:" in sources
                and BOX.match(box)):
            raise FlowError(f"DRC report garbled at entry {first // 3 + 1}: {kind.strip()!r}")
    return len(lines) // 3


def route_metric_counts(text):
    """DRC errors and antenna-violating nets after detailed routing, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics lack a count for {key}")
        counts.append(value)
    return tuple(counts)


# ---- Steps ---------------------------------------------------------------------------------

def run(command, log, cwd, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def check_folder(folder, flow_home):
    """Runs go outside the project's sources and ORFS, or in a folder under build/."""
    def inside(path, parent):
        return path == parent or parent in path.parents
    if inside(folder, flow_home) or (inside(folder, ROOT) and ROOT / "build" not in folder.parents):
        raise FlowError(f"run folder {folder} lies in the project's sources or in FLOW_HOME")


def route(folder, flow_home, env):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "route"]
    run(command, folder / "make.log", work, env)
    return work


def route_violations(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for path in (reports / "5_route_drc.rpt", logs / "5_2_route.json"):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    from_report = drc_report_count((reports / "5_route_drc.rpt").read_text())
    drc_errors, antenna_nets = route_metric_counts((logs / "5_2_route.json").read_text())
    if from_report != drc_errors:
        raise FlowError(f"DRC report holds {from_report} violations, the metrics {drc_errors}")
    return drc_errors + antenna_nets


def time_corner(corner, work, folder, flow_home, env):
    library, rc_scale = CORNERS[corner]
    platform = flow_home / "platforms" / PLATFORM
    odb = work / "results" / PLATFORM / DESIGN / "base" / "5_route.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}")
    out = folder / "timing"
    out.mkdir(exist_ok=True)
    corner_env = dict(env, FLOW_ODB=str(odb), FLOW_LIB=str(platform / "lib" / library),
                      FLOW_SDC=str(SDC), FLOW_RCX_RULES=str(platform / "rcx_patterns.rules"),
                      FLOW_RC_SCALE=str(rc_scale), FLOW_DERATE=str(DERATE),
                      FLOW_OUT=str(out), FLOW_CORNER=corner)
    log = out / f"{corner}.log"
    run(["openroad", "-no_init", "-exit", str(TIMING_TCL)], log, folder, corner_env)
    text = log.read_text()
    if f"corner = {corner}" not in text.splitlines():
        raise FlowError(f"{log} does not name the corner {corner}")
    for report in ("setup", "hold"):
        path = out / f"{corner}.{report}.rpt"
        if not path.is_file() or "slack" not in path.read_text():
            raise FlowError(f"missing or empty {path}")
    return parse_figures(text, TIMING_FIGURES)


# ---- Main ----------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    folder_arg = parser.parse_args().folder
    try:
        if not folder_arg:
            raise FlowError("no run folder: give one or set SIGNOFF_DIR")
        flow_home = Path(os.environ.get("FLOW_HOME", "")).resolve()
        if not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME holds no ORFS Makefile")
        folder = Path(folder_arg).resolve()
        check_folder(folder, flow_home)
        folder.mkdir(parents=True, exist_ok=True)

        # Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
        env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))

        start = time.monotonic()
        work = route(folder, flow_home, env)
        flow_seconds = time.monotonic() - start
        violations = route_violations(work)
        timing = {corner: time_corner(corner, work, folder, flow_home, env) for corner in CORNERS}
        wall_seconds = time.monotonic() - start
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    derates = {figures["derate_pct"] for figures in timing.values()}
    if len(derates) != 1:
        print(f"flow.py: the corners applied different derates {sorted(derates)}", file=sys.stderr)
        return 1

    for corner, figures in timing.items():
        print(f"{corner}_setup_slack_ns = {figures['setup_slack_ns']:.4f}")
        print(f"{corner}_hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in timing.values()):.4f}")
    print(f"electrical_violations = {max(int(f['electrical_violations']) for f in timing.values())}")
    print(f"derate_pct = {derates.pop():.2f}")
    print(f"cells = {int(timing['slow']['cells'])}")
    print(f"cell_area_um2 = {timing['slow']['cell_area_um2']:.1f}")
    print(f"flow_minutes = {flow_seconds / 60:.2f}")
    print(f"wall_minutes = {wall_seconds / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
