#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

BITS = 8
BAND = 0.1                      # share of the rail within which a level counts as that rail
PLAN = re.compile(r"^op_plan codes ((?:\d+ )+)loads ((?:\d+(?:\.\d+)? ?)+)$")
CASE = re.compile(r"^op_(case|end) code=(\d+) cin_ff=(\d+(?:\.\d+)?)$")
VALUE = re.compile(r"^(v\([\w.]+\))\s*=\s*(\S+)$")
FALLBACK = "Transient op"                                   # ngspice's last resort, started or failed
GAVE_UP = ("simulation(s) aborted", "could not be simulated", "DC solution failed", "Timestep too small",
           "timestep too small")
STEPPED = ("gmin stepping", "source stepping")
SOLVER = (FALLBACK, *GAVE_UP, *STEPPED)
NEEDED = ["v(vddh)", "v(vddl)", "v(vddl_ok)"] + [f"v(in{bit})" for bit in range(BITS)] \
    + [f"v(out{bit})" for bit in range(BITS)]


class LogError(Exception):
    pass


def parse(text):
    """The plan (codes, loads) and one record per solve, in the order of the log."""
    plan = None
    cases = []
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if plan is None:
            match = PLAN.match(line)
            if match:
                plan = ([int(word) for word in match.group(1).split()],
                        [float(word) for word in match.group(2).split()])
            continue
        match = CASE.match(line)
        if match:
            kind, code, load = match.group(1), int(match.group(2)), float(match.group(3))
            if kind == "case":
                if current is not None:
                    raise LogError(f"line {number}: op_case before the op_end of code {current['code']}")
                current = {"code": code, "load": load, "notes": [], "values": {}}
            else:
                if current is None or (current["code"], current["load"]) != (code, load):
                    raise LogError(f"line {number}: op_end without its op_case")
                cases.append(current)
                current = None
            continue
        if current is None:
            if any(word in line for word in SOLVER):
                raise LogError(f"line {number}: solver message outside a solve: {line}")
            continue
        match = VALUE.match(line)
        if match:
            try:
                current["values"][match.group(1)] = float(match.group(2))
            except ValueError:
                current["values"][match.group(1)] = math.nan
        elif any(word in line for word in SOLVER):
            current["notes"].append(line)
    if plan is None:
        raise LogError("no op_plan line")
    if current is not None:
        cases.append(current | {"cut": True})
    return plan, cases


def level_error(name, value, high, rail):
    if not math.isfinite(value):
        return f"{name} is {value}"
    if high and value < (1 - BAND) * rail:
        return f"{name} at {value:.4g} V, not high"
    if not high and value > BAND * rail:
        return f"{name} at {value:.4g} V, not low"
    return None


def judge(case):
    """The reasons why a solve failed; empty when it passed."""
    reasons = []
    if case.get("cut"):
        reasons.append("the log ends inside the solve")
    notes = case["notes"]
    if any(FALLBACK in note for note in notes):
        reasons.append("fell back to the transient operating point")
    if any(word in note for note in notes for word in GAVE_UP):
        reasons.append("ngspice gave up")
    values = case["values"]
    missing = [name for name in NEEDED if name not in values]
    if missing:
        reasons.append("no value for " + " ".join(missing))
        return reasons
    vddh, vddl = values["v(vddh)"], values["v(vddl)"]
    if not (math.isfinite(vddh) and vddh > 0 and math.isfinite(vddl) and vddl > 0):
        reasons.append(f"supplies read {vddh} and {vddl} V")
        return reasons
    checks = [("VDDL_OK", values["v(vddl_ok)"], True, vddh)]
    for bit in range(BITS):
        high = bool(case["code"] >> bit & 1)
        checks.append((f"IN{bit}", values[f"v(in{bit})"], high, vddl))
        checks.append((f"OUT{bit}", values[f"v(out{bit})"], high, vddh))
    reasons += [error for error in (level_error(*check) for check in checks) if error]
    return reasons


def stepped(case):
    return any(word in note for note in case["notes"] for word in STEPPED)


def figures(text):
    (codes, loads), cases = parse(text)
    planned = [(code, load) for code in codes for load in loads]
    seen = [(case["code"], case["load"]) for case in cases]
    lines = []
    failures = 0
    for case in cases:
        reasons = judge(case)
        if reasons:
            failures += 1
            lines.append(f"failed: code 0x{case['code']:02X}, {case['load']:g} fF: " + "; ".join(reasons))
    for code, load in planned:
        if (code, load) not in seen:
            failures += 1
            lines.append(f"failed: code 0x{code:02X}, {load:g} fF: not in the log")
    extra = [key for key in seen if key not in planned]
    if extra or len(set(seen)) != len(seen):
        raise LogError("the log holds solves that the plan does not list, or one solve twice")
    found = {"failures": failures, "solves": len(planned), "stepped": sum(stepped(case) for case in cases)}
    return found, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Failures of the operating-point bench, from its log.")
    parser.add_argument("--log", type=Path, help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    path = args.log
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("op_figures: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        found, lines = figures(path.read_text(errors="replace"))
    except (OSError, LogError) as error:
        print(f"op_figures: {path}: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
