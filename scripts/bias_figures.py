#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from waves import WaveError, Waves, crossings, first_crossing, print_figures, run_folder, settled_from

SETTLED_SHARE = 0.1             # last part of a window whose mean is taken as its final level
EDGE_GUARD = 0.01               # part of a window left out before the next step's edge
SMALLEST_KICK = 10e-6           # V; below this the step did not move the loop measurably
CURRENT_BAND = 0.05             # of the final reference current
TIME_STEP_US = 0.01


def step_times(waves, supply):
    """Times of the one step up and the one step down that follow the supply's power-up."""
    values = waves[supply]
    top = float(values.max())
    step = top - float(values[-1])
    if not 0 < step < 0.2 * top:
        raise WaveError(f"{supply} does not step up and back down by a small amount")
    middle = top - step / 2
    ups = crossings(waves.time, values, middle, 1)
    downs = crossings(waves.time, values, middle, -1)
    if ups.size != 1 or downs.size != 1 or not ups[0] < downs[0]:
        raise WaveError(f"{supply} does not make exactly one step up followed by one step down")
    return float(ups[0]), float(downs[0])


def ringing(times, values):
    """Largest swing past the final level against the first kick, in % of that kick."""
    tail = times >= times[-1] - SETTLED_SHARE * (times[-1] - times[0])
    deviation = values - float(values[tail].mean())
    first = int(np.argmax(np.abs(deviation)))
    kick = float(deviation[first])
    if abs(kick) < SMALLEST_KICK:
        raise WaveError(f"the step moved the loop by only {abs(kick) * 1e6:.3g} uV")
    after = -np.sign(kick) * deviation[first:]
    return 100 * max(0.0, float(after.max())) / abs(kick), kick


def loop_figures(waves):
    up, down = step_times(waves, "vddh_bias")
    worst = 0.0
    for name, start, end in (("up", up, down - EDGE_GUARD * (down - up)), ("down", down, waves.end)):
        times, values = waves.span("xbias.vbn", start, end)
        share, kick = ringing(times, values)
        print(f"step {name}: vbn kicked by {kick * 1e3:+.4f} mV, swings back {share:.3f}% of that")
        worst = max(worst, share)
    return {"ringing_pct": worst}


def ready_time(waves, current, flag):
    """From VDDH at 90% until the flag is high and the current stays within its band to the end."""
    vddh = waves.nominal("vddh")
    if vddh <= 0:
        raise WaveError("VDDH never rises")
    ninety = first_crossing(waves.time, waves["vddh"], 0.9 * vddh, 1)
    values = np.abs(waves[current])
    tail = waves.time >= waves.end - SETTLED_SHARE * (waves.end - ninety)
    final = float(values[tail].mean())
    if final <= 0:
        raise WaveError(f"{current} carries no current at the end")
    settled = settled_from(waves.time, values, (1 - CURRENT_BAND) * final, (1 + CURRENT_BAND) * final)
    high = settled_from(waves.time, waves[flag], 0.9 * vddh, np.inf)
    if settled is None or high is None:
        raise WaveError(f"{current if settled is None else flag} has not settled at the end of the run")
    return max(0.0, max(settled, high) - ninety), final


def start_figures(folder):
    worst = 0.0
    for name in ("fast", "slow"):
        waves = Waves.read(folder / f"bias_start_{name}.txt")
        ready, final = ready_time(waves, "i(vmon)", "bias_ok")
        print(f"{name} ramp: ready {ready * 1e6:.3f} us after VDDH at 90%, final current {final * 1e9:.3f} nA")
        worst = max(worst, ready)
    return {"ready_us": round(worst * 1e6 / TIME_STEP_US) * TIME_STEP_US}


def figures(bench, folder):
    if bench == "bias_loop":
        return loop_figures(Waves.read(folder / "bias_loop.txt"))
    if bench == "bias_start":
        return start_figures(folder)
    raise WaveError(f"no figures for a bench named {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the bias loop and bias start-up benches.")
    parser.add_argument("bench", choices=["bias_loop", "bias_start"])
    parser.add_argument("--dir", type=Path, help="folder of the waveform files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = run_folder(args.dir)
        found = figures(args.bench, folder)
    except WaveError as error:
        print(f"bias_figures: {error}", file=sys.stderr)
        return 2
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
