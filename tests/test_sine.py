# ------------------------------------------------------------------------------
# test_sine.py    Tests of the whole-circuit sine measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import sine
from measure.waveform import MeasureError, read_table
from test_levels import VDD, synthetic_run

COUNT = 64
CYCLES = 31


def codes_of(amplitude_dbfs=-0.5, third_dbc=None, count=COUNT, cycles=CYCLES):
    index = np.arange(count)
    phase = 2 * np.pi * cycles * index / count + 0.3
    values = 256 * 10 ** (amplitude_dbfs / 20) * np.sin(phase)
    if third_dbc is not None:
        values += 256 * 10 ** ((amplitude_dbfs + third_dbc) / 20) * np.sin(3 * phase)
    return np.clip(np.floor(values + 256), 0, 511)


# known answers
def test_ideal_sine_gives_quantisation_limit():
    figures = sine.figures(codes_of(), CYCLES)
    assert figures["signal_dbfs"] == pytest.approx(-0.5, abs=0.1)
    assert 53 < figures["sndr_dbfs"] < 59
    assert figures["enob"] == pytest.approx((figures["sndr_dbfs"] - 1.76) / 6.02)


def test_half_amplitude_reads_six_db_lower():
    figures = sine.figures(codes_of(-6.5), CYCLES)
    assert figures["signal_dbfs"] == pytest.approx(-6.5, abs=0.15)


def test_third_harmonic_sets_sfdr():
    figures = sine.figures(codes_of(third_dbc=-40), CYCLES)
    assert figures["sfdr_dbc"] == pytest.approx(40, abs=1.5)
    assert figures["sndr_dbfs"] < 41


# garbled input
@pytest.mark.parametrize("bad", [512, -1, 3.5])
def test_code_out_of_range_or_fractional_fails(bad):
    codes = codes_of()
    codes[5] = bad
    with pytest.raises(MeasureError):
        sine.figures(codes, CYCLES)


def test_wrong_cycle_count_fails():
    with pytest.raises(MeasureError):
        sine.figures(codes_of(), 30)


def test_run_with_too_few_conversions_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", [(7, 0.0, 9), (8, 0.0, 9)])
    with pytest.raises(MeasureError):
        sine.report(read_table(path), VDD, COUNT, CYCLES)


def test_missing_table_fails(tmp_path, capsys):
    assert sine.main([str(tmp_path / "none.txt"), "--count", "64", "--cycles", "31", "--vdd", "1.2"]) == 1


def test_run_of_a_sine_prints_its_figures(tmp_path, capsys):
    codes = codes_of()
    path = synthetic_run(tmp_path / "run.txt", [(int(code), 0.0, 9) for code in codes])
    record = tmp_path / "codes.txt"
    assert sine.main([str(path), "--count", "64", "--cycles", "31", "--vdd", "1.2", "--codes", str(record)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["signal_dbfs"]) == pytest.approx(-0.5, abs=0.1)
    assert printed["decisions_min"] == "9"
    assert record.read_text().split() == [str(int(code)) for code in codes]
