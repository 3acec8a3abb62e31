"""Block simulations that set the real-number model's parameters, at one corner and sample."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import comparator_noise  # noqa: E402
import comparator_trim  # noqa: E402
import sar_cdac_weights  # noqa: E402

FREQUENCY = sar_cdac_weights.FREQUENCY
MSB_PLATES = ["8", "7", "6", "5", "4", "s"]
TRIM_BITS = 6


class BlockError(Exception):
    pass


# array

def capacitance_deck(header, netlist, vdd):
    """The weight deck's circuit with a 1 A ac current into each top node in turn: C = -1 / (w Im V)."""
    circuit = sar_cdac_weights.deck_text(header, netlist, vdd).split("\n.control")[0]
    return f"""{circuit}
itopp vcm topp dc 0 ac 0
itopn vcm topn dc 0 ac 0

.control
set num_threads=1
foreach node topp topn
  alter i$node acmag=1
  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
  let reactance = imag(v($node))
  echo "CAPACITANCE $node $&reactance"
  alter i$node acmag=0
end
echo DONE
quit
.endc
.end
"""


def parse_capacitance(text):
    if "DONE" not in text.split():
        raise BlockError("the capacitance deck stopped before its end")
    found = {}
    for line in text.splitlines():
        if line.startswith("CAPACITANCE"):
            fields = line.split()
            try:
                reactance = float(fields[2])
            except (IndexError, ValueError):
                raise BlockError(f"unreadable line: {line}") from None
            if not reactance < 0:
                raise BlockError(f"{fields[1]} is not capacitive: {line}")
            found[fields[1]] = -1.0 / (2 * math.pi * FREQUENCY * reactance)
    if sorted(found) != ["topn", "topp"]:
        raise BlockError("no capacitance for " + " ".join(sorted({"topp", "topn"} - set(found))))
    return found


def input_gain(gains):
    """Gain from the differential input to topn - topp: the msb plates track +vid/2 and -vid/2, then go to vcm."""
    total = 0.0
    for bit in MSB_PLATES:
        to_p, to_n = gains[f"bp{bit}"]
        total += (to_p - to_n) / 2
        to_p, to_n = gains[f"bn{bit}"]
        total += (to_n - to_p) / 2
    return total


def array(directory, header, netlist, vdd):
    """Weights of every plate at both top nodes, on the array that $SIGNOFF_NETLIST holds, and the top-node capacitances."""
    try:
        gains = sar_cdac_weights.parse_log(sar_cdac_weights.run_deck(directory, sar_cdac_weights.deck_text(header, netlist, vdd)))
    except sar_cdac_weights.BenchError as error:
        raise BlockError(f"sar_cdac weights: {error}") from None
    try:
        log = comparator_trim.run_deck(directory, "sar_cdac_capacitance", capacitance_deck(header, netlist, vdd))
    except comparator_trim.BenchError as error:
        raise BlockError(f"sar_cdac capacitance: {error}") from None
    capacitance = parse_capacitance(log)
    values = {}
    for bus in sar_cdac_weights.BUSES:
        values[f"weight_topp_{bus}"], values[f"weight_topn_{bus}"] = gains[bus]
    values["capacitance_topp"] = capacitance["topp"]
    values["capacitance_topn"] = capacitance["topn"]
    values["input_gain"] = input_gain(gains)
    return values, sar_cdac_weights.figures(gains)


# comparator offset against the trim word

def offset_control(vdd, ceiling):
    search = comparator_trim
    lines = [".control", "set noaskquit", f"let supply = {vdd}", "let halfsupply = supply / 2"]
    lines += search.search_start(ceiling=ceiling) + search.offset_search("t31", 31)
    lines += search.offset_search("t32", 32, "offset_t31", search.NEAR_SPAN, search.NEAR_HALVINGS)
    lines += ["let stride = 31 * (offset_t32 - offset_t31)"]
    lines += search.offset_search("t0", 0, "offset_t31 - stride", search.END_SPAN, search.END_HALVINGS)
    lines += ["let stride = (offset_t31 - offset_t0) * 32 / 31"]
    lines += search.offset_search("t63", 63, "offset_t31 + stride", search.NEAR_SPAN * 2, search.NEAR_HALVINGS + 1)
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def trim_steps(low, below, above):
    """Offset step of each trim bit: bits 0 to 4 share word 0 to 31 in binary proportion, bit 5 is word 0 to 32."""
    steps = [(below - low) * 2 ** bit / 31 for bit in range(TRIM_BITS - 1)]
    return steps + [above - low]


def comparator(directory, header, netlist, vdd):
    """Input offset at trim words 0, 31, 32 and 63 on transistors, under the numerical-stop rule."""
    def deck_for(setting):
        return comparator_trim.deck_text(header, netlist, vdd, setting) + offset_control(vdd, setting.ceiling)

    try:
        place, setting, log = comparator_trim.run_settings(directory, "comparator_offset", deck_for,
                                                           comparator_trim.SETTINGS)
        low, below, above, high = comparator_trim.need(comparator_trim.parse_log(log),
                                                       "offset_t0", "offset_t31", "offset_t32", "offset_t63")
    except comparator_trim.BenchError as error:
        raise BlockError(f"comparator offset: {error}") from None
    steps = trim_steps(low, below, above)
    values = {"offset_t0": low, **{f"trim_step_{bit}": step for bit, step in enumerate(steps)}}
    figures = {
        "offset_untrimmed_mv": abs(below + above) / 2 * 1e3,
        # how far word 63 lies from the bit steps' sum, a check on the binary split of bits 0 to 4
        "trim_closure_mv": (high - low - sum(steps)) * 1e3,
        "offset_setting": place,
    }
    return values, figures


# droop of the floating top nodes

# Each segment holds both top nodes at vcm through their top switches, opens them, steps their
# plates apart, and reads the difference over two clock cycles with the comparator clocked as in a
# conversion. The comparator's input pair and the switches leak, so at fast_hot the difference
# shrinks by about 0.1 mV a cycle at 0.33 V apart, which adds up to several tenths of an LSB over a
# conversion.
DROOP_LEVELS = (0.7, 0.35, 0.15, 0.04)
PERIOD = 1 / 600e3
HIGH = PERIOD / 2 - 5e-9
FIRST_RISE = 300e-9
SEGMENT_CYCLES = 4
READ_LEAD = 10e-9


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def segment_start(segment):
    return rise(SEGMENT_CYCLES * segment)


def droop_deck(header, netlist, vdd, vcm, capacitance, setting):
    """Comparator, both trim arrays at word 31 and two top switches to vcm, each top node on the measured
    top-node capacitance to a plate that steps once its switch has opened, as in a conversion."""
    enable, plus, minus = [(0.0, 0.0)], [(0.0, vcm)], [(0.0, vcm)]
    for segment, level in enumerate(DROOP_LEVELS):
        start = segment_start(segment)
        settle, close, open_, step = start + 20e-9, start + 50e-9, start + 0.9 * PERIOD, start + 0.95 * PERIOD
        if segment:
            previous = DROOP_LEVELS[segment - 1]
            plus += [(settle, vcm + previous / 2), (settle + 5e-9, vcm)]
            minus += [(settle, vcm - previous / 2), (settle + 5e-9, vcm)]
        enable += [(close, 0.0), (close + 5e-9, vdd), (open_, vdd), (open_ + 5e-9, 0.0)]
        plus += [(step, vcm), (step + 5e-9, vcm + level / 2)]
        minus += [(step, vcm), (step + 5e-9, vcm - level / 2)]

    def pwl(points):
        return "pwl(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points) + ")"

    reads = ["let difference = v(inp) - v(inn)"]
    for segment, level in enumerate(DROOP_LEVELS):
        first = segment_start(segment) + PERIOD - READ_LEAD
        last = segment_start(segment) + 3 * PERIOD - READ_LEAD
        reads += [f"meas tran first{segment} find difference at={first:.6e}",
                  f"meas tran last{segment} find difference at={last:.6e}",
                  f"let loss = (first{segment} - last{segment}) / 2",
                  f"echo \"DROOP {level:g} $&first{segment} $&loss\""]
    stop = segment_start(len(DROOP_LEVELS))
    lines = [
        "droop of the floating top nodes with the comparator clocked and the top switches open",
        f".include {header}",
        f".include {netlist}",
        f".include {comparator_trim.STDCELLS}",
        f".include {ROOT}/circuits/top_switch.sp",
        setting.options,
        "",
        f"vsup vdd 0 {vdd}",
        f"vcmsource vcm 0 {vcm}",
        "",
        "* top nodes held at vcm by their top switches, then moved apart by their plates",
        f"venable enable 0 {pwl(enable)}",
        "xswitchp inp vcm enable vdd 0 top_switch",
        "xswitchn inn vcm enable vdd 0 top_switch",
        f"vplatep platep 0 {pwl(plus)}",
        f"vplaten platen 0 {pwl(minus)}",
        f"ctopp inp platep {capacitance['topn']:.6e}",
        f"ctopn inn platen {capacitance['topp']:.6e}",
        "* from the operating point the floating top nodes sat near ground, and the top switches, in weak",
        "* inversion at slow_cold, took over a microsecond to pull them to vcm",
        f".ic v(inp)={vcm} v(inn)={vcm}",
        "",
        "* clock through the kit buffer, as comp_clk reaches the comparator",
        f"vclock clocksource 0 pulse(0 {vdd} {FIRST_RISE - 2.5e-9:.6e} 5n 5n {HIGH:.6e} {PERIOD:.6e})",
        "rclock clocksource clockin 1k",
        "xclock clk clockin vdd 0 sg13g2_buf_2",
        "",
        "xcomp inp inn clk outp outn ia ib vdd 0 comparator",
        "xtrima ia 0 vdd vdd vdd vdd vdd vdd 0 trim_array",
        "xtrimb ib vdd 0 0 0 0 0 vdd 0 trim_array",
        "xloadp loadp outp vdd 0 sg13g2_inv_1",
        "xloadn loadn outn vdd 0 sg13g2_inv_1",
        "",
        ".control",
        "set num_threads=1",
        comparator_trim.tran(stop, setting.ceiling),
        *reads,
        "echo DONE",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_droop(text):
    """(level, difference read, loss per cycle) of each segment."""
    if "DONE" not in text.split():
        raise BlockError("the droop deck stopped before its end")
    if re.search(r"^\s*Error|failed", text, re.MULTILINE):
        raise BlockError("a measure of the droop deck failed")
    found = []
    for line in text.splitlines():
        if line.startswith("DROOP"):
            try:
                level, difference, loss = (float(field) for field in line.split()[1:])
            except ValueError:
                raise BlockError(f"unreadable line: {line}") from None
            if not all(math.isfinite(value) for value in (level, difference, loss)):
                raise BlockError(f"not a number: {line}")
            found.append((level, difference, loss))
    if [level for level, _, _ in found] != list(DROOP_LEVELS):
        raise BlockError(f"droop read at {[level for level, _, _ in found]} V, not at {list(DROOP_LEVELS)}")
    # the comparator's input and the switches load the top nodes by a few percent
    for level, difference, _ in found:
        if abs(difference - level) > 0.1 * level:
            raise BlockError(f"top nodes set {difference * 1e3:.2f} mV apart for {level * 1e3:g} mV")
    return found


def droop(directory, header, netlist, vdd, vcm, capacitance):
    def deck_for(setting):
        return droop_deck(header, netlist, vdd, vcm, capacitance, setting)

    try:
        place, _, log = comparator_trim.run_settings(directory, "top_droop", deck_for, comparator_trim.SETTINGS)
    except comparator_trim.BenchError as error:
        raise BlockError(f"top-node droop: {error}") from None
    values, figures = {}, {"droop_setting": place}
    for index, (_, difference, loss) in enumerate(parse_droop(log)):
        values[f"droop_difference_{index}"] = difference
        values[f"droop_loss_{index}"] = loss
    figures["droop_loss_uv"] = values["droop_loss_0"] * 1e6
    return values, figures


# noise of one decision

def noise(directory, header, netlist, vdd):
    try:
        figures = comparator_noise.estimate(directory, header, netlist, vdd)
    except comparator_noise.BenchError as error:
        raise BlockError(f"comparator noise: {error}") from None
    figures["noise_setting"] = figures.pop("solver_setting")
    return {"comparator_noise": figures["noise_mv"] * 1e-3}, figures


def parameters(directory, header, netlist, vdd, temp, vref, vcm):
    """Every model parameter and the block figures behind them. The droop deck takes the array's top-node
    capacitance, and the three transistor runs go side by side."""
    directory.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(3) as pool:
        runs = [pool.submit(comparator, directory, header, netlist, vdd),
                pool.submit(noise, directory, header, netlist, vdd)]
        found, reported = array(directory, header, netlist, vdd)
        capacitance = {"topp": found["capacitance_topp"], "topn": found["capacitance_topn"]}
        runs.append(pool.submit(droop, directory, header, netlist, vdd, vcm, capacitance))
        results = [(found, reported)] + [run.result() for run in runs]
    values = {"temperature_k": temp + 273.15, "vref": vref, "vcm": vcm}
    figures = {}
    for found, reported in results:
        values.update(found)
        figures.update(reported)
    return values, figures


def write_parameters(path, values):
    lines = []
    for name, value in values.items():
        if not math.isfinite(value):
            raise BlockError(f"{name} is not a number")
        lines.append(f"{name} {value:.12e}")
    path.write_text("\n".join(lines) + "\n")
