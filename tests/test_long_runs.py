import numpy as np
import pytest
from conftest import step

import long_runs
from waves import WaveError, Waves

CARD = ".model flusi_fit flusi_bank\n+ trip_fall=0.329\n+ trip_rise=0.366\n+ vddh_fit=1.2\n"


def test_trips_from_card():
    assert long_runs.trips(CARD) == {"trip_rise": 0.366, "trip_fall": 0.329}


@pytest.mark.parametrize("card", ["", ".model flusi_fit flusi_bank\n+ trip_rise=0.366\n", "+ trip_rise=abc\n+ trip_fall=0.3\n"])
def test_garbled_card_fails(card):
    with pytest.raises((WaveError, ValueError)):
        long_runs.trips(card)


def standby_waves(wake_delay):
    time = np.linspace(0, 40e-6, 40001)
    vddl = step(time, 5e-6, 0.5, 0.0, edge=1e-6) + step(time, 20e-6, 0, 0.5, edge=1e-6)
    stby = step(time, 2e-6, 0, 1.2) - step(time, 30e-6, 0, 1.2)
    ok = step(time, 5.5e-6, 1.2, 0.0, edge=1e-9) + step(time, 21e-6, 0.0, 1.2, edge=1e-9)
    signals = {"vddh": np.full_like(time, 1.2), "vddl": vddl, "stby": stby, "vddl_ok": ok}
    for bit, level in enumerate(long_runs.PATTERN):
        high = step(time, 0, 1.2 * level, 1.2 * level) - step(time, 2e-6, 0, 1.2 * level)
        signals[f"out{bit}"] = high + step(time, 30e-6 + wake_delay, 0, 1.2 * level)
    return Waves(time, signals)


def test_standby_known_answer():
    figures = long_runs.standby_figures(standby_waves(2e-6))
    assert figures["outputs correct after STBY release"] == f"{2e-6 * 1e9 + 0.9 - 0.5:.2f} ns"
    assert figures["VDDL_OK rise after VDDL at 90%"] == "100 ns"
    assert figures["VDDL_OK changes"] == "2"
    assert figures["highest output in standby"] == "0.000 % of VDDH"


def test_standby_output_stuck_fails():
    waves = standby_waves(2e-6)
    waves.signals["out0"] = np.zeros_like(waves.time)
    with pytest.raises(WaveError):
        long_runs.standby_figures(waves)


def test_first_change():
    time = np.linspace(0, 10e-6, 10001)
    waves = Waves(time, {"vddl_ok": step(time, 3e-6, 0, 1.2)})
    assert long_runs.first_change(waves, 1e-6, 9e-6) == "2.00 us"
    assert long_runs.first_change(waves, 5e-6, 9e-6) == "none"
