import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import step, write_waves

import bench_figures
from waves import WaveError, Waves

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bench_figures.py"
OUTPUTS = [f"out{bit}" for bit in range(8)]
US = 1e-6


def levels_for(high):
    return {name: int(name in high) for name in OUTPUTS}


# SUPPLY SEQUENCE
# VDDL 0 to 0.5 V from 1 to 2 us (90% at 1.9 us), collapse from 10 to 11 us, run to 14 us.
SUPPLY_TIME = np.linspace(0, 14 * US, 14001)


def vddl_wave():
    return step(SUPPLY_TIME, 1 * US, 0, 0.5, edge=US) - step(SUPPLY_TIME, 10 * US, 0, 0.5, edge=US)


def high_output(rise, fall):
    return step(SUPPLY_TIME, rise, 0, 1.2) - step(SUPPLY_TIME, fall, 0, 1.2)


def supply_waves(tmp_path, outputs):
    signals = {"vddh": 1.2, "vddl": vddl_wave()} | dict.fromkeys(OUTPUTS, np.zeros_like(SUPPLY_TIME)) | outputs
    return Waves.read(write_waves(tmp_path / "supply.txt", SUPPLY_TIME, signals))


def test_supply_known_times(tmp_path):
    waves = supply_waves(tmp_path, {"out2": high_output(3.0 * US, 11.3 * US)})
    found = bench_figures.supply_figures(waves, levels_for({"out2"}))
    assert found["wake_us"] == pytest.approx(1.1, abs=0.011)
    assert found["collapse_us"] == pytest.approx(0.3, abs=0.011)
    assert found["glitch_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [("out0", "out5"), ("out5", "out0")])
def test_supply_takes_the_latest_output(tmp_path, first, second):
    waves = supply_waves(tmp_path, {first: high_output(2.5 * US, 11.1 * US), second: high_output(3.4 * US, 11.6 * US)})
    found = bench_figures.supply_figures(waves, levels_for({first, second}))
    assert found["wake_us"] == pytest.approx(1.5, abs=0.011)
    assert found["collapse_us"] == pytest.approx(0.6, abs=0.011)


def test_supply_output_ready_early_reads_zero(tmp_path):
    waves = supply_waves(tmp_path, {"out1": high_output(1.5 * US, 10.5 * US)})
    found = bench_figures.supply_figures(waves, levels_for({"out1"}))
    assert found["wake_us"] == 0
    assert found["collapse_us"] == 0


def test_supply_output_never_correct_reads_the_whole_window(tmp_path):
    waves = supply_waves(tmp_path, {})
    found = bench_figures.supply_figures(waves, levels_for({"out1"}))
    assert found["wake_us"] == pytest.approx(10.0 - 1.9, abs=0.011)


@pytest.mark.parametrize("name, bump_at", [("out3", 1.5 * US), ("out6", 10.5 * US), ("out3", 12.0 * US)])
def test_glitch_on_a_low_output(tmp_path, name, bump_at):
    bump = step(SUPPLY_TIME, bump_at, 0, 0.24, edge=5e-9) - step(SUPPLY_TIME, bump_at + 20e-9, 0, 0.24, edge=5e-9)
    waves = supply_waves(tmp_path, {"out2": high_output(2.5 * US, 10.5 * US), name: bump})
    found = bench_figures.supply_figures(waves, levels_for({"out2"}))
    assert found["glitch_pct"] == pytest.approx(20.0, rel=1e-3)


def test_glitch_against_the_direction_of_travel(tmp_path):
    dip = high_output(2.5 * US, 10.5 * US) - step(SUPPLY_TIME, 4 * US, 0, 0.06, 5e-9) + step(SUPPLY_TIME, 4.1 * US, 0, 0.06, 5e-9)
    rebound = high_output(2.5 * US, 10.5 * US) + step(SUPPLY_TIME, 10.6 * US, 0, 0.18, 5e-9)
    found = bench_figures.supply_figures(supply_waves(tmp_path, {"out4": dip}), levels_for({"out4"}))
    assert found["glitch_pct"] == pytest.approx(5.0, rel=1e-3)
    found = bench_figures.supply_figures(supply_waves(tmp_path, {"out4": rebound}), levels_for({"out4"}))
    assert found["glitch_pct"] == pytest.approx(15.0, rel=1e-3)


# POWER-ON
def power_on_file(path, ramp, ready):
    time = np.linspace(0, ramp + 30 * US, 6001)
    vddh = np.clip(time / ramp, 0, 1) * 1.2
    high = np.where(time >= ready, vddh, 0.0)
    signals = {"vddh": vddh} | {name: high if name == "out7" else np.zeros_like(time) for name in OUTPUTS}
    write_waves(path, time, signals)


@pytest.mark.parametrize("fast_ready, slow_ready, expected", [
    (5.9 * US, 92.0 * US, 5.0),
    (2.9 * US, 97.0 * US, 7.0),
    (0.5 * US, 80.0 * US, 0.0),
])
def test_power_on_takes_the_worse_ramp(tmp_path, fast_ready, slow_ready, expected):
    power_on_file(tmp_path / "power_on_fast.txt", 1 * US, fast_ready)
    power_on_file(tmp_path / "power_on_slow.txt", 100 * US, slow_ready)
    (tmp_path / "levels.txt").write_text("".join(f"{name} {int(name == 'out7')}\n" for name in OUTPUTS))
    found = bench_figures.figures("power_on", tmp_path, tmp_path / "levels.txt")
    assert found["ready_us"] == pytest.approx(expected, abs=0.011)


# ENERGY
def energy_file(path, cycles=20, skip=None, vhh=-1e-6, vll=-0.2e-6):
    period = 100e-9
    time = np.linspace(0, cycles * period, cycles * 400 + 1)
    square = ((time % period) >= 25e-9) & ((time % period) < 75e-9)
    inputs = square * 0.5
    outputs = square * 1.2
    if skip is not None:
        outputs = np.where((time > skip * period) & (time < (skip + 1) * period), 0.0, outputs)
    signals = {"vddh": 1.2, "vddl": 0.5, "i(vhh)": vhh, "i(vll)": vll}
    signals |= {f"in{bit}": inputs for bit in range(8)} | {name: outputs for name in OUTPUTS}
    return Waves.read(write_waves(path, time, signals))


def test_energy_known_answer(tmp_path):
    # 1.2 V x 1 uA + 0.5 V x 0.2 uA over 2 us is 2.6 pJ, for 8 bits and 20 cycles
    assert bench_figures.energy_per_bit(energy_file(tmp_path / "energy.txt")) == pytest.approx(16.25e-15, rel=1e-6)


def test_energy_sign_follows_the_source_current(tmp_path):
    waves = energy_file(tmp_path / "energy.txt", vhh=1e-6, vll=0.0)
    assert bench_figures.energy_per_bit(waves) == pytest.approx(-15e-15, rel=1e-6)


def test_energy_needs_every_output_to_toggle(tmp_path):
    with pytest.raises(WaveError):
        bench_figures.energy_per_bit(energy_file(tmp_path / "energy.txt", skip=7))


# STANDBY
def standby_waves(tmp_path, **changes):
    time = np.linspace(200 * US, 300 * US, 201)
    signals = {"vddh": 1.32, "vddl": 0.5, "i(vhh)": -100e-9 + 20e-9 * np.sin(time / US), "i(vll)": -20e-9,
               "stby": 1.32, "vddl_ok": 1.32} | dict.fromkeys(OUTPUTS, 0.0) | changes
    return Waves.read(write_waves(tmp_path / "standby.txt", time, signals))


def test_standby_current_known_answer(tmp_path):
    assert bench_figures.standby_current(standby_waves(tmp_path)) == pytest.approx(120e-9, rel=0.01)


@pytest.mark.parametrize("changes", [{"stby": 0.0}, {"vddl_ok": 0.6}, {"out5": 1.32}])
def test_standby_current_needs_the_standby_state(tmp_path, changes):
    with pytest.raises(WaveError):
        bench_figures.standby_current(standby_waves(tmp_path, **changes))


# COMMAND
@pytest.mark.parametrize("text", ["out0 1\n", "out0 1\nout1 2\n" + "".join(f"out{bit} 0\n" for bit in range(2, 8)),
                                  "".join(f"out{bit} 0 extra\n" for bit in range(8))])
def test_garbled_levels_fail(tmp_path, text):
    (tmp_path / "levels.txt").write_text(text)
    with pytest.raises(WaveError):
        bench_figures.read_levels(tmp_path / "levels.txt")


@pytest.mark.parametrize("bench", ["supply", "power_on", "energy", "standby"])
def test_command_fails_without_a_figure(tmp_path, bench):
    (tmp_path / f"{bench}.txt").write_text("time v(vddh)\n0 1.2\n")
    done = subprocess.run([sys.executable, str(SCRIPT), bench, "--dir", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_command_prints_the_figure(tmp_path):
    energy_file(tmp_path / "energy.txt")
    done = subprocess.run([sys.executable, str(SCRIPT), "energy", "--dir", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.strip() == "energy_fj = 16.25"
