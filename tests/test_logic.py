import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic as bench  # noqa: E402

BENCH_LOG = """calibration 1: trim word 31, ideal 31, votes 0 9 9 9 9 9 of 9 for bits 5 to 0, 60 cycles
FAIL at 120000.0 ns: code 613, ideal 614 (vid = 0.200000 V)
FAIL at 140000.0 ns: done 833.3 ns wide
1 calibrations, 2 codes
failures = 2
"""

RESET_LOG = """unknown output code[3] = x at 1.0 ns, reset asserted from power-up, before any clock edge
350 samples of 55 output bits
reset_unknown_outputs = 1
"""


def test_known_answer():
    assert bench.tally(BENCH_LOG, "failures", "FAIL") == 2
    assert bench.tally(RESET_LOG, "reset_unknown_outputs", "unknown output") == 1


def test_clean_log():
    assert bench.tally("failures = 0\n", "failures", "FAIL") == 0


def test_missing_figure_fails():
    with pytest.raises(bench.LogicError, match="0 lines"):
        bench.tally(BENCH_LOG.replace("failures = 2\n", ""), "failures", "FAIL")


@pytest.mark.parametrize("line", ["failures = two", "failures = -1", "failures = 2.0", "failures = "])
def test_garbled_figure_fails(line):
    with pytest.raises(bench.LogicError):
        bench.tally(BENCH_LOG.replace("failures = 2", line), "failures", "FAIL")


def test_repeated_figure_fails():
    with pytest.raises(bench.LogicError, match="2 lines"):
        bench.tally(BENCH_LOG + "failures = 0\n", "failures", "FAIL")


@pytest.mark.parametrize("count", ["1", "3"])
def test_count_must_match_the_listed_checks(count):
    with pytest.raises(bench.LogicError, match="lines start with"):
        bench.tally(BENCH_LOG.replace("failures = 2", f"failures = {count}"), "failures", "FAIL")


def project_with_netlist(tmp_path, netlist_age):
    for source in bench.NETLIST_SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text("")
        os.utime(tmp_path / source, (1000, 1000))
    if netlist_age is not None:
        netlist = tmp_path / bench.NETLIST
        netlist.parent.mkdir(parents=True)
        netlist.write_text("")
        os.utime(netlist, (netlist_age, netlist_age))
    return tmp_path


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", project_with_netlist(tmp_path, None))
    with pytest.raises(bench.LogicError, match="missing"):
        bench.controller("gate")


def test_stale_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", project_with_netlist(tmp_path, 500))
    with pytest.raises(bench.LogicError, match="older than"):
        bench.controller("gate")


def test_missing_cell_models_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", project_with_netlist(tmp_path, 2000))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bench.LogicError, match="sg13g2_stdcell.v is missing"):
        bench.controller("gate")


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", project_with_netlist(tmp_path, 2000))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench.LogicError, match="PDK_ROOT is not set"):
        bench.controller("gate")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(bench.LogicError, match="iverilog failed"):
        bench.build(tmp_path, "broken", "broken", [source])


def test_simulation_error_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal;\n  initial begin\n    $display(\"failures = 0\");\n    $fatal(1, \"stop\");\n  end\nendmodule\n")
    image = bench.build(tmp_path, "fatal", "fatal", [source])
    with pytest.raises(bench.LogicError, match="vvp exited"):
        bench.simulate(tmp_path, "fatal", image)
