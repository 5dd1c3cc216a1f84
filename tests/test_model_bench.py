# ------------------------------------------------------------------------------------------
# test_model_bench.py    Tests of the model bench's parameter arithmetic
# ------------------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools")]

import measure                                    # noqa: E402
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


# ---- Convert bench -----------------------------------------------------------------------------

MODEL_CODES = [2, 16, 32, 47, 61]


def deck_without(name):
    return "\n".join(line for line in (CASES / "codes_tt.log").read_text().splitlines()
                     if not line.startswith(f"{name} ="))


def model_transcript(inputs):
    lines = []
    for index, (value, code) in enumerate(zip(inputs, MODEL_CODES), 1):
        lines += [f"input{index}_mv = {value * 1000:.6f}", f"code{index} = {code}"]
    return "\n".join(lines + [f"conversions = {len(MODEL_CODES)}"]) + "\n"


@pytest.fixture
def offline(monkeypatch, tmp_path):
    """The convert bench with the deck's transcript from a case and the model's codes fixed."""
    def program(parameters, mode, out, *extra):
        assert mode == "inputs" and extra == (f"+inputs={tmp_path / 'inputs.txt'}",)
        return model_transcript(np.loadtxt(tmp_path / "inputs.txt"))

    deck = {"text": (CASES / "codes_tt.log").read_text()}
    monkeypatch.setattr(bench, "simulate", lambda path, name: deck["text"])
    monkeypatch.setattr(bench, "write_parameters", lambda path: None)
    monkeypatch.setattr(bench, "run_program", program)
    return deck


def test_convert_prints_the_deck_then_the_model(offline, tmp_path):
    found = bench.convert_figures(tmp_path, tmp_path / "model.params")
    names = [name for name, _ in found]
    assert names[:6] == ["code1", "input1_mv", "held1_error_mv", "code2", "input2_mv",
                         "held2_error_mv"]
    assert names[15:19] == ["held_pedestal_mv", "held_pedestal_span_mv", "conversions",
                            "power_uw"]
    assert names[19:22] == ["last_trial1_mv", "unit1_before_mv", "unit1_after_mv"]
    assert names[36:40] == ["unit6_after_mv", "code_error_lsb", "transistor_code1",
                            "model_code1"]
    assert names[-1] == "code_diff_lsb" and len(names) == 49
    values = dict(found)
    assert values["power_uw"] == pytest.approx(34.4695)
    assert values["held1_error_mv"] == pytest.approx(3.52927)
    assert values["code_error_lsb"] == 1 and values["code_diff_lsb"] == 1
    assert [values[f"transistor_code{index}"] for index in range(1, 6)] == [2, 16, 32, 48, 62]
    assert [values[f"model_code{index}"] for index in range(1, 6)] == MODEL_CODES


def test_convert_output_reads_as_the_deck_did(offline, tmp_path):
    text = "\n".join(measure.format_figure(name, value)
                     for name, value in bench.convert_figures(tmp_path, tmp_path / "model.params"))
    deck = (CASES / "codes_tt.log").read_text()
    assert measure.read_conversions(text) == measure.read_conversions(deck)
    assert "code4 = 48\n" in text and "conversions = 5\n" in text


@pytest.mark.parametrize("name", ["held3_error_mv", "held_pedestal_span_mv", "power_uw",
                                  "last_trial6_mv", "unit6_after_mv"])
def test_a_figure_missing_from_the_deck_fails(offline, tmp_path, name):
    offline["text"] = deck_without(name)
    with pytest.raises(measure.MeasureError, match=name):
        bench.convert_figures(tmp_path, tmp_path / "model.params")


def test_a_missing_figure_fails_the_run(tmp_path):
    programs, folder = tmp_path / "bin", tmp_path / "run"
    programs.mkdir()
    folder.mkdir()
    (tmp_path / "deck.log").write_text(deck_without("unit4_before_mv"))
    (programs / "ngspice").write_text(f"#!/bin/sh\ncat {tmp_path / 'deck.log'}\n")
    (programs / "ngspice").chmod(0o755)
    (tmp_path / "cells.spice").write_text(".subckt hutsar_th a b\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    environment = os.environ | {"PATH": f"{programs}:{os.environ['PATH']}",
                                "SIGNOFF_DIR": str(folder),
                                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                                "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py"), "convert"],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "unit4_before_mv" in result.stderr
    assert (folder / "convert.sp").is_file()


# ---- Voided runs -------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error: measure  held  find(AT) : out of interval",
    "Warning: upper limit 5 should be 1",
    "Warning from checkvalid: vector v(xadc.x) is not available or has zero length.",
    "Warning : IC on non-existent node - x, ignored"])
def test_a_voiding_message_fails(line):
    assert bench.failure("code1 = 2\n", f"Note: something\n{line}\n") == line
    assert bench.failure(f"code1 = 2\n  {line}\n", "") == line


def test_a_clean_run_passes():
    assert bench.failure((CASES / "codes_tt.log").read_text(), "Warning: gmin stepping\n") is None
