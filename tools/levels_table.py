#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# levels_table.py    README table of the array's linearity by corner
# ------------------------------------------------------------------------------------------

"""Each argument is CORNER=RUN_LOG, the transcript of one run of the levels bench.
Run: python3 tools/levels_table.py tt=build/signoff/hutsar_array/spec/levels/tt/run.log ..."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import linearity, read_levels  # noqa: E402


def main():
    print("| corner | DNL min (LSB) | DNL max (LSB) | INL min (LSB) | INL max (LSB) "
          "| absolute INL (LSB) | gain error (%) | missing codes |")
    print("|---|---|---|---|---|---|---|---|")
    for argument in sys.argv[1:]:
        corner, log = argument.split("=", 1)
        result = linearity(read_levels(Path(log).read_text()))
        print(f"| {corner} | {result.dnl.min():+.3f} | {result.dnl.max():+.3f} "
              f"| {result.inl.min():+.3f} | {result.inl.max():+.3f} "
              f"| {abs(result.worst_inl_abs.value):.3f} | {result.gain_error_pct:+.2f} "
              f"| {len(result.missing_codes)} |")


if __name__ == "__main__":
    main()
