#!/usr/bin/env python3
"""Datasheet plots from the output folder of a signoff run of shale-split."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from converter_metrics import MetricsError, histogram_linearity, read_codes, sndr_db  # noqa: E402

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "shale_split.limits.toml"
RATE = 50e3
PLOTS = ("linearity", "spectrum", "offset")
CYCLES_LINE = re.compile(r"^\s*cycles\s*=\s*(\S+)\s*$", re.MULTILINE)
SAMPLE_WHERE = re.compile(r"(\S+) sample ([0-9]+)")


class PlotError(Exception):
    pass


def read_values(folder):
    """(row, where, value) of every line of spec/values.csv."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            lines = list(csv.DictReader(file))
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(lines, 2):
        try:
            values.append((line["row"], line["where"], float(line["value"])))
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path} line {number} has no row, where or number: {line}") from None
    return values


def limit(row, bound):
    try:
        with open(LIMITS, "rb") as file:
            rows = tomllib.load(file).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"can't read the limits in {LIMITS}: {error}") from None
    for entry in rows:
        if entry.get("name") == row and bound in entry:
            return float(entry[bound])
    raise PlotError(f"{LIMITS} has no {bound} for row {row}")


def model_run(folder, values, row, pick, chosen):
    """Run folder of the model bench: the one named, or else the one where row is worst."""
    if chosen is None:
        found = [(value, where) for name, where, value in values if name == row]
        if not found:
            raise PlotError(f"{folder}/spec/values.csv has no {row} row, so no model run to plot")
        chosen = pick(found)[1]
    run = folder / "spec" / "model" / chosen.replace(" ", "_")
    if not run.is_dir():
        raise PlotError(f"no run folder {run}")
    return run


def read_cycles(run):
    log = run / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise PlotError(f"can't read {log}: {error.strerror}") from None
    found = set(CYCLES_LINE.findall(text))
    if len(found) != 1 or not next(iter(found)).isdigit():
        raise PlotError(f"{log} must hold exactly one line 'cycles = N', and holds {sorted(found) or 'none'}")
    return int(found.pop())


def run_label(run):
    """The model run as signoff names it (bench, corner and sample), never the folder of this machine."""
    return "model, " + re.sub(r"_sample_(\d+)$", r" sample \1", run.name)


def finish(figure, source, path):
    figure.text(0.01, 0.01, f"from {source}", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def plot_linearity(run, out):
    result = histogram_linearity(read_codes(run / "ramp_codes.txt"))
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))

    for axes, name, data, bound in ((upper, "DNL", result["dnl"], limit("dnl", "max")),
                                    (lower, "INL", result["inl"], limit("inl", "max"))):
        axes.plot(result["code"], data, linewidth=0.6)
        axes.axhline(bound, color="tab:red", linestyle="--", linewidth=0.8)
        axes.axhline(-bound, color="tab:red", linestyle="--", linewidth=0.8)
        axes.set_ylabel(f"{name} (LSB)")
        span = max(1.25 * bound, 1.1 * numpy.max(numpy.abs(data)))
        axes.set_ylim(-span, span)
        axes.grid(alpha=0.3)

    lower.set_xlabel("code")
    upper.set_title(f"DNL {result['dnl_lsb']:.3f} LSB, end-point INL {result['inl_lsb']:.3f} LSB, "
                    f"{result['hits_per_code']:.1f} hits a code", fontsize=9)
    return finish(figure, run_label(run), out / "linearity.png")


def plot_spectrum(run, out):
    cycles = read_cycles(run)
    result = sndr_db(read_codes(run / "sine_codes.txt"), cycles)
    record = 2 * (result["bin"].size - 1)
    frequency = result["bin"][1:] * RATE / record / 1e3
    figure, axes = plt.subplots(figsize=(6.4, 3.6))

    axes.plot(frequency, result["dbfs"][1:], linewidth=0.6)
    axes.set_xlim(0, RATE / 2e3)
    axes.set_ylim(max(result["dbfs"][1:].min() - 5, -160), 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.grid(alpha=0.3)
    axes.set_title(f"{record}-point spectrum, no window, {cycles * RATE / record:.1f} Hz at "
                   f"{result['signal_dbfs']:.2f} dBFS, SNDR {result['sndr_db']:.2f} dB", fontsize=9)
    return finish(figure, run_label(run), out / "spectrum.png")


def plot_offset(folder, values, out):
    corners = {}
    for row, where, value in values:
        if row != "offset_trimmed":
            continue
        match = SAMPLE_WHERE.fullmatch(where)
        if not match:
            raise PlotError(f"offset_trimmed at '{where}' names no corner and sample")
        corners.setdefault(match[1], []).append((int(match[2]), value))
    if not corners:
        raise PlotError(f"{folder}/spec/values.csv has no offset_trimmed row")
    figure, axes = plt.subplots(figsize=(6.4, 3.6))

    for (corner, points), marker in zip(corners.items(), "osD^v"):
        sample, offset = numpy.array(sorted(points)).T
        axes.plot(sample, offset, marker, label=corner, markersize=4)
    bound = limit("offset_trimmed", "max")
    axes.axhline(bound, color="tab:red", linestyle="--", linewidth=0.8, label="limit")
    axes.set_ylim(0, max(1.35 * bound, 1.1 * max(value for points in corners.values() for _, value in points)))
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("offset after trim (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=4, loc="upper right")
    axes.set_title("Comparator offset after the trim search", fontsize=9)
    return finish(figure, "comparator_trim, " + ", ".join(f"{corner} samples" for corner in corners), out / "offset_trimmed.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG plots of DNL and INL, output spectrum and trimmed offset.")
    parser.add_argument("folder", type=Path, help="output folder of signoff run or signoff sim")
    parser.add_argument("--out", type=Path, help="folder for the PNG files (default FOLDER/plots)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--run", help="model run to plot, as values.csv names it (default the worst DNL and the worst SNDR)")
    options = parser.parse_args(argv)
    out = options.out or options.folder / "plots"

    failed = False
    try:
        values = read_values(options.folder)
        out.mkdir(parents=True, exist_ok=True)
    except (PlotError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in options.only:
        try:
            if name == "linearity":
                path = plot_linearity(model_run(options.folder, values, "dnl", max, options.run), out)
            elif name == "spectrum":
                path = plot_spectrum(model_run(options.folder, values, "sndr", min, options.run), out)
            else:
                path = plot_offset(options.folder, values, out)
            print(f"{name} = {path}")
        except (PlotError, MetricsError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
