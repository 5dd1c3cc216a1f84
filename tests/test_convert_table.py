# ------------------------------------------------------------------------------------------
# test_convert_table.py    Table of make convert
# ------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import convert_table  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_rows_of_a_known_run():
    lines = convert_table.table((CASES / "codes_tt.log").read_text()).splitlines()
    rows = [line.split() for line in lines[1:6]]
    assert [row[:3] for row in rows] == [
        ["31.25", "2", "2"], ["206.25", "16", "16"], ["406.25", "32", "32"],
        ["593.75", "48", "47"], ["768.75", "62", "61"]]
    assert [row[3] for row in rows] == ["+0", "+0", "+0", "+1", "+1"]
    assert lines[6] == "largest code error 1 LSB, power 34.5 uW"


def test_rows_of_a_command_transcript():
    lines = convert_table.table((CASES / "convert_tt_command.log").read_text()).splitlines()
    assert [line.split()[1] for line in lines[1:6]] == ["2", "16", "32", "47", "62"]
    assert lines[6] == "largest code error 1 LSB, power 37.2 uW"


def test_code_low_reads_negative():
    text = (CASES / "codes_tt.log").read_text().replace("code1 = 2", "code1 = 1")
    rows = convert_table.table(text).splitlines()
    assert rows[1].split()[1:] == ["1", "2", "-1"]


@pytest.mark.parametrize("name", ["codes_cut.log", "codes_nonint.log"])
def test_bad_transcript_refused(name):
    with pytest.raises(measure.MeasureError):
        convert_table.table((CASES / name).read_text())


def test_missing_power_refused():
    text = "\n".join(line for line in (CASES / "codes_tt.log").read_text().splitlines()
                     if not line.startswith("power_uw"))
    with pytest.raises(measure.MeasureError):
        convert_table.table(text)
