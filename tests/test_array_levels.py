# ------------------------------------------------------------------------------------------
# test_array_levels.py    Array levels of the model program against known cases
# ------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import array_levels                                                   # noqa: E402
from array_levels import ModelError, levels, parameters, run          # noqa: E402

LSB   = 0.8 / 64
UNITS = [4000.0] * 7
IDEAL = LSB * np.arange(1, 64)


# ---- Known answers ----------------------------------------------------------------------------

def test_ideal_array_gives_ideal_levels(monkeypatch):
    # The default trace to ground on each island moves the levels by about 1 uV.
    monkeypatch.setattr(array_levels, "TRACE_FF", 1e-9)
    assert np.max(np.abs(levels(UNITS) - IDEAL)) < 1e-9


def test_parasitic_on_x_lifts_the_lower_half_and_compresses_the_top():
    # X keeps its precharge charge when unit 1 is dropped, and loses charge as the stack lifts it.
    error = levels(UNITS, parasitic_ff={"X": 80.0}) - IDEAL
    assert error[15] > 0.004
    assert error[62] < -0.01


def test_step_capacitor_on_a_kept_island_lifts_only_the_upper_half():
    plain = levels(UNITS, parasitic_ff={"B1": 40.0})
    lifted = levels(UNITS, parasitic_ff={"B1": 40.0}, compensation={("B1", "S2"): 20.0})
    change = lifted - plain
    assert np.all(np.abs(change[:32]) < 1e-9)
    assert np.all(change[47:] > 0)


def test_coupling_to_vref_acts_as_a_parasitic_to_ground():
    # Holds only if each island is released with the charge that the reset left on it.
    to_vref = levels(UNITS, parasitic_ff={"X": 80.0}, coupling={("X", "VREF"): 30.0})
    to_ground = levels(UNITS, parasitic_ff={"X": 110.0})
    assert np.max(np.abs(to_vref - to_ground)) < 1e-9


# ---- Refused runs -----------------------------------------------------------------------------

def test_missing_parameter_file_fails(tmp_path):
    result = subprocess.run([str(array_levels.PROGRAM), f"+params={tmp_path / 'missing.params'}",
                             "+mode=levels", f"+out={tmp_path / 'levels.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


@pytest.mark.parametrize("old, new, word", [
    ("cap x x ", "cap x x four ", "unread line"),
    ("cap x x ", "cap x q9 ", "no node named"),
    ("thermal 0.0259", "thermal -1", "unread line"),
    ("offset 0.0125 0\n", "", "lacks"),
    ("cap n1 n1 ", "cap n1 t1 ", "no capacitance"),
])
def test_garbled_parameter_file_fails(old, new, word):
    text = parameters(UNITS, parasitic_ff={"X": 80.0})
    assert old in text
    with pytest.raises(ModelError, match=word):
        run(text.replace(old, new, 1))


def test_missing_program_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(array_levels, "PROGRAM", tmp_path / "hutsar_model")
    with pytest.raises(ModelError, match="not built"):
        levels(UNITS)
