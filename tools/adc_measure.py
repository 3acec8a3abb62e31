"""Measurements on shale-split transients: codes, calibration length and power."""

import math
import numbers

import numpy

LSB = 2.0 / 1024
PERIOD = 1.0 / 600e3


class MeasureError(Exception):
    pass


def ideal_code(vid):
    return min(max(math.floor(vid / LSB) + 512, 0), 1023)


def crossings(time, trace, level, rising):
    """Interpolated times at which trace passes level in one direction."""
    time, trace = numpy.asarray(time, float), numpy.asarray(trace, float)
    if time.size < 2 or time.size != trace.size or not numpy.all(numpy.isfinite(trace)):
        raise MeasureError("a trace is empty, ragged or not finite")
    above = trace > level
    index = numpy.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(time, trace, moment, vdd):
    value = numpy.interp(moment, time, trace)
    if 0.2 * vdd < value < 0.8 * vdd:
        raise MeasureError(f"a logic level of {value:.3f} V at {moment * 1e6:.3f} us is neither 0 nor 1")
    return int(value > vdd / 2)


def conversions(waves, vdd):
    """(sampling instant, code) of each done strobe."""
    time = waves["time"]
    found = []
    strobes = crossings(time, waves["v(done)"], vdd / 2, rising=True)
    falls = crossings(time, waves["v(xadc.top_en)"], vdd / 2, rising=False)
    for strobe in strobes:
        # the sampling instant is top_en's fall, ten and a half cycles before done
        earlier = falls[(falls < strobe - 5 * PERIOD) & (falls > strobe - 12 * PERIOD)]
        if earlier.size != 1:
            raise MeasureError(f"done at {strobe * 1e6:.3f} us has {earlier.size} sampling instants in its conversion")
        moment = strobe + PERIOD / 2
        code = sum(level_at(time, waves[f"v(code{bit})"], moment, vdd) << bit for bit in range(10))
        found.append((earlier[0], code))
    if not found:
        raise MeasureError("no done strobe")
    return found


def worst_error(errors):
    if not errors:
        raise MeasureError("no conversion to judge")
    return max(errors)


def worst_point(codes):
    """(input, code, error) of the conversion farthest from its ideal code; the first such on a tie."""
    checked = []
    for pair in codes:
        try:
            vid, code = pair
            vid = float(vid)
        except (TypeError, ValueError):
            raise MeasureError(f"unreadable conversion {pair!r}") from None
        if not math.isfinite(vid) or isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= 1023:
            raise MeasureError(f"unreadable conversion {pair!r}")
        checked.append((vid, code, abs(code - ideal_code(vid))))
    worst_error([error for _, _, error in checked])
    return max(checked, key=lambda entry: entry[2])


def cal_cycles(waves, vdd):
    """Rising clock edges from reset release up to the one that raises cal_done."""
    time = waves["time"]
    release = crossings(time, waves["v(rst_n)"], vdd / 2, rising=True)
    finish = crossings(time, waves["v(cal_done)"], vdd / 2, rising=True)
    if release.size != 1 or finish.size != 1:
        raise MeasureError(f"{release.size} reset releases and {finish.size} rises of cal_done")
    edges = crossings(time, waves["v(clk)"], vdd / 2, rising=True)
    counted = edges[(edges > release[0]) & (edges < finish[0])]
    if counted.size == 0:
        raise MeasureError("cal_done rose before any clock edge")
    return int(counted.size)


def mean_power(waves, vdd, vref, vcm):
    """Mean power over the two conversions that end at the first two done strobes.

    vcm counts at the magnitude of its current, because a real buffer draws on its own
    supply whichever way that current flows."""
    time = waves["time"]
    strobes = crossings(time, waves["v(done)"], vdd / 2, rising=True)
    if strobes.size < 2:
        raise MeasureError(f"{strobes.size} done strobes, two needed for power")
    start, stop = strobes[1] - 24 * PERIOD, strobes[1]
    if start < time[0] or abs(strobes[1] - strobes[0] - 12 * PERIOD) > PERIOD / 4:
        raise MeasureError("the two conversions for power are not back to back")
    window = (time >= start) & (time <= stop)

    def mean(values):
        return numpy.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0])

    # a source's current is positive into its plus node, so the delivered current is its negative
    supply = vdd * mean(-waves["i(vsupply)"])
    reference = vref * mean(-waves["i(vrefsource)"])
    common = vcm * mean(numpy.abs(waves["i(vcmsource)"]))
    return supply + reference + common
