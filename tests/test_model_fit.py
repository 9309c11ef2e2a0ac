import numpy as np
import pytest
from conftest import step

import model_fit as fit
import ngspice_run
from waves import WaveError, Waves

VDDL = [0.45, 0.6, 0.8, 1.0]


# EDGES

def edge_waves(rise_delay, fall_delay, stop=200e-9):
    time = np.linspace(0, stop, 20001)
    signals = {}
    for bit in (0, 1):
        signals[f"in{bit}"] = step(time, 20e-9, 0, 0.5) - step(time, 120e-9, 0, 0.5)
        signals[f"out{bit}"] = step(time, 20e-9 + rise_delay, 0, 1.2) - step(time, 120e-9 + fall_delay, 0, 1.2)
    signals["i(vhh)"] = np.where((time > 40e-9) & (time < 60e-9), -2e-6, 0.0)
    return Waves(time, signals)


def test_edge_delays_known_answer():
    waves = edge_waves(3e-9, 5e-9)
    assert fit.edge_delays(waves, (0, 1), [(10e-9, 50e-9)], 1, 0.5, 1.2) == pytest.approx(3e-9, rel=1e-3)
    assert fit.edge_delays(waves, (0, 1), [(110e-9, 150e-9)], -1, 0.5, 1.2) == pytest.approx(5e-9, rel=1e-3)


def test_late_output_counts_until_the_next_input_edge():
    # the rising output comes 90 ns late, after the window but before the input falls
    waves = edge_waves(90e-9, 5e-9)
    assert fit.edge_delays(waves, (0,), [(10e-9, 50e-9)], 1, 0.5, 1.2) == pytest.approx(90e-9, rel=1e-3)


def test_edge_without_output_fails():
    # the output would rise 110 ns late, after the input has fallen again
    waves = edge_waves(110e-9, 5e-9)
    with pytest.raises(WaveError, match="no output edge"):
        fit.edge_delays(waves, (0,), [(10e-9, 50e-9)], 1, 0.5, 1.2)


def test_unswitched_edges_counts_each_direction():
    waves = edge_waves(110e-9, 5e-9)
    assert fit.unswitched_edges(waves, (0, 1), [(10e-9, 50e-9)], 1, 0.5, 1.2) == 2
    waves = edge_waves(3e-9, 5e-9)
    assert fit.unswitched_edges(waves, (0, 1), [(10e-9, 50e-9)], 1, 0.5, 1.2) == 0
    assert fit.unswitched_edges(waves, (0, 1), [(110e-9, 150e-9)], -1, 0.5, 1.2) == 0
    # the last falling output comes after the end of the run
    waves = edge_waves(3e-9, 70e-9, stop=180e-9)
    assert fit.unswitched_edges(waves, (0, 1), [(110e-9, 150e-9)], -1, 0.5, 1.2) == 2
    with pytest.raises(WaveError):
        fit.unswitched_edges(waves, (0,), [(30e-9, 100e-9)], 1, 0.5, 1.2)


def test_window_charge_sign_and_size():
    waves = edge_waves(3e-9, 5e-9)
    assert fit.window_charge(waves, "vhh", [(30e-9, 70e-9)]) == pytest.approx(40e-15, rel=1e-3)
    assert fit.window_charge(waves, "vhh", [(30e-9, 70e-9), (110e-9, 150e-9)]) == pytest.approx(20e-15, rel=1e-3)


# CURVES

def test_delay_curve_limits():
    # subthreshold: one slope factor times Ut per e-fold of drive, so the delay falls by e^2 per 2 n Ut
    ut = fit.thermal_voltage(27.0)
    assert ut == pytest.approx(0.025865, rel=1e-4)
    low = fit.delay_curve([0.20, 0.20 + 2 * 1.5 * ut], 0.0, 1e-9, 0.6, 1.5, 27.0)
    assert low[0] / low[1] == pytest.approx(np.e ** 2 * 0.20 / (0.20 + 3 * ut), rel=0.01)
    # strong inversion: VDDL / (VDDL - threshold)^2
    high = fit.delay_curve([1.0], 0.0, 1e-9, 0.1, 1.0, 27.0)
    assert high[0] == pytest.approx(1e-9 * 1.0 / (0.9 / (2 * ut)) ** 2, rel=0.01)


def test_fit_delay_known_answer():
    delays = fit.delay_curve(VDDL, 1e-9, 0.2e-9, 0.35, 1.3, 0.0)
    curve = fit.fit_delay(VDDL, delays, 0.0)
    assert fit.delay_curve(0.5, *curve, 0.0) == pytest.approx(fit.delay_curve(0.5, 1e-9, 0.2e-9, 0.35, 1.3, 0.0), rel=0.01)
    assert curve[2] == pytest.approx(0.35, abs=0.02)


def test_fit_delay_order_free():
    delays = list(fit.delay_curve(VDDL, 0.5e-9, 0.4e-9, 0.4, 1.5, 85.0))
    forward = fit.fit_delay(VDDL, delays, 85.0)
    backward = fit.fit_delay(VDDL[::-1], delays[::-1], 85.0)
    assert forward == pytest.approx(backward, rel=1e-9)


def test_fit_delay_uses_temperature():
    delays = fit.delay_curve(VDDL, 1e-9, 0.2e-9, 0.35, 1.3, 85.0)
    cold = fit.fit_delay(VDDL, delays, 0.0)
    hot = fit.fit_delay(VDDL, delays, 85.0)
    assert hot[3] == pytest.approx(1.3, abs=0.03)
    assert cold[3] > hot[3] * 1.2


@pytest.mark.parametrize("vddl, delays", [
    (VDDL, [1e-9, 2e-9, float("nan"), 1e-9]),
    (VDDL, [1e-9, 2e-9, 3e-9]),
    ([0.45, 0.45, 0.6, 0.6], [3e-9, 3e-9, 2e-9, 2e-9]),
    (VDDL, [3e-9, 2e-9, -1e-9, 1e-9]),
    (VDDL, [1e-9, 2e-9, 4e-9, 8e-9]),
])
def test_fit_delay_rejects_bad_points(vddl, delays):
    with pytest.raises(fit.FitError):
        fit.fit_delay(vddl, delays, 27.0)


def test_fit_quadratic_known_answer_and_order():
    values = [5e-15 + 2e-15 * (v - 0.45) - 3e-15 * (v - 0.45) ** 2 for v in VDDL]
    assert fit.fit_quadratic(VDDL, values) == pytest.approx((5e-15, 2e-15, -3e-15))
    assert fit.fit_quadratic(VDDL[::-1], values[::-1]) == pytest.approx((5e-15, 2e-15, -3e-15))
    with pytest.raises(fit.FitError):
        fit.fit_quadratic([0.5, 0.6], [1e-15, 2e-15])


def test_vddh_coefficient():
    assert fit.vddh_coefficient(10e-9, 12e-9, 1.2, 1.08) == pytest.approx(-1.6667, rel=1e-4)
    assert fit.vddh_coefficient(10e-9, 8e-9, 1.2, 1.32) == pytest.approx(-1.6667, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.vddh_coefficient(10e-9, 12e-9, 1.2, 1.2)
    with pytest.raises(fit.FitError):
        fit.vddh_coefficient(0.0, 12e-9, 1.2, 1.08)


def test_error_pct_both_orders():
    assert fit.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert fit.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert fit.error_pct(20.0, 10.0) == pytest.approx(100.0)
    with pytest.raises(fit.FitError):
        fit.error_pct(1.0, 0.0)


# DETECTOR

PHASES = {"vref": (20e-6, 55e-6), "slow": (58e-6, 312e-6), "quiet": (315e-6, 325e-6),
          "collapse": (329e-6, 345e-6), "wake": (345e-6, 361e-6), "stby": (361.5e-6, 364e-6)}


def detector_waves(rise_trip=0.36, fall_trip=0.33, bias_at=5.9e-6):
    fine = np.arange(361.9e-6, 363.1e-6, 0.1e-9)
    time = np.unique(np.concatenate([np.arange(0, 364e-6, 10e-9), fine, [364e-6]]))
    vddh = step(time, 0, 0, 1.2, edge=1e-6)
    vddl = np.interp(time, [0, 60e-6, 185e-6, 310e-6, 330e-6, 331e-6, 345e-6, 346e-6, 364e-6],
                     [0.5, 0.5, 0.25, 0.5, 0.5, 0, 0, 0.5, 0.5])
    vref = step(time, 30e-6, 0, 0.2, edge=0.1e-6)
    bias_ok = step(time, bias_at, 0, 1.2, edge=0.2e-6)                  # crosses half 0.1 us after bias_at
    ok = np.zeros_like(time)
    state = 0.0
    for index, (moment, level) in enumerate(zip(time, vddl)):
        if moment >= 34e-6:                                             # VREF and decision, 4 us
            if state == 0.0 and level >= rise_trip:
                state = 1.0
            elif state == 1.0 and level <= fall_trip:
                state = 0.0
        ok[index] = state
    # decisions 0.2 us late
    ok = np.interp(time - 0.2e-6, time, ok, left=0.0)
    stby = step(time, 362e-6, 0, 1.2, edge=1e-9) - step(time, 363e-6, 0, 1.2, edge=1e-9)
    iso = step(time, 362.002e-6, 0, 1.2, edge=1e-9) - step(time, 363.003e-6, 0, 1.2, edge=1e-9)
    iso = np.maximum(iso, 1.2 - ok)
    return Waves(time, {"vddh": vddh, "vddl": vddl, "vref": vref, "bias_ok": bias_ok, "vddl_ok": ok * 1.2,
                        "stby": stby, "iso": iso, "i(vhh)": np.full_like(time, -150e-9),
                        "i(vll)": np.full_like(time, -20e-9)})


def test_detector_known_answer():
    figures = fit.detector_figures(detector_waves(), 1.2, PHASES, 0.8)
    assert figures["trip_rise"] == pytest.approx(0.36, abs=2e-3)
    assert figures["trip_fall"] == pytest.approx(0.33, abs=2e-3)
    assert figures["bias_delay"] == pytest.approx(6e-6 - 0.8 / 1.2 * 1e-6, rel=0.01)   # from VDDH at 0.8 V
    assert figures["vref_delay"] == pytest.approx(4.15e-6, rel=0.02)
    assert figures["decide_rise"] == pytest.approx(0.2e-6, rel=0.05)
    assert figures["decide_fall"] == pytest.approx(0.2e-6, rel=0.05)
    assert figures["clamp_delay"] == pytest.approx(2.5e-9, rel=0.05)
    assert figures["quiescent_vddh"] == pytest.approx(150e-9)
    assert figures["quiescent_vddl"] == pytest.approx(20e-9)


def test_bias_faster_than_the_ramp_gives_a_positive_delay():
    # At ff, 85 C the bias runs before VDDH has reached 90% of its 1 us ramp.
    figures = fit.detector_figures(detector_waves(bias_at=0.75e-6), 1.2, PHASES, 0.8)
    assert figures["bias_delay"] == pytest.approx(0.85e-6 - 0.8 / 1.2 * 1e-6, rel=0.02)


def test_detector_without_hysteresis_fails():
    with pytest.raises(fit.FitError):
        fit.detector_figures(detector_waves(rise_trip=0.33, fall_trip=0.36), 1.2, PHASES, 0.8)


def test_detector_missing_signal_fails():
    waves = detector_waves()
    del waves.signals["iso"]
    with pytest.raises(WaveError):
        fit.detector_figures(waves, 1.2, PHASES, 0.8)


def test_ngspice_failures_found():
    log = "Circuit: Flusi\nWarning: no error here\ndoAnalyses: TRAN:  Timestep too small; time = 1e-8\n" \
          "tran simulation(s) aborted\nError: incomplete or empty netlist\n"
    assert len(ngspice_run.failures(log)) == 3
    assert ngspice_run.failures("Circuit: Flusi\nNote: Simulation executed from .control section\n") == []
