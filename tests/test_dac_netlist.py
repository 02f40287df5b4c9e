# ------------------------------------------------------------------------------
# test_dac_netlist.py    The committed DAC netlist matches its generator
# ------------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

CIRCUIT = Path(__file__).parent.parent / "circuit"


def generator():
    spec = importlib.util.spec_from_file_location("nitsar_dac", CIRCUIT / "nitsar_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_generated():
    assert (CIRCUIT / "nitsar_dac.spice").read_text() == generator().netlist()


def test_units_per_bottom_plate():
    text = generator().netlist()
    units = {}
    for net in re.findall(r"(?m)^XC\d+ TOP (\S+) cap_cmim", text):
        units[net] = units.get(net, 0) + 1
    assert sum(units.values()) == 256
    assert units["B0"] == 1 and units["VSS"] == 1
    for group in range(1, 8):
        assert units[f"B{2 * group - 1}"] == units[f"B{2 * group}"] == 2 ** (group - 1)
    assert "mm_ok=1" in text and " m=" not in text
