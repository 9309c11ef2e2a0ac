import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import step, write_waves

import count_errors
from waves import WaveError, Waves

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "count_errors.py"
TIME = np.linspace(0, 200e-9, 2001)


def bank(tmp_path, **signals):
    return Waves.read(write_waves(tmp_path / "run.txt", TIME, {"vddh": 1.2} | signals))


def checks(*rows):
    return [(start * 1e-9, end * 1e-9, name, level) for start, end, name, level in rows]


def test_rising_output_passes_and_swapped_levels_fail(tmp_path):
    waves = bank(tmp_path, out0=step(TIME, 100e-9, 0.0, 1.2))
    assert count_errors.misses(waves, checks((99, 99, "out0", 0), (150, 150, "out0", 1))) == []
    assert len(count_errors.misses(waves, checks((99, 99, "out0", 1), (150, 150, "out0", 0)))) == 2


def test_middle_level_fails_either_way(tmp_path):
    waves = bank(tmp_path, out0=0.6)
    assert len(count_errors.misses(waves, checks((50, 50, "out0", 0), (50, 50, "out0", 1)))) == 2


@pytest.mark.parametrize("level, volts, fails", [
    (0, 0.11, False), (0, 0.13, True), (1, 1.09, False), (1, 1.07, True)])
def test_ten_percent_of_vddh(tmp_path, level, volts, fails):
    waves = bank(tmp_path, out0=volts)
    assert len(count_errors.misses(waves, checks((50, 50, "out0", level)))) == int(fails)


def test_threshold_follows_vddh(tmp_path):
    waves = Waves.read(write_waves(tmp_path / "run.txt", TIME, {"vddh": 0.6, "out0": 0.11}))
    assert len(count_errors.misses(waves, checks((50, 50, "out0", 0)))) == 1


def test_window_sees_a_glitch_between_samples(tmp_path):
    spike = step(TIME, 50e-9, 0.0, 0.5) - step(TIME, 51e-9, 0.0, 0.5)
    waves = bank(tmp_path, out0=spike)
    assert count_errors.misses(waves, checks((40, 40, "out0", 0), (60, 60, "out0", 0))) == []
    found = count_errors.misses(waves, checks((0, 99, "out0", 0)))
    assert len(found) == 1 and found[0][4] == pytest.approx(0.5)


def test_check_past_the_run_fails(tmp_path):
    waves = bank(tmp_path, out0=0.0)
    with pytest.raises(WaveError):
        count_errors.misses(waves, checks((150, 250, "out0", 0)))


@pytest.mark.parametrize("text", ["", "# only a comment\n", "10 20 out0\n", "10 x out0 0\n", "20 10 out0 0\n",
                                  "10 20 out0 2\n", "10 20 out0 0 1\n"])
def test_garbled_checks_fail(tmp_path, text):
    path = tmp_path / "checks.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        count_errors.read_checks(path)


def run(tmp_path, *args, folder=None):
    environment = {"PATH": "/usr/bin:/bin"} | ({"SIGNOFF_DIR": str(folder)} if folder else {})
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=environment)


def test_command_prints_the_count(tmp_path):
    write_waves(tmp_path / "probe.txt", TIME, {"vddh": 1.2, "out0": step(TIME, 100e-9, 0.0, 1.2)})
    (tmp_path / "checks.txt").write_text("# start_ns end_ns signal level\n99 99 out0 1\n150 150 out0 1\n")
    done = run(tmp_path, "probe", "--checks", str(tmp_path / "checks.txt"), folder=tmp_path)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "errors = 1"
    assert sum("=" in line for line in done.stdout.splitlines()) == 1


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated", "no_dir"])
def test_command_fails_without_a_figure(tmp_path, damage):
    (tmp_path / "checks.txt").write_text("99 99 out0 1\n150 150 out0 1\n")
    if damage == "garbled":
        (tmp_path / "probe.txt").write_text("time v(vddh) v(out0)\n0 1.2 0\n1e-9 1.2 Error\n")
    if damage == "truncated":
        write_waves(tmp_path / "probe.txt", TIME[:1200], {"vddh": 1.2, "out0": 0.0})
    folder = None if damage == "no_dir" else tmp_path
    done = run(tmp_path, "probe", "--checks", str(tmp_path / "checks.txt"), folder=folder)
    assert done.returncode != 0
    assert "=" not in done.stdout
