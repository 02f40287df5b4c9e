# ------------------------------------------------------------------------------
# test_model.py    Tests of the behavioural model and its parameter fits
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import parameters
from model.nitsar_model import Parameters, convert, held, level, steps
from model.spice import SimulationError

CASES = Path(__file__).parent / "cases"
LSB = 1.6 / 512


def ideal_code(vin):
    return np.clip(np.floor(np.asarray(vin) / LSB + 256), 0, 511)


# conversion

def test_ideal_codes_over_the_range():
    vin = np.linspace(-0.85, 0.85, 20001) + LSB / 7
    codes, decisions = convert(vin, Parameters.ideal(vref=0.8))
    assert np.array_equal(codes, ideal_code(vin))
    assert decisions.shape == (len(vin), 9)
    assert np.array_equal(decisions @ (2 ** np.arange(8, -1, -1)), codes)


def test_decisions_start_with_d8():
    codes, decisions = convert([LSB / 2, -LSB / 2], Parameters.ideal(vref=0.8))
    assert list(codes) == [256, 255]
    assert list(decisions[0]) == [1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert list(decisions[1]) == [0, 1, 1, 1, 1, 1, 1, 1, 1]


def test_steps_of_the_switching_scheme():
    one, zero = steps(Parameters.ideal(vref=0.8))
    expected = 0.8 * 2.0 ** np.arange(7, -1, -1) / 256
    assert np.allclose(one, -expected)
    assert np.allclose(zero, expected)


def test_offset_moves_codes_up():
    vin = (np.arange(-200, 200) + 0.5) * LSB
    shifted, _ = convert(vin, replace(Parameters.ideal(), offset=3 * LSB))
    assert np.array_equal(shifted, ideal_code(vin) + 3)


def test_small_dac_gain_widens_codes():
    vin = np.array([0.7, -0.7])
    codes, _ = convert(vin, replace(Parameters.ideal(), dac_gain=0.97))
    assert list(codes) == list(ideal_code(vin / 0.97))


def test_incomplete_step_leaves_residue_on_its_old_side():
    # 127.75 LSB: D8 is 1, and the residue after its step is -0.25 LSB
    vin = np.array([127.75 * LSB])
    settled, _ = convert(vin, Parameters.ideal())
    late, _ = convert(vin, replace(Parameters.ideal(), settling_lsb=(0.5,) + (0.0,) * 7))
    assert settled[0] == 383
    assert late[0] == 384


def test_memory_after_a_group_7_step_moves_d7():
    # +-128.3 LSB: the group 7 step leaves +-0.3 LSB for D7
    raised = replace(Parameters.ideal(), comparator_memory=0.5 * LSB)
    lowered = replace(Parameters.ideal(), comparator_memory=-0.5 * LSB)
    vin = np.array([128.3, -128.3]) * LSB
    _, plain = convert(vin, Parameters.ideal())
    _, against = convert(vin, raised)
    _, along = convert(vin, lowered)
    assert plain[:, :2].tolist() == [[1, 1], [0, 0]]
    assert against[:, :2].tolist() == [[1, 0], [0, 1]]
    assert along[:, :2].tolist() == [[1, 1], [0, 0]]


def test_memory_follows_the_sum_of_earlier_steps():
    # 64.2 LSB: D8 1 and D7 0 leave 64 LSB of DAC state and +0.2 LSB for D6,
    # so the threshold there is half the shift
    vin = np.array([64.2 * LSB])
    _, small = convert(vin, replace(Parameters.ideal(), comparator_memory=0.3 * LSB))
    _, large = convert(vin, replace(Parameters.ideal(), comparator_memory=0.5 * LSB))
    assert small[0, :3].tolist() == [1, 0, 1]
    assert large[0, :3].tolist() == [1, 0, 0]


def test_level_is_the_code_and_its_place_between_transitions():
    vin = np.array([-0.7, -0.0012, 0.1234, 0.7]) + LSB / 7
    ideal = level(vin, Parameters.ideal())
    assert np.allclose(ideal, vin / LSB + 256, atol=1e-6)
    assert np.array_equal(np.floor(ideal), convert(vin, Parameters.ideal())[0])


def test_level_follows_gain_and_offset():
    vin = np.array([-0.5, 0.5])
    params = replace(Parameters.ideal(), dac_gain=0.97, offset=0.3 * LSB)
    assert np.allclose(level(vin, params), (vin + 0.3 * LSB) / (0.97 * LSB) + 256, atol=1e-6)


def test_level_without_a_transition_fails():
    with pytest.raises(ValueError):
        level([0.85], Parameters.ideal())


def test_noise_needs_a_generator_and_repeats_with_its_seed():
    params = replace(Parameters.ideal(), comparator_noise=0.5e-3, ktc_noise=0.1e-3)
    vin = np.linspace(-0.7, 0.7, 3001) + LSB / 7
    quiet, _ = convert(vin, params)
    assert np.array_equal(quiet, ideal_code(vin))
    first, _ = convert(vin, params, rng=np.random.default_rng(5))
    second, _ = convert(vin, params, rng=np.random.default_rng(5))
    assert np.array_equal(first, second)
    assert not np.array_equal(first, quiet)


def test_mismatch_draw_is_fixed_by_its_seed():
    first = Parameters.ideal().with_mismatch(0.0043, 11)
    second = Parameters.ideal().with_mismatch(0.0043, 11)
    assert first == second
    assert first.nets_p != Parameters.ideal().nets_p
    assert sum(first.nets_p) < first.total_p


# harmonics

@pytest.mark.parametrize("sign", [1, -1])
def test_harmonic_share_round_trip(sign):
    count, cycles, amplitude = 64, 31, 0.8
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.4
    record = amplitude * np.cos(phase) + sign * 1e-3 * amplitude * np.cos(3 * phase)
    shares = parameters.harmonic_shares(record, cycles)
    assert shares[1] == pytest.approx(sign * 1e-3, rel=1e-6)
    assert abs(shares[0]) < 1e-9

    params = replace(Parameters.ideal(), harmonics=shares, fit_amplitude=amplitude)
    values = held(amplitude * np.cos(phase), params)
    assert parameters.harmonic_shares(values, cycles)[1] == pytest.approx(sign * 1e-3, rel=1e-6)


# front-end fits

def test_ideal_path_of_code_15():
    decisions, sums, signed = parameters.ideal_path(15, 0.8)
    assert decisions == [0, 0, 0, 0, 0, 1, 1, 1, 1]
    assert sums[-1] / (0.8 / 256) == pytest.approx(-241)
    assert signed[0] / (0.8 / 256) == pytest.approx(128)


@pytest.mark.parametrize("rows", [[[0.02, -0.01], [-0.03, 0.005]], [[-0.03, 0.005], [0.02, -0.01]]])
def test_worst_step_in_either_order(rows):
    assert list(parameters.worst_signed(rows)) == [-0.03, -0.01]


def test_worst_step_tie_takes_the_larger():
    assert list(parameters.worst_signed([[0.02], [-0.02]])) == [0.02]
    assert list(parameters.worst_signed([[-0.02], [0.02]])) == [0.02]


def test_input_pair_and_unit_size_from_a_netlist():
    text = (CASES / "model_cells.spice").read_text()
    assert parameters.unit_size(text) == ("2.3u", "2.3u")
    pair = parameters.input_pair(text).splitlines()
    assert pair[0].split()[1:5] == ["PXA", "PINP", "PTAIL", "0"]
    assert pair[1].split()[1:5] == ["PXB", "PINN", "PTAIL", "0"]
    assert pair[2].split()[1:5] == ["PTAIL", "PCLK", "0", "0"]


def test_unit_size_of_an_extracted_array_skips_the_ring():
    text = (CASES / "model_dac_extracted.spice").read_text()
    assert parameters.unit_size(text) == ("2.3u", "2.3u")
    with pytest.raises(SimulationError):
        parameters.unit_size(text.replace("X2 TOP B0 cap_cmim l=2.3u", "X2 TOP B0 cap_cmim l=2.4u"))
    with pytest.raises(SimulationError):
        parameters.unit_size(text.replace("TOP", "TOQ"))


def test_input_pair_from_an_extracted_netlist():
    text = (CASES / "model_cells_extracted.spice").read_text()
    pair = [line.split() for line in parameters.input_pair(text).splitlines()]
    assert [words[0] for words in pair] == ["X0_PAIR", "X1_PAIR", "X2_PAIR", "X3_PAIR", "X5_PAIR", "X6_PAIR"]
    assert pair[0][1:5] == ["PTAIL", "PINP", "PXA", "0"]
    assert pair[1][1:5] == ["PXB", "PINN", "PTAIL", "0"]
    assert pair[4][1:5] == ["0", "PCLK", "PTAIL", "0"]
    assert "ad=0.475p" in pair[0]


def test_input_pair_with_two_drains_on_one_side_fails():
    text = (CASES / "model_cells_extracted.spice").read_text().replace("X2 xa INP", "X2 xc INP")
    with pytest.raises(SimulationError):
        parameters.input_pair(text)


def test_appended_tables_split_and_garbled_row_fails(tmp_path):
    path = tmp_path / "frontend.txt"
    path.write_text(" time v(a)\n 0 1\n 1 2\n time v(a)\n 0 3\n 1 4\n")
    tables = parameters.appended_tables(path)
    assert [list(table["v(a)"]) for table in tables] == [[1, 2], [3, 4]]
    path.write_text(" time v(a)\n 0 1\n 1 x\n")
    with pytest.raises(MeasureError):
        parameters.appended_tables(path)


# levels deck

def test_whole_circuit_lines_drop_circuit_includes_and_supply_values(tmp_path):
    from model import levels_bench

    cosim = tmp_path / "nitsar_cosim.vvp"
    lines = levels_bench.whole_circuit_lines(cosim)
    assert not any(line.startswith(".include") for line in lines)
    assert not any(line.strip() == levels_bench.SUPPLY_PARAMETERS for line in lines)
    assert sum('"./nitsar_cosim.vvp"' in line for line in lines) == 1
    assert any(line.startswith("XDUT ") for line in lines)


# comparator memory run

class DeckCorner:
    def __init__(self, directory):
        self.directory = directory

    def deck(self, template, name):
        return template


def test_memory_deck_runs_the_large_searches_without_circuit_includes(tmp_path):
    text = parameters.memory_deck(DeckCorner(tmp_path)).read_text()
    assert ".include ../circuit/" not in text
    assert "let searches = 2\n" in text and "let steps = 8\n" in text
    assert "let lo = -2\n" in text and "let hi = 2\n" in text
    assert parameters.MEMORY_SEARCHES == ("large_positive", "large_negative")


def test_memory_deck_without_its_search_lines_fails(tmp_path, monkeypatch):
    source = (parameters.ROOT / parameters.MEMORY_DECK).read_text().replace("let steps = 9\n", "")
    (tmp_path / "deck.spice").write_text(source)
    monkeypatch.setattr(parameters, "MEMORY_DECK", str(tmp_path / "deck.spice"))
    with pytest.raises(SimulationError, match="steps"):
        parameters.memory_deck(DeckCorner(tmp_path))
