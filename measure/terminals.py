# ------------------------------------------------------------------------------
# terminals.py    Worst device terminal voltages at edges and settled
# ------------------------------------------------------------------------------
"""Largest voltage between two terminals of any device in one subcircuit.

Samples within 3 ns after a CK_SAMPLE edge are judged against the edge
budget, and all others against vdd + 0.05 V. For a device with a terminal on
a boosted node, gate-to-bulk is exempt, and so is the junction of each drain
or source that sits on a boosted node. Estimated wire loads (cparasitic) are
not devices.
"""

import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy as np

from measure.waveform import crossings

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MOS_TERMINALS = ("d", "g", "s", "b")
CAPACITOR_MODELS = {"cap_cmim"}
RESISTOR_MODELS = {"rhigh", "rppd", "rsil"}
WIRE_MODELS = {"cparasitic"}
GROUND = "0"
EDGE_WINDOW = 3e-9
EDGE_LIMIT = 1.65
SETTLED_ALLOWANCE = 0.05
SAMPLE_CLOCK = "v(ck_sample)"


def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_subckt(text, name):
    """Return (ports, devices) of subcircuit `name`; a device is (name, model, {terminal: node})."""
    ports = None
    devices = []
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
                ports = [field.upper() for field in fields[2:]]
            continue
        if keyword == ".ends":
            return ports, devices
        if keyword.startswith("."):
            raise ValueError(f"unexpected statement inside {name}: {line}")

        nodes = [field for field in fields[1:] if "=" not in field]
        if keyword[0] != "x" or len(nodes) < 2:
            raise ValueError(f"device of unknown kind inside {name}: {line}")
        model = nodes[-1].lower()
        nodes = [node.upper() for node in nodes[:-1]]
        if model in WIRE_MODELS:
            continue
        if model in MOS_MODELS:
            terminals = MOS_TERMINALS
        elif model in CAPACITOR_MODELS:
            terminals = ("plus", "minus")
        elif model in RESISTOR_MODELS:
            terminals = ("plus", "minus", "body")
        else:
            raise ValueError(f"model {model} of {fields[0]} is not known to the check")
        if len(nodes) != len(terminals):
            raise ValueError(f"{fields[0]}: {len(nodes)} nodes for model {model}")
        devices.append((fields[0], model, dict(zip(terminals, nodes))))

    raise ValueError(f"subcircuit {name} not found or not closed")


def instance_nets(text, instance, subckt):
    """Bench nets connected to the ports of `instance`, in port order."""
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == instance.lower():
            nodes = [field for field in fields[1:] if "=" not in field]
            if nodes[-1].lower() != subckt.lower():
                raise ValueError(f"{instance} is a {nodes[-1]}, not a {subckt}")
            return [node.lower() for node in nodes[:-1]]
    raise ValueError(f"instance {instance} not found in the deck")


def read_waves(path):
    """Return {vector name: samples} from a wrdata table with a header, time first."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split()
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1] if table.size else 0} columns under {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if names[0].lower() != "time":
        raise ValueError(f"{path}: first column is {names[0]}, not time")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def edge_windows(waves, vdd, after):
    """Mask of the samples that lie within EDGE_WINDOW after a CK_SAMPLE edge.

    Edges are the crossings of CK_SAMPLE at vdd / 2 in either direction, taken
    over the whole run so that a window opening before `after` still counts.
    A run with no edge from `after` on can't be judged and fails.
    """
    if SAMPLE_CLOCK not in waves:
        raise ValueError(f"the waveform file has no {SAMPLE_CLOCK}")
    time, clock = waves["time"], waves[SAMPLE_CLOCK]
    edges = np.sort(np.concatenate([crossings(time, clock, vdd / 2, edge) for edge in ("rise", "fall")]))
    if not np.any(edges >= after):
        raise ValueError(f"no CK_SAMPLE edge after {after:g} s")
    latest = np.searchsorted(edges, time, side="right") - 1
    since = np.where(latest >= 0, time - edges[np.maximum(latest, 0)], np.inf)
    return since <= EDGE_WINDOW


def node_voltage(node, waves, port_nets, instance):
    """Voltage of a subcircuit node, through the port map for ports."""
    net = port_nets.get(node, f"{instance}.{node}".lower())
    if net == GROUND:
        return None
    key = f"v({net})"
    if key not in waves:
        raise ValueError(f"node {node} ({key}) is not in the waveform file")
    return waves[key]


def exempt_pairs(terminals, boosted):
    """Terminal pairs of one device that the boosted-node exception covers."""
    if not boosted & set(terminals.values()) or "b" not in terminals:
        return set()
    pairs = {("g", "b")}
    for junction in ("d", "s"):
        if terminals[junction] in boosted:
            pairs.add((junction, "b"))
    return pairs


def worst_terminals(devices, waves, port_nets, instance, boosted, windows, judged):
    """Return {"edge": (volts, device, pair), "settled": ...} outside the exemptions.

    Only samples in `judged` count; `windows` marks those within an edge window.
    """
    boosted = {node.upper() for node in boosted}
    length = len(waves["time"])
    parts = {"edge": judged & windows, "settled": judged & ~windows}
    for part, mask in parts.items():
        if not np.any(mask):
            raise ValueError(f"no {part} samples to check")
    worst = {part: (-1.0, None, None) for part in parts}
    for name, _, terminals in devices:
        exempt = exempt_pairs(terminals, boosted)
        for first, second in itertools.combinations(terminals, 2):
            if (first, second) in exempt:
                continue
            voltages = []
            for terminal in (first, second):
                voltage = node_voltage(terminals[terminal], waves, port_nets, instance)
                voltages.append(np.zeros(length) if voltage is None else voltage)
            across = np.abs(voltages[0] - voltages[1])
            for part, mask in parts.items():
                peak = float(np.max(across[mask]))
                if peak > worst[part][0]:
                    worst[part] = (peak, name, f"{first}-{second}")
    if worst["edge"][1] is None:
        raise ValueError("no device terminal pair to check")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.terminals", description="worst device terminal voltages at CK_SAMPLE edges and settled")
    parser.add_argument("waves", help="wrdata table with vector names, v(ck_sample) and every node of the instance")
    parser.add_argument("--netlist", required=True, help="file holding the subcircuit")
    parser.add_argument("--subckt", required=True, help="subcircuit to check")
    parser.add_argument("--deck", required=True, help="bench deck that instantiates it")
    parser.add_argument("--instance", required=True, help="instance name in the deck")
    parser.add_argument("--boosted", default="", help="comma-separated boosted nodes of the subcircuit")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the corner, in volts")
    parser.add_argument("--after", type=float, default=0.0, help="first time to check, in seconds, past the operating point")
    arguments = parser.parse_args(argv)

    try:
        ports, devices = parse_subckt(Path(arguments.netlist).read_text(), arguments.subckt)
        nets = instance_nets(Path(arguments.deck).read_text(), arguments.instance, arguments.subckt)
        if len(nets) != len(ports):
            raise ValueError(f"{arguments.instance} has {len(nets)} nets for {len(ports)} ports")
        boosted = [node for node in re.split(r"[,\s]+", arguments.boosted) if node]
        known = {node for _, _, terminals in devices for node in terminals.values()}
        missing = [node for node in boosted if node.upper() not in known]
        if missing:
            raise ValueError(f"boosted nodes not in {arguments.subckt}: {', '.join(missing)}")
        waves = read_waves(arguments.waves)
        windows = edge_windows(waves, arguments.vdd, arguments.after)
        judged = waves["time"] >= arguments.after
        worst = worst_terminals(devices, waves, dict(zip(ports, nets)), arguments.instance, boosted, windows, judged)
    except (OSError, ValueError) as error:
        print(f"terminals: {error}", file=sys.stderr)
        return 1

    edge, settled = worst["edge"], worst["settled"]
    print(f"edge worst: device {edge[1]}, terminals {edge[2]}, limit {EDGE_LIMIT} V")
    print(f"settled worst: device {settled[1]}, terminals {settled[2]}, limit {arguments.vdd + SETTLED_ALLOWANCE:.2f} V")
    print(f"edge_stress_v = {edge[0]:.4f}")
    print(f"settled_stress_v = {settled[0]:.4f}")
    print(f"settled_margin_mv = {(arguments.vdd + SETTLED_ALLOWANCE - settled[0]) * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
