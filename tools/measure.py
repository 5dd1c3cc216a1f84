#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# measure.py    DNL, INL and code errors from ngspice transcripts
# ------------------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

VREF         = 0.8
BITS         = 6
CODES        = 2 ** BITS
TOP_CODE     = CODES - 1
TRANSITIONS  = CODES - 1
RAMP_DENSITY = 16
# An input closer than this to a transition (in LSB) has no single expected code.
CENTRE_SLACK = 0.05

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAME_HEAD   = re.compile(r"\s*([A-Za-z_][\w{}]*)(.*)")
FIGURE_TAIL = re.compile(rf"\s*=\s*({NUMBER})\s*")


class MeasureError(Exception):
    pass


# ---- Linearity from transition levels ----------------------------------------------------

@dataclass(frozen=True)
class Worst:
    value: float
    index: int


def worst(values, first_index):
    k = int(np.argmax(np.abs(values)))
    return Worst(float(values[k]), k + first_index)


@dataclass(frozen=True)
class Linearity:
    lsb: float
    average_step: float
    levels: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    inl_abs: np.ndarray
    missing_codes: tuple

    @property
    def worst_dnl(self):
        return worst(self.dnl, 1)

    @property
    def worst_inl(self):
        return worst(self.inl, 1)

    @property
    def worst_inl_abs(self):
        return worst(self.inl_abs, 1)

    @property
    def gain_error_pct(self):
        return 100 * (self.average_step / self.lsb - 1)


def check_vref(vref):
    if not (math.isfinite(vref) and vref > 0):
        raise MeasureError(f"VREF must be a positive number of volts, not {vref}")
    return vref


def linearity(levels, vref=VREF):
    lsb = check_vref(vref) / CODES
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TRANSITIONS,):
        raise MeasureError(f"need {TRANSITIONS} levels, not shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a transition level is not a finite number")

    step = (levels[-1] - levels[0]) / (TRANSITIONS - 1)
    if step <= 0:
        raise MeasureError("the last transition is not above the first, so no average step")

    transition = np.arange(1, TRANSITIONS + 1)
    widths = np.diff(levels)
    dnl = widths / step - 1
    inl = (levels - levels[0] - (transition - 1) * step) / step
    inl_abs = (levels - transition * lsb) / lsb
    missing = tuple(int(m) for m in np.flatnonzero(widths <= 0) + 1)
    return Linearity(lsb, step, levels, dnl, inl, inl_abs, missing)


# ---- Linearity from a code ramp ----------------------------------------------------------

def ramp_transitions(inputs, codes, vref=VREF):
    lsb = check_vref(vref) / CODES
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise MeasureError("a ramp needs one code for each input")
    if inputs.size < 2:
        raise MeasureError("a ramp needs at least two points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasureError("a ramp input or code is not a finite number")
    if np.any(codes != np.round(codes)):
        raise MeasureError("a ramp code is not an integer")
    if codes.min() < 0 or codes.max() > TOP_CODE:
        raise MeasureError(f"a ramp code is outside 0..{TOP_CODE}")

    steps = np.diff(inputs)
    if np.any(steps <= 0):
        k = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"ramp inputs are not increasing at point {k + 2}")
    # Allow a part in a million on the step, so that a ramp written in rounded decimals
    # still passes at exactly 16 points per LSB.
    if steps.max() > lsb / RAMP_DENSITY * (1 + 1e-6):
        raise MeasureError(f"ramp has fewer than {RAMP_DENSITY} points per LSB "
                           f"(largest step {steps.max() / lsb:.4g} LSB)")
    if codes[0] != 0:
        raise MeasureError(f"ramp starts at code {int(codes[0])}, not at code 0")
    if codes.max() != TOP_CODE:
        raise MeasureError(f"ramp does not reach code {TOP_CODE}")

    # T_i is the midpoint between the first sample at a code >= i and the sample before it.
    reached = np.maximum.accumulate(codes)
    first = np.searchsorted(reached, np.arange(1, CODES), side="left")
    return (inputs[first - 1] + inputs[first]) / 2


def ramp_linearity(inputs, codes, vref=VREF):
    return linearity(ramp_transitions(inputs, codes, vref), vref)


# ---- Code errors -------------------------------------------------------------------------

def expected_code(input_v, vref=VREF):
    """The code whose range holds the input: code m covers m to m + 1 LSB."""
    lsb = check_vref(vref) / CODES
    position = input_v / lsb
    if not 0 <= position < CODES:
        raise MeasureError(f"input {input_v * 1000:g} mV is outside 0 to "
                           f"{CODES * lsb * 1000:g} mV")
    if abs(position - round(position)) < CENTRE_SLACK:
        raise MeasureError(f"input {input_v * 1000:g} mV lies on a code transition")
    return int(math.floor(position))


def code_error(expected, read):
    if len(expected) != len(read) or not expected:
        raise MeasureError(f"{len(read)} codes read against {len(expected)} expected")
    for code in list(expected) + list(read):
        if not (isinstance(code, (int, np.integer)) and 0 <= code <= TOP_CODE):
            raise MeasureError(f"code {code!r} is not an integer in 0..{TOP_CODE}")
    return max(abs(int(e) - int(r)) for e, r in zip(expected, read))


# ---- Transcripts -------------------------------------------------------------------------

def read_figures(text, names):
    wanted = set(names)
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        head = NAME_HEAD.match(line)
        if not head or head.group(1) not in wanted:
            continue
        name = head.group(1)
        tail = FIGURE_TAIL.fullmatch(head.group(2))
        if not tail:
            raise MeasureError(f"line {line_number}: {name} has no readable number: "
                               f"{line.strip()!r}")
        value = float(tail.group(1))
        if not math.isfinite(value):
            raise MeasureError(f"line {line_number}: {name} is not finite")
        if name in found and found[name][0] != value:
            raise MeasureError(f"{name} printed twice with different values: "
                               f"{found[name][0]:g} on line {found[name][1]}, "
                               f"{value:g} on line {line_number}")
        found[name] = (value, line_number)

    missing = [name for name in names if name not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise MeasureError(f"figure {missing[0]}{more} missing from the transcript")
    return found


def read_levels(text):
    level_names = [f"level{i}_mv" for i in range(1, TRANSITIONS + 1)]
    found = read_figures(text, level_names + ["levels_done"])

    done, done_line = found["levels_done"]
    if done != TRANSITIONS:
        raise MeasureError(f"levels_done = {done:g}, not {TRANSITIONS}: transcript cut off")
    last_level = max(found[name][1] for name in level_names)
    if last_level > done_line:
        raise MeasureError(f"line {last_level}: a level printed after levels_done")

    return np.array([found[name][0] for name in level_names]) / 1000


def integer_code(value, where):
    if not float(value).is_integer() or not 0 <= value <= TOP_CODE:
        raise MeasureError(f"{where}: code {value:g} is not an integer in 0..{TOP_CODE}")
    return int(value)


def read_conversions(text):
    """Inputs (V) and codes of a conversion transcript, which ends with its count."""
    count, count_line = read_figures(text, ["conversions"])["conversions"]
    if not count.is_integer() or count < 1:
        raise MeasureError(f"conversions = {count:g} is not a positive whole number")
    indices = range(1, int(count) + 1)
    input_names = [f"input{n}_mv" for n in indices]
    code_names = [f"code{n}" for n in indices]
    found = read_figures(text, input_names + code_names)
    last = max(found[name][1] for name in input_names + code_names)
    if last > count_line:
        raise MeasureError(f"line {last}: a conversion printed after its count")
    inputs = [found[name][0] / 1000 for name in input_names]
    codes = [integer_code(found[name][0], name) for name in code_names]
    return inputs, codes


def read_ramp(text):
    inputs, codes = [], []
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise MeasureError(f"line {line_number}: not an input and a code: "
                               f"{line.strip()!r}")
        value, code = float(fields[0]), float(fields[1])
        if not (math.isfinite(value) and math.isfinite(code)):
            raise MeasureError(f"line {line_number}: not a finite number")
        inputs.append(value)
        codes.append(integer_code(code, f"line {line_number}"))
    return np.array(inputs), np.array(codes)


# ---- Figures -----------------------------------------------------------------------------

def linearity_figures(result):
    return [
        ("dnl_lsb",              abs(result.worst_dnl.value)),
        ("inl_lsb",              abs(result.worst_inl.value)),
        ("inl_abs_lsb",          abs(result.worst_inl_abs.value)),
        ("dnl_min_lsb",          float(result.dnl.min())),
        ("dnl_max_lsb",          float(result.dnl.max())),
        ("inl_min_lsb",          float(result.inl.min())),
        ("inl_max_lsb",          float(result.inl.max())),
        ("gain_error_pct",       result.gain_error_pct),
        ("missing_codes",        len(result.missing_codes)),
        ("worst_dnl_code",       result.worst_dnl.index),
        ("worst_inl_transition", result.worst_inl.index),
    ]


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    # Round off float noise so that an ideal figure prints as 0 rather than 1e-16.
    return f"{name} = {round(value, 9) + 0.0:.6g}"


# ---- Command line ------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def volts(text):
    if not re.fullmatch(NUMBER, text.strip()):
        raise argparse.ArgumentTypeError(f"not a number of volts: {text!r}")
    return check_vref(float(text))


def transcript(path):
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no RUN_LOG given and SIGNOFF_DIR is not set")
        path = Path(folder) / "run.log"
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file at {path}")
    return path.read_text(errors="replace")


def run_levels(arguments):
    levels = read_levels(transcript(arguments.run_log))
    return linearity_figures(linearity(levels, arguments.vref))


def run_codes(arguments):
    inputs, codes = read_conversions(transcript(arguments.run_log))
    expected = [expected_code(value, arguments.vref) for value in inputs]
    return [("code_error_lsb", code_error(expected, codes))]


def run_ramp(arguments):
    inputs, codes = read_ramp(transcript(arguments.file))
    return linearity_figures(ramp_linearity(inputs, codes, arguments.vref))


def build_parser():
    vref_option = Parser(add_help=False)
    vref_option.add_argument("--vref", type=volts, default=argparse.SUPPRESS,
                             metavar="VOLTS", help=f"reference voltage (default {VREF})")

    parser = Parser(prog="measure.py", description="Hutsar linearity and code errors")
    parser.add_argument("--vref", type=volts, default=VREF, metavar="VOLTS",
                        help=f"reference voltage (default {VREF})")
    commands = parser.add_subparsers(dest="command", required=True)

    levels = commands.add_parser("levels", parents=[vref_option],
                                 help="DNL and INL from level1_mv .. level63_mv")
    levels.add_argument("run_log", nargs="?", metavar="RUN_LOG")
    levels.set_defaults(run=run_levels)

    codes = commands.add_parser("codes", parents=[vref_option],
                                help="largest code error of the conversions input1_mv, code1 ..")
    codes.add_argument("run_log", nargs="?", metavar="RUN_LOG")
    codes.set_defaults(run=run_codes)

    ramp = commands.add_parser("ramp", parents=[vref_option],
                               help="DNL and INL from an input and code ramp")
    ramp.add_argument("file", metavar="FILE")
    ramp.set_defaults(run=run_ramp)
    return parser


def main(argv=None):
    try:
        arguments = build_parser().parse_args(argv)
        figures = arguments.run(arguments)
    except (MeasureError, OSError, ValueError) as error:
        reason = " ".join(str(error).split())
        print(f"measure.py: {reason}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
