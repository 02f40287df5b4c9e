# ------------------------------------------------------------------------------
# test_levels.py    Tests of the levels measurement
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import levels
from measure.waveform import MeasureError, corner_value, crossings, read_table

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
# Model misses
# ==============================================================================

def test_miss_counts_only_levels_clear_of_the_transition():
    # levels 300.9 and 301.15 sit within 0.2 LSB of codes 301 and 300, and
    # 299.7 and 299.25 lie 0.3 and 0.25 LSB from codes 300 and 298
    count, distance = levels.model_misses([300.9, 301.15, 299.7, 299.25, 120.5], [301, 300, 300, 298, 120])
    assert count == 2
    assert np.allclose(distance, [0.1, 0.15, 0.3, 0.25, 0.0], atol=1e-9)


@pytest.mark.parametrize("level, code", [(300.7, 300), (300.7, 302), (300.7, 298)])
def test_miss_distance_on_either_side(level, code):
    count, distance = levels.model_misses([level], [code])
    expected = {300: 0.0, 302: 1.3, 298: 1.7}[code]
    assert distance[0] == pytest.approx(expected)
    assert count == int(expected > 0.2)


@pytest.mark.parametrize("first, second", [(0.35, 0.1), (0.1, 0.35)])
def test_miss_margin_in_either_order(first, second):
    count, _ = levels.model_misses([200 - first, 100 + 1 + second], [200, 100])
    assert count == 1


def test_misses_need_paired_whole_codes():
    with pytest.raises(MeasureError):
        levels.model_misses([1.5, 2.5], [1])
    with pytest.raises(MeasureError):
        levels.model_misses([1.5], [1.5])
    with pytest.raises(MeasureError):
        levels.model_misses([float("nan")], [1])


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

VDD = 1.2
PERIOD = 8.333e-9


def synthetic_run(path, conversions, release=85e-9, end=None, extra_done=(), dropped_done=(), columns=None, kick=0.0):
    """A run with CK_SAMPLE falling every 100 ns from 100 ns and RST_N rising at `release`.

    Each conversion is (code, input in volts, CKC pulses), sampled at 100 ns times its
    number, with DONE from 79.17 to 87.5 ns after its sampling edge. Numbers in
    dropped_done lose their DONE, and extra_done adds pulses at the given times.
    VINP drops by `kick` for 1 ns from each sampling edge.
    """
    end = end or (len(conversions) * 100e-9 + 95e-9)
    time = np.arange(0, end, 0.1e-9)
    ck_sample = np.where(np.mod(time, 100e-9) >= 75e-9, VDD, 0.0)
    rst_n = np.where(time >= release, VDD, 0.0)
    ckc = np.zeros_like(time)
    done = np.zeros_like(time)
    vinp = np.full_like(time, 0.6)
    vinn = np.full_like(time, 0.6)
    dout = np.zeros((9, len(time)))
    for number, (code, input_v, pulses) in enumerate(conversions, start=1):
        sampled = number * 100e-9
        track = (time >= sampled - 25e-9) & (time < sampled + 75e-9)
        vinp[track] = 0.6 + input_v / 2
        vinn[track] = 0.6 - input_v / 2
        vinp[(time >= sampled) & (time < sampled + 1e-9)] -= kick
        for k in range(pulses):
            start = sampled + 4.17e-9 + k * PERIOD
            ckc[(time >= start) & (time < start + PERIOD / 2)] = VDD
        ready = sampled + 79.17e-9
        if number not in dropped_done:
            done[(time >= ready) & (time < ready + PERIOD)] = VDD
        for bit in range(9):
            dout[bit, time >= ready] = VDD * ((code >> bit) & 1)
    for start in extra_done:
        done[(time >= start) & (time < start + PERIOD)] = VDD
    table = {"time": time, "v(vinp)": vinp, "v(vinn)": vinn, "v(ck_sample)": ck_sample, "v(rst_n)": rst_n,
             "v(done)": done, "v(xdut.ckc)": ckc}
    table |= {f"v(dout{bit})": dout[bit] for bit in range(9)}
    names = columns or list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def run_main(path, *extra):
    return levels.main([str(path), "--vdd", str(VDD), "--no-fit", *extra])


def printed(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_conversions_read_code_input_and_decisions(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", [(0b101100110, -0.3, 9), (0b010011001, 0.5, 9)])
    first, second = levels.conversions(read_table(path), VDD)
    assert (first["code"], second["code"]) == (0b101100110, 0b010011001)
    assert first["input_v"] == pytest.approx(-0.3)
    assert second["input_v"] == pytest.approx(0.5)
    assert first["sampled_ns"] == pytest.approx(100, abs=0.1)
    assert (first["decisions"], second["decisions"]) == (9, 9)


def test_input_is_read_clear_of_the_kick_at_the_edge(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", [(300, 0.25, 9)], kick=0.03)
    (only,) = levels.conversions(read_table(path), VDD)
    assert only["input_v"] == pytest.approx(0.25, abs=1e-6)


def test_short_conversion_counts_its_decisions(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", [(5, 0.1, 9), (6, 0.1, 8)])
    assert [one["decisions"] for one in levels.conversions(read_table(path), VDD)] == [9, 8]


def test_right_count_passes_and_prints_every_code(tmp_path, capsys):
    path = synthetic_run(tmp_path / "run.txt", [(511, 1.0, 9), (0, -1.0, 9)])
    assert run_main(path, "--levels", "2") == 0
    figures = printed(capsys.readouterr().out)
    assert figures == {"decisions_min": "9", "decisions_max": "9", "code_01": "511", "code_02": "0"}


def test_fit_takes_every_conversion(tmp_path, capsys):
    inputs = np.linspace(-0.76, 0.76, 4)
    codes = quantise(inputs).astype(int)
    path = synthetic_run(tmp_path / "run.txt", [(int(code), float(value), 9) for code, value in zip(codes, inputs)])
    assert levels.main([str(path), "--vdd", str(VDD), "--levels", "4"]) == 0
    figures = printed(capsys.readouterr().out)
    assert float(figures["max_error_lsb"]) < 0.6
    assert int(figures["code_01"]) == codes[0]


@pytest.mark.parametrize("count", ["1", "3"])
def test_wrong_count_fails(tmp_path, count):
    path = synthetic_run(tmp_path / "run.txt", [(7, 0.0, 9), (8, 0.0, 9)])
    assert run_main(path, "--levels", count) == 1


def test_first_conversion_without_done_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", [(7, 0.0, 9), (8, 0.0, 9), (9, 0.0, 9)], dropped_done={1})
    assert run_main(path, "--levels", "3") == 1
    assert run_main(path, "--levels", "2") == 1


def test_extra_done_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", [(7, 0.0, 9), (8, 0.0, 9)], extra_done=[240e-9])
    assert run_main(path, "--levels", "2") == 1


def test_done_before_the_first_sampling_edge_fails(tmp_path):
    # RST_N released in the hold phase, and DONE ends the partial conversion
    path = synthetic_run(tmp_path / "run.txt", [(7, 0.0, 9), (8, 0.0, 9)], release=130e-9, extra_done=[179.17e-9])
    assert run_main(path, "--levels", "1") == 1


def test_edge_before_reset_release_is_not_judged(tmp_path, capsys):
    path = synthetic_run(tmp_path / "run.txt", [(7, 0.0, 9), (8, 0.0, 9)], release=185e-9, dropped_done={1})
    assert run_main(path, "--levels", "1") == 0
    assert printed(capsys.readouterr().out)["code_01"] == "8"


def test_done_cut_by_the_end_of_the_run_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", [(7, 0.0, 9), (8, 0.0, 9)], end=283e-9)
    assert run_main(path, "--levels", "2") == 1


def test_reset_never_released_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", [(7, 0.0, 9)], release=1.0)
    assert run_main(path, "--levels", "1") == 1


def test_missing_reset_column_fails(tmp_path):
    names = ["time", "v(vinp)", "v(vinn)", "v(ck_sample)", "v(done)", "v(xdut.ckc)"] + [f"v(dout{bit})" for bit in range(9)]
    path = synthetic_run(tmp_path / "run.txt", [(7, 0.0, 9)], columns=names)
    assert run_main(path, "--levels", "1") == 1


def test_missing_table_fails(tmp_path):
    assert levels.main([str(tmp_path / "absent.txt"), "--vdd", "1.2"]) == 1


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "garbled_table.txt")
    assert levels.main([str(CASES / "garbled_table.txt"), "--vdd", "1.2"]) == 1


# ==============================================================================
# Corner values
# ==============================================================================

def test_corner_value_takes_the_option_before_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert corner_value(1.32, "--vdd", "SIGNOFF_VDD") == 1.32
    assert corner_value(None, "--vdd", "SIGNOFF_VDD") == 1.08


@pytest.mark.parametrize("text", [None, "1.2V", ""])
def test_corner_value_missing_or_garbled_fails(monkeypatch, text):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    if text is not None:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(MeasureError):
        corner_value(None, "--vdd", "SIGNOFF_VDD")
