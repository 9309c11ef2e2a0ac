import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import step, write_waves

import bias_figures
from waves import WaveError, Waves

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bias_figures.py"
US = 1e-6


# LOOP STEP
# VDDH rises to 1.2 V in 1 us, steps to 1.22 V at 80 us and back at 160 us; vbn answers each
# step with a damped sine of a known damping ratio.
LOOP_TIME = np.linspace(0, 240 * US, 48001)
FINAL_VBN = 0.31


def overshoot(damping):
    return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))


def kick(at, size, damping, period=10 * US):
    """Response of a second-order loop to a step: a damped sine starting at `at`."""
    omega = 2 * np.pi / period
    decay = damping * omega / np.sqrt(1 - damping**2)
    age = np.clip(LOOP_TIME - at, 0, None)
    return np.where(LOOP_TIME > at, size * np.exp(-decay * age) * np.sin(omega * age), 0.0)


def loop_waves(tmp_path, up_damping, down_damping):
    vddh = step(LOOP_TIME, 0, 0, 1.2, edge=US) + step(LOOP_TIME, 80 * US, 0, 0.02, edge=50e-9) \
        - step(LOOP_TIME, 160 * US, 0, 0.02, edge=50e-9)
    vbn = FINAL_VBN + kick(80 * US, 0.5e-3, up_damping) + kick(160 * US, -0.5e-3, down_damping)
    path = write_waves(tmp_path / "bias_loop.txt", LOOP_TIME,
                       {"vddh_bias": vddh, "xbias.vbn": vbn, "i(vbias)": np.full_like(LOOP_TIME, -17e-9)})
    return Waves.read(path)


def test_loop_known_overshoot(tmp_path):
    found = bias_figures.loop_figures(loop_waves(tmp_path, 0.3, 0.3))
    assert found["ringing_pct"] == pytest.approx(overshoot(0.3), rel=0.03)


@pytest.mark.parametrize("up, down", [(0.6, 0.2), (0.2, 0.6)])
def test_loop_takes_the_worse_step(tmp_path, up, down):
    found = bias_figures.loop_figures(loop_waves(tmp_path, up, down))
    assert found["ringing_pct"] == pytest.approx(overshoot(0.2), rel=0.03)


def test_loop_without_ringing_reads_near_zero(tmp_path):
    waves = loop_waves(tmp_path, 0.3, 0.3)
    tau = 5 * US
    age_up = np.clip(LOOP_TIME - 80 * US, 0, None)
    age_down = np.clip(LOOP_TIME - 160 * US, 0, None)
    waves.signals["xbias.vbn"] = FINAL_VBN + np.where(LOOP_TIME > 80 * US, 0.5e-3 * np.exp(-age_up / tau), 0) \
        - np.where(LOOP_TIME > 160 * US, 0.5e-3 * np.exp(-age_down / tau), 0)
    assert bias_figures.loop_figures(waves)["ringing_pct"] < 0.01


def test_loop_needs_both_steps(tmp_path):
    waves = loop_waves(tmp_path, 0.3, 0.3)
    waves.signals["vddh_bias"] = step(LOOP_TIME, 0, 0, 1.2, edge=US)
    with pytest.raises(WaveError):
        bias_figures.loop_figures(waves)


def test_loop_needs_a_kick(tmp_path):
    waves = loop_waves(tmp_path, 0.3, 0.3)
    waves.signals["xbias.vbn"] = np.full_like(LOOP_TIME, FINAL_VBN)
    with pytest.raises(WaveError):
        bias_figures.loop_figures(waves)


# START-UP
# VDDH reaches 90% at 0.9 us of a 1 us ramp; the current and BIAS_OK settle at known times.
START_TIME = np.linspace(0, 40 * US, 40001)


def start_file(path, current_settles, flag_rises, ramp=US):
    vddh = step(START_TIME, 0, 0, 1.2, edge=ramp)
    current = -np.where(START_TIME < current_settles, 30e-9, 17e-9)
    flag = step(START_TIME, flag_rises, 0, 1.2, edge=10e-9)
    return write_waves(path, START_TIME, {"vddh": vddh, "i(vmon)": current, "bias_ok": flag})


def test_start_known_time(tmp_path):
    start_file(tmp_path / "bias_start_fast.txt", 6.9 * US, 3.0 * US)
    start_file(tmp_path / "bias_start_slow.txt", 10.0 * US, 2.0 * US, ramp=10 * US)
    found = bias_figures.start_figures(tmp_path)
    assert found["ready_us"] == pytest.approx(6.0, abs=0.011)


@pytest.mark.parametrize("fast, slow", [(4.9, 18.0), (18.0, 4.9)])
def test_start_takes_the_worse_ramp(tmp_path, fast, slow):
    start_file(tmp_path / "bias_start_fast.txt", 1.0 * US, fast * US)
    start_file(tmp_path / "bias_start_slow.txt", 1.0 * US, slow * US)
    found = bias_figures.start_figures(tmp_path)
    assert found["ready_us"] == pytest.approx(max(fast, slow) - 0.9, abs=0.011)


def test_start_flag_never_high_fails(tmp_path):
    start_file(tmp_path / "bias_start_fast.txt", 2.0 * US, 60 * US)
    start_file(tmp_path / "bias_start_slow.txt", 2.0 * US, 2.0 * US)
    with pytest.raises(WaveError):
        bias_figures.start_figures(tmp_path)


def test_start_missing_file_fails(tmp_path):
    start_file(tmp_path / "bias_start_fast.txt", 2.0 * US, 2.0 * US)
    result = subprocess.run([sys.executable, str(SCRIPT), "bias_start", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "ready_us" not in result.stdout


def test_loop_garbled_file_fails(tmp_path):
    (tmp_path / "bias_loop.txt").write_text("time v(vddh_bias) v(xbias.vbn)\n0 1.2\n1e-6 1.2 0.31\n2e-6 x 0.31\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "bias_loop", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "ringing_pct" not in result.stdout
