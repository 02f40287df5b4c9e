# ------------------------------------------------------------------------------
# dac_weights.py    Decision steps and major carry of the DAC
# ------------------------------------------------------------------------------
"""Read the dac_weights run and print its step errors, gain and carry error.

Each step is judged against its share of the sum of the eight steps of the
same code, so the common attenuation by the top-plate load does not count
as a weight error. The carry error compares the D8 step with the sum of all
lower steps, L0 included, in the array's own LSB (that sum over 255).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, column, corner_value, print_figures, read_table, value_at

DECISIONS = 8
UNITS = 255
SHARES = 2.0 ** np.arange(DECISIONS - 1, -1, -1) / UNITS
PERIOD = 1e-9
LEAD = 50e-12
GAIN_RANGE = (0.9, 1.05)


def settled(table):
    """Differential top plate 50 ps before each edge time of 1 to 18 ns."""
    time = column(table, "time")
    difference = column(table, "v(topp)") - column(table, "v(topn)")
    moments = np.arange(1, 2 * DECISIONS + 3) * PERIOD - LEAD
    if time[0] > moments[0] or time[-1] < moments[-1]:
        raise MeasureError(f"the run covers {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                           f"not {moments[0] * 1e9:.2f} to {moments[-1] * 1e9:.2f} ns")
    return value_at(time, difference, moments)


def steps(levels):
    """Step sizes of the ones and the zeros code, D8 first and L0 last.

    In the ones code every step takes the difference down, and in the zeros
    code up. A step the other way fails.
    """
    levels = np.asarray(levels, float)
    if levels.shape != (2 * DECISIONS + 2,):
        raise MeasureError(f"{levels.size} settled levels, {2 * DECISIONS + 2} expected")
    ones = -np.diff(levels[:DECISIONS + 1])
    zeros = np.diff(levels[DECISIONS + 1:])
    for name, code in (("ones", ones), ("zeros", zeros)):
        wrong = np.flatnonzero(code <= 0)
        if len(wrong):
            raise MeasureError(f"step D{DECISIONS - wrong[0]} of the {name} code goes the wrong way")
    return ones, zeros


def worst(first, second):
    """Element by element, whichever of the two has the larger magnitude, with its sign."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    return np.where(np.abs(second) > np.abs(first), second, first)


def figures(levels, lsb):
    """Figures of one run from its 18 settled levels and the ideal LSB, VREF/256."""
    if not lsb > 0:
        raise MeasureError(f"LSB of {lsb} V")
    errors, carries, fulls = [], [], []
    for code in steps(levels):
        full = code.sum()
        errors.append((code - full * SHARES) / lsb)
        carries.append((code[0] - code[1:].sum()) / (full / UNITS) - 1)
        fulls.append(full)

    gain = sum(fulls) / (2 * UNITS * lsb)
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise MeasureError(f"the steps sum to {gain:.4f} of the ideal full scale")

    error = worst(*errors)
    result = {"max_error_lsb": float(np.max(np.abs(error)))}
    for index, value in enumerate(error):
        result[f"err_d{DECISIONS - index}_lsb"] = float(value)
    result["carry_error_lsb"] = float(worst(*carries))
    result["gain"] = gain
    result["cp_ct_pct"] = 100 * (1 / gain - 1)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.dac_weights", description=__doc__)
    parser.add_argument("table", help="wrdata table with v(topp) and v(topn)")
    parser.add_argument("--vref", type=float, default=None, help="reference, default $SIGNOFF_VREF")
    arguments = parser.parse_args(argv)
    try:
        vref = corner_value(arguments.vref, "--vref", "SIGNOFF_VREF")
        result = figures(settled(read_table(Path(arguments.table))), vref / 256)
    except (MeasureError, ValueError) as error:
        print(f"dac_weights: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
