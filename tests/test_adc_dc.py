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
    assert adc_dc.convert("controller.sp", 1e-6, tmp_path, 1.2, 1.0, 0.5) is None
    assert ran == ["conversions_klu", "conversions_sparse"]
    assert "solver_setting = 2" in capsys.readouterr().out


def test_other_failure_takes_no_rerun(monkeypatch, tmp_path):
    ran = scripted(monkeypatch, tmp_path, ["Error: unknown subckt\n", "done\n"])
    assert adc_dc.convert("controller.sp", 1e-6, tmp_path, 1.2, 1.0, 0.5)
    assert ran == ["conversions_klu"]


def test_every_setting_stopped_fails(monkeypatch, tmp_path):
    ran = scripted(monkeypatch, tmp_path, [STOPPED] * len(adc_dc.SOLVER_SETTINGS))
    assert adc_dc.convert("controller.sp", 1e-6, tmp_path, 1.2, 1.0, 0.5)
    assert len(ran) == len(adc_dc.SOLVER_SETTINGS)


@pytest.mark.parametrize("vid", adc_dc.POINTS)
def test_points_lie_inside_their_codes(vid):
    assert vid / adc_dc.LSB % 1 == pytest.approx(0.5)


def test_full_scale_pair():
    assert min(adc_dc.POINTS) == pytest.approx(-max(adc_dc.POINTS))
    assert 0.935 < max(adc_dc.POINTS) < 0.945
