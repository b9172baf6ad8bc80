import numpy as np
import pytest

from measure import MeasureError, power, waves
from measure.__main__ import main
from signals import CASES, FOUT, FREF, NS, PS, write_wrdata
from test_measure_command import clock, figures_of

TIME = np.linspace(0, 100 * NS, 2001)


def ripple(mean, amplitude=0.0):
    return mean + amplitude * np.sin(2 * np.pi * FOUT * TIME)


# power by block

def test_known_currents_give_their_power_and_the_total():
    powers, total = power.block_power_mw(TIME, 1.8, {"ring": ripple(-2.5e-3, 1e-3), "pump": ripple(-0.4e-3)},
                                         0, 100 * NS)
    assert powers["ring"] == pytest.approx(4.5, rel=1e-6)
    assert powers["pump"] == pytest.approx(0.72, rel=1e-6)
    assert total == pytest.approx(5.22, rel=1e-6)


def test_each_block_keeps_its_own_column_in_either_order():
    for first, second in ((-1e-3, -3e-3), (-3e-3, -1e-3)):
        powers, _ = power.block_power_mw(TIME, 2.0, {"pfd": ripple(first), "divider": ripple(second)}, 0, 100 * NS)
        assert powers == {"pfd": pytest.approx(-2e3 * first), "divider": pytest.approx(-2e3 * second)}


def test_power_of_an_ngspice_source():
    wave = waves.read_wrdata(CASES / "rc_step.txt")
    current = wave.column("i(vsup)")
    powers, total = power.block_power_mw(wave.time, 1.8, {"a": current, "b": 0.5 * current}, 2 * NS, 10 * NS)
    assert powers["a"] == pytest.approx(3.24, rel=1e-6)
    assert total == pytest.approx(4.86, rel=1e-6)


def test_a_block_that_returns_its_charge_reads_zero():
    powers, total = power.block_power_mw(TIME, 1.8, {"ring": ripple(-2.5e-3), "loads": ripple(0, 1e-3)}, 0, 100 * NS)
    assert abs(powers["loads"]) < 1e-6
    assert total == pytest.approx(4.5, rel=1e-6)


def test_a_reversed_block_or_supply_fails():
    with pytest.raises(MeasureError, match="supply pump takes back 0.72 mW.*sign is wrong"):
        power.block_power_mw(TIME, 1.8, {"ring": ripple(-2.5e-3), "pump": ripple(0.4e-3)}, 0, 100 * NS)
    with pytest.raises(MeasureError, match="sign is wrong"):
        power.block_power_mw(TIME, 1.8, {"ring": ripple(2.5e-3), "pump": ripple(0.4e-3)}, 0, 100 * NS)


def test_no_current_or_a_window_outside_the_record_fails():
    with pytest.raises(MeasureError, match="no supply current"):
        power.block_power_mw(TIME, 1.8, {}, 0, 100 * NS)
    with pytest.raises(MeasureError, match="not inside the record"):
        power.block_power_mw(TIME, 1.8, {"ring": ripple(-2.5e-3)}, 0, 101 * NS)


def test_difference_of_the_two_supplies():
    assert power.supply_difference_pct(8.0, 8.04) == pytest.approx(0.5)
    assert power.supply_difference_pct(8.04, 8.0) == pytest.approx(0.4975, rel=1e-3)


# lock over the window: ten reference cycles from 5 ns, fb 12 ps late, the output 0.3 ns ahead of fb

def edges(offset=0.0, count=10):
    ref = 5 * NS + np.arange(count) * 10 * NS
    clk = 4.7 * NS + np.arange(8 * count) / (FOUT * (1 + offset))
    return ref, ref + 12 * PS, clk


def test_window_in_lock():
    ref, fb, clk = edges()
    lock = power.window_lock(ref, fb, clk, 2.5 * NS, 102.5 * NS, FREF, FOUT, 1e-3)
    assert lock["fb_periods"] == 9
    assert lock["offset_ppm"] == pytest.approx(0, abs=1)
    assert lock["lock_error_ps"] == pytest.approx(12, abs=0.01)


def test_window_out_of_lock_fails():
    ref, fb, clk = edges()
    with pytest.raises(MeasureError, match="1 of the window's 9 fb periods hold other than 8 output edges"):
        power.window_lock(ref, fb, np.delete(clk, 20), 2.5 * NS, 102.5 * NS, FREF, FOUT, 1e-3)
    ref, fb, clk = edges(offset=2e-3)
    with pytest.raises(MeasureError, match="output runs 2000 ppm from 800 MHz"):
        power.window_lock(ref, fb, clk, 2.5 * NS, 102.5 * NS, FREF, FOUT, 1e-3)
    with pytest.raises(MeasureError, match="8 whole fb periods in the window, 9 needed"):
        power.window_lock(ref, fb[:9], clk, 2.5 * NS, 102.5 * NS, FREF, FOUT, 1e-3)


# command: 30 reference cycles, the blocks' supplies 1, 2 and 0 mA with ripple at the output's rate

END = 302.5 * NS
POWER_ARGS = ["--fref", "100e6", "--fout", "800e6", "--vdd", "1.8", "--block", "pfd=i(vsup_pfd)",
              "--block", "ring=i(vsup_ring)", "--block", "loads=i(vsup_loads)"]


def supplies_record(path, ring=-2e-3, drop=None):
    ref, fb, clk = edges(count=30)
    if drop is not None:
        clk = np.delete(clk, drop)
    columns = {
        "v(ref)": clock(ref, 10 * NS),
        "v(fb)": clock(fb, 10 * NS),
        "v(clk0)": clock(clk, 1.25 * NS),
        "i(vsup_pfd)": (None, lambda t: -1e-3 + 0 * t),
        "i(vsup_ring)": (None, lambda t: ring - 0.5e-3 * np.sin(2 * np.pi * FOUT * t)),
        "i(vsup_loads)": (None, lambda t: 0.5e-3 * np.sin(2 * np.pi * FOUT * t)),
    }
    return write_wrdata(path, columns, np.arange(0, END, 0.025 * NS))


def one_supply_record(path, current=-3e-3):
    return write_wrdata(path, {"i(vsup)": (None, lambda t: current + 0 * t)}, np.arange(0, 120 * NS, 0.1 * NS))


@pytest.fixture(scope="module")
def supplies_file(tmp_path_factory):
    return supplies_record(tmp_path_factory.mktemp("power") / "supplies.txt")


def test_power_command(supplies_file, tmp_path, capsys):
    one = one_supply_record(tmp_path / "open.txt")
    arguments = ["power", "--data", str(supplies_file), "--one-supply", str(one), "--before", "100e-9"] + POWER_ARGS
    assert main(arguments) == 0
    figures = figures_of(capsys.readouterr().out)
    assert list(figures) == ["power_pfd_mw", "power_ring_mw", "power_loads_mw", "power_mw", "power_fb_periods",
                             "power_offset_ppm", "power_lock_error_ps", "power_one_supply_mw",
                             "power_blocks_before_mw", "power_supply_difference_pct"]
    assert figures["power_pfd_mw"] == pytest.approx(1.8, rel=1e-4)
    assert figures["power_ring_mw"] == pytest.approx(3.6, rel=1e-3)
    assert abs(figures["power_loads_mw"]) < 1e-3
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-3)
    assert figures["power_fb_periods"] == 9
    assert figures["power_lock_error_ps"] == pytest.approx(12, abs=0.1)
    assert figures["power_one_supply_mw"] == pytest.approx(5.4, rel=1e-6)
    assert figures["power_supply_difference_pct"] < 0.1


def test_power_command_refuses_a_one_supply_record_that_differs(supplies_file, tmp_path, capsys):
    one = one_supply_record(tmp_path / "open.txt", current=-2e-3)
    assert main(["power", "--data", str(supplies_file), "--one-supply", str(one), "--before", "100e-9"]
                + POWER_ARGS) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "the blocks' supplies deliver 5.4 mW and the one supply" in output.err
    assert main(["power", "--data", str(supplies_file), "--one-supply", str(one)] + POWER_ARGS) == 1
    assert "--one-supply and --before go together" in capsys.readouterr().err


def test_power_command_refuses_a_reversed_supply(tmp_path, capsys):
    path = supplies_record(tmp_path / "supplies.txt", ring=0.5e-3)
    assert main(["power", "--data", str(path)] + POWER_ARGS) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "supply ring takes back 0.90" in output.err


def test_power_command_refuses_a_missing_column_or_block(supplies_file, capsys):
    assert main(["power", "--data", str(supplies_file), "--block", "pump=i(vsup_pump)"] + POWER_ARGS) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no column 'i(vsup_pump)'" in output.err
    arguments = ["power", "--data", str(supplies_file), "--fref", "100e6", "--fout", "800e6", "--vdd", "1.8"]
    assert main(arguments) == 1
    assert "no --block given" in capsys.readouterr().err
    assert main(arguments + ["--block", "ring"]) == 1
    assert "--block 'ring' is not NAME=COLUMN" in capsys.readouterr().err
    assert main(arguments + ["--block", "ring=i(vsup_ring)"] * 2) == 1
    assert "--block ring is given twice" in capsys.readouterr().err


def test_power_command_refuses_a_window_out_of_lock(tmp_path, capsys):
    path = supplies_record(tmp_path / "supplies.txt", drop=200)
    assert main(["power", "--data", str(path)] + POWER_ARGS) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "so the loop is not in lock" in output.err
