#!/usr/bin/env python3
"""Whole-circuit DC bench of shale-split: reset, calibration and eight DC conversions."""

import argparse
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

# The controller deck stops the same way at some clock edges of the synthesised cells. It starts with
# ngspice's own settings and, only after such a stop, runs again with the node shunts; abstol 1 pA
# with KLU took over 38 minutes for its first 25 us.
CONTROLLER_SETTINGS = [
    ("default", ""),
    SOLVER_SETTINGS[2],
]

# Short steps while the comparator decides: a source of breakpoints every 4 ns from 10 ns to 210 ns
# after each clock fall, which holds the decision and the hold of ia and ib after it at every corner
# (32 ns at fast_hot to 120 ns at slow_cold) with margin, keeps ngspice's steps there at 2 ns or less.
# ngspice cuts its step to a tenth of the spacing after each breakpoint, so a 2 ns spacing cost twice
# the time points for steps of 1 ns or less. The source drives only its own resistor. Without it, steps of 4 to 10 ns led into the decisions where
# ngspice stopped the conversions decks. Elsewhere the step may grow to CEILING, since between the
# settling of the plates and the next clock edge no node moves faster than the leakage of the top nodes.
# A 50 ns ceiling stopped the first setting at slow_cold with timestep too small at vref, at the last
# decision of a conversion; 25 ns completed the first setting at every corner and costs about 3 % more.
WINDOW = (10e-9, 210e-9)
WINDOW_STEP = 4e-9
CEILING = "25n"
# without d_cosim ngspice keeps its loose trtol, and the gates then stop it with "timestep too small"
GATE_OPTIONS = ".option trtol=1"
# with the controller on transistors ngspice found no initial time point when the supplies started at
# their full level, so those decks ramp the supplies, references and inputs from zero, reset asserted
RAMP = 200e-9

# the residue is read 10 ns before the comparator clock of the last decision, ten cycles after sampling,
# so that the comparator's kickback is not in it
RESIDUE_LEAD = 10e-9

# Code centres, in the order converted. The full-scale pair (codes 31 and 992, 0.9385 V) follows
# one another, so that any memory of the top nodes across a full-scale step shows in the second's
# residues, and the outer pair drives the lsb node hardest.
POINTS = [(-128 + 0.5) * LSB, (150 + 0.5) * LSB, (-336 + 0.5) * LSB, (400 + 0.5) * LSB,
          (-481 + 0.5) * LSB, (480 + 0.5) * LSB, (-3 + 0.5) * LSB, (2 + 0.5) * LSB]

# inputs change in the middle of the conversion before the one that samples them
CHANGE_ORIGIN = 92.5e-6
SLOT = 12 * PERIOD
DECISIONS = 10

STDCELLS = "{}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PROBES = ["clk", "rst_n", "done", "cal_done", *(f"code{bit}" for bit in range(9, -1, -1)),
          "xadc.top_en", "xadc.topp", "xadc.topn", "xadc.lsbp", "xadc.lsbn"]


def build_products(root=None):
    """Every file that the bench reads from the build, with the make target that writes it."""
    root = root or ROOT
    return [(root / "build/synth/sar_ctrl.sp", "make synth"), (root / "build/cosim/sar_ctrl.vvp", "make cosim"),
            (root / "build/layout/sar_cdac.gds", "make layout"), (root / "build/model/model_record", "make model")]


def check_build(root=None):
    """None, or what is missing or stale, before any deck starts."""
    root = root or ROOT
    missing = [f"{path.relative_to(root)} is missing; run {target}" for path, target in build_products(root)
               if not path.is_file()]
    if missing:
        return "adc_dc: " + "; ".join(missing)
    try:
        model.simulator()
    except model.ModelError as error:
        return f"adc_dc: {error}"
    return None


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
tran {STEP} {stop:.6e} 0 {CEILING} uic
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


def convert(controller, folder, vdd, vref, vcm):
    """Runs the conversions deck with each solver setting in turn until one is not stopped numerically."""
    for place, (setting, options) in enumerate(SOLVER_SETTINGS, 1):
        name = f"conversions_{setting}"
        text = deck(controller, stop_time(POINTS), folder / "conversions.dat", vdd, vref, vcm, solver=options)
        failure = finish(start(name, text, folder), folder)
        if failure and stopped_numerically(folder, name):
            print(f"adc_dc: setting {setting} stopped with timestep too small, see {folder / name}.log", file=sys.stderr)
            continue
        if not failure:
            print(f"adc_dc: conversions from setting {setting}", file=sys.stderr)
            print(f"solver_setting = {place}")
        return failure
    return "adc_dc: every solver setting stopped the conversions with timestep too small"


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

    failure = check_build()
    if failure:
        sys.exit(failure)
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    vcm = float(environment("SIGNOFF_VCM"))
    transistor = str(ROOT / "build/synth/sar_ctrl.sp")
    cosim = str(ROOT / "benches/sar_ctrl_cosim.sp")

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

    # Beside the conversions deck one more ngspice runs at a time: at tt the controller deck for power
    # and then the model's block runs, elsewhere the block runs alone.
    power = arguments.power == "yes" and environment("SIGNOFF_CORNER") == "tt"
    inputs = [input_at(moment) for moment in adc_power.sampling_instants(adc_power.CONVERSIONS)]

    def beside():
        power_failure = None
        if power:
            # the controller deck converts the first two points, whose analog power it completes
            try:
                for place, (setting, options) in enumerate(CONTROLLER_SETTINGS, 1):
                    name = f"controller_{setting}"
                    text = adc_power.controller_deck(environment("SIGNOFF_HEADER"),
                                                     STDCELLS.format(environment("PDK_ROOT")), transistor,
                                                     folder / "controller.dat", vdd, inputs, options=options)
                    power_failure = finish(start(name, text, folder), folder)
                    if not (power_failure and stopped_numerically(folder, name)):
                        break
                    print(f"adc_dc: setting {setting} stopped the controller deck with timestep too small",
                          file=sys.stderr)
                if not power_failure:
                    print(f"controller_solver_setting = {place}")
            except MeasureError as error:
                power_failure = f"adc_dc: {error}"
        try:
            blocks = model_blocks.parameters(folder / "model", environment("SIGNOFF_HEADER"),
                                             environment("SIGNOFF_NETLIST"), vdd, float(environment("SIGNOFF_TEMP")),
                                             vref, vcm)
        except model_blocks.BlockError as error:
            return power_failure, f"adc_dc: model: {error}"
        return power_failure, blocks

    side = ThreadPoolExecutor(1)
    side_run = side.submit(beside)
    controller = transistor if arguments.controller == "transistor" else cosim
    failure = convert(controller, folder, vdd, vref, vcm)
    if not failure:
        codes = measure_conversions(folder, vdd)
        failure = codes if isinstance(codes, str) else None
    power_failure, blocks = side_run.result()
    side.shutdown()
    if isinstance(blocks, str):
        failure = failure or blocks
    elif not failure:
        try:
            compare_with_model(folder, blocks[0], codes)
        except (model_blocks.BlockError, model.ModelError, MeasureError, OSError) as error:
            failure = f"adc_dc: model: {error}"

    # the power deck is measured even when the conversions failed
    if power:
        if not power_failure:
            try:
                analog, logic = adc_power.power(load(folder / "conversions.dat"), load(folder / "controller.dat"),
                                                vdd, vref, vcm, inputs, transistor)
                print(f"adc_dc: analog blocks and buffers {analog * 1e6:.4f} uW, controller cells {logic * 1e6:.4f} uW",
                      file=sys.stderr)
                print(f"power_uw = {(analog + logic) * 1e6:.4f}")
            except MeasureError as error:
                power_failure = f"adc_dc: {error}"
        failure = failure or power_failure
    if failure:
        sys.exit(failure)


def decision_residues(waves, sample):
    """topn - topp RESIDUE_LEAD before the comparator clock of each decision, the first one cycle after sampling."""
    difference = waves["v(xadc.topn)"] - waves["v(xadc.topp)"]
    moments = [sample + step * PERIOD - RESIDUE_LEAD for step in range(1, DECISIONS + 1)]
    return numpy.interp(moments, waves["time"], difference)


def deck_figures(waves, vdd, points=POINTS):
    """(input, code, top-node differences before each decision) of each clean conversion, calibration
    cycles, and the settled node ranges of the deck."""
    codes = []
    changes = change_times(points)
    for sample, code in conversions(waves, vdd):
        # a conversion whose tracking window holds an input step is not one of the deck's points
        if any(sample - 3 * PERIOD < change <= sample for change in changes):
            continue
        codes.append((input_at(sample, points), code, decision_residues(waves, sample)))
    seen = [vid for vid, _, _ in codes]
    if sorted(set(seen)) != sorted(points) or len(seen) != len(points):
        raise MeasureError(f"{len(set(seen))} of {len(points)} inputs converted cleanly, {len(seen)} conversions; "
                           "the schedule misses the controller's timing")
    settled = waves["time"] > crossings(waves["time"], waves["v(cal_done)"], vdd / 2, rising=True)[0]
    ranges = {node: (waves[f"v(xadc.{node})"][settled].min(), waves[f"v(xadc.{node})"][settled].max())
              for node in ("topp", "topn", "lsbp", "lsbn")}
    return codes, cal_cycles(waves, vdd), ranges


def measure_conversions(folder, vdd):
    """Prints the conversion figures and returns (input, code, top-node differences) of each point, or a
    failure message."""
    try:
        codes, cycles, ranges = deck_figures(load(folder / "conversions.dat"), vdd)
        for vid, code, _ in codes:
            print(f"adc_dc: vid {vid:+.6f} V code {code} ideal {ideal_code(vid)}", file=sys.stderr)
        vid, code, error = worst_point([(vid, code) for vid, code, _ in codes])
        print(f"adc_dc: worst point vid {vid:+.6f} V code {code} ideal {ideal_code(vid)}", file=sys.stderr)
        print(f"code_error_lsb = {error}")
        print(f"worst_input_v = {vid:.6f}")
        print(f"cal_cycles = {cycles}")
        for node in ("topp", "topn", "lsbp", "lsbn"):
            print(f"{node}_min_v = {ranges[node][0]:.4f}")
            print(f"{node}_max_v = {ranges[node][1]:.4f}")
    except MeasureError as error:
        return f"adc_dc: {error}"
    return codes


def compared_decisions(code, other):
    """Decisions whose residues are compared: up to and including the first where the two codes differ."""
    for step in range(DECISIONS):
        bit = DECISIONS - 1 - step
        if (int(code) >> bit) & 1 != (int(other) >> bit) & 1:
            return step + 1
    return DECISIONS


def agreement(codes, model_codes, noiseless_codes, model_residues, input_gain):
    """Largest code difference (model with noise), and largest residue difference in LSB before any decision
    up to and including the first where the noise-free model decides otherwise than the transistors.

    codes holds (input, code, top-node differences before each decision) of the transistors; their
    differences are referred to the input through the array's input gain, as the model's residues are."""
    count = len(codes)
    if not count or len(model_codes) != count or len(noiseless_codes) != count or len(model_residues) != count:
        raise MeasureError(f"{count} transistor points against {len(model_codes)} model codes, "
                           f"{len(noiseless_codes)} noise-free codes and {len(model_residues)} model residue rows")
    if not input_gain > 0:
        raise MeasureError(f"input gain {input_gain} is not positive")
    worst_code, worst_residue = 0, 0.0
    for (vid, code, differences), model_code, noiseless, residues in zip(codes, model_codes, noiseless_codes,
                                                                          model_residues):
        transistor = numpy.asarray(differences, float) / input_gain
        residues = numpy.asarray(residues, float)
        if transistor.shape != (DECISIONS,) or residues.shape != (DECISIONS,):
            raise MeasureError(f"residues at {vid:+.6f} V do not hold one value a decision")
        if not (numpy.all(numpy.isfinite(transistor)) and numpy.all(numpy.isfinite(residues))):
            raise MeasureError(f"a residue at {vid:+.6f} V is not a number")
        steps = compared_decisions(code, noiseless)
        gaps = numpy.abs(residues[:steps] - transistor[:steps]) / LSB
        step = int(numpy.argmax(gaps))
        print(f"adc_dc: vid {vid:+.6f} V code {code} model {model_code} noise-free {noiseless}, {steps} decisions "
              f"compared, largest residue difference {gaps[step]:.4f} LSB before decision {step + 1} "
              f"({transistor[step] * 1e3:+.4f} mV against {residues[step] * 1e3:+.4f} mV)", file=sys.stderr)
        worst_code = max(worst_code, abs(int(model_code) - int(code)))
        worst_residue = max(worst_residue, float(gaps[step]))
    return worst_code, worst_residue


def compare_with_model(folder, parameters, codes):
    """The model (with noise) and the noise-free model on the same points as the transistors."""
    directory = folder / "model"
    points = [vid for vid, _, _ in codes]
    path = directory / "model_parameters.txt"
    model_blocks.write_parameters(path, parameters)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    noisy = model.convert(directory, "points", points, path, seed)
    noiseless, residues = model.convert(directory, "points_noiseless", points, path, seed, noiseless=True,
                                        residues=True)
    worst_code, worst_residue = agreement(codes, noisy, noiseless, residues, parameters["input_gain"])
    print(f"model_agreement_lsb = {worst_code}")
    print(f"residue_difference_lsb = {worst_residue:.4f}")


if __name__ == "__main__":
    main()
