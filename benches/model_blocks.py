"""Block simulations that set the real-number model's parameters, at one corner and sample."""

import math
import subprocess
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


def run_ngspice(directory, name, text):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise BlockError(f"ngspice exited with {process.returncode}, see {log}")
    return log.read_text(errors="replace")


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
    capacitance = parse_capacitance(run_ngspice(directory, "sar_cdac_capacitance", capacitance_deck(header, netlist, vdd)))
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


# noise of one decision

def noise(directory, header, netlist, vdd):
    try:
        figures = comparator_noise.estimate(directory, header, netlist, vdd)
    except comparator_noise.BenchError as error:
        raise BlockError(f"comparator noise: {error}") from None
    figures["noise_setting"] = figures.pop("solver_setting")
    return {"comparator_noise": figures["noise_mv"] * 1e-3}, figures


def parameters(directory, header, netlist, vdd, temp, vref, vcm):
    """Every model parameter and the block figures behind them; the three block runs go side by side."""
    directory.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(3) as pool:
        runs = [pool.submit(array, directory, header, netlist, vdd),
                pool.submit(comparator, directory, header, netlist, vdd),
                pool.submit(noise, directory, header, netlist, vdd)]
        results = [run.result() for run in runs]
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
