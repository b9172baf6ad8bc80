import numpy as np
import pytest

from measure import MeasureError, waves
from signals import CASES, FOUT, FREF, NS, PS, write_wrdata


# wrdata files

def test_wrdata_written_by_ngspice():
    wave = waves.read_wrdata(CASES / "rc_step.txt")
    assert wave.names == ["time", "v(in)", "v(out)", "i(vsup)"]
    assert len(wave.time) == 120
    assert np.array_equal(wave.column("V(OUT)"), wave.column("v(out)"))
    assert np.allclose(wave.column("i(vsup)"), -1.8e-3)


def test_wrdata_missing_column(tmp_path):
    path = write_wrdata(tmp_path / "wave.txt", {"v(a)": (np.array([0, 1.0]), np.array([0, 1.0]))})
    with pytest.raises(MeasureError, match=r"wave\.txt: no column 'v\(b\)'"):
        waves.read_wrdata(path).column("v(b)")


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    ("time v(a)\n", "0 data rows"),
    ("time v(a)\n0 1\n", "1 data rows"),
    ("0 1\n1 2\n2 3\n", "first line is not a header"),
    ("time v(a)\n0 1\n1 2\n2\n", "line 4 has 1 fields"),
    ("time v(a)\n0 1\n1 2.5e\n2 3\n", "line 3 is not numeric"),
    ("time v(a)\n0 1\n1 nan\n", "line 3 is not numeric"),
    ("time v(a)\n0 1\n2 2\n1 3\n", "time does not increase at line 4"),
    ("time v(a)\n0 1\n1 2\n1 3\n", "time does not increase at line 4"),
])
def test_wrdata_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=f"bad.txt: {message}"):
        waves.read_wrdata(path)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: file not found"):
        waves.read_wrdata(tmp_path / "absent.txt")


# log figures

def test_figures_from_an_ngspice_log():
    figures = waves.read_figures(CASES / "rc_step.log")
    assert figures.number("t_out_rise") == pytest.approx(1.746441e-9)
    assert figures.number("t_delay") == pytest.approx(6.964408e-10)


def test_figures_refuse_absent_and_non_numbers(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("f_a = 12.5\nf_b = failed\nf_c = nan\n")
    figures = waves.read_figures(path)
    assert figures.number("f_a") == 12.5
    with pytest.raises(MeasureError, match=r"run.log: no line 'f_d = \.\.\.'"):
        figures.number("f_d")
    with pytest.raises(MeasureError, match="run.log: f_b = failed is not a number"):
        figures.number("f_b")
    with pytest.raises(MeasureError, match="f_c = nan is not a number"):
        figures.number("f_c")


def test_figures_refuse_a_log_without_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: nothing\n")
    with pytest.raises(MeasureError, match="run.log: no 'name = number' lines"):
        waves.read_figures(path)


# edges and frequency

def test_crossings_of_an_ngspice_ramp():
    wave = waves.read_wrdata(CASES / "rc_step.txt")
    rises = waves.crossings(wave.time, wave.column("v(in)"), 0.9, "rise")
    falls = waves.crossings(wave.time, wave.column("v(in)"), 0.9, "fall")
    assert rises == pytest.approx([1.05 * NS, 9.05 * NS], abs=0.1 * PS)
    assert falls == pytest.approx([5.05 * NS, 13.05 * NS], abs=0.1 * PS)
    out = waves.crossings(wave.time, wave.column("v(out)"), 0.9, "rise")
    assert out[0] == pytest.approx(1.746441e-9, abs=1 * PS)


def test_crossings_follow_the_level():
    time = np.linspace(0, 1, 1001)
    ramp = 2 * time
    assert waves.crossings(time, ramp, 0.5) == pytest.approx([0.25])
    assert waves.crossings(time, ramp, 1.5) == pytest.approx([0.75])
    assert len(waves.crossings(time, ramp, 0.5, "fall")) == 0


def test_periods_and_mean_frequency():
    edges = np.arange(9) / FOUT + 0.3 * NS
    assert waves.periods(edges) == pytest.approx(np.full(8, 1.25 * NS))
    assert waves.mean_frequency(edges) == pytest.approx(FOUT)
    with pytest.raises(MeasureError, match="1 edges"):
        waves.mean_frequency(edges[:1])


def test_frequency_offset_sign():
    fast = np.arange(11) / (FREF * (1 + 250e-6))
    slow = np.arange(11) / (FREF * (1 - 0.01))
    assert waves.frequency_offset_ppm(fast, FREF) == pytest.approx(250, abs=0.01)
    assert waves.frequency_offset_ppm(slow, FREF) == pytest.approx(-10000, abs=0.01)
