#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# bench_times.py    Core-minutes of each bench in a sign-off run
# ------------------------------------------------------------------------------------------

"""Each run folder holds what signoff wrote at the start, the deck (run.sp) or a command bench's
command line (command.log.cmd), and the log that was written to the end (run.log or
command.log). Every run is single-threaded, one ngspice process or a command that runs its
simulations one after another, so the time between the two files is the core time it used."""

import sys
from collections import defaultdict
from pathlib import Path


def bench_times(spec_folder):
    seconds = defaultdict(float)
    runs = defaultdict(int)
    for folder in sorted(path for path in Path(spec_folder).glob("*/*") if path.is_dir()):
        if (folder / "run.sp").exists():
            start, end = folder / "run.sp", folder / "run.log"
        elif (folder / "command.log.cmd").exists():
            start, end = folder / "command.log.cmd", folder / "command.log"
        else:
            raise SystemExit(f"{folder} holds neither a deck nor a command line")
        if not end.exists():
            raise SystemExit(f"no {end.name} beside {start}")
        bench = folder.parent.name
        seconds[bench] += end.stat().st_mtime - start.stat().st_mtime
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
