import subprocess
import sys
from pathlib import Path

import pytest

import cell_area
from cell_area import NetlistError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "cell_area.py"
CASES = ROOT / "tests" / "cases"

# one 0.3/0.13 NMOS (0.81 x 0.66 um) and one 3 x 3 um cmim (4.2 x 4.2 um)
PAIR_AREA = 0.81 * 0.66 + 4.2 * 4.2


def area(name, folder=CASES):
    return sum(found for _, _, found in cell_area.cell_devices(name, folder))


def write_cell(folder, name, body):
    (folder / f"{name}.spice").write_text(f".subckt {name} A B VSS\n{body}\n.ends {name}\n")


# KNOWN ANSWERS
def test_pair_known_answer():
    found = cell_area.cell_devices("area_pair", CASES)
    assert [model for _, model, _ in found] == ["sg13_lv_nmos", "cap_cmim"]
    assert area("area_pair") == pytest.approx(PAIR_AREA, abs=1e-9)


def test_swapped_order_gives_the_same_area():
    assert area("area_pair_swapped") == pytest.approx(area("area_pair"), abs=1e-9)


def test_subcircuit_parameter_is_expanded():
    found = cell_area.cell_devices("area_stack", CASES)
    assert len(found) == 16
    # eight at w = 0.5 um (0.86 x 0.81 um), eight at the default 2 um (2.36 x 0.81 um)
    assert area("area_stack") == pytest.approx(8 * 0.86 * 0.81 + 8 * 2.36 * 0.81, abs=1e-9)
    assert found[0][0] == "xs1.xm1"


@pytest.mark.parametrize("model, width, length, outline", [
    ("mos", 0.3, 0.13, (0.81, 0.66)),
    ("mos", 0.15, 0.13, (0.87, 0.51)),
    ("mos", 2.0, 2.0, (2.68, 2.36)),
    ("mos", 0.15, 10.0, (10.74, 0.51)),
    ("capacitor", 24.0, 24.0, (25.2, 25.2)),
    ("resistor", 0.5, 131.0, (0.5, 131.86)),
])
def test_rules_match_the_kit_outlines(model, width, length, outline):
    rule = {"mos": cell_area.mos_area, "capacitor": cell_area.capacitor_area, "resistor": cell_area.resistor_area}[model]
    assert rule(width, length) == pytest.approx(outline[0] * outline[1], abs=1e-9)


def test_array_is_eight_slices():
    slice_area = area("shifter_slice", cell_area.CELLS)
    assert len(cell_area.cell_devices("shifter_array", cell_area.CELLS)) == 208
    assert area("shifter_array", cell_area.CELLS) == pytest.approx(8 * slice_area, rel=1e-12)
    assert cell_area.reference_factor() == pytest.approx(1266.6 / (8 * slice_area), rel=1e-12)


# GARBLED INPUT
@pytest.mark.parametrize("body", [
    "XR1 A B ideal_res w=1u l=1u",
    "R1 A B 1k",
    "XM1 A B VSS VSS sg13_lv_nmos w=0.3x l=0.13u",
    "XM1 A B VSS VSS sg13_lv_nmos w=abc l=0.13u",
    "XM1 A B VSS VSS sg13_lv_nmos w={q*2} l=0.13u",
    "XM1 A B VSS VSS sg13_lv_nmos w=0.3u",
    "XM1 A B VSS VSS sg13_lv_nmos w=0 l=0.13u",
    "XM1 A B VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=2",
    "XS1 A B VSS area_series w=0.5u",
    "XS1 A B VSS VSS area_series width=0.5u",
    ".include missing.spice",
])
def test_garbled_netlist_fails(tmp_path, body):
    (tmp_path / "area_series.spice").write_text((CASES / "area_series.spice").read_text())
    write_cell(tmp_path, "broken", ".include area_series.spice\n" + body)
    with pytest.raises(NetlistError):
        cell_area.cell_devices("broken", tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(NetlistError):
        cell_area.cell_devices("absent", tmp_path)


# COMMAND
def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_command_prints_markdown():
    done = run("area_pair", "--cells-dir", str(CASES), "--factor", "2", "--markdown")
    assert done.returncode == 0
    assert f"| area_pair | 2 | {PAIR_AREA:.1f} | {2 * PAIR_AREA:.0f} |" in done.stdout


def test_command_fails_without_a_table(tmp_path):
    write_cell(tmp_path, "broken", "XM1 A B VSS VSS sg13_lv_nmos w=0.3u l=")
    done = run("broken", "--cells-dir", str(tmp_path), "--factor", "2")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "broken.spice line 2" in done.stderr
