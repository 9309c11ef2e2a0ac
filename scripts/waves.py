import math
import os
import re
from pathlib import Path

import numpy as np

LOW_SHARE = 0.1                 # of VDDH, highest valid low level
HIGH_SHARE = 0.9                # of VDDH, lowest valid high level
TIME_SLACK = 1e-12              # s; a window may end this far past the last point after rounding


class WaveError(Exception):
    pass


def data_lines(path):
    """(line number, fields) of each line of a text file that is neither blank nor a comment."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    return [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]


def signal_name(column):
    column = column.strip().lower()
    branch = re.fullmatch(r"(\S+)#branch", column)
    if branch:
        return f"i({branch.group(1)})"
    voltage = re.fullmatch(r"v\((\S+)\)", column)
    if voltage:
        return voltage.group(1)
    return column


class Waves:
    def __init__(self, time, signals):
        self.time = np.asarray(time, dtype=float)
        self.signals = {name: np.asarray(values, dtype=float) for name, values in signals.items()}
        if self.time.size < 2:
            raise WaveError("fewer than two time points")
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) < 0):
            raise WaveError("time is not finite and ascending")
        for name, values in self.signals.items():
            if values.shape != self.time.shape:
                raise WaveError(f"{name} has {values.size} points against {self.time.size} times")
            if not np.all(np.isfinite(values)):
                raise WaveError(f"{name} holds a value that is not finite")

    @classmethod
    def read(cls, path):
        # ngspice wrdata with wr_vecnames and wr_singlescale: one header line, then one time column
        path = Path(path)
        try:
            lines = path.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise WaveError(f"cannot read {path}: {error}") from error
        lines = [line for line in lines if line.strip()]
        if len(lines) < 3:
            raise WaveError(f"{path} holds no waveform")
        names = [signal_name(column) for column in lines[0].split()]
        if not names or names[0] != "time" or len(set(names)) != len(names):
            raise WaveError(f"{path} has no header of the form 'time v(...) ...'")
        rows = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise WaveError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise WaveError(f"{path} line {number}: {error}") from error
        table = np.array(rows)
        return cls(table[:, 0], {name: table[:, index] for index, name in enumerate(names) if index})

    def __getitem__(self, name):
        if name not in self.signals:
            raise WaveError(f"no signal {name} in the waveform")
        return self.signals[name]

    @property
    def start(self):
        return float(self.time[0])

    @property
    def end(self):
        return float(self.time[-1])

    def within(self, time):
        if self.start - TIME_SLACK <= time < self.start:
            return self.start
        if self.end < time <= self.end + TIME_SLACK:
            return self.end
        return time

    def at(self, name, time):
        time = self.within(time)
        if not self.start <= time <= self.end:
            raise WaveError(f"{name} at {time:.4g} s lies outside the simulated {self.start:.4g} to {self.end:.4g} s")
        return float(np.interp(time, self.time, self[name]))

    def span(self, name, start, end):
        """Samples of one signal from start to end, with the end points interpolated."""
        start, end = self.within(start), self.within(end)
        if not self.start <= start <= end <= self.end:
            raise WaveError(f"{name} from {start:.4g} to {end:.4g} s lies outside the simulated "
                            f"{self.start:.4g} to {self.end:.4g} s")
        inside = (self.time > start) & (self.time < end)
        times = np.concatenate(([start], self.time[inside], [end]))
        return times, np.interp(times, self.time, self[name])

    def nominal(self, name):
        """The settled level of an ideal supply: its largest value."""
        return float(np.max(self[name]))


def band(level, supply):
    """Voltage limits of a logic level (0 or 1) on a supply."""
    if level == 0:
        return -math.inf, LOW_SHARE * supply
    if level == 1:
        return HIGH_SHARE * supply, math.inf
    raise WaveError(f"level {level} is neither 0 nor 1")


def crossings(times, values, threshold, direction):
    """Interpolated times where values pass threshold, rising (+1), falling (-1) or either (0)."""
    before, after = values[:-1], values[1:]
    rising = (before < threshold) & (after >= threshold)
    falling = (before > threshold) & (after <= threshold)
    chosen = {1: rising, -1: falling, 0: rising | falling}[direction]
    index = np.nonzero(chosen)[0]
    share = (threshold - before[index]) / (after[index] - before[index])
    return times[index] + share * (times[index + 1] - times[index])


def first_crossing(times, values, threshold, direction, after=-math.inf):
    found = crossings(times, values, threshold, direction)
    found = found[found > after]
    if found.size == 0:
        raise WaveError(f"no {'rising' if direction > 0 else 'falling'} crossing of {threshold:.4g}")
    return float(found[0])


def settled_from(times, values, low, high):
    """Time from which values stay within [low, high] to the end, or None if the last one is outside."""
    outside = (values < low) | (values > high)
    if outside[-1]:
        return None
    if not outside.any():
        return float(times[0])
    last = int(np.nonzero(outside)[0][-1])
    edge = low if values[last] < low else high
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + share * (times[last + 1] - times[last]))


def wrong_way(values, level):
    """Largest move against the direction of a signal heading for level 0 or 1."""
    if level == 0:
        return float(np.max(values - np.minimum.accumulate(values)))
    if level == 1:
        return float(np.max(np.maximum.accumulate(values) - values))
    raise WaveError(f"level {level} is neither 0 nor 1")


def integral(times, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def run_folder(folder):
    """The folder that holds a run's files: the one given, else signoff's $SIGNOFF_DIR."""
    if folder is not None:
        return folder
    if not os.environ.get("SIGNOFF_DIR"):
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"])


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
