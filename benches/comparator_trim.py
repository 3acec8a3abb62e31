#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HALF_LSB = 0.977e-3
# trtol 1, 2 and 3 and steps from 0.2 ns to 10 ns put the tt offset in the same 0.016 mV bin,
# while the default trtol of 7 moves it by 0.25 mV
TIME_STEP = "10n"
TRTOL = 2
# abstol is 10 pA because inp and inn carry only the pair's gate leakage of about 6 pA
ABSTOL = 1e-11


Setting = namedtuple("Setting", "name options ceiling")


# At a fast edge a Newton iteration can run away to NaN, because the OSDI device models have no
# voltage limiting, and ngspice then stops with "timestep too small". Which samples stop changes
# with the solver, so a run that stops so, and only such a run, is repeated with the next setting
# (note "Comparator decisions in ngspice" in doc/notes).
SETTINGS = (
    Setting("sparse", f".option trtol={TRTOL} abstol={ABSTOL:g}", ""),
    Setting("klu", f".option trtol={TRTOL} abstol={ABSTOL:g} klu", ""),
    Setting("klu_ceiling", f".option trtol={TRTOL} abstol={ABSTOL:g} klu", "1n"),
    Setting("sparse_cshunt", f".option trtol={TRTOL} abstol={ABSTOL:g} cshunt=1e-16", ""),
)

# The driven searches run on a 300 ns clock in one continuous transient, stopped at the end of each
# evaluation to read the decision and set the next input. A 60 ns reset settles the inputs behind
# 1 kOhm and 0.85 pF to far below 0.02 mV. The comparator decides within about 130 ns at slow_cold,
# but close to its offset the latch can take longer than the 225 ns high phase, so a decision found
# unresolved there keeps the clock high and is read again when the controller reads it, 15 ns before
# the fall of its 828 ns high phase.
SYSTEM_PERIOD = 1666.67e-9
SYSTEM_HIGH = 828.33e-9
SEARCH_DELAY = 50e-9
SEARCH_HIGH = 225e-9
SEARCH_PERIOD = 300e-9
EDGE = 5e-9
READ_BEFORE_FALL = 15e-9

# wire loads of the top level: the comparator's output 250 um back to the controller, each top node
# 30 um to the comparator and 20 um to its top switch, top_en 250 um past the array
OUTPUT_ROUTE = 64.1e-15
TOP_ROUTE = 22.4e-15
TOP_EN_ROUTE = 64.1e-15

# The floating search converts as the converter does its first decision, one step every two
# cycles: the top switches open 1.25 us after they close, the plates return to vcm one cycle
# after the start and the comparator fires half a cycle later.
FLOAT_PERIOD = 2 * SYSTEM_PERIOD
FLOAT_SAMPLE = 0.75 * SYSTEM_PERIOD
FLOAT_RETURN = SYSTEM_PERIOD
FLOAT_FIRE = 1.5 * SYSTEM_PERIOD

# Offsets are referred to the converter's input through the gain from the msb plates to the
# top-node difference, an .ac of the floating deck's own network with the top switches open and the
# comparator in reset. 1 GOhm holds each top node at vcm for the operating point and is 0.01 % of
# the top node's reactance at 1 MHz; it is raised to 1e18 Ohm before any transient.
GAIN_PATH = 1e9
GAIN_OPEN = 1e18
GAIN_FREQUENCY = 1e6
GAIN_BOUNDS = (0.5, 1.0)

WIDE_SPAN = 16e-3
WIDE_HALVINGS = 11
NEAR_SPAN = 1e-3
NEAR_HALVINGS = 7
END_SPAN = 4e-3
END_HALVINGS = 9

FIGURES = (
    "input_gain",
    "offset_untrimmed_mv",
    "offset_trimmed_mv",
    "trim_word",
    "trim_step_mv",
    "trim_range_mv",
    "carry_step_mv",
    "energy_pj",
    "decision_ns",
)


class BenchError(Exception):
    pass


def deck_head(title, header, netlist, setting):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        setting.options,
        "",
        "* supplies",
        "vsup vdd 0 {vdd}",
        "vcomp vddc 0 {vdd}",
        "vtrim vddt 0 {vdd}",
        "",
    ]


def comparator_lines():
    bits = " ".join(f"ta{bit}" for bit in range(5, -1, -1))
    complements = " ".join(f"tb{bit}" for bit in range(5, -1, -1))
    lines = [
        "* clock",
        "vclock clocksource 0 pulse(0 {vdd} 50n 5n 5n 225n 300n)",
        "rclock clocksource clockin 1k",
        "xclock clk clockin vdd 0 sg13g2_buf_2",
        "",
        "* device under test",
        "xcomp inp inn clk outp outn ia ib vddc 0 comparator",
        f"xtrima ia {bits} half vddt 0 trim_array",
        f"xtrimb ib {complements} 0 vddt 0 trim_array",
        "",
        "* trim word, and the half bit that cal_done turns on",
    ]
    for bit in range(5, -1, -1):
        lines += [
            f"vbit{bit} bit{bit} 0 dc 0",
            f"vinverse{bit} inverse{bit} 0 dc {{vdd}}",
            f"xinva{bit} ta{bit} inverse{bit} vdd 0 sg13g2_inv_1",
            f"xinvb{bit} tb{bit} bit{bit} vdd 0 sg13g2_inv_1",
        ]
    lines += [
        "vcalibrating calibrating 0 dc {vdd}",
        "xinvhalf half calibrating vdd 0 sg13g2_inv_1",
    ]
    lines += [
        "",
        "* controller inputs",
        "* an inv_1 input stands in for the d input of the controller's dfrbpq_1 flop, which has less",
        "* gate area. two dfrbpq_1 cells nearly doubled the run time",
        "xloadp loadp outp vdd 0 sg13g2_inv_1",
        "xloadn loadn outn vdd 0 sg13g2_inv_1",
        f"cwireout outp 0 {OUTPUT_ROUTE:g}",
        "",
    ]
    return lines


def deck_text(header, netlist, vdd, setting=SETTINGS[0]):
    lines = deck_head("comparator_trim: comparator with both trim arrays, offset and trim search",
                      header, netlist, setting)
    lines += [
        "* vcm and the dac top nodes",
        "vcmsource vcm 0 {vcm}",
        "vdiffp drivep vcm dc 0",
        "vdiffn driven vcm dc 0",
        "rinp drivep inp 1k",
        "rinn driven inn 1k",
        "ctopp inp vcm 0.85p",
        "ctopn inn vcm 0.85p",
        "",
    ]
    return "\n".join(lines + comparator_lines())


def floating_deck_text(header, netlist, vdd, setting=SETTINGS[0]):
    plates_p = " ".join(["platep"] * 6)
    plates_n = " ".join(["platen"] * 6)
    lsb_plates = " ".join(["vcm"] * 4)
    # the comparator and its trim come first, in the driven deck's order, so that they take the same
    # mismatch draw in both decks
    lines = deck_head("comparator_float: comparator on the floating top nodes of the array, trim search and offset",
                      header, netlist, setting)
    lines += comparator_lines() + [
        "* vcm through its source resistance",
        "vcmsource vcmsource 0 {vcm}",
        "rvcm vcmsource vcm 1k",
        "",
        "* array, msb plates moved as the input moves them, lsb plates at vcm",
        f"xdac inp inn lsbp lsbn {plates_p} {lsb_plates} {plates_n} {lsb_plates} vcm 0 sar_cdac",
        "vplatep platesourcep vcmsource dc 0 ac 0.5",
        "vplaten platesourcen vcmsource dc 0 ac 0.5 180",
        "rplatep platesourcep platep 1k",
        "rplaten platesourcen platen 1k",
        f"cwirep inp 0 {TOP_ROUTE:g}",
        f"cwiren inn 0 {TOP_ROUTE:g}",
        "",
        "* top switches on both top nodes and both lsb nodes, top_en through its kit buffer",
        "vtopen topensource 0 pulse({vdd} {vdd} 0 5n 5n 1 2)",
        "rtopen topensource topenin 1k",
        "xtopen topen topenin vdd 0 sg13g2_buf_4",
        f"cwiretop topen 0 {TOP_EN_ROUTE:g}",
        "xswitchp inp vcm topen vdd 0 top_switch",
        "xswitchn inn vcm topen vdd 0 top_switch",
        "xswitchlp lsbp vcm topen vdd 0 top_switch",
        "xswitchln lsbn vcm topen vdd 0 top_switch",
        "",
        "* dc paths of the top nodes for the gain's operating point, opened before the transient",
        f"rgainp inp vcm {GAIN_PATH:g}",
        f"rgainn inn vcm {GAIN_PATH:g}",
        f"rgainlp lsbp vcm {GAIN_PATH:g}",
        f"rgainln lsbn vcm {GAIN_PATH:g}",
        f".nodeset v(outp)=0 v(outn)={vdd:g}",
        "",
    ]
    return "\n".join(lines)


def gain_lines(label="input_gain"):
    return [
        "alter @vtopen[pulse] = [ 0 0 0 5n 5n 1 2 ]",
        f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
        "let gain = real(v(inp) - v(inn))",
        f"echo RESULT {label} $&gain",
        "destroy $curplot",
        f"alter rgainp = {GAIN_OPEN:g}",
        f"alter rgainn = {GAIN_OPEN:g}",
        f"alter rgainlp = {GAIN_OPEN:g}",
        f"alter rgainln = {GAIN_OPEN:g}",
        "alter @vtopen[pulse] = [ $&supply $&supply 0 5n 5n 1 2 ]",
    ]


def calibrated():
    return ["alter vcalibrating dc = 0"]


def clock_pulse(high, period):
    return f"alter @vclock[pulse] = [ 0 $&supply {SEARCH_DELAY} {EDGE} {EDGE} {high} {period} ]"


def set_word(word_vector):
    lines = [f"let rest = {word_vector}"]
    for bit in range(5, -1, -1):
        lines += [
            f"let level = floor(rest / {2 ** bit})",
            f"let rest = rest - {2 ** bit} * level",
            "let level = level * supply",
            "let inverse = supply - level",
            f"alter vbit{bit} dc = $&level",
            f"alter vinverse{bit} dc = $&inverse",
        ]
    return lines


def set_input(input_vector):
    return [
        f"let halfp = {input_vector} / 2",
        f"let halfn = -{input_vector} / 2",
        "alter vdiffp dc = $&halfp",
        "alter vdiffn dc = $&halfn",
    ]


def next_cycle():
    return [
        "let readout = readout + cycle",
        "delete all",
        "stop when time > $&readout",
        "resume",
    ]


# output swing and latch split at the last time point, and whether either leaves the decision open
LATCH_STATE = [
    "let last = length(time) - 1",
    "let swing = v(outp)[last] - v(outn)[last]",
    "let split = v(xcomp.ln)[last] - v(xcomp.lp)[last]",
]
UNRESOLVED = "(abs(swing) lt 0.5 * supply) or (abs(split) lt 0.5 * supply) or (((split gt 0) eq (swing gt 0)) eq 0)"


def read_decision():
    # the latch nodes are checked as well as the outputs, because the sr latch would
    # otherwise pass on the previous decision when the latch failed to resolve
    return LATCH_STATE + [
        "let decision = swing gt 0",
        "let agree = (split gt 0) eq decision",
        "if abs(swing) lt 0.5 * supply",
        "  echo UNRESOLVED output",
        "end",
        "if abs(split) lt 0.5 * supply",
        "  echo UNRESOLVED latch",
        "end",
        "if agree eq 0",
        "  echo UNRESOLVED sign",
        "end",
    ]


def held_late():
    """Clock held high up to the controller's read when the latch is unresolved at the early read. Only the
    low level of the pulse changes, so the rising edges stay where they were. The clock falls with its own
    edge 12 ns after the late read, and the next search cycle starts on the rise after that."""
    extra = SYSTEM_HIGH - SEARCH_HIGH
    skipped = math.ceil((extra + READ_BEFORE_FALL) / SEARCH_PERIOD)
    return LATCH_STATE + [
        f"if {UNRESOLVED}",
        "  echo LATE READ",
        f"  alter @vclock[pulse] = [ $&supply $&supply {SEARCH_DELAY} {EDGE} {EDGE} {SEARCH_HIGH} {SEARCH_PERIOD} ]",
        f"  let late = readout + {extra:.6g}",
        "  delete all",
        "  stop when time > $&late",
        "  resume",
        "  " + clock_pulse(SEARCH_HIGH, SEARCH_PERIOD),
        f"  let readout = readout + {skipped - 1} * cycle",
        "end",
    ]


def decide(input_vector):
    return set_input(input_vector) + next_cycle() + held_late() + read_decision()


def decide_held():
    return next_cycle() + read_decision()


def decide_floating(input_vector):
    # the plates track minus half the input on the p side, so that the difference at the
    # comparator has the sign of the input once they return to vcm
    return [
        f"let halfp = -{input_vector} / 2",
        f"let halfn = {input_vector} / 2",
        "alter vplatep dc = $&halfp",
        "alter vplaten dc = $&halfn",
        "delete all",
        "stop when time > $&platestop",
        "resume",
        "alter vplatep dc = 0",
        "alter vplaten dc = 0",
        "delete all",
        "stop when time > $&readout",
        "resume",
    ] + read_decision() + [
        "let platestop = platestop + cycle",
        "let readout = readout + cycle",
    ]


def bisection(center, span, halvings, decide_with=decide):
    return [
        f"let low = {center} - {span}",
        f"let high = {center} + {span}",
        "let lowstart = low",
        "let highstart = high",
        "let step = 0",
        f"while step lt {halvings}",
        "let middle = (low + high) / 2",
    ] + decide_with("middle") + [
        "if decision",
        "  let high = middle",
        "else",
        "  let low = middle",
        "end",
        "let step = step + 1",
        "end",
        "let edge = (low eq lowstart) or (high eq highstart)",
    ]


def offset_search(label, word, center="0", span=WIDE_SPAN, halvings=WIDE_HALVINGS, decide_with=decide):
    lines = [f"let word = {word}"] + set_word("word")
    lines += bisection(center, span, halvings, decide_with)
    if span != WIDE_SPAN:
        # a narrow window that missed falls back to the wide one
        lines += ["if edge"] + bisection("0", WIDE_SPAN, WIDE_HALVINGS, decide_with) + ["end"]
    lines += [
        "if edge",
        f"  echo BOUND {label}",
        "end",
        "let offset = (low + high) / 2",
        f"let offset_{label} = offset",
        f"echo RESULT offset_{label} $&offset",
    ]
    return lines


def trim_search(held=False):
    lines = ["let found = 0"]
    for bit in range(5, -1, -1):
        lines += [f"let trial = found + {2 ** bit}"] + set_word("trial")
        lines += decide_held() if held else ["let zero = 0"] + decide("zero")
        lines += ["if decision", "  let found = trial", "end"]
    lines += ["echo RESULT trim_word $&found"]
    return lines


def search_start(temp=None, ceiling=""):
    lines = [f"option temp = {temp}"] if temp is not None else []
    return lines + [
        clock_pulse(SEARCH_HIGH, SEARCH_PERIOD),
        f"let cycle = {SEARCH_PERIOD}",
        f"let readout = {SEARCH_DELAY + EDGE + SEARCH_HIGH - READ_BEFORE_FALL}",
        "save v(outp) v(outn) v(xcomp.lp) v(xcomp.ln)",
        "stop when time > $&readout",
        tran(1, ceiling),
    ]


def search_end(*kept):
    lines = ["delete all", "set run = $curplot", "setplot const"]
    lines += [f"let {name} = {{$run}}.{name}" for name in kept]
    return lines + ["destroy $run"]


def tran(stop, ceiling):
    return f"tran {TIME_STEP} {stop} 0 {ceiling}" if ceiling else f"tran {TIME_STEP} {stop}"


def timed_cycles(ceiling=""):
    # one cycle at +0.5 lsb from the offset at word 31, then one at -0.5 lsb on the system clock;
    # the second cycle, reset phase included, gives the energy of a decision that toggles the outputs
    first_readout = SEARCH_DELAY + EDGE + SYSTEM_HIGH - READ_BEFORE_FALL
    first_fall = SEARCH_DELAY + EDGE + SYSTEM_HIGH
    second_fall = first_fall + SYSTEM_PERIOD
    return [
        clock_pulse(SYSTEM_HIGH, SYSTEM_PERIOD),
    ] + set_word("31") + [
        f"let plus = offset_t31 + {HALF_LSB}",
        f"let minus = offset_t31 - {HALF_LSB}",
    ] + set_input("plus") + [
        "save v(clk) v(xcomp.setp) v(xcomp.setn) vcomp#branch",
        f"stop when time > {first_readout}",
        tran(second_fall + 20e-9, ceiling),
    ] + set_input("minus") + [
        "delete all",
        "resume",
        "meas tran rise_plus when v(clk) = halfsupply rise=1",
        "meas tran set_plus when v(xcomp.setp) = halfsupply rise=1",
        "meas tran rise_minus when v(clk) = halfsupply rise=2",
        "meas tran set_minus when v(xcomp.setn) = halfsupply rise=1",
        f"meas tran charge integ i(vcomp) from={first_fall} to={second_fall}",
        "let delay_plus = set_plus - rise_plus",
        "let delay_minus = set_minus - rise_minus",
        "let energy = -charge * supply",
        "echo RESULT delay_plus $&delay_plus",
        "echo RESULT delay_minus $&delay_minus",
        "echo RESULT energy $&energy",
    ]


def control_text(vdd, trim_temp=None, hold_temp=None, ceiling=""):
    lines = [
        ".control",
        "set noaskquit",
        f"let supply = {vdd}",
        "let halfsupply = supply / 2",
    ]
    if trim_temp is not None:
        lines += search_start(trim_temp, ceiling) + trim_search() + calibrated()
        lines += offset_search("trimmed", "found", "0", NEAR_SPAN, NEAR_HALVINGS) + search_end("found")
        lines += search_start(hold_temp, ceiling) + offset_search("held", "found") + search_end()
    else:
        # the end points and the carry are taken with the half bit off, as the search sees them
        lines += search_start(ceiling=ceiling) + offset_search("t31", 31)
        lines += offset_search("t32", 32, "offset_t31", NEAR_SPAN, NEAR_HALVINGS)
        lines += ["let stride = 31 * (offset_t32 - offset_t31)"]
        lines += offset_search("t0", 0, "offset_t31 - stride", END_SPAN, END_HALVINGS)
        lines += ["let stride = (offset_t31 - offset_t0) * 32 / 31"]
        lines += offset_search("t63", 63, "offset_t31 + stride", NEAR_SPAN * 2, NEAR_HALVINGS + 1)
        lines += search_end("offset_t31") + timed_cycles(ceiling)
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def floating_control_text(vdd, ceiling=""):
    """Trim search with the top nodes held at vcm through the top switches, at the system clock as in
    calibration, then the offset with the word found, the top nodes floating as in a conversion."""
    first_readout = SEARCH_DELAY + EDGE + SYSTEM_HIGH - READ_BEFORE_FALL
    float_readout = FLOAT_FIRE + EDGE + SYSTEM_HIGH - READ_BEFORE_FALL
    open_width = FLOAT_PERIOD - FLOAT_SAMPLE - 2 * EDGE
    lines = [
        ".control",
        "set noaskquit",
        f"let supply = {vdd}",
        "let halfsupply = supply / 2",
    ] + gain_lines() + [
        "",
        clock_pulse(SYSTEM_HIGH, SYSTEM_PERIOD),
        f"let cycle = {SYSTEM_PERIOD}",
        f"let readout = {first_readout}",
        "save v(outp) v(outn) v(xcomp.lp) v(xcomp.ln)",
        "stop when time > $&readout",
        tran(1, ceiling),
    ] + trim_search(held=True) + search_end("found") + calibrated() + [
        "",
        f"alter @vtopen[pulse] = [ $&supply 0 {FLOAT_SAMPLE} {EDGE} {EDGE} {open_width} {FLOAT_PERIOD} ]",
        f"alter @vclock[pulse] = [ 0 $&supply {FLOAT_FIRE} {EDGE} {EDGE} {SYSTEM_HIGH} {FLOAT_PERIOD} ]",
        f"let cycle = {FLOAT_PERIOD}",
        f"let platestop = {FLOAT_RETURN}",
        f"let readout = {float_readout}",
    ] + set_word("found") + [
        "save v(outp) v(outn) v(xcomp.lp) v(xcomp.ln)",
        "stop when time > 1n",
        tran(1, ceiling),
    ] + offset_search("trimmed", "found", "0", NEAR_SPAN, NEAR_HALVINGS, decide_floating)
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def gain_control_text(vdd, temps):
    """Input gain alone, on the floating deck, at each temperature in turn."""
    lines = [".control", "set noaskquit", f"let supply = {vdd}"]
    for index, temp in enumerate(temps):
        lines += [f"option temp = {temp}"]
        lines += [f"alter {name} = {GAIN_PATH:g}" for name in ("rgainp", "rgainn", "rgainlp", "rgainln")]
        lines += gain_lines(f"input_gain_{index}")
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def checked_gain(gain):
    low, high = GAIN_BOUNDS
    if not low < gain < high:
        raise BenchError(f"input gain {gain:g} outside {low:g} to {high:g}")
    return gain


def analysis_temps(text):
    return [float(value) for value in re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.MULTILINE)]


# a floating node (the sr latch's stack, or vcm behind its source resistance) can leave the first
# matrix of an operating point singular
RECOVERED_SINGULAR = re.compile(r"^Warning: singular matrix: +check node \S+\n\s*\nNote: Starting dynamic gmin stepping\n"
                                r"Note: Dynamic gmin stepping completed\n", re.MULTILINE)


def parse_log(text):
    if "DONE" not in text.split():
        raise BenchError("ngspice stopped before the end of the control block")
    # an aborted transient leaves stale decisions behind, so the simulator's own error is named first
    # gmin stepping that fails before source stepping finds the operating point is no failure, and
    # neither is a singular matrix at the start of an operating point that gmin stepping then solves
    text = RECOVERED_SINGULAR.sub("", text)
    if re.search(r"^\s*Error|(?<!gmin stepping )failed|[Ss]ingular|[Tt]imestep too small|aborted", text, re.MULTILINE):
        raise BenchError("ngspice reported an error")
    for marker in ("UNRESOLVED", "BOUND"):
        if re.search(rf"^{marker}\b", text, re.MULTILINE):
            raise BenchError(f"comparator decision failed ({marker.lower()})")
    results = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"unreadable result line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"unreadable result line: {line!r}") from None
        if fields[1] in results:
            raise BenchError(f"result {fields[1]} printed twice")
        results[fields[1]] = value
    return results


def need(results, *names):
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError("missing results: " + ", ".join(missing))
    return [results[name] for name in names]


def checked_word(word):
    if word != int(word) or not 0 <= word <= 63:
        raise BenchError(f"trim word {word} out of range")
    return int(word)


def figures(results, floating):
    """Figures of the driven deck, with the gain, trim word and trimmed offset of the floating deck.
    Offsets are at the converter's input; the floating deck's is so already."""
    low, below, above, high = need(results, "offset_t0", "offset_t31", "offset_t32", "offset_t63")
    delay_plus, delay_minus, energy = need(results, "delay_plus", "delay_minus", "energy")
    gain, word, trimmed = need(floating, "input_gain", "trim_word", "offset_trimmed")
    gain = checked_gain(gain)
    return {
        "input_gain": gain,
        "offset_untrimmed_mv": abs(below + above) / 2 / gain * 1e3,
        "offset_trimmed_mv": abs(trimmed) * 1e3,
        "trim_word": checked_word(word),
        # step, range and carry stay at the comparator's pins
        "trim_step_mv": (high - low) / 63 * 1e3,
        "trim_range_mv": (high - low) / 2 * 1e3,
        "carry_step_mv": (above - below) * 1e3,
        "energy_pj": energy * 1e12,
        "decision_ns": max(delay_plus, delay_minus) * 1e9,
    }


def held_figures(results, temps, trim_temp, hold_temp, gains):
    # ngspice prints the temperature at every start and resume, which shows that the word was
    # really found at one temperature and measured at the other
    switch = next((index for index, temp in enumerate(temps) if abs(temp - trim_temp) > 1e-6), len(temps))
    if switch == 0 or switch == len(temps) or any(abs(temp - hold_temp) > 1e-6 for temp in temps[switch:]):
        raise BenchError(f"analysis temperatures {temps} do not match {trim_temp} and {hold_temp}")
    word, trimmed, held = need(results, "trim_word", "offset_trimmed", "offset_held")
    trimmed_gain, held_gain = (checked_gain(gain) for gain in need(gains, "input_gain_0", "input_gain_1"))
    trimmed, held = trimmed / trimmed_gain, held / held_gain
    return {
        "input_gain_trimmed": trimmed_gain,
        "input_gain": held_gain,
        "trim_word": checked_word(word),
        "offset_trimmed_mv": abs(trimmed) * 1e3,
        "offset_held_mv": abs(held) * 1e3,
        # signed: how far the offset moved with the word held, from one temperature to the other
        "offset_drift_mv": (held - trimmed) * 1e3,
    }


def numerical_stop(text):
    return re.search(r"[Tt]imestep too small", text) is not None


def run_deck(directory, name, text):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                 stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if process.returncode != 0 and not numerical_stop(text):
        raise BenchError(f"ngspice exited with {process.returncode}, see {log}")
    return text


def run_settings(directory, name, deck_for, settings):
    """Log of the first setting that ngspice does not stop numerically, and its place in SETTINGS."""
    for setting in settings:
        text = run_deck(directory, f"{name}_{setting.name}", deck_for(setting))
        if not numerical_stop(text):
            return SETTINGS.index(setting) + 1, setting, text
        print(f"comparator_trim: setting {setting.name} stopped with timestep too small, "
              f"see {directory / name}_{setting.name}.log", file=sys.stderr)
    raise BenchError("every solver setting stopped with timestep too small")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--hold-from", type=float, metavar="CELSIUS",
                        help="trim at this temperature, then measure at the corner's own with the word held")
    parser.add_argument("--setting", choices=[setting.name for setting in SETTINGS],
                        help="run this solver setting alone, with no rerun")
    options = parser.parse_args(argv)
    settings = [setting for setting in SETTINGS if options.setting in (None, setting.name)]
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        directory.mkdir(parents=True, exist_ok=True)
        header, netlist = os.path.abspath(header), os.path.abspath(netlist)
        if options.hold_from is None:
            def deck_for(setting):
                return deck_text(header, netlist, vdd, setting) + control_text(vdd, ceiling=setting.ceiling)
            place, setting, log = run_settings(directory, "comparator_trim", deck_for, settings)
            driven = parse_log(log)

            def floating_deck_for(setting):
                return floating_deck_text(header, netlist, vdd, setting) + floating_control_text(vdd, setting.ceiling)
            floating_place, floating_setting, log = run_settings(directory, "comparator_float", floating_deck_for,
                                                                 settings)
            values = figures(driven, parse_log(log))
            values["solver_setting_floating"] = floating_place
        else:
            def deck_for(setting):
                control = control_text(vdd, options.hold_from, temp, setting.ceiling)
                return deck_text(header, netlist, vdd, setting) + control
            place, setting, log = run_settings(directory, "comparator_hold", deck_for, settings)
            gain_deck = floating_deck_text(header, netlist, vdd) + gain_control_text(vdd, [options.hold_from, temp])
            gains = parse_log(run_deck(directory, "comparator_gain", gain_deck))
            values = held_figures(parse_log(log), analysis_temps(log), options.hold_from, temp, gains)
    except (KeyError, ValueError, OSError, BenchError) as error:
        print(f"comparator_trim: {error}", file=sys.stderr)
        return 1
    print(f"comparator_trim: figures from setting {setting.name}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"solver_setting = {place}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
