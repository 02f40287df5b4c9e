# ------------------------------------------------------------------------------
# reports.py    Figures from the flow's routing, timing and power reports
# ------------------------------------------------------------------------------
"""Read the detailed router's metrics and the OpenSTA reports of flow/sta.tcl."""

import json
import re
from dataclasses import dataclass

GROUPS = ["Sequential", "Combinational", "Clock", "Macro", "Pad"]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


@dataclass
class Path:
    start: str
    end: str
    slack: float


# ==============================================================================
# Routing
# ==============================================================================

def route_violations(text):
    """DRC count left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: not JSON ({error})") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"route metrics: no {key}")
    count = metrics[key]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"route metrics: {key} is {count!r}, not a count")
    return count


# ==============================================================================
# Timing
# ==============================================================================

def sections(text, names):
    """Text under each '== NAME' line, up to the next one."""
    found, current = {}, None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (\w+)", line.strip())
        if marker:
            current = marker.group(1)
            if current in found:
                raise ReportError(f"section {current} appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"no section {', '.join(missing)}")
    return {name: "\n".join(found[name]) for name in names}


def paths(text):
    """Every path of a report_checks report, with its start, end and slack."""
    blocks = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    found = []
    for block in blocks:
        start = block.split()[0]
        end = re.search(r"^Endpoint: (\S+)", block, flags=re.MULTILINE)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", block, flags=re.MULTILINE)
        if not end or not slack:
            raise ReportError(f"path from {start}: no endpoint or slack line")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"path from {start}: slack {value} marked {slack.group(2)}")
        found.append(Path(start, end.group(1), value))
    return found


def worst_path(text, side):
    """Worst path of one section, checked against report_worst_slack."""
    found = paths(text)
    if not found:
        raise ReportError(f"{side}: no path reported")
    worst = min(found, key=lambda path: path.slack)
    total = re.findall(rf"^worst slack {side} ({NUMBER})\s*$", text, flags=re.MULTILINE)
    if len(total) != 1:
        raise ReportError(f"{side}: expected one 'worst slack {side}' line, found {len(total)}")
    if abs(float(total[0]) - worst.slack) > 5e-4:
        raise ReportError(f"{side}: worst slack {total[0]} differs from the worst path's {worst.slack}")
    return worst


def timing(text):
    """Worst setup and hold paths of one corner's report."""
    parts = sections(text, ["setup", "hold"])
    return {"setup": worst_path(parts["setup"], "max"), "hold": worst_path(parts["hold"], "min")}


# ==============================================================================
# Power and area
# ==============================================================================

def power(text):
    """Total power of each group and of the design, in uW."""
    part = sections(text, ["power"])["power"]
    totals = {}
    for name in GROUPS + ["Total"]:
        row = re.findall(rf"^{name}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", part, flags=re.MULTILINE)
        if len(row) != 1:
            raise ReportError(f"power: expected one {name} row, found {len(row)}")
        internal, switching, leakage, total = (float(value) for value in row[0])
        if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
            raise ReportError(f"power: the {name} row does not add up")
        totals[name] = total * 1e6
    if abs(sum(totals[name] for name in GROUPS) - totals["Total"]) > 1e-3 * totals["Total"] + 1e-6:
        raise ReportError("power: the groups do not add up to the total")
    if totals["Total"] <= 0:
        raise ReportError("power: the total is not positive")
    return totals


def area(text):
    """Standard-cell, core and die areas in um2."""
    part = sections(text, ["area"])["area"]
    areas = {}
    for name in ["cell", "core", "die"]:
        row = re.findall(rf"^{name} area ({NUMBER}) um2\s*$", part, flags=re.MULTILINE)
        if len(row) != 1 or float(row[0]) <= 0:
            raise ReportError(f"area: no single positive {name} area")
        areas[name] = float(row[0])
    return areas
