import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from netlist_to_spice import NetlistError, convert, read_json, read_spice_cells, subckt  # noqa: E402

CASES = ROOT / "tests/cases"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "PDK_ROOT is not set")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

EXPECTED = """\
.subckt small clk sel1 sel0 word1 word0 flag vdd vss
xgate gated_clk clk sel1 vdd vss sg13g2_lgcp_1
x1 n9 sel0 vdd vdd vss sg13g2_nand2_1
xstate word0 gated_clk n9 vdd vdd vss sg13g2_dfrbpq_1
x3 word1 word0 vss vdd vss sg13g2_nor2_1
x4 flag sel0 sel1 vdd vss sg13g2_and2_1
.ends
"""


@pytest.fixture(scope="module")
def kit_cells():
    return read_spice_cells(KIT_CELLS)


@pytest.fixture
def small():
    return read_json(CASES / "small_netlist.json", "small")


def test_known_netlist(kit_cells, small):
    order, lines, used = convert(small, kit_cells)
    text = subckt("small", order, lines, "small_netlist.json")
    assert text.split("\n", 2)[2] == EXPECTED
    assert sum(used.values()) == 5


def test_unknown_cell(kit_cells, small):
    broken = copy.deepcopy(small)
    broken["cells"]["state"]["type"] = "nokit_dff_1"
    with pytest.raises(NetlistError, match="nokit_dff_1"):
        convert(broken, kit_cells)


def test_undriven_net(kit_cells, small):
    broken = copy.deepcopy(small)
    del broken["cells"]["gate"]
    with pytest.raises(NetlistError, match="not driven"):
        convert(broken, kit_cells)


def test_unknown_constant(kit_cells, small):
    broken = copy.deepcopy(small)
    broken["cells"]["state"]["connections"]["RESET_B"] = ["x"]
    with pytest.raises(NetlistError, match="constant"):
        convert(broken, kit_cells)


def test_missing_json(tmp_path):
    with pytest.raises(NetlistError, match="can't read"):
        read_json(tmp_path / "absent.json", "small")


def test_garbled_json():
    with pytest.raises(NetlistError, match="not JSON"):
        read_json(CASES / "garbled_netlist.json", "small")


def test_wrong_top():
    with pytest.raises(NetlistError, match="no module"):
        read_json(CASES / "small_netlist.json", "sar_ctrl")


@pytest.mark.parametrize("netlist", ["garbled_netlist.json", "absent.json"])
def test_command_fails(tmp_path, netlist):
    output = tmp_path / "out.sp"
    result = subprocess.run([sys.executable, str(ROOT / "tools/netlist_to_spice.py"), str(CASES / netlist),
                             str(output), "--top", "small", "--cells", str(KIT_CELLS)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.exists()
    assert "netlist_to_spice:" in result.stderr


def test_command_writes(tmp_path):
    output = tmp_path / "out.sp"
    result = subprocess.run([sys.executable, str(ROOT / "tools/netlist_to_spice.py"), str(CASES / "small_netlist.json"),
                             str(output), "--top", "small", "--cells", str(KIT_CELLS)],
                            capture_output=True, text=True, check=True)
    assert "cells = 5" in result.stdout
    assert output.read_text().split("\n", 2)[2] == EXPECTED
