# ------------------------------------------------------------------------------
# levels.py    Codes, best-fit line and decisions of a converter run
# ------------------------------------------------------------------------------
"""Read a whole-circuit run and print its conversion figures."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, column, corner_value, crossings, print_figures, read_table, value_at

FULL_SCALE = 1.6
BITS = 9
LSB = FULL_SCALE / 2**BITS
MID_CODE = 2 ** (BITS - 1) - 0.5
INPUT_LEAD = 1e-9
MISS_MARGIN = 0.2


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


def model_misses(levels, codes, margin=MISS_MARGIN):
    """Codes that differ from the model's where its unquantised level lies more than margin from their transition.

    levels are the model's unquantised codes (code 300 spans 300 to 301),
    codes the transistors'. Returns the count and the distance of each
    level from the interval of its transistor code, in LSB.
    """
    levels, codes = np.asarray(levels, float), np.asarray(codes, float)
    if len(levels) != len(codes) or not len(levels) or not np.all(np.isfinite(levels)):
        raise MeasureError("the model's levels and the transistor codes do not pair up")
    if np.any(codes != np.round(codes)):
        raise MeasureError("a transistor code is not a whole number")
    distance = np.maximum(np.maximum(codes - levels, levels - (codes + 1)), 0.0)
    return int(np.count_nonzero(distance > margin)), distance


def reset_release(table, vdd):
    """Time at which RST_N last rises; it must stay high to the end of the run."""
    time, reset = column(table, "time"), column(table, "v(rst_n)")
    rises = crossings(time, reset, vdd / 2, "rise")
    if not len(rises):
        raise MeasureError("RST_N never rises")
    if reset[-1] < vdd / 2:
        raise MeasureError("RST_N is low at the end of the run")
    return rises[-1]


def conversions(table, vdd):
    """Input, code and decisions of every sampling edge after reset release.

    Each sampling edge must be followed by exactly one DONE pulse, which rises
    before the next edge and falls before the run ends. A DONE after reset
    release that no such edge explains is extra and fails.
    """
    time = column(table, "time")
    half = vdd / 2
    released = reset_release(table, vdd)
    samples = crossings(time, column(table, "v(ck_sample)"), half, "fall")
    samples = samples[samples > released]
    done = crossings(time, column(table, "v(done)"), half, "rise")
    done = done[done > released]
    done_end = crossings(time, column(table, "v(done)"), half, "fall")
    clock = crossings(time, column(table, "v(xdut.ckc)"), half, "rise")
    difference = column(table, "v(vinp)") - column(table, "v(vinn)")

    if not len(samples):
        raise MeasureError("no sampling edge after reset release")
    early = done[done < samples[0]]
    if len(early):
        raise MeasureError(f"DONE at {early[0] * 1e9:.1f} ns, after reset release and before the first sampling edge")

    found = []
    bounds = np.append(samples[1:], np.inf)
    for number, (sampled, bound) in enumerate(zip(samples, bounds), start=1):
        ends = done[(done > sampled) & (done < bound)]
        if len(ends) != 1:
            raise MeasureError(f"conversion {number}, sampled at {sampled * 1e9:.1f} ns, ends in {len(ends)} DONE pulses")
        rise = ends[0]
        later = done_end[done_end > rise]
        if not len(later):
            raise MeasureError(f"DONE of conversion {number} does not fall before the run ends")
        read = (rise + later[0]) / 2
        bits = [value_at(time, column(table, f"v(dout{bit})"), read) > half for bit in range(BITS)]
        found.append({
            "sampled_ns": sampled * 1e9,
            "input_v": float(value_at(time, difference, sampled - INPUT_LEAD)),
            "code": sum(int(bit) << index for index, bit in enumerate(bits)),
            "decisions": int(np.count_nonzero((clock > sampled) & (clock < rise))),
        })
    return found


def report(table, vdd, levels, fit=True):
    every = conversions(table, vdd)
    if len(every) != levels:
        raise MeasureError(f"{len(every)} conversions after reset release, {levels} expected")
    figures = {}
    if fit:
        figures = best_fit([one["input_v"] for one in every], [one["code"] for one in every])
    decisions = [one["decisions"] for one in every]
    figures["decisions_min"] = min(decisions)
    figures["decisions_max"] = max(decisions)
    for index, one in enumerate(every, start=1):
        figures[f"code_{index:02d}"] = one["code"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of the run")
    parser.add_argument("--levels", type=int, default=16, help="conversions after reset release")
    parser.add_argument("--vdd", type=float, default=None, help="supply, default $SIGNOFF_VDD")
    parser.add_argument("--no-fit", action="store_true", help="codes and decisions only")
    arguments = parser.parse_args(argv)
    try:
        vdd = corner_value(arguments.vdd, "--vdd", "SIGNOFF_VDD")
        figures = report(read_table(Path(arguments.table)), vdd, arguments.levels, not arguments.no_fit)
    except MeasureError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
