import pytest

import datasheet_table as table

ROW = {"name": "delay", "figure": "delay.delay_ns", "max": 25, "unit": "ns", "about": "worst bit"}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_min_typ_max_in_either_order(tmp_path):
    for order in ([("tt vdd=1.08", 4.2), ("ss_cold vdd=1.08", 11.7), ("ff_hot vdd=1.08", 2.3)],
                  [("ss_cold vdd=1.08", 11.7), ("ff_hot vdd=1.08", 2.3), ("tt vdd=1.08", 4.2)]):
        lines = "row,where,value,unit,netlist\n" + "".join(f"delay,{where},{value},ns,schematic\n" for where, value in order)
        values = table.read_values(write(tmp_path, lines))
        text = table.table([ROW], values, {}, set())
        assert "| 2.3 | 4.2 | 11.7 | 3 | extracted array, bias and clamp, schematic detector | met |" in text


def test_samples_have_no_typical(tmp_path):
    values = table.read_values(write(tmp_path, "row,where,value,unit,netlist\n"
                                     "delay,tt sample 1,4.0,ns,schematic\ndelay,tt sample 2,4.4,ns,schematic\n"))
    assert "| 4 | - | 4.4 | 2 |" in table.table([ROW], values, {}, set())


def test_limits_and_sources():
    assert table.limit({"min": 0.3, "max": 0.43, "unit": "V"}) == "0.3 to 0.43 V"
    assert table.limit({"min": 1, "unit": "mV"}) == "at least 1 mV"
    assert table.source({"figure": "detector.rise_v"}, False) == "extracted bias and clamp, schematic detector"
    assert table.source({"figure": "model.delay_ns"}, False) == "model"
    assert table.source({"figure": "delay.delay_ns"}, True) == "extracted layout"


def test_open_row_without_value():
    assert "| none | extracted array, bias and clamp, schematic detector | open |" in table.table([ROW], {}, {}, {"delay"})


@pytest.mark.parametrize("text", ["", "row,value\ndelay,3\n", "row,where,value,unit,netlist\ndelay,tt,abc,ns,x\n",
                                  "row,where,value,unit,netlist\ndelay,tt,nan,ns,x\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(table.TableError):
        table.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(table.TableError):
        table.read_values(tmp_path / "none.csv")


def test_model_table_reads_each_corner(tmp_path):
    import json
    figures = {"transistor_delay_ns": 3.58, "model_check_delay_ns": 3.59, "delay_error_pct": 0.26,
               "transistor_energy_fj": 102.1, "model_check_energy_fj": 102.2, "energy_error_pct": 0.05,
               "fit_error_pct": 1.2, "delay_ns": 3.7, "energy_fj": 102.2,
               "transistor_spec_delay_ns": 3.63, "spec_delay_error_pct": 1.87}
    for corner in table.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_fit.json").write_text(json.dumps(
            {"figures": figures, "points": {"check": {"vddh": 1.2, "temp": 27.0, "vddl": 0.5}}}))
    text = table.model_table(tmp_path)
    assert text.count("| 3.580 / 3.590 | 0.26% |") == 3
    assert text.count("| 3.630 / 3.700 | 1.87% |") == 3
    (tmp_path / "spec" / "model" / "ff_hot" / "model_fit.json").write_text("{}")
    with pytest.raises(table.TableError):
        table.model_table(tmp_path)
