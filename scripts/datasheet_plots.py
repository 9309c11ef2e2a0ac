#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

import long_runs
import model_bench as bench
from ngspice_run import SpiceError, kit_stdcells, simulate as simulate_run, spice_init
from model_fit import FitError
from waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "datasheet"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SWEEP_VDDL = tuple(round(0.45 + 0.05 * step, 2) for step in range(12))
RISE_WINDOW = (0.30, 0.43)      # V, specification of the rising trip
SIZE = (6.4, 4.2)               # in, at DPI
DPI = 100
SOURCE_FONT = 6.5
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
IN_VOLTS = {"V": 1.0, "mV": 1e-3}
SAMPLE = re.compile(r"(\w+)(?: \S+=\S+)* sample (\d+)")
EDGE_KEYS = ("rise", "fall", "vddh_rise", "vddh_fall", "vddl_rise", "vddl_fall")

# STANDBY AND WAKE
STANDBY_SOURCES = [
    f"vhh vddh 0 {long_runs.VDDH:g}",
    "vrefsrc vref_source 0 0.2",
    f"vll vddl 0 pwl(0 {long_runs.VDDL:g} 10u {long_runs.VDDL:g} 11u 0 40u 0 41u {long_runs.VDDL:g})",
    f"vstby stby_a 0 pwl(0 0 5u 0 5.001u {long_runs.VDDH:g} 50u {long_runs.VDDH:g} 50.001u 0)",
]
STANDBY_STOP = "60e-6"
STANDBY_SPAN = (5e-6, 50e-6)    # s, STBY asserted
HIGH_BIT = long_runs.PATTERN.index(1)
LOW_BIT = long_runs.PATTERN.index(0)


class DatasheetError(Exception):
    pass


# VALUES.CSV

def read_values(path):
    """(line number, fields) of every line of values.csv after its header."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[0].strip():
            raise DatasheetError(f"{path} line {number} is garbled: {','.join(fields)!r}")
        rows.append((number, [field.strip() for field in fields]))
    return rows


def mismatch_samples(rows, row_name, path):
    """{(corner, sample): (value in V, netlist)} of one mismatch row."""
    found = {}
    for number, (row, where, value, unit, netlist) in rows:
        if row != row_name:
            continue
        match = SAMPLE.fullmatch(where)
        if not match:
            raise DatasheetError(f"{path} line {number}: '{where}' names no corner and sample")
        if unit not in IN_VOLTS:
            raise DatasheetError(f"{path} line {number}: unit '{unit}' is not V or mV")
        try:
            volts = float(value) * IN_VOLTS[unit]
        except ValueError:
            raise DatasheetError(f"{path} line {number}: '{value}' is not a number") from None
        if not math.isfinite(volts):
            raise DatasheetError(f"{path} line {number}: '{value}' is not finite")
        key = (match.group(1), int(match.group(2)))
        if key in found:
            raise DatasheetError(f"{path} line {number}: {row_name} at {key[0]} sample {key[1]} comes twice")
        found[key] = (volts, netlist)
    return found


def detector_trips(path):
    """{corner: [(sample, rising trip, falling trip)]} in V, and the netlists that the rows name."""
    rows = read_values(path)
    rise = mismatch_samples(rows, "detector_rise_mismatch", path)
    hysteresis = mismatch_samples(rows, "detector_fall_mismatch", path)

    unpaired = sorted(set(rise) ^ set(hysteresis))
    if unpaired:
        missing = [f"{corner} sample {sample} has no {'hysteresis' if (corner, sample) in rise else 'rising trip'}"
                   for corner, sample in unpaired]
        raise DatasheetError(f"{path}: {'; '.join(missing)}")

    trips = {}
    for corner in CORNERS:
        samples = sorted(sample for name, sample in rise if name == corner)
        if not samples:
            raise DatasheetError(f"{path} holds no detector mismatch sample at {corner}")
        gaps = sorted(set(range(1, samples[-1] + 1)) - set(samples))
        if gaps or samples[0] != 1:
            raise DatasheetError(f"{path}: detector mismatch samples {gaps or [0]} missing at {corner}")
        trips[corner] = [(sample, rise[corner, sample][0], rise[corner, sample][0] - hysteresis[corner, sample][0])
                         for sample in samples]
    netlists = sorted({netlist for _, netlist in list(rise.values()) + list(hysteresis.values())})
    return trips, netlists


# MODEL BENCH FOLDERS

def number(mapping, key, source):
    value = mapping.get(key) if isinstance(mapping, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{source}: no finite value for '{key}'")
    return float(value)


def entry(mapping, key, source):
    if not isinstance(mapping, dict) or not isinstance(mapping.get(key), dict):
        raise DatasheetError(f"{source} has no '{key}'")
    return mapping[key]


def read_corner(run, corner):
    folder = run / "spec" / "model" / corner
    for name in ("model_fit.json", "model_card.spice", "header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise DatasheetError(f"{folder / name} is missing")
    source = folder / "model_fit.json"
    try:
        record = json.loads(source.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{source}: {error}") from error
    if not isinstance(record, dict) or record.get("corner") != corner:
        raise DatasheetError(f"{source} is not the model bench's record at {corner}")
    for key in ("points", "transistor", "detector", "parameters"):
        entry(record, key, source)

    # The card is what sign-off simulated, so the parameters that the runs here use must give it again.
    card = (folder / "model_card.spice").read_text()
    if card.strip() != bench.model_card(record["parameters"]).strip():
        raise DatasheetError(f"{folder / 'model_card.spice'} does not match the parameters in {source}")
    return folder, record


def fitted_names():
    return [f"fit_a_{vddl:g}" for vddl in bench.FIT_VDDL]


def conditions(record, source):
    """VDDH and temperature of the corner's own points."""
    points = entry(record, "points", source)
    check = entry(points, "check", source)
    vddh, temp = number(check, "vddh", source), number(check, "temp", source)
    if number(check, "vddl", source) != bench.CHECK_VDDL:
        raise DatasheetError(f"{source}: the check point is not at VDDL {bench.CHECK_VDDL:g} V")
    for name in fitted_names():
        point = entry(points, name, source)
        if (number(point, "vddh", source), number(point, "temp", source)) != (vddh, temp):
            raise DatasheetError(f"{source}: {name} is not at the check point's VDDH and temperature")
    return vddh, temp


def transistor_points(record, source):
    """(VDDL, mean delay in s, energy per bit per cycle in J, fitted) of each array run at the corner's own point."""
    conditions(record, source)
    detector = entry(record, "detector", source)
    for key in ("quiescent_vddh", "quiescent_vddl"):
        number(detector, key, source)
    result = []
    for name in fitted_names() + ["check"]:
        figures = entry(entry(record, "transistor", source), name, source)
        if figures.get("unswitched") != 0:
            raise DatasheetError(f"{source}: transistor run {name} has {figures.get('unswitched')} unswitched edges")
        for key in EDGE_KEYS:
            number(figures, key, f"{source} transistor {name}")
        if not (figures["rise"] > 0 and figures["fall"] > 0):
            raise DatasheetError(f"{source}: transistor run {name} has a delay that is not positive")
        point = record["points"][name]
        result.append((float(point["vddl"]), bench.mean_delay(figures), bench.energy_per_bit(figures, point, detector),
                       name != "check"))
    return sorted(result)


def block_sources(cells):
    """{block: 'extracted' or 'schematic'} from the comments ahead of each block in cells.spice."""
    sources = {}
    for line in cells.splitlines():
        match = re.fullmatch(r"\* (\w+)(, extracted by \w+)?", line.strip())
        if match:
            sources[match.group(1)] = "extracted" if match.group(2) else "schematic"
    return sources


def array_source(folders):
    kinds = set()
    for folder in folders:
        kind = block_sources((folder / "cells.spice").read_text()).get("shifter_array")
        if kind is None:
            raise DatasheetError(f"{folder / 'cells.spice'} does not say where shifter_array comes from")
        kinds.add(kind)
    return " and ".join(f"{kind} array" for kind in sorted(kinds))


# MODEL RUNS

def stdcells():
    try:
        return kit_stdcells()
    except SpiceError as error:
        raise DatasheetError(str(error)) from error


def simulate(folder, deck, stop):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spice_init(folder)
    return simulate_run(folder, deck, stop)


def measure(waves, point):
    figures = bench.edge_figures(waves, point)
    if figures["unswitched"]:
        raise DatasheetError(f"model at {point}: {figures['unswitched']} of 32 edges unswitched")
    return bench.mean_delay(figures), bench.energy_per_bit(figures, point)


def sweep_jobs(corner, folder, record, work):
    vddh, temp = conditions(record, folder / "model_fit.json")
    env = {"header": str((folder / "header.spice").resolve()), "stdcells": str(stdcells()), "temp": temp, "vddh": vddh}
    jobs = {}
    for vddl in SWEEP_VDDL:
        point = {"vddl": vddl, "vddh": vddh, "temp": temp}
        jobs[corner, vddl] = lambda point=point: measure(
            simulate(work / corner / f"vddl_{point['vddl']:g}", bench.model_deck(env, point, record["parameters"]),
                     bench.STOP), point)
    return jobs


def standby_job(folder, work):
    deck = long_runs.deck(folder.resolve(), "Flusi model, standby and wake", STANDBY_SOURCES, STANDBY_STOP)
    return lambda: simulate(work / "standby_wake", deck, float(STANDBY_STOP))


# PLOTS

def pyplot():
    # Imported here, so the tests, which plot nothing, need no matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, source, path):
    lines = source.count("\n") + 1
    figure.text(0.995, 0.005, source, ha="right", va="bottom", fontsize=SOURCE_FONT, color="0.35",
                multialignment="right")
    figure.tight_layout(rect=(0, 0.025 * lines, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def corner_label(corner, vddh, temp):
    return f"{corner}, VDDH {vddh:g} V, {temp:g} C"


def kind_handles(model_label):
    from matplotlib.lines import Line2D
    return [Line2D([], [], color="0.3", marker="o", linestyle="none", label="transistors, fitted point"),
            Line2D([], [], color="0.3", marker="s", markerfacecolor="white", linestyle="none",
                   label="transistors, 0.5 V (not a fitted point)"),
            Line2D([], [], color="0.3", label=model_label)]


def vddl_plot(plt, corners, model, column, scale, ylabel, title, source, path, log=False, headroom=0.0):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    corner_lines = []
    for corner, (vddh, temp, points) in corners.items():
        colour = COLOURS[corner]
        sweep = sorted((vddl, figures[column]) for (name, vddl), figures in model.items() if name == corner)
        line, = axes.plot([vddl for vddl, _ in sweep], [value * scale for _, value in sweep], color=colour,
                          label=corner_label(corner, vddh, temp))
        corner_lines.append(line)
        for vddl, *figures, fitted in points:
            axes.plot(vddl, figures[column] * scale, "o" if fitted else "s", color=colour,
                      markerfacecolor=colour if fitted else "white", markeredgewidth=1.3, markersize=6)
    if log:
        from matplotlib.ticker import LogLocator, ScalarFormatter
        axes.set_yscale("log")
        axes.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
        axes.yaxis.set_major_formatter(ScalarFormatter())
        axes.yaxis.set_minor_formatter(plt.NullFormatter())
    else:
        # room above the data for both legends
        bottom, top = axes.get_ylim()
        axes.set_ylim(bottom, top + headroom * (top - bottom))
    axes.set_xlabel("VDDL (V)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", color="0.9")
    first = axes.legend(handles=corner_lines, loc="upper right", fontsize=8)
    axes.add_artist(first)
    axes.legend(handles=kind_handles("Verilog-A model, VDDL step 50 mV"),
                loc="center right" if log else "upper left", fontsize=8)
    finish(plt, figure, source, path)


def trips_plot(plt, trips, source, path):
    from matplotlib.lines import Line2D
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.axhspan(*RISE_WINDOW, color="0.93", zorder=0)
    for level in RISE_WINDOW:
        axes.axhline(level, color="0.5", linestyle="--", linewidth=0.8, zorder=1)
    for corner in CORNERS:
        samples = np.array(trips[corner])
        colour = COLOURS[corner]
        axes.plot(samples[:, 0], samples[:, 1], "o", color=colour, markersize=4.5)
        axes.plot(samples[:, 0], samples[:, 2], "v", color=colour, markerfacecolor="white", markersize=4.5)
    handles = [Line2D([], [], color=COLOURS[corner], marker="s", linestyle="none", label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", marker="o", linestyle="none", label="rising trip"),
                Line2D([], [], color="0.3", marker="v", markerfacecolor="white", linestyle="none",
                       label="falling trip (rising minus hysteresis)"),
                Line2D([], [], color="0.5", linestyle="--", label="rising-trip limits 0.30 and 0.43 V")]
    axes.legend(handles=handles, loc="upper left", fontsize=7.5, ncol=2)
    count = max(len(trips[corner]) for corner in CORNERS)
    axes.set_xlim(0, count + 1)
    axes.set_ylim(RISE_WINDOW[0] - 0.03, RISE_WINDOW[1] + 0.04)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("VDDL at the trip (V)")
    axes.set_title("VDDL detector trips over mismatch samples, VREF 0.2 V", fontsize=10)
    finish(plt, figure, source, path)


def standby_plot(plt, waves, source, path):
    figure, axes = plt.subplots(3, 1, figsize=SIZE, dpi=DPI, sharex=True)
    time = waves.time * 1e6
    for panel in axes:
        panel.axvspan(*(value * 1e6 for value in STANDBY_SPAN), color="0.93", zorder=0)
        panel.set_ylim(-0.1, long_runs.VDDH * 1.12)
        panel.set_yticks([0, 0.5, 1.0])
        panel.grid(True, color="0.9")
    axes[0].plot(time, waves["vddl"], color="tab:orange", label="VDDL")
    axes[0].plot(time, waves["stby"], color="0.3", linestyle="--", label="STBY")
    axes[1].plot(time, waves["vddl_ok"], color="tab:purple", label="VDDL_OK")
    axes[2].plot(time, waves[f"out{HIGH_BIT}"], color="tab:blue", label=f"OUT{HIGH_BIT} (input high)")
    axes[2].plot(time, waves[f"out{LOW_BIT}"], color="tab:red", linestyle="--", label=f"OUT{LOW_BIT} (input low)")
    for panel in axes:
        panel.set_ylabel("V")
        panel.legend(loc="center", fontsize=7.5)
    axes[-1].set_xlabel("time (us), STBY asserted in the shaded span")
    axes[-1].set_xlim(time[0], time[-1])
    axes[0].set_title(f"Standby and wake, Verilog-A model at tt, VDDH {long_runs.VDDH:g} V, VREF 0.2 V", fontsize=10)
    finish(plt, figure, source, path)


# REPORT

def summary(corners, model, trips, wake):
    lines = []
    for corner, (vddh, temp, points) in corners.items():
        lines.append(corner_label(corner, vddh, temp))
        for vddl, delay, energy, fitted in points:
            lines.append(f"  transistors VDDL {vddl:g} V: {delay * 1e9:.3f} ns, {energy * 1e15:.1f} fJ"
                         f"{'' if fitted else ' (not fitted)'}")
        for vddl in SWEEP_VDDL:
            delay, energy = model[corner, vddl]
            lines.append(f"  model       VDDL {vddl:g} V: {delay * 1e9:.3f} ns, {energy * 1e15:.1f} fJ")
    for corner in CORNERS:
        rises = [rise for _, rise, _ in trips[corner]]
        falls = [fall for _, _, fall in trips[corner]]
        lines.append(f"detector {corner}: {len(rises)} samples, rising {min(rises):.4f} to {max(rises):.4f} V, "
                     f"falling {min(falls):.4f} to {max(falls):.4f} V")
    for name, value in wake.items():
        lines.append(f"standby and wake: {name} = {value}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a sign-off run of signoff/flusi.toml")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    args = parser.parse_args()
    run = args.run
    if not run.is_dir():
        raise DatasheetError(f"{run} is not a folder")
    if not bench.OSDI.is_file():
        raise DatasheetError(f"{bench.OSDI} is missing; run make model")
    stdcells()

    # inputs
    trips, netlists = detector_trips(run / "spec" / "values.csv")
    folders, records, corners = {}, {}, {}
    for corner in CORNERS:
        folders[corner], records[corner] = read_corner(run, corner)
        source = folders[corner] / "model_fit.json"
        corners[corner] = (*conditions(records[corner], source), transistor_points(records[corner], source))
    array = array_source(folders.values())

    # model runs, two at a time
    jobs = {}
    for corner in CORNERS:
        jobs.update(sweep_jobs(corner, folders[corner], records[corner], WORK))
    jobs["standby"] = standby_job(folders["tt"], WORK)
    results = bench.run_all(jobs)
    waves = results.pop("standby")
    model = results
    wake = long_runs.standby_figures(waves)

    # plots
    plt = pyplot()
    args.out.mkdir(parents=True, exist_ok=True)
    fitted = (f"sign-off run {run}, model bench at tt, ss_cold and ff_hot\n"
              f"transistors: {array}; model: Verilog-A with each corner's fitted card")
    vddl_plot(plt, corners, model, 0, 1e9, "mean of rise and fall delay (ns)",
              "Mean delay of the eight bits against VDDL", fitted, args.out / "delay_vddl.png", log=True)
    vddl_plot(plt, corners, model, 1, 1e15, "energy per bit per cycle (fJ)",
              "Energy per bit per cycle at 10 MHz against VDDL",
              fitted.replace("; model", " and the shared blocks' quiescent current; model"),
              args.out / "energy_vddl.png", headroom=0.45)
    trips_plot(plt, trips, f"sign-off run {run}, spec/values.csv; detector netlist: {', '.join(netlists)}",
               args.out / "detector_trips.png")
    standby_plot(plt, waves, f"sign-off run {run}; Verilog-A model with the card fitted at tt, no transistors",
                 args.out / "standby_wake.png")
    print(summary(corners, model, trips, wake))


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, bench.BenchError, WaveError, FitError, OSError, ValueError, KeyError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        sys.exit(1)
