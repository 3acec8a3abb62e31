#!/usr/bin/env python3
"""Linearity and SNDR of shale-split from its real-number model, with parameters from this run's block simulations."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import converter_metrics as metrics  # noqa: E402
import model_blocks  # noqa: E402

SIMULATOR = ROOT / "build/model/model_record"
SOURCES = [*sorted((ROOT / "model").glob("*.sv")), ROOT / "rtl/sar_ctrl.sv", ROOT / "benches/model_record.sv"]

# 72 ideal hits keep the measured average of the inner codes above 64 with a gain error of a few percent
HITS_PER_CODE = 72
SINE_RECORD = 4096
RATE = 50e3
SINE_TARGET = 1e3
DECISIONS = 10


class ModelError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise ModelError(f"{name} is not set")
    return value


def simulator():
    if not SIMULATOR.is_file():
        raise ModelError(f"{SIMULATOR} is missing; run make model")
    built = SIMULATOR.stat().st_mtime
    stale = [source.name for source in SOURCES if source.stat().st_mtime > built]
    if stale:
        raise ModelError(f"{SIMULATOR} is older than {', '.join(stale)}; run make model")
    return SIMULATOR


def convert(directory, name, inputs, parameters, seed, noiseless=False, residues=False):
    """Codes of the model for one record of differential inputs (and the residues before each decision, a row
    of ten for each input)."""
    input_path = directory / f"{name}_inputs.txt"
    code_path = directory / f"{name}_codes.txt"
    residue_path = directory / f"{name}_residues.txt"
    numpy.savetxt(input_path, numpy.asarray(inputs, float), fmt="%.12e")
    code_path.unlink(missing_ok=True)
    command = [str(simulator()), f"+parameters={parameters}", f"+inputs={input_path}", f"+codes={code_path}",
               f"+seed={seed}"]
    if noiseless:
        command.append("+noiseless")
    if residues:
        command.append(f"+residues={residue_path}")
    with open(directory / f"{name}.log", "w") as log:
        process = subprocess.run(command, cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise ModelError(f"the model stopped on {name} with {process.returncode}, see {directory / name}.log")
    try:
        codes = metrics.read_codes(code_path)
    except metrics.MetricsError as error:
        raise ModelError(f"{name}: {error}") from None
    if len(codes) != len(inputs):
        raise ModelError(f"{name}: {len(codes)} codes for {len(inputs)} inputs")
    if not residues:
        return codes
    try:
        found = numpy.loadtxt(residue_path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{name}: unreadable residues: {error}") from None
    if found.shape != (len(inputs), DECISIONS) or not numpy.all(numpy.isfinite(found)):
        raise ModelError(f"{name}: residues of shape {found.shape} for {len(inputs)} inputs of {DECISIONS} decisions")
    return codes, found


def search_result(directory):
    """Trim word and trimmed offset that the model's own noisy search left, from the ramp's log."""
    text = (directory / "ramp.log").read_text(errors="replace")
    found = {}
    for name in ("trim_word", "offset_trimmed_mv"):
        match = re.search(rf"^{name} = (-?[0-9.]+)$", text, re.MULTILINE)
        if not match:
            raise ModelError(f"no {name} in {directory / 'ramp.log'}")
        found[name] = float(match.group(1))
    return found


def main():
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        header = os.path.abspath(environment("SIGNOFF_HEADER"))
        netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
        vdd = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))
        vref = float(environment("SIGNOFF_VREF"))
        vcm = float(environment("SIGNOFF_VCM"))
        # a nominal run has no mismatch seed, and its noise takes seed 0
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        simulator()

        values, figures = model_blocks.parameters(directory, header, netlist, vdd, temp, vref, vcm)
        parameters = directory / "model_parameters.txt"
        model_blocks.write_parameters(parameters, values)

        ramp = metrics.ramp_record(HITS_PER_CODE)
        linearity = metrics.histogram_linearity(convert(directory, "ramp", ramp, parameters, seed))
        search = search_result(directory)
        cycles = metrics.coherent_cycles(SINE_RECORD, RATE, SINE_TARGET)
        sine = metrics.sine_record(cycles, SINE_RECORD)
        spectrum = metrics.sndr_db(convert(directory, "sine", sine, parameters, seed), cycles)
    except (ValueError, OSError, ModelError, model_blocks.BlockError, metrics.MetricsError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {linearity['dnl_lsb']:.4f}")
    print(f"inl_lsb = {linearity['inl_lsb']:.4f}")
    print(f"hits_per_code = {linearity['hits_per_code']:.2f}")
    print(f"sndr_db = {spectrum['sndr_db']:.3f}")
    print(f"enob_bits = {spectrum['enob_bits']:.3f}")
    print(f"ramp_conversions = {len(ramp)}")
    print(f"sine_conversions = {SINE_RECORD}")
    print(f"cycles = {cycles}")
    print(f"model_trim_word = {search['trim_word']:.0f}")
    print(f"model_offset_trimmed_mv = {search['offset_trimmed_mv']:.4f}")
    print(f"comparator_noise_mv = {values['comparator_noise'] * 1e3:.4f}")
    for name in ("offset_untrimmed_mv", "weight_error_lsb", "weight_error_diff_lsb",
                 "integration_ns", "density_nv", "pair_current_ua", "droop_loss_uv"):
        print(f"{name} = {figures[name]:.5g}")
    print(f"offset_setting = {figures['offset_setting']}")
    print(f"offset_unresolved = {figures['offset_unresolved']}")
    print(f"noise_setting = {figures['noise_setting']}")
    print(f"droop_setting = {figures['droop_setting']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
