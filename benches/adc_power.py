"""Power of shale-split from two decks that run side by side.

The conversions deck holds every analog block and kit buffer on transistors with the controller's
gates in d_cosim, so its supply and reference currents lack only the controller's own cells. The
controller deck holds the synthesised controller alone on transistors, fed a comparator pattern
known before the run, with its outputs loaded as in the top level."""

import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from adc_measure import PERIOD, MeasureError, crossings, ideal_code  # noqa: E402

EDGE = 5e-9
RESET_RELEASE = 1.7e-6

# controller schedule, counted in rising clock edges after reset release
DISCARD_EDGE = 4
FIRST_VOTE_EDGE = 5
VOTES = 9
TRIM_BITS = 6
CAL_EDGES = 60
CONVERSION_CYCLES = 12
DECISIONS = 10

# trim word of the pattern, and the comparator's delay from its clock to the SR latch
TRIM_WORD = 37
DECISION_DELAY = 100e-9
COMP_EDGE = 1e-9

# the power window holds this many whole conversions after calibration
CONVERSIONS = 2

# probes of the controller's input pins, whose charge comes from their drivers on vdd
PIN_PROBES = {"clk": "vclkpin", "rst_n": "vrstpin", "comp": "vcomppin"}

# The controller deck calibrates at 10 MHz and converts at the bench clock. Only the conversions
# count, and ngspice spends its time at clock edges, so this saves most of the run. Each edge is
# approached through a breakpoint shortly before it, because a long step into an edge stopped
# ngspice with "timestep too small" (note "Power of the converter" in doc/notes).
CAL_PERIOD = 100e-9
CLOCK_EDGE = 0.2e-9
LEAD = 20e-9
CEILING = "200n"
CONTROLLER_OPTIONS = ""

# Calibration only has to leave the controller in its state at cal_done, which the bench checks, so it
# runs at ngspice's default reltol. The header's own tolerances come back a quarter of a calibration
# period before the window opens.
CAL_TOLERANCES = {"reltol": 1e-3}
DEFAULT_TOLERANCES = {"reltol": 1e-3, "trtol": 7.0}

# the whole circuit of the split check starts from an operating point with reset asserted, since
# with every node at zero and the supplies at full level ngspice found no first time point
SPLIT_OPTIONS = ""


class Clock:
    """Clock edges after reset release, with calibration at its own period."""

    def __init__(self, calibration=PERIOD, edge=CLOCK_EDGE):
        self.calibration = calibration
        self.edge = edge
        self.first = (numpy.ceil(RESET_RELEASE / PERIOD - 0.5) + 0.5) * PERIOD

    def period(self, index):
        return self.calibration if index < CAL_EDGES else PERIOD

    def rising(self, index):
        """Start of the index-th rising edge after reset release, counted from 1."""
        if index <= CAL_EDGES:
            return self.first + (index - 1) * self.calibration
        return self.rising(CAL_EDGES) + (index - CAL_EDGES) * PERIOD

    def falling(self, index):
        return self.rising(index) + self.period(index) / 2

    def window(self):
        """The whole conversions whose mean power is taken."""
        return self.rising(CAL_EDGES), self.rising(CAL_EDGES + CONVERSION_CYCLES * CONVERSIONS)

    def wave(self, vdd, stop):
        """PWL of the clock: the bench clock while reset is held, then the schedule."""
        edges = []
        moment = PERIOD / 2
        while moment < self.first - PERIOD / 4:
            edges += [(moment, 0.0, vdd), (moment + PERIOD / 2, vdd, 0.0)]
            moment += PERIOD
        index = 1
        while self.rising(index) < stop:
            edges += [(self.rising(index), 0.0, vdd), (self.falling(index), vdd, 0.0)]
            index += 1
        points = [(0.0, 0.0)]
        for moment, before, after in edges:
            if moment - points[-1][0] > 4 * LEAD:
                points.append((moment - LEAD, before))
            points += [(moment, before), (moment + self.edge, after)]
        return " ".join(f"{moment:.9e} {level:.4f}" for moment, level in points if moment < stop)


def sampling_instants(count):
    """top_en falls in the middle of the second cycle of each conversion, at the bench clock."""
    return [Clock().falling(CAL_EDGES + 1 + CONVERSION_CYCLES * index) for index in range(count)]


def decisions(inputs):
    """(edge, level) for each comparator decision: the edge whose falling half fires it."""
    fired = [(DISCARD_EDGE, 0)]
    for position, bit in enumerate(range(TRIM_BITS - 1, -1, -1)):
        level = (TRIM_WORD >> bit) & 1
        fired += [(FIRST_VOTE_EDGE + VOTES * position + vote, level) for vote in range(VOTES)]
    for index, vid in enumerate(inputs):
        code = ideal_code(vid)
        first = CAL_EDGES + 2 + CONVERSION_CYCLES * index
        fired += [(first + step, (code >> (DECISIONS - 1 - step)) & 1) for step in range(DECISIONS)]
    return fired


def comp_wave(clock, inputs, vdd, recorded=None):
    """PWL of the comparator output, changing only where a decision differs from the last, or the
    output of another deck's comparator as (time, voltage) points."""
    if recorded is not None:
        return " ".join(f"{moment:.9e} {value:.4f}" for moment, value in recorded)
    points = [(0.0, 0.0)]
    level = 0
    for edge, value in decisions(inputs):
        if value == level:
            continue
        moment = clock.falling(edge) + min(DECISION_DELAY, clock.period(edge) / 4)
        points += [(moment - LEAD / 2, level * vdd), (moment, level * vdd), (moment + COMP_EDGE, value * vdd)]
        level = value
    return " ".join(f"{moment:.9e} {value:.4f}" for moment, value in points)


def subckt_ports(path, name):
    """Port list of one subcircuit in a SPICE file."""
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise MeasureError(f"{path} has no subcircuit {name}")
    return match.group(1).split()


def top_level(path):
    """Kit buffer lines and the controller's connections from the top level."""
    text = Path(path).read_text().replace("\n+", " ")
    buffers, controller = [], None
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if words[-1].startswith("sg13g2_"):
            buffers.append(words)
        elif words[-1] == "sar_ctrl":
            controller = words
    if controller is None or not buffers:
        raise MeasureError(f"{path} has no sar_ctrl instance or no kit buffers")
    return buffers, controller


def pin_capacitance(path):
    """Input capacitance of the kit buffers' A pin, in farads."""
    text = Path(path).read_text()
    found = {}
    for match in re.finditer(r"cell \((sg13g2_buf_\d+)\)", text):
        pin = text.find("pin (A)", match.end())
        value = re.search(r"capacitance : ([0-9.eE+-]+);", text[pin:pin + 2000]) if pin >= 0 else None
        if value:
            found[match.group(1)] = float(value.group(1)) * 1e-12
    return found


def controller_nets(netlist):
    """Top-level net of each controller port, and the code and trim ports."""
    ports = subckt_ports(netlist, "sar_ctrl")
    buffers, controller = top_level(ROOT / "circuits/shale_split.sp")
    nodes = controller[1:-1]
    if len(nodes) != len(ports):
        raise MeasureError(f"the top level connects {len(nodes)} nodes to the {len(ports)} ports of sar_ctrl")
    net = dict(zip(ports, nodes))
    missing = [name for name in list(PIN_PROBES) + ["done", "cal_done"] if name not in net]
    if missing:
        raise MeasureError(f"sar_ctrl has no port {', '.join(missing)}")
    codes = [name for name in ports if re.fullmatch(r"code\d+", name)]
    trims = [name for name in ports if re.fullmatch(r"trim\d+", name)]
    if len(codes) != DECISIONS or len(trims) != TRIM_BITS:
        raise MeasureError(f"sar_ctrl has {len(codes)} code and {len(trims)} trim ports")
    return net, codes, trims, buffers, controller


def header_tolerances(text, names):
    """Values of the named options on the .option lines of a SPICE header, ngspice's defaults for the others."""
    found = {name: DEFAULT_TOLERANCES[name] for name in names}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].lower() not in (".option", ".options"):
            continue
        for word in words[1:]:
            name, _, value = word.partition("=")
            if name.lower() in found:
                try:
                    found[name.lower()] = float(value)
                except ValueError:
                    raise MeasureError(f"unreadable option in the header: {word}") from None
    return found


def calibration_run(header_text, window_start, tolerances=CAL_TOLERANCES):
    """Control lines that run calibration at the given tolerances and the rest at the header's."""
    restored = header_tolerances(header_text, tolerances)
    loose = " ".join(f"{name}={value:g}" for name, value in tolerances.items())
    tight = " ".join(f"{name}={value:g}" for name, value in restored.items())
    # the stop condition holds for the rest of the run, so it is deleted before the run resumes
    return [f"option {loose}", f"stop when time > {window_start:.9e}", "run", "delete all", f"option {tight}",
            "resume"]


def controller_deck(header, stdcells, netlist, data, vdd, inputs, options=CONTROLLER_OPTIONS, ceiling=CEILING,
                    stop=None, clock=None, recorded=None, liberty=None, loose_calibration=True):
    net, codes, trims, buffers, controller = controller_nets(netlist)
    liberty = liberty or Path(stdcells).parent.parent / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    clock = clock or Clock(CAL_PERIOD)
    stop = stop or clock.window()[1] + PERIOD
    if loose_calibration:
        # the analysis is a .tran line started by run, because an option set in .control reaches that
        # analysis on resume and not one started by the tran command
        analysis = f".tran 10n {stop:.6e} 0 {ceiling}"
        switch = clock.rising(CAL_EDGES) - clock.calibration / 4
        run = calibration_run(Path(header).read_text(), switch)
    else:
        analysis, run = "", [f"tran 10n {stop:.6e} 0 {ceiling}"]
    pins = {net[name]: probe for name, probe in PIN_PROBES.items()}

    # The buffers that load the controller's outputs are capacitors of their Liberty input capacitance,
    # because their unloaded outputs switched fast and held the time step down. The reset buffer is
    # on a supply of its own and drives the pin through a probe. The clock buffer is left out, because
    # its internal node ran away in ngspice's Newton iterations at clock edges.
    lines = []
    loads = pin_capacitance(liberty)
    for words in buffers:
        name, output, source, *_, cell = words
        if output == net["clk"]:
            continue
        if output in pins:
            lines.append(f"{name} {output}_driver {source} vbuf vss {cell}")
        elif cell in loads:
            lines.append(f"c{name} {source} 0 {loads[cell]:.6e}")
        else:
            raise MeasureError(f"the Liberty file gives no input capacitance of {cell}")
    for node, probe in pins.items():
        driven = node != net["clk"] and any(words[1] == node for words in buffers)
        lines.append(f"{probe} {node}_{'driver' if driven else 'source'} {node} 0")
    lines.append(" ".join(controller))

    saved = [net["clk"], net["done"], net["cal_done"], *(net[name] for name in codes + trims)]
    vectors = " ".join(f"v({node})" for node in saved)
    vectors += " i(vsupply) " + " ".join(f"i({probe})" for probe in PIN_PROBES.values())
    return f"""* shale-split controller power
.include "{header}"
.include "{stdcells}"
.include "{netlist}"
{options}

* controller cells, counted
vsupply vdd 0 {vdd}
vground vss 0 0

* reset buffer, counted in the conversions deck
vbuffers vbuf 0 {vdd}

* clock, reset and comparator pattern
* The reset source drives its buffer without the bench's 1 kOhm, because ngspice stopped at such a
* node with "timestep too small". The clock source drives the controller's clock pins with an edge
* as fast as its kit buffer's, and their charge counts as the buffer's would.
vclksource {net["clk"]}_source 0 pwl({clock.wave(vdd, stop)})
vrstsource rst_n 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + EDGE:.6e} {vdd})
vcompsource {net["comp"]}_source 0 pwl({comp_wave(clock, inputs, vdd, recorded)})

{chr(10).join(lines)}
{analysis}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
{chr(10).join(run)}
wrdata {data} {vectors}
rusage all
.endc
"""


def mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or inside.sum() < 2:
        raise MeasureError(f"the waves do not span {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return numpy.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def analog_power(waves, vdd, vref, vcm, start, stop):
    """vcm counts at the magnitude of its current, since a real buffer draws on its own supply
    whichever way that current flows."""
    time = waves["time"]
    supply = vdd * mean(time, -waves["i(vsupply)"], start, stop)
    reference = vref * mean(time, -waves["i(vrefsource)"], start, stop)
    common = vcm * mean(time, numpy.abs(waves["i(vcmsource)"]), start, stop)
    return supply + reference + common


def controller_power(waves, vdd, start, stop):
    """The controller's cells, plus the charge of its input pins taken from the drivers' vdd."""
    time = waves["time"]
    total = vdd * mean(time, -waves["i(vsupply)"], start, stop)
    for probe in PIN_PROBES.values():
        total += vdd * mean(time, numpy.maximum(waves[f"i({probe})"], 0.0), start, stop)
    return total


def check_window(waves, vdd, cal_done, done, start, stop):
    """The window must open where cal_done rises and close where done rises the second time."""
    time = waves["time"]
    rise = crossings(time, waves[f"v({cal_done})"], vdd / 2, rising=True)
    strobes = crossings(time, waves[f"v({done})"], vdd / 2, rising=True)
    if rise.size != 1 or abs(rise[0] - start) > PERIOD / 4:
        raise MeasureError(f"cal_done does not rise once, at {start * 1e6:.3f} us")
    if strobes.size < CONVERSIONS or abs(strobes[CONVERSIONS - 1] - stop) > PERIOD / 4:
        raise MeasureError(f"done does not rise for the second time at {stop * 1e6:.3f} us")


def check_controller(waves, vdd, netlist, inputs, clock):
    """The pattern must have steered the controller through the schedule it was made for."""
    net, codes, trims, *_ = controller_nets(netlist)
    time = waves["time"]

    def word(names, moment):
        return sum(int(numpy.interp(moment, time, waves[f"v({net[name]})"]) > vdd / 2) << int(name[-1])
                   for name in names)

    rise = crossings(time, waves[f"v({net['cal_done']})"], vdd / 2, rising=True)
    if rise.size != 1 or abs(rise[0] - clock.rising(CAL_EDGES)) > clock.calibration / 4:
        raise MeasureError(f"cal_done rose {rise.size} times, and not at the end of calibration")
    if word(trims, rise[0] + PERIOD / 2) != TRIM_WORD:
        raise MeasureError(f"trim word {word(trims, rise[0] + PERIOD / 2)}, the pattern holds {TRIM_WORD}")
    for index, vid in enumerate(inputs):
        code = word(codes, clock.falling(CAL_EDGES + CONVERSION_CYCLES * (index + 1)))
        if code != ideal_code(vid):
            raise MeasureError(f"conversion {index + 1} gave code {code}, the pattern holds {ideal_code(vid)}")


def power(conversions, controller, vdd, vref, vcm, inputs, netlist):
    """Analog blocks with their buffers, and the controller, each over its own deck's two conversions."""
    bench, fast = Clock(), Clock(CAL_PERIOD)
    net = controller_nets(netlist)[0]
    check_controller(controller, vdd, netlist, inputs, fast)
    check_window(conversions, vdd, "cal_done", "done", *bench.window())
    check_window(controller, vdd, net["cal_done"], net["done"], *fast.window())
    return (analog_power(conversions, vdd, vref, vcm, *bench.window()),
            controller_power(controller, vdd, *fast.window()))


# The split check runs the first calibration cycles three ways: the whole circuit with the controller
# on transistors, the conversions deck, and the controller deck fed the conversions deck's comparator.
SPLIT_EDGES = (1, 6)


def thinned(time, trace, step=1e-3):
    """Points of a trace where it has moved by more than step since the last point kept."""
    kept = [(time[0], trace[0])]
    for index in range(1, len(time)):
        if abs(trace[index] - kept[-1][1]) > step or index == len(time) - 1:
            if time[index - 1] > kept[-1][0]:
                kept.append((time[index - 1], trace[index - 1]))
            kept.append((time[index], trace[index]))
    return kept


def split_check(folder, vdd, vref, vcm, transistor, cosim, header, stdcells, deck, start, finish, load, stopped,
                settings):
    """Whole circuit against the sum of the two decks over a few calibration cycles, in watts.

    The whole circuit runs with each solver setting of adc_dc in turn until ngspice does not stop it
    with timestep too small; any other failure fails the check."""
    clock = Clock()
    begin, end = clock.rising(SPLIT_EDGES[0]), clock.rising(SPLIT_EDGES[1])
    stop = end + PERIOD / 4

    # The bench's 1 kOhm clock resistor stopped the controller on transistors at a clock edge, so all
    # three decks drive the clock buffer straight from the source here.
    def direct(text):
        old = "rclk clk_source clk 1k"
        if old not in text or " i(vsupply)" not in text:
            raise MeasureError("the conversions deck has changed; the split check can't edit it")
        return text.replace(old, "rclk clk_source clk 1m").replace(" i(vsupply)", " v(xadc.comp) i(vsupply)")

    def whole_deck(options):
        text = direct(deck(transistor, stop, folder / "whole.dat", vdd, vref, vcm, SPLIT_OPTIONS, solver=options))
        if " uic\n" not in text:
            raise MeasureError("the conversions deck has changed; the split check can't edit it")
        return text.replace(" uic\n", "\n")

    (setting, options), *later = settings
    whole = start(f"whole_{setting}", whole_deck(options), folder)
    parts = start("parts", direct(deck(cosim, stop, folder / "parts.dat", vdd, vref, vcm)), folder)
    failure = finish(parts, folder)
    if failure:
        finish(whole, folder)
        raise MeasureError(failure)
    parts = load(folder / "parts.dat")
    recorded = thinned(parts["time"], parts["v(xadc.comp)"])
    text = controller_deck(header, stdcells, transistor, folder / "controller.dat", vdd, [], stop=stop, clock=clock,
                           recorded=recorded, loose_calibration=False)
    failure = finish(start("controller", text, folder), folder)
    if failure:
        finish(whole, folder)
        raise MeasureError(failure)
    failure = finish(whole, folder)
    while failure and stopped(folder, f"whole_{setting}"):
        if not later:
            raise MeasureError(f"every solver setting stopped the whole circuit with timestep too small: {failure}")
        print(f"split check: setting {setting} stopped the whole circuit with timestep too small", file=sys.stderr)
        (setting, options), *later = later
        failure = finish(start(f"whole_{setting}", whole_deck(options), folder), folder)
    if failure:
        raise MeasureError(failure)
    print(f"split_solver_setting = {len(settings) - len(later)}")
    whole = load(folder / "whole.dat")
    for waves, done in ((whole, "done"), (parts, "done")):
        if crossings(waves["time"], waves[f"v({done})"], vdd / 2, rising=True).size:
            raise MeasureError("done rose during the calibration cycles of the split check")
    return (analog_power(whole, vdd, vref, vcm, begin, end), analog_power(parts, vdd, vref, vcm, begin, end),
            controller_power(load(folder / "controller.dat"), vdd, begin, end))
