#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/flusi.toml"
BENCH = "yield"
ROW = "yield_edges"
RATES_MHZ = (2, 2.5, 3.2, 4, 5, 6.4, 8, 10, 12.5, 16, 20, 25, 32, 40)
CORNERS = ("ss_cold_wcs", "sf_cold", "fs_cold")   # slowest first, so a failing rate stops early
SAMPLES = 6                      # two batches of three at -j 3
VDDLS = (0.45, 0.5)
SLOT_TOLERANCE = 1e-3            # share of the half period
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class SearchError(Exception):
    pass


def half_ns(rate_mhz):
    return 500.0 / rate_mhz


# RESULTS

@dataclass
class Run:
    corner: str
    samples: int
    vddl: float
    rate_mhz: float
    failed: list            # failed edges, one a sample
    slack_ns: list          # least slack of each sample in which every edge followed
    delay_ns: list
    cpu_s: float = 0.0

    @property
    def passed(self):
        return all(count == 0 for count in self.failed)

    def result(self):
        if self.passed:
            return f"every edge followed, least slack {min(self.slack_ns):.1f} ns, worst delay {max(self.delay_ns):.2f} ns"
        failing = sum(count > 0 for count in self.failed)
        return f"{sum(self.failed)} edges did not follow, in {failing} of {self.samples} samples"


def figures(path):
    """The figures that a run of the yield bench printed, each exactly once."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise SearchError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in ("slot_ns", "failed_edges", "delay_ns", "slack_ns"):
            continue
        name, text = match.groups()
        if name in found:
            raise SearchError(f"{path} prints {name} twice")
        try:
            found[name] = float(text)
        except ValueError as error:
            raise SearchError(f"{path}: {name} is not a number ({text})") from error
    return found


def read_run(folder, corner, samples, vddl, rate_mhz):
    """One signoff sim run of the yield bench, every sample checked for its figures and its half period."""
    logs = sorted(Path(folder).glob(f"spec/{BENCH}/*/run.log"))
    if len(logs) != samples:
        raise SearchError(f"{folder} holds {len(logs)} runs of {BENCH}, not {samples}")
    run = Run(corner, samples, vddl, rate_mhz, [], [], [])
    for log in logs:
        found = figures(log)
        if "failed_edges" not in found or "slot_ns" not in found:
            raise SearchError(f"{log} prints no failed_edges or no slot_ns")
        if abs(found["slot_ns"] - half_ns(rate_mhz)) > SLOT_TOLERANCE * half_ns(rate_mhz):
            raise SearchError(f"{log}: the half period was {found['slot_ns']} ns, not {half_ns(rate_mhz):g} ns")
        count = found["failed_edges"]
        if count < 0 or count != int(count):
            raise SearchError(f"{log}: failed_edges = {count} is not a count")
        run.failed.append(int(count))
        if count == 0:
            if "slack_ns" not in found or "delay_ns" not in found:
                raise SearchError(f"{log}: every edge followed but slack_ns or delay_ns is missing")
            run.slack_ns.append(found["slack_ns"])
            run.delay_ns.append(found["delay_ns"])

    # signoff's own table of the row must agree with the logs
    judged = []
    try:
        with open(Path(folder) / "spec" / "values.csv", newline="") as table:
            for entry in csv.DictReader(table):
                if entry.get("row") == ROW:
                    judged.append(float(entry["value"]))
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise SearchError(f"{folder}: no readable spec/values.csv ({error})") from error
    if sorted(judged) != sorted(run.failed):
        raise SearchError(f"{folder}: signoff judged {sorted(judged)}, the logs say {sorted(run.failed)}")
    return run


# SEARCH

def search(rates, judge):
    """Highest rate of the grid that judge passes, by bisection, with a pass at the lowest rate taken as
    the start and a failure at the highest as the end. None if the lowest rate fails."""
    order = sorted(rates)
    if len(order) < 2 or len(set(order)) != len(order):
        raise SearchError("the grid needs two or more different rates")
    if not judge(order[0]):
        return None
    if judge(order[-1]):
        return order[-1]
    low, high = 0, len(order) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if judge(order[middle]):
            low = middle
        else:
            high = middle
    return order[low]


def most_steps(count):
    return 2 + math.ceil(math.log2(count - 1))


# RUNS

def simulate(signoff, folder, corner, samples, vddl, rate_mhz, jobs):
    command = [signoff, "sim", "-j", str(jobs), CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "--at", f"half_ns={half_ns(rate_mhz):g}", "--at", f"vddl={vddl:g}", "--out", str(folder)]
    # An earlier search's results must not stand in for a run that did not start.
    shutil.rmtree(folder, ignore_errors=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder.with_name(folder.name + ".log"), "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        # signoff exits 1 when a row is missed, which is a result here, so read_run decides what ran
        try:
            subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SearchError(f"cannot run {signoff}: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = read_run(folder, corner, samples, vddl, rate_mhz)
    run.cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return run


def judge_for(signoff, out, vddl, corners, samples, jobs, runs):
    def judge(rate_mhz):
        for corner in corners:
            folder = Path(out) / f"{corner}.vddl_{vddl:g}.rate_{rate_mhz:g}"
            run = simulate(signoff, folder, corner, samples, vddl, rate_mhz, jobs)
            runs.append(run)
            print(f"{corner}, VDDL {vddl:g} V, {rate_mhz:g} MHz, {samples} samples: {run.result()} "
                  f"({run.cpu_s:.0f} s CPU)", flush=True)
            if not run.passed:
                return False
        return True
    return judge


def report(highest, runs, command):
    lines = [f"Toggle-rate search, `{command}`, {datetime.now(timezone.utc):%Y-%m-%d}", "",
             "| VDDL (V) | Highest rate with every edge followed | Half period (ns) |", "|---|---|---|"]
    for vddl, rate in highest.items():
        if rate is None:
            lines.append(f"| {vddl:g} | none in the grid | |")
        else:
            top = " (top of the grid)" if rate == max(RATES_MHZ) else ""
            lines.append(f"| {vddl:g} | {rate:g} MHz{top} | {half_ns(rate):g} |")
    lines += ["", "| Corner | Samples | VDDL (V) | Rate (MHz) | Result | CPU (s) |", "|---|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run.corner} | {run.samples} | {run.vddl:g} | {run.rate_mhz:g} | {run.result()} | {run.cpu_s:.0f} |")
    lines.append("")
    lines.append(f"{len(runs)} runs, {sum(run.cpu_s for run in runs) / 60:.1f} CPU-minutes")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Highest input toggle rate at which every bit of the array follows.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "toggle")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples a corner, 2 or more")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--vddl", default=",".join(f"{value:g}" for value in VDDLS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("signoff takes 2 or more samples")
    corners = [name for name in args.corners.split(",") if name]
    vddls = [float(value) for value in args.vddl.split(",") if value]

    args.out.mkdir(parents=True, exist_ok=True)
    command = "python3 scripts/toggle_rate.py " + " ".join(argv if argv is not None else sys.argv[1:])
    runs, highest = [], {}
    try:
        for vddl in vddls:
            steps_before = len(runs)
            highest[vddl] = search(RATES_MHZ, judge_for(args.signoff, args.out, vddl, corners, args.samples,
                                                         args.jobs, runs))
            rates_run = {run.rate_mhz for run in runs[steps_before:]}
            if len(rates_run) > most_steps(len(RATES_MHZ)):
                raise SearchError(f"the search ran {len(rates_run)} rates, more than its bound")
    except SearchError as error:
        print(report(highest, runs, command.strip()))
        print(f"toggle rate: the search failed: {error}", file=sys.stderr)
        return 1

    text = report(highest, runs, command.strip())
    (args.out / "toggle.md").write_text(text)
    print(text)
    return 0 if all(rate is not None for rate in highest.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
