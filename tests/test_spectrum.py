# ------------------------------------------------------------------------------
# test_spectrum.py    Tests of the SFDR measurement
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import spectrum

CASES = Path(__file__).parent / "cases"
COUNT = 64
CYCLES = 31


def record(tones, count=COUNT, offset=0.6):
    """Coherent record: tones is a list of (bin, amplitude, phase)."""
    index = np.arange(count)
    values = np.full(count, offset)
    for frequency_bin, amplitude, phase in tones:
        values += amplitude * np.sin(2 * np.pi * frequency_bin * index / count + phase)
    return values


def write_table(path, values, period=100e-9, header=True):
    lines = [" time              difference       "] if header else []
    for index, value in enumerate(values):
        lines.append(f" {1.65e-7 + index * period:.10e} {value: .10e} ")
    path.write_text("\n".join(lines) + "\n")


def dbc(level):
    return 0.8 * 10 ** (level / 20)


# known answers

def test_third_harmonic_at_minus_60_dbc():
    values = record([(CYCLES, 0.8, 0.5), (3 * CYCLES - COUNT, dbc(-60), 1.0)])
    sfdr_dbc, spur_bin = spectrum.sfdr(values, CYCLES)
    assert sfdr_dbc == pytest.approx(60.0, abs=0.01)
    assert spur_bin == 29


def test_offset_is_not_a_spur():
    values = record([(CYCLES, 0.8, 0.0), (2, dbc(-75), 0.3)], offset=0.7)
    assert spectrum.sfdr(values, CYCLES)[0] == pytest.approx(75.0, abs=0.01)


def test_spur_at_nyquist_keeps_its_amplitude():
    index = np.arange(COUNT)
    values = record([(CYCLES, 0.8, 0.2)]) + dbc(-50) * np.cos(np.pi * index)
    sfdr_dbc, spur_bin = spectrum.sfdr(values, CYCLES)
    assert sfdr_dbc == pytest.approx(50.0, abs=0.01)
    assert spur_bin == COUNT // 2


@pytest.mark.parametrize("second, third, expected_bin", [(-70, -65, 29), (-65, -70, 2)])
def test_largest_spur_wins_in_either_order(second, third, expected_bin):
    values = record([(CYCLES, 0.8, 0.1), (COUNT - 2 * CYCLES, dbc(second), 0.4),
                     (3 * CYCLES - COUNT, dbc(third), 0.9)])
    sfdr_dbc, spur_bin = spectrum.sfdr(values, CYCLES)
    assert sfdr_dbc == pytest.approx(65.0, abs=0.01)
    assert spur_bin == expected_bin


def test_amplitudes_of_a_unit_sine():
    amplitude = spectrum.amplitudes(record([(5, 1.0, 0.0)], offset=0.0))
    assert amplitude[5] == pytest.approx(1.0, rel=1e-9)


# record checks

def test_wrong_cycle_count_fails():
    with pytest.raises(ValueError, match="expected bin 30"):
        spectrum.sfdr(record([(CYCLES, 0.8, 0.0)]), 30)


def test_unequal_sample_spacing_fails():
    times = 1e-7 * np.arange(COUNT)
    times[10] += 1e-9
    with pytest.raises(ValueError, match="equally spaced"):
        spectrum.check_uniform(times)


def test_reads_wrdata_table(tmp_path):
    values = record([(CYCLES, 0.8, 0.5), (3 * CYCLES - COUNT, dbc(-72), 1.0)])
    write_table(tmp_path / "samples.txt", values)
    times, read = spectrum.read_samples(tmp_path / "samples.txt")
    assert len(times) == COUNT
    assert np.allclose(read, values, atol=1e-9)


def test_command_prints_sfdr(tmp_path, capsys):
    values = record([(CYCLES, 0.8, 0.5), (3 * CYCLES - COUNT, dbc(-72), 1.0)])
    write_table(tmp_path / "samples.txt", values)
    assert spectrum.main([str(tmp_path / "samples.txt"), "--cycles", str(CYCLES)]) == 0
    assert "sfdr_dbc = 72.00" in capsys.readouterr().out


# missing or garbled input

def test_missing_file_fails(tmp_path):
    assert spectrum.main([str(tmp_path / "absent.txt"), "--cycles", str(CYCLES)]) != 0


def test_garbled_line_fails():
    assert spectrum.main([str(CASES / "spectrum_garbled.txt"), "--cycles", "3", "--count", "8"]) != 0


def test_empty_file_fails(tmp_path):
    (tmp_path / "samples.txt").write_text("")
    assert spectrum.main([str(tmp_path / "samples.txt"), "--cycles", str(CYCLES)]) != 0


def test_short_record_fails(tmp_path):
    write_table(tmp_path / "samples.txt", record([(CYCLES, 0.8, 0.0)])[:60])
    assert spectrum.main([str(tmp_path / "samples.txt"), "--cycles", str(CYCLES)]) != 0


def test_not_a_number_fails(tmp_path):
    values = record([(CYCLES, 0.8, 0.0)])
    values[7] = np.nan
    write_table(tmp_path / "samples.txt", values)
    assert spectrum.main([str(tmp_path / "samples.txt"), "--cycles", str(CYCLES)]) != 0
