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
    assert adc_dc.convert("controller.sp", tmp_path, 1.2, 1.0, 0.5) is None
    assert ran == ["conversions_klu_1pa", "conversions_klu"]
    assert "solver_setting = 2" in capsys.readouterr().out


def test_other_failure_takes_no_rerun(monkeypatch, tmp_path):
    ran = scripted(monkeypatch, tmp_path, ["Error: unknown subckt\n", "done\n"])
    assert adc_dc.convert("controller.sp", tmp_path, 1.2, 1.0, 0.5)
    assert ran == ["conversions_klu_1pa"]


def test_every_setting_stopped_fails(monkeypatch, tmp_path):
    ran = scripted(monkeypatch, tmp_path, [STOPPED] * len(adc_dc.SOLVER_SETTINGS))
    assert adc_dc.convert("controller.sp", tmp_path, 1.2, 1.0, 0.5)
    assert len(ran) == len(adc_dc.SOLVER_SETTINGS)


@pytest.mark.parametrize("vid", adc_dc.POINTS)
def test_points_lie_inside_their_codes(vid):
    assert vid / adc_dc.LSB % 1 == pytest.approx(0.5)


def test_full_scale_pair():
    assert min(adc_dc.POINTS) == pytest.approx(-max(adc_dc.POINTS))
    assert 0.935 < max(adc_dc.POINTS) < 0.945


def test_full_scale_step_pair_is_consecutive():
    largest = max(abs(vid) for vid in adc_dc.POINTS)
    pairs = [(before, after) for before, after in zip(adc_dc.POINTS, adc_dc.POINTS[1:])
             if abs(before) == largest and after == -before]
    assert len(pairs) == 1
    # a point converted before the pair, so the step comes from a conversion and not from calibration
    assert adc_dc.POINTS.index(pairs[0][0]) > 0


def test_eight_distinct_points():
    assert len(set(adc_dc.POINTS)) == 8


def test_each_input_holds_through_its_slot():
    for index, vid in enumerate(adc_dc.POINTS):
        moment = adc_dc.CHANGE_ORIGIN + index * adc_dc.SLOT + adc_dc.SLOT / 2
        assert adc_dc.input_at(moment) == vid


def test_breakpoints_cover_every_decision_window():
    stop = adc_dc.stop_time(adc_dc.POINTS)
    times = adc_dc.window_breakpoints(stop)
    falls = int(stop / adc_dc.PERIOD)
    assert len(times) == falls * 51
    assert max(times) < stop
    for fall in range(1, falls + 1):
        inside = [moment - fall * adc_dc.PERIOD for moment in times
                  if 0 < moment - fall * adc_dc.PERIOD < adc_dc.PERIOD / 2]
        assert inside[0] == pytest.approx(10e-9) and inside[-1] == pytest.approx(210e-9)
        assert max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(4e-9)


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
    assert f"tran 10n {stop:.6e} 0 25n uic" in text


# build products, checked before any deck

def built(root, leave_out=None):
    for path, _ in adc_dc.build_products(root):
        if path.name != leave_out:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    return root


def test_complete_build_passes(monkeypatch, tmp_path):
    monkeypatch.setattr(adc_dc.model, "simulator", lambda: None)
    assert adc_dc.check_build(built(tmp_path)) is None


@pytest.mark.parametrize("leave_out, target", [("model_record", "make model"), ("sar_ctrl.vvp", "make cosim"),
                                               ("sar_ctrl.sp", "make synth"), ("sar_cdac.gds", "make layout")])
def test_missing_product_fails_with_its_target(monkeypatch, tmp_path, leave_out, target):
    monkeypatch.setattr(adc_dc.model, "simulator", lambda: None)
    failure = adc_dc.check_build(built(tmp_path, leave_out))
    assert leave_out in failure and target in failure


def test_stale_model_fails(monkeypatch, tmp_path):
    def stale():
        raise adc_dc.model.ModelError("build/model/model_record is older than sar_cdac.sv; run make model")
    monkeypatch.setattr(adc_dc.model, "simulator", stale)
    assert "older than" in adc_dc.check_build(built(tmp_path))


def test_missing_model_stops_the_bench_before_any_deck(monkeypatch, tmp_path):
    """The bench, run as signoff runs it, must stop at once on a missing model binary."""
    built(tmp_path, "model_record")
    monkeypatch.setattr(adc_dc, "ROOT", tmp_path)
    started = []
    monkeypatch.setattr(adc_dc, "start", lambda *arguments: started.append(arguments))
    monkeypatch.setattr(sys, "argv", ["adc_dc.py"])
    with pytest.raises(SystemExit) as stop:
        adc_dc.main()
    assert "model_record is missing; run make model" in str(stop.value)
    assert not started


# controller deck: calibration at loose tolerances, the window at the header's

import adc_power  # noqa: E402

HEADER = """* tt
.option seed=1 method=gear reltol=1e-4 itl4=100
.temp 27
"""


def test_header_tolerances_known_answer():
    assert adc_power.header_tolerances(HEADER, ["reltol", "trtol"]) == {"reltol": 1e-4, "trtol": 7.0}


def test_header_tolerances_default_without_an_option_line():
    assert adc_power.header_tolerances("* tt\n.temp 27\n", ["reltol"]) == {"reltol": 1e-3}


def test_header_tolerances_garbled_value_fails():
    with pytest.raises(adc_power.MeasureError, match="unreadable option"):
        adc_power.header_tolerances(".option reltol=1e-4x\n", ["reltol"])


def test_calibration_run_restores_the_header_before_the_window():
    lines = adc_power.calibration_run(HEADER, 8.5e-6)
    assert lines == ["option reltol=0.001", "stop when time > 8.500000000e-06", "run", "delete all",
                     "option reltol=0.0001", "resume"]


def test_controller_deck_switches_tolerances_inside_the_last_calibration_period(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    liberty = tmp_path / "cells.lib"
    liberty.write_text("".join(f"cell (sg13g2_buf_{size}) {{ pin (A) {{ capacitance : 0.00{size}; }} }}\n"
                               for size in (1, 2, 4)))
    # the cosim model carries the same ports as the synthesised controller
    netlist = adc_dc.ROOT / "benches/sar_ctrl_cosim.sp"
    text = adc_power.controller_deck(str(header), "cells.spice", netlist, "out.dat", 1.2, [0.1, -0.2],
                                     liberty=liberty)
    clock = adc_power.Clock(adc_power.CAL_PERIOD)
    switch = float(text.split("stop when time > ")[1].split()[0])
    assert clock.falling(adc_power.CAL_EDGES - 1) < switch < clock.rising(adc_power.CAL_EDGES)
    assert "\n.tran 10n" in text and "\ntran " not in text
    assert text.index("option reltol=0.001") < text.index("\nrun\n") < text.index("option reltol=0.0001") \
        < text.index("resume")
