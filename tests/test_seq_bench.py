# ------------------------------------------------------------------------------------------
# test_seq_bench.py    Transcripts of the sequencer bench and reset test
# ------------------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from seq_bench import BENCH_FIGURES, RESET_FIGURES, BenchError, read_transcript   # noqa: E402

GOOD_BENCH = """\
conversions = 80
checks = 34997
failures = 0
"""

FAILED_BENCH = """\
FAIL code: read 32, expected 2 (code 2, cycle 0, 3063.5 ns)
FAIL capture: trial 1: unit 1 kept against decision 0 (code 2, cycle 6, 2438.5 ns)
conversions = 80
checks = 34997
failures = 2
"""

GOOD_RESET = """\
samples = 100
unknown_outputs = 0
"""


# ---- Read transcripts -------------------------------------------------------------------------

def test_clean_bench_reads_its_figures():
    assert read_transcript(GOOD_BENCH, BENCH_FIGURES) == {
        "conversions": 80, "checks": 34997, "failures": 0}


def test_failed_checks_are_counted():
    assert read_transcript(FAILED_BENCH, BENCH_FIGURES)["failures"] == 2


def test_clean_reset_test_reads_its_figures():
    assert read_transcript(GOOD_RESET, RESET_FIGURES) == {"samples": 100, "unknown_outputs": 0}


def test_unknown_output_is_counted():
    text = "FAIL unknown d: X or Z bits at 126.0 ns\nsamples = 100\nunknown_outputs = 1\n"
    assert read_transcript(text, RESET_FIGURES)["unknown_outputs"] == 1


# ---- Refused transcripts ----------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "conversions = 80\nchecks = 34997\n",
    GOOD_BENCH[:-3],
    FAILED_BENCH.split("conversions")[0],
], ids=["empty", "cut before failures", "cut in failures", "cut after fail lines"])
def test_cut_bench_transcript_fails(text):
    with pytest.raises(BenchError):
        read_transcript(text, BENCH_FIGURES)


@pytest.mark.parametrize("text", [
    GOOD_BENCH.replace("failures = 0", "failures = none"),
    GOOD_BENCH.replace("failures = 0", "failures = 0.5"),
    GOOD_BENCH.replace("failures = 0", "failures = -1"),
    GOOD_BENCH + "failures = 0\n",
    GOOD_BENCH.replace("checks", "chcks"),
    GOOD_BENCH + "%Error: hutsar_seq_tb.sv:1: Verilog $stop\n",
    FAILED_BENCH.replace("failures = 2", "failures = 0"),
    GOOD_BENCH + "FAIL code: read 1, expected 2\n",
    GOOD_BENCH.replace("checks = 34997", "checks = 0").replace("conversions = 80", "conversions = 0"),
], ids=["word", "fraction", "negative", "twice", "misspelt", "trailing error", "count short",
        "fail after figures", "nothing judged"])
def test_garbled_bench_transcript_fails(text):
    with pytest.raises(BenchError):
        read_transcript(text, BENCH_FIGURES)


def test_bench_figures_do_not_pass_for_reset_test():
    with pytest.raises(BenchError):
        read_transcript(GOOD_BENCH, RESET_FIGURES)


# ---- Command line -----------------------------------------------------------------------------

def test_no_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "seq_bench.py"), "reset"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "no $SIGNOFF_DIR" in result.stderr
