import math

import numpy as np
import pytest

from measure.__main__ import main, parser
from signals import (FOUT, FREF, NS, PS, band_log, first_order_loop, geometric_bands, modulated_edges, phase_edges,
                     run_module, settling_error, slow_tail_error, write_wrdata)


# synthetic records

def pulse_train(rises, falls, vdd=1.8, edge=50 * PS):
    times, values = [], []
    for start, level in sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls]):
        times += [start - edge / 2, start + edge / 2]
        values += [vdd - level, level]
    return np.array(times), np.array(values)


def clock(rises, period, vdd=1.8):
    rises = np.asarray(rises)
    return pulse_train(rises, rises + period / 2, vdd)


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
    assert main(["loop", "--data", str(loop_file)] + LOOP_ARGS) == 0
    figures = figures_of(capsys.readouterr().out)
    assert list(figures) == ["lock_error_ps", "spe_ps", "spe_tail_ps", "spe_tail_tau_ns", "spur_dbc", "spur_vc_dbc",
                             "power_mw", "offset_ppm", "closed_cycles"]
    assert figures["lock_error_ps"] == pytest.approx(10.0, abs=1)
    assert figures["spe_ps"] == pytest.approx(10.0, abs=1)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.5)
    assert figures["spur_vc_dbc"] == pytest.approx(20 * math.log10(170e6 * 1e-3 / 2 / FREF), abs=0.2)
    assert figures["power_mw"] == pytest.approx(4.5, rel=1e-3)
    assert figures["offset_ppm"] == pytest.approx(150, abs=1)


# the split's cycles: ten reference edges from 4 ns, a record of 104 ns, fb 12 ps late, and the
# stepped run's reference 500 ps later, with the error's difference decaying by 0.9 a cycle
CYCLES_END = 104 * NS
CYCLES_ARGS = ["--fref", "100e6", "--fout", "800e6", "--kvco", "170e6", "--vdd", "1.8"]


def cycles_record(path, shift=0.0, pole=0.9, drop=None):
    ref = 4 * NS + np.arange(10) * 10 * NS
    fb = ref + 12 * PS + shift * (1 - pole ** np.arange(10))
    clk = modulated_edges(int(CYCLES_END * FOUT) - 1, FOUT, 0.02, FREF)
    if drop is not None:
        clk = np.delete(clk, drop)
    columns = {
        "v(ref)": clock(ref + shift, 10 * NS),
        "v(fb)": clock(fb, 10 * NS),
        "v(xpll.vc)": (None, lambda t: 0.9 + 1e-3 * np.sin(2 * np.pi * FREF * t)),
        "v(clk0)": clock(clk, 1.25 * NS),
        "i(vsup)": (None, lambda t: -2.5e-3 - 1e-3 * np.sin(2 * np.pi * FOUT * t)),
    }
    return write_wrdata(path, columns, np.arange(0, CYCLES_END + 0.05 * NS, 0.1 * NS))


def test_cycles_command(tmp_path, capsys):
    steady = cycles_record(tmp_path / "steady.txt")
    stepped = cycles_record(tmp_path / "stepped.txt", shift=500 * PS)
    assert main(["cycles", "--data", str(steady), "--stepped", str(stepped)] + CYCLES_ARGS) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["cycles_count_errors"] == 0
    assert figures["cycles_fb_periods"] == 18
    assert figures["cycles_lock_error_ps"] == pytest.approx(12.0, abs=0.5)
    assert figures["cycles_step_ps"] == pytest.approx(-500.0, abs=0.5)
    assert figures["cycles_left_ps"] == pytest.approx(-500.0 * 0.9 ** 9, abs=0.5)
    assert figures["cycles_correction_pct"] == pytest.approx(100 * (1 - 0.9 ** 9), abs=0.2)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.5)
    assert figures["spur_vc_dbc"] == pytest.approx(20 * math.log10(170e6 * 1e-3 / 2 / FREF), abs=0.2)
    assert figures["power_mw"] == pytest.approx(4.5, rel=1e-3)
    # the runs given the other way round see the opposite step and the same share
    assert main(["cycles", "--data", str(stepped), "--stepped", str(steady)] + CYCLES_ARGS) == 0
    swapped = figures_of(capsys.readouterr().out)
    assert swapped["cycles_step_ps"] == pytest.approx(500.0, abs=0.5)
    assert swapped["cycles_correction_pct"] == pytest.approx(figures["cycles_correction_pct"], abs=1e-6)


def test_cycles_command_shows_a_wrong_count_and_a_wrong_sign(tmp_path, capsys):
    steady = cycles_record(tmp_path / "steady.txt", drop=40)
    stepped = cycles_record(tmp_path / "stepped.txt", shift=500 * PS, pole=1.02)
    assert main(["cycles", "--data", str(steady), "--stepped", str(stepped)] + CYCLES_ARGS) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["cycles_count_errors"] == 1
    assert figures["cycles_correction_pct"] == pytest.approx(100 * (1 - 1.02 ** 9), abs=0.2)
    assert figures["cycles_correction_pct"] < 0


def test_cycles_command_refuses_a_short_or_garbled_record(tmp_path, capsys):
    steady = cycles_record(tmp_path / "steady.txt")
    stepped = cycles_record(tmp_path / "stepped.txt", shift=500 * PS)
    assert main(["cycles", "--data", str(steady), "--stepped", str(stepped), "--cycles", "11"] + CYCLES_ARGS) == 1
    assert "10 reference cycles with a phase error, 11 needed" in capsys.readouterr().err
    assert main(["cycles", "--data", str(steady), "--stepped", str(steady)] + CYCLES_ARGS) == 1
    assert "so there is no step" in capsys.readouterr().err
    assert main(["cycles", "--data", str(steady), "--stepped", str(stepped), "--clk", "v(clk9)"] + CYCLES_ARGS) == 1
    assert "v(clk9)" in capsys.readouterr().err
    assert main(["cycles", "--data", str(tmp_path / "none.txt"), "--stepped", str(stepped)] + CYCLES_ARGS) == 1
    assert capsys.readouterr().out == ""


def test_module_runs_every_command():
    result = run_module("--help")
    assert result.returncode == 0, result.stderr
    assert "{vco,kvco,phases,loop,agreement,cycles,power,charge,charge-held,charge-long,charge-gain,couplings}" in result.stdout
    missing = run_module()
    assert missing.returncode == 2 and missing.stdout == ""
    assert "required: command" in missing.stderr


def test_loop_command_refuses_a_missing_column(loop_file):
    result = run_module("loop", "--data", loop_file, "--vc", "v(vc)", *LOOP_ARGS)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("measure loop: ")
    assert "loop.txt: no column 'v(vc)'" in result.stderr


def test_loop_command_refuses_the_phase_error_of_an_unsettled_record(tmp_path, capsys):
    path = loop_record(tmp_path / "loop.txt", end=884 * NS)
    assert main(["loop", "--data", str(path)] + LOOP_ARGS) == 3
    output = capsys.readouterr()
    figures = figures_of(output.out)
    assert "spe_ps" not in figures
    assert list(figures)[:2] == ["lock_error_ps", "spur_dbc"]
    assert figures["spe_drift_ps"] > 1
    assert "spe_ps refused: phase error has not settled" in output.err


def test_loop_command_names_the_file_of_a_short_run(tmp_path, capsys):
    path = loop_record(tmp_path / "short.txt", end=250 * NS)
    assert main(["loop", "--data", str(path)] + LOOP_ARGS) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{path}: record ends 149.9 ns after the loop closes, 200 ns needed" in output.err


def test_loop_command_refuses_a_gain_of_zero(loop_file, capsys):
    arguments = ["loop", "--data", str(loop_file)] + LOOP_ARGS
    arguments[arguments.index("--kvco") + 1] = "0"
    assert main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "--kvco must be positive" in output.err


def test_loop_command_refuses_a_truncated_record(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    path.write_text("time v(ref) v(fb)\n0 0 0\n1e-9 1.8 1.8\n2e-9 1.8\n")
    assert main(["loop", "--data", str(path)] + LOOP_ARGS) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "loop.txt: line 4 has 2 fields, header has 3" in output.err


def test_loop_command_compares_the_charge(loop_file, capsys):
    arguments = ["loop", "--data", str(loop_file)] + LOOP_ARGS + ["--icp-ua", "50", "--charge-fc", "-0.45"]
    assert main(arguments) == 0
    figures = figures_of(capsys.readouterr().out)
    # fb settles 10 ps late, so the offset cancels 0.5 fC of net DN charge a cycle
    assert figures["spe_icp_fc"] == pytest.approx(-0.5, abs=0.05)
    assert figures["charge_agreement_pct"] == pytest.approx(100 * abs(figures["spe_icp_fc"] + 0.45) / 0.45, rel=1e-3)


def test_loop_command_needs_the_current_for_the_charge(loop_file, capsys):
    assert main(["loop", "--data", str(loop_file)] + LOOP_ARGS + ["--charge-fc", "1"]) == 1
    assert "--charge-fc needs --icp-ua" in capsys.readouterr().err


def test_loop_command_refuses_a_slow_tail(tmp_path, capsys):
    path = loop_record(tmp_path / "loop.txt", error=slow_tail_error)
    assert main(["loop", "--data", str(path)] + LOOP_ARGS + ["--icp-ua", "50", "--charge-fc", "0.5"]) == 3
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
    assert main(["agreement", "--data", str(data), "--model", str(step), "--close", "100e-9", "--vdd", "1.8"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["step_ps"] == pytest.approx(-500, abs=0.01)
    assert figures["agreement_pct"] == pytest.approx(share, abs=0.01)
    if share:
        assert figures["agreement_cycle"] == 59


def test_agreement_command_fails_without_a_model(tmp_path, capsys):
    data = agreement_record(tmp_path / "loop.txt", first_order_loop(60, -500 * PS, 0.0))
    assert main(["agreement", "--data", str(data), "--model", str(tmp_path / "absent.txt"),
                         "--close", "100e-9", "--vdd", "1.8"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "absent.txt: file not found" in output.err


def test_vco_command_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    band_log(tmp_path / "run.log", geometric_bands)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["vco"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures == pytest.approx({"f_low_mhz": 1200 / 1.087 ** 15 * 0.85, "f_high_mhz": 1260,
                                     "overlap_pct": 100 * (1.05 - 0.85 * 1.087) / 0.2}, rel=1e-4)


def test_vco_command_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["vco"]) == 1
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
    assert main(["phases"]) == 0
    assert figures_of(capsys.readouterr().out)["spacing_err_ps"] == pytest.approx(4.0, abs=0.01)


def test_kvco_command(tmp_path, capsys):
    band_log(tmp_path / "run.log", lambda band, vc: 600 + 170 * vc)
    assert main(["kvco", "--log", str(tmp_path / "run.log"), "--band", "4", "--vdd", "1.8"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["kvco_mhz_per_v"] == pytest.approx(170)
    assert figures["slope_dev_pct"] == pytest.approx(0, abs=1e-6)


def test_kvco_command_refuses_a_band_outside_the_bank(tmp_path, capsys):
    band_log(tmp_path / "run.log", lambda band, vc: 600 + 170 * vc)
    with pytest.raises(SystemExit) as stop:
        main(["kvco", "--log", str(tmp_path / "run.log"), "--band", "16", "--vdd", "1.8"])
    assert stop.value.code == 2
    assert "--band" in capsys.readouterr().err


def test_loop_takes_a_small_negative_charge_joined_by_equals():
    # the loop driver joins these options by =, since argparse reads -1.47635e-05 as an option
    arguments = ["loop", "--data", "loop.txt", "--fref", "100e6", "--fout", "800e6", "--close", "1e-9",
                 "--kvco", "1.7e8", "--icp-ua=45.2", "--charge-fc=-1.47635e-05"]
    args = parser().parse_args(arguments)
    assert args.charge_fc == pytest.approx(-1.47635e-05)
    assert args.icp_ua == pytest.approx(45.2)
