#!/usr/bin/env python3
"""Self-checking bench of the controller around the real-number model, and the reset test, in Icarus Verilog."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ["model/model_parameters.sv", "benches/logic_tb.sv", "model/bit_driver.sv", "model/sar_cdac.sv",
         "model/trim_array.sv", "model/comparator.sv", "model/shale_split.sv"]
RESET = "benches/logic_reset.sv"
RTL = "rtl/sar_ctrl.sv"
NETLIST = "build/synth/sar_ctrl.v"
NETLIST_SOURCES = [RTL, "tools/synth.ys"]
SEED = 1
RUNS = [
    ("ideal", "tests/cases/logic_ideal.txt", ["+noiseless"]),
    ("trim_bottom", "tests/cases/logic_trim_bottom.txt", ["+noiseless"]),
    ("trim_top", "tests/cases/logic_trim_top.txt", ["+noiseless"]),
    ("search_noise", "tests/cases/logic_search_noise.txt", [f"+seed={SEED}"]),
    ("fair_votes", "tests/cases/logic_fair_votes.txt", [f"+seed={SEED}", "+fair_decisions"]),
]
SHOWN = 20


class LogicError(Exception):
    pass


def tally(text, name, marker):
    """The count printed once as 'name = N', which must equal the number of lines that start with marker."""
    found = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines '{name} = ...' where one was expected")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise LogicError(f"'{name} = {found[0]}' is not a count")
    count = int(found[0])
    listed = len(re.findall(rf"(?m)^{marker}", text))
    if listed != count:
        raise LogicError(f"{name} = {count}, but {listed} lines start with '{marker}'")
    return count


def controller(kind):
    """Sources of the controller: the RTL, or the synthesised netlist with the kit's cell models."""
    if kind == "rtl":
        return [ROOT / RTL]
    netlist = ROOT / NETLIST
    if not netlist.is_file():
        raise LogicError(f"{NETLIST} is missing; run make synth")
    stale = [source for source in NETLIST_SOURCES if (ROOT / source).stat().st_mtime > netlist.stat().st_mtime]
    if stale:
        raise LogicError(f"{NETLIST} is older than {', '.join(stale)}; run make synth")
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"{model} is missing")
    return [netlist, *models]


def build(out, name, top, sources):
    image = out / f"{name}.vvp"
    log = out / f"{name}.iverilog.log"
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicError(f"iverilog failed on {name}; see {log}")
    return image


def simulate(out, name, image, *plusargs):
    log = out / f"{name}.log"
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicError(f"vvp exited with {done.returncode} on {name}; see {log}")
    return done.stdout, log


def show(label, text, marker, log):
    lines = [line for line in text.splitlines() if line.startswith(marker)]
    for line in lines[:SHOWN]:
        print(f"{label}: {line}")
    if len(lines) > SHOWN:
        print(f"{label}: {len(lines) - SHOWN} more in {log}")


def run(out, kinds):
    failures = unknown = 0
    for kind in kinds:
        sources = controller(kind)
        bench = build(out, f"logic_tb_{kind}", "logic_tb", [*(ROOT / path for path in MODEL), *sources])
        reset = build(out, f"logic_reset_{kind}", "logic_reset", [ROOT / RESET, *sources])

        for name, parameters, plusargs in RUNS:
            text, log = simulate(out, f"logic_tb_{kind}_{name}", bench, f"+parameters={ROOT / parameters}", *plusargs)
            count = tally(text, "failures", "FAIL")
            show(f"{kind} {name}", text, "FAIL", log.name)
            print(f"{kind} {name}: {count} failed checks")
            failures += count

        text, log = simulate(out, f"logic_reset_{kind}", reset)
        count = tally(text, "reset_unknown_outputs", "unknown output")
        show(f"{kind} reset", text, "unknown output", log.name)
        print(f"{kind} reset: {count} outputs unknown after reset")
        unknown += count
    return failures, unknown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--controller", choices=["rtl", "gate", "both"], default="both")
    parser.add_argument("--out", help="folder for the logs (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic: give --out or set SIGNOFF_DIR")
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)
    kinds = ["rtl", "gate"] if args.controller == "both" else [args.controller]
    try:
        failures, unknown = run(out, kinds)
    except (LogicError, OSError) as error:
        sys.exit(f"logic: {error}")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
