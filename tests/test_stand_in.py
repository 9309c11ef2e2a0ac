import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import stand_in  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "stand_in"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def run(case):
    return stand_in.stand_in(case / "demo.toml", case / "out", case / "pending", root=case)


def test_unjudged_rows_held_to_the_table_and_fault_caught(case):
    lines, failures = run(case)
    assert failures == 0
    text = "\n".join(lines)
    assert "row beta: met" in text
    assert "row gamma: met on the schematic" in text
    assert "row epsilon: missed in signoff's table, listed in signoff/pending" in text
    assert "alpha" not in text and "delta" not in text
    assert "fault f1: caught" in text


def test_missed_row_not_pending_fails(case):
    table = case / "out" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 0.7 | 0.7 | met |", "| 0.7 | 0.7 | missed |"))
    lines, failures = run(case)
    assert failures == 1
    assert any(line.startswith("row beta: missed") and line.endswith("FAIL") for line in lines)


def test_pending_of_another_configuration_does_not_count(case):
    table = case / "out" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 0.2 | 0.2 | met on the schematic |", "| 0.2 | 0.2 | missed |"))
    lines, failures = run(case)
    # gamma missed and only other:spec:gamma is pending; the fault's clean run is then not met either
    assert failures == 2


def test_fault_that_does_not_fail_its_row(case):
    planted = case / "out" / "faults" / "f1" / "run" / "report.json"
    planted.write_text(planted.read_text().replace('"status": "fail", "text"', '"status": "pass", "text"'))
    lines, failures = run(case)
    assert failures == 1
    assert "fault f1: not shown caught" in "\n".join(lines)


def test_missing_fault_report_is_an_error(case):
    (case / "out" / "faults" / "f1" / "run" / "report.json").unlink()
    with pytest.raises(stand_in.StandInError):
        run(case)


def test_unparsed_table_line_is_an_error(case):
    table = case / "out" / "spec" / "table.md"
    table.write_text(table.read_text() + "| broken |\n")
    with pytest.raises(stand_in.StandInError):
        run(case)


def test_unknown_about_text_is_an_error(case):
    table = case / "out" / "spec" / "table.md"
    table.write_text(table.read_text().replace("second row", "renamed row"))
    with pytest.raises(stand_in.StandInError):
        run(case)


def test_whole_run_needs_no_stand_in(case):
    report = json.loads((case / "out" / "report.json").read_text())
    report["checks"]["spec"]["items"] = [{"name": name, "status": "pass"} for name in ("alpha", "beta", "gamma")]
    report["checks"]["faults"]["items"] = [{"name": "f1", "status": "pass", "text": "caught"}]
    (case / "out" / "report.json").write_text(json.dumps(report))
    lines, failures = run(case)
    assert failures == 0
    assert lines == ["signoff judged every row and fault itself; nothing to stand in for"]


def test_main_exit_code(case, capsys, monkeypatch):
    monkeypatch.chdir(case)
    assert stand_in.main(["stand_in.py", "demo.toml", "out", "pending"]) == 0
    assert "stand-in PASS" in capsys.readouterr().out
    (case / "out" / "report.json").unlink()
    assert stand_in.main(["stand_in.py", "demo.toml", "out", "pending"]) == 1
    assert "ERROR" in capsys.readouterr().out
