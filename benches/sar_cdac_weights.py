#!/usr/bin/env python3
"""Bit weights of the split array at the MSB top nodes, from small-signal charge sharing."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BITS = ["8", "7", "6", "5", "4", "3", "2", "1", "0"]
BUSES = [f"b{side}{bit}" for side in "pn" for bit in BITS[:5] + ["s"] + BITS[5:]]
FREQUENCY = 100e3

# the termination unit stands for one more bit-0 step, so the whole array is 512 LSB
FULL_SCALE_LSB = 512
SEGMENT_LSB = 16


class BenchError(Exception):
    pass



def weight_loop(buses, frequency):
    """Control lines that drive each bus in turn and echo its gain to both top nodes."""
    return f"""foreach bus {" ".join(buses)}
  alter v$bus acmag=1
  ac lin 1 {frequency:g} {frequency:g}
  let gp = real(v(topp))
  let gn = real(v(topn))
  echo "WEIGHT $bus $&gp $&gn"
  alter v$bus acmag=0
end"""


def deck_text(header, netlist, vdd):
    sources = "\n".join(f"v{bus} {bus} vcm dc 0 ac 0" for bus in BUSES)
    return f"""sar_cdac weights at the msb top nodes
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/top_switch.sp"

vvdd vdd 0 {vdd}
vvcm vcm 0 0.5

* array as the converter loads it, with its four top switches open
xdac topp topn lsbp lsbn bp8 bp7 bp6 bp5 bp4 bps bp3 bp2 bp1 bp0
+ bn8 bn7 bn6 bn5 bn4 bns bn3 bn2 bn1 bn0 vcm 0 sar_cdac
xswtp topp vcm 0 vdd 0 top_switch
xswtn topn vcm 0 vdd 0 top_switch
xswlp lsbp vcm 0 vdd 0 top_switch
xswln lsbn vcm 0 vdd 0 top_switch

* dc paths for the floating nodes, under 1e-5 of their admittance at {FREQUENCY:g} Hz
rdctp topp vcm 1e12
rdctn topn vcm 1e12
rdclp lsbp vcm 1e12
rdcln lsbn vcm 1e12

* bottom-plate buses, held at vcm but one
{sources}

.control
set num_threads=1
{weight_loop(BUSES, FREQUENCY)}
echo DONE
quit
.endc
.end
"""


def parse_log(text):
    if "DONE" not in text.split():
        raise BenchError("ngspice stopped before the end of the control block")
    if re.search(r"^\s*Error|[Ss]ingular|aborted", text, re.MULTILINE):
        raise BenchError("ngspice reported an error")
    gains = {}
    for line in text.splitlines():
        if not line.startswith("WEIGHT"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in BUSES:
            raise BenchError(f"unreadable line: {line}")
        try:
            values = float(fields[2]), float(fields[3])
        except ValueError:
            raise BenchError(f"unreadable line: {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"not a number: {line}")
        gains[fields[1]] = values
    missing = [bus for bus in BUSES if bus not in gains]
    if missing:
        raise BenchError("no weight for " + " ".join(missing))
    return gains


def binary_errors(weights):
    """Errors in LSB of bits 8 to 0 and of the LSB segment, against their binary shares of the whole array.

    weights maps "8" to "0" to the gain from each bus to the MSB top node. The gain error is removed by scaling
    the whole array (bits 8 to 0 and one more bit-0 step for the termination unit) to 512 LSB.
    """
    if sorted(weights) != sorted(BITS):
        raise BenchError("weights of bits 8 to 0 are needed")
    whole = sum(weights.values()) + weights["0"]
    if not whole > 0:
        raise BenchError("the array has no gain")
    scale = FULL_SCALE_LSB / whole
    errors = {bit: weights[bit] * scale - 2 ** int(bit) for bit in BITS}
    segment = weights["3"] + weights["2"] + weights["1"] + 2 * weights["0"]
    errors["segment"] = segment * scale - SEGMENT_LSB
    return errors, scale


def figures(gains):
    values = {}
    worst = 0.0
    sides = {
        "p": {bit: gains[f"bp{bit}"][0] for bit in BITS},
        "n": {bit: gains[f"bn{bit}"][1] for bit in BITS},
        # both buses of a bit pair move apart, as in a conversion
        "diff": {bit: (gains[f"bp{bit}"][0] - gains[f"bp{bit}"][1] - gains[f"bn{bit}"][0] + gains[f"bn{bit}"][1]) / 2
                 for bit in BITS},
    }
    for side, weights in sides.items():
        errors, scale = binary_errors(weights)
        for bit, error in errors.items():
            values[f"error_{side}_{bit}_lsb"] = error
        for bit in BITS:
            values[f"weight_{side}_{bit}_lsb"] = weights[bit] * scale
        values[f"segment_{side}_lsb"] = (weights["3"] + weights["2"] + weights["1"] + 2 * weights["0"]) * scale
        largest = max(abs(error) for error in errors.values())
        values[f"weight_error_{side}_lsb"] = largest
        if side != "diff":
            worst = max(worst, largest)
    values["weight_error_lsb"] = worst
    return values


def run_deck(directory, text):
    deck = directory / "sar_cdac_weights.sp"
    log = directory / "sar_cdac_weights.log"
    deck.write_text(text)
    with open(log, "w") as output:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}, see {log}")
    return log.read_text(errors="replace")


def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        directory.mkdir(parents=True, exist_ok=True)
        values = figures(parse_log(run_deck(directory, deck_text(header, netlist, vdd))))
    except (KeyError, ValueError, OSError, BenchError) as error:
        print(f"sar_cdac_weights: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
