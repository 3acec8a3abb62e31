import math
import os
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import adc_dc  # noqa: E402
import model  # noqa: E402
import model_blocks as blocks  # noqa: E402
from adc_measure import LSB, MeasureError  # noqa: E402

IDEAL = ROOT / "tests/cases/logic_ideal.txt"
UNIT = 1 / 33
WEIGHTS = {"8": 16, "7": 8, "6": 4, "5": 2, "4": 1, "s": 1, "3": 0.5, "2": 0.25, "1": 0.125, "0": 0.0625}


def ideal_gains(cross=0.0):
    """Gains of every bus to (topp, topn): the own side's share, and a fraction of it to the other side."""
    gains = {}
    for side in "pn":
        for bit, units in WEIGHTS.items():
            own, other = units * UNIT, cross * units * UNIT
            gains[f"b{side}{bit}"] = (own, other) if side == "p" else (other, own)
    return gains


# wire loads of the top level on the loaded array

ROUTES = """* wire loads
cwtoppc topp vss 13.4f
cwtopps topp vss 8.96f
cwtopnc topn vss 13.4f
cwbp8 bp8 vss 13.9f
cwlsbp lsbp vss 0.652f
cwlsbn lsbn vss 0.7f
"""


def test_route_loads_of_the_routed_nodes_only():
    lines = blocks.route_loads(ROUTES).splitlines()
    assert lines == ["cwtoppc topp 0 13.4f", "cwtopps topp 0 8.96f", "cwtopnc topn 0 13.4f",
                     "cwlsbp lsbp 0 0.652f", "cwlsbn lsbn 0 0.7f"]


def test_route_loads_of_the_committed_top_level():
    text = blocks.route_loads(blocks.TOP_LEVEL.read_text())
    assert {line.split()[1] for line in text.splitlines()} == set(blocks.ROUTED_NODES)


@pytest.mark.parametrize("text", ["", ROUTES.replace("cwtopnc topn", "cwtopnc topx"), "cwtoppc topp\n"])
def test_route_loads_missing_node_fails(text):
    with pytest.raises(blocks.BlockError, match="no wire load"):
        blocks.route_loads(text)


# input gain of the array

def test_ideal_input_gain_is_32_of_33():
    assert blocks.input_gain(ideal_gains()) == pytest.approx(32 / 33, rel=1e-12)


def test_coupling_to_the_other_side_lowers_the_input_gain():
    assert blocks.input_gain(ideal_gains(cross=0.02)) == pytest.approx(0.98 * 32 / 33, rel=1e-12)


def test_lsb_plates_do_not_count_in_the_input_gain():
    gains = ideal_gains()
    gains["bp3"] = (10.0, 0.0)
    assert blocks.input_gain(gains) == pytest.approx(32 / 33, rel=1e-12)


# input gain with the top nodes held apart

def bias_gain_lines(scale, cross=0.02, differences=blocks.GAIN_DIFFERENCES):
    """BIASGAIN lines of the ideal array with every msb gain scaled, the plates of each side driven together."""
    gains = ideal_gains(cross)
    lines = []
    for difference in differences:
        if difference == 0.0:
            continue
        for side in "pn":
            to_p = sum(gains[f"b{side}{bit}"][0] for bit in blocks.MSB_PLATES) * scale
            to_n = sum(gains[f"b{side}{bit}"][1] for bit in blocks.MSB_PLATES) * scale
            lines.append(f"BIASGAIN {difference:g} {side} {to_p:.12e} {to_n:.12e}")
    return "\n".join(lines) + "\n"


def test_bias_gains_known_answer():
    ratios = blocks.parse_bias_gains(bias_gain_lines(1.004), ideal_gains(0.02))
    assert ratios == pytest.approx([1.004, 1.004, 1.004, 1.0, 1.004, 1.004, 1.004], rel=1e-9)


def test_bias_gains_equal_the_sum_of_single_plates():
    # the grouped run must give what a run of each msb plate alone gave
    assert blocks.parse_bias_gains(bias_gain_lines(1.0), ideal_gains(0.02)) == pytest.approx([1.0] * 7, rel=1e-12)


def test_bias_gains_with_swapped_sides_fail():
    text = bias_gain_lines(1.0).replace(" p ", " x ").replace(" n ", " p ").replace(" x ", " n ")
    with pytest.raises(blocks.BlockError, match="of that at zero"):
        blocks.parse_bias_gains(text, ideal_gains(0.02))


@pytest.mark.parametrize("text", ["", bias_gain_lines(1.0, differences=(-0.9, 0.3)),
                                  bias_gain_lines(1.0).replace("BIASGAIN 0.9 n", "BIASGAIN 0.9 q"),
                                  bias_gain_lines(1.0).replace("BIASGAIN -0.3 p", "BIASGAIN -0.3 p nan"),
                                  bias_gain_lines(1.0).replace("BIASGAIN 0.6 n ", "BIASGAIN 0.6 n x")])
def test_bias_gains_missing_or_garbled_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.parse_bias_gains(text, ideal_gains(0.02))


# top-node capacitance from the ac current

def capacitance_log(reactance_p, reactance_n, tail="DONE\n"):
    return f"CAPACITANCE topp {reactance_p}\nCAPACITANCE topn {reactance_n}\n{tail}"


def test_capacitance_known_answer():
    farads = 1e-12
    reactance = -1 / (2 * math.pi * blocks.FREQUENCY * farads)
    found = blocks.parse_capacitance(capacitance_log(reactance, 2 * reactance))
    assert found["topp"] == pytest.approx(1e-12, rel=1e-9)
    assert found["topn"] == pytest.approx(0.5e-12, rel=1e-9)


@pytest.mark.parametrize("text", [
    capacitance_log(-1.5, -1.5, tail=""),
    "CAPACITANCE topp -1.5\nDONE\n",
    capacitance_log(-1.5, "nan?"),
    capacitance_log(1.5, -1.5),
])
def test_capacitance_bad_logs_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.parse_capacitance(text)


# trim steps from the offsets at words 0, 31 and 32

def test_trim_steps_known_answer():
    steps = blocks.trim_steps(-10e-3, -0.2e-3, 0.1e-3)
    assert steps[:5] == pytest.approx([9.8e-3 * 2 ** bit / 31 for bit in range(5)])
    assert steps[5] == pytest.approx(10.1e-3)
    assert sum(steps[:5]) == pytest.approx(9.8e-3)


def test_trim_steps_keep_a_carry_that_goes_back():
    steps = blocks.trim_steps(-10e-3, 0.3e-3, 0.1e-3)
    assert steps[5] < sum(steps[:5])


def test_parameters_must_be_numbers(tmp_path):
    with pytest.raises(blocks.BlockError, match="offset_t0"):
        blocks.write_parameters(tmp_path / "p.txt", {"input_gain": 0.9, "offset_t0": float("nan")})


# the model's own search result

def test_search_result_known_answer(tmp_path):
    (tmp_path / "ramp.log").write_text("model_record: start\ntrim_word = 37\noffset_trimmed_mv = -0.1234\n")
    assert model.search_result(tmp_path) == {"trim_word": 37, "offset_trimmed_mv": -0.1234}


@pytest.mark.parametrize("text", ["trim_word = 37\n", "trim_word = 37\noffset_trimmed_mv = abc\n", ""])
def test_search_result_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "ramp.log").write_text(text)
    with pytest.raises(model.ModelError):
        model.search_result(tmp_path)


def test_stale_model_fails(tmp_path, monkeypatch):
    binary, source = tmp_path / "model_record", tmp_path / "source.sv"
    binary.write_text("")
    source.write_text("")
    os.utime(binary, (1000, 1000))
    os.utime(source, (2000, 2000))
    monkeypatch.setattr(model, "SIMULATOR", binary)
    monkeypatch.setattr(model, "SOURCES", [source])
    with pytest.raises(model.ModelError, match="older than"):
        model.simulator()


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SIMULATOR", tmp_path / "model_record")
    with pytest.raises(model.ModelError, match="missing"):
        model.simulator()


# the model itself, with the ideal parameters of the logic bench (make model builds it before the tests run)

def test_ideal_model_converts_code_centres_and_leaves_half_an_lsb(tmp_path):
    codes = [3, 31, 200, 511, 512, 777, 992, 1020]
    points = [(code - 512 + 0.5) * LSB for code in codes]
    found, residues = model.convert(tmp_path, "points", points, IDEAL, 1, noiseless=True, residues=True)
    assert list(found) == codes
    assert residues.shape == (len(codes), 10)
    # before the last decision an odd code lies half an lsb above the dac level and an even one below
    expected = [LSB / 2 if code % 2 else -LSB / 2 for code in codes]
    assert residues[:, -1] == pytest.approx(expected, abs=0.01 * LSB)


def test_ideal_model_residue_before_each_decision(tmp_path):
    """Before decision k the residue of an ideal array is the input less the dac level of the k - 1 bits
    decided so far, each bit k worth 2^(9 - k) LSB up or down from the mid-scale of the remaining bits."""
    code = 777
    vid = (code - 512 + 0.5) * LSB
    _, residues = model.convert(tmp_path, "one", [vid], IDEAL, 1, noiseless=True, residues=True)
    level = 0.0
    for step in range(10):
        assert residues[0, step] == pytest.approx(vid - level, abs=0.01 * LSB)
        bit = 9 - step
        if step < 9:
            level += (1 if (code >> bit) & 1 else -1) * 2 ** (bit - 1) * LSB


def test_model_without_parameters_fails(tmp_path):
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(line for line in IDEAL.read_text().splitlines() if not line.startswith("input_gain")))
    with pytest.raises(model.ModelError, match="stopped"):
        model.convert(tmp_path, "points", [0.1], broken, 1)


# transistors against the model on the dc points

def rows(*last):
    """Residue rows that are zero before every decision but the last."""
    return numpy.array([[0.0] * 9 + [value] for value in last])


def test_agreement_known_answer():
    gain = 0.8
    codes = [(0.1, 563, rows(0.5 * LSB * gain)[0]), (-0.3, 358, rows(-0.4 * LSB * gain)[0])]
    worst_code, worst_residue = adc_dc.agreement(codes, [563, 360], [563, 358], rows(0.45 * LSB, -0.4 * LSB), gain)
    assert worst_code == 2
    assert worst_residue == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_worst_in_either_order(order):
    codes = [(0.1, 563, rows(0.0)[0]), (-0.3, 358, rows(0.0)[0])][::order]
    model_codes = [562, 358][::order]
    residues = rows(0.0, -0.3 * LSB)[::order]
    assert adc_dc.agreement(codes, model_codes, [563, 358][::order], residues, 1.0) == (1, pytest.approx(0.3))


def test_agreement_reads_every_decision():
    transistor = numpy.zeros(10)
    model_rows = numpy.zeros((1, 10))
    model_rows[0, 2] = 0.25 * LSB
    assert adc_dc.agreement([(0.1, 563, transistor)], [563], [563], model_rows, 1.0)[1] == pytest.approx(0.25)


@pytest.mark.parametrize("noiseless, compared", [(563, 10), (562, 10), (531, 5), (51, 1)])
def test_agreement_stops_after_the_first_other_decision(noiseless, compared):
    """563 and 531 part at the fifth decision, 563 and 51 at the first: residues beyond are not compared."""
    assert adc_dc.compared_decisions(563, noiseless) == compared
    assert adc_dc.compared_decisions(noiseless, 563) == compared
    transistor = numpy.zeros(10)
    model_rows = numpy.zeros((1, 10))
    model_rows[0, compared - 1] = 0.2 * LSB
    if compared < 10:
        model_rows[0, compared] = 3 * LSB
    assert adc_dc.agreement([(0.1, 563, transistor)], [563], [noiseless], model_rows, 1.0)[1] == pytest.approx(0.2)


@pytest.mark.parametrize("model_codes, noiseless, residues, gain", [
    ([563], [563, 358], rows(0.0, 0.0), 1.0),
    ([563, 358], [563, 358], rows(0.0), 1.0),
    ([563, 358], [563], rows(0.0, 0.0), 1.0),
    ([563, 358], [563, 358], rows(0.0, float("nan")), 1.0),
    ([563, 358], [563, 358], rows(0.0, 0.0)[:, :9], 1.0),
    ([563, 358], [563, 358], rows(0.0, 0.0), 0.0),
])
def test_agreement_garbled_inputs_fail(model_codes, noiseless, residues, gain):
    with pytest.raises(MeasureError):
        adc_dc.agreement([(0.1, 563, rows(0.0)[0]), (-0.3, 358, rows(0.0)[0])], model_codes, noiseless, residues, gain)


# droop of the floating top nodes

def droop_parameters(tmp_path, fraction):
    """The logic bench's ideal parameters with a loss of a fixed fraction of the difference each cycle."""
    lines = []
    for line in IDEAL.read_text().splitlines():
        name, value = line.split()
        if name.startswith("droop_loss_"):
            level = float(dict(entry.split() for entry in IDEAL.read_text().splitlines())[
                name.replace("loss", "difference")])
            value = repr(fraction * level)
        lines.append(f"{name} {value}")
    path = tmp_path / f"droop_{fraction:g}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_residue(vid, fraction):
    """Top-node difference before the last decision, referred to the input, of the ideal array when each clock
    edge after the first decision takes that fraction of the difference before its bit moves. The edge before
    the first decision sees no difference yet, since the plates leave the input on it."""
    weights = [2 ** (bit - 4) / 33 for bit in range(8, 3, -1)] + [2 ** bit / 528 for bit in range(3, -1, -1)]
    difference = 32 / 33 * vid
    decisions = [difference > 0]
    for weight in weights:
        difference -= fraction * difference
        difference += -weight if decisions[-1] else weight
        decisions.append(difference > 0)
    return difference / (32 / 33)


@pytest.mark.parametrize("code", [31, 514, 992])
def test_droop_known_answer(tmp_path, code):
    vid = (code - 512 + 0.5) * LSB
    fraction = 1e-3
    _, residues = model.convert(tmp_path, "droop", [vid], droop_parameters(tmp_path, fraction), 1,
                                noiseless=True, residues=True)
    assert residues[0, -1] == pytest.approx(expected_residue(vid, fraction), abs=0.01 * LSB)
    # large enough to be seen against the residue without droop
    assert abs(expected_residue(vid, fraction) - expected_residue(vid, 0.0)) > 0.1 * LSB


# droop deck of the block runs

def droop_log(rows, tail="DONE\n"):
    return "".join(f"DROOP {level:g} {difference!r} {loss!r}\n" for level, difference, loss in rows) + tail


def measured_rows(gain=0.96):
    return [(level, gain * level, 1e-4 * level) for level in blocks.DROOP_LEVELS]


def test_droop_log_after_gmin_stepping_warnings():
    warnings = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nNote: Source stepping completed\n"
    assert blocks.parse_droop(warnings + droop_log(measured_rows())) == blocks.parse_droop(droop_log(measured_rows()))


def test_droop_known_answer_log():
    found = blocks.parse_droop(droop_log(measured_rows()))
    assert [level for level, _, _ in found] == list(blocks.DROOP_LEVELS)
    assert found[0][1] == pytest.approx(0.96 * blocks.DROOP_LEVELS[0])
    assert found[0][2] == pytest.approx(1e-4 * blocks.DROOP_LEVELS[0])


@pytest.mark.parametrize("text", [
    droop_log(measured_rows(), tail=""),
    droop_log(measured_rows()[:-1]),
    droop_log(measured_rows(gain=0.8)),
    droop_log(measured_rows()).replace("DROOP 0.35", "DROOP 0.35 x"),
    droop_log(measured_rows()) + " meas tran first0 find difference at=1e-06 failed!\n",
])
def test_droop_bad_logs_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.parse_droop(text)


def test_droop_deck_reads_the_last_two_cycles_of_each_level():
    from comparator_trim import SETTINGS
    text = blocks.droop_deck("header", "netlist", 1.2, 0.5, 2.0, SETTINGS[0])
    assert text.count("meas tran first") == len(blocks.DROOP_LEVELS)
    for index in range(len(blocks.DROOP_LEVELS)):
        first = blocks.rise(3 * index + 1) - blocks.READ_LEAD
        last = blocks.rise(3 * index + 3) - blocks.READ_LEAD
        assert blocks.level_step(index) < first
        assert f"meas tran first{index} find difference at={first:.6e}" in text
        assert f"meas tran last{index} find difference at={last:.6e}" in text
    assert "let loss = (first0 - last0) / 2" in text
    # the lsb nodes' top switches and the comparator load the array, and the top nodes float once
    assert "xswlp lsbp vcm enable vdd 0 top_switch" in text
    assert "xcomp topn topp clk outp outn ia ib vdd 0 comparator" in text
    assert text.count("venable") == 1


def test_droop_deck_plates_set_each_level_through_the_gain():
    from comparator_trim import SETTINGS
    text = blocks.droop_deck("header", "netlist", 1.2, 0.5, 2.0, SETTINGS[0])
    plus = text[text.index("vplatep platep 0 pwl(") + 21:].split(")")[0].split()
    levels = [float(value) for value in plus[1::2]]
    # every p plate sits at vcm - level / gain once the plates have moved to each level
    assert levels[-1] == pytest.approx(0.5 - blocks.DROOP_LEVELS[-1] / 2.0)
    assert 0.5 - blocks.DROOP_LEVELS[0] / 2.0 in [pytest.approx(level) for level in levels]


# the array loaded as in the converter

def test_differential_gain_of_the_ideal_array():
    assert blocks.differential_gain(ideal_gains()) == pytest.approx(2 * sum(WEIGHTS.values()) / 33, rel=1e-12)


def test_differential_gain_sign():
    gains = ideal_gains()
    gains["bp8"] = (0.0, 16 * UNIT)
    # bp8 now pulls topn up as it falls, so its 16 units count against the rest
    assert blocks.differential_gain(gains) == pytest.approx((2 * sum(WEIGHTS.values()) - 32) / 33, rel=1e-12)


def test_array_deck_loads_the_top_nodes_as_the_converter():
    text = blocks.array_deck("header", "netlist", 1.2, 0.5)
    assert "xcomp topn topp clk outp outn ia ib vdd 0 comparator" in text
    assert "xtrima ia 0 vdd vdd vdd vdd vdd vdd vdd 0 trim_array" in text
    assert "xtrimb ib vdd 0 0 0 0 0 0 vdd 0 trim_array" in text
    assert text.count("top_switch") == 4
    assert f"ac lin 1 {blocks.FREQUENCY:g}" in text


# offset search of the block runs

def test_offset_search_counts_an_undecided_latch_instead_of_failing():
    text = blocks.offset_control(1.08, "")
    assert "UNRESOLVED" not in text
    assert text.count("let unresolved = unresolved + 1") == 5
    assert "echo RESULT offset_unresolved $&unresolved" in text
    # the bisections still stop on a window edge
    assert "BOUND" in text


def test_offset_search_fails_when_the_read_changes():
    with pytest.raises(blocks.BlockError, match="no longer reads"):
        blocks.counting_unresolved([".control", "let decision = v(outp) gt v(outn)", ".endc"])


def test_droop_log_with_failed_source_stepping_fails():
    with pytest.raises(blocks.BlockError):
        blocks.parse_droop("Warning: source stepping failed\n" + droop_log(measured_rows()))
