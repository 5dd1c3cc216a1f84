#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# bench_times.py    Core-minutes of each bench in a sign-off run
# ------------------------------------------------------------------------------------------

"""Each run folder holds the deck that signoff wrote (run.sp) and the log that ngspice kept
writing to the end (run.log). Every run is one single-threaded ngspice process, so the time
between the two files is the core time that the run used."""

import sys
from collections import defaultdict
from pathlib import Path


def bench_times(spec_folder):
    seconds = defaultdict(float)
    runs = defaultdict(int)
    for deck in sorted(Path(spec_folder).glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            raise SystemExit(f"no run.log beside {deck}")
        bench = deck.parent.parent.name
        seconds[bench] += log.stat().st_mtime - deck.stat().st_mtime
        runs[bench] += 1
    if not runs:
        raise SystemExit(f"no runs found under {spec_folder}")
    return seconds, runs


def main():
    spec_folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hutsar/spec"
    seconds, runs = bench_times(spec_folder)
    print(f"{'bench':<10} {'runs':>5} {'core-min':>9} {'min/run':>8}")
    for bench in sorted(seconds):
        total = seconds[bench] / 60
        print(f"{bench:<10} {runs[bench]:>5} {total:>9.1f} {total / runs[bench]:>8.2f}")
    print(f"{'all':<10} {sum(runs.values()):>5} {sum(seconds.values()) / 60:>9.1f}")


if __name__ == "__main__":
    main()
