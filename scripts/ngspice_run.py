import os
import re
import subprocess
from pathlib import Path

from waves import WaveError, Waves

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error",
                     re.IGNORECASE)


class SpiceError(WaveError):
    pass


def spice_init(folder):
    """Outside signoff ngspice must be told where the kit's compact models are.

    Times near 10 s need 15 digits in wrdata to resolve a nanosecond.
    """
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=15"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def kit_stdcells():
    """The kit's standard-cell netlists, which hold the benches' input drivers and load buffers."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    return path


def failures(log_text):
    """Lines of an ngspice log that say the run failed or stopped early."""
    return [line.strip() for line in log_text.splitlines() if FAILURE.search(line)]


def simulate(folder, text, stop):
    """Runs run.sp in folder and returns the waves.txt that it writes, checked to reach stop (s)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    found = failures((folder / "run.log").read_text(errors="replace"))
    if result.returncode != 0 or found:
        raise SpiceError(f"ngspice failed in {folder}: {'; '.join(found[:3]) or 'exit ' + str(result.returncode)}")
    waves = Waves.read(folder / "waves.txt")
    if waves.end < stop * (1 - 1e-6):
        raise SpiceError(f"the run in {folder} stopped at {waves.end:.6g} s, before {stop:.6g} s")
    return waves
