#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# make_codes.py    Conversion transcripts with known code errors
# ------------------------------------------------------------------------------------------

"""codes_tt.log is the transcript of the convert deck at tt (the measurement part, from the
first line after the transient), whose codes 48 and 62 lie one above the acceptance codes 47
and 61. This script writes its variants into the folder given:
  codes_exact.log    codes 47 and 61, so no code error
  codes_one_off.log  exact, with code2 one high and code5 written as 6.1e1: error 1
  codes_nonint.log   exact, with code3 = 32.5
  codes_cut.log      exact, cut before its count of conversions
convert_tt_command.log, which this script does not write, is what the convert bench printed
at tt, deck and model together (`signoff sim signoff/hutsar.toml convert --corner tt`,
2026-12-27, before the preamplifier's output catches).
Run: python3 tests/cases/make_codes.py tests/cases"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def replaced(text, old, new):
    if text.count(old) != 1:
        raise SystemExit(f"{old!r} is not in codes_tt.log exactly once")
    return text.replace(old, new)


def variants(measured):
    first = f"* written by tests/cases/{Path(__file__).name} from codes_tt.log\n"
    exact = replaced(replaced(measured, "code4 = 48\n", "code4 = 47\n"), "code5 = 62\n", "code5 = 61\n")
    one_off = replaced(replaced(exact, "code2 = 16\n", "code2 = 17\n"), "code5 = 61\n", "code5 = 6.1e1\n")
    nonint = replaced(exact, "code3 = 32\n", "code3 = 32.5\n")
    cut = exact[:exact.index("conversions = 5\n")]
    return {
        "codes_exact.log":   first + exact,
        "codes_one_off.log": first + one_off,
        "codes_nonint.log":  first + nonint,
        "codes_cut.log":     first + cut,
    }


def main():
    folder = Path(sys.argv[1])
    for name, text in variants((HERE / "codes_tt.log").read_text()).items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main()
