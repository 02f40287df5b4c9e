# ------------------------------------------------------------------------------
# spectrum.py    SFDR of coherently sampled values
# ------------------------------------------------------------------------------
"""SFDR of a coherently sampled sine, from an ngspice wrdata table.

The record must hold a whole number of input cycles, so every tone falls on
one bin and no window is used.
"""

import argparse
import sys
from pathlib import Path

import numpy as np


def read_samples(path):
    """Return (times, values) from a wrdata table; times is None for one column."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or number > 1:
                raise ValueError(f"{path}:{number}: not a number row: {line.strip()!r}") from None

    if not rows:
        raise ValueError(f"{path}: no samples")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() > 2:
        raise ValueError(f"{path}: rows must all hold one value or a time and a value")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a sample is not finite")
    if table.shape[1] == 1:
        return None, table[:, 0]
    return table[:, 0], table[:, 1]


def check_uniform(times):
    """Raise unless the sample instants are equally spaced and increasing."""
    steps = np.diff(times)
    if len(steps) == 0 or np.any(steps <= 0):
        raise ValueError("sample times must increase")
    if np.max(np.abs(steps - steps.mean())) > 1e-6 * steps.mean():
        raise ValueError("sample times are not equally spaced")


def amplitudes(values):
    """Single-sided tone amplitudes for bins 0 to n/2 of a real record."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    spectrum = np.abs(np.fft.rfft(values)) / count
    spectrum[1:] *= 2

    # the Nyquist bin of an even record is not mirrored
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sfdr(values, cycles):
    """Return (SFDR in dBc, bin of the largest spur) for a record of `cycles` periods."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 8:
        raise ValueError(f"{count} samples are too few for a spectrum")
    if not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles do not fit below Nyquist in {count} samples")

    spectrum = amplitudes(values)
    fundamental = int(np.argmax(spectrum[1:])) + 1
    if fundamental != cycles:
        raise ValueError(f"largest tone in bin {fundamental}, expected bin {cycles}")

    # DC is an offset, not a spur
    spurs = spectrum.copy()
    spurs[0] = 0.0
    spurs[fundamental] = 0.0
    spur_bin = int(np.argmax(spurs))
    if spurs[spur_bin] <= 0.0:
        raise ValueError("no spur found, the record cannot come from a simulation")
    return 20 * np.log10(spectrum[fundamental] / spurs[spur_bin]), spur_bin


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spectrum", description="SFDR of a coherently sampled sine")
    parser.add_argument("samples", help="wrdata table of sampled values")
    parser.add_argument("--cycles", type=int, required=True, help="input cycles in the record")
    parser.add_argument("--count", type=int, default=64, help="samples the record must hold")
    arguments = parser.parse_args(argv)

    try:
        times, values = read_samples(arguments.samples)
        if len(values) != arguments.count:
            raise ValueError(f"{len(values)} samples, expected {arguments.count}")
        if times is not None:
            check_uniform(times)
        sfdr_dbc, spur_bin = sfdr(values, arguments.cycles)
    except (OSError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_dbc = {sfdr_dbc:.2f}")
    print(f"sfdr_spur_bin = {spur_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
