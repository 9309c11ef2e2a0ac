import json
from pathlib import Path

import pytest

import datasheet_plots as plots
import model_bench as bench

CASE = Path(__file__).resolve().parent / "cases" / "datasheet_values.csv"


def edited(tmp_path, change):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# DETECTOR TRIPS

def test_trips_pair_rise_and_hysteresis():
    trips, netlists = plots.detector_trips(CASE)
    assert netlists == ["schematic"]
    assert [sample for sample, _, _ in trips["ss_cold"]] == [1, 2]
    sample, rise, fall = trips["ss_cold"][1]
    assert rise == pytest.approx(0.35541)
    assert fall == pytest.approx(0.35541 - 0.0304)
    assert trips["tt"][0][2] == pytest.approx(0.3662875 - 0.0312)


def test_missing_hysteresis_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("detector_fall_mismatch,tt sample 2")])
    with pytest.raises(plots.DatasheetError, match="tt sample 2 has no hysteresis"):
        plots.detector_trips(path)


def test_sample_missing_from_both_rows_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if "ff_hot sample 1," not in line])
    with pytest.raises(plots.DatasheetError, match="missing at ff_hot"):
        plots.detector_trips(path)


def test_corner_without_samples_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if "ss_cold sample" not in line])
    with pytest.raises(plots.DatasheetError, match="no detector mismatch sample at ss_cold"):
        plots.detector_trips(path)


@pytest.mark.parametrize("garbled", [
    "detector_rise_mismatch,tt sample 3,0.36,V",
    "detector_rise_mismatch,tt sample 3,abc,V,schematic",
    "detector_rise_mismatch,tt sample 3,,V,schematic",
    "detector_rise_mismatch,tt sample 3,nan,V,schematic",
    "detector_rise_mismatch,tt sample 3,0.36,A,schematic",
    "detector_rise_mismatch,tt sample three,0.36,V,schematic",
    "detector_rise_mismatch,tt sample 1,0.36,V,schematic",
])
def test_garbled_line_fails(tmp_path, garbled):
    path = edited(tmp_path, lambda lines: lines + [garbled])
    with pytest.raises(plots.DatasheetError):
        plots.detector_trips(path)


def test_missing_header_fails(tmp_path):
    path = edited(tmp_path, lambda lines: lines[1:])
    with pytest.raises(plots.DatasheetError, match="header"):
        plots.detector_trips(path)


def test_crlf_lines_read_alike(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(CASE.read_bytes().replace(b"\n", b"\r\n"))
    assert plots.detector_trips(path) == plots.detector_trips(CASE)


# TRANSISTOR POINTS

def figures(delay):
    return {"unswitched": 0, "rise": delay, "fall": 3 * delay, "vddh_rise": 4e-13, "vddh_fall": 2e-13,
            "vddl_rise": 1e-14, "vddl_fall": 3e-14}


def record():
    names = [f"fit_a_{vddl:g}" for vddl in bench.FIT_VDDL]
    points = {name: {"vddl": vddl, "vddh": 1.08, "temp": 0.0} for name, vddl in zip(names, bench.FIT_VDDL)}
    points["check"] = {"vddl": 0.5, "vddh": 1.08, "temp": 0.0}
    points["fit_b_0.45"] = {"vddl": 0.45, "vddh": 1.08, "temp": 85.0}
    transistor = {name: figures(1e-9 / vddl) for name, vddl in zip(names, bench.FIT_VDDL)}
    transistor["check"] = figures(2e-9)
    transistor["fit_b_0.45"] = figures(1e-9)
    return {"corner": "ss_cold", "points": points, "transistor": transistor,
            "detector": {"quiescent_vddh": 50e-9, "quiescent_vddl": 40e-9}}


def test_transistor_points_known_answer():
    points = plots.transistor_points(record(), "case")
    assert [vddl for vddl, *_ in points] == [0.45, 0.5, 0.6, 0.8, 1.0]
    assert [fitted for *_, fitted in points] == [True, False, True, True, True]
    vddl, delay, energy, fitted = points[1]
    assert delay == pytest.approx(4e-9)
    charge_vddh = 6e-13 + 50e-9 * 100e-9
    charge_vddl = 4e-14 + 40e-9 * 100e-9
    assert energy == pytest.approx((charge_vddh * 1.08 + charge_vddl * 0.5) / 8)


def test_conditions_are_the_check_point():
    assert plots.conditions(record(), "case") == (1.08, 0.0)


@pytest.mark.parametrize("spoil", [
    lambda data: data["transistor"].pop("check"),
    lambda data: data["transistor"]["fit_a_0.8"].pop("vddh_fall"),
    lambda data: data["transistor"]["fit_a_0.6"].update(rise=None),
    lambda data: data["transistor"]["fit_a_1"].update(unswitched=2),
    lambda data: data["transistor"]["fit_a_0.45"].update(fall=0.0),
    lambda data: data["detector"].pop("quiescent_vddl"),
    lambda data: data["points"]["fit_a_0.6"].update(temp=85.0),
    lambda data: data["points"]["check"].update(vddl=0.55),
])
def test_missing_or_bad_figure_fails(spoil):
    data = record()
    spoil(data)
    with pytest.raises(plots.DatasheetError):
        plots.transistor_points(data, "case")


# RUN FOLDER

def test_card_must_match_parameters(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    parameters = {"trip_rise": 0.366, "trip_fall": 0.329}
    data = dict(record(), corner="tt", parameters=parameters)
    (folder / "model_fit.json").write_text(json.dumps(data))
    (folder / "header.spice").write_text("* tt\n")
    (folder / "cells.spice").write_text("* shifter_array, extracted by Magic\n")
    (folder / "model_card.spice").write_text(bench.model_card(parameters) + "\n")
    assert plots.read_corner(tmp_path, "tt")[1]["parameters"] == parameters
    (folder / "model_card.spice").write_text(bench.model_card(dict(parameters, trip_rise=0.37)) + "\n")
    with pytest.raises(plots.DatasheetError, match="does not match"):
        plots.read_corner(tmp_path, "tt")
    (folder / "header.spice").unlink()
    with pytest.raises(plots.DatasheetError, match="header.spice is missing"):
        plots.read_corner(tmp_path, "tt")


def test_block_sources():
    cells = "* The cells of bench model\n* shifter_array, extracted by Magic\n.subckt shifter_array A\n* vddl_detector\n"
    assert plots.block_sources(cells) == {"shifter_array": "extracted", "vddl_detector": "schematic"}


def test_sweep_steps():
    assert plots.SWEEP_VDDL[0] == 0.45 and plots.SWEEP_VDDL[-1] == 1.0
    assert len(plots.SWEEP_VDDL) == 12 and 0.5 in plots.SWEEP_VDDL

