#!/usr/bin/env python3
"""Whole-circuit DC bench of shale-split: reset, calibration and eight DC conversions."""

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from adc_measure import (LSB, MeasureError, cal_cycles, conversions, crossings, ideal_code,  # noqa: E402
                         worst_point)

import adc_power  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_blocks  # noqa: E402

PERIOD = 1.0 / 600e3
EDGE = 5e-9
RESET_RELEASE = 1.7e-6
STEP = "10n"

# At a fast edge a Newton iteration can run away to NaN, because the OSDI device models have no
# voltage limiting, and ngspice then stops with "timestep too small". The conversions deck that
# stops so, and only that, is run again with the next setting (note "Comparator decisions in
# ngspice" in doc/notes). The third adds 0.1 fF from every node to ground, against 26 fF of bridge
# and 0.4 pF or more on each top and LSB node.
SOLVER_SETTINGS = [
    ("klu_1pa", ".option abstol=1e-12 klu"),
    ("klu", ".option abstol=1e-10 klu"),
    ("sparse_cshunt", ".option abstol=1e-10 cshunt=1e-16"),
]
SOLVER_OPTIONS = SOLVER_SETTINGS[0][1]

# Short steps while the comparator decides: a source of breakpoints every 2 ns from 10 ns to 170 ns
# after each clock fall, which holds the decision at every corner (27 ns at fast_hot to 121 ns at
# slow_cold), keeps ngspice's steps there at 2 ns or less. It drives only its own resistor. Without
# it, steps of 4 to 10 ns led into the decisions where ngspice stopped the conversions decks.
WINDOW = (10e-9, 170e-9)
WINDOW_STEP = 2e-9
# without d_cosim ngspice keeps its loose trtol, and the gates then stop it with "timestep too small"
GATE_OPTIONS = ".option trtol=1"
# with the controller on transistors ngspice found no initial time point when the supplies started at
# their full level, so those decks ramp the supplies, references and inputs from zero, reset asserted
RAMP = 200e-9

# the residue is read 10 ns before the comparator clock of the last decision, ten cycles after sampling,
# so that the comparator's kickback is not in it
RESIDUE_LEAD = 10e-9

# code centres; the outer pair, codes 31 and 992 at 0.9385 V, drives the lsb node hardest
POINTS = [(-481 + 0.5) * LSB, (-336 + 0.5) * LSB, (-128 + 0.5) * LSB, (-3 + 0.5) * LSB,
          (2 + 0.5) * LSB, (150 + 0.5) * LSB, (400 + 0.5) * LSB, (480 + 0.5) * LSB]

# The eight points run in two decks side by side, each with its own reset and calibration, so that
# no deck simulates more than 192.5 us (note "Simulation time of the whole circuit" in doc/notes).
# Each deck holds one point of the full-scale pair.
HALVES = {"a": POINTS[0::2], "b": POINTS[1::2]}

# inputs change in the middle of the conversion before the one that samples them
CHANGE_ORIGIN = 92.5e-6
SLOT = 12 * PERIOD

STDCELLS = "{}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PROBES = ["clk", "rst_n", "done", "cal_done", *(f"code{bit}" for bit in range(9, -1, -1)),
          "xadc.top_en", "xadc.topp", "xadc.topn", "xadc.lsbp", "xadc.lsbn"]


def environment(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"adc_dc: {name} is not set")
    return value


def change_times(points=POINTS):
    return [CHANGE_ORIGIN + index * SLOT for index in range(1, len(points))]


def stop_time(points):
    """End of the deck: reset and calibration, then one slot for each point and one more."""
    return CHANGE_ORIGIN + (len(points) + 1) * SLOT


def input_wave(vcm, sign, ramp, points=POINTS):
    levels = [(0.0, vcm + sign * points[0] / 2)]
    for change, before, after in zip(change_times(points), points, points[1:]):
        levels += [(change - EDGE, vcm + sign * before / 2), (change, vcm + sign * after / 2)]
    if ramp:
        levels[0] = (ramp, levels[0][1])
        levels.insert(0, (0.0, 0.0))
    return " ".join(f"{moment:.6e} {level:.6f}" for moment, level in levels)


def source(level, ramp):
    return f"pwl(0 0 {ramp:.6e} {level})" if ramp else f"{level}"


def input_at(moment, points=POINTS):
    value = points[0]
    for change, vid in zip(change_times(points), points[1:]):
        if moment >= change:
            value = vid
    return value


def window_breakpoints(stop):
    """Breakpoint times in the decision window after each fall of the bench clock (at whole periods)."""
    count = round((WINDOW[1] - WINDOW[0]) / WINDOW_STEP)
    times = []
    fall = 1
    while fall * PERIOD < stop:
        times += [moment for moment in (fall * PERIOD + WINDOW[0] + k * WINDOW_STEP for k in range(count + 1))
                  if moment < stop]
        fall += 1
    return times


def window_source(stop):
    corners = [f"{moment:.6e} {1e-3 * (k % 2):g}" for k, moment in enumerate(window_breakpoints(stop))]
    rows = ["+ " + " ".join(corners[k:k + 8]) for k in range(0, len(corners), 8)]
    return "\n".join(["vwindow window 0 pwl(0 0", *rows, "+ )", "rwindow window 0 1meg"])


def deck(controller, stop, data, vdd, vref, vcm, options="", ramp=0.0, solver=SOLVER_OPTIONS, points=POINTS):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    stdcells = STDCELLS.format(environment("PDK_ROOT"))
    vectors = " ".join(f"v({probe})" for probe in PROBES) + " i(vsupply) i(vrefsource) i(vcmsource)"
    loads = "\n".join(f"cload{bit} code{bit} 0 10f" for bit in range(10))
    return f"""* shale-split dc conversions
.include "{header}"
.include "{netlist}"
.include "{stdcells}"
.include "{ROOT}/circuits/shale_split.sp"
.include "{controller}"
{solver}
{options}

* supplies and references through the bench's source resistance
vsupply vdd 0 {source(vdd, ramp)}
vground vss 0 0
vrefsource vref_source 0 {source(vref, ramp)}
rref vref_source vref 1k
vcmsource vcm_source 0 {source(vcm, ramp)}
rcm vcm_source vcm 1k

* differential input, 1 kOhm a side
vinpsource vinp_source 0 pwl({input_wave(vcm, +1, ramp, points)})
rinp vinp_source vinp 1k
vinnsource vinn_source 0 pwl({input_wave(vcm, -1, ramp, points)})
rinn vinn_source vinn 1k

* breakpoints while the comparator decides
{window_source(stop)}

* clock and reset with real edges
vclksource clk_source 0 pulse(0 {vdd} {PERIOD / 2:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rclk clk_source clk 1k
vrstsource rst_source 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + EDGE:.6e} {vdd})
rrst rst_source rst_n 1k

xadc vinp vinn vref vcm clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cal_done vdd vss
+ shale_split

* outputs
{loads}
cdone done 0 10f
ccal cal_done 0 10f

* the converter powers up from zero with reset asserted, because at fast_hot the operating point
* of the gates in d_cosim and the comparator's latch never settles and ngspice repeats it without end
.control
set wr_singlescale
set wr_vecnames
save {vectors}
tran {STEP} {stop:.6e} uic
wrdata {data} {vectors}
.endc
"""


def start(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = open(folder / f"{name}.log", "w")
    return name, time.monotonic(), log, subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(run, folder):
    name, started, log, process = run
    process.wait()
    log.close()
    seconds = time.monotonic() - started
    text = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
              or "simulation(s) aborted" in line]
    if process.returncode != 0 or failed:
        return f"adc_dc: ngspice failed on {name} ({failed[:2] or process.returncode}); see {folder / name}.log"
    print(f"adc_dc: {name} at {os.environ.get('SIGNOFF_CORNER', '?')} took {seconds:.0f} s", file=sys.stderr)
    return None


def stopped_numerically(folder, name):
    return "timestep too small" in (folder / f"{name}.log").read_text(errors="replace").lower()


def convert(controller, folder, vdd, vref, vcm, half):
    """Runs one conversions deck with each solver setting in turn until one is not stopped numerically."""
    points = HALVES[half]
    for place, (setting, options) in enumerate(SOLVER_SETTINGS, 1):
        name = f"conversions_{half}_{setting}"
        text = deck(controller, stop_time(points), folder / f"conversions_{half}.dat", vdd, vref, vcm, solver=options,
                    points=points)
        failure = finish(start(name, text, folder), folder)
        if failure and stopped_numerically(folder, name):
            print(f"adc_dc: setting {setting} stopped with timestep too small, see {folder / name}.log", file=sys.stderr)
            continue
        if not failure:
            print(f"adc_dc: conversions {half} from setting {setting}", file=sys.stderr)
            print(f"solver_setting_{half} = {place}")
        return failure
    return f"adc_dc: every solver setting stopped the conversions {half} with timestep too small"


def convert_all(controller, folder, vdd, vref, vcm):
    """Runs the decks of both halves side by side; the first failure, or None."""
    with ThreadPoolExecutor(len(HALVES)) as pool:
        failures = list(pool.map(lambda half: convert(controller, folder, vdd, vref, vcm, half), HALVES))
    return next((failure for failure in failures if failure), None)


def load(path):
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    table = numpy.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names for {table.shape[1]} columns")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--controller", choices=["cosim", "transistor"], default="cosim")
    parser.add_argument("--power", choices=["yes", "no", "split"], default="yes")
    parser.add_argument("--slice", type=float, default=0.0, help="only time a transient of this many seconds")
    arguments = parser.parse_args()

    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    vcm = float(environment("SIGNOFF_VCM"))
    transistor = str(ROOT / "build/synth/sar_ctrl.sp")
    cosim = str(ROOT / "benches/sar_ctrl_cosim.sp")
    for needed in (transistor, cosim, ROOT / "build/cosim/sar_ctrl.vvp"):
        if not Path(needed).is_file():
            sys.exit(f"adc_dc: {needed} is missing; run make first")

    # the cosim model names its program relative to the run folder
    link = folder / "sar_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/cosim/sar_ctrl.vvp")

    if arguments.slice:
        started = time.monotonic()
        failure = finish(start("slice", deck(transistor, arguments.slice, folder / "slice.dat", vdd, vref, vcm,
                                             GATE_OPTIONS, RAMP), folder), folder)
        if failure:
            sys.exit(failure)
        print(f"slice_seconds = {time.monotonic() - started:.1f}")
        return

    # one-time check that the two power decks add up to the whole circuit (make split-check)
    if arguments.power == "split":
        try:
            whole, parts, logic = adc_power.split_check(
                folder, vdd, vref, vcm, transistor, cosim, environment("SIGNOFF_HEADER"),
                STDCELLS.format(environment("PDK_ROOT")), deck, start, finish, load, stopped_numerically,
                SOLVER_SETTINGS)
        except MeasureError as error:
            sys.exit(f"adc_dc: {error}")
        print(f"split_whole_uw = {whole * 1e6:.4f}")
        print(f"split_conversions_deck_uw = {parts * 1e6:.4f}")
        print(f"split_controller_deck_uw = {logic * 1e6:.4f}")
        print(f"split_difference_pct = {(parts + logic - whole) / whole * 100:.3f}")
        return

    # at tt the controller deck runs beside the conversions; it is the longer of the two and starts first
    power = arguments.power == "yes" and environment("SIGNOFF_CORNER") == "tt"
    if power:
        # the controller deck converts the first two points of half a, whose analog power it completes
        inputs = [input_at(moment, HALVES["a"]) for moment in adc_power.sampling_instants(adc_power.CONVERSIONS)]
        try:
            text = adc_power.controller_deck(environment("SIGNOFF_HEADER"), STDCELLS.format(environment("PDK_ROOT")),
                                             transistor, folder / "controller.dat", vdd, inputs)
        except MeasureError as error:
            sys.exit(f"adc_dc: {error}")
        power_run = start("controller", text, folder)
    # the model's block runs go beside the conversions decks
    blocks = ThreadPoolExecutor(1)
    block_run = blocks.submit(model_blocks.parameters, folder / "model", environment("SIGNOFF_HEADER"),
                              environment("SIGNOFF_NETLIST"), vdd, float(environment("SIGNOFF_TEMP")), vref, vcm)
    controller = transistor if arguments.controller == "transistor" else cosim
    failure = convert_all(controller, folder, vdd, vref, vcm)
    if not failure:
        codes = measure_conversions(folder, vdd)
        failure = codes if isinstance(codes, str) else None
    try:
        parameters, _ = block_run.result()
        if not failure:
            compare_with_model(folder, parameters, codes)
    except (model_blocks.BlockError, model.ModelError, MeasureError, OSError) as error:
        failure = failure or f"adc_dc: model: {error}"
    blocks.shutdown()

    # the power deck is waited for and measured even when the conversions failed
    if power:
        power_failure = finish(power_run, folder)
        if not power_failure:
            try:
                analog, logic = adc_power.power(load(folder / "conversions_a.dat"), load(folder / "controller.dat"),
                                                vdd, vref, vcm, inputs, transistor)
                print(f"adc_dc: analog blocks and buffers {analog * 1e6:.4f} uW, controller cells {logic * 1e6:.4f} uW",
                      file=sys.stderr)
                print(f"power_uw = {(analog + logic) * 1e6:.4f}")
            except MeasureError as error:
                power_failure = f"adc_dc: {error}"
        failure = failure or power_failure
    if failure:
        sys.exit(failure)


def half_figures(waves, vdd, points):
    """(input, code, top-node difference before the last decision) of each clean conversion, calibration
    cycles, and the settled node ranges of one deck."""
    codes = []
    changes = change_times(points)
    for sample, code in conversions(waves, vdd):
        # a conversion whose tracking window holds an input step is not one of the deck's points
        if any(sample - 3 * PERIOD < change <= sample for change in changes):
            continue
        moment = sample + 10 * PERIOD - RESIDUE_LEAD
        difference = numpy.interp(moment, waves["time"], waves["v(xadc.topn)"] - waves["v(xadc.topp)"])
        codes.append((input_at(sample, points), code, difference))
    seen = {vid for vid, _, _ in codes}
    if len(seen) != len(points):
        raise MeasureError(f"{len(seen)} of {len(points)} inputs converted cleanly; the schedule misses the controller's timing")
    settled = waves["time"] > crossings(waves["time"], waves["v(cal_done)"], vdd / 2, rising=True)[0]
    ranges = {node: (waves[f"v(xadc.{node})"][settled].min(), waves[f"v(xadc.{node})"][settled].max())
              for node in ("topp", "topn", "lsbp", "lsbn")}
    return codes, cal_cycles(waves, vdd), ranges


def measure_conversions(folder, vdd):
    """Prints the conversion figures of both decks and returns (input, code, top-node difference) of each
    point, or a failure message."""
    try:
        codes, cycles, ranges = [], [], []
        for half, points in HALVES.items():
            found, counted, spans = half_figures(load(folder / f"conversions_{half}.dat"), vdd, points)
            print(f"adc_dc: conversions {half} calibrated in {counted} cycles", file=sys.stderr)
            codes += found
            cycles.append(counted)
            ranges.append(spans)
        for vid, code, _ in codes:
            print(f"adc_dc: vid {vid:+.6f} V code {code} ideal {ideal_code(vid)}", file=sys.stderr)
        vid, code, error = worst_point([(vid, code) for vid, code, _ in codes])
        print(f"adc_dc: worst point vid {vid:+.6f} V code {code} ideal {ideal_code(vid)}", file=sys.stderr)
        print(f"code_error_lsb = {error}")
        print(f"worst_input_v = {vid:.6f}")
        print(f"cal_cycles = {max(cycles)}")
        for node in ("topp", "topn", "lsbp", "lsbn"):
            print(f"{node}_min_v = {min(spans[node][0] for spans in ranges):.4f}")
            print(f"{node}_max_v = {max(spans[node][1] for spans in ranges):.4f}")
    except MeasureError as error:
        return f"adc_dc: {error}"
    return codes


def agreement(codes, model_codes, model_residues, input_gain):
    """Largest code difference, and largest residue difference in LSB, between the transistors and the model.

    codes holds (input, code, top-node difference before the last decision) of the transistors; their
    difference is referred to the input through the array's input gain, as the model's residues are."""
    if not codes or len(model_codes) != len(codes) or len(model_residues) != len(codes):
        raise MeasureError(f"{len(codes)} transistor points against {len(model_codes)} model codes "
                           f"and {len(model_residues)} model residues")
    if not input_gain > 0:
        raise MeasureError(f"input gain {input_gain} is not positive")
    worst_code, worst_residue = 0, 0.0
    for (vid, code, difference), model_code, residue in zip(codes, model_codes, model_residues):
        transistor_residue = difference / input_gain
        if not (math.isfinite(transistor_residue) and math.isfinite(residue)):
            raise MeasureError(f"a residue at {vid:+.6f} V is not a number")
        print(f"adc_dc: vid {vid:+.6f} V code {code} model {model_code}, residue {transistor_residue * 1e3:+.4f} mV "
              f"model {residue * 1e3:+.4f} mV", file=sys.stderr)
        worst_code = max(worst_code, abs(int(model_code) - int(code)))
        worst_residue = max(worst_residue, abs(residue - transistor_residue) / LSB)
    return worst_code, worst_residue


def compare_with_model(folder, parameters, codes):
    """The model (with noise) and the noise-free model on the same points as the transistors."""
    directory = folder / "model"
    points = [vid for vid, _, _ in codes]
    path = directory / "model_parameters.txt"
    model_blocks.write_parameters(path, parameters)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    noisy = model.convert(directory, "points", points, path, seed)
    _, residues = model.convert(directory, "points_noiseless", points, path, seed, noiseless=True, residues=True)
    worst_code, worst_residue = agreement(codes, noisy, residues, parameters["input_gain"])
    print(f"model_agreement_lsb = {worst_code}")
    print(f"residue_difference_lsb = {worst_residue:.4f}")


if __name__ == "__main__":
    main()
