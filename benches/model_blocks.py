"""Block simulations that set the real-number model's parameters, at one corner and sample."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import comparator_noise  # noqa: E402
import comparator_trim  # noqa: E402
import sar_cdac_weights  # noqa: E402

MSB_PLATES = ["8", "7", "6", "5", "4", "s"]
TRIM_BITS = 6

# The floating nodes need a dc path for the operating point. The comparator's input pair leaks
# through its gates, so the top nodes get 100 MOhm, which that leakage moves by a few mV, and the
# ac runs go to 1 MHz, where both paths change a gain by less than 1e-5.
FREQUENCY = 1e6
TOP_PATH = 1e8
LSB_PATH = 1e9

# The comparator's input capacitance follows the top-node voltages, so the array's gain does too. The
# input gain is measured again with the top nodes held apart by each of these differences (topn - topp),
# through their dc paths, and the model bends its top-node difference to match.
GAIN_DIFFERENCES = (-0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9)


class BlockError(Exception):
    pass


# The top level's wire loads on the top and lsb nodes scale the input gain by about 2.5 %, so the
# loaded array takes them from the top level's own capacitor lines.
TOP_LEVEL = ROOT / "circuits/shale_split.sp"
ROUTED_NODES = ("topp", "topn", "lsbp", "lsbn")


def route_loads(text, nodes=ROUTED_NODES):
    """The top level's wire-load capacitors on the given nodes, with vss as node 0."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw") and words[1] in nodes and words[2] == "vss":
            lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    missing = set(nodes) - {line.split()[1] for line in lines}
    if missing:
        raise BlockError(f"the top level has no wire load on {', '.join(sorted(missing))}")
    return "\n".join(lines)


# array, loaded as in the converter

def loaded_circuit(header, netlist, vdd, vcm):
    """The array with its four top switches and top_short, and the comparator with both trim arrays at
    word 31 on the top nodes, as the converter holds them. Plates, top-switch enable and comparator
    clock are left to the deck."""
    return f""".include "{header}"
.include "{netlist}"
.include "{comparator_trim.STDCELLS}"

vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* comparator: inp on the n side, as in the converter
* it comes first, in the order of the offset and noise decks, because ngspice draws mismatch instance
* by instance and the three runs must see the same comparator
xclock clk clockin vdd 0 sg13g2_buf_2
xcomp topn topp clk outp outn ia ib vdd 0 comparator
xtrima ia 0 vdd vdd vdd vdd vdd vdd vdd 0 trim_array
xtrimb ib vdd 0 0 0 0 0 0 vdd 0 trim_array
xloadp loadp outp vdd 0 sg13g2_inv_1
xloadn loadn outn vdd 0 sg13g2_inv_1

xdac topp topn lsbp lsbn bp8 bp7 bp6 bp5 bp4 bps bp3 bp2 bp1 bp0
+ bn8 bn7 bn6 bn5 bn4 bns bn3 bn2 bn1 bn0 vcm 0 sar_cdac
xswtp topp vcm enable vdd 0 top_switch
xswtn topn vcm enable vdd 0 top_switch
xswlp lsbp vcm enable vdd 0 top_switch
xswln lsbn vcm enable vdd 0 top_switch
xshort topp topn enable vdd 0 top_short

* routes of the top level
{route_loads(TOP_LEVEL.read_text())}
"""


def array_deck(header, netlist, vdd, vcm):
    """Gain from each bus to both top nodes, then a 1 A ac current into each top node in turn:
    C = -1 / (w Im V). The comparator is in reset, as it is while the plates move."""
    buses = sar_cdac_weights.BUSES
    sources = "\n".join(f"v{bus} {bus} vcm dc 0 ac 0" for bus in buses)
    return f"""model blocks: sar_cdac weights and top-node capacitance with the comparator and trim arrays loading it
{loaded_circuit(header, netlist, vdd, vcm)}
venable enable 0 0
vclock clockin 0 0
.nodeset v(outp)=0 v(outn)={vdd}

* dc paths of the floating nodes, the top nodes' through sources that can hold them apart
vbiasp biasp 0 {vcm}
vbiasn biasn 0 {vcm}
rdctp topp biasp {TOP_PATH:g}
rdctn topn biasn {TOP_PATH:g}
rdclp lsbp vcm {LSB_PATH:g}
rdcln lsbn vcm {LSB_PATH:g}

* bottom-plate buses, held at vcm but one
{sources}
itopp vcm topp dc 0 ac 0
itopn vcm topn dc 0 ac 0

.control
set num_threads=1
{sar_cdac_weights.weight_loop(buses, FREQUENCY)}
foreach node topp topn
  alter i$node acmag=1
  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
  let reactance = imag(v($node))
  echo "CAPACITANCE $node $&reactance"
  alter i$node acmag=0
end
{bias_loops(vcm)}
echo DONE
quit
.endc
.end
"""


# ngspice's notes on stderr can split a long log's lines, so these go to a file of their own
BIAS_GAINS = "sar_cdac_bias_gains.txt"


def bias_loops(vcm):
    """At each difference, one ac run with every msb plate of a side driven at once. The gains add, so the
    two runs give the input gain that twelve runs of one plate each gave."""
    lines = []
    for difference in GAIN_DIFFERENCES:
        if difference == 0.0:
            continue
        lines += [f"alter vbiasp dc = {vcm - difference / 2:.6g}", f"alter vbiasn dc = {vcm + difference / 2:.6g}"]
        for side in "pn":
            plates = [f"vb{side}{bit}" for bit in MSB_PLATES]
            lines += [f"alter {plate} acmag=1" for plate in plates]
            lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "let gp = real(v(topp))", "let gn = real(v(topn))",
                      f"echo \"BIASGAIN {difference:g} {side} $&gp $&gn\" >> {BIAS_GAINS}"]
            lines += [f"alter {plate} acmag=0" for plate in plates]
    return "\n".join(lines)


def parse_bias_gains(text, gains):
    """Input gain at each difference of GAIN_DIFFERENCES against that at zero, from the BIASGAIN lines (the gains
    to topp and topn of all msb plates of one side together) and the gains of each plate at zero."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("BIASGAIN"):
            continue
        fields = line.split()
        try:
            difference, side, values = float(fields[1]), fields[2], (float(fields[3]), float(fields[4]))
        except (IndexError, ValueError):
            raise BlockError(f"unreadable line: {line}") from None
        if len(fields) != 5 or side not in ("p", "n") or not all(math.isfinite(value) for value in values):
            raise BlockError(f"unreadable line: {line}")
        found.setdefault(difference, {})[side] = values
    ratios = []
    zero = input_gain(gains)
    for difference in GAIN_DIFFERENCES:
        if difference == 0.0:
            ratios.append(1.0)
            continue
        measured = found.get(difference, {})
        missing = [side for side in "pn" if side not in measured]
        if missing:
            raise BlockError(f"no gain at {difference:g} V for the {' and '.join(missing)} plates")
        ratio = (side_gain("p", *measured["p"]) + side_gain("n", *measured["n"])) / zero
        # a few tenths of a percent; more would mean a top node driven into a junction
        if not abs(ratio - 1) < 0.02:
            raise BlockError(f"input gain at {difference:g} V is {ratio:.4f} of that at zero")
        ratios.append(ratio)
    return ratios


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


def side_gain(side, to_p, to_n):
    """Share of the input gain of plates on one side, from their gains to topp and topn: p plates track +vid/2
    and n plates -vid/2, then go to vcm."""
    return (to_p - to_n) / 2 if side == "p" else (to_n - to_p) / 2


def input_gain(gains):
    """Gain from the differential input to topn - topp."""
    return sum(side_gain(side, *gains[f"b{side}{bit}"]) for bit in MSB_PLATES for side in "pn")


def differential_gain(gains):
    """Change of topn - topp for every p plate lowered and every n plate raised by 1 V."""
    total = 0.0
    for bus, (to_p, to_n) in gains.items():
        total += to_p - to_n if bus.startswith("bp") else to_n - to_p
    return total


def array(directory, header, netlist, vdd, vcm):
    """Weights of every plate at both top nodes and the top-node capacitances, on the array that
    $SIGNOFF_NETLIST holds, loaded by the comparator and trim arrays of the same netlist."""
    bias_gains = directory / BIAS_GAINS
    bias_gains.unlink(missing_ok=True)
    try:
        log = comparator_trim.run_deck(directory, "sar_cdac_loaded", array_deck(header, netlist, vdd, vcm))
        gains = sar_cdac_weights.parse_log(log)
    except (comparator_trim.BenchError, sar_cdac_weights.BenchError) as error:
        raise BlockError(f"sar_cdac weights: {error}") from None
    capacitance = parse_capacitance(log)
    values = {}
    for bus in sar_cdac_weights.BUSES:
        values[f"weight_topp_{bus}"], values[f"weight_topn_{bus}"] = gains[bus]
    values["capacitance_topp"] = capacitance["topp"]
    values["capacitance_topn"] = capacitance["topn"]
    values["input_gain"] = input_gain(gains)
    if not bias_gains.is_file():
        raise BlockError(f"{bias_gains} was not written")
    ratios = parse_bias_gains(bias_gains.read_text(), gains)
    for index, (difference, ratio) in enumerate(zip(GAIN_DIFFERENCES, ratios)):
        values[f"gain_difference_{index}"] = difference
        values[f"gain_ratio_{index}"] = ratio
    return values, sar_cdac_weights.figures(gains), differential_gain(gains)


# comparator offset against the trim word

def near_decision():
    """comparator_trim's read of a decision, counting the latch left undecided at the read instead of failing.
    A bisection only lands there with its input within microvolts of the offset, and whichever way it
    then goes, the offset stays inside its last interval."""
    return comparator_trim.LATCH_STATE + [
        "let decision = swing gt 0",
        f"if {comparator_trim.UNRESOLVED}",
        "  let unresolved = unresolved + 1",
        "end",
    ]


def counting_unresolved(lines):
    block = comparator_trim.read_decision()
    found, index, replaced = [], 0, 0
    while index < len(lines):
        if lines[index:index + len(block)] == block:
            found += near_decision()
            index += len(block)
            replaced += 1
        else:
            found.append(lines[index])
            index += 1
    if not replaced:
        raise BlockError("comparator_trim's search no longer reads its decisions as the offset run expects")
    return found


def offset_control(vdd, ceiling):
    search = comparator_trim
    lines = [".control", "set noaskquit", f"let supply = {vdd}", "let halfsupply = supply / 2", "let unresolved = 0"]
    lines += search.search_start(ceiling=ceiling) + search.offset_search("t31", 31)
    lines += search.offset_search("t32", 32, "offset_t31", search.NEAR_SPAN, search.NEAR_HALVINGS)
    lines += ["let stride = 31 * (offset_t32 - offset_t31)"]
    lines += search.offset_search("t0", 0, "offset_t31 - stride", search.END_SPAN, search.END_HALVINGS)
    lines += ["echo RESULT offset_unresolved $&unresolved", "echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(counting_unresolved(lines))


def trim_steps(low, below, above):
    """Offset step of each trim bit: bits 0 to 4 share word 0 to 31 in binary proportion, bit 5 is word 0 to 32."""
    steps = [(below - low) * 2 ** bit / 31 for bit in range(TRIM_BITS - 1)]
    return steps + [above - low]


def comparator(directory, header, netlist, vdd):
    """Input offset at trim words 0, 31 and 32 on transistors, under the numerical-stop rule."""
    def deck_for(setting):
        return comparator_trim.deck_text(header, netlist, vdd, setting) + offset_control(vdd, setting.ceiling)

    try:
        place, setting, log = comparator_trim.run_settings(directory, "comparator_offset", deck_for,
                                                           comparator_trim.SETTINGS)
        low, below, above, unresolved = comparator_trim.need(comparator_trim.parse_log(log), "offset_t0", "offset_t31",
                                                             "offset_t32", "offset_unresolved")
    except comparator_trim.BenchError as error:
        raise BlockError(f"comparator offset: {error}") from None
    steps = trim_steps(low, below, above)
    values = {"offset_t0": low, **{f"trim_step_{bit}": step for bit, step in enumerate(steps)}}
    figures = {"offset_untrimmed_mv": abs(below + above) / 2 * 1e3, "offset_setting": place,
               "offset_unresolved": int(unresolved)}
    return values, figures


# droop of the floating top nodes

# The top switches open once, and the plates then set the top nodes apart by each level in turn,
# for three clock cycles each, with the comparator clocked. The loss of the difference over the
# last two cycles of a level, halved, is its loss a cycle. The twelve cycles cover a conversion's
# ten. At fast_hot the comparator's input pair and the switches take about 0.1 mV a cycle at
# 0.33 V apart, which adds up to several tenths of an LSB over a conversion.
DROOP_LEVELS = (0.7, 0.35, 0.15, 0.04)
PERIOD = 1 / 600e3
HIGH = PERIOD / 2 - 5e-9
FIRST_RISE = 300e-9
LEVEL_CYCLES = 3
READ_LEAD = 10e-9


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def level_step(index):
    """The plates move to a level just before a clock rise, as they do after a decision."""
    return rise(LEVEL_CYCLES * index) + 0.95 * PERIOD


def droop_deck(header, netlist, vdd, vcm, gain, setting):
    """The loaded array with every p plate lowered and every n plate raised by level / gain, gain being
    the change of topn - topp for 1 V on every plate pair."""
    opening = rise(0) + 0.9 * PERIOD
    enable = [(0.0, 0.0), (50e-9, 0.0), (55e-9, vdd), (opening, vdd), (opening + 5e-9, 0.0)]
    plus, minus = [(0.0, vcm)], [(0.0, vcm)]
    before = 0.0
    for index, level in enumerate(DROOP_LEVELS):
        moment = level_step(index)
        plus += [(moment, vcm - before / gain), (moment + 5e-9, vcm - level / gain)]
        minus += [(moment, vcm + before / gain), (moment + 5e-9, vcm + level / gain)]
        before = level

    def pwl(points):
        return "pwl(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points) + ")"

    reads = ["let difference = v(topn) - v(topp)"]
    for index, level in enumerate(DROOP_LEVELS):
        first = rise(LEVEL_CYCLES * index + 1) - READ_LEAD
        last = rise(LEVEL_CYCLES * index + 3) - READ_LEAD
        reads += [f"meas tran first{index} find difference at={first:.6e}",
                  f"meas tran last{index} find difference at={last:.6e}",
                  f"let loss = (first{index} - last{index}) / 2",
                  f"echo \"DROOP {level:g} $&first{index} $&loss\""]
    stop = rise(LEVEL_CYCLES * len(DROOP_LEVELS))
    plates = [f"vplate{bus} {bus} {'platep' if bus.startswith('bp') else 'platen'} 0" for bus in sar_cdac_weights.BUSES]
    lines = [
        "droop of the floating top nodes with the comparator clocked and the top switches open",
        loaded_circuit(header, netlist, vdd, vcm),
        setting.options,
        "",
        "* top and lsb nodes held at vcm by their top switches, then moved apart by their plates",
        f"venable enable 0 {pwl(enable)}",
        f"vplatep platep 0 {pwl(plus)}",
        f"vplaten platen 0 {pwl(minus)}",
        *plates,
        "* from the operating point the floating nodes sat near ground, and the top switches, in weak",
        "* inversion at slow_cold, took over a microsecond to pull them to vcm",
        f".ic v(topp)={vcm} v(topn)={vcm} v(lsbp)={vcm} v(lsbn)={vcm}",
        "",
        "* clock through the kit buffer, as comp_clk reaches the comparator",
        f"vclock clocksource 0 pulse(0 {vdd} {FIRST_RISE - 2.5e-9:.6e} 5n 5n {HIGH:.6e} {PERIOD:.6e})",
        "rclock clocksource clockin 1k",
        "",
        ".control",
        "set num_threads=1",
        "save v(topp) v(topn)",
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
    # gmin stepping that fails before source stepping finds the operating point is no failure
    if re.search(r"^\s*Error|(?<!gmin stepping )failed", text, re.MULTILINE):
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


def droop(directory, header, netlist, vdd, vcm, gain):
    def deck_for(setting):
        return droop_deck(header, netlist, vdd, vcm, gain, setting)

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
    """Every model parameter and the block figures behind them, one ngspice run at a time. The droop
    deck sets its levels through the array's measured gain."""
    directory.mkdir(parents=True, exist_ok=True)
    found, reported, gain = array(directory, header, netlist, vdd, vcm)
    results = [(found, reported), comparator(directory, header, netlist, vdd), noise(directory, header, netlist, vdd),
               droop(directory, header, netlist, vdd, vcm, gain)]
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
