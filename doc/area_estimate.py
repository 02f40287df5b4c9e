# ------------------------------------------------------------------------------
# area_estimate.py    Estimated area of the blocks not yet drawn
# ------------------------------------------------------------------------------
"""Print an area estimate of each schematic block from its netlist.

Transistors are counted at their gate area times a layout factor, which is
an estimate, not a layout.
"""

import re
import sys
from pathlib import Path

DEVICE_FACTOR = {"nitsar_drivers": 12.0, "nitsar_decap": 1.3}
SIDES = {"nitsar_drivers": 2, "nitsar_decap": 1}

SCALE = {"u": 1.0, "n": 1e-3}


def length(text):
    match = re.fullmatch(r"([0-9.]+)([un]?)", text)
    if not match:
        raise ValueError(f"unreadable length {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1e6)


def parameters(line):
    return dict(re.findall(r"(\w+)=([0-9.]+[un]?)", line))


def device_area(text, factor):
    total = 0.0
    for line in text.splitlines():
        if re.match(r"^X\w+\s", line) and " sg13_lv_" in line:
            values = parameters(line.split("$")[0])
            count = float(values.get("m", 1))
            total += length(values["w"]) * length(values["l"]) * count
    if total == 0:
        raise ValueError("no transistors found")
    return total * factor


def main():
    circuit = Path(__file__).resolve().parent.parent / "circuit"
    total = 0.0
    print(f"{'block':<20} {'sides':>5} {'um2':>10}")
    for block, sides in SIDES.items():
        text = (circuit / f"{block}.spice").read_text()
        area = device_area(text, DEVICE_FACTOR[block])
        total += area * sides
        print(f"{block:<20} {sides:>5} {area * sides:>10.0f}")
    print(f"{'total':<20} {'':>5} {total:>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
