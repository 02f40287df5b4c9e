# ------------------------------------------------------------------------------
# test_terminals.py    Tests of the device terminal check
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import terminals

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "terminals_cell.spice"
DECK = CASES / "terminals_deck.spice"
VECTORS = ["v(in)", "v(out)", "v(clk)", "v(vdd)", "v(xcell.gate)", "v(xcell.mid)", "v(ck_sample)"]
OPTIONS = ["--netlist", str(NETLIST), "--subckt", "terminals_cell", "--deck", str(DECK), "--instance", "XCELL"]

# CK_SAMPLE rises at 10 ns and falls at 25 ns, so the edge windows are 10 to
# 13 ns and 25 to 28 ns.
TIME = np.round(np.arange(0, 40.01e-9, 0.5e-9), 15)
RISE, FALL = 10e-9, 25e-9


def write_waves(path, columns, names=None):
    names = names or ["time"] + VECTORS
    table = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def quiet():
    """Columns in the order of VECTORS, with the largest pair at 0.6 V (XPULL gate to drain)."""
    flat = np.ones_like(TIME)
    clock = np.interp(TIME, [0, RISE - 0.5e-9, RISE + 0.5e-9, FALL - 0.5e-9, FALL + 0.5e-9, 1], [0, 0, 1.2, 1.2, 0, 0])
    return [TIME, 0.5 * flat, 0.5 * flat, 0.0 * flat, 1.0 * flat, 0.6 * flat, 0.3 * flat, clock]


def at(when):
    return int(np.argmin(np.abs(TIME - when)))


def pull_spike(columns, when, volts):
    """XPULL drain to source reaches `volts` at one sample."""
    columns[6][at(when)] = 0.6 - volts


def load_spike(columns, when, volts):
    """XLOAD drain to gate reaches `volts` at one sample."""
    columns[2][at(when)] = 1.0 - volts


def run(tmp_path, columns, *extra):
    write_waves(tmp_path / "waves.txt", columns)
    return terminals.main([str(tmp_path / "waves.txt"), *OPTIONS, "--boosted", "GATE", "--vdd", "1.2", *extra])


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# ==============================================================================
# Netlist and exemptions
# ==============================================================================

def test_parses_devices_and_skips_wire_loads():
    ports, devices = terminals.parse_subckt(NETLIST.read_text(), "terminals_cell")
    assert ports == ["IN", "OUT", "CLK", "VDD", "VSS"]
    assert [name for name, _, _ in devices] == ["XSWITCH", "XPULL", "XLOAD", "XCAP"]
    assert devices[1][2] == {"d": "GATE", "g": "CLK", "s": "MID", "b": "VSS"}


def test_exemptions_follow_the_boosted_node():
    boosted = {"GATE"}
    assert terminals.exempt_pairs({"d": "OUT", "g": "GATE", "s": "IN", "b": "VSS"}, boosted) == {("g", "b")}
    assert terminals.exempt_pairs({"d": "GATE", "g": "CLK", "s": "MID", "b": "VSS"}, boosted) == {("g", "b"), ("d", "b")}
    assert terminals.exempt_pairs({"d": "OUT", "g": "VDD", "s": "VDD", "b": "VDD"}, boosted) == set()


def test_boosted_gate_to_bulk_is_exempt(tmp_path, capsys):
    columns = quiet()
    flat = np.ones_like(TIME)
    columns[1:7] = [1.0 * flat, 1.0 * flat, 1.0 * flat, 1.2 * flat, 2.1 * flat, 1.0 * flat]
    assert run(tmp_path, columns) == 0
    values = figures(capsys.readouterr().out)
    assert values["edge_stress_v"] == pytest.approx(1.1)
    assert values["settled_stress_v"] == pytest.approx(1.1)


# ==============================================================================
# Edge windows
# ==============================================================================

def test_spike_at_edge_and_excess_when_settled(tmp_path, capsys):
    columns = quiet()
    pull_spike(columns, RISE + 1e-9, 1.5)
    load_spike(columns, 18e-9, 1.3)
    assert run(tmp_path, columns) == 0
    output = capsys.readouterr().out
    assert figures(output) == {"edge_stress_v": pytest.approx(1.5), "settled_stress_v": pytest.approx(1.3),
                               "settled_margin_mv": pytest.approx(-50.0)}
    assert "edge worst: device XPULL, terminals d-s" in output
    assert "settled worst: device XLOAD, terminals d-g" in output


@pytest.mark.parametrize("when, part", [
    (FALL + 1e-9, "edge"),      # falling edges count too
    (RISE + 2.5e-9, "edge"),
    (RISE + 4e-9, "settled"),   # past the 3 ns window
    (RISE - 1e-9, "settled"),   # the window follows the edge
    (FALL - 1e-9, "settled"),
])
def test_window_follows_each_edge_for_3_ns(tmp_path, capsys, when, part):
    columns = quiet()
    pull_spike(columns, when, 1.5)
    assert run(tmp_path, columns) == 0
    values = figures(capsys.readouterr().out)
    other = "settled" if part == "edge" else "edge"
    assert values[f"{part}_stress_v"] == pytest.approx(1.5)
    assert values[f"{other}_stress_v"] == pytest.approx(0.6)


@pytest.mark.parametrize("first, second, device", [(1.30, 1.35, "XPULL"), (1.35, 1.30, "XLOAD")])
@pytest.mark.parametrize("part, load_at, pull_at", [("edge", RISE + 1e-9, FALL + 2e-9), ("settled", 5e-9, 33e-9)])
def test_larger_of_two_devices_wins_in_either_order(tmp_path, capsys, first, second, device, part, load_at, pull_at):
    columns = quiet()
    load_spike(columns, load_at, first)
    pull_spike(columns, pull_at, second)
    assert run(tmp_path, columns) == 0
    output = capsys.readouterr().out
    assert figures(output)[f"{part}_stress_v"] == pytest.approx(max(first, second))
    assert f"{part} worst: device {device}," in output


def test_after_skips_the_start(tmp_path, capsys):
    columns = quiet()
    pull_spike(columns, 1e-9, 1.6)
    assert run(tmp_path, columns, "--after", "2e-9") == 0
    assert figures(capsys.readouterr().out)["settled_stress_v"] == pytest.approx(0.6)


def test_window_opened_before_after_still_counts(tmp_path, capsys):
    columns = quiet()
    pull_spike(columns, RISE + 2e-9, 1.5)
    assert run(tmp_path, columns, "--after", f"{RISE + 1e-9}") == 0
    values = figures(capsys.readouterr().out)
    assert values["edge_stress_v"] == pytest.approx(1.5)
    assert values["settled_stress_v"] == pytest.approx(0.6)


def test_no_edge_after_the_start_fails(tmp_path):
    assert run(tmp_path, quiet(), "--after", "30e-9") != 0


def test_flat_sample_clock_fails(tmp_path):
    columns = quiet()
    columns[7] = np.zeros_like(TIME)
    assert run(tmp_path, columns) != 0


# ==============================================================================
# Missing or garbled input
# ==============================================================================

def test_missing_node_fails(tmp_path):
    columns = quiet()
    write_waves(tmp_path / "waves.txt", columns[:6] + columns[7:], ["time"] + VECTORS[:5] + VECTORS[6:])
    assert terminals.main([str(tmp_path / "waves.txt"), *OPTIONS, "--vdd", "1.2"]) != 0


def test_missing_sample_clock_fails(tmp_path):
    write_waves(tmp_path / "waves.txt", quiet()[:-1], ["time"] + VECTORS[:-1])
    assert terminals.main([str(tmp_path / "waves.txt"), *OPTIONS, "--vdd", "1.2"]) != 0


def test_missing_file_fails(tmp_path):
    assert terminals.main([str(tmp_path / "absent.txt"), *OPTIONS, "--vdd", "1.2"]) != 0


def test_garbled_waves_fail(tmp_path):
    write_waves(tmp_path / "waves.txt", quiet())
    text = (tmp_path / "waves.txt").read_text().replace("5.000000e-01", "5.0OOOOOe-01", 1)
    (tmp_path / "waves.txt").write_text(text)
    assert terminals.main([str(tmp_path / "waves.txt"), *OPTIONS, "--vdd", "1.2"]) != 0


def test_short_row_fails(tmp_path):
    write_waves(tmp_path / "waves.txt", quiet())
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    assert terminals.main([str(tmp_path / "waves.txt"), *OPTIONS, "--vdd", "1.2"]) != 0


def test_unknown_boosted_node_fails(tmp_path):
    assert run(tmp_path, quiet(), "--boosted", "GATE,NOWHERE") != 0


def test_unknown_model_fails():
    text = NETLIST.read_text().replace("cap_cmim", "cap_unknown")
    with pytest.raises(ValueError, match="not known"):
        terminals.parse_subckt(text, "terminals_cell")


def test_missing_subckt_fails():
    with pytest.raises(ValueError, match="not found"):
        terminals.parse_subckt(NETLIST.read_text(), "nitsar_switch")
