import subprocess
import sys
from pathlib import Path

import pytest

import op_figures
from op_figures import LogError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "op_figures.py"
VDDH, VDDL = 1.08, 0.45


def values(code, vddl_ok=VDDH, override=None):
    """The print lines of a good solve of `code`, with some voltages replaced."""
    levels = {"v(vddh)": VDDH, "v(vddl)": VDDL, "v(vddl_ok)": vddl_ok}
    for bit in range(8):
        high = code >> bit & 1
        levels[f"v(in{bit})"] = VDDL if high else 1e-7
        levels[f"v(out{bit})"] = VDDH if high else 7e-9
    levels |= override or {}
    return [f"{name} = {value}" for name, value in levels.items()]


def solve(code, load, notes=(), **kwargs):
    return [f"op_case code={code} cin_ff={load}", "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000",
            *notes, *values(code, **kwargs), f"op_end code={code} cin_ff={load}"]


def log(*solves, codes=(0, 255), loads=(0, 5)):
    head = ["Circuit: * run", f"op_plan codes {' '.join(map(str, codes))} loads {' '.join(map(str, loads))}"]
    return "\n".join(head + [line for lines in solves for line in lines]) + "\n"


def good(codes=(0, 255), loads=(0, 5)):
    return [solve(code, load) for code in codes for load in loads]


def test_all_good():
    found, lines = op_figures.figures(log(*good()))
    assert found == {"failures": 0, "solves": 4, "stepped": 0}
    assert lines == []


def test_gmin_stepping_passes_and_is_counted():
    solves = good()
    solves[1] = solve(0, 5, notes=["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"])
    found, _ = op_figures.figures(log(*solves))
    assert found == {"failures": 0, "solves": 4, "stepped": 1}


def test_transient_fallback_fails_even_with_right_levels():
    solves = good()
    solves[2] = solve(255, 0, notes=["Warning: source stepping failed", "Note: Transient op started",
                                     "Note: Transient op finished successfully"])
    found, lines = op_figures.figures(log(*solves))
    assert found["failures"] == 1
    assert "code 0xFF, 0 fF: fell back to the transient operating point" in lines[0]


def test_gave_up_with_no_values():
    solves = good()
    solves[0] = ["op_case code=0 cin_ff=0", "Error: Transient op failed, timestep too small",
                 "op simulation(s) aborted", "Warning from checkvalid: vector vddh is not available or has zero length.",
                 "op_end code=0 cin_ff=0"]
    found, lines = op_figures.figures(log(*solves))
    assert found["failures"] == 1
    assert "ngspice gave up" in lines[0] and "no value for v(vddh)" in lines[0]


@pytest.mark.parametrize("override, words", [
    ({"v(vddl_ok)": 2e-5}, "VDDL_OK at 2e-05 V, not high"),
    ({"v(out3)": 0.54}, "OUT3 at 0.54 V, not low"),
    ({"v(out0)": float("nan")}, "OUT0 is nan"),
    ({"v(in1)": 0.3}, "IN1 at 0.3 V, not low"),
])
def test_wrong_levels_fail(override, words):
    solves = good()
    solves[0] = solve(0, 0, override=override)
    found, lines = op_figures.figures(log(*solves))
    assert found["failures"] == 1
    assert words in lines[0]


def test_nan_text_is_read_as_nan():
    solves = good()
    solves[3] = [line.replace("v(out7) = 1.08", "v(out7) = -nan") for line in solve(255, 5)]
    found, lines = op_figures.figures(log(*solves))
    assert found["failures"] == 1 and "OUT7 is nan" in lines[0]


def test_missing_solve_counts_as_failure():
    found, lines = op_figures.figures(log(*good()[:3]))
    assert found == {"failures": 1, "solves": 4, "stepped": 0}
    assert lines == ["failed: code 0xFF, 5 fF: not in the log"]


def test_log_cut_inside_a_solve_fails_it():
    text = log(*good()[:3]) + "op_case code=255 cin_ff=5\nDoing analysis\n"
    found, lines = op_figures.figures(text)
    assert found["failures"] == 1 and "the log ends inside the solve" in lines[0]


def test_solver_message_outside_a_solve_is_an_error():
    solves = good()
    solves.insert(1, ["Note: Transient op started"])
    with pytest.raises(LogError, match="outside a solve"):
        op_figures.figures(log(*solves))


def test_unplanned_or_repeated_solve_is_an_error():
    with pytest.raises(LogError):
        op_figures.figures(log(*good(), solve(0, 0)))
    with pytest.raises(LogError):
        op_figures.figures(log(*good(), solve(85, 0)))


def test_no_plan_is_an_error():
    with pytest.raises(LogError, match="no op_plan"):
        op_figures.figures("\n".join(solve(0, 0)))


def test_command_line_prints_figures(tmp_path):
    solves = good()
    solves[1] = solve(0, 5, notes=["Note: Transient op started"])
    (tmp_path / "run.log").write_text(log(*solves))
    result = subprocess.run([sys.executable, str(SCRIPT), "--log", str(tmp_path / "run.log")],
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines()[-3:] == ["failures = 1", "solves = 4", "stepped = 0"]


def test_command_line_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--log", str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "failures" not in result.stdout
