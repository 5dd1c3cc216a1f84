# ------------------------------------------------------------------------------------------
# test_model_bench.py    Tests of the model bench's parameter arithmetic
# ------------------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import model_bench as bench                       # noqa: E402

SLOT = 45e-9
WIDTH = 20e-9


# ---- Edge charges ---------------------------------------------------------------------------

def currents(pulses, points_per_slot=450):
    """Held currents with square pulses: (node, start, length, amperes)."""
    stop = len(bench.CHARGE_LEVELS) * bench.SLOTS_PER_LEVEL * SLOT
    time = np.linspace(0, stop, int(stop / SLOT * points_per_slot) + 1)
    data = np.zeros((time.size, 2 * len(bench.ISLANDS)))
    data[:, 0::2] = time[:, None]
    for node, start, length, amperes in pulses:
        column = 2 * bench.ISLANDS.index(node) + 1
        data[(time >= start) & (time < start + length), column] = amperes
    return data


def test_closing_and_opening_charges_land_on_their_edges():
    # bottom1 closes in slot 1 and top2 opens in slot 2
    data = currents([("b1", SLOT + 1e-9, 2e-9, 1e-6),
                     ("t2", 2 * SLOT + WIDTH + 1e-9, 3e-9, -2e-6)])
    charges = bench.edge_charges(data, SLOT, WIDTH)
    closing, opening = charges[(14, "b1", 0)]
    assert closing == pytest.approx(2e-15, rel=0.01)
    assert opening == pytest.approx(0.0, abs=1e-18)
    closing, opening = charges[(9, "t2", 0)]
    assert closing == pytest.approx(0.0, abs=1e-18)
    assert opening == pytest.approx(-6e-15, rel=0.01)


def test_each_control_keeps_its_own_nodes():
    data = currents([("n3", 3 * SLOT + 1e-9, 1e-9, 1e-6)])
    charges = bench.edge_charges(data, SLOT, WIDTH)
    # slot 3 at 0 V closes the odd bypasses: byp3 joins n2 and n3
    assert charges[(21, "n3", 0)][0] == pytest.approx(1e-15, rel=0.01)
    assert charges[(21, "n2", 0)][0] == pytest.approx(0.0, abs=1e-18)
    # byp4 joins n3 and n4 in slot 4, where nothing flowed
    assert charges[(22, "n3", 0)] == (0.0, 0.0)


def test_cut_or_garbled_currents_fail():
    data = currents([])
    with pytest.raises(bench.BenchError):
        bench.edge_charges(data[: data.shape[0] // 2], SLOT, WIDTH)
    with pytest.raises(bench.BenchError):
        bench.edge_charges(data[:, :-2], SLOT, WIDTH)
    with pytest.raises(bench.BenchError):
        bench.edge_charges(data[::-1], SLOT, WIDTH)


# ---- Leakage -----------------------------------------------------------------------------------

def conductances(pairs, ground=None):
    found = {f"cond_{a}_{b}": 0.0 for a in bench.ISLANDS + bench.DRIVEN for b in bench.ISLANDS}
    for (a, b), siemens in pairs.items():
        found[f"cond_{a}_{b}"] -= siemens
        found[f"cond_{b}_{a}"] -= siemens
        found[f"cond_{a}_{a}"] += siemens
        found[f"cond_{b}_{b}"] += siemens
    for node, siemens in (ground or {}).items():
        found[f"cond_{node}_{node}"] += siemens
    return found


def test_leakage_scale_follows_the_subthreshold_law():
    thermal, bias = 0.03, 0.2
    paths, ground = bench.leakage_paths(conductances({("n3", "t4"): 2e-9}, {"x": 5e-10}),
                                        bias, thermal)
    assert paths == {("t4", "n3"): pytest.approx(2e-9 * thermal * math.exp(bias / thermal))}
    assert ground == {"x": pytest.approx(5e-10)}


def test_tiny_conductances_are_left_out():
    paths, ground = bench.leakage_paths(conductances({("n1", "n2"): 1e-17}), 0.2, 0.03)
    assert paths == {} and ground == {}


# ---- Release charges ---------------------------------------------------------------------------

def test_release_charge_is_the_matrix_times_the_voltages():
    matrix = {(a, b): 0.0 for a in bench.ISLANDS + bench.DRIVEN for b in bench.ISLANDS}
    matrix[("n1", "n1")] = 15e-15
    matrix[("t2", "n1")] = -3e-15
    matrix[("s1", "x")] = -336e-15
    voltages = {node: 0.0 for node in bench.ISLANDS + bench.DRIVEN[1:]}
    voltages.update(n1=-0.1, t2=-0.002, s1=0.8)
    charges = bench.released(matrix, voltages)
    assert charges["n1"] == pytest.approx(15e-15 * -0.1 + -3e-15 * -0.002)
    assert charges["x"] == pytest.approx(-336e-15 * 0.8)
    assert charges["t3"] == 0.0
