# ------------------------------------------------------------------------------
# waveform.py    Reading ngspice tables and finding edges
# ------------------------------------------------------------------------------
"""Tables written by ngspice's wrdata (wr_singlescale, wr_vecnames), and edges."""

import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def corner_value(given, option, variable):
    """A value given as an option, or else the sign-off's value of the corner."""
    if given is not None:
        return float(given)
    text = os.environ.get(variable)
    if text is None:
        raise MeasureError(f"no {option} given ({option} or {variable})")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{variable} is not a number: {text!r}") from None


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def read_table(path):
    """Columns of a wrdata table by vector name, lower case; the first is time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: no vector names on the first line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the table has no vector {name}") from None


def crossings(time, values, level, edge):
    """Times where values cross level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = values >= level
    if edge == "rise":
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = values[found], values[found + 1]
    share = (level - start) / (stop - start)
    return time[found] + share * (time[found + 1] - time[found])


def value_at(time, values, when):
    return np.interp(when, time, values)
