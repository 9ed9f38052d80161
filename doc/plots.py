#!/usr/bin/env python3
"""Writes the datasheet plots doc/plot_step.png, plot_loop.png, plot_noise.png and plot_startup.png from signoff sim runs."""

import argparse
import csv
import importlib.util
import io
import shlex
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

LIMITS = ROOT / "signoff" / "tusvin.limits.toml"
SIZE = (8, 5)
DPI = 100
MARGIN = 2e-9
ERROR_FLOOR_PCT = 1e-4
NOISE_AT = 1e6
CAPTION_WIDTH = 125


class PlotError(Exception):
    pass


class CommandParser(argparse.ArgumentParser):
    def error(self, message):
        raise PlotError(message)


# runs

def parse_command(text):
    """Bench, run folders by corner and the --schematic flag of one `signoff sim` command line.

    The folders are OUT/spec/BENCH/CORNER for each corner that the command names, so the
    command must give both --out and --corner. One --at NAME=VALUE adds _NAME_VALUE to each,
    with the value written as a decimal number (spectrum=1 gives tt_spectrum_1.0).
    """
    try:
        words = shlex.split(text)
    except ValueError as error:
        raise PlotError(f"command {text!r}: {error}") from None
    if words[:2] != ["signoff", "sim"]:
        raise PlotError(f"command {text!r}: not a 'signoff sim' command")

    parser = CommandParser(prog="signoff sim", add_help=False)
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("-D", action="append")
    parser.add_argument("-j")
    parser.add_argument("--out")
    parser.add_argument("--corner")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--samples")
    parser.add_argument("--at", action="append")
    parser.add_argument("--seed")
    try:
        args, unknown = parser.parse_known_args(words[2:])
    except PlotError as error:
        raise PlotError(f"command {text!r}: {error}") from None
    if unknown:
        raise PlotError(f"command {text!r}: unknown arguments {' '.join(unknown)}")
    if len(args.benches) != 1:
        raise PlotError(f"command {text!r}: one bench needed, found {' '.join(args.benches)}")
    if not args.out:
        raise PlotError(f"command {text!r}: no --out folder")
    if not args.corner:
        raise PlotError(f"command {text!r}: no --corner list")

    bench = args.benches[0]
    out = Path(args.out)
    if not out.is_absolute():
        out = ROOT / out
    corners = args.corner.split(",")
    suffix = ""
    where = ""
    if args.at:
        if len(args.at) > 1 or "," in args.at[0] or "=" not in args.at[0]:
            raise PlotError(f"command {text!r}: one --at NAME=VALUE at most")
        name, value = args.at[0].split("=", 1)
        try:
            suffix = f"_{name}_{float(value)!r}"
            where = f" {name}={float(value)!r}"
        except ValueError:
            raise PlotError(f"command {text!r}: --at value {value!r} is not a number") from None
    folders = {corner: out / "spec" / bench / (corner + suffix) for corner in corners}
    for corner, folder in folders.items():
        if not folder.is_dir():
            raise PlotError(f"{bench} at {corner}: no run folder {folder}")
    return {"text": text, "bench": bench, "out": out, "folders": folders, "schematic": args.schematic,
            "where": {corner: corner + where for corner in corners}}


def check_measured(run):
    """Stop unless every corner of the run gave figures to signoff's table.

    signoff voids a run on any ngspice error, even one after the deck wrote its tables, and
    then leaves that corner out of values.csv. A run with --at NAME=VALUE is listed there as
    'CORNER NAME=VALUE'.
    """
    path = run["out"] / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{run['bench']}: no values.csv in {path.parent}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:2] != ["row", "where"]:
        raise PlotError(f"{path}: header must start with 'row,where'")
    measured = {row[1] for row in rows[1:] if len(row) > 1}
    for corner, folder in run["folders"].items():
        if run["where"][corner] not in measured:
            raise PlotError(f"{run['bench']} at {corner}: the run gave no figure, see {folder / 'run.log'}")


def netlist_view(run):
    """Extracted core or schematic, from the cells file of every run folder.

    signoff marks each extracted cell in the folder's cells.spice with a line
    '* NAME, extracted by Magic'.
    """
    views = set()
    for corner, folder in run["folders"].items():
        path = folder / "cells.spice"
        if not path.is_file():
            raise PlotError(f"{run['bench']} at {corner}: no cells.spice in {folder}")
        lines = path.read_text().splitlines()
        if not lines or not lines[0].startswith("* The cells of bench"):
            raise PlotError(f"{path}: does not start with signoff's cells header")
        extracted = sorted(line[2:].split(",")[0] for line in lines
                           if line.startswith("* ") and line.endswith(", extracted by Magic"))
        views.add(tuple(extracted))
    if len(views) != 1:
        raise PlotError(f"{run['bench']}: corners simulated different netlists")

    extracted = views.pop()
    if extracted and run["schematic"]:
        raise PlotError(f"{run['bench']}: command has --schematic but its runs hold extracted cells")
    if not extracted:
        return "schematic"
    return f"extracted core ({', '.join(extracted)}), the other cells from their schematics"


def describe():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PlotError(f"git describe: {error}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise PlotError(f"git describe: {result.stderr.strip() or 'no output'}")
    return result.stdout.strip()


def limit(row, bound):
    rows = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    if row not in rows or bound not in rows[row]:
        raise PlotError(f"{LIMITS.name}: no {bound} on row {row}")
    return float(rows[row][bound])


# data

def integration_start(table, response):
    starts = measure.phase_starts(table, "p2")
    starts = starts[(starts > response["step"]) & (starts < response["end"])]
    if starts.size != 1:
        raise measure.MeasureError(f"{table['name']}: {starts.size} p2 rises between the step's p1 end "
                                   "and its p2 end, exactly one needed")
    return float(starts[0])


def step_traces(folder):
    """Differential output around the step's integration phase at 50 MS/s, and its error.

    Times are in ns from the phase start. The error is against the stretched reference run's
    increment, in % of the step, as in the settle bench's error_50_pct.
    """
    figures, _ = measure.settle_figures(folder)
    reference = measure.read_table(Path(folder) / "settle_ref.txt", "time", measure.SETTLE_COLUMNS)
    table = measure.read_table(Path(folder) / "settle_50.txt", "time", measure.SETTLE_COLUMNS)
    response_ref = measure.step_response(reference)
    response = measure.step_response(table)
    start = integration_start(table, response)

    time = table["time"]
    shown = (time >= start - MARGIN) & (time <= response["end"] + MARGIN)
    error_time, error = measure.error_trace(table, response, response_ref, start, response["end"])
    return {
        "time_ns": 1e9 * (time[shown] - start),
        "vod": measure.vod_at(table, time[shown]),
        "end_ns": 1e9 * (response["end"] - start),
        "error_time_ns": 1e9 * (error_time - start),
        "error_pct": 100 * np.abs(error) / abs(response["vind"]),
        "error_50_pct": figures["error_50_pct"],
    }


def loop_traces(folder):
    table = measure.read_table(Path(folder) / "loop.txt", "frequency", measure.LOOP_COLUMNS)
    a, b, c, d = (table[f"{x}_re"] + 1j * table[f"{x}_im"] for x in "abcd")
    gain = measure.loop_gain(a, b, c, d)
    result = measure.margins(table["frequency"], gain)
    return {
        "frequency": table["frequency"],
        "magnitude_db": 20 * np.log10(np.abs(gain)),
        "phase_deg": np.degrees(np.unwrap(np.angle(gain))),
        "pm_deg": result["pm_deg"],
        "fc_mhz": result["fc_mhz"],
    }


def noise_spectrum(folder):
    """Input-referred noise in nV/rtHz over frequency, and its value at 1 MHz (log-log interpolation)."""
    table = measure.read_table(Path(folder) / "noise.txt", "frequency", ("vn",))
    frequency, density = table["frequency"], table["vn"]
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise measure.MeasureError(f"{table['name']}: frequency and noise must be positive for a log plot")
    if not frequency[0] <= NOISE_AT <= frequency[-1]:
        raise measure.MeasureError(f"{table['name']}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                                   f"does not hold {NOISE_AT:.4g} Hz")
    at = 10 ** np.interp(np.log10(NOISE_AT), np.log10(frequency), np.log10(density))
    return {"frequency": frequency, "vn_nv": 1e9 * density, "at_nv": 1e9 * float(at)}


def startup_traces(folder):
    """Output common mode and vdd/2 over clock cycles, their values at the phase ends, and the cycle count."""
    table = measure.read_table(Path(folder) / "startup.txt", "time", measure.STARTUP_COLUMNS)
    period = measure.clock_period(table)
    cycles, note = measure.startup_cycles(table)
    ends = np.sort(np.concatenate([measure.phase_ends(table, "p1"), measure.phase_ends(table, "p2")]))
    common = (table["outp"] + table["outn"]) / 2
    common_ends = (measure.value_at(table, "outp", ends) + measure.value_at(table, "outn", ends)) / 2
    return {
        "cycle": table["time"] / period,
        "common": common,
        "half": table["vcm"],
        "end_cycle": ends / period,
        "end_offset_mv": 1000 * (common_ends - measure.value_at(table, "vcm", ends)),
        "offset_mv": 1000 * (common - table["vcm"]),
        "cycles": cycles,
        "note": note,
    }


# figures

def caption(figure, run, view, commit):
    text = f"data: {run['text']}; commit {commit}; {view}"
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(text, CAPTION_WIDTH)), fontsize=7, va="bottom",
                family="monospace")


def finish(figure):
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    return buffer.getvalue()


def plot_step(run, view, commit):
    limit_pct = limit("settling", "max")
    figure = Figure(figsize=SIZE)
    top, bottom = figure.subplots(2, 1, sharex=True)
    for corner, folder in run["folders"].items():
        traces = step_traces(folder)
        line, = top.plot(traces["time_ns"], traces["vod"], linewidth=1,
                         label=f"{corner}: {traces['error_50_pct']:.3f}% at the phase end")
        bottom.semilogy(traces["error_time_ns"], np.maximum(traces["error_pct"], ERROR_FLOOR_PCT),
                        linewidth=1, color=line.get_color())
        bottom.plot(traces["end_ns"], max(traces["error_50_pct"], ERROR_FLOOR_PCT), "o", markersize=3,
                    color=line.get_color())
    bottom.axhline(limit_pct, color="red", linestyle="--", linewidth=1, label=f"limit {limit_pct:g}%")

    top.set_ylabel("outp - outn (V)")
    top.legend(fontsize=7, loc="lower right")
    top.grid(alpha=0.3)
    bottom.set_ylabel("|error| (% of step)")
    bottom.set_xlabel("time from the integration phase start (ns)")
    bottom.set_ylim(ERROR_FLOOR_PCT, 200)
    bottom.legend(fontsize=7, loc="upper right")
    bottom.grid(alpha=0.3, which="both")
    figure.suptitle("Step response at 50 MS/s, 0.8 V differential step, error against the stretched reference",
                    fontsize=10)
    caption(figure, run, view, commit)
    return finish(figure)


def plot_loop(run, view, commit):
    limit_deg = limit("phase_margin", "min")
    figure = Figure(figsize=SIZE)
    top, bottom = figure.subplots(2, 1, sharex=True)
    for corner, folder in run["folders"].items():
        traces = loop_traces(folder)
        line, = top.semilogx(traces["frequency"], traces["magnitude_db"], linewidth=1,
                             label=f"{corner}: pm {traces['pm_deg']:.1f} deg at {traces['fc_mhz']:.0f} MHz")
        bottom.semilogx(traces["frequency"], traces["phase_deg"], linewidth=1, color=line.get_color())
        bottom.plot(1e6 * traces["fc_mhz"], traces["pm_deg"] - 180, "o", markersize=3, color=line.get_color())
    top.axhline(0, color="black", linewidth=0.8)
    bottom.axhline(limit_deg - 180, color="red", linestyle="--", linewidth=1,
                   label=f"-180 + {limit_deg:g} deg (phase margin limit)")

    top.set_ylabel("|T| (dB)")
    top.legend(fontsize=7, loc="upper right")
    top.grid(alpha=0.3, which="both")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.legend(fontsize=7, loc="lower left")
    bottom.grid(alpha=0.3, which="both")
    figure.suptitle("Differential loop gain, integration phase held, next stage as load", fontsize=10)
    caption(figure, run, view, commit)
    return finish(figure)


def plot_noise(run, view, commit):
    limit_nv = limit("noise", "max")
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    for corner, folder in run["folders"].items():
        spectrum = noise_spectrum(folder)
        line, = axes.loglog(spectrum["frequency"], spectrum["vn_nv"], linewidth=1,
                            label=f"{corner}: {spectrum['at_nv']:.1f} nV/rtHz at 1 MHz")
        axes.plot(NOISE_AT, spectrum["at_nv"], "o", markersize=4, color=line.get_color())
    axes.plot(NOISE_AT, limit_nv, "x", color="red", markersize=7, label=f"limit at 1 MHz, {limit_nv:g} nV/rtHz")

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.suptitle("Noise referred to the stage input, estimate from .noise with the integration phase held", fontsize=10)
    caption(figure, run, view, commit)
    return finish(figure)


def plot_startup(run, view, commit):
    band_mv = 1000 * measure.CM_BAND
    limit_cycles = limit("cm_startup", "max")
    figure = Figure(figsize=SIZE)
    top, bottom = figure.subplots(2, 1, sharex=True)
    for corner, folder in run["folders"].items():
        traces = startup_traces(folder)
        if traces["note"]:
            print(f"plots.py: {traces['note']}", file=sys.stderr)
        line, = top.plot(traces["cycle"], traces["common"], linewidth=0.8,
                         label=f"{corner}: output common mode, in band after {traces['cycles']:.1f} cycles")
        top.plot(traces["cycle"], traces["half"], linewidth=0.8, linestyle="--", color="black",
                 label="vdd/2 (common-mode source)")
        bottom.plot(traces["cycle"], traces["offset_mv"], linewidth=0.5, color=line.get_color(), alpha=0.4)
        bottom.plot(traces["end_cycle"], traces["end_offset_mv"], ".", markersize=3, color=line.get_color(),
                    label=f"{corner}: at every phase end")
        bottom.axvline(traces["cycles"], color=line.get_color(), linewidth=0.8)
    for sign in (1, -1):
        bottom.axhline(sign * band_mv, color="red", linestyle="--", linewidth=1,
                       label=f"+-{band_mv:g} mV band" if sign > 0 else None)
    bottom.axvline(limit_cycles, color="red", linewidth=0.8, linestyle=":", label=f"limit {limit_cycles:g} cycles")

    top.set_ylabel("voltage (V)")
    top.legend(fontsize=7, loc="lower right")
    top.grid(alpha=0.3)
    bottom.set_ylabel("common mode - vdd/2 (mV)")
    bottom.set_ylim(-5 * band_mv, 5 * band_mv)
    bottom.set_xlabel("clock cycles at 50 MHz from the start of the supply ramp")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.grid(alpha=0.3)
    figure.suptitle("Output common mode during start-up, every capacitor discharged", fontsize=10)
    caption(figure, run, view, commit)
    return finish(figure)


PLOTS = {
    "settle": ("plot_step.png", plot_step),
    "loop": ("plot_loop.png", plot_loop),
    "noise": ("plot_noise.png", plot_noise),
    "startup": ("plot_startup.png", plot_startup),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim runs.")
    for bench in PLOTS:
        parser.add_argument(f"--{bench}", required=True, metavar="COMMAND",
                            help=f"the signoff sim command of the {bench} bench, which names its --out and --corner")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder for the PNGs (default doc)")
    args = parser.parse_args(argv)

    # every plot is drawn before any file is written
    images = {}
    try:
        commit = describe()
        for bench, (name, draw) in PLOTS.items():
            run = parse_command(getattr(args, bench))
            if run["bench"] != bench:
                raise PlotError(f"--{bench} command runs bench {run['bench']}")
            check_measured(run)
            images[name] = draw(run, netlist_view(run), commit)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 2

    args.doc.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        temporary = args.doc / f".{name}.tmp"
        temporary.write_bytes(data)
        temporary.replace(args.doc / name)
        print(f"{args.doc / name}: {len(data) // 1000} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
