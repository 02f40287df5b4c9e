# ------------------------------------------------------------------------------
# test_memory.py    Tests of the comparator memory measurement
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import memory
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
LSB = memory.LSB
FIRST = {"large_positive": 124.0, "large_negative": -124.0, "small_positive": 3.6, "small_negative": -3.6}


# ==============================================================================
# Synthetic runs
# ==============================================================================

def ramp(time, start, low, high, width=50e-12):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def run(search, first, second, threshold, hold_first=False):
    """One run: residues in LSB, decisions by threshold, CMP changing between CKC edges."""
    time = np.arange(0, 17.3e-9, 10e-12)
    difference = np.where(time < 9.5e-9, first, second) * LSB
    clock = ramp(time, 4.2e-9, 0, VDD) - ramp(time, 8.4e-9, 0, VDD) + ramp(time, 12.5e-9, 0, VDD) \
        - ramp(time, 16.7e-9, 0, VDD)
    decided_first = float(first > 0)
    decided_second = decided_first if hold_first else float(second > threshold)
    output = np.where(time < 5.5e-9, 0.0, decided_first * VDD)
    output = np.where(time < 13.8e-9, output, decided_second * VDD)
    return {
        "time": time, "v(topp)": 0.6 + difference / 2, "v(topn)": 0.6 - difference / 2,
        "v(ckc)": clock, "v(cmp)": output,
        "search": np.full(len(time), float(memory.SEARCHES.index(search))),
    }


def bisection(search, threshold, offset=0.0, steps=9):
    """Runs as the bench's search makes them, second residue = rlsb + offset."""
    low, high, runs = -2.0, 2.0, []
    for _ in range(steps):
        middle = (low + high) / 2
        runs.append(run(search, FIRST[search], middle + offset, threshold))
        if middle + offset > threshold:
            high = middle
        else:
            low = middle
    return runs


def write(path, tables):
    with open(path, "w") as stream:
        for table in tables:
            stream.write(" ".join(memory.COLUMNS) + "\n")
            for row in zip(*(table[name] for name in memory.COLUMNS)):
                stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


THRESHOLDS = {"large_positive": -0.30, "large_negative": 0.22, "small_positive": -0.03, "small_negative": 0.05}


def all_runs(thresholds=THRESHOLDS):
    return [table for name in memory.SEARCHES for table in bisection(name, thresholds[name], offset=0.37)]


# ==============================================================================
# Known answers
# ==============================================================================

def test_thresholds_and_memory_of_known_searches():
    figures = memory.report(all_runs(), VDD)
    for name, value in THRESHOLDS.items():
        assert figures[f"threshold_{name}_lsb"] == pytest.approx(value, abs=0.01)
    assert figures["first_residue_large_positive_lsb"] == pytest.approx(124.0, abs=1e-6)
    assert figures["first_residue_small_negative_lsb"] == pytest.approx(-3.6, abs=1e-6)
    assert figures["memory_lsb"] == pytest.approx(0.35, abs=0.01)


def test_signed_shift_and_mean_of_known_searches():
    figures = memory.report(all_runs(), VDD)
    assert figures["shift_large_lsb"] == pytest.approx(-0.26, abs=0.01)
    assert figures["mean_threshold_large_lsb"] == pytest.approx(-0.04, abs=0.01)
    assert figures["shift_small_lsb"] == pytest.approx(-0.04, abs=0.01)
    assert figures["mean_threshold_small_lsb"] == pytest.approx(0.01, abs=0.01)


def test_shift_against_the_previous_decision_is_positive():
    thresholds = {"large_positive": 0.27, "large_negative": -0.05}
    assert memory.signed_shift(thresholds, "large") == pytest.approx((0.16, 0.11))


def test_short_search_of_the_large_residues_only():
    large = ("large_positive", "large_negative")
    tables = [table for name in large for table in bisection(name, THRESHOLDS[name], 0.9, steps=8)]
    values, firsts = memory.thresholds(tables, VDD, large)
    assert set(values) == set(large)
    assert values["large_positive"] == pytest.approx(-0.30, abs=0.008)
    assert values["large_negative"] == pytest.approx(0.22, abs=0.008)
    assert firsts["large_negative"] == pytest.approx(-124.0, abs=1e-6)


def test_memory_is_zero_for_a_static_offset():
    same = {name: 0.4 for name in memory.SEARCHES}
    assert memory.report(all_runs(same), VDD)["memory_lsb"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("large, small", [((-0.3, 0.1), (0.0, 0.02)), ((0.0, 0.02), (-0.3, 0.1))])
def test_memory_takes_the_worst_shift_in_either_order(large, small):
    thresholds = dict(zip(memory.SEARCHES, (*large, *small)))
    assert memory.memory(thresholds) == pytest.approx(0.32, abs=1e-9)


def test_reading_a_written_file(tmp_path):
    path = write(tmp_path / "memory.txt", all_runs())
    assert memory.main([str(path), "--vdd", str(VDD)]) == 0


# ==============================================================================
# Failures
# ==============================================================================

def test_search_that_never_flips_fails():
    tables = all_runs()
    tables[:9] = bisection("large_positive", threshold=-5.0, offset=0.37)
    with pytest.raises(MeasureError, match="outside"):
        memory.report(tables, VDD)


def test_unresolved_threshold_fails():
    with pytest.raises(MeasureError, match="resolved"):
        memory.threshold([-0.2, 0.2], [0, 1])


def test_output_between_rails_fails():
    tables = all_runs()
    tables[3]["v(cmp)"] = np.full(len(tables[3]["time"]), VDD / 2)
    with pytest.raises(MeasureError, match="rail"):
        memory.report(tables, VDD)


def test_wrong_first_decision_fails():
    tables = all_runs()
    tables[0]["v(cmp)"] = np.zeros(len(tables[0]["time"]))
    with pytest.raises(MeasureError, match="decided"):
        memory.report(tables, VDD)


def test_missing_search_fails():
    tables = [table for table in all_runs() if table["search"][0] != 2]
    with pytest.raises(MeasureError, match="small_positive"):
        memory.report(tables, VDD)


def test_run_of_a_search_not_asked_for_fails():
    with pytest.raises(MeasureError, match="not asked for"):
        memory.thresholds(all_runs(), VDD, ("large_positive", "large_negative"))


def test_short_search_missing_one_sign_fails():
    tables = bisection("large_positive", -0.3, 0.9, steps=8)
    with pytest.raises(MeasureError, match="large_negative"):
        memory.thresholds(tables, VDD, ("large_positive", "large_negative"))


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        memory.read_runs(CASES / "memory_garbled.txt")
    assert memory.main([str(CASES / "memory_garbled.txt"), "--vdd", str(VDD)]) == 1


def test_missing_file_fails(tmp_path):
    assert memory.main([str(tmp_path / "none.txt"), "--vdd", str(VDD)]) == 1
