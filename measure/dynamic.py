# ------------------------------------------------------------------------------
# dynamic.py    SNDR, SFDR and ENOB of coherently sampled codes
# ------------------------------------------------------------------------------
"""Dynamic figures of a coherent sine record, from codes or held values."""

import math
from pathlib import Path

import numpy as np

from measure import spectrum
from measure.waveform import MeasureError


def read_codes(path, count, highest=511):
    """Integer codes, one a line; a missing, garbled or out-of-range value fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        word = line.strip()
        if not word.isdigit():
            raise MeasureError(f"{path}:{number}: not a code: {line!r}")
        code = int(word)
        if code > highest:
            raise MeasureError(f"{path}:{number}: code {code} above {highest}")
        codes.append(code)
    if len(codes) != count:
        raise MeasureError(f"{path}: {len(codes)} codes, expected {count}")
    return np.array(codes)


def check_coherent(count, cycles):
    if count < 8:
        raise MeasureError(f"{count} samples are too few for a spectrum")
    if not 0 < cycles < count / 2 or math.gcd(count, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not coherent below Nyquist with every sample distinct")


def powers(values):
    """Mean-square power of each bin from DC to Nyquist; they sum to the record's."""
    values = np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value of the record is not finite")
    count = len(values)
    power = np.abs(np.fft.rfft(values)) ** 2 / count**2
    last = len(power) - 1 if count % 2 == 0 else len(power)
    power[1:last] *= 2
    return power


def noise_and_distortion(values, cycles):
    """(signal power, power of every other bin but DC) of a coherent record."""
    count = len(values)
    check_coherent(count, cycles)
    power = powers(values)
    signal = power[cycles]
    rest = power[1:].sum() - signal
    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise MeasureError(f"largest tone in bin {largest}, expected bin {cycles}")
    if rest <= 0:
        raise MeasureError("no noise in the record, it cannot come from a converter")
    return signal, rest


def sndr_dbc(values, cycles):
    signal, rest = noise_and_distortion(values, cycles)
    return 10 * math.log10(signal / rest)


def sndr_dbfs(values, cycles, full_scale):
    """SNDR against a full-scale sine of amplitude full_scale."""
    _, rest = noise_and_distortion(values, cycles)
    return 10 * math.log10(full_scale**2 / 2 / rest)


def signal_dbfs(values, cycles, full_scale):
    signal, _ = noise_and_distortion(values, cycles)
    return 10 * math.log10(signal / (full_scale**2 / 2))


def sfdr_dbc(values, cycles):
    check_coherent(len(values), cycles)
    try:
        return spectrum.sfdr(values, cycles)[0]
    except ValueError as error:
        raise MeasureError(str(error)) from None


def enob(sndr_full_scale):
    """Effective bits of an SNDR referred to full scale."""
    return (sndr_full_scale - 1.76) / 6.02
