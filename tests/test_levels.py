# ------------------------------------------------------------------------------
# test_levels.py    Tests of the levels measurement
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import levels
from measure.waveform import MeasureError, crossings, read_table

CASES = Path(__file__).parent / "cases"
LSB = levels.LSB


def quantise(inputs, gain=1.0, offset_lsb=0.0):
    codes = np.floor(gain * np.asarray(inputs) / LSB + 256 + offset_lsb)
    return np.clip(codes, 0, 511)


# ==============================================================================
# Best fit
# ==============================================================================

def test_best_fit_finds_known_gain_and_offset():
    inputs = np.linspace(-0.76, 0.76, 16)
    figures = levels.best_fit(inputs, quantise(inputs, gain=1.03, offset_lsb=2.5))
    assert figures["gain_error_pct"] == pytest.approx(3.0, abs=0.2)
    assert figures["offset_lsb"] == pytest.approx(2.5, abs=0.3)
    assert figures["max_error_lsb"] <= 0.6


def test_best_fit_sign_of_offset_and_gain():
    inputs = np.linspace(-0.76, 0.76, 16)
    figures = levels.best_fit(inputs, quantise(inputs, gain=0.5, offset_lsb=-4))
    assert figures["gain_error_pct"] == pytest.approx(-50, abs=0.5)
    assert figures["offset_lsb"] == pytest.approx(-4, abs=0.3)


@pytest.mark.parametrize("first, second", [(3, -2), (-2, 3)])
def test_best_fit_worst_error_in_either_order(first, second):
    inputs = np.linspace(-0.76, 0.76, 16)
    codes = quantise(inputs)
    codes[4] += first
    codes[11] += second
    assert levels.best_fit(inputs, codes)["max_error_lsb"] == pytest.approx(3, abs=0.6)


def test_best_fit_needs_matching_inputs():
    with pytest.raises(MeasureError):
        levels.best_fit([0.1, 0.2, 0.3], [1, 2])


# ==============================================================================
# Edges
# ==============================================================================

def test_crossings_tell_rise_from_fall():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    values = np.array([0, 0, 1, 1, 0, 0.0])
    assert crossings(time, values, 0.5, "rise") == pytest.approx([1.5])
    assert crossings(time, values, 0.5, "fall") == pytest.approx([3.5])


# ==============================================================================
# Whole run
# ==============================================================================

def synthetic_run(path, code, input_v, vdd=1.2, pulses=9):
    """One conversion: sample at 100 ns, CKC pulses, DONE at 179 ns with the code."""
    time = np.arange(0, 200e-9, 0.1e-9)
    ck_sample = np.where((time < 100e-9) | (time > 175e-9), vdd, 0.0)
    ckc = np.zeros_like(time)
    for k in range(pulses):
        start = 104.17e-9 + k * 8.333e-9
        ckc[(time >= start) & (time < start + 4e-9)] = vdd
    done = np.where((time >= 179.2e-9) & (time < 187.5e-9), vdd, 0.0)
    columns = {"time": time, "v(vinp)": 0.6 + input_v / 2 + 0 * time, "v(vinn)": 0.6 - input_v / 2 + 0 * time,
               "v(ck_sample)": ck_sample, "v(done)": done, "v(xdut.ckc)": ckc}
    for bit in range(9):
        columns[f"v(dout{bit})"] = np.where(time >= 179e-9, vdd * ((code >> bit) & 1), 0.0)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_conversion_reads_code_input_and_decisions(tmp_path):
    table = read_table(synthetic_run(tmp_path / "run.txt", 0b101100110, -0.3))
    (only,) = levels.conversions(table, 1.2)
    assert only["code"] == 0b101100110
    assert only["input_v"] == pytest.approx(-0.3)
    assert only["decisions"] == 9


def test_short_conversion_counts_its_decisions(tmp_path):
    table = read_table(synthetic_run(tmp_path / "run.txt", 5, 0.1, pulses=8))
    assert levels.conversions(table, 1.2)[0]["decisions"] == 8


def test_missing_table_fails(tmp_path):
    assert levels.main([str(tmp_path / "absent.txt"), "--vdd", "1.2"]) == 1


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "garbled_table.txt")


def test_too_few_conversions_fail(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", 7, 0.0)
    assert levels.main([str(path), "--vdd", "1.2", "--levels", "16"]) == 1
