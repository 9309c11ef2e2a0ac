import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))


def write_waves(path, time, signals):
    """A file laid out as ngspice's wrdata with wr_vecnames and wr_singlescale writes it."""
    names = ["time"] + [name if name.startswith("i(") else f"v({name})" for name in signals]
    table = np.column_stack([time] + [np.broadcast_to(values, np.shape(time)) for values in signals.values()])
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def step(time, at, low, high, edge=1e-9):
    """A level that moves from low to high in a linear edge starting at `at`."""
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)
