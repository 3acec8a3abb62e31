import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from converter_metrics import (MetricsError, coherent_cycles, histogram_linearity, ideal_codes, is_prime,  # noqa: E402
                               lsb, main, ramp_record, ramp_span, read_codes, sine_record, sndr_db)

LSB = lsb()
IDEAL_SNDR = 6.02 * 10 + 1.76 - 1
AMPLITUDE_CODES = 512 * 10 ** (-1 / 20)


def transitions_from_widths(widths):
    """Inputs at which codes 1 to 1023 begin, for code widths of codes 1 to 1022 in LSB."""
    return (-511 + numpy.concatenate([[0.0], numpy.cumsum(widths)])) * LSB


def transitions_from_errors(errors):
    """Inputs at which codes 1 to 1023 begin, each moved by its error in LSB."""
    return (numpy.arange(1, 1024) - 512 + numpy.asarray(errors)) * LSB


def quantize(vid, transitions):
    return numpy.searchsorted(transitions, vid, side="right")


def triangle(peak_code, height, half_width=20):
    """Transition errors of a triangular INL bump whose top is the upper transition of peak_code."""
    transition = numpy.arange(1, 1024)
    return height * numpy.clip(1 - numpy.abs(transition - (peak_code + 1)) / half_width, 0, None)


# ramp stimulus

def test_ramp_span_steps_and_overdrive():
    start, stop, count = ramp_span(hits_per_code=64, overdrive_lsb=8)
    assert count == 64 * (1024 + 16)
    assert (stop - start) / (count - 1) == pytest.approx(LSB / 64)
    assert start == pytest.approx(-1.0 - 8 * LSB + LSB / 128)
    assert stop == pytest.approx(1.0 + 8 * LSB - LSB / 128)
    values = ramp_record(hits_per_code=64)
    assert values.size == count and values[0] == start and values[-1] == pytest.approx(stop)


def test_ramp_gives_every_ideal_code_its_hits():
    hits = numpy.bincount(ideal_codes(ramp_record(hits_per_code=32)), minlength=1024)
    assert numpy.all(hits[1:-1] == 32)
    assert hits[0] == 32 * 9 and hits[-1] == 32 * 9


# histogram linearity

def test_ideal_quantizer_ramp_is_linear():
    result = histogram_linearity(ideal_codes(ramp_record(hits_per_code=64)))
    assert result["hits_per_code"] == 64
    assert result["dnl_lsb"] < 1e-12 and result["inl_lsb"] < 1e-9
    assert result["code"][0] == 1 and result["code"][-1] == 1022 and result["dnl"].size == 1022


def test_code_twice_as_wide_reads_plus_one():
    widths = numpy.ones(1022)
    widths[500 - 1] = 2.0
    codes = quantize(ramp_record(), transitions_from_widths(widths))
    result = histogram_linearity(codes)
    dnl = dict(zip(result["code"], result["dnl"]))
    assert dnl[500] == pytest.approx(1.0, abs=0.01)
    assert abs(dnl[499]) < 0.01 and abs(dnl[501]) < 0.01
    assert result["dnl_worst"][0] == 500
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.01)


def test_code_half_as_wide_reads_minus_half():
    widths = numpy.ones(1022)
    widths[200 - 1] = 0.5
    result = histogram_linearity(quantize(ramp_record(), transitions_from_widths(widths)))
    code, value = result["dnl_worst"]
    assert code == 200 and value == pytest.approx(-0.5, abs=0.01)
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=0.01)


def test_bowed_transfer_gives_its_inl():
    transition = numpy.arange(1, 1024)
    errors = 0.8 * numpy.sin(math.pi * (transition - 1) / 1022)
    result = histogram_linearity(quantize(ramp_record(), transitions_from_errors(errors)))
    expected = 0.8 * numpy.sin(math.pi * result["code"] / 1022)
    assert numpy.max(numpy.abs(result["inl"] - expected)) < 0.03
    assert result["inl_lsb"] == pytest.approx(0.8, abs=0.03)


@pytest.mark.parametrize("first, second", [((300, 0.5), (700, -0.8)), ((300, -0.8), (700, 0.5)),
                                           ((300, -0.5), (700, 0.8)), ((300, 0.8), (700, -0.5))])
def test_worst_inl_of_either_sign_and_order(first, second):
    errors = triangle(*first) + triangle(*second)
    result = histogram_linearity(quantize(ramp_record(), transitions_from_errors(errors)))
    code, value = max(first, second, key=lambda bump: abs(bump[1]))
    assert result["inl_worst"][0] == code
    assert result["inl_worst"][1] == pytest.approx(value, abs=0.03)
    assert result["inl_lsb"] == pytest.approx(abs(value), abs=0.03)


@pytest.mark.parametrize("first, second", [((300, 0.9), (700, -0.6)), ((300, -0.6), (700, 0.9)),
                                           ((300, -0.9), (700, 0.6)), ((300, 0.6), (700, -0.9))])
def test_worst_dnl_of_either_sign_and_order(first, second):
    widths = numpy.ones(1022)
    for code, error in (first, second):
        widths[code - 1] += error
    result = histogram_linearity(quantize(ramp_record(), transitions_from_widths(widths)))
    code, value = max(first, second, key=lambda bump: abs(bump[1]))
    assert result["dnl_worst"][0] == code
    assert result["dnl_worst"][1] == pytest.approx(value, abs=0.01)
    assert result["dnl_lsb"] == pytest.approx(abs(value), abs=0.01)


def test_default_ramp_leaves_room_for_gain():
    assert ramp_span()[2] == 72 * 1040
    result = histogram_linearity(quantize(ramp_record(), transitions_from_widths(numpy.full(1022, 1 / 1.1))))
    assert result["hits_per_code"] == pytest.approx(72 / 1.1, abs=0.01)
    assert result["dnl_lsb"] < 0.02


def test_too_few_hits_fail():
    codes = ideal_codes(ramp_record(hits_per_code=16))
    with pytest.raises(MetricsError, match="16.00 hits"):
        histogram_linearity(codes)
    assert histogram_linearity(codes, min_hits=16)["dnl_lsb"] < 1e-12


def test_ramp_short_of_an_end_fails():
    vid = ramp_record(hits_per_code=64)
    with pytest.raises(MetricsError, match="code 1023"):
        histogram_linearity(ideal_codes(vid[vid < 0.99]))
    with pytest.raises(MetricsError, match="code 0"):
        histogram_linearity(ideal_codes(vid[vid > -0.99]))


@pytest.mark.parametrize("codes", [[], [0, 5, 1024], [0, -1, 1023], [0.5, 1023], [0, float("nan")], ["12"]])
def test_bad_records_fail(codes):
    with pytest.raises(MetricsError):
        histogram_linearity(codes)


# coherent sine

def test_coherent_cycles_are_prime():
    assert coherent_cycles(4096, 50e3, 1e3) == 83
    assert is_prime(coherent_cycles(4096, 50e3, 1e3))
    assert coherent_cycles(4096, 50e3, 2 * 50e3 / 4096) == 3
    assert coherent_cycles(4096, 50e3, 4 * 50e3 / 4096) == 3
    assert coherent_cycles(4094, 50e3, 23 * 50e3 / 4094) == 19
    with pytest.raises(MetricsError):
        coherent_cycles(4, 50e3, 1e3)


def test_sine_record_level_and_phase():
    values = sine_record(83, 4096, phase=math.pi / 2)
    assert values[0] == pytest.approx(10 ** (-1 / 20))
    assert numpy.max(numpy.abs(values)) == pytest.approx(0.891251, abs=1e-6)
    assert values.size == 4096


@pytest.mark.parametrize("phase", [0.0, 0.4, 2.0])
def test_ideal_quantizer_sndr(phase):
    result = sndr_db(ideal_codes(sine_record(83, 4096, phase)), 83)
    assert result["sndr_db"] == pytest.approx(IDEAL_SNDR, abs=0.3)
    assert result["enob_bits"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)
    assert result["signal_dbfs"] == pytest.approx(-1.0, abs=0.02)
    assert result["dbfs"][83] == pytest.approx(-1.0, abs=0.02)
    assert result["dbfs"].size == 2049 and numpy.argmax(result["dbfs"][1:]) + 1 == 83


@pytest.mark.parametrize("rms_lsb", [1.0, 3.0])
def test_white_noise_sets_sndr(rms_lsb):
    noise = numpy.random.default_rng(7).normal(0.0, rms_lsb * LSB, 4096)
    result = sndr_db(ideal_codes(sine_record(83, 4096, 0.3) + noise), 83)
    expected = 10 * math.log10(AMPLITUDE_CODES**2 / 2 / (rms_lsb**2 + 1 / 12))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("order", [2, 3])
def test_harmonic_counts_against_sndr(order):
    harmonic = 10 ** (-41 / 20) * numpy.sin(2 * math.pi * order * 83 * numpy.arange(4096) / 4096)
    result = sndr_db(ideal_codes(sine_record(83, 4096, 0.3) + harmonic), 83)
    expected = 10 * math.log10(AMPLITUDE_CODES**2 / 2 / ((AMPLITUDE_CODES / 100) ** 2 / 2 + 1 / 12))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("record, cycles, message", [(128, 83, "shorter"), (4096, 82, "coherent"),
                                                     (4096, 2048, "coherent"), (4096, 3001, "coherent"),
                                                     (4096, 0, "coherent"), (4096, 83.5, "whole"),
                                                     (4096, 79, "largest bin is 83")])
def test_sine_records_that_cant_be_judged(record, cycles, message):
    codes = ideal_codes(sine_record(83 if record == 4096 else 37, record))
    with pytest.raises(MetricsError, match=message):
        sndr_db(codes, cycles)


def test_flat_record_fails():
    with pytest.raises(MetricsError):
        sndr_db(numpy.full(4096, 512), 83)


# files and command line

def write_lines(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_read_codes_round_trip(tmp_path):
    path = write_lines(tmp_path / "codes.txt", [0, 17, " 512", 1023])
    assert list(read_codes(path)) == [0, 17, 512, 1023]


@pytest.mark.parametrize("lines, message", [([], "empty"), (["", "  "], "empty"), (["3", "", "4"], "line 2"),
                                            (["12.5"], "line 1"), (["7", "x"], "line 2"), (["0x1f"], "line 1"),
                                            (["1024"], "outside"), (["-1"], "outside")])
def test_bad_files_fail(tmp_path, lines, message):
    path = write_lines(tmp_path / "codes.txt", lines)
    with pytest.raises(MetricsError, match=message):
        read_codes(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MetricsError, match="can't read"):
        read_codes(tmp_path / "nothing.txt")


def test_command_line_ramp(tmp_path, capsys):
    widths = numpy.ones(1022)
    widths[500 - 1] = 1.5
    path = write_lines(tmp_path / "ramp.txt", quantize(ramp_record(), transitions_from_widths(widths)))
    assert main(["ramp", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.5, abs=0.01)
    assert float(printed["inl_lsb"]) == pytest.approx(0.5 * (1 - 500 / 1022.5), abs=0.02)
    assert float(printed["hits_per_code"]) == pytest.approx(72 * 1022.5 / 1022, abs=0.01)


def test_command_line_sine(tmp_path, capsys):
    path = write_lines(tmp_path / "sine.txt", ideal_codes(sine_record(83, 4096, 0.4)))
    assert main(["sine", str(path), "--cycles", "83"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(IDEAL_SNDR, abs=0.3)
    assert float(printed["enob_bits"]) == pytest.approx(9.83, abs=0.05)


def test_command_line_fails_on_bad_input(tmp_path, capsys):
    assert main(["sine", str(tmp_path / "nothing.txt"), "--cycles", "83"]) == 1
    assert main(["ramp", str(write_lines(tmp_path / "garbled.txt", ["5", "five"]))]) == 1
    assert main(["sine", str(write_lines(tmp_path / "short.txt", [5] * 100)), "--cycles", "7"]) == 1
    assert "error:" in capsys.readouterr().err
