# ------------------------------------------------------------------------------
# test_dynamic.py    Tests of the SNDR, SFDR and ENOB measurement
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import dynamic
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
COUNT = 4096
CYCLES = 2003


def tone(frequency_bin, amplitude, phase=0.0, count=COUNT):
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * frequency_bin * index / count + phase)


def alias(frequency_bin, count=COUNT):
    folded = frequency_bin % count
    return count - folded if folded > count // 2 else folded


def flat_noise(power, seed=3, count=COUNT, skip=(CYCLES,)):
    """Noise of exactly this mean-square power in every bin but DC and skip."""
    rng = np.random.default_rng(seed)
    spectrum = np.exp(2j * np.pi * rng.random(count // 2 + 1))
    spectrum[0] = 0
    spectrum[list(skip)] = 0
    spectrum[-1] = 0
    values = np.fft.irfft(spectrum, count)
    return values * np.sqrt(power / np.mean(values**2))


# known answers

@pytest.mark.parametrize("noise_rms", [0.01, 0.002])
def test_sndr_of_a_sine_with_known_noise(noise_rms):
    values = 0.6 + tone(CYCLES, 0.75, 0.4) + flat_noise(noise_rms**2)
    expected = 10 * np.log10(0.75**2 / 2 / noise_rms**2)
    assert dynamic.sndr_dbc(values, CYCLES) == pytest.approx(expected, abs=0.1)
    assert dynamic.sndr_dbfs(values, CYCLES, 0.8) == pytest.approx(expected + 20 * np.log10(0.8 / 0.75), abs=0.1)
    assert dynamic.signal_dbfs(values, CYCLES, 0.8) == pytest.approx(20 * np.log10(0.75 / 0.8), abs=0.01)


def test_harmonics_count_as_distortion():
    third = alias(3 * CYCLES)
    values = tone(CYCLES, 1.0) + tone(third, 0.01) + flat_noise(0.01**2 / 2, skip=(CYCLES, third))
    assert dynamic.sndr_dbc(values, CYCLES) == pytest.approx(40 - 10 * np.log10(2), abs=0.1)


def test_third_harmonic_sets_sfdr():
    third = alias(3 * CYCLES)
    values = tone(CYCLES, 0.75) + tone(third, 0.75e-3, 1.0)
    assert dynamic.sfdr_dbc(values, CYCLES) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("second, third", [(-70, -65), (-65, -70)])
def test_largest_spur_wins_in_either_order(second, third):
    second_bin = alias(2 * CYCLES)
    third_bin = alias(3 * CYCLES)
    values = tone(CYCLES, 1.0) + tone(second_bin, 10 ** (second / 20)) + tone(third_bin, 10 ** (third / 20))
    assert dynamic.sfdr_dbc(values, CYCLES) == pytest.approx(65.0, abs=0.01)


def test_ideal_nine_bit_quantisation():
    codes = np.floor(255.5 + tone(CYCLES, 256 * 10 ** (-0.5 / 20), 0.3) + 0.5)
    sndr = dynamic.sndr_dbfs(codes, CYCLES, 256)
    assert sndr == pytest.approx(6.02 * 9 + 1.76, abs=0.3)
    assert dynamic.enob(sndr) == pytest.approx(9.0, abs=0.05)


def test_enob():
    assert dynamic.enob(49.0) == pytest.approx(7.847, abs=0.001)
    assert dynamic.enob(1.76) == 0


# records that must fail

def test_incoherent_record_fails():
    with pytest.raises(MeasureError):
        dynamic.sndr_dbc(tone(2048, 1.0) + flat_noise(1e-6), 2048)


def test_signal_in_another_bin_fails():
    with pytest.raises(MeasureError):
        dynamic.sndr_dbc(tone(CYCLES, 1.0) + flat_noise(1e-6), CYCLES + 2)


def test_value_not_finite_fails():
    values = tone(CYCLES, 1.0) + flat_noise(1e-6)
    values[100] = np.nan
    with pytest.raises(MeasureError):
        dynamic.sndr_dbc(values, CYCLES)


@pytest.mark.parametrize("name", ["model_codes_garbled.txt", "model_codes_missing.txt"])
def test_garbled_or_missing_code_fails(name):
    with pytest.raises(MeasureError):
        dynamic.read_codes(CASES / name, 4)


def test_short_record_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1\n2\n3\n")
    with pytest.raises(MeasureError):
        dynamic.read_codes(path, 4)


def test_code_out_of_range_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1\n512\n3\n4\n")
    with pytest.raises(MeasureError):
        dynamic.read_codes(path, 4)
    path.write_text("1\n-2\n3\n4\n")
    with pytest.raises(MeasureError):
        dynamic.read_codes(path, 4)


def test_good_record_reads(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n511\n256\n7\n")
    assert list(dynamic.read_codes(path, 4)) == [0, 511, 256, 7]
