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
        assert "| 2.3 | 4.2 | 11.7 | 3 | extracted array | met |" in text


def test_samples_have_no_typical(tmp_path):
    values = table.read_values(write(tmp_path, "row,where,value,unit,netlist\n"
                                     "delay,tt sample 1,4.0,ns,schematic\ndelay,tt sample 2,4.4,ns,schematic\n"))
    assert "| 4 | - | 4.4 | 2 |" in table.table([ROW], values, {}, set())


def test_limits_and_sources():
    assert table.limit({"min": 0.3, "max": 0.43, "unit": "V"}) == "0.3 to 0.43 V"
    assert table.limit({"min": 1, "unit": "mV"}) == "at least 1 mV"
    assert table.source({"figure": "detector.rise_v"}, False) == "schematic"
    assert table.source({"figure": "model.delay_ns"}, False) == "model"
    assert table.source({"figure": "delay.delay_ns"}, True) == "extracted layout"


def test_open_row_without_value():
    assert "| none | extracted array | open |" in table.table([ROW], {}, {}, {"delay"})


@pytest.mark.parametrize("text", ["", "row,value\ndelay,3\n", "row,where,value,unit,netlist\ndelay,tt,abc,ns,x\n",
                                  "row,where,value,unit,netlist\ndelay,tt,nan,ns,x\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(table.TableError):
        table.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(table.TableError):
        table.read_values(tmp_path / "none.csv")
