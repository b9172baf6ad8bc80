import math
import subprocess
import sys

import numpy as np
import pytest

from measure_module import ROOT, SCRIPT, MeasureError, measure

CASES = ROOT / "tests" / "cases"

PS = 1e-12
NS = 1e-9
FREF = 100e6
FOUT = 800e6


# synthetic waveforms

def pulse_train(rises, falls, vdd=1.8, edge=50 * PS):
    times, values = [], []
    for start, level in sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls]):
        times += [start - edge / 2, start + edge / 2]
        values += [vdd - level, level]
    return np.array(times), np.array(values)


def clock(rises, period, vdd=1.8):
    rises = np.asarray(rises)
    return pulse_train(rises, rises + period / 2, vdd)


def write_wrdata(path, columns, extra_times=()):
    breakpoints = [times for times, _ in columns.values() if times is not None] + [np.asarray(extra_times)]
    grid = np.unique(np.round(np.concatenate(breakpoints), 16))
    table = [grid] + [values(grid) if times is None else np.interp(grid, times, values)
                      for times, values in columns.values()]
    lines = [" ".join(["time"] + list(columns))]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in np.column_stack(table)]
    path.write_text("\n".join(lines) + "\n")
    return path


def modulated_edges(count, fout, beta, fmod, phase=0.3):
    nominal = np.arange(count) / fout + 1 * NS
    edges = nominal.copy()
    for _ in range(20):
        edges = nominal - beta * np.sin(2 * np.pi * fmod * edges + phase) / (2 * np.pi * fout)
    return edges


def settling_error(time):
    return 10 * PS - 211 * PS * np.exp(-time / (362 * NS))


def slow_tail_error(time):
    return 10 * PS - 20 * PS * np.exp(-time / (1.2e-6))


def closed_record(error, end, start=0.0):
    times = np.arange(start, end + 1 * NS, 10 * NS)
    return times, error(times)


def first_order_loop(cycles, step, drift, pole=0.9):
    """Phase error of a first-order sampled loop after a step, with a frequency offset's drift a cycle."""
    k = np.arange(cycles)
    return step * pole ** k + drift * (1 - pole ** k) / (1 - pole)


# wrdata files

def test_wrdata_written_by_ngspice():
    wave = measure.read_wrdata(CASES / "rc_step.txt")
    assert wave.names == ["time", "v(in)", "v(out)", "i(vsup)"]
    assert len(wave.time) == 120
    assert np.array_equal(wave.column("V(OUT)"), wave.column("v(out)"))
    assert np.allclose(wave.column("i(vsup)"), -1.8e-3)


def test_wrdata_missing_column(tmp_path):
    path = write_wrdata(tmp_path / "wave.txt", {"v(a)": (np.array([0, 1.0]), np.array([0, 1.0]))})
    with pytest.raises(MeasureError, match=r"wave\.txt: no column 'v\(b\)'"):
        measure.read_wrdata(path).column("v(b)")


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
        measure.read_wrdata(path)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: file not found"):
        measure.read_wrdata(tmp_path / "absent.txt")


# log figures

def test_figures_from_an_ngspice_log():
    figures = measure.read_figures(CASES / "rc_step.log")
    assert figures.number("t_out_rise") == pytest.approx(1.746441e-9)
    assert figures.number("t_delay") == pytest.approx(6.964408e-10)


def test_figures_refuse_absent_and_non_numbers(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("f_a = 12.5\nf_b = failed\nf_c = nan\n")
    figures = measure.read_figures(path)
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
        measure.read_figures(path)


# edges and frequency

def test_crossings_of_an_ngspice_ramp():
    wave = measure.read_wrdata(CASES / "rc_step.txt")
    rises = measure.crossings(wave.time, wave.column("v(in)"), 0.9, "rise")
    falls = measure.crossings(wave.time, wave.column("v(in)"), 0.9, "fall")
    assert rises == pytest.approx([1.05 * NS, 9.05 * NS], abs=0.1 * PS)
    assert falls == pytest.approx([5.05 * NS, 13.05 * NS], abs=0.1 * PS)
    out = measure.crossings(wave.time, wave.column("v(out)"), 0.9, "rise")
    assert out[0] == pytest.approx(1.746441e-9, abs=1 * PS)


def test_crossings_follow_the_level():
    time = np.linspace(0, 1, 1001)
    ramp = 2 * time
    assert measure.crossings(time, ramp, 0.5) == pytest.approx([0.25])
    assert measure.crossings(time, ramp, 1.5) == pytest.approx([0.75])
    assert len(measure.crossings(time, ramp, 0.5, "fall")) == 0


def test_periods_and_mean_frequency():
    edges = np.arange(9) / FOUT + 0.3 * NS
    assert measure.periods(edges) == pytest.approx(np.full(8, 1.25 * NS))
    assert measure.mean_frequency(edges) == pytest.approx(FOUT)
    with pytest.raises(MeasureError, match="1 edges"):
        measure.mean_frequency(edges[:1])


def test_frequency_offset_sign():
    fast = np.arange(11) / (FREF * (1 + 250e-6))
    slow = np.arange(11) / (FREF * (1 - 0.01))
    assert measure.frequency_offset_ppm(fast, FREF) == pytest.approx(250, abs=0.01)
    assert measure.frequency_offset_ppm(slow, FREF) == pytest.approx(-10000, abs=0.01)


# phase error

def test_phase_error_is_positive_when_fb_is_late():
    ref = np.arange(30) * 10 * NS
    assert measure.phase_errors(ref, ref + 30 * PS, 0, 300 * NS) == pytest.approx(np.full(29, 30 * PS))
    assert measure.phase_errors(ref, ref - 30 * PS, 0, 300 * NS) == pytest.approx(np.full(29, -30 * PS))


def test_phase_error_takes_the_nearest_fb_edge():
    ref = np.arange(30) * 10 * NS
    assert measure.phase_errors(ref, ref + 3 * NS, 0, 300 * NS) == pytest.approx(np.full(29, 3 * NS))
    assert measure.phase_errors(ref, ref + 7 * NS, 0, 300 * NS)[1:] == pytest.approx(np.full(28, -3 * NS))


def test_phase_error_skips_edges_before_close_and_at_the_end():
    ref = np.arange(30) * 10 * NS
    fb = ref[:-1] + 20 * PS
    errors = measure.phase_errors(ref, fb, 95 * NS, 290 * NS + 2 * PS)
    assert len(errors) == 19
    assert errors == pytest.approx(np.full(19, 20 * PS))


def test_lock_error_takes_the_largest_in_either_order():
    errors = np.zeros(40)
    errors[5] = 900 * PS
    first, last = errors.copy(), errors.copy()
    first[20], first[39] = -70 * PS, 40 * PS
    last[20], last[39] = 40 * PS, -70 * PS
    assert measure.lock_error(first) == pytest.approx(70 * PS)
    assert measure.lock_error(last) == pytest.approx(70 * PS)


def test_lock_error_needs_twenty_cycles():
    with pytest.raises(MeasureError, match="19 reference cycles, 20 needed"):
        measure.lock_error(np.zeros(19))


# static phase error

def test_static_phase_error_is_a_magnitude():
    assert measure.static_phase_error(np.full(30, 10 * PS)) == pytest.approx(10 * PS)
    assert measure.static_phase_error(np.full(30, -12 * PS)) == pytest.approx(12 * PS)


def test_static_phase_error_refuses_an_unsettled_window():
    ref = np.arange(0, 884 * NS, 10 * NS)
    with pytest.raises(MeasureError, match="has not settled"):
        measure.static_phase_error(measure.phase_errors(ref, ref + settling_error(ref), -1, 884 * NS + 5 * NS))
    ref = np.arange(0, 2.5e-6 + 1 * NS, 10 * NS)
    errors = measure.phase_errors(ref, ref + settling_error(ref), -1, 2.5e-6 + 5 * NS)
    assert measure.static_phase_error(errors) == pytest.approx(10 * PS, abs=1 * PS)


def test_static_phase_error_limit_is_one_picosecond_either_way():
    step = np.arange(20) >= 10
    for sign in (1, -1):
        with pytest.raises(MeasureError, match="1.05 ps apart"):
            measure.static_phase_error(10 * PS + sign * 1.05 * PS * step)
        assert measure.static_phase_error(10 * PS + sign * 0.95 * PS * step) == pytest.approx((10 + sign * 0.475) * PS)


# settling tail

def test_tail_fit_reads_a_known_tail_in_either_sign():
    for sign in (1, -1):
        times, errors = closed_record(lambda t: -24 * PS + sign * 34 * PS * np.exp(-t / (740 * NS)), 2.3e-6)
        tail = measure.settling_tail(times, errors)
        assert tail.tau == pytest.approx(740 * NS, rel=1e-3)
        assert tail.constant == pytest.approx(-24 * PS, abs=0.01 * PS)
        assert tail.remaining == pytest.approx(sign * 34 * PS * math.exp(-2.3 / 0.74), rel=1e-3)


def test_settled_phase_error_refuses_a_slow_tail_that_the_halves_pass():
    times, errors = closed_record(slow_tail_error, 2.5e-6)
    assert measure.static_phase_error(errors) == pytest.approx(abs(errors[-20:].mean()), rel=1e-9)
    with pytest.raises(measure.Unsettled, match=r"exponential of 1200 ns .* leaves -2\.49 ps to go") as refusal:
        measure.settled_phase_error(times, errors)
    assert refusal.value.tail.tau == pytest.approx(1.2e-6, rel=1e-3)
    assert refusal.value.drift < 1 * PS


def test_settled_phase_error_keeps_the_design_review_case():
    times, errors = closed_record(settling_error, 884 * NS)
    with pytest.raises(measure.Unsettled, match="has not settled"):
        measure.settled_phase_error(times, errors)
    times, errors = closed_record(settling_error, 2.5e-6)
    mean, tail = measure.settled_phase_error(times, errors)
    assert mean == pytest.approx(10 * PS, abs=1 * PS)
    assert abs(tail.remaining) < 1 * PS


@pytest.mark.parametrize("phase", [0.0, 0.8, 1.6, 2.4, 3.2, 4.0, 4.8, 5.6])
def test_settled_phase_error_accepts_a_small_wobble(phase):
    times, errors = closed_record(lambda t: -30 * PS + 1.5 * PS * np.sin(2 * np.pi * 12e6 * t + phase), 2.3e-6)
    mean, tail = measure.settled_phase_error(times, errors)
    assert mean == pytest.approx(-30 * PS, abs=1 * PS)


def test_tail_limit_is_one_picosecond_either_way():
    for sign in (1, -1):
        for left, refused in ((1.1, True), (0.9, False)):
            amplitude = sign * left * PS * math.exp(2.5 / 0.5)
            times, errors = closed_record(lambda t: 10 * PS + amplitude * np.exp(-t / (500 * NS)), 2.5e-6)
            # the window's halves agree, so the tail alone decides
            assert measure.static_phase_error(errors) > 0
            if refused:
                with pytest.raises(measure.Unsettled, match=f"leaves {sign * left:.2f} ps to go"):
                    measure.settled_phase_error(times, errors)
            else:
                assert measure.settled_phase_error(times, errors)[0] == pytest.approx(errors[-20:].mean(), rel=1e-9)


def test_tail_fit_needs_a_microsecond_and_finite_values():
    times, errors = closed_record(lambda t: np.full_like(t, 10 * PS), 900 * NS)
    with pytest.raises(measure.Unsettled, match="refused because the phase error covers 900 ns"):
        measure.settled_phase_error(times, errors)
    times, errors = closed_record(lambda t: np.full_like(t, 10 * PS), 2e-6)
    errors[-30] = np.nan
    with pytest.raises(measure.Undecided, match="not finite"):
        measure.settling_tail(times, errors)


def test_undecided_tail_fit_is_a_refusal(monkeypatch):
    class Failed:
        success = False
        fun = 0.0
        x = 0.0
        message = "maximum number of iterations"

    monkeypatch.setattr(measure, "minimize_scalar", lambda *args, **kwargs: Failed())
    times, errors = closed_record(lambda t: np.full_like(t, 10 * PS), 2e-6)
    with pytest.raises(measure.Unsettled, match="did not converge"):
        measure.settled_phase_error(times, errors)


# charge against the pump's bench

def test_loop_charge_is_positive_when_fb_settles_early():
    assert measure.loop_charge_fc(-25.7 * PS, 48.9e-6) == pytest.approx(1.2567, rel=1e-4)
    assert measure.loop_charge_fc(10 * PS, 50e-6) == pytest.approx(-0.5)


@pytest.mark.parametrize("loop, bench, share", [
    (1.26, 1.17, 7.692), (1.17, 1.26, 7.143), (2.34, 1.17, 100), (-1.17, 1.17, 200),
    (0.01, 0.02, 20), (0.02, 0.0, 40), (-0.03, 0.01, 80),
])
def test_charge_agreement_with_its_floor(loop, bench, share):
    assert measure.charge_agreement_pct(loop, bench) == pytest.approx(share, rel=1e-3)


# model agreement

@pytest.mark.parametrize("drift, model_drift, share", [
    (0.0, 0.0, 0.0),
    (-10 * PS, -10 * PS, 0.0),
    (-10 * PS, 0.0, 20.0),
    (-10 * PS, 10 * PS, 40.0),
    (0.0, -10 * PS, 20.0),
])
def test_agreement_with_and_without_a_frequency_offset(drift, model_drift, share):
    simulated = first_order_loop(230, -500 * PS, drift)
    modelled = first_order_loop(240, -500 * PS, model_drift)
    found, cycle = measure.agreement_pct(simulated, modelled)
    assert found == pytest.approx(share, abs=0.01)
    if share:
        assert cycle == 229


def test_agreement_of_a_scaled_step_in_either_order():
    simulated = first_order_loop(100, -500 * PS, 0.0)
    assert measure.agreement_pct(simulated, 0.9 * simulated)[0] == pytest.approx(10.0)
    assert measure.agreement_pct(0.9 * simulated, simulated)[0] == pytest.approx(100 / 9)


def test_agreement_refuses_a_short_model_and_no_step():
    simulated = first_order_loop(100, -500 * PS, 0.0)
    with pytest.raises(MeasureError, match="the model has 99 cycles and the loop 100"):
        measure.agreement_pct(simulated, simulated[:99])
    with pytest.raises(MeasureError, match="no step"):
        measure.agreement_pct(np.zeros(100), np.zeros(100))
    with pytest.raises(MeasureError, match="19 closed reference cycles"):
        measure.agreement_pct(simulated[:19], simulated)


def test_model_step_file(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("# cycle error_ps\n0 -500.0\n1 -450.5\n2 -3.2e2\n")
    assert measure.read_model_step(path) == pytest.approx(np.array([-500.0, -450.5, -320.0]) * PS)


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    ("# cycle error_ps\n", "no 'cycle error_ps' lines"),
    ("0 -500\n1 abc\n", "line 2 is not 'cycle error_ps': 1 abc"),
    ("0 -500\n1 -400 3\n", "line 2 is not"),
    ("0 -500\n1.5 -400\n", "line 2 is not"),
    ("0 -500\n1 nan\n", "line 2 is not"),
    ("0 -500\n2 -400\n", "cycles are not numbered 0, 1, 2"),
    ("1 -500\n2 -400\n", "cycles are not numbered 0, 1, 2"),
])
def test_model_step_file_refuses_garbled_text(tmp_path, text, message):
    path = tmp_path / "step.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=f"step.txt: {message}"):
        measure.read_model_step(path)


# reference spur

@pytest.mark.parametrize("beta, dbc", [(0.02, -40.0), (0.04, -33.98), (0.2, -20.0)])
def test_edge_spur_reads_a_known_modulation(beta, dbc):
    edges = modulated_edges(400, FOUT, beta, FREF)
    assert measure.edge_spur_dbc(edges, FREF, FOUT) == pytest.approx(dbc, abs=0.5)


def test_edge_spur_ignores_other_tones_and_a_clean_clock():
    assert measure.edge_spur_dbc(modulated_edges(400, FOUT, 0.2, FREF / 2), FREF, FOUT) < -60
    assert measure.edge_spur_dbc(modulated_edges(400, FOUT * 1.001, 0, FREF), FREF, FOUT) < -60


def test_edge_spur_needs_twenty_reference_cycles_of_a_whole_multiple():
    with pytest.raises(MeasureError, match="159 rising edges, 160 needed"):
        measure.edge_spur_dbc(np.arange(159) / FOUT, FREF, FOUT)
    with pytest.raises(MeasureError, match="not a whole multiple"):
        measure.edge_spur_dbc(np.arange(400) / FOUT, FREF, 750e6)


def test_vc_ripple_on_a_ramp():
    random = np.random.default_rng(seed=20261221)
    time = np.sort(np.concatenate([[0, 400 * NS], random.uniform(0, 400 * NS, 40000)]))
    vc = 0.8 + 0.5 * time / 1e-6 + 2e-3 * np.sin(2 * np.pi * FREF * time + 1.0)
    assert measure.vc_ripple(time, vc, FREF) == pytest.approx(2e-3, rel=0.01)
    assert measure.vc_spur_dbc(time, vc, FREF, 170e6) == pytest.approx(20 * math.log10(170e6 * 2e-3 / 2 / FREF), abs=0.1)


def test_vc_ripple_ignores_half_the_reference():
    time = np.linspace(0, 400 * NS, 20001)
    vc = 0.9 + 2e-3 * np.sin(np.pi * FREF * time)
    assert measure.vc_ripple(time, vc, FREF) < 1e-6


def test_vc_ripple_needs_twenty_cycles():
    time = np.linspace(0, 150 * NS, 101)
    with pytest.raises(MeasureError, match="20 reference cycles needed"):
        measure.vc_ripple(time, np.zeros(101), FREF)


# supply power

def test_supply_power_of_an_ngspice_source():
    wave = measure.read_wrdata(CASES / "rc_step.txt")
    power = measure.supply_power_mw(wave.time, 1.8, wave.column("i(vsup)"), 2 * NS, 10 * NS)
    assert power == pytest.approx(3.24, rel=1e-6)


def test_supply_power_over_a_window():
    time = np.array([0, 1, 1, 3, 4]) * NS + np.array([0, 0, 1e-15, 0, 0])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3, -3e-3])
    assert measure.supply_power_mw(time, 2.0, current, 0, 2 * NS) == pytest.approx(4.0, rel=1e-3)
    assert measure.supply_power_mw(time, 2.0, current, 2 * NS, 4 * NS) == pytest.approx(6.0)


def test_supply_power_refuses_a_reversed_current_and_a_short_record():
    time = np.array([0, 1]) * NS
    with pytest.raises(MeasureError, match="sign is wrong"):
        measure.supply_power_mw(time, 1.8, np.array([1e-3, 1e-3]), 0, 1 * NS)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.supply_power_mw(time, 1.8, np.array([-1e-3, -1e-3]), -1 * NS, 1 * NS)


# band table

def band_log(path, frequency, voltages=np.arange(0.3, 1.51, 0.1)):
    lines = [f"{measure.band_name(band, vc)} = {frequency(band, vc):.6g}" for band in range(16) for vc in voltages]
    path.write_text("\n".join(lines) + "\n")
    return measure.read_figures(path)


def geometric_bands(band, vc):
    return 1200 / 1.087 ** band * (0.8 + vc / 6)


def test_band_table_range_and_overlap(tmp_path):
    table = measure.band_table(band_log(tmp_path / "run.log", geometric_bands))
    assert measure.band_value(table, 15, 0.3) == pytest.approx(1200 / 1.087 ** 15 * 0.85, rel=1e-5)
    assert measure.band_value(table, 0, 1.5) == pytest.approx(1200 * 1.05, rel=1e-5)
    expected = 100 * (1.05 - 0.85 * 1.087) / 0.2
    assert measure.band_overlap_pct(table) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("worst, second", [(2, 12), (12, 2)])
def test_band_overlap_takes_the_least_pair(tmp_path, worst, second):
    steps = np.full(16, 1.087)
    steps[worst + 1], steps[second + 1] = 1.3, 1.15
    tops = 1200 / np.cumprod(np.concatenate(([1], steps[1:])))
    table = measure.band_table(band_log(tmp_path / "run.log", lambda band, vc: tops[band] * (0.8 + vc / 6)))
    assert measure.band_overlap_pct(table) == pytest.approx(100 * (1.05 - 0.85 * 1.3) / 0.2, rel=1e-4)


def test_overlap_of_the_narrower_span():
    assert measure.overlap_pct((700, 940), (600, 720)) == pytest.approx(100 * 20 / 120)
    assert measure.overlap_pct((600, 720), (700, 940)) == pytest.approx(100 * 20 / 120)
    assert measure.overlap_pct((700, 940), (500, 680)) == pytest.approx(-100 * 20 / 180)


def test_band_table_refuses_a_silent_band(tmp_path):
    def frequency(band, vc):
        return 0 if band == 15 and vc < 0.35 else geometric_bands(band, vc)
    figures = band_log(tmp_path / "run.log", frequency)
    with pytest.raises(MeasureError, match="run.log: band 15 does not oscillate at 0.3 V"):
        measure.band_table(figures)


def test_band_table_refuses_a_missing_point_and_a_falling_band(tmp_path):
    figures = band_log(tmp_path / "run.log", geometric_bands, voltages=[0.3, 0.9])
    with pytest.raises(MeasureError, match=r"no line 'f_b00_v1500 = \.\.\.'"):
        measure.band_table(figures)
    figures = band_log(tmp_path / "fall.log", lambda band, vc: geometric_bands(band, 1.8 - vc))
    with pytest.raises(MeasureError, match="band 0 does not rise"):
        measure.band_table(figures)


def test_local_kvco_and_slope_deviation(tmp_path):
    def frequency(band, vc):
        return 600 + 200 * vc + (100 * vc * vc if band == 3 else 0)
    table = measure.band_table(band_log(tmp_path / "run.log", frequency))
    assert measure.local_kvco(table, 0, 0.9) == pytest.approx(200)
    assert measure.local_kvco(table, 3, 0.9) == pytest.approx(380)
    assert measure.slope_deviation_pct(table, 0, 1.8) == pytest.approx(0, abs=1e-6)
    chord = 200 + 100 * (0.63 + 1.17)
    assert measure.slope_deviation_pct(table, 3, 1.8) == pytest.approx(100 * (200 + 200 * 1.17 - chord) / chord)


# phase spacing

def phase_edges(offsets, cycles=6, period=1.25 * NS):
    return [np.arange(cycles) * period + 1 * NS + offset for offset in offsets]


def test_phase_spacing_of_an_ideal_ring():
    spacings = measure.phase_spacings(phase_edges(np.arange(8) * 156.25 * PS))
    assert len(spacings) == 8
    assert all(values == pytest.approx(156.25 * PS) for values in spacings)
    assert measure.spacing_error(spacings, 156.25 * PS) == pytest.approx(0, abs=1e-3 * PS)


@pytest.mark.parametrize("phase, shift", [(2, 7 * PS), (6, -7 * PS), (2, -3 * PS), (6, 3 * PS)])
def test_phase_spacing_takes_the_largest_in_either_order(phase, shift):
    offsets = np.arange(8) * 156.25 * PS
    offsets[phase] += shift
    offsets[8 - phase] -= 2 * PS
    error = measure.spacing_error(measure.phase_spacings(phase_edges(offsets)), 156.25 * PS)
    assert error == pytest.approx(max(abs(shift), 2 * PS), abs=1e-3 * PS)


def test_spacing_error_is_a_magnitude_in_either_order():
    nominal = 156.25 * PS
    spacings = [np.array([nominal + 3 * PS]), np.array([nominal - 8 * PS])]
    assert measure.spacing_error(spacings, nominal) == pytest.approx(8 * PS)
    assert measure.spacing_error(spacings[::-1], nominal) == pytest.approx(8 * PS)


def test_phase_spacing_catches_swapped_phases():
    offsets = np.arange(8) * 156.25 * PS
    offsets[[3, 4]] = offsets[[4, 3]]
    assert measure.spacing_error(measure.phase_spacings(phase_edges(offsets)), 156.25 * PS) > 900 * PS


def test_phase_spacing_includes_the_wrap_to_clk0():
    offsets = np.arange(8) * 150 * PS
    spacings = measure.phase_spacings(phase_edges(offsets))
    assert spacings[7] == pytest.approx(1250 * PS - 1050 * PS)


# command line

def loop_record(path, end=2.5e-6, error=settling_error):
    close = 100 * NS
    ref = np.arange(1 * NS, end - 5 * NS, 10 * NS)
    fb = ref + np.where(ref < close, -150e-6 * (ref - 1 * NS), error(ref))
    clk = modulated_edges(int((end - 3 * NS) * FOUT), FOUT, 0.02, FREF)
    columns = {
        "v(ref)": clock(ref, 10 * NS),
        "v(fb)": clock(fb, 10 * NS),
        "v(xpll.vc)": (None, lambda t: 0.9 + 1e-3 * np.sin(2 * np.pi * FREF * t)),
        "v(clk0)": clock(clk, 1.25 * NS),
        "i(vsup)": (None, lambda t: -2.5e-3 - 1e-3 * np.sin(2 * np.pi * FOUT * t)),
    }
    return write_wrdata(path, columns, np.arange(0, end, 0.1 * NS))


LOOP_ARGS = ["--fref", "100e6", "--fout", "800e6", "--close", "100e-9", "--kvco", "170e6", "--vdd", "1.8"]


def figures_of(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


@pytest.fixture(scope="module")
def loop_file(tmp_path_factory):
    return loop_record(tmp_path_factory.mktemp("loop") / "loop.txt")


def test_loop_command(loop_file, capsys):
    assert measure.main(["loop", "--data", str(loop_file)] + LOOP_ARGS) == 0
    figures = figures_of(capsys.readouterr().out)
    assert list(figures) == ["lock_error_ps", "spe_ps", "spe_tail_ps", "spe_tail_tau_ns", "spur_dbc", "spur_vc_dbc",
                             "power_mw", "offset_ppm", "closed_cycles"]
    assert figures["lock_error_ps"] == pytest.approx(10.0, abs=1)
    assert figures["spe_ps"] == pytest.approx(10.0, abs=1)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.5)
    assert figures["spur_vc_dbc"] == pytest.approx(20 * math.log10(170e6 * 1e-3 / 2 / FREF), abs=0.2)
    assert figures["power_mw"] == pytest.approx(4.5, rel=1e-3)
    assert figures["offset_ppm"] == pytest.approx(150, abs=1)


def test_loop_command_refuses_a_missing_column(loop_file):
    result = subprocess.run([sys.executable, str(SCRIPT), "loop", "--data", str(loop_file), "--vc", "v(vc)"] + LOOP_ARGS,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "loop.txt: no column 'v(vc)'" in result.stderr


def test_loop_command_refuses_the_phase_error_of_an_unsettled_record(tmp_path, capsys):
    path = loop_record(tmp_path / "loop.txt", end=884 * NS)
    assert measure.main(["loop", "--data", str(path)] + LOOP_ARGS) == 3
    output = capsys.readouterr()
    figures = figures_of(output.out)
    assert "spe_ps" not in figures
    assert list(figures)[:2] == ["lock_error_ps", "spur_dbc"]
    assert figures["spe_drift_ps"] > 1
    assert "spe_ps refused: phase error has not settled" in output.err


def test_loop_command_names_the_file_of_a_short_run(tmp_path, capsys):
    path = loop_record(tmp_path / "short.txt", end=250 * NS)
    assert measure.main(["loop", "--data", str(path)] + LOOP_ARGS) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{path}: record ends 149.9 ns after the loop closes, 200 ns needed" in output.err


def test_loop_command_refuses_a_gain_of_zero(loop_file, capsys):
    arguments = ["loop", "--data", str(loop_file)] + LOOP_ARGS
    arguments[arguments.index("--kvco") + 1] = "0"
    assert measure.main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "--kvco must be positive" in output.err


def test_loop_command_refuses_a_truncated_record(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    path.write_text("time v(ref) v(fb)\n0 0 0\n1e-9 1.8 1.8\n2e-9 1.8\n")
    assert measure.main(["loop", "--data", str(path)] + LOOP_ARGS) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "loop.txt: line 4 has 2 fields, header has 3" in output.err


def test_loop_command_compares_the_charge(loop_file, capsys):
    arguments = ["loop", "--data", str(loop_file)] + LOOP_ARGS + ["--icp-ua", "50", "--charge-fc", "-0.45"]
    assert measure.main(arguments) == 0
    figures = figures_of(capsys.readouterr().out)
    # fb settles 10 ps late, so the offset cancels 0.5 fC of net DN charge a cycle
    assert figures["spe_icp_fc"] == pytest.approx(-0.5, abs=0.05)
    assert figures["charge_agreement_pct"] == pytest.approx(100 * abs(figures["spe_icp_fc"] + 0.45) / 0.45, rel=1e-3)


def test_loop_command_needs_the_current_for_the_charge(loop_file, capsys):
    assert measure.main(["loop", "--data", str(loop_file)] + LOOP_ARGS + ["--charge-fc", "1"]) == 1
    assert "--charge-fc needs --icp-ua" in capsys.readouterr().err


def test_loop_command_refuses_a_slow_tail(tmp_path, capsys):
    path = loop_record(tmp_path / "loop.txt", error=slow_tail_error)
    assert measure.main(["loop", "--data", str(path)] + LOOP_ARGS + ["--icp-ua", "50", "--charge-fc", "0.5"]) == 3
    output = capsys.readouterr()
    figures = figures_of(output.out)
    assert "spe_ps" not in figures and "spe_icp_fc" not in figures and "charge_agreement_pct" not in figures
    assert figures["spe_icp_unsettled_fc"] == pytest.approx(-figures["spe_unsettled_ps"] * 50e-3, rel=1e-4)
    assert figures["spe_tail_ps"] == pytest.approx(-20 * math.exp(-2.491 / 1.2), abs=0.05)
    assert figures["spe_tail_tau_ns"] == pytest.approx(1200, rel=1e-2)
    assert figures["spe_drift_ps"] < 1
    assert "spe_ps refused: phase error has not settled: a constant of 10.00 ps" in output.err


def agreement_record(path, errors, close=100 * NS):
    ref = close + 0.5 * NS + (np.arange(len(errors) + 2) - 2) * 10 * NS
    fb = ref + np.concatenate(([0, 0], errors))
    return write_wrdata(path, {"v(ref)": clock(ref, 10 * NS), "v(fb)": clock(fb, 10 * NS)},
                        np.arange(0, ref[-1], 0.5 * NS))


def model_file(path, errors):
    path.write_text("".join(f"{cycle} {value / PS:.6f}\n" for cycle, value in enumerate(errors)))
    return path


@pytest.mark.parametrize("model_drift, share", [(-10 * PS, 0.0), (0.0, 19.96), (10 * PS, 39.92)])
def test_agreement_command_with_and_without_an_offset(tmp_path, capsys, model_drift, share):
    data = agreement_record(tmp_path / "loop.txt", first_order_loop(60, -500 * PS, -10 * PS))
    step = model_file(tmp_path / "step.txt", first_order_loop(61, -500 * PS, model_drift))
    assert measure.main(["agreement", "--data", str(data), "--model", str(step), "--close", "100e-9", "--vdd", "1.8"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["step_ps"] == pytest.approx(-500, abs=0.01)
    assert figures["agreement_pct"] == pytest.approx(share, abs=0.01)
    if share:
        assert figures["agreement_cycle"] == 59


def test_agreement_command_fails_without_a_model(tmp_path, capsys):
    data = agreement_record(tmp_path / "loop.txt", first_order_loop(60, -500 * PS, 0.0))
    assert measure.main(["agreement", "--data", str(data), "--model", str(tmp_path / "absent.txt"),
                         "--close", "100e-9", "--vdd", "1.8"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "absent.txt: file not found" in output.err


def test_vco_command_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    band_log(tmp_path / "run.log", geometric_bands)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["vco"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures == pytest.approx({"f_low_mhz": 1200 / 1.087 ** 15 * 0.85, "f_high_mhz": 1260,
                                     "overlap_pct": 100 * (1.05 - 0.85 * 1.087) / 0.2}, rel=1e-4)


def test_vco_command_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["vco"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "run.log: file not found" in output.err


def test_phases_command(tmp_path, monkeypatch, capsys):
    offsets = np.arange(8) * 156.25 * PS
    offsets[5] += 4 * PS
    columns = {f"v(clk{phase})": clock(edges, 1.25 * NS) for phase, edges in enumerate(phase_edges(offsets, cycles=8))}
    write_wrdata(tmp_path / "phases.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["phases"]) == 0
    assert figures_of(capsys.readouterr().out)["spacing_err_ps"] == pytest.approx(4.0, abs=0.01)


def test_kvco_command(tmp_path, capsys):
    band_log(tmp_path / "run.log", lambda band, vc: 600 + 170 * vc)
    assert measure.main(["kvco", "--log", str(tmp_path / "run.log"), "--band", "4", "--vdd", "1.8"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["kvco_mhz_per_v"] == pytest.approx(170)
    assert figures["slope_dev_pct"] == pytest.approx(0, abs=1e-6)


def test_loop_takes_a_small_negative_charge_joined_by_equals():
    # the loop driver joins these options by =, since argparse reads -1.47635e-05 as an option
    arguments = ["loop", "--data", "loop.txt", "--fref", "100e6", "--fout", "800e6", "--close", "1e-9",
                 "--kvco", "1.7e8", "--icp-ua=45.2", "--charge-fc=-1.47635e-05"]
    args = measure.parser().parse_args(arguments)
    assert args.charge_fc == pytest.approx(-1.47635e-05)
    assert args.icp_ua == pytest.approx(45.2)
