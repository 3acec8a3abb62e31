import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import comparator_trim as bench  # noqa: E402


def log_with(results, tail="DONE\n"):
    lines = [f"RESULT {name} {value}" for name, value in results.items()]
    return "\n".join(["Initial Transient Solution"] + lines) + "\n" + tail


KNOWN = {
    "offset_t31": -1.0e-3,
    "offset_t32": -0.6e-3,
    "offset_t0": -12.0e-3,
    "offset_t63": 13.2e-3,
    "trim_word": 33,
    "offset_trimmed": -0.25e-3,
    "delay_plus": 40e-9,
    "delay_minus": 55e-9,
    "energy": 0.20e-12,
}
FLOATING = {"input_gain": 0.8, "trim_word": 34, "offset_trimmed": 0.4e-3}


def known_figures(results=KNOWN, floating=FLOATING):
    return bench.figures(bench.parse_log(log_with(results)), bench.parse_log(log_with(floating)))


def test_known_answer():
    values = known_figures()
    assert values["input_gain"] == pytest.approx(0.8)
    assert values["offset_untrimmed_mv"] == pytest.approx(1.0)
    assert values["offset_trimmed_mv"] == pytest.approx(0.4)
    assert "offset_driven_mv" not in values
    assert values["trim_word"] == 34
    assert values["trim_step_mv"] == pytest.approx(0.4)
    assert values["trim_range_mv"] == pytest.approx(12.6)
    assert values["carry_step_mv"] == pytest.approx(0.4)
    assert values["energy_pj"] == pytest.approx(0.20)
    assert values["decision_ns"] == pytest.approx(55)


def test_step_and_range_stay_at_the_pins():
    values = known_figures(floating=dict(FLOATING, input_gain=0.6))
    assert values["offset_untrimmed_mv"] == pytest.approx(0.8 / 0.6)
    assert values["trim_step_mv"] == pytest.approx(0.4)
    assert values["trim_range_mv"] == pytest.approx(12.6)
    assert values["carry_step_mv"] == pytest.approx(0.4)


@pytest.mark.parametrize("gain", [0.4, 1.6, -0.8, 0.0])
def test_gain_out_of_bounds_fails(gain):
    with pytest.raises(bench.BenchError):
        known_figures(floating=dict(FLOATING, input_gain=gain))


def test_gain_deck_measures_the_difference_with_the_switches_open():
    lines = bench.gain_lines()
    opened = lines.index("alter @vtopen[pulse] = [ 0 0 0 5n 5n 1 2 ]")
    assert opened < lines.index(f"ac lin 1 {bench.GAIN_FREQUENCY:g} {bench.GAIN_FREQUENCY:g}")
    assert "let gain = real(v(inp) - v(inn))" in lines
    deck = bench.floating_deck_text("h", "n", 1.2)
    assert "vplatep platesourcep vcmsource dc 0 ac 0.5" in deck
    assert "vplaten platesourcen vcmsource dc 0 ac 0.5 180" in deck
    # the dc paths are opened before the transient
    text = bench.floating_control_text(1.2)
    assert text.index(f"alter rgainp = {bench.GAIN_OPEN:g}") < text.index("tran ")
    assert text.index("alter @vtopen[pulse] = [ $&supply $&supply") < text.index("tran ")


def test_gain_deck_takes_both_temperatures_in_order():
    text = bench.gain_control_text(1.2, [-20.0, 85.0])
    assert text.index("option temp = -20.0") < text.index("RESULT input_gain_0") < text.index("option temp = 85.0")
    assert text.index("option temp = 85.0") < text.index("RESULT input_gain_1")


def test_carry_step_keeps_its_sign():
    swapped = dict(KNOWN, offset_t31=-0.6e-3, offset_t32=-1.0e-3)
    assert known_figures(swapped)["carry_step_mv"] == pytest.approx(-0.4)


@pytest.mark.parametrize("first, second", [(40e-9, 55e-9), (55e-9, 40e-9)])
def test_delay_takes_the_worst(first, second):
    values = known_figures(dict(KNOWN, delay_plus=first, delay_minus=second))
    assert values["decision_ns"] == pytest.approx(55)


def test_trim_search_direction():
    text = bench.control_text(1.2, -20, 85)
    trial = text.index("let trial = found + 32")
    keep = text.index("let found = trial", trial)
    assert "if decision" in text[trial:keep]
    assert text.index("let trial = found + 16") > keep


def test_offset_search_direction():
    lines = bench.offset_search("t31", 31)
    narrow = lines.index("  let high = middle")
    assert lines[narrow - 1] == "if decision"
    assert lines[narrow + 2] == "  let low = middle"


def test_narrow_search_falls_back_to_wide():
    lines = bench.offset_search("t32", 32, "offset_t31", bench.NEAR_SPAN, bench.NEAR_HALVINGS)
    assert lines.count("let edge = (low eq lowstart) or (high eq highstart)") == 2
    assert f"let low = 0 - {bench.WIDE_SPAN}" in lines
    assert lines.index("  echo BOUND t32") > lines.index(f"let low = 0 - {bench.WIDE_SPAN}")


def test_search_resolution():
    for span, halvings in ((bench.WIDE_SPAN, bench.WIDE_HALVINGS), (bench.NEAR_SPAN, bench.NEAR_HALVINGS),
                           (bench.END_SPAN, bench.END_HALVINGS), (2 * bench.NEAR_SPAN, bench.NEAR_HALVINGS + 1)):
        assert 2 * span / 2 ** halvings <= 0.02e-3


HOLD = {"trim_word": 30, "offset_trimmed": 0.1e-3, "offset_held": -0.7e-3}
GAINS = {"input_gain_0": 0.8, "input_gain_1": 0.7}


def test_held_figures():
    values = bench.held_figures(bench.parse_log(log_with(HOLD)), [-20.0, 85.0], -20.0, 85.0, GAINS)
    assert values == {"input_gain_trimmed": pytest.approx(0.8), "input_gain": pytest.approx(0.7), "trim_word": 30,
                      "offset_trimmed_mv": pytest.approx(0.125), "offset_held_mv": pytest.approx(1.0),
                      "offset_drift_mv": pytest.approx(-1.125)}


def test_held_figures_take_each_gain_at_its_temperature():
    swapped = {"input_gain_0": 0.7, "input_gain_1": 0.8}
    values = bench.held_figures(bench.parse_log(log_with(HOLD)), [-20.0, 85.0], -20.0, 85.0, swapped)
    assert values["offset_trimmed_mv"] == pytest.approx(0.1 / 0.7)
    assert values["offset_held_mv"] == pytest.approx(0.7 / 0.8)


@pytest.mark.parametrize("gains", [{}, {"input_gain_0": 0.8}, {"input_gain_1": 0.7},
                                   {"input_gain_0": 0.8, "input_gain_1": 0.35}])
def test_held_figures_without_a_good_gain_fail(gains):
    with pytest.raises(bench.BenchError):
        bench.held_figures(bench.parse_log(log_with(HOLD)), [-20.0, 85.0], -20.0, 85.0, gains)


def test_held_figures_across_resumes():
    values = bench.held_figures(bench.parse_log(log_with(HOLD)), [-20.0] * 14 + [85.0] * 12, -20.0, 85.0, GAINS)
    assert values["offset_held_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("temps", [[], [27.0, 85.0], [-20.0, 27.0], [85.0, -20.0], [-20.0, -20.0],
                                   [-20.0, 85.0, -20.0], [-20.0, 85.0, 27.0]])
def test_held_temperature_mismatch_fails(temps):
    with pytest.raises(bench.BenchError):
        bench.held_figures(bench.parse_log(log_with(HOLD)), temps, -20.0, 85.0, GAINS)


def test_analysis_temps():
    text = "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\nRESULT x 1\nDoing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
    assert bench.analysis_temps(text) == [-20.0, 85.0]


def test_missing_result_fails():
    partial = {key: value for key, value in KNOWN.items() if key != "offset_t63"}
    with pytest.raises(bench.BenchError):
        known_figures(partial)


@pytest.mark.parametrize("name", sorted(FLOATING))
def test_missing_floating_result_fails(name):
    partial = {key: value for key, value in FLOATING.items() if key != name}
    with pytest.raises(bench.BenchError):
        known_figures(floating=partial)


def test_floating_word_out_of_range_fails():
    with pytest.raises(bench.BenchError):
        known_figures(floating=dict(FLOATING, trim_word=64))


def test_floating_search_moves_the_plates_against_the_input():
    lines = bench.decide_floating("middle")
    assert "let halfp = -middle / 2" in lines and "let halfn = middle / 2" in lines
    back = lines.index("alter vplatep dc = 0")
    assert lines.index("stop when time > $&platestop") < back < lines.index("stop when time > $&readout")
    assert lines.index("let decision = swing gt 0") > lines.index("stop when time > $&readout")


def test_floating_timing():
    assert bench.FLOAT_SAMPLE < bench.FLOAT_RETURN < bench.FLOAT_FIRE
    assert bench.FLOAT_FIRE + bench.EDGE + bench.SYSTEM_HIGH <= bench.FLOAT_PERIOD + 1e-12
    text = bench.floating_control_text(1.2)
    opening = text.index("alter @vtopen[pulse] = [ $&supply 0")
    assert text.index("let found = trial") < opening < text.index("alter vplatep dc")
    # the trim search holds the top nodes: no plate moves before the switches start to open
    assert "vplatep" not in text[:opening]


def test_half_bit_is_off_for_the_search_and_on_after():
    for text in (bench.floating_control_text(1.2), bench.control_text(1.2, -20, 85)):
        on = text.index("alter vcalibrating dc = 0")
        assert text.count("alter vcalibrating dc = 0") == 1
        assert text.rindex("let found = trial") < on < text.index("let offset_trimmed = offset")
    # the driven deck measures the end points and the carry with the half bit off, and searches no word
    driven = bench.control_text(1.2)
    assert "alter vcalibrating dc = 0" not in driven and "let found = trial" not in driven
    deck = bench.deck_text("h", "n", 1.2)
    assert "vcalibrating calibrating 0 dc {vdd}" in deck and "xinvhalf half calibrating" in deck
    assert "xtrima ia ta5 ta4 ta3 ta2 ta1 ta0 half vddt 0 trim_array" in deck
    assert "xtrimb ib tb5 tb4 tb3 tb2 tb1 tb0 0 vddt 0 trim_array" in deck


def test_late_read_is_when_the_controller_reads():
    early = bench.SEARCH_DELAY + bench.EDGE + bench.SEARCH_HIGH - bench.READ_BEFORE_FALL
    lines = bench.decide("middle")
    held = lines.index(f"  alter @vclock[pulse] = [ $&supply $&supply {bench.SEARCH_DELAY} {bench.EDGE} {bench.EDGE} "
                       f"{bench.SEARCH_HIGH} {bench.SEARCH_PERIOD} ]")
    assert lines[held - 2].startswith("if (abs(swing) lt 0.5 * supply)")
    extra = float(lines[held + 1].split("+")[1])
    late = early + extra - bench.SEARCH_DELAY - bench.EDGE
    assert late == pytest.approx(bench.SYSTEM_HIGH - bench.READ_BEFORE_FALL)
    # the restored clock is still high at the late read and falls within the next period
    phase = (early + extra - bench.SEARCH_DELAY - bench.EDGE) % bench.SEARCH_PERIOD
    assert phase < bench.SEARCH_HIGH
    skipped = int(lines[held + 6].split("+")[1].split("*")[0])
    next_read = early + (skipped + 1) * bench.SEARCH_PERIOD
    assert next_read > early + extra + bench.EDGE + (bench.SEARCH_PERIOD - bench.SEARCH_HIGH)
    assert lines.index("  resume") < lines.index("  " + bench.clock_pulse(bench.SEARCH_HIGH, bench.SEARCH_PERIOD))
    assert lines[-len(bench.read_decision()):] == bench.read_decision()


def test_both_decks_draw_the_same_comparator():
    # ngspice draws mismatch instance by instance, so the devices must come in the same order
    def instances(deck):
        return [line.split()[0] for line in deck.splitlines() if line[:1] == "x"]
    driven = instances(bench.deck_text("h", "n", 1.2))
    floating = instances(bench.floating_deck_text("h", "n", 1.2))
    assert floating[:len(driven)] == driven


def test_floating_deck_has_the_array_and_top_switches():
    deck = bench.floating_deck_text("h", "n", 1.2)
    assert " sar_cdac" in deck and deck.count(" top_switch") == 4
    assert "rinp" not in deck and "ctopp" not in deck


def test_garbled_result_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log(log_with(KNOWN).replace("RESULT trim_word 33", "RESULT trim_word 3x3"))


def test_unfinished_log_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log(log_with(KNOWN, tail=""))


def test_empty_log_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log("")


@pytest.mark.parametrize("marker", ["UNRESOLVED latch", "UNRESOLVED output", "BOUND t31"])
def test_failed_decision_fails(marker):
    with pytest.raises(bench.BenchError):
        bench.parse_log(log_with(KNOWN, tail=f"{marker}\nDONE\n"))


def test_simulator_error_fails():
    text = log_with(KNOWN, tail="doAnalyses: TRAN:  Timestep too small; time = 9.5e-08\nDONE\n")
    with pytest.raises(bench.BenchError):
        bench.parse_log(text)


def test_failed_measure_fails():
    text = log_with(KNOWN, tail=" meas tran latched when v(xcomp.setp)=0.6 rise=1 failed!\nDONE\n")
    with pytest.raises(bench.BenchError):
        bench.parse_log(text)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) != 0
    assert " = " not in capsys.readouterr().out



STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 9.88187e-06\n"


def scripted(monkeypatch, logs):
    ran = []

    def run_deck(directory, name, text):
        ran.append(name)
        return logs[len(ran) - 1]

    monkeypatch.setattr(bench, "run_deck", run_deck)
    return ran


def test_numerical_stop_takes_the_next_setting(monkeypatch, tmp_path):
    ran = scripted(monkeypatch, [log_with(KNOWN, tail=STOPPED + "DONE\n"), log_with(KNOWN)])
    place, setting, text = bench.run_settings(tmp_path, "comparator_trim", lambda setting: "", bench.SETTINGS)
    assert (place, setting.name) == (2, "klu")
    assert ran == ["comparator_trim_sparse", "comparator_trim_klu"]
    assert bench.figures(bench.parse_log(text), FLOATING)["trim_word"] == 34


def test_other_failures_take_no_rerun(monkeypatch, tmp_path):
    ran = scripted(monkeypatch, [log_with(KNOWN, tail="UNRESOLVED latch\nDONE\n"), log_with(KNOWN)])
    place, setting, text = bench.run_settings(tmp_path, "comparator_trim", lambda setting: "", bench.SETTINGS)
    assert place == 1 and len(ran) == 1
    with pytest.raises(bench.BenchError):
        bench.parse_log(text)


def test_every_setting_stopped_fails(monkeypatch, tmp_path):
    ran = scripted(monkeypatch, [log_with(KNOWN, tail=STOPPED)] * len(bench.SETTINGS))
    with pytest.raises(bench.BenchError):
        bench.run_settings(tmp_path, "comparator_trim", lambda setting: "", bench.SETTINGS)
    assert len(ran) == len(bench.SETTINGS)


def test_each_setting_has_its_own_deck():
    decks = {bench.deck_text("h", "n", 1.2, setting) + bench.control_text(1.2, ceiling=setting.ceiling)
             for setting in bench.SETTINGS}
    assert len(decks) == len(bench.SETTINGS)
    assert bench.deck_text("h", "n", 1.2) == bench.deck_text("h", "n", 1.2, bench.SETTINGS[0])


GMIN_WARNINGS = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nNote: Source stepping completed\n"


def test_gmin_stepping_warnings_pass():
    assert bench.parse_log(GMIN_WARNINGS + log_with(KNOWN)) == bench.parse_log(log_with(KNOWN))


SINGULAR_SOLVED = ("Warning: singular matrix:  check node xcomp.sn1\n\nNote: Starting dynamic gmin stepping\n"
                   "Note: Dynamic gmin stepping completed\n")


def test_singular_matrix_solved_by_gmin_stepping_passes():
    assert bench.parse_log(SINGULAR_SOLVED + log_with(KNOWN)) == bench.parse_log(log_with(KNOWN))


@pytest.mark.parametrize("text", [
    "Warning: singular matrix:  check node vcm\n",
    "Warning: singular matrix:  check node vcm\n\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
])
def test_singular_matrix_left_unsolved_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_log(text + log_with(KNOWN))


def test_failed_source_stepping_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log("Warning: source stepping failed\n" + log_with(KNOWN))
