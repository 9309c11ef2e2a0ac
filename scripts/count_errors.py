#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from waves import WaveError, Waves, band, data_lines

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
SUPPLY = "vddh"
SHOWN_MISSES = 20


def read_checks(path):
    checks = []
    for number, fields in data_lines(path):
        try:
            start, end, name, level = float(fields[0]) * 1e-9, float(fields[1]) * 1e-9, fields[2], int(fields[3])
        except (IndexError, ValueError) as error:
            raise WaveError(f"{path} line {number} is not 'start_ns end_ns signal level'") from error
        if len(fields) != 4 or end < start or level not in (0, 1):
            raise WaveError(f"{path} line {number} is not 'start_ns end_ns signal level'")
        checks.append((start, end, name, level))
    if not checks:
        raise WaveError(f"{path} holds no check")
    return checks


def misses(waves, checks):
    """The checks that fail, each with the worst level seen."""
    supply = waves.nominal(SUPPLY)
    if supply <= 0:
        raise WaveError("VDDH never rises")
    failed = []
    for start, end, name, level in checks:
        low, high = band(level, supply)
        if start == end:
            seen = np.array([waves.at(name, start)])
        else:
            seen = waves.span(name, start, end)[1]
        worst = float(seen.max() if level == 0 else seen.min())
        if not low <= worst <= high:
            failed.append((start, end, name, level, worst))
    return failed


def describe(miss):
    start, end, name, level, worst = miss
    when = f"at {start * 1e6:.3f} us" if start == end else f"from {start * 1e6:.3f} to {end * 1e6:.3f} us"
    return f"miss: {name} {when} should be {'high' if level else 'low'}, reached {worst:.3f} V"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count outputs that miss their expected level.")
    parser.add_argument("bench", help="bench name: reads tests/cases/BENCH_checks.txt and $SIGNOFF_DIR/BENCH.txt")
    parser.add_argument("--checks", type=Path, help="checks file in place of the bench's own")
    parser.add_argument("--waves", type=Path, help="waveform file in place of the bench's own")
    args = parser.parse_args(argv)

    checks_path = args.checks or CASES / f"{args.bench}_checks.txt"
    waves_path = args.waves
    if waves_path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("count_errors: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        waves_path = Path(os.environ["SIGNOFF_DIR"]) / f"{args.bench}.txt"

    try:
        failed = misses(Waves.read(waves_path), read_checks(checks_path))
    except WaveError as error:
        print(f"count_errors: {error}", file=sys.stderr)
        return 2

    for miss in failed[:SHOWN_MISSES]:
        print(describe(miss))
    if len(failed) > SHOWN_MISSES:
        print(f"... and {len(failed) - SHOWN_MISSES} more misses")
    print(f"errors = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
