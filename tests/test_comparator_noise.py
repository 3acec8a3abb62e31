import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import comparator_noise as bench  # noqa: E402

BIAS = {
    "integration2": 50.0e-9,
    "integration3": 50.0e-9,
    "nodea": 0.224,
    "nodeb": 0.219,
    "paira": 1.5e-6,
    "pairb": 1.4e-6,
}

HELD = {"holda": 1.5e-6, "holdb": 1.4e-6, "tailgate": 1e-6, "fire": 0.0, "latchp": 1.2, "latchn": 1.2}


def log_with(results, points=(), tail="DONE\n"):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"RESULT {name} {value}" for name, value in results.items()]
    lines += [f"POINT {frequency} {density} {density * 1e6}" for frequency, density in points]
    return "\n".join(lines) + "\n" + tail


def spectrum(density, band=(2e6, 20e6), slope=0.0):
    low, high = band
    frequencies = [low * 10 ** (index / 10) for index in range(11)]
    return [(frequency, density * (frequency / low) ** slope) for frequency in frequencies]


# resistor check: two resistors of R in the pair's place read 4kT(2R)

@pytest.mark.parametrize("ohms", [1e3, 1e5])
def test_resistor_reads_thermal_noise(tmp_path, ohms):
    density = bench.resistor_density(tmp_path, ohms)
    assert density ** 2 == pytest.approx(bench.thermal_density(2 * ohms) ** 2, rel=0.01)


def test_thermal_density_known_value():
    # 4kT at 300.15 K times 10 kOhm
    assert bench.thermal_density(10e3) == pytest.approx(12.875e-9, rel=1e-4)


# arithmetic

def test_known_sigma():
    # 30 nV/sqrt(Hz) over 50 ns: sqrt(9e-16 / 1e-7) = 94.87 uV
    assert bench.noise_per_decision(30e-9, 50e-9) == pytest.approx(94.868e-6, rel=1e-4)


def test_doubled_integration_time_is_caught():
    once = bench.noise_per_decision(30e-9, 50e-9)
    twice = bench.noise_per_decision(30e-9, 100e-9)
    assert twice == pytest.approx(once / math.sqrt(2), rel=1e-6)
    assert twice != pytest.approx(once, rel=0.2)


def test_figures_from_logs():
    bias = bench.bias_point(bench.parse_log(log_with(BIAS))[0])
    values = bench.figures(bias, 30e-9)
    assert values["integration_ns"] == pytest.approx(50)
    assert values["pair_current_ua"] == pytest.approx(2.9)
    assert values["density_nv"] == pytest.approx(30)
    assert values["noise_mv"] == pytest.approx(0.094868, rel=1e-4)
    assert bias["held_a"] == pytest.approx(0.224)
    assert bias["held_b"] == pytest.approx(0.219)


def test_integration_band_ends_at_inverse_time():
    assert bench.integration_band(50e-9) == pytest.approx((2e6, 20e6))


def test_white_density_is_mean_power():
    points = [(frequency, 30e-9 if index % 2 else 31e-9) for index, (frequency, _) in enumerate(spectrum(1))]
    expected = math.sqrt((6 * 31e-9 ** 2 + 5 * 30e-9 ** 2) / 11)
    assert bench.white_density(points, (2e6, 20e6)) == pytest.approx(expected)


def test_points_outside_the_band_are_ignored():
    points = [(1e5, 300e-9)] + spectrum(30e-9) + [(1e9, 3e-9)]
    assert bench.white_density(points, (2e6, 20e6)) == pytest.approx(30e-9)


@pytest.mark.parametrize("slope", [-0.05, 0.05])
def test_sloped_spectrum_fails_in_both_directions(slope):
    with pytest.raises(bench.BenchError, match="not white"):
        bench.white_density(spectrum(30e-9, slope=slope), (2e6, 20e6))


def test_gentle_slope_passes():
    assert bench.white_density(spectrum(30e-9, slope=-0.015), (2e6, 20e6)) > 0


def test_band_without_points_fails():
    with pytest.raises(bench.BenchError, match="noise points"):
        bench.white_density(spectrum(30e-9, band=(20e6, 200e6)), (2e6, 20e6))


# bias checks

def test_cycles_must_agree():
    with pytest.raises(bench.BenchError, match="last two cycles"):
        bench.bias_point(dict(BIAS, integration2=53e-9))


def test_integration_longer_than_high_phase_fails():
    with pytest.raises(bench.BenchError, match="high phase"):
        bench.bias_point(dict(BIAS, integration2=850e-9, integration3=850e-9))


def test_integration_of_a_slow_decision_passes():
    bias = bench.bias_point(dict(BIAS, integration2=250e-9, integration3=250e-9))
    assert bias["integration"] == pytest.approx(250e-9)


def test_transient_runs_on_the_converter_clock():
    text = bench.transient_deck("header.spice", "cells.spice", 1.2)
    assert "pulse(0 {vdd} 5e-08 5e-09 5e-09 8.2833e-07 1.66667e-06)" in text


def test_transient_step_has_a_ceiling():
    sparse = bench.transient_deck("header.spice", "cells.spice", 1.2, bench.SETTINGS[0])
    assert "tran 10n 5.05001e-06 0 2n uic" in sparse.replace("5.050010000000001e-06", "5.05001e-06")
    finer = bench.transient_deck("header.spice", "cells.spice", 1.2, bench.SETTINGS[2])
    assert " 0 1n uic" in finer


def test_negative_pair_current_fails():
    with pytest.raises(bench.BenchError, match="positive"):
        bench.bias_point(dict(BIAS, paira=-1.5e-6))


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_held_current_must_match_transient(scale):
    bias = bench.bias_point(BIAS)
    bench.check_held_point(bias, HELD, 1.2)
    held = dict(HELD, holda=HELD["holda"] * scale, holdb=HELD["holdb"] * scale)
    with pytest.raises(bench.BenchError, match="held-point pair current"):
        bench.check_held_point(bias, held, 1.2)


def test_held_point_with_the_tail_off_fails():
    with pytest.raises(bench.BenchError, match="tail is off"):
        bench.check_held_point(bench.bias_point(BIAS), dict(HELD, tailgate=1.1), 1.2)


@pytest.mark.parametrize("state", [{"fire": 1.1}, {"latchp": 0.0}, {"latchn": 0.1}, {"latchp": 0.5, "latchn": 0.5}])
def test_fired_or_released_held_point_fails(state):
    with pytest.raises(bench.BenchError, match="fire at|latch is released"):
        bench.check_held_point(bench.bias_point(BIAS), dict(HELD, **state), 1.2)


@pytest.mark.parametrize("name", ["fire", "latchp", "latchn", "tailgate"])
def test_held_point_without_its_state_fails(name):
    with pytest.raises(bench.BenchError, match=f"missing results: {name}"):
        bench.check_held_point(bench.bias_point(BIAS), {key: value for key, value in HELD.items() if key != name}, 1.2)


def test_noise_deck_holds_the_detector_whatever_the_latch():
    """The bias point must not depend on the latch's state: fire is held low by a source on the comparator's
    own node, so that no operating point with the detector fired exists."""
    bias = dict(bench.bias_point(BIAS))
    text = bench.noise_deck("header", "netlist", 1.2, bias)
    assert f"{bench.FIRE_HOLD} xcomp.fire 0 dc 0" in text
    assert "v(xcomp.fire)=" not in text
    for probe in ("v(xcomp.tailg)", "v(xcomp.fire)", "v(xcomp.lp)", "v(xcomp.ln)"):
        assert probe in text


# parse failures

def test_missing_done():
    with pytest.raises(bench.BenchError, match="stopped before"):
        bench.parse_log(log_with(BIAS, tail=""))


def test_missing_result():
    results, _ = bench.parse_log(log_with({name: value for name, value in BIAS.items() if name != "paira"}))
    with pytest.raises(bench.BenchError, match="missing results: paira"):
        bench.bias_point(results)


def test_garbled_result():
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.parse_log(log_with(BIAS).replace("RESULT nodea 0.224", "RESULT nodea 0.2x4"))


def test_result_without_value():
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.parse_log(log_with(BIAS).replace("RESULT nodea 0.224", "RESULT nodea"))


def test_garbled_point():
    text = log_with(HELD, spectrum(30e-9))
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.parse_log(text.replace("POINT 2000000.0", "POINT 2000000.0 3e-08", 1))


def test_nan_point():
    text = log_with(HELD, [(2e6, float("nan"))])
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.parse_log(text)


def test_result_printed_twice():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_log(log_with(BIAS) + "RESULT nodea 0.3\n")


def test_ngspice_error_in_log():
    text = log_with(BIAS).replace("RESULT nodea", "Error: no such vector ia\nRESULT nodea")
    with pytest.raises(bench.BenchError, match="ngspice reported an error"):
        bench.parse_log(text)


def test_failed_measure_is_named():
    text = log_with(BIAS).replace("RESULT nodea", " meas tran fire3 when v(xcomp.fire)=6e-01 rise=3 failed!\nRESULT nodea")
    with pytest.raises(bench.BenchError, match="measure fire3 failed"):
        bench.parse_log(text)


def test_numerical_stop_in_log():
    text = log_with(BIAS).replace("RESULT nodea", "doAnalyses: TRAN:  Timestep too small\nRESULT nodea")
    with pytest.raises(bench.BenchError):
        bench.parse_log(text)


def test_ngspice_error_in_resistor_deck(tmp_path):
    text = bench.resistor_deck(10e3, (3e6, 30e6)).replace("rpairb inn ib", "rpairb inn ib garbled")
    with pytest.raises(bench.BenchError):
        bench.parse_log(bench.run_deck(tmp_path, "broken", text))


# numerical stops

def test_numerical_stop_reruns_with_next_setting(monkeypatch, tmp_path):
    logs = iter(["doAnalyses: TRAN:  Timestep too small\n", log_with(BIAS)])
    names = []

    def run(directory, name, text):
        names.append(name)
        return next(logs)

    monkeypatch.setattr(bench, "run_deck", run)
    place, bias = bench.measure_bias(tmp_path, "header.spice", "cells.spice", 1.2)
    assert place == 2
    assert names == [f"comparator_noise_tran_{setting.name}" for setting in bench.SETTINGS[:2]]
    assert bias["integration"] == pytest.approx(50e-9)


def test_every_setting_stopped(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run_deck", lambda directory, name, text: "Timestep too small\n")
    with pytest.raises(bench.BenchError, match="every solver setting"):
        bench.measure_bias(tmp_path, "header.spice", "cells.spice", 1.2)


def test_other_errors_are_not_rerun(monkeypatch, tmp_path):
    logs = iter(["Error: unknown subckt\nDONE\n", log_with(BIAS)])
    monkeypatch.setattr(bench, "run_deck", lambda directory, name, text: next(logs))
    with pytest.raises(bench.BenchError, match="ngspice reported an error"):
        bench.measure_bias(tmp_path, "header.spice", "cells.spice", 1.2)


# decks

def test_transient_measures_from_clock_to_fire():
    text = bench.transient_deck("header.spice", "cells.spice", 1.2)
    assert "meas tran clock3 when v(clk) = halfsupply rise=3" in text
    assert "meas tran fire3 when v(xcomp.fire) = halfsupply rise=3" in text
    assert "let integration3 = fire3 - clock3" in text
    assert "let middle = clock3 + integration3 / 2" in text


def test_noise_deck_holds_the_transient_bias():
    bias = bench.bias_point(BIAS)
    text = bench.noise_deck("header.spice", "cells.spice", 1.2, bias)
    assert "vholda ia 0 dc 0.224" in text
    assert "vholdb ib 0 dc 0.219" in text
    assert "vclock clocksource 0 dc {vdd}" in text
    assert "noise v(reada, readb) vdiff dec 10 2e+06 2e+07" in text
    assert " klu" not in text


def test_transient_starts_without_an_operating_point():
    """On some slow_cold samples the operating point failed and ngspice's transient operating point ran for
    more than ten minutes; the transient starts from the sources alone and measures only cycles 2 and 3."""
    text = bench.transient_deck("header", "netlist", 1.08)
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and tran[0].endswith(" uic")
    assert bench.CYCLES - 1 >= 2


GMIN_WARNINGS = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nNote: Source stepping completed\n"


def test_gmin_stepping_warnings_pass():
    assert bench.parse_log(GMIN_WARNINGS + log_with(BIAS)) == bench.parse_log(log_with(BIAS))


def test_failed_source_stepping_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log("Warning: source stepping failed\n" + log_with(BIAS))
