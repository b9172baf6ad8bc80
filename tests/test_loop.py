import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "loop.tcl"

# bands of a linear ring: f = top / (1 + 0.12 band) at 0.9 V, slope proportional to frequency
FAKE_RING = """
set vdd 1.8
proc fake_frequency {band vc} {
    set centre [expr {1200e6 / (1 + 0.12 * $band)}]
    return [expr {$centre * (1 + 0.2 * ($vc - 0.9))}]
}
proc fake_ring {name points lowest cycles} {
    set result [dict create]
    foreach point $points {
        lassign $point label band vc
        set frequency [fake_frequency $band $vc]
        dict set result $label [expr {$frequency < $lowest ? 0 : $frequency}]
    }
    return $result
}
"""


def tcl(body):
    script = f"set loop_procedures_only 1\nsource {{{SCRIPT}}}\n{body}\n"
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)


def values(result):
    assert result.returncode == 0, result.stderr
    return [float(word) for word in result.stdout.split()]


def test_log_figures_keeps_numbers_only():
    result = tcl(r"""
set text "f_band = 8.0e+08\nFIRST0 = -1\nbroken = nan\nwide = inf\nTotal analysis time (seconds) = 3\nclosing_fb          =   1.10300e-07"
set found [log_figures $text]
puts [lsort [dict keys $found]]
puts [dict get $found f_band]
""")
    assert result.returncode == 0, result.stderr
    keys, value = result.stdout.splitlines()
    assert keys.split() == ["closing_fb", "f_band", "first0"]
    assert float(value) == 8e8


def test_ring_frequency_from_edges():
    result = tcl(r"""
set log "first0 = 3.0e-09\nlast0 = 1.3e-08\nfirst1 = 3.1e-09\nlast1 = -1\nfirst2 = -1\nlast2 = -1"
set figures [log_figures $log]
puts "[ring_frequency $figures 0 8 test] [ring_frequency $figures 1 8 test] [ring_frequency $figures 2 8 test]"
""")
    assert values(result) == [pytest.approx(800e6), 0, 0]


def test_ring_frequency_without_its_lines_fails():
    result = tcl("ring_frequency [log_figures {first0 = 3e-9}] 0 8 {ring run scan}")
    assert result.returncode == 1
    assert "ring run scan: no 'last0 = number'" in result.stderr


def test_missing_figure_fails_with_its_name():
    result = tcl("need [log_figures {other = 1}] closing {open-loop run}")
    assert result.returncode == 1
    assert "open-loop run: no 'closing = number'" in result.stderr


def test_missing_rusage_line_fails():
    result = tcl("rusage_figure {Transient timepoints = 12} {Total analysis time \\(seconds\\)} {Total analysis time}")
    assert result.returncode == 1
    assert "no 'Total analysis time'" in result.stderr


@pytest.mark.parametrize("fout, band", [(800e6, 4), (760e6, 5), (640e6, 7), (1200e6, 0)])
def test_lock_point_picks_nearest_band_and_solves_vc(fout, band):
    result = tcl(FAKE_RING + f"""
set fout {fout}
lassign [find_lock_point fake_ring] band vc frequency kvco
puts "$band $vc $frequency $kvco [fake_frequency $band 0.9]"
""")
    found, vc, frequency, kvco, centre = values(result)
    assert found == band
    assert abs(frequency / fout - 1) < 1e-3
    assert vc == pytest.approx(0.9 + (fout / centre - 1) / 0.2, abs=0.01)
    assert kvco == pytest.approx(0.2 * centre, rel=1e-6)


def test_lock_point_nearest_from_both_sides():
    # band 3 runs at 882 MHz and band 4 at 811 MHz at 0.9 V
    below = tcl(FAKE_RING + "set fout 830e6\nputs [lindex [find_lock_point fake_ring] 0]")
    above = tcl(FAKE_RING + "set fout 860e6\nputs [lindex [find_lock_point fake_ring] 0]")
    assert values(below) == [4]
    assert values(above) == [3]


def test_lock_point_out_of_range_fails():
    result = tcl(FAKE_RING + "set fout 1400e6\nfind_lock_point fake_ring")
    assert result.returncode == 1
    assert "outside 0.3 to 1.5 V" in result.stderr


def test_lock_point_without_oscillation_fails():
    result = tcl("set vdd 1.8\nset fout 800e6\n"
                 "proc dead {name points lowest cycles} {\n"
                 "    set result {}\n"
                 "    foreach point $points { dict set result [lindex $point 0] 0 }\n"
                 "    return $result\n"
                 "}\nfind_lock_point dead")
    assert result.returncode == 1
    assert "no band oscillates" in result.stderr


@pytest.mark.parametrize("closing", [103.3e-9, 109.99e-9, 100.02e-9])
def test_reference_crosses_half_a_nanosecond_after_fb(closing):
    result = tcl(f"puts [closing_times {closing}]")
    opening, reference = values(result)
    assert opening == pytest.approx(closing - 5e-9, abs=1e-15)
    assert 0 <= reference < 10e-9
    # the reference ramp crosses half supply 25 ps into its 50 ps edge
    crossing = reference + 25e-12
    late = crossing + math.ceil((closing - crossing) / 10e-9) * 10e-9 - closing
    assert late == pytest.approx(0.5e-9, abs=1e-15)


@pytest.mark.parametrize("model, pump", [(0.55e-6, 0.2e-6), (0.2e-6, 0.55e-6)])
def test_run_length_takes_the_slower_constant_in_either_order(model, pump):
    assert values(tcl(f"puts [run_length {model} {pump}]")) == [pytest.approx(2.95e-6, abs=1e-15)]


def test_run_length_follows_a_slow_pump():
    assert values(tcl("puts [run_length 0.43e-6 0.74e-6]")) == [pytest.approx(3.9e-6, abs=1e-15)]


def test_run_over_the_cap_fails_before_running():
    assert tcl("check_run_length 3.9e-6 0.43e-6 0.74e-6").returncode == 0
    result = tcl("check_run_length [run_length 0.43e-6 1.2e-6] 0.43e-6 1.2e-6")
    assert result.returncode == 1
    assert "needs 6.200 us of closed loop (model 0.430 us, pump 1200.0 ns), more than 4 us" in result.stderr
    assert "split" in result.stderr and "not built" in result.stderr


def fake_piece(tmp_path, name, body):
    (tmp_path / "scripts").mkdir(exist_ok=True)
    (tmp_path / "scripts" / name).write_text(body)
    return f"set root {{{tmp_path}}}\nset folder {{{tmp_path}}}\nset includes {{}}\nset vdd 1.8\nset corner tt\nset trim 24\n"


def test_model_figures_are_empty_without_the_model(tmp_path):
    (tmp_path / "scripts").mkdir()
    result = tcl(f"set root {{{tmp_path}}}\nputs [dict size [model_figures]]")
    assert values(result) == [0]


def test_model_figures_give_the_trim_and_constant(tmp_path):
    setup = fake_piece(tmp_path, "model.tcl", "namespace eval model {}\n"
                       "proc model::run {folder includes vdd corner} {\n"
                       "    return [dict create tau_slow_us 0.43 trim_n8 27 folder $folder corner $corner]\n}\n")
    result = tcl(setup + "set found [model_figures]\nputs \"[dict get $found trim_n8] [dict get $found tau_slow_us]\"")
    assert values(result) == [27, 0.43]


@pytest.mark.parametrize("body, message", [
    ("return [dict create tau_slow_us 0.43 trim_n8 70]", "trim_n8 = 70 is not a code"),
    ("return [dict create tau_slow_us 0.43 trim_n8 -1]", "trim_n8 = -1 is not a code"),
    ("return [dict create tau_slow_us 0.43 trim_n8 2.5]", "trim_n8 = 2.5 is not a code"),
    ("return [dict create trim_n8 27]", "model: no numeric tau_slow_us"),
])
def test_model_figures_fail_on_a_broken_model(tmp_path, body, message):
    setup = fake_piece(tmp_path, "model.tcl", "namespace eval model {}\n"
                       f"proc model::run {{folder includes vdd corner}} {{\n    {body}\n}}\n")
    result = tcl(setup + "model_figures")
    assert result.returncode == 1
    assert message in result.stderr


def test_long_case_is_empty_without_the_charge_bench(tmp_path):
    (tmp_path / "scripts").mkdir()
    result = tcl(f"set root {{{tmp_path}}}\nputs [dict size [pump_long_case 0.9]]")
    assert values(result) == [0]


def test_long_case_runs_at_the_loop_trim_and_vc(tmp_path):
    setup = fake_piece(tmp_path, "charge.tcl", "namespace eval charge {}\n"
                       "proc charge::long_case {folder includes vdd vc trim} {\n"
                       "    return [dict create final_fc 0.12 tau_ns 150 icp_ua [expr {$trim + $vc}] settle_fc 0.01]\n}\n"
                       "if {[info exists ::charge_procedures_only]} return\nputs stray\n")
    result = tcl(setup + "set trim 27\nset long [pump_long_case 0.9]\nputs \"[dict get $long icp_ua] [dict get $long final_fc]\"")
    assert values(result) == [27.9, 0.12]


def test_long_case_failure_fails_the_loop(tmp_path):
    setup = fake_piece(tmp_path, "charge.tcl", "namespace eval charge {}\n"
                       "proc charge::long_case {folder includes vdd vc trim} {\n    error {needs 2000 cycles}\n}\n")
    result = tcl(setup + "pump_long_case 0.9")
    assert result.returncode == 1
    assert "charge long case: needs 2000 cycles" in result.stderr


def test_model_trim_written_as_a_float_is_a_code(tmp_path):
    setup = fake_piece(tmp_path, "model.tcl", "namespace eval model {}\n"
                       "proc model::run {folder includes vdd corner} {\n"
                       "    return [dict create tau_slow_us 0.43 trim_n8 27.0]\n}\n")
    result = tcl(setup + "puts [dict get [model_figures] trim_n8]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "27"


def test_model_that_cannot_be_fitted_leaves_the_loop_without_it(tmp_path):
    setup = fake_piece(tmp_path, "model.tcl", "namespace eval model {}\n"
                       "proc model::run {folder includes vdd corner} {\n    error {no charge bench}\n}\n")
    result = tcl(setup + "puts [dict size [model_figures]]")
    assert values(result) == [0]
    assert "model: no charge bench" in result.stderr
