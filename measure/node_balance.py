# ------------------------------------------------------------------------------
# node_balance.py    Extracted capacitance of paired nodes
# ------------------------------------------------------------------------------
"""Extracted capacitance on each node of a differential pair, and the difference.

Every capacitor of the extracted subcircuit that touches a node counts in
full for that node, coupling to the other node of the pair included, so a
capacitor between the two adds to both and cancels in the difference.
"""

import argparse
import re
import sys
from pathlib import Path

from measure.waveform import MeasureError

EXTRACTED = "extracted by magic"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number such as 1.2e-15, 1.2f or 1.2fF."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?", text.lower())
    if not found:
        raise MeasureError(f"not a capacitance: {text}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def subcircuit(text, name):
    """Whether the subcircuit was extracted, and its capacitors as (node, node, farads)."""
    extracted, inside, capacitors = False, False, []
    previous = ""
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not inside:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
                inside = True
                extracted = EXTRACTED in previous.lower()
            previous = line
            continue
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return extracted, capacitors
        if words[0][0] in "cC":
            if len(words) < 4:
                raise MeasureError(f"capacitor line without a value: {line}")
            capacitors.append((words[1].lower(), words[2].lower(), value(words[3])))
    raise MeasureError(f"subcircuit {name} not found or not closed")


def node_totals(capacitors):
    totals = {}
    for first, second, farads in capacitors:
        for node in {first, second}:
            totals[node] = totals.get(node, 0.0) + farads
    return totals


def differences(capacitors, pairs):
    """(first, second, C first, C second) in fF for each pair; a node with no capacitor fails."""
    totals = node_totals(capacitors)
    result = []
    for first, second in pairs:
        for node in (first, second):
            if node.lower() not in totals:
                raise MeasureError(f"no extracted capacitance on {node}")
        result.append((first, second, totals[first.lower()] * 1e15, totals[second.lower()] * 1e15))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.node_balance",
                                     description="extracted capacitance difference of paired nodes")
    parser.add_argument("netlist", help="cell netlist that was simulated")
    parser.add_argument("--subckt", required=True, help="subcircuit to read")
    parser.add_argument("--pairs", required=True, help="pairs as FIRST:SECOND, comma-separated")
    arguments = parser.parse_args(argv)

    try:
        pairs = [tuple(pair.split(":")) for pair in arguments.pairs.split(",")]
        if any(len(pair) != 2 or not all(pair) for pair in pairs):
            raise MeasureError(f"pairs are FIRST:SECOND: {arguments.pairs}")
        extracted, capacitors = subcircuit(Path(arguments.netlist).read_text(), arguments.subckt)
        if not extracted:
            print(f"no extraction: {arguments.subckt} is simulated from its schematic, so no node balance is given")
            return 0
        found = differences(capacitors, pairs)
    except (OSError, MeasureError) as error:
        print(f"node_balance: {error}", file=sys.stderr)
        return 1

    for first, second, one, other in found:
        name = f"{first.lower()}_{second.lower()}"
        print(f"{first} {one:.3f} fF, {second} {other:.3f} fF")
        print(f"cap_diff_{name}_ff = {one - other:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
