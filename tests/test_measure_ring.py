import numpy as np
import pytest

from measure import MeasureError, ring
from signals import PS, band_log, geometric_bands, phase_edges


# band table

def test_band_table_range_and_overlap(tmp_path):
    table = ring.band_table(band_log(tmp_path / "run.log", geometric_bands))
    assert ring.band_value(table, 15, 0.3) == pytest.approx(1200 / 1.087 ** 15 * 0.85, rel=1e-5)
    assert ring.band_value(table, 0, 1.5) == pytest.approx(1200 * 1.05, rel=1e-5)
    expected = 100 * (1.05 - 0.85 * 1.087) / 0.2
    assert ring.band_overlap_pct(table) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("worst, second", [(2, 12), (12, 2)])
def test_band_overlap_takes_the_least_pair(tmp_path, worst, second):
    steps = np.full(16, 1.087)
    steps[worst + 1], steps[second + 1] = 1.3, 1.15
    tops = 1200 / np.cumprod(np.concatenate(([1], steps[1:])))
    table = ring.band_table(band_log(tmp_path / "run.log", lambda band, vc: tops[band] * (0.8 + vc / 6)))
    assert ring.band_overlap_pct(table) == pytest.approx(100 * (1.05 - 0.85 * 1.3) / 0.2, rel=1e-4)


def test_overlap_of_the_narrower_span():
    assert ring.overlap_pct((700, 940), (600, 720)) == pytest.approx(100 * 20 / 120)
    assert ring.overlap_pct((600, 720), (700, 940)) == pytest.approx(100 * 20 / 120)
    assert ring.overlap_pct((700, 940), (500, 680)) == pytest.approx(-100 * 20 / 180)


def test_band_table_refuses_a_silent_band(tmp_path):
    def frequency(band, vc):
        return 0 if band == 15 and vc < 0.35 else geometric_bands(band, vc)
    figures = band_log(tmp_path / "run.log", frequency)
    with pytest.raises(MeasureError, match="run.log: band 15 does not oscillate at 0.3 V"):
        ring.band_table(figures)


def test_band_table_refuses_a_missing_point_and_a_falling_band(tmp_path):
    figures = band_log(tmp_path / "run.log", geometric_bands, voltages=[0.3, 0.9])
    with pytest.raises(MeasureError, match=r"no line 'f_b00_v1500 = \.\.\.'"):
        ring.band_table(figures)
    figures = band_log(tmp_path / "fall.log", lambda band, vc: geometric_bands(band, 1.8 - vc))
    with pytest.raises(MeasureError, match="band 0 does not rise"):
        ring.band_table(figures)


def test_local_kvco_and_slope_deviation(tmp_path):
    def frequency(band, vc):
        return 600 + 200 * vc + (100 * vc * vc if band == 3 else 0)
    table = ring.band_table(band_log(tmp_path / "run.log", frequency))
    assert ring.local_kvco(table, 0, 0.9) == pytest.approx(200)
    assert ring.local_kvco(table, 3, 0.9) == pytest.approx(380)
    assert ring.slope_deviation_pct(table, 0, 1.8) == pytest.approx(0, abs=1e-6)
    chord = 200 + 100 * (0.63 + 1.17)
    assert ring.slope_deviation_pct(table, 3, 1.8) == pytest.approx(100 * (200 + 200 * 1.17 - chord) / chord)


# phase spacing

def test_phase_spacing_of_an_ideal_ring():
    spacings = ring.phase_spacings(phase_edges(np.arange(8) * 156.25 * PS))
    assert len(spacings) == 8
    assert all(values == pytest.approx(156.25 * PS) for values in spacings)
    assert ring.spacing_error(spacings, 156.25 * PS) == pytest.approx(0, abs=1e-3 * PS)


@pytest.mark.parametrize("phase, shift", [(2, 7 * PS), (6, -7 * PS), (2, -3 * PS), (6, 3 * PS)])
def test_phase_spacing_takes_the_largest_in_either_order(phase, shift):
    offsets = np.arange(8) * 156.25 * PS
    offsets[phase] += shift
    offsets[8 - phase] -= 2 * PS
    error = ring.spacing_error(ring.phase_spacings(phase_edges(offsets)), 156.25 * PS)
    assert error == pytest.approx(max(abs(shift), 2 * PS), abs=1e-3 * PS)


def test_spacing_error_is_a_magnitude_in_either_order():
    nominal = 156.25 * PS
    spacings = [np.array([nominal + 3 * PS]), np.array([nominal - 8 * PS])]
    assert ring.spacing_error(spacings, nominal) == pytest.approx(8 * PS)
    assert ring.spacing_error(spacings[::-1], nominal) == pytest.approx(8 * PS)


def test_phase_spacing_catches_swapped_phases():
    offsets = np.arange(8) * 156.25 * PS
    offsets[[3, 4]] = offsets[[4, 3]]
    assert ring.spacing_error(ring.phase_spacings(phase_edges(offsets)), 156.25 * PS) > 900 * PS


def test_phase_spacing_includes_the_wrap_to_clk0():
    offsets = np.arange(8) * 150 * PS
    spacings = ring.phase_spacings(phase_edges(offsets))
    assert spacings[7] == pytest.approx(1250 * PS - 1050 * PS)
