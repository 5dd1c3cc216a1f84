# ------------------------------------------------------------------------------------------
# test_measure.py    Known answers and refusals of measure.py
# ------------------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
MEASURE = ROOT / "tools" / "measure.py"

sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

VREF = 0.8
LSB  = VREF / 64
TOL  = 1e-9

# The acceptance inputs at the centres of codes 2, 16, 32, 47 and 61 (V), and those codes.
ACCEPTANCE_INPUTS = [0.03125, 0.20625, 0.40625, 0.59375, 0.76875]
ACCEPTANCE        = [2, 16, 32, 47, 61]

# The pattern of tests/cases/make_levels.py: a 2.5 mV offset, a 12.6 mV step, transition 21
# moved up by 0.3 steps and transition 22 by 0.1 steps.
KNOWN = {
    "dnl_lsb":              0.3,
    "inl_lsb":              0.3,
    "inl_abs_lsb":          0.704,
    "dnl_min_lsb":          -0.2,
    "dnl_max_lsb":          0.3,
    "inl_min_lsb":          0.0,
    "inl_max_lsb":          0.3,
    "gain_error_pct":       0.8,
    "missing_codes":        0,
    "worst_dnl_code":       20,
    "worst_inl_transition": 21,
}


# ---- Helpers -----------------------------------------------------------------------------

def transition_numbers():
    return np.arange(1, 64)


def known_levels():
    moved = np.zeros(63)
    moved[20], moved[21] = 0.3, 0.1
    return (2.5 + (transition_numbers() + moved) * 12.6) / 1000


def levels_from_dnl(dnl_by_code):
    widths = np.ones(62)
    for code, dnl in dnl_by_code.items():
        widths[code - 1] += dnl
    return LSB * np.concatenate([[1.0], 1 + np.cumsum(widths)])


def levels_from_inl(inl_by_transition):
    levels = transition_numbers() * LSB
    for transition, inl in inl_by_transition.items():
        levels[transition - 1] += inl * LSB
    return levels


def quantise(inputs, transitions):
    return np.searchsorted(transitions, inputs, side="right")


def ideal_codes(inputs):
    return quantise(inputs, transition_numbers() * LSB)


def ramp_inputs(points_per_lsb):
    step = LSB / points_per_lsb
    count = int((VREF + LSB) / step) + 1
    return -LSB / 2 + (np.arange(count) + 1 / 3) * step


def shifted_transitions():
    transitions = transition_numbers() * LSB
    transitions[29] += 0.4 * LSB
    transitions[30] += 0.1 * LSB
    return transitions


def reverse_bits(code):
    return int(f"{code:06b}"[::-1], 2)


def run(*arguments, env_extra=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(env_extra or {})
    return subprocess.run([sys.executable, str(MEASURE), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=env, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures


def assert_fails(result, word):
    assert result.returncode == 1
    assert result.stdout == ""
    reason = result.stderr.strip().splitlines()
    assert len(reason) == 1, result.stderr
    assert word in reason[0]


def write_variant(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert text.count(old) == 1
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# ---- Known error pattern -----------------------------------------------------------------

def test_known_pattern_arrays():
    result = measure.linearity(known_levels())

    dnl = np.zeros(62)
    dnl[19], dnl[20], dnl[21] = 0.3, -0.2, -0.1
    inl = np.zeros(63)
    inl[20], inl[21] = 0.3, 0.1
    moved_mv = np.zeros(63)
    moved_mv[20], moved_mv[21] = 3.78, 1.26
    inl_abs = (2.5 + 0.1 * transition_numbers() + moved_mv) / 12.5

    assert result.average_step == pytest.approx(0.0126, abs=1e-15)
    assert np.allclose(result.dnl, dnl, rtol=0, atol=TOL)
    assert np.allclose(result.inl, inl, rtol=0, atol=TOL)
    assert np.allclose(result.inl_abs, inl_abs, rtol=0, atol=TOL)
    assert result.inl[0] == 0 and abs(result.inl[-1]) < 1e-12


def test_known_pattern_figures():
    figures = dict(measure.linearity_figures(measure.linearity(known_levels())))
    assert list(figures) == list(KNOWN)
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, abs=TOL), name
    assert isinstance(figures["worst_dnl_code"], int)
    assert isinstance(figures["worst_inl_transition"], int)


def test_widened_code_and_narrowed_neighbour():
    result = measure.linearity(levels_from_dnl({20: 0.3, 21: -0.3}))
    assert result.worst_dnl == measure.Worst(pytest.approx(0.3, abs=TOL), 20)
    assert result.worst_inl == measure.Worst(pytest.approx(0.3, abs=TOL), 21)
    assert result.worst_inl_abs == measure.Worst(pytest.approx(0.3, abs=TOL), 21)
    assert result.gain_error_pct == pytest.approx(0, abs=TOL)


def test_offset_only_moves_absolute_inl():
    result = measure.linearity(transition_numbers() * LSB + 0.25 * LSB)
    assert np.allclose(result.inl, 0, atol=TOL)
    assert np.allclose(result.dnl, 0, atol=TOL)
    assert np.allclose(result.inl_abs, 0.25, atol=TOL)


# ---- Worst picking in both orders --------------------------------------------------------

@pytest.mark.parametrize("pattern, value, code", [
    ({10: 0.5, 40: -0.3, 50: -0.2}, 0.5, 10),
    ({10: -0.5, 40: 0.3, 50: 0.2}, -0.5, 10),
    ({10: 0.3, 40: -0.5, 50: 0.2}, -0.5, 40),
    ({10: -0.3, 40: 0.5, 50: -0.2}, 0.5, 40),
    ({1: 0.45, 30: -0.2, 62: -0.25}, 0.45, 1),
    ({1: -0.25, 30: -0.2, 62: 0.45}, 0.45, 62),
])
def test_worst_dnl(pattern, value, code):
    result = measure.linearity(levels_from_dnl(pattern))
    figures = dict(measure.linearity_figures(result))
    assert result.worst_dnl.value == pytest.approx(value, abs=TOL)
    assert result.worst_dnl.index == code
    assert figures["dnl_lsb"] == pytest.approx(abs(value), abs=TOL)
    assert figures["dnl_min_lsb"] == pytest.approx(min(pattern.values()), abs=TOL)
    assert figures["dnl_max_lsb"] == pytest.approx(max(pattern.values()), abs=TOL)
    assert figures["worst_dnl_code"] == code


@pytest.mark.parametrize("pattern, value, transition", [
    ({10: 0.6, 40: -0.4}, 0.6, 10),
    ({10: -0.6, 40: 0.4}, -0.6, 10),
    ({10: 0.4, 40: -0.6}, -0.6, 40),
    ({10: -0.4, 40: 0.6}, 0.6, 40),
])
def test_worst_inl(pattern, value, transition):
    result = measure.linearity(levels_from_inl(pattern))
    figures = dict(measure.linearity_figures(result))
    assert result.worst_inl.value == pytest.approx(value, abs=TOL)
    assert result.worst_inl.index == transition
    assert result.worst_inl_abs == measure.Worst(pytest.approx(value, abs=TOL), transition)
    assert figures["inl_lsb"] == pytest.approx(abs(value), abs=TOL)
    assert figures["inl_min_lsb"] == pytest.approx(min(pattern.values()), abs=TOL)
    assert figures["inl_max_lsb"] == pytest.approx(max(pattern.values()), abs=TOL)
    assert figures["worst_inl_transition"] == transition


@pytest.mark.parametrize("gain, offset, value, transition", [
    (1.01, 0.1, 0.73, 63),
    (1.01, -0.8, -0.79, 1),
])
def test_worst_absolute_inl(gain, offset, value, transition):
    result = measure.linearity((transition_numbers() * gain + offset) * LSB)
    assert result.worst_inl_abs.value == pytest.approx(value, abs=TOL)
    assert result.worst_inl_abs.index == transition
    assert np.allclose(result.inl, 0, atol=TOL)
    assert result.gain_error_pct == pytest.approx(1.0, abs=TOL)


# ---- Missing codes -----------------------------------------------------------------------

def test_missing_codes_counted():
    levels = transition_numbers() * LSB
    levels[30] = levels[29]
    levels[40] = levels[39] - 0.2 * LSB
    levels[50] = levels[49] + 1e-6 * LSB
    result = measure.linearity(levels)
    assert result.missing_codes == (30, 40)
    assert result.dnl[29] == pytest.approx(-1, abs=TOL)
    assert dict(measure.linearity_figures(result))["missing_codes"] == 2


@pytest.mark.parametrize("levels", [
    np.arange(1, 63) * LSB,
    np.arange(63, 0, -1) * LSB,
    np.where(transition_numbers() == 7, np.nan, transition_numbers() * LSB),
])
def test_unusable_levels_refused(levels):
    with pytest.raises(measure.MeasureError):
        measure.linearity(levels)


# ---- Code ramps --------------------------------------------------------------------------

@pytest.mark.parametrize("points_per_lsb", [16, 32])
def test_known_ramp(points_per_lsb):
    transitions = shifted_transitions()
    inputs = ramp_inputs(points_per_lsb)
    step = LSB / points_per_lsb
    found = measure.ramp_transitions(inputs, quantise(inputs, transitions))
    assert np.max(np.abs(found - transitions)) <= step / 2 + 1e-12

    result = measure.ramp_linearity(inputs, quantise(inputs, transitions))
    assert result.worst_dnl.index == 29
    assert result.worst_dnl.value == pytest.approx(0.4, abs=1.1 / points_per_lsb)
    assert result.worst_inl.index == 30
    assert result.worst_inl.value == pytest.approx(0.4, abs=1.1 / points_per_lsb)
    assert result.missing_codes == ()


def test_ramp_bits_reversed_is_not_linear():
    inputs = ramp_inputs(16)
    codes = ideal_codes(inputs)
    straight = measure.ramp_linearity(inputs, codes)
    reversed_bits = measure.ramp_linearity(inputs, [reverse_bits(c) for c in codes])
    assert abs(straight.worst_dnl.value) < 0.1
    assert abs(reversed_bits.worst_dnl.value) >= 10
    assert len(reversed_bits.missing_codes) >= 50


def ramp_case(name):
    inputs = ramp_inputs(16)
    codes = ideal_codes(inputs)
    if name == "too sparse":
        inputs = ramp_inputs(15)
        codes = ideal_codes(inputs)
    elif name == "short of code 63":
        inputs, codes = inputs[inputs < 62.5 * LSB], codes[inputs < 62.5 * LSB]
    elif name == "starts above code 0":
        inputs, codes = inputs[inputs > 1.5 * LSB], codes[inputs > 1.5 * LSB]
    elif name == "repeated input":
        inputs = inputs.copy()
        inputs[300] = inputs[299]
    elif name == "falling inputs":
        inputs, codes = inputs[::-1].copy(), codes[::-1].copy()
    elif name == "code 64":
        codes = codes.copy()
        codes[-1] = 64
    elif name == "code -1":
        codes = codes.copy()
        codes[0] = -1
    elif name == "code 2.5":
        codes = codes.astype(float)
        codes[40] = 2.5
    elif name == "unequal lengths":
        codes = codes[:-1]
    return inputs, codes


@pytest.mark.parametrize("name", [
    "too sparse", "short of code 63", "starts above code 0", "repeated input",
    "falling inputs", "code 64", "code -1", "code 2.5", "unequal lengths",
])
def test_bad_ramp_refused(name):
    inputs, codes = ramp_case(name)
    with pytest.raises(measure.MeasureError):
        measure.ramp_transitions(inputs, codes)


# ---- Code errors -------------------------------------------------------------------------

def test_expected_codes_of_the_acceptance_inputs():
    assert [measure.expected_code(v) for v in ACCEPTANCE_INPUTS] == ACCEPTANCE
    # With twice the reference every input falls in half the code.
    assert [measure.expected_code(v, 2 * VREF) for v in ACCEPTANCE_INPUTS] == [1, 8, 16, 23, 30]


@pytest.mark.parametrize("input_v, code", [
    (0.3 * LSB, 0), (0.94 * LSB, 0), (1.06 * LSB, 1), (10.5 * LSB, 10), (63.5 * LSB, 63),
])
def test_expected_code_edges(input_v, code):
    assert measure.expected_code(input_v) == code


@pytest.mark.parametrize("input_v", [-0.5 * LSB, 64.2 * LSB, 0.0, 10 * LSB, 10.04 * LSB,
                                     9.96 * LSB])
def test_expected_code_refuses(input_v):
    with pytest.raises(measure.MeasureError):
        measure.expected_code(input_v)


@pytest.mark.parametrize("vref", [0.0, -0.8, float("nan")])
def test_expected_code_refuses_bad_vref(vref):
    with pytest.raises(measure.MeasureError):
        measure.expected_code(10.5 * LSB, vref)


def test_code_error():
    expected = ACCEPTANCE
    assert measure.code_error(expected, expected) == 0
    assert measure.code_error(expected, [2, 16, 33, 47, 59]) == 2
    assert measure.code_error(expected, [3, 16, 32, 47, 61]) == 1
    assert measure.code_error([3, 16, 32, 47, 61], expected) == 1


def test_code_error_bits_reversed():
    expected = ACCEPTANCE
    reversed_codes = [reverse_bits(code) for code in expected]
    assert reversed_codes == [16, 2, 1, 61, 47]
    assert measure.code_error(expected, reversed_codes) == 31


@pytest.mark.parametrize("read", [[2, 16, 32, 47], [2, 16, 32, 47, 64], [2, 16, -1, 47, 61],
                                  [2, 16, 32.0, 47, 61]])
def test_code_error_refuses(read):
    with pytest.raises(measure.MeasureError):
        measure.code_error(ACCEPTANCE, read)


# ---- Levels transcripts ------------------------------------------------------------------

@pytest.mark.parametrize("script, count", [("make_levels.py", 6), ("make_codes.py", 4)])
def test_cases_match_their_script(tmp_path, script, count):
    subprocess.run([sys.executable, str(CASES / script), str(tmp_path)], check=True, timeout=60)
    written = sorted(tmp_path.iterdir())
    assert len(written) == count
    for path in written:
        case = (CASES / path.name).read_text()
        assert case == path.read_text(), path.name
        first = case.splitlines()[0]
        assert first.startswith("* written by ") and script in first, path.name


def test_levels_good_transcript():
    result = run("levels", CASES / "levels_good.log")
    figures = figures_of(result)
    assert list(figures) == list(KNOWN)
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert "worst_dnl_code = 20\n" in result.stdout
    assert "missing_codes = 0\n" in result.stdout


@pytest.mark.parametrize("arguments", [
    ["levels", "--vref", "0.8064", CASES / "levels_good.log"],
    ["--vref", "0.8064", "levels", CASES / "levels_good.log"],
])
def test_levels_vref(arguments):
    figures = figures_of(run(*arguments))
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["inl_abs_lsb"] == pytest.approx(6.28 / 12.6, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("case, word", [
    ("levels_cut_before_done.log", "levels_done"),
    ("levels_cut_mid_level.log", "level41_mv"),
    ("levels_cut_mid_done.log", "levels_done"),
    ("levels_nonnumeric.log", "level5_mv"),
    ("levels_duplicate.log", "twice"),
])
def test_levels_bad_transcript(case, word):
    assert_fails(run("levels", CASES / case), word)


@pytest.mark.parametrize("old, new, word", [
    ("level5_mv = 65.5\n", "level5_mv = \n", "level5_mv"),
    ("level5_mv = 65.5\n", "level5_mv = 7.8.1\n", "level5_mv"),
    ("level5_mv = 65.5\n", "level5_mv = inf\n", "level5_mv"),
    ("level5_mv = 65.5\n", "level5_mv = 65.5 mV\n", "level5_mv"),
    ("level5_mv = 65.5\n", "level5_mv : 65.5\n", "level5_mv"),
    ("level17_mv = 216.7\n", "", "level17_mv"),
    ("levels_done = 63\n", "levels_done = 63\nlevel9_mv = 115.9\n", "after levels_done"),
])
def test_levels_garbled_line(tmp_path, old, new, word):
    assert_fails(run("levels", write_variant(tmp_path, "levels_good.log", old, new)), word)


@pytest.mark.parametrize("old, new", [
    ("level1_mv = 15.1\n", "level1_mv = 1.51e1\n"),
    ("level2_mv = 27.7\n", "   level2_mv=27.70\n"),
    ("level3_mv = 40.3\n", "level3_mv = 40.3\nlevel3_mv = 4.03e+01\n"),
])
def test_levels_number_forms_accepted(tmp_path, old, new):
    path = write_variant(tmp_path, "levels_good.log", old, new)
    figures = figures_of(run("levels", path))
    assert figures["dnl_lsb"] == pytest.approx(KNOWN["dnl_lsb"], abs=1e-6)


def test_levels_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "levels_good.log", tmp_path / "run.log")
    figures = figures_of(run("levels", env_extra={"SIGNOFF_DIR": str(tmp_path)}))
    assert figures["inl_abs_lsb"] == pytest.approx(KNOWN["inl_abs_lsb"], abs=1e-6)


def test_levels_without_transcript(tmp_path):
    assert_fails(run("levels"), "SIGNOFF_DIR")
    assert_fails(run("levels", env_extra={"SIGNOFF_DIR": str(tmp_path)}), "run.log")
    assert_fails(run("levels", tmp_path / "absent.log"), "absent.log")


@pytest.mark.parametrize("arguments", [
    [], ["level"], ["levels", "--vref", "abc"], ["--vref", "-0.8", "levels"],
    ["ramp"], ["codes", "one.log", "two.log"],
])
def test_bad_command_line(arguments):
    result = run(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


# ---- Codes transcripts -------------------------------------------------------------------

@pytest.mark.parametrize("case, error", [("codes_tt.log", 1), ("codes_exact.log", 0),
                                         ("codes_one_off.log", 1)])
def test_codes_good_transcript(case, error):
    result = run("codes", CASES / case)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"code_error_lsb = {error}\n"


@pytest.mark.parametrize("case, word", [("codes_nonint.log", "32.5"),
                                        ("codes_cut.log", "conversions")])
def test_codes_bad_transcript(case, word):
    assert_fails(run("codes", CASES / case), word)


@pytest.mark.parametrize("old, new, word", [
    ("code3 = 32\n", "code3 = 64\n", "code3"),
    ("code3 = 32\n", "code3 = -1\n", "code3"),
    ("code3 = 32\n", "code3 = nan\n", "code3"),
    ("code3 = 32\n", "code3 = \n", "code3"),
    ("code4 = 47\n", "", "code4"),
    ("input2_mv = 206.25\n", "", "input2_mv"),
    ("input2_mv = 206.25\n", "input2_mv = 200\n", "transition"),
    ("input2_mv = 206.25\n", "input2_mv = 812.5\n", "outside"),
    ("conversions = 5\n", "conversions = 4.5\n", "conversions"),
    ("conversions = 5\n", "conversions = 0\n", "conversions"),
    ("conversions = 5\n", "conversions = 6\n", "input6_mv"),
    ("conversions = 5\n", "conversions = 5\ncode2 = 17\n", "twice"),
])
def test_codes_garbled_line(tmp_path, old, new, word):
    assert_fails(run("codes", write_variant(tmp_path, "codes_exact.log", old, new)), word)


def test_codes_count_before_last_conversion(tmp_path):
    path = write_variant(tmp_path, "codes_exact.log", "conversions = 5\n", "")
    text = path.read_text().replace("code1 = 2\n", "conversions = 5\ncode1 = 2\n")
    path.write_text(text)
    assert_fails(run("codes", path), "after its count")


def test_codes_bits_reversed(tmp_path):
    text = (CASES / "codes_exact.log").read_text()
    for n, code in enumerate(ACCEPTANCE, 1):
        text = text.replace(f"code{n} = {code}\n", f"code{n} = {reverse_bits(code)}\n")
    (tmp_path / "run.log").write_text(text)
    result = run("codes", tmp_path / "run.log")
    assert result.stdout == "code_error_lsb = 31\n"


def test_codes_of_other_inputs(tmp_path):
    """A transcript of other inputs is judged against their own codes."""
    text = (CASES / "codes_exact.log").read_text()
    text = text.replace("input3_mv = 406.25\n", "input3_mv = 418.75\n")
    (tmp_path / "run.log").write_text(text)
    assert run("codes", tmp_path / "run.log").stdout == "code_error_lsb = 1\n"


# ---- Ramp files --------------------------------------------------------------------------

def write_ramp(path, inputs, codes):
    lines = ["# input_v code"] + [f"{v:.9f} {c}" for v, c in zip(inputs, codes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ramp_file(tmp_path):
    inputs = ramp_inputs(16)
    codes = quantise(inputs, shifted_transitions())
    result = run("ramp", write_ramp(tmp_path / "ramp.txt", inputs, codes))
    expected = measure.linearity_figures(measure.ramp_linearity(inputs, codes))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "".join(measure.format_figure(*f) + "\n" for f in expected)
    assert figures_of(result)["worst_dnl_code"] == 29


def test_ramp_file_bits_reversed(tmp_path):
    inputs = ramp_inputs(16)
    codes = [reverse_bits(c) for c in ideal_codes(inputs)]
    figures = figures_of(run("ramp", write_ramp(tmp_path / "ramp.txt", inputs, codes)))
    assert figures["dnl_lsb"] >= 10
    assert figures["missing_codes"] >= 50


@pytest.mark.parametrize("old, new, word", [
    (" 40\n", " 40 7\n", "line"),
    (" 40\n", " forty\n", "line"),
    (" 40\n", " 40.5\n", "40.5"),
    (" 40\n", " 64\n", "64"),
])
def test_ramp_file_garbled(tmp_path, old, new, word):
    inputs = ramp_inputs(16)
    path = write_ramp(tmp_path / "ramp.txt", inputs, ideal_codes(inputs))
    text = path.read_text()
    path.write_text(text.replace(old, new, 1))
    assert_fails(run("ramp", path), word)


def test_ramp_file_too_sparse(tmp_path):
    inputs = ramp_inputs(15)
    path = write_ramp(tmp_path / "ramp.txt", inputs, ideal_codes(inputs))
    assert_fails(run("ramp", path), "points per LSB")
