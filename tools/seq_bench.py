#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# seq_bench.py    Sequencer bench and reset test, built and run
# ------------------------------------------------------------------------------------------

"""Run by signoff as the command benches seqbench (`bench`) and seqreset (`reset`), in
$SIGNOFF_DIR, or by hand in the folder given after the mode."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "model")]

import measure                                   # noqa: E402
from array_levels import parameters              # noqa: E402

BENCH_SOURCES = ["rtl/hutsar_seq.sv", "model/hutsar_model.sv", "rtl/hutsar_seq_tb.sv"]
RESET_SOURCES = ["rtl/hutsar_seq.sv", "rtl/hutsar_seq_reset_tb.sv"]

# Seven equal units and ideal blocks, so that every trial level is exact and each code
# centre lies half an LSB from both of its transitions.
UNIT_FF = [4000.0] * 7

# The figures of each transcript, the last of them the count of its FAIL lines.
BENCH_FIGURES = ("conversions", "checks", "failures")
RESET_FIGURES = ("samples", "unknown_outputs")

FIGURE = re.compile(r"([a-z_]+) = (\d+)")


class BenchError(Exception):
    pass


# ---- Transcript ----------------------------------------------------------------------------

def read_transcript(text, names):
    """The figures of a bench's transcript. Every line is a FAIL line or one of the figures,
    each figure comes once, and the last one counts the FAIL lines."""
    figures, failed = {}, 0
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.fullmatch(line.strip())
        if line.startswith("FAIL "):
            if figures:
                raise BenchError(f"line {number}: FAIL line after the figures")
            failed += 1
        elif match and match.group(1) in names and match.group(1) not in figures:
            figures[match.group(1)] = int(match.group(2))
        else:
            raise BenchError(f"line {number} unread: {line!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"transcript ends without {', '.join(missing)}")
    if figures[names[-1]] != failed:
        raise BenchError(f"{names[-1]} = {figures[names[-1]]} against {failed} FAIL lines")
    if min(figures.values()) < 0 or figures[names[0]] == 0:
        raise BenchError(f"transcript judged nothing ({names[0]} = {figures[names[0]]})")
    return figures


# ---- Runs ----------------------------------------------------------------------------------

def run(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")


def inputs_text():
    lsb = measure.VREF / measure.CODES
    centres = [(code + 0.5) * lsb for code in range(measure.CODES)]
    return "".join(f"{value!r} {measure.expected_code(value)}\n" for value in centres)


def bench(folder):
    (folder / "ideal.params").write_text(parameters(UNIT_FF))
    (folder / "inputs.txt").write_text(inputs_text())
    build = folder / "obj_dir"
    run(["verilator", "--binary", "--timing", "-O2", "--unroll-count", "1", "-Wno-fatal",
         "--build-jobs", "1", "--top-module", "hutsar_seq_tb", "--Mdir", str(build),
         "-o", "hutsar_seq_tb", *BENCH_SOURCES], folder / "verilator.log")
    transcript = folder / "seqbench.txt"
    run([str(build / "hutsar_seq_tb"), f"+params={folder / 'ideal.params'}",
         f"+inputs={folder / 'inputs.txt'}", f"+out={transcript}"], folder / "bench.log")
    return transcript, BENCH_FIGURES


def reset(folder):
    program = folder / "seq_reset.vvp"
    run(["iverilog", "-g2012", "-o", str(program), *RESET_SOURCES], folder / "iverilog.log")
    transcript = folder / "seqreset.txt"
    run(["vvp", "-n", str(program), f"+out={transcript}"], folder / "vvp.log")
    return transcript, RESET_FIGURES


# ---- Command line --------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["bench", "reset"])
    parser.add_argument("folder", nargs="?", help="run folder where $SIGNOFF_DIR is not set")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        parser.error("no $SIGNOFF_DIR and no folder given")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        transcript, names = (bench if args.mode == "bench" else reset)(folder)
        if not transcript.is_file():
            raise BenchError(f"no transcript {transcript}")
        text = transcript.read_text()
        figures = read_transcript(text, names)
    except (BenchError, OSError, measure.MeasureError) as error:
        print(f"seq_bench.py: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(line)
    for name in names:
        print(measure.format_figure(name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
