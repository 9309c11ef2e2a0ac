import numpy as np
import pytest
from conftest import step, write_waves

from waves import WaveError, Waves, band, crossings, integral, settled_from, signal_name, wrong_way


def test_reads_wrdata_columns(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_waves(tmp_path / "run.txt", time, {"out0": time * 1e6, "i(vhh)": -2e-6})
    waves = Waves.read(path)
    assert waves.end == pytest.approx(1e-6)
    assert waves.at("out0", 0.25e-6) == pytest.approx(0.25)
    assert waves["i(vhh)"][3] == pytest.approx(-2e-6)


def test_names():
    assert signal_name("v(OUT3)") == "out3"
    assert signal_name("vhh#branch") == "i(vhh)"
    assert signal_name("i(vll)") == "i(vll)"
    assert signal_name("v(xdut.xarray.x0.cm)") == "xdut.xarray.x0.cm"


@pytest.mark.parametrize("text", [
    "",
    "time v(out0)\n",
    "time v(out0)\n0 0\n",
    "v(out0) time\n0 0\n1 1\n",
    "time v(out0)\n0 0\n1e-9 abc\n",
    "time v(out0)\n0 0\n1e-9 0.1 0.2\n",
    "time v(out0)\n0 0\n2e-9 0.1\n1e-9 0.2\n",
    "time v(out0)\n0 0\n1e-9 nan\n2e-9 0\n",
    "time v(out0) v(out0)\n0 0 0\n1e-9 0 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        Waves.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        Waves.read(tmp_path / "absent.txt")


def test_missing_signal_and_time_outside_fail(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    waves = Waves.read(write_waves(tmp_path / "run.txt", time, {"out0": 0.0}))
    with pytest.raises(WaveError):
        waves["out1"]
    with pytest.raises(WaveError):
        waves.at("out0", 1.1e-6)
    with pytest.raises(WaveError):
        waves.span("out0", 0.5e-6, 2e-6)


def test_span_interpolates_its_ends(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    waves = Waves.read(write_waves(tmp_path / "run.txt", time, {"ramp": time * 1e6}))
    times, values = waves.span("ramp", 0.15e-6, 0.45e-6)
    assert times[0] == pytest.approx(0.15e-6) and times[-1] == pytest.approx(0.45e-6)
    assert values[0] == pytest.approx(0.15) and values[-1] == pytest.approx(0.45)
    assert len(times) == 5


def test_bands():
    assert band(0, 1.2) == (-np.inf, pytest.approx(0.12))
    assert band(1, 1.2) == (pytest.approx(1.08), np.inf)
    with pytest.raises(WaveError):
        band(2, 1.2)


def test_crossings_find_direction_and_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, 1) == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, -1) == pytest.approx([1.75, 3.75])
    assert crossings(time, values, 0.25, 0) == pytest.approx([0.25, 1.75, 2.25, 3.75])


def test_settled_from():
    time = np.linspace(0, 10, 101)
    rising = step(time, 4.0, 0.0, 1.2, edge=1.0)
    assert settled_from(time, rising, 1.08, np.inf) == pytest.approx(4.9)
    assert settled_from(time, rising, -np.inf, 0.12) is None
    assert settled_from(time, 1.2 - rising, -np.inf, 0.12) == pytest.approx(4.9)
    assert settled_from(time, np.full_like(time, 1.2), 1.08, np.inf) == 0.0
    bounce = rising - step(time, 7.0, 0.0, 0.5, edge=0.5) + step(time, 8.0, 0.0, 0.5, edge=0.5)
    assert settled_from(time, bounce, 1.08, np.inf) == pytest.approx(8.38)


def test_wrong_way_by_direction():
    up_then_back = np.array([0.0, 0.3, 0.1, 0.2, 0.0])
    assert wrong_way(up_then_back, 0) == pytest.approx(0.3)
    assert wrong_way(up_then_back, 1) == pytest.approx(0.3)
    rise_with_dip = np.array([0.0, 1.2, 1.0, 1.2])
    assert wrong_way(rise_with_dip, 1) == pytest.approx(0.2)
    assert wrong_way(rise_with_dip[::-1], 0) == pytest.approx(0.2)
    assert wrong_way(np.array([1.2, 0.6, 0.0]), 0) == 0.0
    assert wrong_way(np.array([0.0, 0.6, 1.2]), 1) == 0.0


def test_integral():
    time = np.array([0.0, 1.0, 3.0])
    assert integral(time, np.array([2.0, 2.0, 2.0])) == pytest.approx(6.0)
    assert integral(time, np.array([0.0, 2.0, 0.0])) == pytest.approx(3.0)
