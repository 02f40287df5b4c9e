# ------------------------------------------------------------------------------
# sine.py    SNDR of a coherent sine through the whole circuit
# ------------------------------------------------------------------------------
"""Read a whole-circuit sine run and print its dynamic figures."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import dynamic, levels
from measure.waveform import MeasureError, corner_value, print_figures, read_table

FULL_SCALE_CODES = 2 ** (levels.BITS - 1)


def figures(codes, cycles):
    """SNDR and signal in dBFS, SFDR in dBc and ENOB of a coherent record of codes."""
    codes = np.asarray(codes, float)
    if np.any(codes < 0) or np.any(codes > 2**levels.BITS - 1) or np.any(codes != np.round(codes)):
        raise MeasureError("a code is not an integer from 0 to 511")
    centred = codes - codes.mean()
    sndr = dynamic.sndr_dbfs(centred, cycles, FULL_SCALE_CODES)
    return {
        "sndr_dbfs": sndr,
        "sfdr_dbc": dynamic.sfdr_dbc(centred, cycles),
        "enob": dynamic.enob(sndr),
        "signal_dbfs": dynamic.signal_dbfs(centred, cycles, FULL_SCALE_CODES),
    }


def report(table, vdd, count, cycles):
    every = levels.conversions(table, vdd)
    if len(every) != count:
        raise MeasureError(f"{len(every)} conversions after reset release, {count} expected")
    result = figures([one["code"] for one in every], cycles)
    decisions = [one["decisions"] for one in every]
    result["decisions_min"] = min(decisions)
    result["decisions_max"] = max(decisions)
    return result, [one["code"] for one in every]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of the run")
    parser.add_argument("--count", type=int, required=True, help="conversions after reset release")
    parser.add_argument("--cycles", type=int, required=True, help="sine cycles in the record")
    parser.add_argument("--codes", help="file to write the codes to, one a line")
    parser.add_argument("--vdd", type=float, default=None, help="supply, default $SIGNOFF_VDD")
    arguments = parser.parse_args(argv)
    try:
        vdd = corner_value(arguments.vdd, "--vdd", "SIGNOFF_VDD")
        result, codes = report(read_table(Path(arguments.table)), vdd, arguments.count, arguments.cycles)
    except MeasureError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    if arguments.codes:
        Path(arguments.codes).write_text("".join(f"{code}\n" for code in codes))
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
