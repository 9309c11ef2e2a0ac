#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

from waves import (WaveError, Waves, band, crossings, data_lines, first_crossing, integral, print_figures, run_folder,
                   settled_from, wrong_way)

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
BITS = 8
OUTPUTS = [f"out{bit}" for bit in range(BITS)]
INPUTS = [f"in{bit}" for bit in range(BITS)]
BANK_SOURCES = {"vddh": "i(vhh)", "vddl": "i(vll)"}    # supply node and the current of its source
NEAR_ZERO = 0.001               # of the settled supply, taken as the start and end of a ramp
TIME_STEP_US = 0.01             # times are printed to the benches' resolution, so a bank already settled reads 0


def read_levels(path):
    levels = {}
    for number, fields in data_lines(path):
        if len(fields) != 2 or fields[0] not in OUTPUTS or fields[1] not in ("0", "1"):
            raise WaveError(f"{path} line {number} is not 'outN 0|1'")
        levels[fields[0]] = int(fields[1])
    if sorted(levels) != sorted(OUTPUTS):
        raise WaveError(f"{path} does not give a level for each of the eight outputs")
    return levels


def to_step(seconds):
    return round(seconds * 1e6 / TIME_STEP_US) * TIME_STEP_US


def settle_time(waves, levels, start, end, supply):
    """Time from start until every output holds its level to the end of the window."""
    latest = start
    for name, level in levels.items():
        times, values = waves.span(name, start, end)
        settled = settled_from(times, values, *band(level, supply))
        latest = max(latest, end if settled is None else settled)
    return latest - start


def supply_figures(waves, levels):
    vddl = waves["vddl"]
    peak = waves.nominal("vddl")
    vddh = waves.nominal("vddh")
    if peak <= 0 or vddh <= 0:
        raise WaveError("a supply never rises")
    time = waves.time

    ramp_start = first_crossing(time, vddl, NEAR_ZERO * peak, 1)
    ninety = first_crossing(time, vddl, 0.9 * peak, 1)
    fall_start = first_crossing(time, vddl, (1 - NEAR_ZERO) * peak, -1, after=ninety)
    zero = first_crossing(time, vddl, NEAR_ZERO * peak, -1, after=fall_start)

    wake = settle_time(waves, levels, ninety, fall_start, vddh)
    collapse = settle_time(waves, dict.fromkeys(levels, 0), zero, waves.end, vddh)

    glitch = 0.0
    for name, level in levels.items():
        glitch = max(glitch, wrong_way(waves.span(name, ramp_start, fall_start)[1], level))
        glitch = max(glitch, wrong_way(waves.span(name, fall_start, waves.end)[1], 0))

    return {"wake_us": to_step(wake), "glitch_pct": 100 * glitch / vddh, "collapse_us": to_step(collapse)}


def ready_time(waves, levels):
    vddh = waves.nominal("vddh")
    if vddh <= 0:
        raise WaveError("VDDH never rises")
    ninety = first_crossing(waves.time, waves["vddh"], 0.9 * vddh, 1)
    return settle_time(waves, levels, ninety, waves.end, vddh)


def edge_count(waves, name, threshold):
    values = waves[name]
    rises = crossings(waves.time, values, threshold, 1).size
    falls = crossings(waves.time, values, threshold, -1).size
    return rises, falls


def energy_per_bit(waves):
    """Energy per bit per input cycle from the bank's own supplies, in joules."""
    vddl = waves.nominal("vddl")
    vddh = waves.nominal("vddh")
    counts = {name: edge_count(waves, name, 0.5 * vddl) for name in INPUTS}
    counts |= {name: edge_count(waves, name, 0.5 * vddh) for name in OUTPUTS}
    cycles = counts[INPUTS[0]][0]
    if cycles < 1 or any(count != (cycles, cycles) for count in counts.values()):
        raise WaveError("inputs and outputs do not all make the same number of full cycles: "
                        + ", ".join(f"{name} {rises}/{falls}" for name, (rises, falls) in counts.items()))
    power = sum(-waves[node] * waves[source] for node, source in BANK_SOURCES.items())
    return integral(waves.time, power) / (BITS * cycles)


def standby_current(waves):
    vddh = waves.nominal("vddh")
    asserted = {"stby": 1, "vddl_ok": 1} | dict.fromkeys(OUTPUTS, 0)
    for name, level in asserted.items():
        low, high = band(level, vddh)
        values = waves[name]
        if values.min() < low or values.max() > high:
            raise WaveError(f"{name} leaves its {'high' if level else 'low'} level while the current is read")
    current = sum(-waves[source] for source in BANK_SOURCES.values())
    return integral(waves.time, current) / (waves.end - waves.start)


def figures(bench, folder, levels_path):
    if bench == "supply":
        return supply_figures(Waves.read(folder / "supply.txt"), read_levels(levels_path))
    if bench == "power_on":
        levels = read_levels(levels_path)
        fast = ready_time(Waves.read(folder / "power_on_fast.txt"), levels)
        slow = ready_time(Waves.read(folder / "power_on_slow.txt"), levels)
        print(f"ready after the 1 us ramp: {fast * 1e6:.3f} us, after the 100 us ramp: {slow * 1e6:.3f} us")
        return {"ready_us": to_step(max(fast, slow))}
    if bench == "energy":
        return {"energy_fj": energy_per_bit(Waves.read(folder / "energy.txt")) * 1e15}
    if bench == "standby":
        return {"current_na": standby_current(Waves.read(folder / "standby.txt")) * 1e9}
    raise WaveError(f"no figures for a bench named {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the supply, power-on, energy and standby benches.")
    parser.add_argument("bench", choices=["supply", "power_on", "energy", "standby"])
    parser.add_argument("--dir", type=Path, help="folder of the waveform files (default: $SIGNOFF_DIR)")
    parser.add_argument("--levels", type=Path, default=CASES / "static_levels.txt",
                        help="expected output levels of the static input pattern")
    args = parser.parse_args(argv)

    try:
        folder = run_folder(args.dir)
        found = figures(args.bench, folder, args.levels)
    except WaveError as error:
        print(f"bench_figures: {error}", file=sys.stderr)
        return 2
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
