# ------------------------------------------------------------------------------
# memory.py    Comparator threshold shift after a full-scale decision
# ------------------------------------------------------------------------------
"""Read the threshold searches of the comparator_memory bench and print memory_lsb."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, corner_value, crossings, print_figures, value_at

VREF = 0.8
LSB = VREF / 256
RAIL_SHARE = 0.1
LARGE_LSB = 32
RESOLUTION_LSB = 0.05
SEARCHES = ("large_positive", "large_negative", "small_positive", "small_negative")
COLUMNS = ("time", "v(topp)", "v(topn)", "v(ckc)", "v(cmp)", "search")


# ==============================================================================
# Reading
# ==============================================================================

def read_runs(path):
    """Runs that ngspice appended to one wrdata file, each under its vector names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    runs, rows = [], None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "time":
            if tuple(word.lower() for word in words) != COLUMNS:
                raise MeasureError(f"{path}:{number}: vectors {' '.join(words)}, expected {' '.join(COLUMNS)}")
            rows = []
            runs.append(rows)
            continue
        if rows is None:
            raise MeasureError(f"{path}:{number}: numbers before the first line of vector names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(values)} values for {len(COLUMNS)} columns")
        rows.append(values)
    if not runs:
        raise MeasureError(f"{path}: no runs")
    tables = []
    for index, rows in enumerate(runs, start=1):
        data = np.array(rows)
        if len(data) < 2 or not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
            raise MeasureError(f"{path}: run {index} is short, not finite or not increasing in time")
        tables.append({name: data[:, column] for column, name in enumerate(COLUMNS)})
    return tables


# ==============================================================================
# One run
# ==============================================================================

def decisions(table, vdd):
    """Residues in LSB where CKC rises and the two decisions where it falls.

    The residue is read where CKC crosses half the supply, ahead of the
    comparator's own clock buffer, so no kickback has reached the top plates
    yet. A decision is CMP where CKC falls, which is where the logic takes
    it, and it must sit near a rail.
    """
    time = table["time"]
    edges = crossings(time, table["v(ckc)"], vdd / 2, "rise")
    takes = crossings(time, table["v(ckc)"], vdd / 2, "fall")
    if len(edges) != 2 or len(takes) != 2:
        raise MeasureError(f"{len(edges)} CKC rises and {len(takes)} CKC falls, 2 of each expected")
    difference = table["v(topp)"] - table["v(topn)"]
    residues = value_at(time, difference, edges) / LSB
    outputs = value_at(time, table["v(cmp)"], takes)
    if np.any((outputs > RAIL_SHARE * vdd) & (outputs < (1 - RAIL_SHARE) * vdd)):
        raise MeasureError(f"CMP at {outputs[0]:.3f} and {outputs[1]:.3f} V when taken, not at a rail")
    return residues, (outputs > vdd / 2).astype(int)


def search_index(table):
    labels = np.unique(table["search"])
    if len(labels) != 1 or labels[0] not in range(len(SEARCHES)):
        raise MeasureError(f"a run carries search labels {labels}")
    return int(labels[0])


# ==============================================================================
# Thresholds and memory
# ==============================================================================

def threshold(residues, decided):
    """Residue at which the decision changes, and the width of that step, in LSB."""
    residues, decided = np.asarray(residues, float), np.asarray(decided, int)
    if len(residues) != len(decided) or not len(residues):
        raise MeasureError("a threshold needs residues, each with a decision")
    if not np.any(decided == 0) or not np.any(decided == 1):
        raise MeasureError("the search never changed the decision, so its threshold lies outside it")
    below = residues[decided == 0].max()
    above = residues[decided == 1].min()
    width = abs(above - below)
    if width > RESOLUTION_LSB:
        raise MeasureError(f"threshold resolved to {width:.3f} LSB only, {RESOLUTION_LSB} LSB needed")
    return (below + above) / 2, width


def memory(thresholds):
    """Largest shift between a threshold after a large and one after a small decision."""
    large = [thresholds[name] for name in SEARCHES if name.startswith("large")]
    small = [thresholds[name] for name in SEARCHES if name.startswith("small")]
    return max(abs(after_large - after_small) for after_large in large for after_small in small)


def signed_shift(thresholds, size):
    """Threshold shift after a decision of 1 on a residue of that size, and the mean threshold.

    The shift is half the difference between the thresholds after a positive
    and after a negative residue, so it is negative where the threshold
    favours the previous decision.
    """
    after_one, after_zero = thresholds[f"{size}_positive"], thresholds[f"{size}_negative"]
    return (after_one - after_zero) / 2, (after_one + after_zero) / 2


def thresholds(tables, vdd, names=SEARCHES):
    """Threshold of each named search, and the mean first residue of its runs, in LSB."""
    found = {name: {"first": [], "residues": [], "decided": []} for name in names}
    for number, table in enumerate(tables, start=1):
        name = SEARCHES[search_index(table)]
        if name not in found:
            raise MeasureError(f"run {number} belongs to search {name}, which was not asked for")
        residues, decided = decisions(table, vdd)
        large = abs(residues[0]) > LARGE_LSB
        if large != name.startswith("large") or (residues[0] > 0) != name.endswith("positive"):
            raise MeasureError(f"run {number} of search {name} made its first decision on {residues[0]:.2f} LSB")
        if decided[0] != int(residues[0] > 0):
            raise MeasureError(f"run {number} of search {name} decided {decided[0]} on {residues[0]:.2f} LSB")
        found[name]["first"].append(residues[0])
        found[name]["residues"].append(residues[1])
        found[name]["decided"].append(decided[1])

    values, firsts = {}, {}
    for name in names:
        if not found[name]["residues"]:
            raise MeasureError(f"no run of search {name}")
        values[name], _ = threshold(found[name]["residues"], found[name]["decided"])
        firsts[name] = float(np.mean(found[name]["first"]))
    return values, firsts


def report(tables, vdd):
    values, firsts = thresholds(tables, vdd)
    figures = {}
    for name in SEARCHES:
        figures[f"threshold_{name}_lsb"] = values[name]
        figures[f"first_residue_{name}_lsb"] = firsts[name]
    for size in ("large", "small"):
        shift, mean = signed_shift(values, size)
        figures[f"shift_{size}_lsb"] = shift
        figures[f"mean_threshold_{size}_lsb"] = mean
    figures["memory_lsb"] = memory(values)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="memory.txt of the comparator_memory bench")
    parser.add_argument("--vdd", type=float, default=None, help="supply, default $SIGNOFF_VDD")
    arguments = parser.parse_args(argv)
    try:
        vdd = corner_value(arguments.vdd, "--vdd", "SIGNOFF_VDD")
        figures = report(read_runs(arguments.table), vdd)
    except MeasureError as error:
        print(f"memory: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
