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
VECTORS = ["v(in)", "v(out)", "v(clk)", "v(vdd)", "v(xcell.gate)", "v(xcell.mid)"]


def write_waves(path, columns, names=None):
    names = names or ["time"] + VECTORS
    table = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def quiet(time):
    """Columns in the order of VECTORS, with the largest pair at 0.6 V (XPULL gate to drain)."""
    flat = np.ones_like(time)
    return [time, 0.5 * flat, 0.5 * flat, 0.0 * flat, 1.0 * flat, 0.6 * flat, 0.3 * flat]


def run(tmp_path, columns, *extra):
    write_waves(tmp_path / "waves.txt", columns)
    return terminals.main([str(tmp_path / "waves.txt"), "--netlist", str(NETLIST), "--subckt", "terminals_cell",
                           "--deck", str(DECK), "--instance", "XCELL", "--boosted", "GATE", "--vdd", "1.2", *extra])


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# known answers

def test_parses_devices_and_skips_wire_loads():
    ports, devices = terminals.parse_subckt(NETLIST.read_text(), "terminals_cell")
    assert ports == ["IN", "OUT", "CLK", "VDD", "VSS"]
    assert [name for name, _, _ in devices] == ["XSWITCH", "XPULL", "XLOAD", "XCAP"]
    assert devices[1][2] == {"d": "GATE", "g": "CLK", "s": "MID", "b": "VSS"}


def test_worst_pair_and_margin(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 11)
    columns = quiet(time)
    columns[6][5] = -0.9
    assert run(tmp_path, columns) == 0
    output = capsys.readouterr().out
    assert figures(output) == {"worst_terminal_v": pytest.approx(1.5), "terminal_margin_mv": pytest.approx(-250.0)}
    assert "XPULL, terminals d-s" in output


def test_boosted_gate_to_bulk_is_exempt(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 11)
    flat = np.ones_like(time)
    columns = [time, 1.0 * flat, 1.0 * flat, 1.0 * flat, 1.2 * flat, 2.1 * flat, 1.0 * flat]
    assert run(tmp_path, columns) == 0
    assert figures(capsys.readouterr().out)["worst_terminal_v"] == pytest.approx(1.1)


def test_exemptions_follow_the_boosted_node():
    boosted = {"GATE"}
    assert terminals.exempt_pairs({"d": "OUT", "g": "GATE", "s": "IN", "b": "VSS"}, boosted) == {("g", "b")}
    assert terminals.exempt_pairs({"d": "GATE", "g": "CLK", "s": "MID", "b": "VSS"}, boosted) == {("g", "b"), ("d", "b")}
    assert terminals.exempt_pairs({"d": "OUT", "g": "VDD", "s": "VDD", "b": "VDD"}, boosted) == set()


@pytest.mark.parametrize("first, second, device", [(1.30, 1.35, "XPULL"), (1.35, 1.30, "XLOAD")])
def test_larger_of_two_devices_wins_in_either_order(tmp_path, capsys, first, second, device):
    time = np.linspace(0, 10e-9, 11)
    columns = quiet(time)
    columns[2][4] = 1.0 - first
    columns[6][7] = 0.6 - second
    assert run(tmp_path, columns) == 0
    output = capsys.readouterr().out
    assert figures(output)["worst_terminal_v"] == pytest.approx(max(first, second))
    assert f"worst device {device}," in output


def test_after_skips_the_start(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 11)
    columns = quiet(time)
    columns[6][1] = -1.6
    assert run(tmp_path, columns, "--after", "2e-9") == 0
    assert figures(capsys.readouterr().out)["worst_terminal_v"] == pytest.approx(0.6)


# missing or garbled input

def test_missing_node_fails(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    write_waves(tmp_path / "waves.txt", quiet(time)[:-1], ["time"] + VECTORS[:-1])
    assert terminals.main([str(tmp_path / "waves.txt"), "--netlist", str(NETLIST), "--subckt", "terminals_cell",
                           "--deck", str(DECK), "--instance", "XCELL", "--vdd", "1.2"]) != 0


def test_missing_file_fails(tmp_path):
    assert terminals.main([str(tmp_path / "absent.txt"), "--netlist", str(NETLIST), "--subckt", "terminals_cell",
                           "--deck", str(DECK), "--instance", "XCELL", "--vdd", "1.2"]) != 0


def test_garbled_waves_fail(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    write_waves(tmp_path / "waves.txt", quiet(time))
    text = (tmp_path / "waves.txt").read_text().replace("5.000000e-01", "5.0OOOOOe-01", 1)
    (tmp_path / "waves.txt").write_text(text)
    assert terminals.main([str(tmp_path / "waves.txt"), "--netlist", str(NETLIST), "--subckt", "terminals_cell",
                           "--deck", str(DECK), "--instance", "XCELL", "--vdd", "1.2"]) != 0


def test_unknown_boosted_node_fails(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    assert run(tmp_path, quiet(time), "--boosted", "GATE,NOWHERE") != 0


def test_unknown_model_fails():
    text = NETLIST.read_text().replace("cap_cmim", "cap_unknown")
    with pytest.raises(ValueError, match="not known"):
        terminals.parse_subckt(text, "terminals_cell")


def test_missing_subckt_fails():
    with pytest.raises(ValueError, match="not found"):
        terminals.parse_subckt(NETLIST.read_text(), "nitsar_switch")
