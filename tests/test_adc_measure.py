import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from adc_measure import (LSB, PERIOD, MeasureError, cal_cycles, conversions, crossings, ideal_code,  # noqa: E402
                         mean_power, worst_error, worst_point)

VDD = 1.2
STEP = 2e-9


def square(time, edges_up, edges_down):
    trace = numpy.zeros_like(time)
    for up, down in zip(edges_up, edges_down):
        trace[(time >= up) & (time < down)] = VDD
    return trace


def timeline(stop):
    return numpy.arange(0.0, stop, STEP)


def converter(codes, first_done=30 * PERIOD):
    """Waves of a converter that samples at top_en's fall and strobes done 10.5 cycles later."""
    time = timeline(first_done + len(codes) * 12 * PERIOD + 2 * PERIOD)
    waves = {"time": time}
    dones = [first_done + 12 * PERIOD * index for index in range(len(codes))]
    waves["v(done)"] = square(time, dones, [done + PERIOD for done in dones])
    samples = [done - 10.5 * PERIOD for done in dones]
    waves["v(xadc.top_en)"] = square(time, [sample - 1.5 * PERIOD for sample in samples], samples)
    for bit in range(10):
        trace = numpy.zeros_like(time)
        for done, code in zip(dones, codes):
            trace[time >= done] = VDD * ((code >> bit) & 1)
        waves[f"v(code{bit})"] = trace
    return waves, samples


def test_ideal_code_formula():
    assert ideal_code(0.0) == 512
    assert ideal_code(-LSB / 2) == 511
    assert ideal_code(0.9375) == 992
    assert ideal_code(-0.9375) == 32
    assert ideal_code(1.5) == 1023
    assert ideal_code(-1.5) == 0
    assert ideal_code(2.5 * LSB) == 514


def test_crossings_direction_and_interpolation():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    trace = numpy.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, trace, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert crossings(time, trace, 0.25, rising=False) == pytest.approx([1.75])


def test_codes_and_sampling_instants():
    codes = [32, 991, 513, 1023, 0]
    waves, samples = converter(codes)
    found = conversions(waves, VDD)
    assert [code for _, code in found] == codes
    assert [moment for moment, _ in found] == pytest.approx(samples, abs=2 * STEP)


def test_swapped_bit_order_is_seen():
    waves, _ = converter([0b1000000001])
    waves["v(code0)"], waves["v(code9)"] = waves["v(code9)"], waves["v(code0)"] * 0
    assert [code for _, code in conversions(waves, VDD)] == [0b0000000001]


def test_worst_error_in_both_orders():
    assert worst_error([0, 2, 1]) == 2
    assert worst_error([2, 0, 1]) == 2
    with pytest.raises(MeasureError):
        worst_error([])


FULL_SCALE = 480.5 * LSB


@pytest.mark.parametrize("codes", [[(-FULL_SCALE, 31), (0.5 * LSB, 512), (FULL_SCALE, 990)],
                                   [(FULL_SCALE, 990), (0.5 * LSB, 512), (-FULL_SCALE, 31)]])
def test_worst_point_in_both_orders(codes):
    assert worst_point(codes) == (FULL_SCALE, 990, 2)


def test_worst_point_below_its_code():
    assert worst_point([(FULL_SCALE, 992), (-FULL_SCALE, 32)]) == (-FULL_SCALE, 32, 1)


@pytest.mark.parametrize("bad", [(0.5 * LSB,), (0.5 * LSB, None), ("x", 512), (float("nan"), 512),
                                 (0.5 * LSB, 512.5), (0.5 * LSB, 1024), (0.5 * LSB, -1), (0.5 * LSB, True)])
def test_worst_point_of_garbled_input_fails(bad):
    with pytest.raises(MeasureError):
        worst_point([(FULL_SCALE, 992), bad])


def test_worst_point_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst_point([])


def test_missing_strobe_fails():
    waves, _ = converter([5])
    waves["v(done)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        conversions(waves, VDD)


def test_undecided_logic_level_fails():
    waves, _ = converter([5])
    waves["v(code2)"] = numpy.full_like(waves["time"], VDD / 2)
    with pytest.raises(MeasureError):
        conversions(waves, VDD)


def test_calibration_count():
    time = timeline(80 * PERIOD)
    edges = [PERIOD / 2 + index * PERIOD for index in range(80)]
    release = 1.7e-6
    cal = edges[62] + 1e-9
    waves = {"time": time, "v(clk)": square(time, edges, [edge + PERIOD / 2 for edge in edges]),
             "v(rst_n)": square(time, [release], [time[-1] + 1]),
             "v(cal_done)": square(time, [cal], [time[-1] + 1])}
    # edges 2 to 62 follow the release at 1.7 us
    assert cal_cycles(waves, VDD) == 61
    waves["v(cal_done)"] = numpy.zeros_like(time)
    with pytest.raises(MeasureError):
        cal_cycles(waves, VDD)


def test_power_sums_sources_with_signs():
    waves, _ = converter([1, 2, 3])
    time = waves["time"]
    waves["i(vsupply)"] = numpy.full_like(time, -2e-6)
    waves["i(vrefsource)"] = numpy.full_like(time, -1e-6)
    waves["i(vcmsource)"] = numpy.where(numpy.arange(time.size) % 2, 1e-6, -1e-6)
    assert mean_power(waves, VDD, 1.0, 0.5) == pytest.approx(1.2 * 2e-6 + 1.0 * 1e-6 + 0.5 * 1e-6, rel=1e-3)


def test_power_needs_two_strobes():
    waves, _ = converter([1])
    for name in ("i(vsupply)", "i(vrefsource)", "i(vcmsource)"):
        waves[name] = numpy.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        mean_power(waves, VDD, 1.0, 0.5)
