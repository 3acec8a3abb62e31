import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import adc_dc  # noqa: E402

STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 1.067e-04\n"


def scripted(monkeypatch, folder, logs):
    ran = []
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/nokit")

    def start(name, text, where):
        ran.append(name)
        (where / f"{name}.log").write_text(logs[len(ran) - 1])
        return name

    def finish(run, where):
        text = (where / f"{run}.log").read_text()
        return f"adc_dc: ngspice failed on {run}" if "rror" in text or "too small" in text else None

    monkeypatch.setattr(adc_dc, "start", start)
    monkeypatch.setattr(adc_dc, "finish", finish)
    return ran


def test_numerical_stop_takes_the_next_setting(monkeypatch, tmp_path, capsys):
    ran = scripted(monkeypatch, tmp_path, [STOPPED, "done\n"])
    assert adc_dc.convert("controller.sp", tmp_path, 1.2, 1.0, 0.5, "a") is None
    assert ran == ["conversions_a_klu_1pa", "conversions_a_klu"]
    assert "solver_setting_a = 2" in capsys.readouterr().out


def test_other_failure_takes_no_rerun(monkeypatch, tmp_path):
    ran = scripted(monkeypatch, tmp_path, ["Error: unknown subckt\n", "done\n"])
    assert adc_dc.convert("controller.sp", tmp_path, 1.2, 1.0, 0.5, "a")
    assert ran == ["conversions_a_klu_1pa"]


def test_every_setting_stopped_fails(monkeypatch, tmp_path):
    ran = scripted(monkeypatch, tmp_path, [STOPPED] * len(adc_dc.SOLVER_SETTINGS))
    assert adc_dc.convert("controller.sp", tmp_path, 1.2, 1.0, 0.5, "a")
    assert len(ran) == len(adc_dc.SOLVER_SETTINGS)


@pytest.mark.parametrize("vid", adc_dc.POINTS)
def test_points_lie_inside_their_codes(vid):
    assert vid / adc_dc.LSB % 1 == pytest.approx(0.5)


def test_full_scale_pair():
    assert min(adc_dc.POINTS) == pytest.approx(-max(adc_dc.POINTS))
    assert 0.935 < max(adc_dc.POINTS) < 0.945


def test_halves_hold_every_point_once():
    held = [vid for points in adc_dc.HALVES.values() for vid in points]
    assert sorted(held) == sorted(adc_dc.POINTS)


def test_each_half_holds_one_of_the_full_scale_pair():
    for points in adc_dc.HALVES.values():
        assert sum(abs(vid) == max(adc_dc.POINTS) for vid in points) == 1


@pytest.mark.parametrize("failed", ["a", "b"])
def test_a_failed_half_fails_both(monkeypatch, tmp_path, failed):
    monkeypatch.setattr(adc_dc, "convert", lambda *arguments: f"half {failed}" if arguments[-1] == failed else None)
    assert adc_dc.convert_all("controller.sp", tmp_path, 1.2, 1.0, 0.5) == f"half {failed}"


def test_each_input_holds_through_its_slot():
    points = adc_dc.HALVES["b"]
    for index, vid in enumerate(points):
        moment = adc_dc.CHANGE_ORIGIN + index * adc_dc.SLOT + adc_dc.SLOT / 2
        assert adc_dc.input_at(moment, points) == vid


def test_breakpoints_cover_every_decision_window():
    stop = adc_dc.stop_time(adc_dc.HALVES["a"])
    times = adc_dc.window_breakpoints(stop)
    falls = int(stop / adc_dc.PERIOD)
    assert len(times) == falls * 81
    assert max(times) < stop
    for fall in range(1, falls + 1):
        inside = [moment - fall * adc_dc.PERIOD for moment in times
                  if 0 < moment - fall * adc_dc.PERIOD < adc_dc.PERIOD / 2]
        assert inside[0] == pytest.approx(10e-9) and inside[-1] == pytest.approx(170e-9)
        assert max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(2e-9)


def test_deck_carries_the_breakpoint_source(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    stop = 20e-6
    text = adc_dc.deck("controller.sp", stop, "out.dat", 1.2, 1.0, 0.5)
    source = text[text.index("vwindow"):text.index("rwindow")]
    corners = " ".join(line[1:] for line in source.splitlines()[1:] if line.startswith("+")).replace(")", "").split()
    assert len(corners) == 2 * len(adc_dc.window_breakpoints(stop))
    assert "rwindow window 0 1meg" in text
