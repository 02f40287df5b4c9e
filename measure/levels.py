# ------------------------------------------------------------------------------
# levels.py    Codes, best-fit line and decisions of the levels run
# ------------------------------------------------------------------------------
"""Read a whole-circuit run and print its conversion figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, column, crossings, read_table, value_at

FULL_SCALE = 1.6
BITS = 9
LSB = FULL_SCALE / 2**BITS
MID_CODE = 2 ** (BITS - 1) - 0.5


def best_fit(inputs, codes):
    """Gain error in %, offset in LSB and worst distance in LSB from the best-fit line.

    The ideal line is code = input / LSB + 255.5, the middle of each code.
    """
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise MeasureError("a best fit needs at least three inputs, each with a code")
    slope, intercept = np.polyfit(inputs / LSB, codes, 1)
    error = codes - (slope * inputs / LSB + intercept)
    return {
        "gain_error_pct": (slope - 1) * 100,
        "offset_lsb": intercept - MID_CODE,
        "max_error_lsb": float(np.max(np.abs(error))),
    }


def conversions(table, vdd):
    """One entry per conversion that ends in a DONE pulse: input, code and decisions."""
    time = column(table, "time")
    half = vdd / 2
    samples = crossings(time, column(table, "v(ck_sample)"), half, "fall")
    done = crossings(time, column(table, "v(done)"), half, "rise")
    done_end = crossings(time, column(table, "v(done)"), half, "fall")
    clock = crossings(time, column(table, "v(xdut.ckc)"), half, "rise")
    difference = column(table, "v(vinp)") - column(table, "v(vinn)")
    found = []
    for rise in done:
        earlier = samples[samples < rise]
        later = done_end[done_end > rise]
        if not len(earlier) or not len(later):
            continue
        sampled = earlier[-1]
        read = (rise + later[0]) / 2
        bits = [value_at(time, column(table, f"v(dout{bit})"), read) > half for bit in range(BITS)]
        found.append({
            "sampled_ns": sampled * 1e9,
            "input_v": float(value_at(time, difference, sampled)),
            "code": sum(int(bit) << index for index, bit in enumerate(bits)),
            "decisions": int(np.count_nonzero((clock > sampled) & (clock < rise))),
        })
    return found


def report(table, vdd, levels, fit=True):
    every = conversions(table, vdd)
    if len(every) < levels + 1:
        raise MeasureError(f"{len(every)} conversions ended in DONE; {levels} levels and one before them are needed")
    judged = every[-levels - 1:]
    measured = judged[1:]
    figures = {}
    if fit:
        figures = best_fit([one["input_v"] for one in measured], [one["code"] for one in measured])
    decisions = [one["decisions"] for one in judged]
    figures["decisions_min"] = min(decisions)
    figures["decisions_max"] = max(decisions)
    for index, one in enumerate(measured, start=1):
        figures[f"code_{index:02d}"] = one["code"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of the run")
    parser.add_argument("--levels", type=int, default=16)
    parser.add_argument("--vdd", type=float, default=None, help="supply, default $SIGNOFF_VDD")
    parser.add_argument("--no-fit", action="store_true", help="codes and decisions only")
    arguments = parser.parse_args(argv)
    vdd = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if vdd is None:
            raise MeasureError("no supply given (--vdd or SIGNOFF_VDD)")
        figures = report(read_table(Path(arguments.table)), float(vdd), arguments.levels, not arguments.no_fit)
    except MeasureError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
