# ------------------------------------------------------------------------------
# test_node_balance.py    Tests of the extracted node balance
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure import node_balance
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
EXTRACTED = CASES / "node_balance_extracted.spice"
SCHEMATIC = CASES / "node_balance_schematic.spice"


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def run(capsys, netlist, pairs):
    status = node_balance.main([str(netlist), "--subckt", "pair_cell", "--pairs", pairs])
    return status, capsys.readouterr()


def test_coupling_between_the_pair_cancels(capsys):
    # XA: 2 + 1.5 = 3.5 fF, XB: 2.5 + 1.5 = 4.0 fF; OA: 5 fF, OB: 3 fF
    status, output = run(capsys, EXTRACTED, "XA:XB,OA:OB")
    assert status == 0
    values = figures(output.out)
    assert values["cap_diff_xa_xb_ff"] == pytest.approx(-0.5)
    assert values["cap_diff_oa_ob_ff"] == pytest.approx(2.0)


def test_difference_changes_sign_with_the_order(capsys):
    status, output = run(capsys, EXTRACTED, "XB:XA,OB:OA")
    assert status == 0
    values = figures(output.out)
    assert values["cap_diff_xb_xa_ff"] == pytest.approx(0.5)
    assert values["cap_diff_ob_oa_ff"] == pytest.approx(-2.0)


def test_suffixed_values():
    assert node_balance.value("2.5f") == pytest.approx(2.5e-15)
    assert node_balance.value("1.2e-15") == pytest.approx(1.2e-15)
    assert node_balance.value("3fF") == pytest.approx(3e-15)
    with pytest.raises(MeasureError):
        node_balance.value("two")


def test_schematic_gives_no_figure(capsys):
    status, output = run(capsys, SCHEMATIC, "XA:XB")
    assert status == 0
    assert "no extraction" in output.out
    assert figures(output.out) == {}


def test_missing_node_fails(capsys):
    status, output = run(capsys, EXTRACTED, "XA:XC")
    assert status == 1
    assert "XC" in output.err


def test_missing_file_and_subcircuit_fail(capsys, tmp_path):
    assert run(capsys, tmp_path / "none.spice", "XA:XB")[0] == 1
    status = node_balance.main([str(EXTRACTED), "--subckt", "other_cell", "--pairs", "XA:XB"])
    assert status == 1


def test_garbled_capacitor_and_pairs_fail(capsys, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTED.read_text().replace("2.5f", "2,5f"))
    assert run(capsys, garbled, "XA:XB")[0] == 1
    assert run(capsys, EXTRACTED, "XA")[0] == 1
