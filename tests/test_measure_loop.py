import math

import numpy as np
import pytest

from measure import MeasureError, loop
from signals import NS, PS, first_order_loop, settling_error, slow_tail_error


# synthetic records

def closed_record(error, end, start=0.0):
    times = np.arange(start, end + 1 * NS, 10 * NS)
    return times, error(times)


# phase error

def test_phase_error_is_positive_when_fb_is_late():
    ref = np.arange(30) * 10 * NS
    assert loop.phase_errors(ref, ref + 30 * PS, 0, 300 * NS) == pytest.approx(np.full(29, 30 * PS))
    assert loop.phase_errors(ref, ref - 30 * PS, 0, 300 * NS) == pytest.approx(np.full(29, -30 * PS))


def test_phase_error_takes_the_nearest_fb_edge():
    ref = np.arange(30) * 10 * NS
    assert loop.phase_errors(ref, ref + 3 * NS, 0, 300 * NS) == pytest.approx(np.full(29, 3 * NS))
    assert loop.phase_errors(ref, ref + 7 * NS, 0, 300 * NS)[1:] == pytest.approx(np.full(28, -3 * NS))


def test_phase_error_skips_edges_before_close_and_at_the_end():
    ref = np.arange(30) * 10 * NS
    fb = ref[:-1] + 20 * PS
    errors = loop.phase_errors(ref, fb, 95 * NS, 290 * NS + 2 * PS)
    assert len(errors) == 19
    assert errors == pytest.approx(np.full(19, 20 * PS))


def test_lock_error_takes_the_largest_in_either_order():
    errors = np.zeros(40)
    errors[5] = 900 * PS
    first, last = errors.copy(), errors.copy()
    first[20], first[39] = -70 * PS, 40 * PS
    last[20], last[39] = 40 * PS, -70 * PS
    assert loop.lock_error(first) == pytest.approx(70 * PS)
    assert loop.lock_error(last) == pytest.approx(70 * PS)


def test_lock_error_needs_twenty_cycles():
    with pytest.raises(MeasureError, match="19 reference cycles, 20 needed"):
        loop.lock_error(np.zeros(19))


# static phase error

def test_static_phase_error_is_a_magnitude():
    assert loop.static_phase_error(np.full(30, 10 * PS)) == pytest.approx(10 * PS)
    assert loop.static_phase_error(np.full(30, -12 * PS)) == pytest.approx(12 * PS)


def test_static_phase_error_refuses_an_unsettled_window():
    ref = np.arange(0, 884 * NS, 10 * NS)
    with pytest.raises(MeasureError, match="has not settled"):
        loop.static_phase_error(loop.phase_errors(ref, ref + settling_error(ref), -1, 884 * NS + 5 * NS))
    ref = np.arange(0, 2.5e-6 + 1 * NS, 10 * NS)
    errors = loop.phase_errors(ref, ref + settling_error(ref), -1, 2.5e-6 + 5 * NS)
    assert loop.static_phase_error(errors) == pytest.approx(10 * PS, abs=1 * PS)


def test_static_phase_error_limit_is_one_picosecond_either_way():
    step = np.arange(20) >= 10
    for sign in (1, -1):
        with pytest.raises(MeasureError, match="1.05 ps apart"):
            loop.static_phase_error(10 * PS + sign * 1.05 * PS * step)
        assert loop.static_phase_error(10 * PS + sign * 0.95 * PS * step) == pytest.approx((10 + sign * 0.475) * PS)


# settling tail

def test_tail_fit_reads_a_known_tail_in_either_sign():
    for sign in (1, -1):
        times, errors = closed_record(lambda t: -24 * PS + sign * 34 * PS * np.exp(-t / (740 * NS)), 2.3e-6)
        tail = loop.settling_tail(times, errors)
        assert tail.tau == pytest.approx(740 * NS, rel=1e-3)
        assert tail.constant == pytest.approx(-24 * PS, abs=0.01 * PS)
        assert tail.remaining == pytest.approx(sign * 34 * PS * math.exp(-2.3 / 0.74), rel=1e-3)


def test_settled_phase_error_refuses_a_slow_tail_that_the_halves_pass():
    times, errors = closed_record(slow_tail_error, 2.5e-6)
    assert loop.static_phase_error(errors) == pytest.approx(abs(errors[-20:].mean()), rel=1e-9)
    with pytest.raises(loop.Unsettled, match=r"exponential of 1200 ns .* leaves -2\.49 ps to go") as refusal:
        loop.settled_phase_error(times, errors)
    assert refusal.value.tail.tau == pytest.approx(1.2e-6, rel=1e-3)
    assert refusal.value.drift < 1 * PS


def test_settled_phase_error_keeps_the_design_review_case():
    times, errors = closed_record(settling_error, 884 * NS)
    with pytest.raises(loop.Unsettled, match="has not settled"):
        loop.settled_phase_error(times, errors)
    times, errors = closed_record(settling_error, 2.5e-6)
    mean, tail = loop.settled_phase_error(times, errors)
    assert mean == pytest.approx(10 * PS, abs=1 * PS)
    assert abs(tail.remaining) < 1 * PS


@pytest.mark.parametrize("phase", [0.0, 0.8, 1.6, 2.4, 3.2, 4.0, 4.8, 5.6])
def test_settled_phase_error_accepts_a_small_wobble(phase):
    times, errors = closed_record(lambda t: -30 * PS + 1.5 * PS * np.sin(2 * np.pi * 12e6 * t + phase), 2.3e-6)
    mean, tail = loop.settled_phase_error(times, errors)
    assert mean == pytest.approx(-30 * PS, abs=1 * PS)


def test_tail_limit_is_one_picosecond_either_way():
    for sign in (1, -1):
        for left, refused in ((1.1, True), (0.9, False)):
            amplitude = sign * left * PS * math.exp(2.5 / 0.5)
            times, errors = closed_record(lambda t: 10 * PS + amplitude * np.exp(-t / (500 * NS)), 2.5e-6)
            # the window's halves agree, so the tail alone decides
            assert loop.static_phase_error(errors) > 0
            if refused:
                with pytest.raises(loop.Unsettled, match=f"leaves {sign * left:.2f} ps to go"):
                    loop.settled_phase_error(times, errors)
            else:
                assert loop.settled_phase_error(times, errors)[0] == pytest.approx(errors[-20:].mean(), rel=1e-9)


def test_tail_fit_needs_a_microsecond_and_finite_values():
    times, errors = closed_record(lambda t: np.full_like(t, 10 * PS), 900 * NS)
    with pytest.raises(loop.Unsettled, match="refused because the phase error covers 900 ns"):
        loop.settled_phase_error(times, errors)
    times, errors = closed_record(lambda t: np.full_like(t, 10 * PS), 2e-6)
    errors[-30] = np.nan
    with pytest.raises(loop.Undecided, match="not finite"):
        loop.settling_tail(times, errors)


def test_undecided_tail_fit_is_a_refusal(monkeypatch):
    class Failed:
        success = False
        fun = 0.0
        x = 0.0
        message = "maximum number of iterations"

    monkeypatch.setattr(loop, "minimize_scalar", lambda *args, **kwargs: Failed())
    times, errors = closed_record(lambda t: np.full_like(t, 10 * PS), 2e-6)
    with pytest.raises(loop.Unsettled, match="did not converge"):
        loop.settled_phase_error(times, errors)


# charge against the pump's bench

def test_loop_charge_is_positive_when_fb_settles_early():
    assert loop.loop_charge_fc(-25.7 * PS, 48.9e-6) == pytest.approx(1.2567, rel=1e-4)
    assert loop.loop_charge_fc(10 * PS, 50e-6) == pytest.approx(-0.5)


@pytest.mark.parametrize("loop_fc, bench_fc, share", [
    (1.26, 1.17, 7.692), (1.17, 1.26, 7.143), (2.34, 1.17, 100), (-1.17, 1.17, 200),
    (0.01, 0.02, 20), (0.02, 0.0, 40), (-0.03, 0.01, 80),
])
def test_charge_agreement_with_its_floor(loop_fc, bench_fc, share):
    assert loop.charge_agreement_pct(loop_fc, bench_fc) == pytest.approx(share, rel=1e-3)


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
    found, cycle = loop.agreement_pct(simulated, modelled)
    assert found == pytest.approx(share, abs=0.01)
    if share:
        assert cycle == 229


def test_agreement_of_a_scaled_step_in_either_order():
    simulated = first_order_loop(100, -500 * PS, 0.0)
    assert loop.agreement_pct(simulated, 0.9 * simulated)[0] == pytest.approx(10.0)
    assert loop.agreement_pct(0.9 * simulated, simulated)[0] == pytest.approx(100 / 9)


def test_agreement_refuses_a_short_model_and_no_step():
    simulated = first_order_loop(100, -500 * PS, 0.0)
    with pytest.raises(MeasureError, match="the model has 99 cycles and the loop 100"):
        loop.agreement_pct(simulated, simulated[:99])
    with pytest.raises(MeasureError, match="no step"):
        loop.agreement_pct(np.zeros(100), np.zeros(100))
    with pytest.raises(MeasureError, match="19 closed reference cycles"):
        loop.agreement_pct(simulated[:19], simulated)


def test_model_step_file(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("# cycle error_ps\n0 -500.0\n1 -450.5\n2 -3.2e2\n")
    assert loop.read_model_step(path) == pytest.approx(np.array([-500.0, -450.5, -320.0]) * PS)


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
        loop.read_model_step(path)


# the split's ten cycles on transistors

def test_divider_counts_every_whole_fb_period():
    clk = np.arange(100) * 1.25 * NS + 0.2 * NS
    fb = np.arange(10) * 10 * NS + 0.5 * NS
    assert list(loop.divider_counts(fb, clk)) == [8] * 9
    assert loop.count_errors(loop.divider_counts(fb, clk), 8) == 0
    # a missing output edge and an extra one are both wrong counts
    assert loop.count_errors(loop.divider_counts(fb, np.delete(clk, 20)), 8) == 1
    assert loop.count_errors(loop.divider_counts(fb, np.sort(np.append(clk, 33 * NS))), 8) == 1
    assert loop.count_errors(loop.divider_counts(fb, clk), 9) == 9


def test_divider_counts_need_two_fb_edges():
    with pytest.raises(MeasureError, match="1 fb edges"):
        loop.divider_counts([0.5 * NS], np.arange(10) * 1.25 * NS)


@pytest.mark.parametrize("step", [-500 * PS, 500 * PS])
def test_step_correction_of_a_known_decay_in_either_sign(step):
    steady = np.full(10, 12 * PS)
    stepped = steady + first_order_loop(10, step, 0.0)
    found_step, left, share = loop.step_correction(stepped, steady, 10)
    assert found_step == pytest.approx(step)
    assert left == pytest.approx(step * 0.9 ** 9)
    assert share == pytest.approx(100 * (1 - 0.9 ** 9))


def test_step_correction_of_the_wrong_sign_is_negative():
    steady = np.full(10, -7 * PS)
    _, _, share = loop.step_correction(steady + first_order_loop(10, -500 * PS, 0.0, pole=1.1), steady, 10)
    assert share == pytest.approx(100 * (1 - 1.1 ** 9))
    assert share < 0


def test_step_correction_needs_a_step_and_the_cycles():
    steady = np.full(10, 12 * PS)
    with pytest.raises(MeasureError, match="so there is no step"):
        loop.step_correction(steady.copy(), steady, 10)
    with pytest.raises(MeasureError, match="the stepped run has 9 reference cycles, 10 needed"):
        loop.step_correction(steady[:9] + 1 * NS, steady, 10)
    with pytest.raises(MeasureError, match="the steady run has 9 reference cycles, 10 needed"):
        loop.step_correction(steady + 1 * NS, steady[:9], 10)
