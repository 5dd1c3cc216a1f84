# ------------------------------------------------------------------------------------------
# test_fit_inputs.py    Extracted wiring and finger table read by the fit
# ------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools"), str(ROOT / "cells")]

from array_levels import levels                                       # noqa: E402
from fit_compensation import extracted_wiring, wiring_table           # noqa: E402

NETLIST = """* hutsar_array, extracted by Magic
.subckt hutsar_array VREF X VDD VSS
X2 t2 b2 cap_cmim l=25.79u w=25.79u
Cw0 x VSS 3e-15
Cw1 VDD x 1e-15
Cw2 b1 s2 5e-15
Cw3 s2 b1 2e-15
Cw4 t1 x 4e-15
Cw5 t1 b1 9e-15
Cw6 top1_on t1 0.5e-15
.ends
"""


def test_wiring_splits_ground_from_couplings(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(NETLIST)
    ground, coupling = extracted_wiring(path)
    assert ground["X"] == pytest.approx(4.0)
    assert ground["T1"] == pytest.approx(0.5)
    assert ground["B1"] == 0.0
    assert coupling[("B1", "S2")] == pytest.approx(7.0)
    # a unit's own plates add to the unit and are left out
    assert ("T1", "B1") not in coupling and ("B1", "T1") not in coupling
    assert coupling.get(("X", "T1"), 0.0) + coupling.get(("T1", "X"), 0.0) == pytest.approx(4.0)


def test_wiring_without_islands_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt hutsar_array VREF X\nCw0 VDD VSS 1e-15\n.ends\n")
    with pytest.raises(SystemExit):
        extracted_wiring(path)
    with pytest.raises(FileNotFoundError):
        extracted_wiring(tmp_path / "missing.spice")


def test_finger_table_is_read(tmp_path):
    path = tmp_path / "layout.tcl"
    path.write_text("set a 1\nset wiring_compensation {\n    X  S1  24.5   B1 S2 161.5\n}\n")
    assert wiring_table(path) == {("X", 1): 24.5, ("B1", 2): 161.5}
    path.write_text("set a 1\n")
    with pytest.raises(SystemExit):
        wiring_table(path)


def test_coupling_to_a_step_acts_as_compensation():
    units, parasitic = [4000.0] * 7, {"X": 80.0, "B1": 40.0}
    as_compensation = levels(units, parasitic, compensation={("B1", "S2"): 30.0})
    as_coupling = levels(units, parasitic, coupling={("B1", "S2"): 30.0})
    without = levels(units, parasitic)
    assert np.allclose(as_compensation, as_coupling)
    assert not np.allclose(without, as_coupling, atol=1e-4)
