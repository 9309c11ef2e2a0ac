#!/usr/bin/env python3
"""The own check that stands in while signoff cannot judge the bank's rows and faults.

signoff 1.6c reads each out_of_reach record of the locked row delay_floor_mismatch as a file's path; the
records are prose, so its spec check of signoff/flusi.toml stops at that row (signoff/pending, flusi:spec:run),
and its faults check, which compares each fault with that clean run, stops too (flusi:faults:*). This script
reads only what signoff itself wrote in that run, and judges nothing that signoff judged:

- rows: the spec check writes its table (spec/table.md), with each row's status, before it judges the rows
  one by one. A binding row that the stopped check never judged must have the status 'met' there, or stand
  in signoff/pending.
- faults: signoff plants each fault in a copy and runs the fault's row there before it reads the clean run.
  The row must fail in that run's report (faults/NAME/run/report.json) and be met in the clean run.

A missing or unreadable file, or a table row that cannot be matched to a row of the configuration, fails.
Usage: stand_in.py CONFIG SIGNOFF_OUT [PENDING]
"""
import fnmatch
import json
import re
import sys
import tomllib
from pathlib import Path

STOPPED_SPEC = "signoff itself failed"                       # the spec check's 'run' item when it stops
STOPPED_FAULT = "does not run without the fault either"      # the faults check's item when the clean run stopped


class StandInError(Exception):
    pass


def read_config(path, root):
    """The configuration's name, its [[spec]] rows (included files first, as signoff reads them) and [[fault]]s."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandInError(f"cannot read {path}: {error}")
    rows, faults = [], list(data.get("fault", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _, included, more_faults = read_config(Path(root) / include, root)
        rows += included
        faults += more_faults
    rows += data.get("spec", [])
    return data.get("name", Path(path).stem), rows, faults


def read_pending(path, name):
    """The pending keys of this configuration, as (check, item) patterns."""
    keys = []
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key = line.split()[0]
        parts = key.split(":")
        if len(parts) >= 2 and fnmatch.fnmatchcase(name, parts[0]):
            keys.append((parts[1], parts[2] if len(parts) > 2 else "*"))
    return keys


def is_pending(keys, check, item):
    return any(check == key_check and fnmatch.fnmatchcase(item, key_item) for key_check, key_item in keys)


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StandInError(f"cannot read {path}: {error}")


def read_table(path, rows):
    """{row name: status} from signoff's spec/table.md, whose first column is the row's about text."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StandInError(f"cannot read {path}: {error}")
    by_about = {}
    for row in rows:
        by_about.setdefault(row.get("about") or row["name"], []).append(row["name"])
    status = {}
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise StandInError(f"{path}: unparsed line {line!r}")
        names = by_about.get(cells[0])
        if not names:
            raise StandInError(f"{path}: no row of the configuration has the about text {cells[0]!r}")
        for name in names:
            status.setdefault(name, cells[7].removesuffix(" (stretch)"))
    return status


def met(status):
    """signoff's table says 'met', or 'met on the schematic' for a cell that the configuration simulates unextracted,
    which this kind of configuration notes and passes."""
    return status in ("met", "met on the schematic")


def stand_in(config, out, pending_file, root="."):
    """(lines, failures): what was read and judged, and how many of it failed."""
    name, rows, faults = read_config(config, root)
    pending = read_pending(pending_file, name)
    report = read_json(Path(out) / "report.json")
    checks = report.get("checks", {})
    if "spec" not in checks or "faults" not in checks and faults:
        raise StandInError(f"{out}/report.json lacks the spec or the faults check")
    spec_items = {item["name"]: item for item in checks["spec"]["items"]}
    lines, failures = [], 0
    stopped = any(item["status"] == "error" and STOPPED_SPEC in item.get("text", "")
                  for item in spec_items.values())
    table = read_table(Path(out) / "spec" / "table.md", rows) if stopped else {}
    if stopped:
        for row in rows:
            if row.get("stretch") or row["name"] in spec_items:
                continue
            status = table.get(row["name"])
            if status is None:
                raise StandInError(f"signoff's table lacks the row {row['name']}")
            if met(status):
                lines.append(f"row {row['name']}: {status} in signoff's table, not judged by the stopped check")
            elif is_pending(pending, "spec", row["name"]):
                lines.append(f"row {row['name']}: {status} in signoff's table, listed in signoff/pending")
            else:
                failures += 1
                lines.append(f"row {row['name']}: {status} in signoff's table, and not listed in signoff/pending: FAIL")
    fault_items = {item["name"]: item for item in checks.get("faults", {}).get("items", [])}
    for fault in faults:
        item = fault_items.get(fault.get("name"))
        if not item or STOPPED_FAULT not in item.get("text", ""):
            continue
        target, _, row = fault.get("fails", "").partition(":")
        if target != "spec" or not row:
            raise StandInError(f"fault {fault['name']} fails {fault.get('fails')!r}, not a row of spec")
        planted = read_json(Path(out) / "faults" / fault["name"] / "run" / "report.json")
        after = {entry["name"]: entry["status"] for entry in planted.get("checks", {}).get("spec", {}).get("items", [])}
        before = spec_items[row]["status"] if row in spec_items else table.get(row)
        clean = before == "pass" or met(before)
        caught = after.get(row) == "fail"
        if clean and caught:
            lines.append(f"fault {fault['name']}: caught, row {row} met without it and failed with it")
        else:
            failures += 1
            lines.append(f"fault {fault['name']}: not shown caught, row {row} was {before or 'absent'} without it "
                         f"and {after.get(row, 'absent')} with it: FAIL")
    if not stopped and not lines:
        lines.append("signoff judged every row and fault itself; nothing to stand in for")
    return lines, failures


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    config, out = argv[1], argv[2]
    pending_file = argv[3] if len(argv) == 4 else "signoff/pending"
    try:
        lines, failures = stand_in(config, out, pending_file)
    except StandInError as error:
        print(f"stand-in for {config}: ERROR {error}")
        return 1
    print(f"stand-in for {config} (signoff/pending, 'tool:' lines), from {out}:")
    for line in lines:
        print(f"  {line}")
    print(f"stand-in {'FAIL' if failures else 'PASS'}: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
