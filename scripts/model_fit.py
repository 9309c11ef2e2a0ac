import math

import numpy as np

from waves import WaveError, crossings, first_crossing, integral

REFERENCE_VDDL = 0.45           # V, where the fitted charges take their constants
THRESHOLDS = np.arange(0.05, 0.8001, 0.005)     # V, candidates for the delay curve
FACTORS = np.arange(1.0, 2.0001, 0.02)          # subthreshold slope factors
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class FitError(Exception):
    pass


# EDGES

def edge_delay(waves, bit, window, direction, vddl, vddh):
    """Delay from IN at half VDDL to OUT at half VDDH for the input edge inside window, or None.

    The output must cross before the input crosses again, which is what keeps a bit in step at
    the input's rate; an edge whose output is late or missing gives None.
    """
    start, end = window
    input_time = first_crossing(*waves.span(f"in{bit}", start, end), vddl / 2, direction)
    following = crossings(waves.time, waves[f"in{bit}"], vddl / 2, 0)
    following = following[following > input_time]
    limit = float(following[0]) if following.size else waves.end
    times, values = waves.span(f"out{bit}", input_time, limit)
    found = crossings(times, values, vddh / 2, direction)
    return float(found[0] - input_time) if found.size else None


def edge_delays(waves, bits, windows, direction, vddl, vddh):
    """Mean delay over bits and windows of one direction; each window holds one input edge of every bit."""
    delays = []
    for bit in bits:
        for window in windows:
            delay = edge_delay(waves, bit, window, direction, vddl, vddh)
            if delay is None:
                raise WaveError(f"bit {bit}: the input edge in {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns "
                                "has no output edge before the next input edge")
            delays.append(delay)
    return float(np.mean(delays))


def unswitched_edges(waves, bits, windows, direction, vddl, vddh):
    """Input edges of one direction whose output does not follow before the next input edge."""
    return sum(edge_delay(waves, bit, window, direction, vddl, vddh) is None for bit in bits for window in windows)


def window_charge(waves, source, windows):
    """Mean charge that an ideal source delivers over each window (ngspice counts it negative)."""
    charges = []
    for start, end in windows:
        times, values = waves.span(f"i({source})", start, end)
        charges.append(-integral(times, values))
    return float(np.mean(charges))


# CURVES

def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def delay_curve(vddl, fixed, scale, threshold, factor, temp):
    """fixed + scale * VDDL / F^2, F the interpolated drain current of a device driven by VDDL.

    F = ln(1 + exp((VDDL - threshold) / (2 factor Ut))) runs from subthreshold, where it is
    exponential in VDDL, to strong inversion, where it is linear.
    """
    vddl = np.asarray(vddl, dtype=float)
    drive = np.log1p(np.exp((vddl - threshold) / (2 * factor * thermal_voltage(temp))))
    return fixed + scale * vddl / drive ** 2


def fit_delay(vddl, delays, temp):
    """fixed >= 0, scale > 0, threshold and factor of delay_curve, least squares on the relative error."""
    vddl, delays = _points(vddl, delays, least=3)
    if np.any(delays <= 0):
        raise FitError("a delay is not positive")
    if not np.all(np.diff(delays[np.argsort(vddl)]) < 0):
        raise FitError("the delay does not fall as VDDL rises")
    weights = 1.0 / delays
    best = None
    for threshold in THRESHOLDS:
        for factor in FACTORS:
            shape = delay_curve(vddl, 0.0, 1.0, threshold, factor, temp)
            matrix = np.column_stack([np.ones_like(shape), shape]) * weights[:, None]
            (fixed, scale), *_ = np.linalg.lstsq(matrix, delays * weights, rcond=None)
            if fixed < 0:
                fixed = 0.0
                scale = float(np.sum(shape * delays * weights ** 2) / np.sum((shape * weights) ** 2))
            if scale <= 0:
                continue
            error = float(np.sum(((fixed + scale * shape) / delays - 1.0) ** 2))
            if best is None or error < best[0]:
                best = (error, float(fixed), float(scale), float(threshold), float(factor))
    if best is None:
        raise FitError("no delay curve falls with VDDL through these points")
    return best[1:]


def fit_quadratic(vddl, values):
    """Value at REFERENCE_VDDL, slope per volt and curvature per volt squared, least squares."""
    vddl, values = _points(vddl, values, least=3)
    curvature, slope, intercept = np.polyfit(vddl - REFERENCE_VDDL, values, 2)
    return float(intercept), float(slope), float(curvature)


def vddh_coefficient(value_fit, value_other, vddh_fit, vddh_other):
    """Relative change per volt of VDDH, from one point at another VDDH."""
    if not (math.isfinite(value_fit) and math.isfinite(value_other)) or value_fit == 0:
        raise FitError("the VDDH points give no finite ratio")
    if vddh_other == vddh_fit:
        raise FitError("the second VDDH point sits at the fitted VDDH")
    return (value_other / value_fit - 1.0) / (vddh_other - vddh_fit)


def error_pct(model, reference):
    if not (math.isfinite(model) and math.isfinite(reference)) or reference <= 0:
        raise FitError("an error needs a positive reference")
    return 100.0 * abs(model - reference) / reference


def _points(vddl, values, least):
    vddl = np.asarray(vddl, dtype=float)
    values = np.asarray(values, dtype=float)
    if vddl.shape != values.shape or vddl.ndim != 1:
        raise FitError("VDDL points and values differ in number")
    if not (np.all(np.isfinite(vddl)) and np.all(np.isfinite(values))):
        raise FitError("a point is not finite")
    if np.unique(vddl).size < least:
        raise FitError(f"fewer than {least} distinct VDDL points")
    return vddl, values


# DETECTOR

def detector_figures(waves, vddh, times, bias_vddh):
    """Trips, decision times, start-up delays and quiescent currents of the detector run.

    times holds the phase boundaries of the run: vref (VREF edge), slow (slow ramp down and up),
    collapse, wake, stby and quiet (window for the quiescent currents), each a (start, end) pair.
    bias_vddh is the VDDH at which the model's bias state starts to follow, so the bias delay
    runs from VDDH passing it, as in the model, and not from the end of the ramp, which the bias
    can beat at the fast corner.
    """
    half = vddh / 2
    time = waves.time
    figures = {}

    bias_start = first_crossing(time, waves["vddh"], bias_vddh, 1)
    start, end = times["vref"]
    bias_time = first_crossing(time, waves["bias_ok"], half, 1)
    figures["bias_delay"] = bias_time - bias_start
    vref_time = first_crossing(*waves.span("vref", start, end), 0.1, 1)
    figures["vref_delay"] = first_crossing(*waves.span("vddl_ok", start, end), half, 1) - vref_time

    start, end = times["slow"]
    fall_time = first_crossing(*waves.span("vddl_ok", start, end), half, -1)
    rise_time = first_crossing(*waves.span("vddl_ok", start, end), half, 1, after=fall_time)
    figures["trip_fall"] = waves.at("vddl", fall_time)
    figures["trip_rise"] = waves.at("vddl", rise_time)
    if figures["trip_rise"] <= figures["trip_fall"]:
        raise FitError("the rising trip does not lie above the falling one")

    start, end = times["collapse"]
    crossing = first_crossing(*waves.span("vddl", start, end), figures["trip_fall"], -1)
    figures["decide_fall"] = first_crossing(*waves.span("vddl_ok", start, end), half, -1) - crossing
    start, end = times["wake"]
    crossing = first_crossing(*waves.span("vddl", start, end), figures["trip_rise"], 1)
    figures["decide_rise"] = first_crossing(*waves.span("vddl_ok", start, end), half, 1) - crossing

    start, end = times["stby"]
    stby_rise = first_crossing(*waves.span("stby", start, end), half, 1)
    stby_fall = first_crossing(*waves.span("stby", start, end), half, -1)
    iso_rise = first_crossing(*waves.span("iso", start, end), half, 1)
    iso_fall = first_crossing(*waves.span("iso", start, end), half, -1)
    figures["clamp_delay"] = 0.5 * ((iso_rise - stby_rise) + (iso_fall - stby_fall))

    start, end = times["quiet"]
    figures["quiescent_vddh"] = window_charge(waves, "vhh", [(start, end)]) / (end - start)
    figures["quiescent_vddl"] = window_charge(waves, "vll", [(start, end)]) / (end - start)

    for name, value in figures.items():
        if name.startswith(("decide", "bias", "vref", "clamp")) and not value > 0:
            raise FitError(f"{name} is not positive ({value:.3g} s)")
    return figures
