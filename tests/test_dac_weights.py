# ------------------------------------------------------------------------------
# test_dac_weights.py    Tests of the DAC step measurement
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import dac_weights
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
VREF = 0.8
LSB = VREF / 256
IDEAL = 2.0 ** np.arange(7, -1, -1)


def levels(ones=IDEAL, zeros=IDEAL, gain=0.97):
    """Settled levels of both codes from step sizes in ideal LSB."""
    first = 0.3 + np.concatenate(([0.0], -np.cumsum(ones))) * gain * LSB
    second = -0.3 + np.concatenate(([0.0], np.cumsum(zeros))) * gain * LSB
    return np.concatenate((first, second))


def write_run(path, settled):
    """A table at 10 ps steps that holds each level from its edge to the next."""
    time = np.arange(0, 1801) * 10e-12
    index = np.clip(np.floor(time / 1e-9 + 1e-6).astype(int), 0, len(settled) - 1)
    difference = np.asarray(settled)[index]
    with open(path, "w") as table:
        table.write("time v(topp) v(topn)\n")
        for moment, value in zip(time, difference):
            table.write(f"{moment:.6e} {0.6 + value / 2:.9e} {0.6 - value / 2:.9e}\n")
    return path


# ==============================================================================
# Steps and figures
# ==============================================================================

def test_ideal_steps_give_no_error_and_the_gain():
    result = dac_weights.figures(levels(), LSB)
    assert result["max_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["carry_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["gain"] == pytest.approx(0.97)
    assert result["cp_ct_pct"] == pytest.approx(100 * (1 / 0.97 - 1))


@pytest.mark.parametrize("extra, carry", [(0.5, 1.5 * 255 / 255.5 - 1), (-0.5, 0.5 * 255 / 254.5 - 1)])
def test_carry_of_a_known_d8_step(extra, carry):
    steps = IDEAL.copy()
    steps[0] += extra
    result = dac_weights.figures(levels(steps, steps, gain=1.0), LSB)
    assert result["carry_error_lsb"] == pytest.approx(carry, abs=1e-6)
    assert result["err_d8_lsb"] == pytest.approx(extra * 127 / 255, abs=1e-6)
    assert sum(result[f"err_d{decision}_lsb"] for decision in range(1, 9)) == pytest.approx(0, abs=1e-9)


def test_carry_counts_l0_with_the_lower_steps():
    steps = IDEAL.copy()
    steps[-1] += 0.4
    result = dac_weights.figures(levels(steps, steps, gain=1.0), LSB)
    assert result["carry_error_lsb"] == pytest.approx(0.6 * 255 / 255.4 - 1, abs=1e-6)
    assert result["err_d1_lsb"] == pytest.approx(0.4 * 254 / 255, abs=1e-6)


@pytest.mark.parametrize("first, second, expected", [(0.2, -0.3, -0.3), (-0.3, 0.2, -0.3), (0.3, -0.2, 0.3)])
def test_worst_code_in_either_order(first, second, expected):
    ones, zeros = IDEAL.copy(), IDEAL.copy()
    ones[0] += first * 2
    zeros[0] += second * 2
    result = dac_weights.figures(levels(ones, zeros, gain=1.0), LSB)
    assert result["err_d8_lsb"] == pytest.approx(expected * 254 / 255, abs=1e-6)
    assert np.sign(result["carry_error_lsb"]) == np.sign(expected)
    assert result["max_error_lsb"] == pytest.approx(abs(expected) * 254 / 255, abs=1e-6)


def test_step_the_wrong_way_fails():
    steps = IDEAL.copy()
    steps[3] = -steps[3]
    with pytest.raises(MeasureError, match="D5 of the ones code"):
        dac_weights.figures(levels(ones=steps), LSB)


def test_gain_out_of_range_fails():
    with pytest.raises(MeasureError, match="full scale"):
        dac_weights.figures(levels(gain=0.5), LSB)


def test_wrong_number_of_levels_fails():
    with pytest.raises(MeasureError):
        dac_weights.figures(levels()[:-1], LSB)


# ==============================================================================
# Whole run
# ==============================================================================

def test_run_prints_every_figure(tmp_path, capsys):
    steps = IDEAL.copy()
    steps[0] += 0.5
    table = write_run(tmp_path / "dac_weights.txt", levels(steps, steps, gain=1.0))
    assert dac_weights.main([str(table), "--vref", str(VREF)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["carry_error_lsb"]) == pytest.approx(1.5 * 255 / 255.5 - 1, abs=1e-4)
    assert float(printed["gain"]) == pytest.approx(255.5 / 255, abs=1e-5)
    assert set(printed) >= {"max_error_lsb", "err_d1_lsb", "err_d8_lsb", "cp_ct_pct"}


def test_reference_from_the_environment(tmp_path, capsys, monkeypatch):
    table = write_run(tmp_path / "dac_weights.txt", levels())
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert dac_weights.main([str(table)]) == 0
    monkeypatch.delenv("SIGNOFF_VREF")
    assert dac_weights.main([str(table)]) == 1


def test_short_run_fails(tmp_path):
    table = write_run(tmp_path / "dac_weights.txt", levels())
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:1700]) + "\n")
    assert dac_weights.main([str(table), "--vref", str(VREF)]) == 1


def test_garbled_or_missing_table_fails(tmp_path):
    assert dac_weights.main([str(CASES / "dac_weights_garbled.txt"), "--vref", str(VREF)]) == 1
    assert dac_weights.main([str(tmp_path / "absent.txt"), "--vref", str(VREF)]) == 1
