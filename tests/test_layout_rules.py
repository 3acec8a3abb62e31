import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import layout_rules  # noqa: E402

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, (left, bottom, right, top) in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def run(path, capsys):
    status = layout_rules.main([str(path)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, figures, out


def beside(layer, width, length, space, neighbour_length, neighbour_width=0.2):
    # a wide line and a narrow neighbour above it, centred on the same run
    start = (length - neighbour_length) / 2
    return [(layer, (0, 0, length, width)),
            (layer, (start, width + space, start + neighbour_length, width + space + neighbour_width))]


# missing and unreadable input

def test_missing_gds_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert layout_rules.main([str(path)]) == 2


def test_unknown_cell_fails(tmp_path):
    path = write(tmp_path / "one.gds", [(METAL1, (0, 0, 1, 1))])
    assert layout_rules.main([str(path), "--cell", "other"]) == 2


# wide metal spacing

@pytest.mark.parametrize("layer, width, space, bad", [
    (METAL1, 0.5, 0.21, True), (METAL1, 0.5, 0.22, False),
    (METAL2, 1.0, 0.23, True), (METAL2, 1.0, 0.24, False),
])
def test_wide_line_space(tmp_path, capsys, layer, width, space, bad):
    path = write(tmp_path / "wide.gds", beside(layer, width, 5.0, space, 3.0))
    status, figures, _ = run(path, capsys)
    assert status == (1 if bad else 0)
    key = "metal1_wide" if layer == METAL1 else "metal2_wide"
    assert figures[f"{key}_lines"] == "1"
    assert figures[f"{key}_violations"] == ("1" if bad else "0")


@pytest.mark.parametrize("run_um, bad", [(0.9, False), (1.2, True)])
def test_short_run_is_exempt(tmp_path, capsys, run_um, bad):
    path = write(tmp_path / "run.gds", beside(METAL2, 1.0, 5.0, 0.2, run_um))
    status, _, _ = run(path, capsys)
    assert status == (1 if bad else 0)


def test_narrow_lines_are_not_wide(tmp_path, capsys):
    # 0.25 um lines at 0.19 um meet the plain space rule and no wide-line rule applies
    path = write(tmp_path / "narrow.gds", beside(METAL1, 0.25, 5.0, 0.19, 5.0, neighbour_width=0.25))
    status, figures, out = run(path, capsys)
    assert status == 0
    assert figures["metal1_wide_lines"] == "0"
    assert "Metal1 wide: nothing to measure" in out


def test_stub_on_a_wide_line_is_no_space(tmp_path, capsys):
    path = write(tmp_path / "stub.gds", [(METAL2, (0, 0, 5, 1)), (METAL2, (2, 1, 2.2, 4))])
    status, figures, _ = run(path, capsys)
    assert status == 0
    assert figures["metal2_wide_violations"] == "0"


@pytest.mark.parametrize("space, bad", [(0.5, True), (0.6, False)])
def test_very_wide_line_space(tmp_path, capsys, space, bad):
    path = write(tmp_path / "very.gds", beside(METAL3, 12.0, 20.0, space, 12.0))
    status, figures, _ = run(path, capsys)
    assert status == (1 if bad else 0)
    assert figures["metal3_very_wide_violations"] == ("1" if bad else "0")


@pytest.mark.parametrize("space, run_um, bad", [(4.9, 60.0, True), (5.0, 60.0, False), (4.9, 49.0, False)])
def test_topmetal2_space(tmp_path, capsys, space, run_um, bad):
    path = write(tmp_path / "top.gds", beside(TOPMETAL2, 6.0, 80.0, space, run_um, neighbour_width=2.0))
    status, figures, _ = run(path, capsys)
    assert status == (1 if bad else 0)
    assert figures["topmetal2_wide_violations"] == ("1" if bad else "0")


# latch-up tie distance

def tie(left):
    box = (left, 0, left + 1, 1)
    return [((1, 0), box), ((14, 0), box), ((6, 0), (left + 0.4, 0.4, left + 0.6, 0.6))]


@pytest.mark.parametrize("far_edge, bad", [(19.5, False), (20.5, True)])
def test_nplus_within_reach_of_a_tie(tmp_path, capsys, far_edge, bad):
    # the tie's right edge is at 1 um, the n+ square ends at 1 + far_edge
    path = write(tmp_path / "lu.gds", tie(0) + [((1, 0), (far_edge - 1 + 1, 0, far_edge + 1, 1))])
    status, figures, _ = run(path, capsys)
    assert status == (1 if bad else 0)
    assert (float(figures["lu_b_beyond_20um_um2"]) > 0) == bad


def test_nplus_in_a_well_needs_no_substrate_tie(tmp_path, capsys):
    path = write(tmp_path / "well.gds", tie(0) + [((1, 0), (40, 0, 41, 1)), ((31, 0), (38, -2, 43, 3))])
    status, figures, _ = run(path, capsys)
    assert status == 0
    assert float(figures["lu_b_nplus_outside_well_um2"]) == 0


def test_tie_without_contact_does_not_count(tmp_path, capsys):
    uncontacted = [((1, 0), (0, 0, 1, 1)), ((14, 0), (0, 0, 1, 1))]
    path = write(tmp_path / "nocont.gds", uncontacted + [((1, 0), (5, 0, 6, 1))])
    status, figures, _ = run(path, capsys)
    assert status == 1
    assert figures["lu_b_substrate_ties"] == "0"


def test_no_active_says_so(tmp_path, capsys):
    path = write(tmp_path / "metal.gds", [(METAL1, (0, 0, 1, 1))])
    status, figures, out = run(path, capsys)
    assert status == 0
    assert float(figures["lu_b_nplus_outside_well_um2"]) == 0
    assert "LU.b: nothing to measure" in out
