#!/usr/bin/env python3
"""Histogram linearity and coherent-sine SNDR of shale-split code records."""

import argparse
import math
import re
import sys

import numpy

BITS = 10
FULL_SCALE = 1.0
MIN_HITS = 64
RAMP_HITS = 72
RAMP_OVERDRIVE_LSB = 8
MIN_SINE_RECORD = 256
CODE_LINE = re.compile(r"-?[0-9]+")


class MetricsError(Exception):
    pass


def lsb(bits=BITS, full_scale=FULL_SCALE):
    return 2 * full_scale / 2**bits


def ideal_codes(vid, bits=BITS, full_scale=FULL_SCALE):
    codes = numpy.floor(numpy.asarray(vid, float) / lsb(bits, full_scale)) + 2 ** (bits - 1)
    return numpy.clip(codes, 0, 2**bits - 1).astype(int)


def checked_codes(codes, bits=BITS):
    codes = numpy.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MetricsError("the record is empty")
    if not numpy.issubdtype(codes.dtype, numpy.integer):
        if not numpy.issubdtype(codes.dtype, numpy.floating) or not numpy.all(numpy.isfinite(codes)) \
                or numpy.any(codes != numpy.round(codes)):
            raise MetricsError("the record holds values that are not integer codes")
    codes = codes.astype(numpy.int64)
    outside = numpy.flatnonzero((codes < 0) | (codes > 2**bits - 1))
    if outside.size:
        raise MetricsError(f"code {codes[outside[0]]} at conversion {outside[0]} is outside 0 to {2**bits - 1}")
    return codes


def read_codes(path, bits=BITS):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise MetricsError(f"can't read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MetricsError(f"{path} is not text") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MetricsError(f"{path} is empty")

    codes = []
    for number, line in enumerate(lines, 1):
        if not CODE_LINE.fullmatch(line.strip()):
            raise MetricsError(f"{path} line {number} is not an integer code: {line!r}")
        codes.append(int(line))
    try:
        return checked_codes(codes, bits)
    except MetricsError as error:
        raise MetricsError(f"{path}: {error}") from None


# ramp for the histogram

def ramp_span(hits_per_code=RAMP_HITS, bits=BITS, full_scale=FULL_SCALE, overdrive_lsb=RAMP_OVERDRIVE_LSB):
    """(first input, last input, conversions) of a ramp with hits_per_code samples in every ideal code.

    The ramp runs overdrive_lsb past both ends of the range so that offset and gain errors do not cut
    the first and last inner codes short. Samples sit half a step from the ideal transitions. The
    measured average falls below hits_per_code when the inner codes are narrower than ideal, so the
    default asks for 72, which still gives the 64 that the histogram needs at a gain 12 % above one.
    """
    if hits_per_code < 1 or overdrive_lsb < 1:
        raise MetricsError("the ramp needs at least one hit a code and one LSB of overdrive")
    step = lsb(bits, full_scale) / hits_per_code
    count = int(round((2**bits + 2 * overdrive_lsb) * hits_per_code))
    start = -full_scale - overdrive_lsb * lsb(bits, full_scale) + step / 2
    return start, start + (count - 1) * step, count


def ramp_record(hits_per_code=RAMP_HITS, bits=BITS, full_scale=FULL_SCALE, overdrive_lsb=RAMP_OVERDRIVE_LSB):
    """Differential input of each conversion of the ramp, in volts."""
    return numpy.linspace(*ramp_span(hits_per_code, bits, full_scale, overdrive_lsb))


def histogram_linearity(codes, bits=BITS, min_hits=MIN_HITS):
    """DNL and end-point INL of a uniform ramp, in LSB, over the inner codes 1 to 2^bits - 2.

    DNL[k] = hits[k] / average - 1, with the average taken over the inner codes only. INL[k] is the
    running sum of DNL up to and including code k, which is the error of code k's upper transition
    against the straight line through the first and last transitions.
    """
    codes = checked_codes(codes, bits)
    hits = numpy.bincount(codes, minlength=2**bits)
    if hits[0] == 0 or hits[-1] == 0:
        raise MetricsError(f"the ramp does not reach code {0 if hits[0] == 0 else 2**bits - 1}, so the end codes can't be excluded")

    inner = hits[1:-1]
    average = inner.mean()
    if average < min_hits:
        raise MetricsError(f"{average:.2f} hits a code on average, fewer than the {min_hits} needed")

    dnl = inner / average - 1
    inl = numpy.cumsum(dnl)
    dnl_at = int(numpy.argmax(numpy.abs(dnl)))
    inl_at = int(numpy.argmax(numpy.abs(inl)))
    return {
        "code": numpy.arange(1, 2**bits - 1),
        "dnl": dnl,
        "inl": inl,
        "hits_per_code": average,
        "dnl_lsb": abs(dnl[dnl_at]),
        "inl_lsb": abs(inl[inl_at]),
        "dnl_worst": (dnl_at + 1, dnl[dnl_at]),
        "inl_worst": (inl_at + 1, inl[inl_at]),
    }


# coherent sine

def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_cycles(record, rate, target):
    """Prime number of cycles in the record nearest target * record / rate, the lower one on a tie."""
    wanted = target * record / rate
    candidates = [cycles for cycles in range(1, (record + 1) // 2)
                  if cycles < record / 2 and is_prime(cycles) and math.gcd(cycles, record) == 1]
    if not candidates:
        raise MetricsError(f"a record of {record} has no prime number of cycles below half its length")
    return min(candidates, key=lambda cycles: (abs(cycles - wanted), cycles))


def sine_record(cycles, record, phase=0.0, level_dbfs=-1.0, full_scale=FULL_SCALE):
    """Differential input of each conversion of the coherent sine, in volts."""
    amplitude = full_scale * 10 ** (level_dbfs / 20)
    return amplitude * numpy.sin(2 * math.pi * cycles * numpy.arange(record) / record + phase)


def sndr_db(codes, cycles, bits=BITS):
    """SNDR and ENOB of a coherent record, with no window, and its spectrum in dBFS.

    Every bin from 1 up to Nyquist other than the signal's is counted as noise and distortion. ENOB is
    (SNDR - 1.76) / 6.02 at the level of the record, with no correction to full scale.
    """
    codes = checked_codes(codes, bits)
    record = codes.size
    if record < MIN_SINE_RECORD:
        raise MetricsError(f"a record of {record} conversions is shorter than {MIN_SINE_RECORD}")
    if isinstance(cycles, bool) or not float(cycles).is_integer():
        raise MetricsError(f"{cycles} cycles is not a whole number")
    cycles = int(cycles)
    if not 0 < cycles < record / 2 or math.gcd(cycles, record) != 1:
        raise MetricsError(f"{cycles} cycles in {record} conversions is not coherent: it must be below half the record and coprime with it")

    # one-sided power, the mirror folded into every bin below Nyquist
    spectrum = numpy.fft.rfft(codes.astype(float)) / record
    power = numpy.abs(spectrum) ** 2
    power[1:(record + 1) // 2] *= 2

    bins = power[1:]
    largest = int(numpy.argmax(bins)) + 1
    if largest != cycles or numpy.count_nonzero(bins == bins[cycles - 1]) > 1:
        raise MetricsError(f"the largest bin is {largest}, not the signal's bin {cycles}")
    signal = power[cycles]
    noise = bins.sum() - signal
    if noise <= 0:
        raise MetricsError("the record holds no noise at all, so it is not a quantized sine")

    sndr = 10 * math.log10(signal / noise)
    full_scale_power = (2 ** (bits - 1)) ** 2 / 2
    return {
        "sndr_db": sndr,
        "enob_bits": (sndr - 1.76) / 6.02,
        "bin": numpy.arange(power.size),
        "dbfs": 10 * numpy.log10(numpy.maximum(power, 1e-30) / full_scale_power),
        "signal_dbfs": 10 * math.log10(signal / full_scale_power),
    }


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Converter figures from a file of codes, one a line.")
    commands = parser.add_subparsers(dest="command", required=True)
    ramp = commands.add_parser("ramp", help="histogram DNL and INL of a slow ramp")
    ramp.add_argument("file")
    ramp.add_argument("--bits", type=int, default=BITS)
    ramp.add_argument("--min-hits", type=float, default=MIN_HITS)
    sine = commands.add_parser("sine", help="SNDR and ENOB of a coherent sine")
    sine.add_argument("file")
    sine.add_argument("--cycles", type=int, required=True)
    sine.add_argument("--bits", type=int, default=BITS)
    options = parser.parse_args(argv)

    try:
        codes = read_codes(options.file, options.bits)
        if options.command == "ramp":
            result = histogram_linearity(codes, options.bits, options.min_hits)
            print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
            print(f"inl_lsb = {result['inl_lsb']:.4f}")
            print(f"hits_per_code = {result['hits_per_code']:.2f}")
        else:
            result = sndr_db(codes, options.cycles, options.bits)
            print(f"sndr_db = {result['sndr_db']:.3f}")
            print(f"enob_bits = {result['enob_bits']:.3f}")
    except MetricsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
