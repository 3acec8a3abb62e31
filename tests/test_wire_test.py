import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import wire_test  # noqa: E402

NETLIST = """* NGSPICE file created from wire_test.ext - technology: ihp-sg13g2
.subckt wire_test
C0 metal2_neighbour metal2_neighbour_above 20f
C1 metal2_alone sub 7.5f $ **FLOATING
C2 metal2_neighbour sub 600a
C3 metal2_shielded metal2_shielded_above 20f
C4 metal2_shielded_below metal2_shielded 20f
C5 metal2_shielded sub 0.5f
C6 metal3_alone sub 6.5f
C7 metal3_neighbour sub 0.4f
C8 metal3_neighbour_above metal3_neighbour 19f
C9 metal3_shielded sub 0.3f
C10 metal3_shielded metal3_shielded_below 0.019p
C11 metal3_shielded_above metal3_shielded 19f
.ends
"""


def test_known_answer():
    totals = wire_test.line_capacitance(NETLIST)
    assert totals["metal2_alone"] == pytest.approx(7.5e-15)
    assert totals["metal2_neighbour"] == pytest.approx(20.6e-15)
    assert totals["metal2_shielded"] == pytest.approx(40.5e-15)
    assert totals["metal3_neighbour"] == pytest.approx(19.4e-15)
    assert totals["metal3_shielded"] == pytest.approx(38.3e-15)


def test_units():
    assert wire_test.value_farads("2.5f") == pytest.approx(2.5e-15)
    assert wire_test.value_farads("250a") == pytest.approx(0.25e-15)
    assert wire_test.value_farads("1e-15") == pytest.approx(1e-15)


def test_garbled_value_fails():
    with pytest.raises(wire_test.WireError):
        wire_test.line_capacitance(NETLIST.replace("7.5f", "seven"))


def test_missing_line_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if "metal3_alone" not in line)
    with pytest.raises(wire_test.WireError):
        wire_test.line_capacitance(text)


def test_empty_netlist_fails():
    with pytest.raises(wire_test.WireError):
        wire_test.line_capacitance("")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(wire_test.WireError):
        wire_test.kit_root()
