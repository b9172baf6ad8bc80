import json
import math
import sys
from contextlib import redirect_stdout
from io import StringIO
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import benches, calibration, noise, step  # noqa: E402
from model import __main__ as model_command  # noqa: E402
from model.__main__ import ModelError, lock_curve, main as model_main  # noqa: E402
from model.loop import Loop, bandwidth, integrated_jitter, peaking_db, spur_dbc  # noqa: E402
from signals import ramp_wave  # noqa: E402


# second-order type-II loop: C2 negligible
def second_order(zeta, natural_hz):
    c1, icp, ratio = 20e-12, 50e-6, 8
    wn = 2 * math.pi * natural_hz
    kvco = wn ** 2 * ratio * c1 / icp
    r = 2 * zeta / (wn * c1)
    return Loop(icp, r, c1, c1 * 1e-7, kvco, ratio), wn


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.2])
def test_bandwidth_of_second_order_loop(zeta):
    loop, wn = second_order(zeta, 1e6)
    a = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    assert bandwidth(loop) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.2])
def test_peaking_of_second_order_loop(zeta):
    loop, _ = second_order(zeta, 1e6)
    a = 4 * zeta ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    peak = (1 + a * x) / ((1 - x) ** 2 + a * x)
    assert peaking_db(loop) == pytest.approx(10 * math.log10(peak), abs=2e-3)


def test_slowest_pole_of_overdamped_loop():
    loop, wn = second_order(2.0, 1e6)
    zeta = 2.0
    slow = wn * (zeta - math.sqrt(zeta ** 2 - 1))
    assert loop.slowest_time_constant() == pytest.approx(1 / slow, rel=1e-3)


# G(s) = K (1 + s T) / (s^2 (1 + s lag)), C2 = 0 exactly, so |H(jw)|^2 is a ratio of polynomials in x = w^2:
# K^2 (1 + T^2 x) / (lag^2 x^3 + (1 - 2 K T lag) x^2 + (K^2 T^2 - 2 K) x + K^2)
def test_bandwidth_and_peaking_of_a_loop_with_a_lag_pole():
    icp, r, c1, kvco, ratio, lag = 50e-6, 14e3, 24e-12, 170e6, 8, 12.7e-9
    k, t = icp * kvco / (ratio * c1), r * c1

    def squared(x):
        return k ** 2 * (1 + t ** 2 * x) / (lag ** 2 * x ** 3 + (1 - 2 * k * t * lag) * x ** 2
                                            + (k ** 2 * t ** 2 - 2 * k) * x + k ** 2)

    def positive(roots):
        return [root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0]

    # 2 |num|^2 = |den|^2, and the derivative's numerator
    half = max(positive(np.roots([lag ** 2, 1 - 2 * k * t * lag, -(k ** 2 * t ** 2 + 2 * k), -k ** 2])))
    peaks = positive(np.roots([2 * t ** 2 * lag ** 2, t ** 2 - 2 * k * t ** 3 * lag + 3 * lag ** 2,
                               2 * (1 - 2 * k * t * lag), -2 * k]))
    expected_bandwidth = math.sqrt(half) / (2 * math.pi)
    expected_peaking = 10 * math.log10(max(squared(x) for x in peaks))
    assert squared(half) == pytest.approx(0.5, rel=1e-9)
    assert expected_peaking > 1.0

    loop = Loop(icp, r, c1, 0.0, kvco, ratio, lag)
    assert bandwidth(loop) == pytest.approx(expected_bandwidth, rel=1e-2)
    assert peaking_db(loop) == pytest.approx(expected_peaking, rel=1e-2)
    # the same loop without its lag misses both by far more than that
    plain = Loop(icp, r, c1, 0.0, kvco, ratio)
    assert abs(bandwidth(plain) / expected_bandwidth - 1) > 0.1
    assert abs(peaking_db(plain) / expected_peaking - 1) > 0.1
    assert plain.phase_margin_deg() - loop.phase_margin_deg() > 8


def test_poles_of_a_lagged_loop_close_it():
    loop = Loop(59.6e-6, 20e3, 24e-12, 1.01e-12, 170e6, 8, 9.65e-9)
    poles = loop.poles()
    assert len(poles) == 4
    for pole in poles:
        assert abs(1 + loop.open_gain(pole)) < 1e-6 * abs(loop.open_gain(pole))
    # with C2 = 0, lag s^3 + s^2 + K T s + K = 0 in the case above's terms
    k, t = 59.6e-6 * 170e6 / (8 * 24e-12), 20e3 * 24e-12
    bare = Loop(59.6e-6, 20e3, 24e-12, 0.0, 170e6, 8, 9.65e-9)
    expected = np.roots([9.65e-9, 1, k * t, k])
    assert np.sort_complex(bare.poles()) == pytest.approx(np.sort_complex(expected), rel=1e-9)
    assert bare.slowest_time_constant() == pytest.approx(1 / np.min(np.abs(expected.real)), rel=1e-9)
    assert bare.slowest_time_constant() != pytest.approx(Loop(59.6e-6, 20e3, 24e-12, 0.0, 170e6, 8)
                                                         .slowest_time_constant(), rel=1e-3)


def test_loop_without_a_lag_is_the_loop_of_before():
    loop = Loop(47e-6, 20e3, 24e-12, 0.6e-12, 170e6, 8)
    total, series, k = 24.6e-12, 24e-12 * 0.6e-12 / 24.6e-12, 47e-6 * 170e6
    assert np.array_equal(loop.poles(), np.roots([8 * total * 20e3 * series, 8 * total, k * 20e3 * 24e-12, k]))
    s = 2j * math.pi * np.array([1e5, 3e6, 1e8])
    assert np.array_equal(loop.open_gain(s), 47e-6 * 170e6 * loop.impedance(s) / (8 * s))
    with pytest.raises(ValueError, match="must not be negative"):
        Loop(47e-6, 20e3, 24e-12, 0.6e-12, 170e6, 8, -1e-9)


def test_resistor_share_through_the_lag():
    loop = Loop(47e-6, 20e3, 24e-12, 0.6e-12, 170e6, 8, 10e-9)
    assert abs(loop.resistor_share(1e3)) == pytest.approx(24 / 24.6, rel=1e-4)
    # at the lag's own corner the lag alone takes off 3 dB
    corner = 1 / (2 * math.pi * 10e-9)
    plain = Loop(47e-6, 20e3, 24e-12, 0.6e-12, 170e6, 8)
    assert abs(loop.resistor_share(corner)) == pytest.approx(abs(plain.resistor_share(corner)) / math.sqrt(2),
                                                             rel=1e-9)
    s = 2j * math.pi * 5e6
    assert plain.resistor_share(5e6) == pytest.approx(24e-12 / (24.6e-12 + s * 20e3 * 24e-12 * 0.6e-12), rel=1e-12)


def test_jitter_of_flat_profile():
    frequency = np.logspace(3, 9, 200)
    level = -100.0
    expected = math.sqrt(2 * 10 ** (level / 10) * (50e6 - 10e3)) / (2 * math.pi * 800e6)
    assert integrated_jitter(frequency, np.full_like(frequency, level), 800e6, 10e3, 50e6) == pytest.approx(expected, rel=1e-3)
    half = integrated_jitter(frequency, np.full_like(frequency, level), 800e6, 10e3, 25e6)
    assert half == pytest.approx(expected * math.sqrt((25e6 - 10e3) / (50e6 - 10e3)), rel=1e-3)


def test_jitter_refuses_short_profile():
    frequency = np.logspace(5, 9, 50)
    with pytest.raises(ValueError):
        integrated_jitter(frequency, np.full_like(frequency, -100.0), 800e6, 10e3, 50e6)


def test_spur_of_known_charge():
    loop = Loop(50e-6, 20e3, 24e-12, 0.6e-12, 200e6, 8)
    ripple = 2 * 10e-15 * 100e6 * abs(loop.impedance(2j * math.pi * 100e6))
    expected = 20 * math.log10(200e6 * ripple / 100e6 / 2)
    assert spur_dbc(10e-15, loop, 100e6) == pytest.approx(expected, abs=1e-9)
    assert spur_dbc(20e-15, loop, 100e6) == pytest.approx(expected + 20 * math.log10(2), abs=1e-9)
    assert spur_dbc(-10e-15, loop, 100e6) == pytest.approx(expected, abs=1e-9)


# impulse sensitivity on a signal with a known answer

def known_isf(phase):
    return 4e-12 / 1e-15 * (0.2 + np.sin(2 * np.pi * phase + 0.4))


def synthetic_ring(shift_sign=1.0):
    frequency, charge, offset = 800e6, 1e-15, 0.3e-9
    period = 1 / frequency
    count = 24
    kicks = 40e-9 + np.arange(count) * (6 + 1 / count) * period
    time = np.arange(0, kicks[-1] + 7 * period, period / 400)
    delay = np.zeros_like(time)
    total = 0.0
    expected = []
    for kick in kicks:
        # phase of the kick in the reference node's cycle, before this kick's own shift
        phase = np.mod((kick - total) * frequency + offset * frequency, 1.0)
        shift = shift_sign * known_isf(phase) * charge
        expected.append((phase, known_isf(phase)))
        total += shift
        # the shift builds up over a fifth of a period, as a ring's does, so no edge is crossed twice
        delay += shift * np.clip((time - kick) / (0.2 * period), 0.0, 1.0)
    output = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - delay))
    reference = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - delay + offset))
    return time, reference, output, kicks, charge, np.array(expected)


def test_isf_extraction():
    time, reference, output, kicks, charge, expected = synthetic_ring()
    phases, sensitivity, period = noise.isf(time, reference, output, kicks, charge, 0.9)
    assert period == pytest.approx(1.25e-9, rel=1e-6)
    assert np.allclose(phases, expected[:, 0], atol=2e-3)
    assert np.allclose(sensitivity, expected[:, 1], atol=0.01 * np.max(np.abs(expected[:, 1])))


def test_isf_sign_follows_the_shift():
    time, reference, output, kicks, charge, expected = synthetic_ring(-1.0)
    _, sensitivity, _ = noise.isf(time, reference, output, kicks, charge, 0.9)
    assert np.allclose(sensitivity, -expected[:, 1], atol=0.01 * np.max(np.abs(expected[:, 1])))


def test_white_and_flicker_split():
    frequency = np.logspace(3, 10, 36)
    density = 2e-23 + 3e-18 / frequency
    white, flicker = noise.white_and_flicker(frequency, density)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)


def test_white_and_flicker_refuses_negative_part():
    frequency = np.logspace(4, 10, 31)
    with pytest.raises(benches.BenchError):
        noise.white_and_flicker(frequency, 1e-22 - 1e-19 / frequency)


def test_ring_phase_noise_of_white_current():
    # a flat ISF h and white current W: timing rate PSD nodes h^2 W
    a, b = noise.ring_timing_density(np.full(16, 10.0), np.full(16, 1e-22), np.zeros(16), 8)
    assert a == pytest.approx(8 * 100 * 1e-22)
    assert b == 0
    level = noise.ring_phase_noise(np.array([1e6]), 800e6, a, b)[0]
    assert level == pytest.approx((2 * math.pi * 800e6) ** 2 * a / (2 * math.pi * 1e6) ** 2 / 2)


# the pump's share: 0.02 duty, 1e-22 A^2/Hz, Icp 50 uA and N = 8 far inside the loop's band, by hand:
# (2 pi / 50 uA)^2 = 1.5791e10 /A^2, times 1e-22 A^2/Hz and 0.02 is 3.1583e-14 /Hz, times 8^2 / 2
# is 1.0107e-12 /Hz, or -119.95 dBc/Hz
def test_pump_phase_noise_known_answer():
    loop = Loop(50e-6, 20e3, 24e-12, 0.6e-12, 170e6, 8)
    level = noise.pump_phase_noise(loop, np.array([1e3]), np.array([1e-22]), 0.02)[0]
    assert level == pytest.approx(1.0107e-12, rel=1e-4)
    assert 10 * math.log10(level) == pytest.approx(-119.95, abs=0.01)


def test_pump_phase_noise_scales_with_duty_current_and_transfer():
    loop = Loop(50e-6, 20e3, 24e-12, 0.6e-12, 170e6, 8)
    frequency = np.array([1e3, 20e6])
    base = noise.pump_phase_noise(loop, frequency, np.full(2, 1e-22), 0.02)
    assert noise.pump_phase_noise(loop, frequency, np.full(2, 1e-22), 0.04) == pytest.approx(2 * base)
    # twice the current: a quarter of the noise referred to the input, with the same transfer at 1 kHz
    doubled = Loop(100e-6, 20e3, 24e-12, 0.6e-12, 170e6, 8)
    assert noise.pump_phase_noise(doubled, frequency[:1], np.full(1, 1e-22), 0.02)[0] == pytest.approx(base[0] / 4, rel=1e-4)
    # above the loop's bandwidth the closed loop takes it down by abs(H)^2
    assert base[1] / base[0] == pytest.approx(abs(loop.transfer(20e6)) ** 2, rel=1e-4)
    assert base[1] < 0.1 * base[0]


@pytest.mark.parametrize("icp, density, duty", [(50e-6, 1e-22, 0.0), (50e-6, 1e-22, 1.2), (0.0, 1e-22, 0.02),
                                                (50e-6, -1e-22, 0.02), (50e-6, float("nan"), 0.02)])
def test_pump_phase_noise_refuses_bad_input(icp, density, duty):
    loop = Loop(icp, 20e3, 24e-12, 0.6e-12, 170e6, 8)
    with pytest.raises(ValueError):
        noise.pump_phase_noise(loop, np.array([1e3]), np.array([density]), duty)


# calibration arithmetic of the logic

@pytest.mark.parametrize("difference, code, failed", [
    (190, 33, False),   # (9300 + 95) // 190 - 16
    (186, 34, False),   # exactly 50 - 16
    (117, 63, False),   # 79 - 16, the top code
    (116, 63, True),    # 80 - 16 = 64 clamps
    (582, 0, False),    # 16 - 16
    (620, 0, True),     # 15 - 16 = -1 clamps
    (0, 63, True),
    (-5, 63, True),
])
def test_trim_code(difference, code, failed):
    assert calibration.trim_code(9300, difference) == (code, failed)


def test_cal_numerator_from_package(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("package bowfin_ctrl_pkg;\n  localparam int unsigned CAL_NUMERATOR = 9123;\nendpackage\n")
    assert calibration.cal_numerator(package) == 9123


def test_cal_numerator_missing_or_garbled(tmp_path):
    with pytest.raises(calibration.CalibrationError):
        calibration.cal_numerator(tmp_path / "absent.sv")
    package = tmp_path / "pkg.sv"
    package.write_text("localparam int unsigned CAL_NUMERATOR = ninety;\n")
    with pytest.raises(calibration.CalibrationError):
        calibration.cal_numerator(package)
    package.write_text("localparam int unsigned CAL_NUMERATOR = 9300;\nlocalparam int unsigned CAL_NUMERATOR = 9400;\n")
    with pytest.raises(calibration.CalibrationError):
        calibration.cal_numerator(package)


def linear_table(top=1200e6):
    voltages = np.round(np.arange(0.3, 1.5001, 0.1), 1)
    return {band: (voltages, top / (1 + 0.1 * band) * (1 + 0.2 * (voltages - 0.9))) for band in range(16)}


def test_band_search_picks_nearest_count():
    table = linear_table()
    for ratio in (5, 6, 7, 8):
        band = calibration.band_search(table, ratio, 1.8)
        counts = [abs(calibration.count(table, code, 0.9, ratio, 256) - 256) for code in range(16)]
        assert counts[band] == min(counts)


def test_counts_carry_ratio_once():
    table = linear_table()
    trims = [calibration.calibrate(table, calibration.band_search(table, ratio, 1.8), ratio, 1.8, 9300)["trim"]
             for ratio in (5, 8)]
    assert abs(trims[0] - trims[1]) <= 2


# bench outputs that are missing or garbled

def test_missing_curves_fail(tmp_path):
    with pytest.raises(benches.BenchError):
        benches.ring_curves(tmp_path)


def test_garbled_curves_fail(tmp_path):
    (tmp_path / "curves").mkdir()
    lines = [f"f_b{band:02d}_v{mv:04d} = {500 + band + mv / 1000:.3f}" for band in range(16) for mv in range(300, 1501, 100)]
    lines[5] = "f_b00_v0800 = nan"
    (tmp_path / "curves" / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(benches.MeasureError):
        benches.ring_curves(tmp_path)


def test_short_curves_fail(tmp_path):
    (tmp_path / "curves").mkdir()
    lines = [f"f_b{band:02d}_v{mv:04d} = {500 - 10 * band + mv / 10:.3f}" for band in range(16) for mv in range(300, 1501, 100)]
    del lines[20]
    (tmp_path / "curves" / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(benches.BenchError):
        benches.ring_curves(tmp_path)


def test_garbled_pump_sweep_fails(tmp_path):
    folder = tmp_path / "pump"
    folder.mkdir()
    for side in ("up", "dn"):
        rows = "\n".join(f" {0.3 + 0.1 * k:.1f} 5e-05" for k in range(13))
        (folder / f"pump_{side}_t0.txt").write_text(f" v-sweep icp\n{rows}\n")
        (folder / f"pump_{side}_t24.txt").write_text(f" v-sweep icp\n{rows}\n")
    assert benches.pump_currents(tmp_path, (0, 24))[24][1][0] == pytest.approx(5e-5)
    (folder / "pump_dn_t24.txt").write_text(" v-sweep icp\n 0.3 5e-05\n 0.4 oops\n")
    with pytest.raises(benches.MeasureError):
        benches.pump_currents(tmp_path, (0, 24))
    (folder / "pump_dn_t24.txt").unlink()
    with pytest.raises(benches.BenchError):
        benches.pump_currents(tmp_path, (0, 24))


def test_filter_fit_recovers_values(tmp_path):
    (tmp_path / "filter").mkdir()
    frequency = np.logspace(3, 10, 71)
    s = 2j * np.pi * frequency
    r, c1, c2 = 21e3, 25e-12, 0.62e-12
    admittance = s * c2 + s * c1 / (1 + s * r * c1)
    rows = "\n".join(f"{f:.10e} {y.real:.10e} {y.imag:.10e}" for f, y in zip(frequency, admittance))
    (tmp_path / "filter" / "filter.txt").write_text(f" frequency yr yi\n{rows}\n")
    values = benches.filter_values(tmp_path)
    assert values["r_ohm"] == pytest.approx(r, rel=1e-3)
    assert values["c1_f"] == pytest.approx(c1, rel=1e-3)
    assert values["c2_f"] == pytest.approx(c2, rel=1e-3)


def test_missing_filter_fails(tmp_path):
    with pytest.raises(benches.BenchError):
        benches.filter_values(tmp_path)


# the whole capacitance at vc from the loop's own admittance

def vc_admittance(frequency, cvc=1.01e-12, r=21e3, c1=25e-12, conductance=1e-9):
    s = 2j * np.pi * frequency
    return conductance + s * cvc + s * c1 / (1 + s * r * c1)


def test_vc_capacitance_takes_out_the_filter_branch():
    frequency = np.logspace(5, 9, 81)
    found = benches.vc_capacitance(frequency, vc_admittance(frequency), 21e3, 25e-12)
    assert found[10e6] == pytest.approx(1.01e-12, rel=1e-3)
    assert found == pytest.approx({point: 1.01e-12 for point in (1e6, 10e6, 100e6, 1e9)}, rel=1e-3)
    # at 10 MHz the branch still looks like 25 pF / (1 + (omega R C1)^2) = 23 fF
    whole = vc_admittance(10e6).imag / (2 * np.pi * 10e6)
    assert abs(whole / 1.01e-12 - 1) > 0.01


def test_vc_capacitance_of_a_short_or_negative_record_fails():
    frequency = np.logspace(5, 8.5, 71)
    with pytest.raises(benches.BenchError, match="not from 1e\\+06 to 1e\\+09 Hz"):
        benches.vc_capacitance(frequency, vc_admittance(frequency), 21e3, 25e-12)
    frequency = np.logspace(6.5, 9, 51)
    with pytest.raises(benches.BenchError, match="reaches from"):
        benches.vc_capacitance(frequency, vc_admittance(frequency), 21e3, 25e-12)
    frequency = np.logspace(5, 9, 81)
    # a branch taken with a quarter of its R leaves less than nothing at 1 MHz
    with pytest.raises(benches.BenchError, match="at 1e\\+06 Hz, not positive"):
        benches.vc_capacitance(frequency, vc_admittance(frequency), 5e3, 25e-12)
    with pytest.raises(benches.BenchError, match="finite"):
        benches.vc_capacitance(frequency, vc_admittance(frequency) * np.nan, 21e3, 25e-12)


def write_admittance(path, frequency, admittance):
    rows = "\n".join(f"{f:.10e} {y.real:.10e} {y.imag:.10e}" for f, y in zip(frequency, admittance))
    path.write_text(f" frequency yr yi\n{rows}\n")
    return path


def test_admittance_command_prints_the_capacitance_at_vc(tmp_path, capsys):
    filter_folder(tmp_path)
    frequency = np.logspace(5, 9, 81)
    path = write_admittance(tmp_path / "admittance.txt", frequency, vc_admittance(frequency, cvc=1.07e-12))
    assert model_main(["admittance", "--data", str(path), "--filter-data", str(tmp_path)]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["cvc_pf"] == pytest.approx(1.07, rel=1e-3)
    for name in ("cvc_1mhz_pf", "cvc_100mhz_pf", "cvc_1ghz_pf"):
        assert found[name] == pytest.approx(1.07, rel=1e-3)


def test_admittance_command_without_its_records_fails(tmp_path, capsys):
    frequency = np.logspace(5, 9, 81)
    path = write_admittance(tmp_path / "admittance.txt", frequency, vc_admittance(frequency))
    assert model_main(["admittance", "--data", str(path), "--filter-data", str(tmp_path)]) == 1
    assert "filter.txt: file not found" in capsys.readouterr().err
    filter_folder(tmp_path)
    arguments = ["admittance", "--data", str(tmp_path / "absent.txt"), "--filter-data", str(tmp_path)]
    assert model_main(arguments) == 1
    assert "absent.txt: file not found" in capsys.readouterr().err
    short = write_admittance(tmp_path / "short.txt", frequency[:60], vc_admittance(frequency[:60]))
    assert model_main(["admittance", "--data", str(short), "--filter-data", str(tmp_path)]) == 1
    assert "short.txt: the admittance reaches from" in capsys.readouterr().err
    (tmp_path / "garbled.txt").write_text(" frequency yr yi\n 1e5 1e-9 6e-7\n 2e5 oops 1e-6\n")
    assert model_main(["admittance", "--data", str(tmp_path / "garbled.txt"), "--filter-data", str(tmp_path)]) == 1
    assert "garbled.txt" in capsys.readouterr().err
    (tmp_path / "columns.txt").write_text(" frequency yr\n 1e5 1e-9\n 2e5 1e-9\n")
    assert model_main(["admittance", "--data", str(tmp_path / "columns.txt"), "--filter-data", str(tmp_path)]) == 1
    assert "no column 'yi'" in capsys.readouterr().err


# event-driven loop

def test_step_settles_to_charge_offset():
    loop_filter = step.Filter(20e3, 24e-12, 0.6e-12)
    oscillator = step.Oscillator.line(800e6, 170e6, 0.9)
    icp, charge = 47e-6, 0.5e-15
    errors = step.simulate(loop_filter, oscillator, icp, 8, 100e6, 0.9, 0.5e-9, charge, 600)
    # net UP charge speeds the ring, so fb settles early by charge / Icp
    assert errors[0] == pytest.approx(-0.5e-9, abs=1e-12)
    assert np.mean(errors[-20:]) == pytest.approx(-charge / icp, rel=0.02)


def test_step_follows_linear_loop_for_small_lag():
    r, c1, c2, icp, kvco = 20e3, 24e-12, 0.6e-12, 47e-6, 170e6
    errors = step.simulate(step.Filter(r, c1, c2), step.Oscillator.line(800e6, kvco, 0.9),
                           icp, 8, 100e6, 0.9, 20e-12, 0.0, 400)
    loop = Loop(icp, r, c1, c2, kvco, 8)
    # the error of a reference phase step decays with the closed loop's poles; compare the tail
    tau = loop.slowest_time_constant()
    late = errors[150:300]
    ratio = late[100] / late[0]
    assert ratio == pytest.approx(math.exp(-100e-8 / tau), rel=0.1)


def test_curve_carries_on_at_its_end_slopes():
    oscillator = step.Oscillator([0.6, 0.8, 0.9, 1.2], [700e6, 740e6, 755e6, 790e6])
    assert oscillator.frequency(0.85) == pytest.approx(747.5e6)
    # np.gradient's one-sided slopes at the ends: 200 and 116.7 MHz/V
    assert oscillator.frequency(0.5) == pytest.approx(700e6 - 0.1 * 200e6)
    assert oscillator.frequency(1.3) == pytest.approx(790e6 + 0.1 * 35e6 / 0.3)
    assert oscillator.slope(1.3) == pytest.approx(35e6 / 0.3)


# the ring's lag behind vc

def integrated_ring(r, c1, c2, current, vc, v1, f0, k0, ring, ring_tau, span):
    from scipy.integrate import solve_ivp

    def slope(_, state):
        node, zero, frequency, _ = state
        return [(current - (node - zero) / r) / c2, (node - zero) / (r * c1),
                (f0 + k0 * (node - vc) - frequency) / ring_tau, frequency]

    solved = solve_ivp(slope, (0, span), [vc, v1, ring, 0.0], method="Radau", rtol=1e-11, atol=[1e-12, 1e-12, 1e-3, 1e-9])
    return solved.y[2, -1], solved.y[3, -1]


@pytest.mark.parametrize("current, ring_tau", [(47e-6, 10e-9), (-47e-6, 10e-9), (47e-6, 3e-9), (0.0, 25e-9),
                                               (47e-6, 20e3 * 24e-12 * 0.6e-12 / 24.6e-12)])
def test_ring_follows_vc_through_its_lag(current, ring_tau):
    loop_filter = step.Filter(20e3, 24e-12, 0.6e-12)
    vc, v1, ring = 0.90, 0.88, 801e6
    for span in (0.3e-9, 1.25e-9, 6e-9):
        frequency, phase = step.ring_frequency(loop_filter, vc, v1, current, 800e6, 170e6, ring, ring_tau, span)
        expected_frequency, expected_phase = integrated_ring(20e3, 24e-12, 0.6e-12, current, vc, v1, 800e6, 170e6,
                                                             ring, ring_tau, span)
        assert frequency == pytest.approx(expected_frequency, abs=200.0)
        assert phase == pytest.approx(expected_phase, abs=2e-7)


def test_ring_without_lag_follows_vc_at_once():
    loop_filter = step.Filter(20e3, 24e-12, 0.6e-12)
    frequency, phase = step.ring_frequency(loop_filter, 0.9, 0.88, 47e-6, 800e6, 170e6, 1e9, 0.0, 2e-9)
    vc, _ = loop_filter.advance(0.9, 0.88, 47e-6, 2e-9)
    assert frequency == pytest.approx(800e6 + 170e6 * (vc - 0.9), abs=1.0)
    assert phase == pytest.approx(800e6 * 2e-9 + 170e6 * (loop_filter.vc_integral(0.9, 0.88, 47e-6, 2e-9) - 0.9 * 2e-9),
                                  abs=1e-9)


def stepped_loop(r, c1, c2, icp, kvco, fout, vc, lag, ring_tau, cycles, dt=0.25e-12):
    """the same loop in fixed small steps, with the ring's lag integrated by Euler"""
    loop_filter = step.Filter(r, c1, c2)
    v1, ring, phase, target = vc, fout, 0.0, 8
    up, dn, fb_time, ref_time, next_ref = False, True, 0.0, None, lag
    errors, time = [], 0.0
    while len(errors) < cycles:
        current = icp * (up - dn)
        control = fout + kvco * (vc - 0.9)
        vc, v1 = loop_filter.advance(vc, v1, current, dt)
        ring += dt * (control - ring) / ring_tau
        previous, phase = phase, phase + ring * dt
        time += dt
        if phase >= target:
            fb_time = time - dt * (phase - target) / (phase - previous)
            target += 8
            dn = True
        if time >= next_ref:
            ref_time = next_ref
            next_ref += 10e-9
            up = True
        if up and dn:
            up = dn = False
            errors.append(fb_time - ref_time)
    return np.array(errors)


def test_step_with_a_lagging_ring_matches_small_steps():
    r, c1, c2, icp, kvco = 20e3, 24e-12, 1.0e-12, 46e-6, 170e6
    errors = step.simulate(step.Filter(r, c1, c2), step.Oscillator.line(800e6, kvco, 0.9), icp, 8, 100e6, 0.9,
                           0.5e-9, 0.0, 8, ring_tau=10e-9)
    expected = stepped_loop(r, c1, c2, icp, kvco, 800e6, 0.9, 0.5e-9, 10e-9, 8)
    assert np.max(np.abs(errors - expected)) < 0.5e-12
    # without the lag the first corrections come far sooner
    prompt = step.simulate(step.Filter(r, c1, c2), step.Oscillator.line(800e6, kvco, 0.9), icp, 8, 100e6, 0.9,
                           0.5e-9, 0.0, 8)
    assert prompt[3] - errors[3] > 40e-12


def test_negative_lag_is_refused():
    with pytest.raises(ValueError, match="must not be negative"):
        step.simulate(step.Filter(20e3, 24e-12, 0.6e-12), step.Oscillator.line(800e6, 170e6, 0.9), 46e-6, 8, 100e6,
                      0.9, 0.5e-9, 0.0, 4, ring_tau=-1e-9)


# the pump's gain near lock in the step

def test_step_with_the_gain_at_icp_is_the_step_without_it():
    arguments = (step.Filter(20e3, 24e-12, 1.0e-12), step.Oscillator.line(800e6, 170e6, 0.9), 47e-6, 8, 100e6, 0.9,
                 0.5e-9, 0.3e-15, 60)
    plain = step.simulate(*arguments, ring_tau=10e-9)
    assert np.array_equal(step.simulate(*arguments, ring_tau=10e-9, gain=None), plain)
    assert np.array_equal(step.simulate(*arguments, ring_tau=10e-9, gain=47e-6), plain)
    assert not np.array_equal(step.simulate(*arguments, ring_tau=10e-9, gain=60e-6), plain)
    for gain in (0.0, -47e-6):
        with pytest.raises(ValueError, match="must be positive"):
            step.simulate(*arguments, gain=gain)


def test_step_settles_to_the_charge_over_the_gain_near_lock():
    loop_filter = step.Filter(20e3, 24e-12, 0.6e-12)
    oscillator = step.Oscillator.line(800e6, 170e6, 0.9)
    icp, charge = 47e-6, 0.3e-15
    for gain in (None, 2 * icp, 0.5 * icp):
        errors = step.simulate(loop_filter, oscillator, icp, 8, 100e6, 0.9, 10e-12, charge, 600, gain=gain)
        assert np.mean(errors[-20:]) == pytest.approx(-charge / (gain or icp), rel=0.02)


def zero_crossings(values):
    index = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    return index + values[index] / (values[index] - values[index + 1])


# R of 5 kOhm rings: the phase step of 10 ps stays inside the 20 ps over which the gain holds
def test_step_rings_at_the_loop_of_its_gain_near_lock():
    r, c1, c2, icp, kvco = 5e3, 24e-12, 0.6e-12, 47e-6, 170e6
    errors = step.simulate(step.Filter(r, c1, c2), step.Oscillator.line(800e6, kvco, 0.9), icp, 8, 100e6, 0.9,
                           10e-12, 0.0, 300, gain=2 * icp)
    assert np.max(np.abs(errors)) <= 10e-12
    half_period = float(np.mean(np.diff(zero_crossings(errors)[:4]))) * 10e-9

    def ringing(gain):
        return math.pi / np.max(np.abs(Loop(gain, r, c1, c2, kvco, 8).poles().imag))

    assert half_period == pytest.approx(ringing(2 * icp), rel=0.02)
    assert abs(half_period / ringing(icp) - 1) > 0.15


# the lag's fit from a ring's edges through a step of vc

def lagged_edges(tau, before=800e6, after=806.8e6, start=50e-9, stop=150e-9, settling=0.0):
    """rising edges of a ring whose frequency steps at start through a lag of tau; settling adds a
    start-up that decays with the same tau from t = 0"""
    time = np.linspace(0, stop, 3000001)
    frequency = np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))
    frequency += settling * np.exp(-time / tau)
    phase = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))]) + 0.37
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


@pytest.mark.parametrize("tau", [4e-9, 10e-9, 18e-9])
def test_lag_of_a_known_ring(tau):
    found = step.ring_lag(lagged_edges(tau), 50e-9)
    assert found["tau"] == pytest.approx(tau, rel=3e-3)
    assert found["f_before"] == pytest.approx(800e6, rel=1e-6)
    assert found["f_after"] == pytest.approx(806.8e6, rel=1e-6)
    assert found["f_start"] == pytest.approx(800e6, rel=2e-5)
    assert found["misfit"] < 0.05e-12


def test_lag_of_a_falling_step_with_its_bias_still_settling():
    found = step.ring_lag(lagged_edges(10e-9, before=806e6, after=799e6, settling=3e6), 50e-9)
    assert found["tau"] == pytest.approx(10e-9, rel=3e-3)
    assert found["f_after"] == pytest.approx(799e6, rel=1e-6)
    # what was left of the start-up at the step is read at the step, not taken as the lag
    assert found["f_start"] == pytest.approx(806e6 + 3e6 * math.exp(-5), rel=2e-5)


@pytest.mark.parametrize("edges, start, message", [
    (lagged_edges(25e-9), 50e-9, "needs five of itself"),
    (lagged_edges(10e-9)[39:], 50e-9, "1 ring edges in the 20 ns before the step"),
    (lagged_edges(10e-9), 148e-9, "ring edges after the step"),
])
def test_lag_that_cannot_be_read_fails(edges, start, message):
    with pytest.raises(ValueError, match=message):
        step.ring_lag(edges, start)


def write_ring_record(path, edges, stop, vdd=1.8, points=4):
    """a clk0 record with 50 ps ramps at the given rising edges, half a cycle high"""
    period = float(np.median(np.diff(edges)))
    grid = np.linspace(0, stop, int(stop / 12.5e-12) + 1)
    wave = ramp_wave(grid, edges, period, vdd)
    rows = "\n".join(f" {t:.10e}  {v:.10e}" for t, v in zip(grid, wave))
    path.write_text(f" time              v(clk0)\n{rows}\n")


def test_lag_command_reads_a_ring_record(tmp_path, capsys):
    edges = lagged_edges(10e-9)
    write_ring_record(tmp_path / "step.txt", edges, 150e-9)
    assert model_main(["lag", "--data", str(tmp_path / "step.txt"), "--step", "50e-9", "--vdd", "1.8"]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["ring_tau_ns"] == pytest.approx(10.0, rel=5e-3)
    assert found["ring_f_after_mhz"] == pytest.approx(806.8, rel=1e-5)


def test_lag_command_without_its_record_fails(tmp_path, capsys):
    assert model_main(["lag", "--data", str(tmp_path / "step.txt"), "--step", "50e-9", "--vdd", "1.8"]) == 1
    assert "step.txt" in capsys.readouterr().err


def test_lag_command_on_a_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "step.txt").write_text(" time v(clk0)\n 0 0\n 1e-9 oops\n")
    assert model_main(["lag", "--data", str(tmp_path / "step.txt"), "--step", "50e-9", "--vdd", "1.8"]) == 1
    assert "step.txt" in capsys.readouterr().err


def test_lock_time_refuses_unsettled_record():
    errors = 1e-9 * np.exp(-np.arange(100) / 30.0)
    with pytest.raises(ValueError):
        step.lock_time(errors, 1e-8, 1e-12)
    errors = 1e-9 * np.exp(-np.arange(1000) / 30.0)
    assert step.lock_time(errors, 1e-8, 10e-12) == pytest.approx(1e-8 * (math.floor(30 * math.log(100)) + 1), rel=0.05)


# short ring runs: the logic's band search and calibration

def write_points(path, rows):
    path.write_text("".join(f"{band} {vc:.10g} {frequency:.10g}\n" for band, vc, frequency in rows))
    return path


def survey_rows(table, vdd):
    return [(band, 0.5 * vdd, calibration.frequency(table, band, 0.5 * vdd)) for band in range(16)]


def figures_of(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line and not line.startswith("#"))}


def test_band_from_runs_matches_the_curves(tmp_path, capsys):
    table = linear_table()
    path = write_points(tmp_path / "points.txt", survey_rows(table, 1.8))
    for ratio in (5, 8):
        assert model_main(["band", "--points", str(path), "--vdd", "1.8", "--ratio", str(ratio)]) == 0
        assert figures_of(capsys.readouterr().out)["band"] == calibration.band_search(table, ratio, 1.8)


# band 3 of the linear table: 923.08 MHz at 0.9 V, 873.23 at 0.63 V and 972.92 at 1.17 V count
# 2235 and 2490 in 2048 cycles at N = 8, so the trim is (8500 + 127) // 255 - 16 = 17
def test_calibration_from_runs_known_answer(tmp_path, capsys):
    table = linear_table()
    rows = survey_rows(table, 1.8) + [(3, 0.63, calibration.frequency(table, 3, 0.63)),
                                      (3, 1.17, calibration.frequency(table, 3, 1.17))]
    path = write_points(tmp_path / "points.txt", rows)
    package = tmp_path / "pkg.sv"
    package.write_text("localparam int unsigned CAL_NUMERATOR = 8500;\n")
    assert model_main(["calibrate", "--points", str(path), "--vdd", "1.8", "--band", "3",
                       "--package", str(package)]) == 0
    found = figures_of(capsys.readouterr().out)
    assert (found["count_low"], found["count_high"]) == (2235, 2490)
    assert found["difference"] == 255
    assert found["trim"] == 17
    assert found["cal_fail"] == 0


def test_calibration_needs_both_ends_of_the_chord(tmp_path, capsys):
    table = linear_table()
    path = write_points(tmp_path / "points.txt", survey_rows(table, 1.8) + [(3, 0.63, 873.2e6)])
    assert model_main(["calibrate", "--points", str(path), "--vdd", "1.8", "--band", "3"]) == 1
    assert "band 3 has no run at 1.17 V" in capsys.readouterr().err


# at N = 8 the search runs band 8 (667 MHz), then 4 (857 MHz), 6 (750 MHz) and 5 (800 MHz)
def test_band_search_asks_for_the_next_run(tmp_path, capsys):
    rows = survey_rows(linear_table(), 1.8)
    path = tmp_path / "points.txt"
    asked = []
    for known in ([], [8], [8, 4], [8, 4, 6], [8, 4, 6, 5]):
        write_points(path, [rows[band] for band in known])
        assert model_main(["band", "--points", str(path), "--vdd", "1.8"]) == 0
        asked.append(figures_of(capsys.readouterr().out))
    assert asked == [{"next": 8}, {"next": 4}, {"next": 6}, {"next": 5}, {"band": 5}]


def test_band_search_reads_half_supply_runs_only(tmp_path, capsys):
    table = linear_table()
    rows = [row for row in survey_rows(table, 1.8) if row[0] != 6] + [(6, 0.63, calibration.frequency(table, 6, 0.63))]
    write_points(tmp_path / "points.txt", rows)
    assert model_main(["band", "--points", str(tmp_path / "points.txt"), "--vdd", "1.8"]) == 0
    assert figures_of(capsys.readouterr().out) == {"next": 6}


@pytest.mark.parametrize("text", ["3 0.9\n", "3 0.9 8e8 1\n", "16 0.9 8e8\n", "3 0.9 -8e8\n", "3 0.9 nan\n", "x 0.9 8e8\n"])
def test_garbled_points_fail(tmp_path, capsys, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    assert model_main(["band", "--points", str(path), "--vdd", "1.8"]) == 1
    assert "not a 'band vc frequency' row" in capsys.readouterr().err


def test_missing_points_fail(tmp_path, capsys):
    assert model_main(["band", "--points", str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    assert "file not found" in capsys.readouterr().err


# the loop at its own lock point, and the step from it

def bench_folder(tmp_path, r=21e3, c1=25e-12, c2=0.62e-12):
    (tmp_path / "pump").mkdir()
    for trim in (0, 8, 16, 24, 32, 48, 63):
        current = 20e-6 * (16 + trim) / 16
        for side in ("up", "dn"):
            rows = "\n".join(f" {0.3 + 0.1 * k:.1f} {current:.6e}" for k in range(13))
            (tmp_path / "pump" / f"pump_{side}_t{trim}.txt").write_text(f" v-sweep icp\n{rows}\n")
    filter_folder(tmp_path, r, c1, c2)


def filter_folder(tmp_path, r=21e3, c1=25e-12, c2=0.62e-12):
    (tmp_path / "filter").mkdir()
    frequency = np.logspace(3, 10, 71)
    s = 2j * np.pi * frequency
    admittance = s * c2 + s * c1 / (1 + s * r * c1)
    rows = "\n".join(f"{f:.10e} {y.real:.10e} {y.imag:.10e}" for f, y in zip(frequency, admittance))
    (tmp_path / "filter" / "filter.txt").write_text(f" frequency yr yi\n{rows}\n")


def loop_arguments(tmp_path, trim=24):
    return ["loop", "--data", str(tmp_path), "--corner", "tt", "--vdd", "1.8", "--band", "2", "--trim", str(trim),
            "--vc", "0.88", "--kvco", "170e6", "--out", str(tmp_path / "model.json")]


def test_loop_model_at_the_lock_point(tmp_path, capsys):
    bench_folder(tmp_path)
    assert model_main(loop_arguments(tmp_path)) == 0
    found = figures_of(capsys.readouterr().out)
    # 20 uA (16 + 24) / 16
    assert found["icp_ua"] == pytest.approx(50.0, rel=1e-6)
    expected = Loop(50e-6, 21e3, 25e-12, 0.62e-12, 170e6, 8).slowest_time_constant()
    assert found["tau_slow_us"] == pytest.approx(expected * 1e6, rel=1e-2)
    assert found["r_kohm"] == pytest.approx(21.0, rel=1e-3)


def test_step_runs_at_the_fitted_lock_point_only(tmp_path, capsys):
    bench_folder(tmp_path)
    assert model_main(loop_arguments(tmp_path)) == 0
    step_arguments = ["step", "--params", str(tmp_path / "model.json"), "--band", "2", "--offset-ppm", "100",
                      "--charge-fc", "0.2", "--cycles", "50", "--out", str(tmp_path / "step.txt")]
    assert model_main([*step_arguments, "--trim", "24"]) == 0
    errors = np.loadtxt(tmp_path / "step.txt")[:, 1]
    # fb closes the loop half a nanosecond ahead of ref, and the error shrinks from there
    assert 45 <= len(errors) <= 50
    assert errors[0] == pytest.approx(-500.0, abs=1)
    assert abs(errors[10]) < 100
    assert model_main([*step_arguments, "--trim", "25"]) == 1
    assert "fitted at trim 24, asked for 25" in capsys.readouterr().err


def step_after_loop(tmp_path, charge, *terms):
    """the step's arguments after the loop at its lock point, with the terms given to the loop"""
    bench_folder(tmp_path)
    assert model_main([*loop_arguments(tmp_path), *terms]) == 0
    arguments = ["step", "--params", str(tmp_path / "model.json"), "--band", "2", "--trim", "24", "--offset-ppm", "0",
                 "--charge-fc", charge, "--cycles", "12"]

    def run(name, *extra):
        assert model_main([*arguments, "--out", str(tmp_path / name), *extra]) == 0
        return np.loadtxt(tmp_path / name)[:, 1] * 1e-12

    return arguments, run


def test_step_takes_the_ring_lag_and_the_capacitance_at_vc(tmp_path, capsys):
    arguments, run = step_after_loop(tmp_path, "0")
    plain = run("plain.txt")
    assert np.array_equal(run("same.txt", "--vc-capacitance-pf", "0.62"), plain)
    lagged = run("lagged.txt", "--ring-tau-ns", "10", "--vc-capacitance-pf", "1.0")
    expected = step.simulate(step.Filter(21e3, 25e-12, 1.0e-12), step.Oscillator.line(800e6, 170e6, 0.88), 50e-6, 8,
                             100e6, 0.88, 0.5e-9, 0.0, 12, ring_tau=10e-9)
    assert lagged == pytest.approx(expected, abs=0.2e-12)
    assert "C at vc 1.000 pF, ring lag 10.00 ns" in (tmp_path / "lagged.txt").read_text().splitlines()[0]
    assert model_main([*arguments, "--out", str(tmp_path / "bad.txt"), "--ring-tau-ns", "-1"]) == 1
    assert "must not be negative" in capsys.readouterr().err
    assert model_main([*arguments, "--out", str(tmp_path / "bad.txt"), "--vc-capacitance-pf", "0"]) == 1
    assert "must be positive" in capsys.readouterr().err


AS_BUILT = ["--ring-tau-ns", "9.65", "--vc-capacitance-pf", "1.01", "--gain-ua", "59.6"]


def test_loop_model_as_built(tmp_path, capsys):
    bench_folder(tmp_path)
    assert model_main([*loop_arguments(tmp_path), *AS_BUILT]) == 0
    found = figures_of(capsys.readouterr().out)
    loop = Loop(59.6e-6, 21e3, 25e-12, 1.01e-12, 170e6, 8, 9.65e-9)
    assert found["icp_ua"] == pytest.approx(50.0, rel=1e-6)
    assert found["bw_mhz"] == pytest.approx(bandwidth(loop) / 1e6, rel=2e-3)
    assert found["peaking_db"] == pytest.approx(peaking_db(loop), abs=2e-3)
    assert found["margin_deg"] == pytest.approx(loop.phase_margin_deg(), abs=0.05)
    assert found["tau_slow_us"] == pytest.approx(loop.slowest_time_constant() * 1e6, rel=1e-3)
    plain = Loop(50e-6, 21e3, 25e-12, 0.62e-12, 170e6, 8)
    assert found["margin_deg"] < plain.phase_margin_deg() - 5
    stored = json.loads((tmp_path / "model.json").read_text())
    assert stored["terms"] == pytest.approx({"ring_tau": 9.65e-9, "cvc": 1.01e-12, "gain": 59.6e-6})
    assert model_main(loop_arguments(tmp_path)) == 0
    assert "terms" not in json.loads((tmp_path / "model.json").read_text())


@pytest.mark.parametrize("extra, message", [
    (AS_BUILT[:4], "go together"),
    (AS_BUILT[2:], "go together"),
    (["--ring-tau-ns", "-1", *AS_BUILT[2:]], "the ring's lag must not be negative"),
    ([*AS_BUILT[:2], "--vc-capacitance-pf", "0", *AS_BUILT[4:]], "the capacitance at vc must be positive"),
    ([*AS_BUILT[:4], "--gain-ua", "-59.6"], "the pump's gain near lock must be positive"),
])
def test_loop_model_with_wrong_terms_fails(tmp_path, capsys, extra, message):
    bench_folder(tmp_path)
    assert model_main([*loop_arguments(tmp_path), *extra]) == 1
    output = capsys.readouterr()
    assert message in output.err and output.out == ""


def test_step_takes_the_terms_of_its_loop(tmp_path, capsys):
    arguments, run = step_after_loop(tmp_path, "0.2", *AS_BUILT)
    expected = step.simulate(step.Filter(21e3, 25e-12, 1.01e-12), step.Oscillator.line(800e6, 170e6, 0.88), 50e-6, 8,
                             100e6, 0.88, 0.5e-9, 0.2e-15, 12, ring_tau=9.65e-9, gain=59.6e-6)
    assert run("own.txt") == pytest.approx(expected, abs=0.1e-12)
    assert np.array_equal(run("repeated.txt", *AS_BUILT), run("own.txt"))
    assert "ring lag 9.65 ns, gain near lock 59.60 uA" in (tmp_path / "own.txt").read_text().splitlines()[0]
    for index, value in ((1, "3"), (3, "0.62"), (5, "47")):
        changed = list(AS_BUILT)
        changed[index] = value
        assert model_main([*arguments, "--out", str(tmp_path / "mixed.txt"), *changed[index - 1:index + 1]]) == 1
        assert "the loop was modelled with" in capsys.readouterr().err


def test_step_with_a_gain_near_lock(tmp_path, capsys):
    arguments, run = step_after_loop(tmp_path, "0.2")
    expected = step.simulate(step.Filter(21e3, 25e-12, 0.62e-12), step.Oscillator.line(800e6, 170e6, 0.88), 50e-6, 8,
                             100e6, 0.88, 0.5e-9, 0.2e-15, 12, gain=100e-6)
    assert run("gain.txt", "--gain-ua", "100") == pytest.approx(expected, abs=0.1e-12)
    assert model_main([*arguments, "--out", str(tmp_path / "bad.txt"), "--gain-ua", "0"]) == 1
    assert "must be positive" in capsys.readouterr().err


def test_loop_model_without_its_benches_fails(tmp_path, capsys):
    assert model_main(loop_arguments(tmp_path)) == 1
    assert "file not found" in capsys.readouterr().err


# the gain part: the loop at every N's lock point from the lock table, runs, pump and filter

# band, trim, vc, f and slope at each N on the straight ring of linear_table(1230e6), whose band b
# runs at 1230 MHz / (1 + 0.1 b) (1 + 0.2 (vc - 0.9)); the trims are made unequal
GAIN_TOP = 1230e6
GAIN_LOCKS = {5: (15, 20, 0.9813, 499.99992e6, 98.4e6), 6: (10, 24, 0.778, 599.994e6, 123.0e6),
              7: (8, 28, 1.022, 700.0066667e6, 136.6666667e6), 8: (5, 22, 0.778, 799.992e6, 164.0e6)}


def pump_log(tmp_path, locks):
    # UP 2% above and DN 2% below 20 uA (16 + trim) / 16
    lines = []
    for ratio, (band, trim, vc, frequency, kvco) in locks.items():
        current = 20e-6 * (16 + trim) / 16
        lines += [f"vc_n{ratio} = {vc}", f"up_n{ratio} = {1.02 * current:.10e}", f"dn_n{ratio} = {0.98 * current:.10e}"]
    (tmp_path / "pump").mkdir()
    (tmp_path / "pump" / "run.log").write_text("\n".join(lines) + "\n")


# the ring's lag (ns), the capacitance at vc (pF), the gain near lock (uA) and its zero-charge offset (ps) at each
# lock point, against Icp of 45, 50, 55 and 47.5 uA
GAIN_TERMS = {5: (7.0, 0.95, 58.0, -6.5), 6: (9.65, 1.01, 64.0, 12.0), 7: (12.7, 1.10, 61.0, -11.7),
              8: (9.0, 1.05, 59.6, 8.0)}


def limits_file(path, low=3, high=6, peaking=1.5):
    rows = [("bandwidth_low", "min", low), ("bandwidth_high", "max", high), ("peaking", "max", peaking)]
    path.write_text("".join(f'[[spec]]\nname = "{name}"\nfigure = "model.x"\n{bound} = {value}\n\n'
                            for name, bound, value in rows))
    return path


def terms_rows(locks, terms):
    rows = ["# ratio band vc_v ring_tau_ns cvc_pf gain_ua zero_offset_ps"]
    return rows + [f"{ratio} {locks[ratio][0]} {locks[ratio][2]:.10g} {tau} {cvc} {gain} {zero}"
                   for ratio, (tau, cvc, gain, zero) in terms.items()]


def gain_folder(tmp_path, locks=GAIN_LOCKS, terms=GAIN_TERMS):
    filter_folder(tmp_path)
    pump_log(tmp_path, locks)
    rows = ["# ratio band trim cal_fail difference vc frequency_hz kvco_hz_per_v"]
    rows += [f"{ratio} {band} {trim} 0 200 {vc} {frequency} {kvco}" for ratio, (band, trim, vc, frequency, kvco) in locks.items()]
    (tmp_path / "locks.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "terms.txt").write_text("\n".join(terms_rows(locks, terms)) + "\n")
    limits_file(tmp_path / "limits.toml")
    table = linear_table(GAIN_TOP)
    runs = []
    for band, trim, vc, frequency, kvco in locks.values():
        runs += [(band, v, calibration.frequency(table, band, v)) for v in (0.63, 0.9, 1.17, vc - 0.02, vc + 0.02)]
    (tmp_path / "lock").mkdir()
    write_points(tmp_path / "lock" / "points.txt", runs)


def gain_arguments(tmp_path):
    return ["gain", "--data", str(tmp_path), "--corner", "tt", "--vdd", "1.8", "--out", str(tmp_path / "gain.json"),
            "--limits", str(tmp_path / "limits.toml")]


def built_loop(ratio):
    band, trim, vc, frequency, kvco = GAIN_LOCKS[ratio]
    tau, cvc, gain, _ = GAIN_TERMS[ratio]
    return Loop(gain * 1e-6, 21e3, 25e-12, cvc * 1e-12, kvco, ratio, tau * 1e-9)


@pytest.fixture(scope="module")
def gain_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain")
    gain_folder(folder)
    out = StringIO()
    with redirect_stdout(out):
        assert model_main(gain_arguments(folder)) == 0
    return folder, out.getvalue()


def test_gain_gives_the_loop_as_built_at_every_lock_point(gain_run):
    _, out = gain_run
    found = figures_of(out)
    bandwidths, peakings, margins = {}, {}, {}
    for ratio, (band, trim, vc, frequency, kvco) in GAIN_LOCKS.items():
        tau, cvc, gain, zero = GAIN_TERMS[ratio]
        # 20 uA (16 + trim) / 16 from the pump bench at the calibrated trim alone
        icp = 20e-6 * (16 + trim) / 16
        loop = built_loop(ratio)
        nominal = Loop(icp, 21e3, 25e-12, 0.62e-12, kvco, ratio)
        bandwidths[ratio] = bandwidth(loop) / 1e6
        peakings[ratio] = peaking_db(loop)
        margins[ratio] = loop.phase_margin_deg()
        assert found[f"band_n{ratio}"] == band and found[f"trim_n{ratio}"] == trim
        assert found[f"icp_n{ratio}_ua"] == pytest.approx(icp * 1e6, rel=1e-5)
        assert found[f"kvco_n{ratio}_mhz_per_v"] == pytest.approx(kvco / 1e6, rel=1e-5)
        assert found[f"ring_tau_n{ratio}_ns"] == pytest.approx(tau, rel=1e-6)
        assert found[f"cvc_n{ratio}_pf"] == pytest.approx(cvc, rel=1e-6)
        assert found[f"gain_n{ratio}_ua"] == pytest.approx(gain, rel=1e-6)
        assert found[f"zero_offset_n{ratio}_ps"] == pytest.approx(zero, rel=1e-6)
        assert found[f"gain_ratio_n{ratio}"] == pytest.approx(gain * 1e-6 / icp, rel=1e-5)
        assert found[f"bw_n{ratio}_mhz"] == pytest.approx(bandwidths[ratio], rel=2e-3)
        assert found[f"peaking_n{ratio}_db"] == pytest.approx(peakings[ratio], abs=2e-3)
        assert found[f"margin_n{ratio}_deg"] == pytest.approx(margins[ratio], abs=0.05)
        assert found[f"nominal_bw_n{ratio}_mhz"] == pytest.approx(bandwidth(nominal) / 1e6, rel=2e-3)
        assert found[f"nominal_peaking_n{ratio}_db"] == pytest.approx(peaking_db(nominal), abs=2e-3)
        assert found[f"nominal_margin_n{ratio}_deg"] == pytest.approx(nominal.phase_margin_deg(), abs=0.05)
        # the terms move the loop well past the rounding of the checks above
        assert found[f"bw_n{ratio}_mhz"] > 1.1 * found[f"nominal_bw_n{ratio}_mhz"]
        assert found[f"margin_n{ratio}_deg"] < found[f"nominal_margin_n{ratio}_deg"] - 5
        assert 0 < found[f"lock_time_n{ratio}_us"] <= found["lock_time_us"]
    # unequal figures over N, so a swapped min and max shows
    assert found["bw_min_mhz"] == pytest.approx(min(bandwidths.values()), rel=2e-3)
    assert found["bw_max_mhz"] == pytest.approx(max(bandwidths.values()), rel=2e-3)
    assert found["bw_max_mhz"] > 1.05 * found["bw_min_mhz"]
    assert found["peaking_db"] == pytest.approx(max(peakings.values()), abs=2e-3)
    assert found["margin_min_deg"] == pytest.approx(min(margins.values()), abs=0.05)
    assert max(margins.values()) > min(margins.values()) + 1
    assert found["tau_slow_us"] == pytest.approx(built_loop(8).slowest_time_constant() * 1e6, rel=1e-3)
    assert "leaves out the pump's net charge" in out


def test_gain_gives_each_row_against_its_limit(gain_run, tmp_path, capsys):
    _, out = gain_run
    found = figures_of(out)
    assert found["bandwidth_low_margin_mhz"] == pytest.approx(found["bw_min_mhz"] - 3, abs=1e-5)
    assert found["bandwidth_high_margin_mhz"] == pytest.approx(6 - found["bw_max_mhz"], abs=1e-5)
    assert found["peaking_margin_db"] == pytest.approx(1.5 - found["peaking_db"], abs=1e-5)
    # limits that the loop misses give negative margins
    gain_folder(tmp_path)
    limits_file(tmp_path / "limits.toml", low=found["bw_min_mhz"] + 0.5, high=found["bw_max_mhz"] - 0.25,
                peaking=found["peaking_db"] - 0.125)
    assert model_main(gain_arguments(tmp_path)) == 0
    missed = figures_of(capsys.readouterr().out)
    assert missed["bandwidth_low_margin_mhz"] == pytest.approx(-0.5, abs=1e-5)
    assert missed["bandwidth_high_margin_mhz"] == pytest.approx(-0.25, abs=1e-5)
    assert missed["peaking_margin_db"] == pytest.approx(-0.125, abs=1e-5)


def test_gain_reads_the_projects_own_limits(tmp_path, capsys):
    gain_folder(tmp_path)
    assert model_main(gain_arguments(tmp_path)[:-2]) == 0
    assert "bandwidth_low_margin_mhz" in figures_of(capsys.readouterr().out)


@pytest.mark.parametrize("text, message", [
    (None, "limits.toml: file not found"),
    ('[[spec]\nname = "peaking"\n', "limits.toml: "),
    ('[[spec]]\nname = "bandwidth_low"\nmin = 3\n[[spec]]\nname = "bandwidth_high"\nmax = 6\n',
     "no single row peaking with a numeric max"),
    ('[[spec]]\nname = "bandwidth_low"\nmax = 3\n[[spec]]\nname = "bandwidth_high"\nmax = 6\n'
     '[[spec]]\nname = "peaking"\nmax = 1.5\n', "no single row bandwidth_low with a numeric min"),
    ('[[spec]]\nname = "bandwidth_low"\nmin = "3"\n[[spec]]\nname = "bandwidth_high"\nmax = 6\n'
     '[[spec]]\nname = "peaking"\nmax = 1.5\n', "no single row bandwidth_low with a numeric min"),
])
def test_gain_without_its_limits_fails(tmp_path, capsys, text, message):
    gain_folder(tmp_path)
    path = tmp_path / "limits.toml"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert model_main(gain_arguments(tmp_path)) == 1
    output = capsys.readouterr()
    assert message in output.err and "bw_min_mhz" not in output.out


def test_gain_gives_the_bandwidth_budget_against_its_spread(gain_run):
    _, out = gain_run
    found = figures_of(out)
    errors = {ratio: 100 * (bandwidth(built_loop(ratio)) / 4.24e6 - 1) for ratio in GAIN_LOCKS}
    for ratio, error in errors.items():
        assert found[f"bw_error_n{ratio}_pct"] == pytest.approx(error, abs=0.25)
    assert found["bw_spread_pct"] == pytest.approx(max(abs(error) for error in errors.values()), abs=0.25)
    # the lowest trim, 20 at N = 5, has the largest step: 100 / (2 x 36)
    assert found["budget_trim_step_pct"] == pytest.approx(100 / 72, rel=1e-6)
    # a difference of 200 counts over 0.3 x 1.8 V and 2048 cycles: a chord of 200 N 100 MHz / 1105.92 V
    slopes = {ratio: kvco / (200 * ratio * 100e6 / (2048 * 0.54)) for ratio, (_, _, _, _, kvco) in GAIN_LOCKS.items()}
    assert found["budget_local_kvco_pct"] == pytest.approx(100 * max(abs(slope - 1) for slope in slopes.values()),
                                                           rel=1e-5)
    # 58 uA against 45 uA at N = 5 is the farthest gain from Icp
    assert found["budget_pump_gain_pct"] == pytest.approx(100 * (58 / 45 - 1), rel=1e-5)
    assert "plus or minus 37%, inside the plus or minus 41%" in out


def test_gain_keeps_every_figure_and_the_terms(gain_run):
    folder, out = gain_run
    stored = json.loads((folder / "gain.json").read_text())
    assert stored["figures"] == pytest.approx(figures_of(out), rel=1e-5)
    assert stored["terms"]["7"] == pytest.approx({"ring_tau": 12.7e-9, "cvc": 1.10e-12, "gain": 61e-6,
                                                  "zero_offset": -11.7e-12})


def test_gain_lock_time_follows_the_band_runs(gain_run):
    # N = 8 from half supply to its lock point in band 5, against the loop as built on the band's
    # whole straight curve
    _, out = gain_run
    found = figures_of(out)
    voltages, frequencies = linear_table(GAIN_TOP)[5]
    errors = step.simulate(step.Filter(21e3, 25e-12, 1.05e-12), step.Oscillator(voltages, frequencies),
                           20e-6 * 38 / 16, 8, 100e6, 0.9, 0.5e-9, 0.0, 4000, ring_tau=9e-9, gain=59.6e-6)
    assert found["lock_time_n8_us"] == pytest.approx(step.lock_time(errors, 1e-8, 10e-12) * 1e6, abs=0.011)
    plain = step.simulate(step.Filter(21e3, 25e-12, 0.62e-12), step.Oscillator(voltages, frequencies),
                          20e-6 * 38 / 16, 8, 100e6, 0.9, 0.5e-9, 0.0, 4000)
    assert abs(found["lock_time_n8_us"] - step.lock_time(plain, 1e-8, 10e-12) * 1e6) > 0.05


def replace_last_row(path, row):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [row]) + "\n")


@pytest.mark.parametrize("row, message", [
    ("8 5 0.778 9.0 1.05 59.6", "not a 'ratio band vc_v ring_tau_ns"),
    ("8 5 0.778 9.0 1.05 59.6 8.0 1", "not a 'ratio band vc_v ring_tau_ns"),
    ("8 5 0.778 9.0 1.05 oops 8.0", "not a 'ratio band vc_v ring_tau_ns"),
    ("8 5 0.778 -1 1.05 59.6 8.0", "not a 'ratio band vc_v ring_tau_ns"),
    ("8 5 0.778 9.0 0 59.6 8.0", "not a 'ratio band vc_v ring_tau_ns"),
    ("8 5 0.778 9.0 1.05 -59.6 8.0", "not a 'ratio band vc_v ring_tau_ns"),
    ("8 5 0.778 9.0 1.05 59.6 nan", "not a 'ratio band vc_v ring_tau_ns"),
    ("4 5 0.778 9.0 1.05 59.6 8.0", "not a 'ratio band vc_v ring_tau_ns"),
    ("7 8 1.022 12.7 1.10 61.0 -11.7", "N = 7 has a second row"),
    ("8 6 0.778 9.0 1.05 59.6 8.0", "N = 8 was measured at band 6, 0.778 V, and locks.txt gives its lock point at "
                                    "band 5, 0.778 V"),
    ("8 5 0.7780011 9.0 1.05 59.6 8.0", "N = 8 was measured at band 5, 0.7780011 V"),
])
def test_garbled_terms_fail(tmp_path, capsys, row, message):
    gain_folder(tmp_path)
    replace_last_row(tmp_path / "terms.txt", row)
    assert model_main(gain_arguments(tmp_path)) == 1
    output = capsys.readouterr()
    assert message in output.err and "bw_min_mhz" not in output.out


def test_terms_within_a_microvolt_of_the_lock_point_pass(tmp_path, capsys):
    gain_folder(tmp_path)
    replace_last_row(tmp_path / "terms.txt", "8 5 0.7780009 9.0 1.05 59.6 8.0")
    assert model_main(gain_arguments(tmp_path)) == 0


def test_gain_without_the_terms_of_every_n_fails(tmp_path, capsys):
    gain_folder(tmp_path, terms={ratio: term for ratio, term in GAIN_TERMS.items() if ratio != 6})
    assert model_main(gain_arguments(tmp_path)) == 1
    assert "no terms of the loop as built at N = 6" in capsys.readouterr().err


@pytest.mark.parametrize("row, message", [
    ("8 5 22 0 200 0.778 799.992e6", "not a 'ratio band trim"),
    ("8 5 22 0 200 0.778 799.992e6 oops", "not a 'ratio band trim"),
    ("9 5 22 0 200 0.778 799.992e6 164e6", "not a 'ratio band trim"),
    ("8 5 64 0 200 0.778 799.992e6 164e6", "not a 'ratio band trim"),
    ("8 5 22 2 200 0.778 799.992e6 164e6", "not a 'ratio band trim"),
    ("8 5 22 0 200 0.778 799.992e6 -164e6", "not a 'ratio band trim"),
    ("8 5 22 0 200 nan 799.992e6 164e6", "not a 'ratio band trim"),
    ("7 8 28 0 200 1.022 700.0e6 136.7e6", "N = 7 has a second row"),
])
def test_garbled_lock_table_fails(tmp_path, capsys, row, message):
    gain_folder(tmp_path)
    replace_last_row(tmp_path / "locks.txt", row)
    assert model_main(gain_arguments(tmp_path)) == 1
    assert message in capsys.readouterr().err


def test_gain_without_every_n_fails(tmp_path, capsys):
    gain_folder(tmp_path, {ratio: lock for ratio, lock in GAIN_LOCKS.items() if ratio != 6},
                {ratio: term for ratio, term in GAIN_TERMS.items() if ratio != 6})
    assert model_main(gain_arguments(tmp_path)) == 1
    assert "no lock point at N = 6" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["locks.txt", "terms.txt", "lock/points.txt", "pump/run.log", "filter/filter.txt"])
def test_gain_without_an_input_fails(tmp_path, capsys, missing):
    gain_folder(tmp_path)
    (tmp_path / missing).unlink()
    assert model_main(gain_arguments(tmp_path)) == 1
    assert missing.split("/")[-1] in capsys.readouterr().err


def test_lock_curve_keeps_the_lock_point_and_its_neighbours():
    runs = {5: (np.array([0.63, 0.77, 0.775, 0.778, 0.798, 0.9, 1.17]),
                np.array([760e6, 795e6, 796e6, 797e6, 803e6, 820e6, 860e6]))}
    lock = {"band": 5, "vc": 0.7781, "frequency": 799.9e6}
    voltages, frequencies = lock_curve(runs, lock)
    # the secant's runs within 10 mV of the lock point go, the lock point's own run stays
    assert list(voltages) == pytest.approx([0.63, 0.7781, 0.798, 0.9, 1.17])
    assert frequencies[1] == 799.9e6


def test_lock_curve_of_a_band_without_runs_fails():
    with pytest.raises(ModelError, match="3 needed"):
        lock_curve({5: (np.array([0.9]), np.array([820e6]))}, {"band": 5, "vc": 0.78, "frequency": 800e6})
    with pytest.raises(ModelError, match="3 needed"):
        lock_curve({}, {"band": 5, "vc": 0.78, "frequency": 800e6})


# the noise part: its inputs must be there

def test_noise_without_its_benches_fails(tmp_path, capsys):
    gain_folder(tmp_path)
    arguments = ["noise", "--data", str(tmp_path), "--corner", "tt", "--vdd", "1.8", "--out", str(tmp_path / "noise.json")]
    assert model_main(arguments) == 1
    assert "pfd.txt: file not found" in capsys.readouterr().err
    (tmp_path / "pump" / "run.log").unlink()
    assert model_main(arguments) == 1
    assert "run.log: file not found" in capsys.readouterr().err
    (tmp_path / "locks.txt").write_text("5 15 20 0 200 0.9813 499.99992e6 98.4e6\n")
    assert model_main(arguments) == 1
    assert "no lock point at N = 8" in capsys.readouterr().err


NOISE_ARGUMENTS = ["--corner", "tt", "--vdd", "1.8"]


def test_noise_without_the_terms_at_n8_fails(tmp_path, capsys):
    gain_folder(tmp_path, terms={ratio: term for ratio, term in GAIN_TERMS.items() if ratio != 8})
    arguments = ["noise", "--data", str(tmp_path), *NOISE_ARGUMENTS, "--out", str(tmp_path / "noise.json")]
    assert model_main(arguments) == 1
    assert "no terms of the loop as built at N = 8" in capsys.readouterr().err
    (tmp_path / "terms.txt").unlink()
    assert model_main(arguments) == 1
    assert "terms.txt: file not found" in capsys.readouterr().err


def noise_folder(tmp_path, monkeypatch):
    """the gain folder, a 200 ps reset pulse, a flat pump noise of 1e-22 A^2/Hz and a ring without noise of its own"""
    gain_folder(tmp_path)
    (tmp_path / "pfd").mkdir()
    time = np.arange(0, 30e-9, 5e-12)
    pulses = sum(pulse_shape(time, start, start + 200e-12) for start in (5e-9, 15e-9, 25e-9))
    rows = "\n".join(f"{t:.6e} {v:.6e} {v:.6e}" for t, v in zip(time, 1.8 * pulses))
    (tmp_path / "pfd" / "pfd.txt").write_text(f" time v(up) v(dn)\n{rows}\n")
    (tmp_path / "charge").mkdir()
    (tmp_path / "charge" / "charge.txt").write_text("final_fc = 0.3\n")
    (tmp_path / "pump_noise").mkdir()
    rows = "\n".join(f"{f:.6e} {1e-11 * noise.SENSE_PUMP:.6e}" for f in np.logspace(2, 10, 81))
    (tmp_path / "pump_noise" / "pump_noise.txt").write_text(f" frequency onoise_spectrum\n{rows}\n")
    quiet = {"a": 1e-40, "b": 0.0, "sensitivity": np.ones(4), "bias_frequency": np.logspace(2, 10, 9),
             "bias_vc_density": np.full(9, 1e-30)}
    monkeypatch.setattr(model_command, "ring_noise", lambda folder, vdd: quiet)


def pulse_shape(time, start, end, ramp=20e-12):
    return np.clip(np.minimum(time - start, end - time) / ramp + 0.5, 0, 1)


def test_noise_follows_the_loop_as_built(tmp_path, monkeypatch, capsys, gain_run):
    noise_folder(tmp_path, monkeypatch)
    arguments = ["noise", "--data", str(tmp_path), *NOISE_ARGUMENTS, "--out", str(tmp_path / "noise.json")]
    assert model_main(arguments) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["reset_pulse_ps"] == pytest.approx(200, abs=1)
    design, nominal = built_loop(8), Loop(47.5e-6, 21e3, 25e-12, 0.62e-12, 164e6, 8)
    frequency = np.logspace(3, 9, 601)

    def jitter(loop):
        pump = noise.pump_phase_noise(loop, frequency, np.full(601, 1e-22), found["pump_noise_duty"])
        resistor = 164e6 ** 2 * benches.thermal_noise(21e3, 27.0) * np.abs(loop.resistor_share(frequency)) ** 2 \
            / frequency ** 2 / 2 * np.abs(loop.error_transfer(frequency)) ** 2
        return [integrated_jitter(frequency, 10 * np.log10(share), 800e6, 10e3, 50e6) * 1e12
                for share in (pump, resistor)]

    pump, resistor = jitter(design)
    assert found["jitter_pump_ps"] == pytest.approx(pump, rel=1e-3)
    assert found["jitter_resistor_ps"] == pytest.approx(resistor, rel=1e-3)
    nominal_pump, nominal_resistor = jitter(nominal)
    assert found["jitter_pump_ps"] != pytest.approx(nominal_pump, rel=1e-2)
    assert found["jitter_resistor_ps"] != pytest.approx(nominal_resistor, rel=1e-2)
    # a figure printed by both parts fails the bench
    assert not set(found) & set(figures_of(gain_run[1]))


# the tuning curves for the logic's testbench

def test_curves_are_written_with_their_generator(tmp_path):
    (tmp_path / "curves").mkdir()
    lines = [f"f_b{band:02d}_v{mv:04d} = {1200 / (1 + 0.1 * band) * (1 + 0.2 * (mv / 1000 - 0.9)):.4f}"
             for band in range(16) for mv in range(300, 1501, 100)]
    (tmp_path / "curves" / "run.log").write_text("\n".join(lines) + "\n")
    out = tmp_path / "ring_curves.txt"
    assert model_main(["curves", "--data", str(tmp_path), "--corner", "ss", "--vdd", "1.71", "--out", str(out)]) == 0
    text = out.read_text().splitlines()
    assert text[0] == "# generated by make model CORNER=ss (scripts/model.tcl, model/benches.py), do not edit"
    assert text[1] == "# vdd 1.71"
    assert text[2] == "0 0.3 1056.000"
    assert len(text) == 2 + 16 * 13


def test_curves_with_a_band_missing_fail(tmp_path, capsys):
    (tmp_path / "curves").mkdir()
    lines = [f"f_b{band:02d}_v{mv:04d} = 900" for band in range(15) for mv in range(300, 1501, 100)]
    (tmp_path / "curves" / "run.log").write_text("\n".join(lines) + "\n")
    assert model_main(["curves", "--data", str(tmp_path), "--corner", "ss", "--vdd", "1.71",
                       "--out", str(tmp_path / "ring_curves.txt")]) == 1
    assert not (tmp_path / "ring_curves.txt").exists()


@pytest.mark.parametrize("line, message", [
    ("vc_n7 = 1.03", "ran at vc = 1.03 V for N = 7"),
    ("up_n6 = 0", "no current at N = 6's trim 24"),
    ("dn_n6 = -4e-05", "no current at N = 6's trim 24"),
    ("dn_n8 = oops", "dn_n8 = oops is not a number"),
])
def test_pump_at_the_lock_points_refuses_a_wrong_run(tmp_path, line, message):
    pump_log(tmp_path, GAIN_LOCKS)
    path = tmp_path / "pump" / "run.log"
    name = line.split()[0]
    path.write_text("".join(f"{line}\n" if row.startswith(name + " ") else f"{row}\n" for row in path.read_text().splitlines()))
    locks = {ratio: {"trim": trim, "vc": vc} for ratio, (band, trim, vc, frequency, kvco) in GAIN_LOCKS.items()}
    with pytest.raises(benches.MeasureError, match=message):
        benches.pump_points(tmp_path, locks)


def test_pump_at_the_lock_points_is_the_mean_of_up_and_dn(tmp_path):
    pump_log(tmp_path, GAIN_LOCKS)
    locks = {ratio: {"trim": trim, "vc": vc} for ratio, (band, trim, vc, frequency, kvco) in GAIN_LOCKS.items()}
    found = benches.pump_points(tmp_path, locks)
    assert found == pytest.approx({5: 45e-6, 6: 50e-6, 7: 55e-6, 8: 47.5e-6}, rel=1e-9)
    path = tmp_path / "pump" / "run.log"
    path.write_text("".join(f"{row}\n" for row in path.read_text().splitlines() if not row.split()[0].endswith("_n5")))
    with pytest.raises(benches.MeasureError, match="no line 'vc_n5 = ...'"):
        benches.pump_points(tmp_path, locks)


# trim 24 from the sweeps at 16 and 24 alone, and trim 35 between 32 and 48, as from all seven
@pytest.mark.parametrize("trim, swept", [(24, ["16", "24"]), (35, ["32", "48"])])
def test_loop_model_from_the_bracketing_sweeps(tmp_path, capsys, trim, swept):
    bench_folder(tmp_path)
    # a pump whose current bends with trim, so that the trims used are seen
    for known in (0, 8, 16, 24, 32, 48, 63):
        current = 20e-6 * (16 + known) / 16 * (1 + 0.002 * (known - 30) ** 2 / 30)
        for side in ("up", "dn"):
            rows = "\n".join(f" {0.3 + 0.1 * k:.1f} {current:.6e}" for k in range(13))
            (tmp_path / "pump" / f"pump_{side}_t{known}.txt").write_text(f" v-sweep icp\n{rows}\n")
    assert model_main(loop_arguments(tmp_path, trim)) == 0
    every = figures_of(capsys.readouterr().out)["icp_ua"]
    assert model_main([*loop_arguments(tmp_path, trim), "--pump-trims", *swept]) == 0
    assert figures_of(capsys.readouterr().out)["icp_ua"] == every
    assert model_main([*loop_arguments(tmp_path, trim), "--pump-trims", "0", "8"]) == 1
    assert f"trim {trim} lies outside the pump's measured trims 0 to 8" in capsys.readouterr().err
