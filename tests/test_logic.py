# ------------------------------------------------------------------------------
# test_logic.py    Tests of the logic testbench and its vectors
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import logic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CORE = ROOT / "rtl" / "nitsar_sar_core.sv"
TOP = ROOT / "rtl" / "nitsar_sar.sv"


def edited_core(directory, edits):
    """Copy of the SAR core with edits, for the testbench to find."""
    text = CORE.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = directory / "nitsar_sar_core.sv"
    path.write_text(text)
    return [path, TOP]


# ==============================================================================
# Vectors
# ==============================================================================

def test_model_code_at_middle_of_code():
    codes = [0, 1, 255, 256, 333, 510, 511]
    assert list(logic.model_codes(logic.code_input(codes))) == codes


def test_model_code_beyond_full_scale():
    assert list(logic.model_codes([-551, -511, 511, 601])) == [0, 0, 511, 511]


def test_reset_edges_clear_of_clocks():
    assert not logic.clear_of_clocks(0)
    assert not logic.clear_of_clocks(4166)
    assert not logic.clear_of_clocks(75600)
    assert not logic.clear_of_clocks(199500)
    assert logic.clear_of_clocks(2000)
    assert logic.clear_of_clocks(4600)
    assert logic.clear_of_clocks(140000)


def test_vectors_hold_both_skews_ends_repeats_and_resets():
    table = logic.vectors(1200, seed=1)
    assert set(table["skew"]) == {-500, 500}
    assert {0, 511} <= set(table["code"])
    assert np.any(np.diff(table["code"]) == 0)
    assert np.all(table["vin_half"] % 2 == 1)
    assert (table["reset_at"][1], table["reset_length"][1]) == (40000, 20000)
    resets = table["reset_length"] > 0
    assert 30 < resets.sum() < 150
    periods = np.flatnonzero(resets)
    starts = (periods + 1) * logic.PERIOD_PS + table["reset_at"][resets]
    ends = starts + table["reset_length"][resets]
    assert np.all(starts[1:] > ends[:-1])
    for start, end in zip(starts, ends):
        assert logic.clear_of_clocks(start) and logic.clear_of_clocks(end)


def test_vectors_repeat_with_seed():
    first, second = logic.vectors(200, seed=3), logic.vectors(200, seed=3)
    for name in first:
        assert np.array_equal(first[name], second[name])


# ==============================================================================
# Testbench
# ==============================================================================

def test_bench_known_answer(tmp_path):
    text, figures = logic.simulate(CASES / "logic_vectors.txt", tmp_path)
    assert figures == {"failures": 0, "conversions": 11, "reset_unknowns": 0}
    assert "cut_conversions = 2" in text
    assert "idle_periods = 1" in text


def test_bench_counts_a_wrong_code(tmp_path):
    _, figures = logic.simulate(CASES / "logic_vectors_wrong_code.txt", tmp_path)
    assert figures["failures"] == 2
    assert figures["conversions"] == 11


def test_bench_sees_partial_conversion_after_reset(tmp_path):
    rtl = edited_core(tmp_path, [
        ("tracking   <= ck_sample | ~armed;", "tracking   <= ck_sample;"),
        ("(tracking ^ (ck_sample | ~armed))", "(tracking ^ ck_sample)"),
        ("armed & ~ck_sample & ~complete;", "rst_n & ~ck_sample;"),
        ("ck_sample & ~tracking & complete;", "ck_sample & ~tracking;"),
    ])
    text, figures = logic.simulate(CASES / "logic_vectors.txt", tmp_path, rtl=rtl)
    assert figures["failures"] > 0
    assert "period -1: DONE with no conversion" in text
    assert "period 1: DONE after a conversion cut by reset" in text


def test_bench_sees_unknown_output_after_reset(tmp_path):
    rtl = edited_core(tmp_path, [("dout <= '0;", "dout <= dout;")])
    _, figures = logic.simulate(CASES / "logic_vectors.txt", tmp_path, rtl=rtl)
    assert figures["reset_unknowns"] > 0


def test_bench_fails_on_garbled_vectors(tmp_path):
    with pytest.raises(logic.LogicError, match="can't be read"):
        logic.simulate(CASES / "logic_vectors_garbled.txt", tmp_path)


def test_bench_fails_on_short_vectors(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("\n".join((CASES / "logic_vectors.txt").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(short, tmp_path)


def test_bench_fails_on_missing_vectors(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.simulate(tmp_path / "none.txt", tmp_path)


# ==============================================================================
# Figures
# ==============================================================================

def test_figures_read():
    text = "failures = 3\nconversions = 1100\nreset_unknowns = 0\nresets = 9\n"
    assert logic.figures(text) == {"failures": 3, "conversions": 1100, "reset_unknowns": 0}


@pytest.mark.parametrize("text", [
    "failures = 0\nconversions = 1100\n",
    "failures = 0\nconversions = many\nreset_unknowns = 0\n",
    "failures = 0\nfailures = 0\nconversions = 1100\nreset_unknowns = 0\n",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.figures(text)
