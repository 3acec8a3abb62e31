#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import comparator_trim
from comparator_trim import SETTINGS, STDCELLS, numerical_stop

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

TRIM_WORD = 31
DIFFERENTIAL = 0.5e-3
# the converter's own clock, since a decision at slow_cold outlasts the trim search's 225 ns high phase
PERIOD = comparator_trim.SYSTEM_PERIOD
HIGH = comparator_trim.SYSTEM_HIGH
DELAY = comparator_trim.SEARCH_DELAY
EDGE = comparator_trim.EDGE
CYCLES = 3
# a step ceiling while the detector trips: on the converter's clock, steps of up to 10 ns moved fire
# by up to 5 ns from one cycle to the next at tt, and 2 ns held it within 0.02 ns
CEILING = "2n"
# cycle 2 must give the same integration time as cycle 3 within this, or the reset is incomplete
REPEAT_TOLERANCE = 0.02

# The held nodes carry the pair's current at the operating point of the .noise run, which must
# match the transient's mid-integration current, or the held point is not the integrating one
# (a tail cut off by a resolved latch, for instance).
BIAS_TOLERANCE = 0.05

# The white density is read over the decade below 1 / T_int, where the integration's sinc response
# weighs the noise, and it must be flat there. A flicker corner or a gate-capacitance roll-off inside
# that decade fails the run, because sqrt(Sv / (2 T_int)) then no longer holds.
DECADE = 10
POINTS_PER_DECADE = 10
FLATNESS = 0.10
TRANSRESISTANCE = 1e6
FIRE_HOLD = "vholdfire"


class BenchError(Exception):
    pass


def trim_lines(word):
    lines = []
    for bit in range(5, -1, -1):
        level = "{vdd}" if word >> bit & 1 else "0"
        inverse = "0" if word >> bit & 1 else "{vdd}"
        lines += [
            f"vbit{bit} bit{bit} 0 dc {level}",
            f"vinverse{bit} inverse{bit} 0 dc {inverse}",
            f"xinva{bit} ta{bit} inverse{bit} vdd 0 sg13g2_inv_1",
            f"xinvb{bit} tb{bit} bit{bit} vdd 0 sg13g2_inv_1",
        ]
    return lines


def circuit_lines(clock_source):
    bits = " ".join(f"ta{bit}" for bit in range(5, -1, -1))
    complements = " ".join(f"tb{bit}" for bit in range(5, -1, -1))
    return [
        "* supplies",
        "vsup vdd 0 {vdd}",
        "vcomp vddc 0 {vdd}",
        "vtrim vddt 0 {vdd}",
        "vcmsource vcm 0 {vcm}",
        "",
        "* clock",
        clock_source,
        "rclock clocksource clockin 1k",
        "xclock clk clockin vdd 0 sg13g2_buf_2",
        "",
        "* device under test",
        "xcomp inp inn clk outp outn ia ib vddc 0 comparator",
        f"xtrima ia {bits} vddt vddt 0 trim_array",
        f"xtrimb ib {complements} 0 vddt 0 trim_array",
        "xloadp loadp outp vdd 0 sg13g2_inv_1",
        "xloadn loadn outn vdd 0 sg13g2_inv_1",
        "",
        "* trim word",
    ] + trim_lines(TRIM_WORD) + [""]


def include_lines(header, netlist, options=""):
    return [f".include {header}", f".include {netlist}", f".include {STDCELLS}", options, ""]


def transient_deck(header, netlist, vdd, setting=SETTINGS[0]):
    stop = DELAY + CYCLES * PERIOD
    lines = ["comparator_noise: integration time and mid-integration bias of the comparator"]
    lines += include_lines(header, netlist, setting.options)
    lines += circuit_lines(f"vclock clocksource 0 pulse(0 {{vdd}} {DELAY} {EDGE} {EDGE} {HIGH} {PERIOD})")
    lines += [
        "* dac top nodes",
        f"vdiffp drivep vcm dc {DIFFERENTIAL / 2}",
        f"vdiffn driven vcm dc {-DIFFERENTIAL / 2}",
        "rinp drivep inp 1k",
        "rinn driven inn 1k",
        "ctopp inp vcm 0.85p",
        "ctopn inn vcm 0.85p",
        "",
        ".control",
        "set noaskquit",
        f"let halfsupply = {vdd} / 2",
        "save v(clk) v(ia) v(ib) v(xcomp.fire) @n.xcomp.xmina.nsg13_lv_pmos[ids] @n.xcomp.xminb.nsg13_lv_pmos[ids]",
        # The transient starts from zero on every node but the sources' (uic), because on some mismatch
        # samples at slow_cold the operating point failed gmin and source stepping and ngspice's
        # transient operating point then ran for more than ten minutes. The first cycle is not measured.
        comparator_trim.tran(stop, setting.ceiling or CEILING) + " uic",
    ]
    # integration ends when fire switches the latch foot on and the latch starts to regenerate from
    # ia - ib. The detector's own trip, armed falling, comes about 0.6 ns earlier at tt
    for cycle in (CYCLES - 1, CYCLES):
        lines += [
            f"meas tran clock{cycle} when v(clk) = halfsupply rise={cycle}",
            f"meas tran fire{cycle} when v(xcomp.fire) = halfsupply rise={cycle}",
            f"let integration{cycle} = fire{cycle} - clock{cycle}",
            f"echo RESULT integration{cycle} $&integration{cycle}",
        ]
    lines += [
        f"let middle = clock{CYCLES} + integration{CYCLES} / 2",
        "meas tran nodea find v(ia) at=$&middle",
        "meas tran nodeb find v(ib) at=$&middle",
        "meas tran paira find @n.xcomp.xmina.nsg13_lv_pmos[ids] at=$&middle",
        "meas tran pairb find @n.xcomp.xminb.nsg13_lv_pmos[ids] at=$&middle",
    ]
    lines += [f"echo RESULT {name} $&{name}" for name in ("nodea", "nodeb", "paira", "pairb")]
    return "\n".join(lines + ["echo DONE", "quit", ".endc", ".end", ""])


def drive_lines():
    # the input is driven without the 1 kOhm sources, whose noise is not the comparator's. The model
    # adds the sampled kT/C of the top nodes on its own
    return [
        "* differential input",
        f"vdiff d 0 dc {DIFFERENTIAL} ac 1",
        "ep inp vcm d 0 0.5",
        "en inn vcm d 0 -0.5",
        "",
    ]


def readout_lines(held_a, held_b):
    # voltage sources and ccvs are noiseless in ngspice, so the output density is the held current's alone
    return [
        "* held integration nodes",
        f"vholda ia 0 dc {held_a:.6g}",
        f"vholdb ib 0 dc {held_b:.6g}",
        f"hreada reada 0 vholda {TRANSRESISTANCE:g}",
        f"hreadb readb 0 vholdb {TRANSRESISTANCE:g}",
        "",
    ]


def noise_control(band, *probes):
    low, high = band
    probes = (("holda", "i(vholda)"), ("holdb", "i(vholdb)")) + probes
    lines = [".control", "set noaskquit", "op"]
    lines += [f"let {name} = {vector}" for name, vector in probes]
    lines += [f"echo RESULT {name} $&{name}" for name, _ in probes]
    lines += [
        f"noise v(reada, readb) vdiff dec {POINTS_PER_DECADE} {low:g} {high:g}",
        "setplot noise1",
        "let index = 0",
        "while index < length(frequency)",
        "let frequencypoint = frequency[index]",
        "let inputpoint = inoise_spectrum[index]",
        "let outputpoint = onoise_spectrum[index]",
        "echo POINT $&frequencypoint $&inputpoint $&outputpoint",
        "let index = index + 1",
        "end",
        "echo DONE",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return lines


def integration_band(integration):
    return 1 / (DECADE * integration), 1 / integration


def noise_deck(header, netlist, vdd, bias):
    # With the clock held high and ia, ib held below the detector's threshold, the detector's armed
    # node has two stable states, and on some mismatch samples the operating point took the fired
    # one, in which the latch resolves and its ready signal turns the tail off. fire is therefore
    # held low by a source on the comparator's own node, as it is all through integration, so the
    # latch stays precharged and the tail on whatever the sample.
    lines = ["comparator_noise: white input-referred density of the comparator at its mid-integration bias"]
    lines += include_lines(header, netlist)
    lines += circuit_lines("vclock clocksource 0 dc {vdd}")
    lines += drive_lines() + readout_lines(bias["held_a"], bias["held_b"])
    lines += [
        "* integrating state: detector held before it fires",
        f"{FIRE_HOLD} xcomp.fire 0 dc 0",
        ".nodeset v(xcomp.armed)={vdd} v(xcomp.trip)=0 v(xcomp.lp)={vdd} v(xcomp.ln)={vdd}",
        ".nodeset v(xcomp.setp)=0 v(xcomp.setn)=0 v(xcomp.ready)={vdd} v(xcomp.tailg)=0",
        "",
    ]
    probes = [("tailgate", "v(xcomp.tailg)"), ("fire", "v(xcomp.fire)"), ("latchp", "v(xcomp.lp)"),
              ("latchn", "v(xcomp.ln)")]
    return "\n".join(lines + noise_control(integration_band(bias["integration"]), *probes))


def resistor_deck(ohms, band, held=0.2, celsius=27.0):
    """The comparator's readout with a resistor from each input to its held node in place of the pair."""
    lines = [
        "comparator_noise: held-node readout on two resistors of known thermal noise",
        f".temp {celsius:g}",
        "",
        "vcmsource vcm 0 0.5",
        f"rpaira inp ia {ohms:g}",
        f"rpairb inn ib {ohms:g}",
        "",
    ]
    return "\n".join(lines + drive_lines() + readout_lines(held, held) + noise_control(band))


def run_deck(directory, name, text):
    try:
        return comparator_trim.run_deck(Path(directory), name, text)
    except comparator_trim.BenchError as error:
        raise BenchError(str(error)) from None


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"unreadable line: {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"value not finite: {line!r}")
    return value


def parse_log(text):
    """RESULT values by name and POINT rows (frequency, input density, output density)."""
    if "DONE" not in text.split():
        raise BenchError("ngspice stopped before the end of the control block")
    failed = re.search(r"^\s*meas\s+\S+\s+(\S+).*failed", text, re.MULTILINE)
    if failed:
        raise BenchError(f"measure {failed.group(1)} failed")
    # gmin stepping that fails before source stepping finds the operating point is no failure
    if re.search(r"^\s*Error|(?<!gmin stepping )failed|[Ss]ingular|[Tt]imestep too small|aborted", text, re.MULTILINE):
        raise BenchError("ngspice reported an error")
    results = {}
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("RESULT", "POINT"):
            continue
        if fields[0] == "RESULT":
            if len(fields) != 3:
                raise BenchError(f"unreadable line: {line!r}")
            if fields[1] in results:
                raise BenchError(f"result {fields[1]} printed twice")
            results[fields[1]] = number(fields[2], line)
        else:
            if len(fields) != 4:
                raise BenchError(f"unreadable line: {line!r}")
            points.append(tuple(number(field, line) for field in fields[1:]))
    return results, points


def need(results, *names):
    try:
        return comparator_trim.need(results, *names)
    except comparator_trim.BenchError as error:
        raise BenchError(str(error)) from None


def bias_point(results):
    previous, integration, held_a, held_b, pair_a, pair_b = need(
        results, f"integration{CYCLES - 1}", f"integration{CYCLES}", "nodea", "nodeb", "paira", "pairb")
    if not 0 < integration < HIGH:
        raise BenchError(f"integration time {integration:.4g} s outside the clock's high phase")
    if abs(previous - integration) > REPEAT_TOLERANCE * integration:
        raise BenchError(f"integration times of the last two cycles differ: {previous:.4g} s, {integration:.4g} s")
    if pair_a <= 0 or pair_b <= 0:
        raise BenchError(f"pair currents {pair_a:.4g} A and {pair_b:.4g} A are not both positive")
    return {"integration": integration, "held_a": held_a, "held_b": held_b, "pair_current": pair_a + pair_b}


def white_density(points, band, flatness=FLATNESS):
    """Input-referred white density in V/sqrt(Hz): the mean power density over the band."""
    low, high = band
    inside = [density for frequency, density, *_ in points if low * 0.999 <= frequency <= high * 1.001]
    if len(inside) < POINTS_PER_DECADE + 1:
        raise BenchError(f"{len(inside)} noise points between {low:g} and {high:g} Hz")
    if min(inside) <= 0:
        raise BenchError("noise density not positive")
    spread = max(inside) ** 2 / min(inside) ** 2 - 1
    if spread > flatness:
        raise BenchError(f"noise power density not white between {low:g} and {high:g} Hz ({spread:.1%} spread)")
    return math.sqrt(sum(density ** 2 for density in inside) / len(inside))


def noise_per_decision(density, integration):
    """rms input-referred noise of one decision, in volts, from a one-sided density in V/sqrt(Hz)."""
    if density <= 0 or integration <= 0:
        raise BenchError("density and integration time must be positive")
    return density / math.sqrt(2 * integration)


def check_held_point(bias, results, vdd):
    """The held point must be the integrating one: detector not fired, latch precharged, tail on, and the
    held currents those of the transient at mid-integration."""
    current_a, current_b, tail_gate, fire, latch_p, latch_n = need(
        results, "holda", "holdb", "tailgate", "fire", "latchp", "latchn")
    if fire > vdd / 2:
        raise BenchError(f"fire at {fire:.3g} V at the held point: the detector is not held")
    if min(latch_p, latch_n) < vdd / 2:
        raise BenchError(f"latch nodes at {latch_p:.3g} V and {latch_n:.3g} V at the held point: the latch is released")
    if tail_gate > vdd / 2:
        raise BenchError(f"tail gate at {tail_gate:.3g} V at the held point: the tail is off")
    current = current_a + current_b
    if abs(current - bias["pair_current"]) > BIAS_TOLERANCE * bias["pair_current"]:
        raise BenchError(f"held-point pair current {current * 1e6:.4g} uA against "
                         f"{bias['pair_current'] * 1e6:.4g} uA in the transient")


def figures(bias, density):
    sigma = noise_per_decision(density, bias["integration"])
    return {
        "density_nv": density * 1e9,
        "integration_ns": bias["integration"] * 1e9,
        "pair_current_ua": bias["pair_current"] * 1e6,
        "noise_mv": sigma * 1e3,
    }


def measure_bias(directory, header, netlist, vdd, settings=SETTINGS):
    """Bias of the first setting that ngspice does not stop numerically, and that setting's place in SETTINGS."""
    for setting in settings:
        name = f"comparator_noise_tran_{setting.name}"
        text = run_deck(directory, name, transient_deck(header, netlist, vdd, setting))
        if not numerical_stop(text):
            results, _ = parse_log(text)
            return SETTINGS.index(setting) + 1, bias_point(results)
        print(f"comparator_noise: setting {setting.name} stopped with timestep too small, "
              f"see {directory / name}.log", file=sys.stderr)
    raise BenchError("every solver setting stopped with timestep too small")


def estimate(directory, header, netlist, vdd, settings=SETTINGS):
    """Comparator noise per decision, an estimate from .noise, with the solver setting of the transient."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    place, bias = measure_bias(directory, header, netlist, vdd, settings)
    # the noise run has no time steps to stop on, and keeps ngspice's own solver because KLU breaks .noise
    text = run_deck(directory, "comparator_noise_ac", noise_deck(header, netlist, vdd, bias))
    results, points = parse_log(text)
    check_held_point(bias, results, vdd)
    values = figures(bias, white_density(points, integration_band(bias["integration"])))
    values["solver_setting"] = place
    return values


def resistor_density(directory, ohms, band=(3e6, 30e6), celsius=27.0):
    """Input-referred density of the resistor deck in V/sqrt(Hz), which must be 4kT(2R)."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    _, points = parse_log(run_deck(directory, "resistor_noise", resistor_deck(ohms, band, celsius=celsius)))
    return white_density(points, band)


def thermal_density(ohms, celsius=27.0):
    return math.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * ohms)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--setting", choices=[setting.name for setting in SETTINGS],
                        help="run the transient with this solver setting alone, with no rerun")
    options = parser.parse_args(argv)
    settings = [setting for setting in SETTINGS if options.setting in (None, setting.name)]
    try:
        values = estimate(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), settings)
    except (KeyError, ValueError, OSError, BenchError) as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        return 1
    print("comparator_noise: estimate from .noise at the mid-integration bias", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
