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
