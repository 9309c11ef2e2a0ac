#!/usr/bin/env python3
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model_fit as fit
from ngspice_run import kit_stdcells, simulate
from waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "flusi_bank.osdi"
BITS = range(8)

FIT_VDDL = (0.45, 0.6, 0.8, 1.0)
CHECK_VDDL = 0.5
VDDH_POINT_VDDL = 0.6
SPEC_DELAY = {"vddl": 0.5, "vddh": 1.08}
SPEC_ENERGY = {"vddl": 0.5, "vddh": 1.2}
WORKERS = 2
CURVE_KEYS = ("fixed", "scale", "threshold", "factor")

# EDGES
# Every input rises and falls together at 10 MHz. The first cycle restores the bootstrap charge
# that the operating point leaves out, so only the two cycles after it are measured. The run goes
# on 90 ns past the last edge for a late output; the charge windows are whole periods.
EDGE_TIMES_NS = (20, 70, 120, 170, 220, 270)
STOP_NS = 360
STOP = STOP_NS * 1e-9
RISE_WINDOWS = [(115e-9, 165e-9), (215e-9, 265e-9)]
FALL_WINDOWS = [(165e-9, 215e-9), (265e-9, 315e-9)]
CYCLE = 100e-9
WINDOW = 50e-9
QUIESCENT_VDDL = 0.5        # V, the detector run's VDDL while its quiescent currents are read

# DETECTOR RUN, s
DETECTOR_PHASES = {
    "vref": (20e-6, 55e-6),
    "slow": (58e-6, 312e-6),
    "quiet": (315e-6, 325e-6),
    "collapse": (329e-6, 345e-6),
    "wake": (345e-6, 361e-6),
    "stby": (361.5e-6, 364e-6),
}
DETECTOR_STOP = 364e-6

# FIXED MODEL PARAMETERS
# Design values that no block run sets: the VDDH at which bias_ref runs and the VREF level at
# which the detector's VREF gate opens (45 to 125 mV over the corners).
FIXED = {"bias_vddh": 0.8, "vref_present": 0.085, "vref_nominal": 0.2}


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vddh": float(os.environ["SIGNOFF_VDD"]),
        "stdcells": str(kit_stdcells()),
    }


# DECKS

def drive_pwl(vddl):
    # The core inverters invert, so each source falls where its input rises.
    points = [(0, vddl)]
    level = vddl
    for edge in EDGE_TIMES_NS:
        points += [(edge, level), (edge + 1, vddl - level)]
        level = vddl - level
    points.append((STOP_NS, level))
    return " ".join(f"{time}n {value:g}" for time, value in points)


def shared_lines(env, point, title):
    lines = [title, f".include {env['header']}", f".temp {point['temp']:g}", f".include {env['stdcells']}",
             f".include {ROOT / 'benches' / 'harness.inc'}"]
    lines += [f"vhh vddh 0 {point['vddh']:g}", f"vll vddl 0 {point['vddl']:g}",
              f"vld vddl_drv 0 {point['vddl']:g}", f"vhl vddh_load 0 {point['vddh']:g}"]
    lines += [f"vdrv{bit} drv{bit} 0 pwl({drive_pwl(point['vddl'])})" for bit in BITS]
    ins = " ".join(f"in{bit}" for bit in BITS)
    outs = " ".join(f"out{bit}" for bit in BITS)
    drives = " ".join(f"drv{bit}" for bit in BITS)
    lines += [f"xdrivers {drives} {ins} vddl_drv 0 in_drivers", f"xloads {outs} vddh_load 0 out_loads"]
    return lines, ins, outs


def save_lines(step):
    vectors = " ".join([f"v(in{bit})" for bit in BITS] + [f"v(out{bit})" for bit in BITS] + ["i(vhh)", "i(vll)"])
    return [".control", "set num_threads=1", f"save {vectors}", f"tran {step} {STOP_NS}n 0 {step}",
            "set wr_vecnames", "set wr_singlescale", f"wrdata waves.txt {vectors}", ".endc", ".end"]


def array_deck(env, point):
    lines, ins, outs = shared_lines(env, point, "Flusi model characterisation, shifter array")
    lines.insert(2, f".include {env['netlist']}")
    lines += ["viso iso_drv 0 0", "riso iso_drv iso 2k", f"vpre pre_drv 0 {point['vddh']:g}", "rpre pre_drv pre_n 2k",
              f"xdut {ins} {outs} iso pre_n vddh vddl 0 shifter_array"]
    return "\n".join(lines + save_lines("0.2n")) + "\n"


def model_card(parameters):
    return ".model flusi_fit flusi_bank\n" + "\n".join(f"+ {name}={value:.6g}" for name, value in sorted(parameters.items()))


def model_deck(env, point, parameters):
    lines, ins, outs = shared_lines(env, point, "Flusi model run")
    lines += ["vst stby 0 0", "vrefsrc vref_source 0 0.2", "rref vref_source vref 10k",
              f"nbank {ins} {outs} stby vref vddl_ok vddh vddl 0 flusi_fit", model_card(parameters)]
    control = save_lines("0.02n")
    control.insert(1, f"pre_osdi {OSDI}")
    return "\n".join(lines + control) + "\n"


def detector_deck(env):
    vdd = env["vddh"]
    lines = ["Flusi model characterisation, detector, bias and clamp", f".include {env['header']}",
             f".include {env['netlist']}", f".include {env['stdcells']}"]
    lines += [f"vhh vddh 0 pwl(0 0 1u {vdd:g})", f"vhc vddh_ctl 0 pwl(0 0 1u {vdd:g})",
              "vll vddl 0 pwl(0 0.5 60u 0.5 185u 0.25 310u 0.5 330u 0.5 331u 0 345u 0 346u 0.5)",
              "vrefsrc vref_source 0 pwl(0 0 30u 0 30.1u 0.2)", "rref vref_source vref 10k",
              "vstby stby_a 0 pwl(0 0 362u 0 362.001u {0} 363u {0} 363.001u 0)".format(f"{vdd:g}"),
              "xstby stby stby_a vddh_ctl 0 sg13g2_buf_1"]
    # gate loads of eight slices on ISO and PRE_N
    lines += ["xbias vbp bias_ok vddh 0 bias_ref", "xdetector vddl vref vbp bias_ok vddl_ok vddh 0 vddl_detector",
              "xclamp stby vddl_ok iso pre_n vddh 0 iso_clamp", "ciso iso 0 30f", "cpre pre_n 0 15f"]
    vectors = "v(vddh) v(vddl) v(vref) v(bias_ok) v(vddl_ok) v(stby) v(iso) i(vhh) i(vll)"
    # abstol a tenth of the default, since the branch currents are a few nA. A largest step of 250 ns
    # instead of the 10 ns print step moved no detector figure by more than 0.2% at tt, ss_cold and
    # ff_hot (the clamp delay at ff_hot), in a quarter of the CPU time; the edges set their own steps.
    lines += [".option abstol=1e-13", ".control", "set num_threads=1", f"save {vectors}",
              f"tran 10n {DETECTOR_STOP * 1e6:g}u 0 250n", "set wr_vecnames", "set wr_singlescale",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def unswitched(waves, point):
    vddl, vddh = point["vddl"], point["vddh"]
    return (fit.unswitched_edges(waves, BITS, RISE_WINDOWS, 1, vddl, vddh)
            + fit.unswitched_edges(waves, BITS, FALL_WINDOWS, -1, vddl, vddh))


def edge_figures(waves, point):
    vddl, vddh = point["vddl"], point["vddh"]
    missing = unswitched(waves, point)
    if missing:
        return {"unswitched": missing}
    return {"unswitched": 0,
        "rise": fit.edge_delays(waves, BITS, RISE_WINDOWS, 1, vddl, vddh),
        "fall": fit.edge_delays(waves, BITS, FALL_WINDOWS, -1, vddl, vddh),
        "vddh_rise": fit.window_charge(waves, "vhh", RISE_WINDOWS),
        "vddh_fall": fit.window_charge(waves, "vhh", FALL_WINDOWS),
        "vddl_rise": fit.window_charge(waves, "vll", RISE_WINDOWS),
        "vddl_fall": fit.window_charge(waves, "vll", FALL_WINDOWS),
    }


def quiescent_charge(quiescent, vddl, time):
    """Charge that the shared blocks draw from each supply over time; the divider's share scales with VDDL."""
    return {"vddh": quiescent["quiescent_vddh"] * time,
            "vddl": quiescent["quiescent_vddl"] * vddl / QUIESCENT_VDDL * time}


def energy_per_bit(figures, point, quiescent=None):
    """Per bit per cycle; quiescent adds the shared blocks' current that the array run leaves out."""
    charge_vddh = figures["vddh_rise"] + figures["vddh_fall"]
    charge_vddl = figures["vddl_rise"] + figures["vddl_fall"]
    if quiescent:
        shared = quiescent_charge(quiescent, point["vddl"], CYCLE)
        charge_vddh += shared["vddh"]
        charge_vddl += shared["vddl"]
    return (charge_vddh * point["vddh"] + charge_vddl * point["vddl"]) / len(BITS)


def mean_delay(figures):
    return 0.5 * (figures["rise"] + figures["fall"])


def points(env):
    other_temp = 0.0 if env["temp"] > 50 else 85.0
    other_vddh = 1.32 if abs(env["vddh"] - 1.08) < 1e-6 else 1.08
    chosen = {}
    for label, temp in (("a", env["temp"]), ("b", other_temp)):
        for vddl in FIT_VDDL:
            chosen[f"fit_{label}_{vddl:g}"] = {"vddl": vddl, "vddh": env["vddh"], "temp": temp}
    chosen["vddh"] = {"vddl": VDDH_POINT_VDDL, "vddh": other_vddh, "temp": env["temp"]}
    chosen["check"] = {"vddl": CHECK_VDDL, "vddh": env["vddh"], "temp": env["temp"]}
    if abs(env["vddh"] - SPEC_DELAY["vddh"]) > 1e-6:
        chosen["spec_delay"] = dict(SPEC_DELAY, temp=env["temp"])
    return chosen, other_temp


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# FIT

def fit_parameters(env, other_temp, chosen, transistor, detector):
    parameters = dict(FIXED)
    parameters.update(temp_a=env["temp"], temp_b=other_temp, vddh_fit=env["vddh"])
    for name in ("trip_rise", "trip_fall", "quiescent_vddh", "quiescent_vddl"):
        parameters[name] = detector[name]
    parameters["quiescent_vddl_at"] = QUIESCENT_VDDL

    # Each state crosses one half at ln 2 of its time constant. The model's VREF gate and its
    # decision run in series once VREF arrives.
    for name in ("decide_rise", "decide_fall", "bias_delay", "clamp_delay"):
        parameters[name] = detector[name] / math.log(2)
    gate = detector["vref_delay"] - detector["decide_rise"]
    if gate <= 0:
        raise fit.FitError("VDDL_OK follows VREF faster than it follows VDDL")
    parameters["vref_delay"] = gate / math.log(2)

    for label, temp in (("a", env["temp"]), ("b", other_temp)):
        names = [f"fit_{label}_{vddl:g}" for vddl in FIT_VDDL]
        for edge in ("rise", "fall"):
            curve = fit.fit_delay(FIT_VDDL, [transistor[name][edge] for name in names], temp)
            for key, value in zip(CURVE_KEYS, curve):
                parameters[f"{edge}_{key}_{label}"] = value

    fitted = mean_delay_at(parameters, VDDH_POINT_VDDL, "a")
    parameters["delay_vddh_coeff"] = fit.vddh_coefficient(fitted, mean_delay(transistor["vddh"]),
                                                          env["vddh"], chosen["vddh"]["vddh"])
    return parameters


def mean_delay_at(parameters, vddl, label):
    temp = parameters[f"temp_{label}"]
    return 0.5 * sum(float(fit.delay_curve(vddl, *[parameters[f"{edge}_{key}_{label}"] for key in CURVE_KEYS], temp))
                     for edge in ("rise", "fall"))


def fit_charges(parameters, env, chosen, transistor, load):
    """Edge charges per bit: the array's window charge less what the model's output draws for the load."""
    internal = {}
    for name, point in chosen.items():
        if name not in load:
            continue
        # the model draws the shared blocks' quiescent current as well, and the array run does not
        shared = quiescent_charge(parameters, point["vddl"], WINDOW)
        internal[name] = {f"{supply}_{edge}": (transistor[name][f"{supply}_{edge}"] + shared[supply]
                                               - load[name][f"{supply}_{edge}"]) / len(BITS)
                          for supply in ("vddh", "vddl") for edge in ("rise", "fall")}
    for label in ("a", "b"):
        names = [f"fit_{label}_{vddl:g}" for vddl in FIT_VDDL]
        for supply in ("vddh", "vddl"):
            for edge in ("rise", "fall"):
                at_reference, slope, curvature = fit.fit_quadratic(
                    FIT_VDDL, [internal[name][f"{supply}_{edge}"] for name in names])
                parameters[f"{edge}_{supply}_{label}"] = at_reference
                parameters[f"{edge}_{supply}_slope_{label}"] = slope
                parameters[f"{edge}_{supply}_curve_{label}"] = curvature
    offset = VDDH_POINT_VDDL - fit.REFERENCE_VDDL
    fitted = sum(parameters[f"{edge}_vddh_a"] + parameters[f"{edge}_vddh_slope_a"] * offset
                 + parameters[f"{edge}_vddh_curve_a"] * offset ** 2 for edge in ("rise", "fall"))
    measured = internal["vddh"]["vddh_rise"] + internal["vddh"]["vddh_fall"]
    parameters["charge_vddh_coeff"] = fit.vddh_coefficient(fitted, measured, env["vddh"], chosen["vddh"]["vddh"])
    return internal


def array_job(folder, env, point):
    return lambda: edge_figures(simulate(folder, array_deck(env, point), STOP), point)


def model_job(folder, env, point, parameters):
    return lambda: edge_figures(simulate(folder, model_deck(env, point, parameters), STOP), point)


def main():
    env = environment()
    folder = env["folder"]
    chosen, other_temp = points(env)

    # transistors
    jobs = {name: array_job(folder / name, env, point) for name, point in chosen.items()}
    jobs["detector"] = lambda: fit.detector_figures(simulate(folder / "detector", detector_deck(env), DETECTOR_STOP),
                                                    env["vddh"], DETECTOR_PHASES, FIXED["bias_vddh"])
    transistor = run_all(jobs)
    detector = transistor.pop("detector")

    # An output that does not follow its input within the half period leaves nothing to fit.
    missing = sum(figures["unswitched"] for figures in transistor.values())
    print(f"unswitched_edges = {missing}")
    if missing:
        for name, figures in transistor.items():
            if figures["unswitched"]:
                print(f"model bench: {figures['unswitched']} of 32 edges unswitched at {name} {chosen[name]}",
                      file=sys.stderr)
        return
    parameters = fit_parameters(env, other_temp, chosen, transistor, detector)

    # model with no edge charge, for the load it charges itself
    loaded = {name: point for name, point in chosen.items() if name not in ("check", "spec_delay")}
    load = run_all({name: model_job(folder / f"model_{name}", env, point, parameters) for name, point in loaded.items()})
    fit_charges(parameters, env, chosen, transistor, load)

    # model against the transistors, and at the specification's conditions
    spec_delay = dict(SPEC_DELAY, temp=env["temp"])
    spec_energy = dict(SPEC_ENERGY, temp=env["temp"])
    final = run_all({
        "check": model_job(folder / "model_check", env, chosen["check"], parameters),
        "spec_delay": model_job(folder / "model_spec_delay", env, spec_delay, parameters),
        "spec_energy": model_job(folder / "model_spec_energy", env, spec_energy, parameters),
    })

    check = chosen["check"]
    # at ss_cold the corner's VDDH is the specification's, so the check point serves both
    spec_transistor = transistor.get("spec_delay", transistor["check"])
    figures = {
        "delay_error_pct": fit.error_pct(mean_delay(final["check"]), mean_delay(transistor["check"])),
        "transistor_delay_ns": mean_delay(transistor["check"]) * 1e9,
        "model_check_delay_ns": mean_delay(final["check"]) * 1e9,
        "energy_error_pct": fit.error_pct(energy_per_bit(final["check"], check),
                                          energy_per_bit(transistor["check"], check, detector)),
        "transistor_energy_fj": energy_per_bit(transistor["check"], check, detector) * 1e15,
        "model_check_energy_fj": energy_per_bit(final["check"], check) * 1e15,
        "delay_ns": mean_delay(final["spec_delay"]) * 1e9,
        "transistor_spec_delay_ns": mean_delay(spec_transistor) * 1e9,
        "spec_delay_error_pct": fit.error_pct(mean_delay(final["spec_delay"]), mean_delay(spec_transistor)),
        "energy_fj": energy_per_bit(final["spec_energy"], spec_energy) * 1e15,
        "fit_error_pct": max(fit.error_pct(mean_delay(load[name]), mean_delay(transistor[name])) for name in load),
        "trip_rise_v": detector["trip_rise"],
        "trip_fall_v": detector["trip_fall"],
    }
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "points": chosen, "transistor": transistor,
              "detector": detector, "model_load": load, "model": final, "parameters": parameters, "figures": figures}
    (folder / "model_fit.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    (folder / "model_card.spice").write_text(model_card(parameters) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, fit.FitError, OSError, ValueError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
