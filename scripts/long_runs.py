#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from model_bench import OSDI
from ngspice_run import kit_stdcells, simulate, spice_init
from waves import WaveError, band, crossings, settled_from

ROOT = Path(__file__).resolve().parent.parent
NOTES = ROOT / "doc" / "design_notes.md"
HEADING = "## Long sequences on the model"
BITS = range(8)
PATTERN = (1, 0, 1, 1, 0, 0, 1, 0)   # static inputs, bit 0 first
VDDH = 1.2
VDDL = 0.5
PARK_RISE = (11e-6, 1.000011)      # s, VDDL at the rising trip
PARK_FALL = (1.000023, 2.000023)   # s, VDDL at the falling trip


# DECKS

def deck(fit_folder, title, sources, stop):
    # The core's inverters sit on VDDL and collapse with it. An input-high bit has its inverter's
    # input on ground, an input-low bit on VDDL.
    ins = " ".join(f"in{bit}" for bit in BITS)
    outs = " ".join(f"out{bit}" for bit in BITS)
    drives = " ".join("0" if level else "vddl" for level in PATTERN)
    card = (fit_folder / "model_card.spice").read_text()
    lines = [title, f".include {fit_folder / 'header.spice'}", f".include {kit_stdcells()}",
             f".include {ROOT / 'benches' / 'harness.inc'}"]
    lines += sources
    lines += [f"xdrivers {drives} {ins} vddl 0 in_drivers", f"xloads {outs} vddh 0 out_loads",
              "rref vref_source vref 10k", "xstby stby stby_a vddh 0 sg13g2_buf_1",
              f"nbank {ins} {outs} stby vref vddl_ok vddh vddl 0 flusi_fit", card]
    vectors = " ".join(["v(vddh)", "v(vddl)", "v(stby)", "v(vddl_ok)"] + [f"v(out{bit})" for bit in BITS])
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", f"save {vectors}", f"tran 10n {stop} 0 {float(stop) / 10000:g}",
              "set wr_vecnames", "set wr_singlescale", f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SEQUENCES = {
    "standby": ("standby of 10 s with VDDL collapsed, then wake", [
        f"vhh vddh 0 {VDDH}", "vrefsrc vref_source 0 0.2",
        f"vll vddl 0 pwl(0 {VDDL} 20u {VDDL} 21u 0 10 0 10.000001 {VDDL})",
        f"vstby stby_a 0 pwl(0 0 10u 0 10.001u {VDDH} 10.00002 {VDDH} 10.000020001 0)",
    ], "10.00004"),
    "park": ("VDDL parked 1 s at the rising trip, then 1 s at the falling trip", [
        f"vhh vddh 0 {VDDH}", "vrefsrc vref_source 0 0.2", "vstby stby_a 0 0",
        "vll vddl 0 pwl(0 0 10u 0 11u {rise} 1.000011 {rise} 1.000012 {high} 1.000022 {high} 1.000023 {fall} "
        "2.000023 {fall})",
    ], "2.000023"),
    "vddl_absent": ("VDDH power-up with VDDL absent for 1 s", [
        f"vhh vddh 0 pwl(0 0 1u {VDDH})", "vrefsrc vref_source 0 pwl(0 0 2u 0 2.1u 0.2)", "vstby stby_a 0 0",
        "vll vddl 0 0",
    ], "1"),
}


# FIGURES

def changes(waves, name, threshold):
    return int(crossings(waves.time, waves[name], threshold, 0).size)


def highest_share(waves, names, start, end):
    """Largest voltage of the named signals over a window, in % of VDDH."""
    peak = 0.0
    for name in names:
        peak = max(peak, float(np.max(waves.span(name, start, end)[1])))
    return 100.0 * peak / VDDH


def output_changes(waves):
    return sum(changes(waves, f"out{bit}", VDDH / 2) for bit in BITS)


def standby_figures(waves):
    release = crossings(waves.time, waves["stby"], VDDH / 2, -1)
    if release.size != 1:
        raise WaveError("STBY is not released exactly once")
    release = float(release[0])
    ready = release
    for bit in BITS:
        times, values = waves.span(f"out{bit}", release, waves.end)
        settled = settled_from(times, values, *band(PATTERN[bit], VDDH))
        if settled is None:
            raise WaveError(f"out{bit} is not at its level at the end")
        ready = max(ready, settled)
    ninety = float(crossings(waves.time, waves["vddl"], 0.9 * VDDL, 1)[-1])
    decided = crossings(waves.time, waves["vddl_ok"], VDDH / 2, 1)
    decided = decided[decided > ninety]
    if decided.size == 0:
        raise WaveError("VDDL_OK does not rise after the wake")
    return {
        "VDDL_OK rise after VDDL at 90%": f"{(decided[0] - ninety) * 1e9:.0f} ns",
        "outputs correct after STBY release": f"{(ready - release) * 1e9:.2f} ns",
        "highest output in standby": f"{highest_share(waves, [f'out{bit}' for bit in BITS], 10.1e-6, release):.3f} % of VDDH",
        "VDDL_OK changes": str(changes(waves, "vddl_ok", VDDH / 2)),
        "output changes": str(output_changes(waves)),
    }


def first_change(waves, start, end):
    found = crossings(*waves.span("vddl_ok", start, end), VDDH / 2, 0)
    return f"{(found[0] - start) * 1e6:.2f} us" if found.size else "none"


def park_figures(waves):
    return {
        "VDDL_OK change after parking at the rising trip": first_change(waves, *PARK_RISE),
        "VDDL_OK change after parking at the falling trip": first_change(waves, *PARK_FALL),
        "VDDL_OK changes": str(changes(waves, "vddl_ok", VDDH / 2)),
        "output changes": str(output_changes(waves)),
    }


def absent_figures(waves):
    return {
        "highest VDDL_OK": f"{highest_share(waves, ['vddl_ok'], waves.start, waves.end):.3f} % of VDDH",
        "highest output": f"{highest_share(waves, [f'out{bit}' for bit in BITS], waves.start, waves.end):.3f} % of VDDH",
        "VDDL_OK changes": str(changes(waves, "vddl_ok", VDDH / 2)),
    }


FIGURES = {"standby": standby_figures, "park": park_figures, "vddl_absent": absent_figures}


# RUNS

def trips(card):
    values = {}
    for line in card.splitlines():
        fields = line.lstrip("+ ").split("=")
        if len(fields) == 2 and fields[0] in ("trip_rise", "trip_fall"):
            values[fields[0]] = float(fields[1])
    if len(values) != 2:
        raise WaveError("the model card gives no trip_rise and trip_fall")
    return values


def run(fit_folder, out_folder, name):
    title, sources, stop = SEQUENCES[name]
    levels = trips((fit_folder / "model_card.spice").read_text())
    sources = [line.format(rise=levels["trip_rise"], fall=levels["trip_fall"], high=VDDL) for line in sources]
    folder = out_folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    waves = simulate(folder, deck(fit_folder, f"Flusi model, {title}", sources, stop), float(stop))
    return title, FIGURES[name](waves)


def section(results, command):
    lines = [HEADING, "",
             "These sequences are too long for CI, so they run on the Verilog-A model with the parameters that the "
             "model bench fitted at tt. The inputs are held at the static pattern "
             f"{''.join(str(level) for level in PATTERN)} (bit 0 first). The model holds its states exactly, so "
             "these runs say nothing about leakage drift of CP or CM over such times. The hold rows bound that on "
             "the transistors for 1 ms. The model's comparator has a smooth threshold and no noise, so with VDDL parked "
             "exactly at a trip it decides once, after about its decision time, and cannot show chatter that noise "
             "would cause in the transistors.", "",
             f"Generated by `{command}` (scripts/long_runs.py), model at tt.", "",
             "| Sequence | Figure | Value |", "|---|---|---|"]
    for title, figures in results:
        for figure, value in figures.items():
            lines.append(f"| {title} | {figure} | {value} |")
    return "\n".join(lines) + "\n"


def write_section(text):
    notes = NOTES.read_text()
    if HEADING in notes:
        start = notes.index(HEADING)
        following = notes.find("\n## ", start + len(HEADING))
        notes = notes[:start] + text + ("\n" + notes[following + 1:] if following >= 0 else "")
    else:
        notes = notes.rstrip("\n") + "\n\n" + text
    NOTES.write_text(notes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("fit_folder", type=Path, help="run folder of the model bench at tt")
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("--command", default="make long")
    args = parser.parse_args()
    for name in ("model_card.spice", "header.spice"):
        if not (args.fit_folder / name).is_file():
            raise WaveError(f"{args.fit_folder / name} is missing")
    results = [run(args.fit_folder.resolve(), args.out_folder.resolve(), name) for name in SEQUENCES]
    text = section(results, args.command)
    print(text)
    write_section(text)


if __name__ == "__main__":
    try:
        main()
    except (WaveError, OSError, ValueError, KeyError) as error:
        print(f"long runs: {error}", file=sys.stderr)
        sys.exit(1)
