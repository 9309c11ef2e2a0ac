#!/usr/bin/env python3
"""Drain current against channel length for sg13_lv MOS, at the two corners that bound the slice."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ngspice_run import spice_init

LENGTHS_UM = [0.13, 0.15, 0.18, 0.22, 0.25, 0.3, 0.35, 0.45, 0.5, 0.75, 1.0, 2.0, 5.0]

# corner, process, temperature, |Vgs|, |Vds|
CASES = {
    "on_ss_cold": ("ss", 0, 0.45, 0.45),
    "off_ff_hot": ("ff", 85, 0.0, 1.32),
}


def models(process):
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    return f".lib {folder}/cornerMOSlv.lib mos_{process}"


def deck(process, temp, vgs, vds):
    lines = [f"length sweep {process} {temp}C", models(process), f".temp {temp}", ".param len=0.13u"]
    # one device each, source and bulk grounded, drain and gate on the magnitude with the type's sign
    lines += [f"vgn gn 0 {vgs}", f"vdn dn 0 {vds}", f"vgp gp 0 {-vgs}", f"vdp dp 0 {-vds}"]
    lines += ["xn dn gn 0 0 sg13_lv_nmos w=1u l={len}", "xp dp gp 0 0 sg13_lv_pmos w=1u l={len}"]
    lines += [".control", "set num_threads=1"]
    for length in LENGTHS_UM:
        lines += [f"alterparam len={length}u", "reset", "op", f"echo point {length} $&i(vdn) $&i(vdp)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(process, temp, vgs, vds):
    with tempfile.TemporaryDirectory() as work:
        folder = Path(work)
        spice_init(folder)
        (folder / "sweep.sp").write_text(deck(process, temp, vgs, vds))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=300)
    points = {}
    for length, nmos, pmos in re.findall(r"(?m)^point (\S+) (\S+) (\S+)$", done.stdout):
        points[float(length)] = (abs(float(nmos)), abs(float(pmos)))
    if done.returncode or len(points) != len(LENGTHS_UM):
        sys.exit(f"sweep at {process} {temp} C failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sweeps/length.csv")
    args = parser.parse_args()
    results = {name: run(*case) for name, case in CASES.items()}
    rows = ["l_um,nmos_on_ua_per_um,pmos_on_ua_per_um,nmos_on_per_l,pmos_on_per_l,nmos_off_na_per_um,pmos_off_na_per_um"]
    print(f"{'L um':>6} {'N on uA/um':>11} {'P on uA/um':>11} {'N on/L':>8} {'P on/L':>8} {'N off nA/um':>12} {'P off nA/um':>12}")
    for length in LENGTHS_UM:
        n_on, p_on = (value * 1e6 for value in results["on_ss_cold"][length])
        n_off, p_off = (value * 1e9 for value in results["off_ff_hot"][length])
        rows.append(f"{length},{n_on:.4g},{p_on:.4g},{n_on / length:.4g},{p_on / length:.4g},{n_off:.4g},{p_off:.4g}")
        print(f"{length:6.2f} {n_on:11.3f} {p_on:11.3f} {n_on / length:8.2f} {p_on / length:8.2f} {n_off:12.3f} {p_off:12.3f}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
