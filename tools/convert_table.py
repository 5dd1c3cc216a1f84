#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# convert_table.py    Codes and power of one convert run, as a table
# ------------------------------------------------------------------------------------------

"""Run: python3 tools/convert_table.py build/convert/spec/convert/tt/command.log"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402


def table(text, vref=measure.VREF):
    inputs, codes = measure.read_conversions(text)
    expected = [measure.expected_code(value, vref) for value in inputs]
    power, _ = measure.read_figures(text, ["power_uw"])["power_uw"]
    lines = [f"{'input (mV)':>10}  {'code':>4}  {'expected':>8}  {'error (LSB)':>11}"]
    for value, code, wanted in zip(inputs, codes, expected):
        lines.append(f"{value * 1000:>10.2f}  {code:>4}  {wanted:>8}  {code - wanted:>+11d}")
    lines.append(f"largest code error {measure.code_error(expected, codes)} LSB, "
                 f"power {power:.1f} uW")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise measure.MeasureError("usage: convert_table.py COMMAND_LOG")
    print(table(measure.transcript(argv[1])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.MeasureError as error:
        print(f"convert_table.py: {error}", file=sys.stderr)
        sys.exit(1)
