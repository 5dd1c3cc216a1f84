#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# make_levels.py    Levels transcripts with a known error pattern
# ------------------------------------------------------------------------------------------

import sys
from pathlib import Path

OFFSET_MV = 2.5
STEP_MV   = 12.6
MOVED     = {21: 0.3, 22: 0.1}

HEADER = """
Note: No compatibility mode selected!


Circuit: hutsar array trial levels of all 63 code transitions

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vref                                       0.8
vdd                                        1.2
"""

TRAILER = """
Total analysis time (seconds) = 41.27
"""


def level_mv(transition):
    return OFFSET_MV + (transition + MOVED.get(transition, 0)) * STEP_MV


def level_lines():
    lines = []
    for i in range(1, 64):
        value = level_mv(i)
        shown = f"{value:.6e}" if i % 8 == 0 else f"{value:.6g}"
        lines.append(f"level               =  {value / 1000:.6e}")
        lines.append(f"level{i}_mv = {shown}")
        if i % 16 == 0:
            lines.append(f"No. of Data Rows : {1200 + 37 * i}")
    return lines


def transcripts(script):
    first = f"* written by {script}"
    body = [first] + HEADER.splitlines() + level_lines()
    good = body + ["levels_done = 63"] + TRAILER.splitlines()

    cut_level = next(n for n, line in enumerate(body) if line.startswith("level40_mv"))
    duplicate = body[:]
    duplicate.insert(cut_level + 1, f"level30_mv = {level_mv(30) + 1.5:.6g}")
    nonnumeric = ["level5_mv = nan" if line.startswith("level5_mv ") else line
                  for line in good]

    return {
        "levels_good.log":            "\n".join(good) + "\n",
        "levels_cut_before_done.log": "\n".join(body) + "\n",
        "levels_cut_mid_level.log":   "\n".join(body[:cut_level] + ["level40_mv = 50"]),
        "levels_cut_mid_done.log":    "\n".join(body + ["levels_done = 6"]),
        "levels_nonnumeric.log":      "\n".join(nonnumeric) + "\n",
        "levels_duplicate.log":       "\n".join(duplicate + ["levels_done = 63"]) + "\n",
    }


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name, text in transcripts("tests/cases/make_levels.py").items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main()
