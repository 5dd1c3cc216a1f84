# ------------------------------------------------------------------------------------------
# test_array_charge.py    Charge model of the array against known cases
# ------------------------------------------------------------------------------------------

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from array_charge import CYCLES, STEPS, Array, controls, linearity  # noqa: E402

LSB = 0.8 / 64


def test_ideal_array_gives_ideal_levels():
    levels = Array().transition_levels()
    assert np.max(np.abs(levels - LSB * np.arange(1, 64))) < 2e-6


@pytest.mark.parametrize("bits", list(itertools.product((0, 1), repeat=3)))
def test_every_step_is_a_driven_node(bits):
    for cycle in range(CYCLES):
        _, steps = controls(cycle, list(bits) + [1, 0, 1])
        assert steps <= set(STEPS)


def test_unit_one_steps_from_the_precharge():
    for cycle in (1, 2, 3, 4, 5):
        assert "S1" in controls(cycle, [1] * 6)[1]
    assert "S1" not in controls(6, [0] * 6)[1]
    assert "S1" not in controls(0, [1] * 6)[1]


def test_parasitic_on_x_lifts_the_lower_half_and_compresses_the_top():
    # X keeps its precharge charge when unit 1 is dropped, and loses charge as the stack lifts it.
    levels = Array(parasitic_ff={"X": 80.0}).transition_levels()
    error = levels - LSB * np.arange(1, 64)
    assert error[15] > 0.004
    assert error[62] < -0.01


def test_step_capacitor_on_a_kept_island_lifts_only_the_upper_half():
    plain = Array(parasitic_ff={"B1": 40.0}).transition_levels()
    lifted = Array(parasitic_ff={"B1": 40.0}, compensation={("B1", "S2"): 20.0}).transition_levels()
    change = lifted - plain
    assert np.all(np.abs(change[:32]) < 1e-9)
    assert np.all(change[47:] > 0)


def test_linearity_of_a_widened_code():
    levels = LSB * np.arange(1, 64)
    levels[20:] += 0.3 * LSB
    dnl, inl, absolute = linearity(levels)
    step = (levels[-1] - levels[0]) / 62
    assert dnl[19] == pytest.approx(0.3 * LSB / step + LSB / step - 1)
    assert absolute[62] == pytest.approx(0.3)
