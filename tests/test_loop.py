import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from model.calibration import cal_numerator

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "loop.tcl"

# bands of a linear ring: f = top / (1 + 0.12 band) at 0.9 V, slope proportional to frequency
FAKE_RING = """
set vdd 1.8
proc fake_frequency {band vc} {
    set centre [expr {1200e6 / (1 + 0.12 * $band)}]
    return [expr {$centre * (1 + 0.2 * ($vc - 0.9))}]
}
proc fake_ring {name points lowest cycles {settle {}}} {
    global decks timing
    lappend decks [file tail $name] [llength $points]
    lappend timing [file tail $name]:$cycles:$settle
    set result [dict create]
    foreach point $points {
        lassign $point label band vc floor
        if {$floor eq ""} {
            set floor $lowest
        }
        set frequency [fake_frequency $band $vc]
        dict set result $label [expr {$frequency < $floor ? 0 : $frequency}]
    }
    return $result
}
"""


def tcl(body):
    script = f"set loop_procedures_only 1\nsource {{{SCRIPT}}}\n{body}\n"
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT)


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
puts "[ring_frequency [log_figures "first = 3.0e-09\nlast = 1.3e-08"] 8 test]\
 [ring_frequency [log_figures "first = 3.1e-09\nlast = -1"] 8 test]\
 [ring_frequency [log_figures "first = -1\nlast = -1"] 8 test]\
 [ring_frequency [log_figures "first = 1.3e-08\nlast = 3.0e-09"] 8 test]"
""")
    assert values(result) == [pytest.approx(800e6), 0, 0, 0]


def test_ring_frequency_without_its_lines_fails():
    result = tcl("ring_frequency [log_figures {first = 3e-9}] 8 {ring run scan}")
    assert result.returncode == 1
    assert "ring run scan: no 'last = number'" in result.stderr


def test_missing_figure_fails_with_its_name():
    result = tcl("need [log_figures {other = 1}] closing {open-loop run}")
    assert result.returncode == 1
    assert "open-loop run: no 'closing = number'" in result.stderr


def test_missing_rusage_line_fails():
    result = tcl("rusage_figure {Transient timepoints = 12} {Total analysis time \\(seconds\\)} {Total analysis time}")
    assert result.returncode == 1
    assert "no 'Total analysis time'" in result.stderr


def lock_points(tmp_path, ratios, ring="fake_ring", folder="lock"):
    result = tcl(FAKE_RING + f"set found [find_lock_points {{{tmp_path / folder}}} {{{' '.join(map(str, ratios))}}} {ring}]\n"
                 "dict for {ratio lock} $found {\n    puts \"$ratio $lock\"\n}\nputs \"decks $decks\"")
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "decks":
            found["decks"] = dict(zip(words[1::2], map(int, words[2::2])))
        else:
            found[int(words[0])] = {name: float(value) for name, value in zip(words[1::2], words[2::2])}
    return found


def point_rows(path):
    return [tuple(float(word) for word in row.split()) for row in path.read_text().splitlines() if row]


# band 4 runs at 810.8 MHz at 0.9 V; the chord from 767.0 to 854.6 MHz counts 1963 and
# 2187 in 2048 cycles, so the trim is (CAL_NUMERATOR + 112) // 224 - 16
FAKE_TRIM = (cal_numerator() + 112) // 224 - 16


def test_lock_point_follows_the_logic_at_n8(tmp_path):
    assert 0 < FAKE_TRIM < 63
    found = lock_points(tmp_path, [8])[8]
    assert found["band"] == 4
    assert found["difference"] == 224
    assert found["trim"] == FAKE_TRIM
    assert found["cal_fail"] == 0
    assert abs(found["frequency"] / 800e6 - 1) < 1e-3
    assert found["vc"] == pytest.approx(0.9 + (800 / 810.8108 - 1) / 0.2, abs=0.005)
    assert found["kvco"] == pytest.approx(0.2 * 810.8108e6, rel=1e-6)
    rows = point_rows(tmp_path / "lock" / "points.txt")
    # the search ran bands 8, 4, 6 and 5, the chord two more, the secant one on the straight
    # fake ring and the slope two
    assert [row[0] for row in rows] == [8, 4, 6, 5, 4, 4, 4, 4, 4]
    assert rows[4][1:] == pytest.approx((0.63, 1200e6 / 1.48 * (1 - 0.2 * 0.27)))
    assert rows[7][1] == pytest.approx(found["vc"] - 0.02)
    assert rows[8][1] == pytest.approx(found["vc"] + 0.02)


def test_lock_point_without_the_slope_runs_no_slope_decks(tmp_path):
    result = tcl(FAKE_RING + f"set found [dict get [find_lock_points {{{tmp_path / 'lock'}}} 8 fake_ring 0] 8]\n"
                 "puts $found\nputs $decks")
    assert result.returncode == 0, result.stderr
    found, decks = result.stdout.splitlines()
    found = dict(zip(found.split()[::2], found.split()[1::2]))
    assert "kvco" not in found and found["band"] == "4" and found["trim"] == str(FAKE_TRIM)
    assert "kvco" not in decks.split()
    # the same lock point as with the slope runs
    assert float(found["vc"]) == pytest.approx(lock_points(tmp_path, [8], folder="slope")[8]["vc"], rel=1e-9)
    assert [row[0] for row in point_rows(tmp_path / "lock" / "points.txt")] == [8, 4, 6, 5, 4, 4, 4]


# at N = 5 the count keeps band 11 (517.2 MHz) and then takes band 12 (491.8 MHz), whose
# 256-cycle count of 251 is nearer 256 than band 11's 264
def test_lock_point_takes_the_nearer_neighbour_at_n5(tmp_path):
    found = lock_points(tmp_path, [5])[5]
    assert found["band"] == 12
    assert abs(found["frequency"] / 500e6 - 1) < 1e-3
    assert found["vc"] > 0.9


def test_lock_points_of_every_n_share_their_runs(tmp_path):
    together = lock_points(tmp_path, [5, 6, 7, 8], folder="all")
    for ratio in (5, 6, 7, 8):
        alone = lock_points(tmp_path, [ratio], folder=f"n{ratio}")[ratio]
        assert together[ratio] == pytest.approx(alone, rel=1e-9)
    rows = point_rows(tmp_path / "all" / "points.txt")
    survey = [row[0] for row in rows if row[1] == 0.9]
    # every band at half supply is run once, and band 8 opens every search in one deck
    assert len(survey) == len(set(survey))
    decks = together["decks"]
    assert decks["band8"] == 1
    assert sum(count for name, count in decks.items() if name.startswith("band")) == len(survey)
    bands = {together[ratio]["band"] for ratio in (5, 6, 7, 8)}
    assert decks["chord"] == 2 * len(bands)
    assert decks["secant1"] == 4
    assert decks["kvco"] == 8


def search_on(tmp_path, frequency):
    """the search at N = 8 on the fake ring with another body of fake_frequency"""
    return tcl(FAKE_RING + f"proc fake_frequency {{band vc}} {{\n{frequency}\n}}\n"
               f"puts [dict get [find_lock_points {{{tmp_path / 'lock'}}} 8 fake_ring] 8]")


def test_band_out_of_order_fails(tmp_path):
    # band 4 below band 8 (612.2 MHz at 0.9 V) is out of order, and its run waits for 0.95 of band 8 alone
    result = search_on(tmp_path, "return [expr {$band == 4 ? 500e6 : 1200e6 / (1 + 0.12 * $band) * (1 + 0.2 * ($vc - 0.9))}]")
    assert result.returncode == 1
    assert "band 4 runs below 582 MHz at vc = 0.900 V, slower than 0.95 of band 8" in result.stderr


def test_chord_keeps_the_settled_runs_when_the_others_are_short(tmp_path):
    result = tcl(FAKE_RING + "set ring_settle 2e-9\nset ring_cycles 4\n"
                 f"find_lock_points {{{tmp_path / 'lock'}}} 8 fake_ring\nputs $timing")
    assert result.returncode == 0, result.stderr
    runs = dict(word.split(":", 1) for word in result.stdout.split())
    # the chord at the loop bench's 20 ns and eight cycles, the rest at the deck's defaults and four
    assert runs["chord"] == "8:20e-9"
    assert runs["band8"] == "4:" and runs["secant1"] == "4:" and runs["kvco"] == "4:"


def test_short_chord_run_fails(tmp_path):
    # a ring whose frequency falls by 30% from half supply to 0.35 vdd stops the chord run
    result = search_on(tmp_path, "return [expr {1200e6 / (1 + 0.12 * $band) * (1 + ($vc < 0.7 ? -0.3 : 0.2 * ($vc - 0.9)))}]")
    assert result.returncode == 1
    assert "band 4 runs below 649 MHz at vc = 0.630 V" in result.stderr


def test_secant_past_the_range_runs_at_its_end(tmp_path):
    # below 0.9 V band 4 falls as 810.8 MHz (1 - 0.06 (0.9 - vc)^2): the line through 0.63 and 0.9 V
    # reaches 800 MHz at 0.08 V, below the range, while 800 MHz lies at 0.43 V
    result = search_on(tmp_path, "set top [expr {1200e6 / (1 + 0.12 * $band)}]\n"
                                 "return [expr {$top * ($vc > 0.9 ? 1 + 0.2 * ($vc - 0.9) : 1 - 0.06 * (0.9 - $vc) ** 2)}]")
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    lock = dict(zip(words[::2], map(float, words[1::2])))
    assert lock["band"] == 4
    # within 0.1% of 800 MHz on a slope of 46 MHz/V there
    assert lock["vc"] == pytest.approx(0.9 - math.sqrt((1 - 800 / 810.8108) / 0.06), abs=0.018)
    assert abs(lock["frequency"] / 800e6 - 1) < 1e-3
    assert (4, 0.3) in [row[:2] for row in point_rows(tmp_path / "lock" / "points.txt")]


def test_lock_point_out_of_range_fails(tmp_path):
    # a ring that hardly tunes: band 4 would need vc = -0.43 V
    result = tcl(FAKE_RING + "proc flat_ring {name points lowest cycles {settle {}}} {\n"
                 "    set result [dict create]\n"
                 "    foreach point $points {\n"
                 "        lassign $point label band vc\n"
                 "        dict set result $label [expr {1200e6 / (1 + 0.12 * $band) * (1 + 0.01 * ($vc - 0.9))}]\n"
                 "    }\n"
                 "    return $result\n"
                 f"}}\nfind_lock_points {{{tmp_path / 'lock'}}} 8 flat_ring")
    assert result.returncode == 1
    assert "outside 0.3 to 1.5 V" in result.stderr


def test_lock_point_without_oscillation_fails(tmp_path):
    result = tcl("set vdd 1.8\n"
                 "proc dead {name points lowest cycles {settle {}}} {\n"
                 "    set result {}\n"
                 "    foreach point $points { dict set result [lindex $point 0] 0 }\n"
                 "    return $result\n"
                 f"}}\nfind_lock_points {{{tmp_path / 'lock'}}} 8 dead")
    assert result.returncode == 1
    assert "no band oscillates" in result.stderr


# the fake ring on a supply of its own: every frequency goes as vdd, and each deck records the
# supply its includes end with
SUPPLY_RING = FAKE_RING + """
set includes {* corner}
proc supply_ring {name points lowest cycles {settle {}}} {
    global vdd includes supplies
    set last [string map {{ } _} [lindex [split $includes \\n] end]]
    lappend supplies "[file tail [file dirname $name]]/[file tail $name]|$last|$settle"
    set result [dict create]
    foreach point $points {
        lassign $point label band vc floor
        if {$floor eq ""} {
            set floor $lowest
        }
        set frequency [expr {[fake_frequency $band $vc] * $vdd / 1.8}]
        dict set result $label [expr {$frequency < $floor ? 0 : $frequency}]
    }
    return $result
}
"""


def supply_run(tmp_path, ring="supply_ring", extra=""):
    return tcl(SUPPLY_RING + extra + f"set tables [supply_points {{{tmp_path / 'supply'}}} {{1.71 1.8 1.89}} {ring}]\n"
               "puts $tables\nputs \"$vdd $includes\"\nputs $supplies")


def test_supply_points_search_and_hold_at_every_supply(tmp_path):
    result = supply_run(tmp_path)
    assert result.returncode == 0, result.stderr
    tables, restored, decks = result.stdout.splitlines()
    tables = dict(zip(tables.split()[::2], tables.split()[1::2]))
    assert sorted(tables) == ["1.71", "1.8", "1.89"]
    # the corner's supply and includes come back
    assert restored == "1.8 * corner"
    runs = [word.split("|") for word in decks.split()]
    bands = {}
    for supply, path in tables.items():
        rows = point_rows(Path(path))
        assert Path(path) == tmp_path / "supply" / f"v{round(float(supply) * 1000)}" / "points.txt"
        survey = [row for row in rows if row[1] == pytest.approx(0.5 * float(supply))]
        # the survey's frequencies go as the supply
        for band, vc, frequency in survey:
            assert frequency == pytest.approx(1200e6 / (1 + 0.12 * band) * (1 + 0.2 * (vc - 0.9)) * float(supply) / 1.8)
        bands[supply] = {row[0] for row in rows if row[1] in (0.3, 1.5)}
    # every band held is run at both ends at every supply
    assert bands["1.71"] == bands["1.8"] == bands["1.89"]
    assert len(bands["1.8"]) >= 3
    # each supply's decks carry its own supply, those at the corner's own supply the corner's
    # includes alone, as the model bench's do, and only the held ends settle for 20 ns
    for run, last, settle in runs:
        folder, deck = run.split("/")
        assert last == ("*_corner" if folder == "v1800" else f".param_vdd={float(folder[1:]) / 1000:g}")
        assert float(settle or 0) == (20e-9 if deck.startswith("range") else 0)
    assert sorted(run for run, last, settle in runs if "/range" in run) == [
        f"v{millivolts}/range_{end}" for millivolts in (1710, 1800, 1890) for end in ("high", "low")]


def test_supply_points_fail_when_a_held_band_stops(tmp_path):
    # band 4 stops at 0.3 V on 1.89 V
    extra = ("proc stopping_ring {name points lowest cycles {settle {}}} {\n"
             "    global vdd\n"
             "    set result [supply_ring $name $points $lowest $cycles $settle]\n"
             "    foreach point $points {\n"
             "        lassign $point label band vc\n"
             "        if {$band == 4 && $vc == 0.3 && $vdd == 1.89} { dict set result $label 0 }\n"
             "    }\n"
             "    return $result\n"
             "}\n")
    result = supply_run(tmp_path, "stopping_ring", extra)
    assert result.returncode == 1
    assert "band 4 runs below" in result.stderr and "at vc = 0.3 V on 1.890 V" in result.stderr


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


def test_run_over_the_cap_takes_the_split():
    assert values(tcl("puts [llength [split_reasons 3.9e-6 0.43e-6 0.74e-6 1000 2000]]")) == [0]
    result = tcl("puts [split_reasons [run_length 0.43e-6 1.2e-6] 0.43e-6 1.2e-6 1000 2000]")
    assert result.returncode == 0, result.stderr
    assert "needs 6.200 us of closed loop (model 0.430 us, pump 1200.0 ns), more than 4 us" in result.stdout


def test_point_budget_is_30_minutes_on_the_slowest_machine():
    # 1800 s at 2.2 times 9.83 ms a point at ss, and 11.55 ms at ff
    assert values(tcl("puts [point_budget ss]")) == [83233]
    assert values(tcl("puts [point_budget ff]")) == [70838]


def test_point_budget_of_an_unknown_corner_fails():
    result = tcl("point_budget hot")
    assert result.returncode == 1
    assert "no recorded CPU a time point for corner hot" in result.stderr


def test_expected_points_scale_with_the_run():
    # 9,000 points in 112.5 ns of open loop, a run to 3.2 us
    assert values(tcl("puts [expected_points 9000 112.5e-9 3.2e-6]")) == [256000]
    assert values(tcl("puts [expected_points 9000 225e-9 3.2e-6]")) == [128000]


@pytest.mark.parametrize("points, simulated", [(0, 112.5e-9), (9000, 0)])
def test_expected_points_without_an_open_run_fail(points, simulated):
    result = tcl(f"expected_points {points} {simulated} 3.2e-6")
    assert result.returncode == 1
    assert "no time points" in result.stderr


@pytest.mark.parametrize("expected, budget, split", [(83000, 83233, False), (83233, 83000, True)])
def test_point_budget_decides_before_running(expected, budget, split):
    result = tcl(f"puts [split_reasons 3e-6 0.5e-6 0.02e-6 {expected} {budget}]")
    assert result.returncode == 0, result.stderr
    assert (f"would take {expected} time points, more than the {budget}" in result.stdout) == split
    assert ("2.2 times slower" in result.stdout) == split


# the split

def test_settling_run_ends_after_a_reference_edge():
    # reference edges at 0.711 ns and every 10 ns; the run must reach 105.236 ns + 3.110005 us
    assert values(tcl("puts [split_stop 0.711e-9 105.236e-9 3.110005e-6]")) == [pytest.approx(3216.711e-9, abs=1e-15)]
    # an edge exactly at the end of the run is taken
    assert values(tcl("puts [split_stop 0.711e-9 0 3210.711e-9]")) == [pytest.approx(3216.711e-9, abs=1e-15)]


@pytest.mark.parametrize("last_fb, delay", [(3210.73e-9, 4.019e-9), (3208.0e-9, 1.289e-9)])
def test_fb_delay_from_the_last_fb_edge(last_fb, delay):
    assert values(tcl(f"puts [fb_delay {last_fb} 3216.711e-9]")) == [pytest.approx(delay, abs=1e-15)]


@pytest.mark.parametrize("last_fb", [3206.0e-9, 3216.8e-9])
def test_fb_delay_outside_a_period_fails(last_fb):
    result = tcl(f"fb_delay {last_fb} 3216.711e-9")
    assert result.returncode == 1
    assert "not within one reference period" in result.stderr


SETTLED = """* Intermediate Transient Solution
* Circuit: settling
* Recorded at simulation time: 3.216711e-06
.ic v(ref) = 1.25e-05
.ic v(xpll.vc) = 1.0279
.ic v(xpll.xfilter.zero) = 1.0281
.ic v(xpll.xpump.vgp) = 0.91
.ic v(xpll.xbias.tap) = 0.7
.ic v(xpll.ibias) = 0.4
.ic v(xpll.xclockgen.phase) = 0.003
.ic v(fb) = 0.0
.ic v(clk0) = 1.62
"""
PREPARED = """* Intermediate Transient Solution
* Circuit: prepared
.ic v(vc) = 1.0279
.ic v(xclockgen.xring.ph0) = 1.1
.ic v(xbias.tap) = 0.69
.ic v(ibias) = 0.62
.ic v(fb) = 1.62
.ic v(clk0) = 0.01
.ic v(xreference) = 0.5
"""


def split_files(tmp_path, settled=SETTLED, prepared=PREPARED):
    (tmp_path / "settled.ic").write_text(settled)
    (tmp_path / "prepared.ic").write_text(prepared)
    return (f"set start [split_start [node_voltages {{{tmp_path / 'settled.ic'}}}] "
            f"[node_voltages {{{tmp_path / 'prepared.ic'}}}]]\nputs $start")


def test_split_start_takes_the_ring_from_the_prepared_run(tmp_path):
    result = tcl(split_files(tmp_path))
    assert result.returncode == 0, result.stderr
    found = dict(line[len(".ic v("):].split(")=") for line in result.stdout.splitlines())
    assert found == {
        # the clock generator, its bias, ibias and the outputs from the prepared ring
        "xpll.xclockgen.xring.ph0": "1.1", "xpll.xbias.tap": "0.69", "xpll.ibias": "0.62", "fb": "1.62",
        "clk0": "0.01",
        # the rest from the settling run, without its behavioural clock generator
        "ref": "1.25e-05", "xpll.vc": "1.0279", "xpll.xfilter.zero": "1.0281", "xpll.xpump.vgp": "0.91"}


@pytest.mark.parametrize("settled, prepared, message", [
    (SETTLED.replace(".ic v(xpll.vc) = 1.0279\n", ""), PREPARED, "settling run: no node voltage of xpll.vc"),
    (SETTLED, PREPARED.replace(".ic v(ibias) = 0.62\n", ""), "prepared ring: no node voltage of xpll.ibias"),
    (SETTLED, PREPARED.replace("1.62", "high"), "not a '.ic v(node) = value' line"),
    (SETTLED, "* Intermediate Transient Solution\n", "no node voltages"),
])
def test_split_start_refuses_a_missing_or_garbled_node(tmp_path, settled, prepared, message):
    result = tcl(split_files(tmp_path, settled, prepared))
    assert result.returncode == 1
    assert message in result.stderr


def test_split_start_needs_both_files(tmp_path):
    result = tcl(f"node_voltages {{{tmp_path / 'none.ic'}}}")
    assert result.returncode == 1
    assert "no node voltages" in result.stderr


def test_missing_nodes_of_the_loop_fail():
    log = "Warning : IC on non-existent node - resetsource, ignored\n"
    assert tcl(f"missing_nodes {{{log}}} cycles").returncode == 0
    result = tcl(f"missing_nodes {{{log}Warning : IC on non-existent node - xpll.xpump.vgp, ignored}} cycles")
    assert result.returncode == 1
    assert "names node xpll.xpump.vgp, which its deck lacks" in result.stderr


def test_cycles_deck_starts_in_lock():
    result = tcl("""set band 5
set trim 24
puts [loop_bench {"" bowfin_pll} 5 1.03 4.5e-9 "" 104e-9 "rusage all" ".ic v(xpll.vc)=1.0279"]""")
    assert result.returncode == 0, result.stderr
    deck = result.stdout
    assert "venable enablesource 0 {vdd}" in deck
    assert "rrst_b rst_b high 1k" in deck and "vrst_b" not in deck
    assert "ikick" not in deck
    assert ".ic v(xpll.vc)=1.0279" in deck and "xfilter.zero" not in deck
    assert "pulse(0 {vdd} 4.5e-09 5e-11 5e-11" in deck


@pytest.mark.parametrize("charge, icp, offset", [(0.653, 61.2, 10.67), (-0.653, 61.2, -10.67), (0.653, 30.6, 21.34)])
def test_charge_offset_is_charge_over_icp(charge, icp, offset):
    assert values(tcl(f"puts [charge_offset_ps {charge} {icp}]")) == [pytest.approx(offset, abs=0.01)]


def test_charge_offset_without_current_fails():
    result = tcl("charge_offset_ps 0.653 0")
    assert result.returncode == 1
    assert "not positive" in result.stderr


def test_model_figures_give_the_constant_and_current(tmp_path):
    result = tcl(f"set folder {{{tmp_path}}}\nset includes {{}}\nset corner tt\nset vdd 1.8\n"
                 "namespace eval model {}\n"
                 "proc model::at_lock {folder includes vdd corner ratio lock options} {\n"
                 "    return [dict create tau_slow_us 0.43 icp_ua [expr {2 * [dict get $lock trim]}]]\n}\n"
                 "set found [model_figures {trim 24 vc 0.9}]\n"
                 "puts \"[dict get $found tau_slow_us] [dict get $found icp_ua]\"")
    assert values(result) == [0.43, 48]


@pytest.mark.parametrize("body, message", [
    ("error {ngspice failed on filter/run.sp}", "model stage: ngspice failed on filter/run.sp"),
    ("return [dict create icp_ua 48]", "model stage: no numeric tau_slow_us"),
])
def test_failed_model_stage_fails_the_loop(tmp_path, body, message):
    result = tcl(f"set folder {{{tmp_path}}}\nset includes {{}}\nset corner tt\nset vdd 1.8\n"
                 "namespace eval model {}\n"
                 f"proc model::at_lock {{folder includes vdd corner ratio lock options}} {{\n    {body}\n}}\n"
                 "model_figures {trim 24 vc 0.9}\nputs carried_on")
    assert result.returncode == 1
    assert "carried_on" not in result.stdout
    assert message in result.stderr


def test_failed_model_stage_names_its_logs(tmp_path):
    result = tcl(f"set folder {{{tmp_path}}}\nset includes {{}}\nset corner tt\nset vdd 1.8\n"
                 "proc model::at_lock {folder includes vdd corner ratio lock options} {\n    error {no filter}\n}\n"
                 "model_figures {trim 24 vc 0.9}")
    assert result.returncode == 1
    assert f"logs in {tmp_path / 'model'}" in result.stderr


def test_long_case_runs_at_the_loop_trim_and_vc(tmp_path):
    result = tcl(f"set folder {{{tmp_path}}}\nset includes {{}}\nset vdd 1.8\n"
                 "namespace eval charge {}\n"
                 "proc charge::long_case {folder includes vdd vc trim} {\n"
                 "    return [dict create final_fc 0.12 tau_ns 150 icp_ua [expr {$trim + $vc}] settle_fc 0.01 cvc_f 1e-12]\n}\n"
                 "set long [pump_long_case 0.9 27]\nputs \"[dict get $long icp_ua] [dict get $long final_fc]\"")
    assert values(result) == [27.9, 0.12]


def test_long_case_without_the_capacitance_at_vc_fails(tmp_path):
    result = tcl(f"set folder {{{tmp_path}}}\nset includes {{}}\nset vdd 1.8\n"
                 "namespace eval charge {}\n"
                 "proc charge::long_case {folder includes vdd vc trim} {\n"
                 "    return [dict create final_fc 0.12 tau_ns 150 icp_ua 50 settle_fc 0.01]\n}\n"
                 "pump_long_case 0.9 27")
    assert result.returncode == 1
    assert "charge long case: no numeric cvc_f" in result.stderr


# the ring's lag: the deck and the fit's figure, with ngspice and the model stubbed
LAG_STUBS = """
set vdd 1.8
proc simulate {name title body {allowed {}}} {
    global folder
    file mkdir [file join $folder $name]
    set handle [open [file join $folder $name run.sp] w]
    puts -nonewline $handle $body
    close $handle
    return ""
}
"""


# 20 mV below vc until the step, 20 mV above it from 50 ps later: the loop bench's 50 ns before the
# step and 100 ns after it, or the model bench's 25 and 75 ns
@pytest.mark.parametrize("timing, settle, stepped, stop", [
    ("", "5e-08", "5.005e-08", "1.5e-07"),
    (" $model::lag_settle $model::lag_window", "2.5e-08", "2.505e-08", "1e-07"),
])
def test_ring_lag_steps_vc_across_the_lock_point(tmp_path, timing, settle, stepped, stop):
    result = tcl(f"set folder {{{tmp_path}}}\n" + LAG_STUBS +
                 "proc model_command {args} {\n"
                 "    global seen\n    set seen $args\n    return [dict create ring_tau_ns 9.5]\n}\n"
                 f"puts [ring_lag lag 6 0.9{timing}]\nputs $seen")
    assert result.returncode == 0, result.stderr
    tau, arguments = result.stdout.splitlines()
    assert float(tau) == 9.5
    assert arguments.split() == ["lag", "--data", str(tmp_path / "lag" / "step.txt"), "--step", settle, "--vdd", "1.8"]
    deck = (tmp_path / "lag" / "run.sp").read_text()
    assert f"vcontrol vc 0 pwl(0 0.88 {settle} 0.88 {stepped} 0.92)" in deck
    # band 6: bits 1 and 2 high
    assert "rband0 band0 0 1k" in deck and "rband1 band1 high 1k" in deck
    assert "rband2 band2 high 1k" in deck and "rband3 band3 0 1k" in deck
    assert f".tran 1.25e-11 {stop} 0 1.25e-11" in deck
    assert "wrdata step.txt v(clk0)" in deck


def test_ring_lag_without_a_fit_fails(tmp_path):
    result = tcl(f"set folder {{{tmp_path}}}\n" + LAG_STUBS +
                 "namespace eval model {}\n"
                 "proc model::python {args} {\n    error {python3 -m model lag failed: 3 ring edges after the step}\n}\n"
                 "ring_lag lag 6 0.9\nputs carried_on")
    assert result.returncode == 1
    assert "carried_on" not in result.stdout
    assert "3 ring edges after the step" in result.stderr


def test_ring_deck_keeps_the_forced_points(tmp_path):
    # the frequency runs hold vc with a dc source that alter moves, and each point is a deck of its
    # own that runs for its own floor
    result = tcl(f"set folder {{{tmp_path}}}\n" + LAG_STUBS +
                 "proc log_figures {text} {\n    return [dict create first 1e-8 last 2e-8]\n}\n"
                 "set ring_settle 5e-9\nputs [ring_points scan {{f 3 0.9 400e6} {g 12 0.63}} 300e6 8]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["f", "800000000.0", "g", "800000000.0"]
    first = (tmp_path / "scan" / "f" / "run.sp").read_text()
    second = (tmp_path / "scan" / "g" / "run.sp").read_text()
    for deck in (first, second):
        assert "vcontrol vc 0 0\n" in deck
        assert "ikick xclockgen.ph0 xclockgen.ph4" in deck
        assert deck.count("tran 1.25e-11") == 1
    assert "alter vcontrol dc = 0.9\n" in first and "alter vband0 dc = 1.8\nalter vband1 dc = 1.8\n" in first
    assert "alter vcontrol dc = 0.63\n" in second and "alter vband2 dc = 1.8\nalter vband3 dc = 1.8\n" in second
    # 5 ns of settling, then ten and a half cycles at 400 MHz, and at the deck's 300 MHz
    assert "tran 1.25e-11 3.125e-08 0 1.25e-11" in first
    assert "tran 1.25e-11 4e-08 0 1.25e-11" in second
    assert "meas tran first when v(clk0)=0.9 rise=2 td=5e-09" in second
    assert "meas tran last when v(clk0)=0.9 rise=10 td=5e-09" in second


# the model stages' lock table and pump trims, with the benches stubbed

MODEL_LOCKS = "5 {band 15 vc 0.81 frequency 5.0e8 kvco 1.4e8 trim 13 cal_fail 0 difference 210} " \
              "8 {band 7 vc 1.031 frequency 8.001e8 kvco 1.8e8 trim 17 cal_fail 1 difference 190} " \
              "6 {band 12 vc 1.01 frequency 6.0e8 kvco 1.5e8 trim 13 cal_fail 0 difference 205}"


def test_lock_table_rows(tmp_path):
    result = tcl(f"model::write_locks {{{tmp_path}}} {{{MODEL_LOCKS}}}")
    assert result.returncode == 0, result.stderr
    rows = (tmp_path / "locks.txt").read_text().splitlines()
    assert rows[0].startswith("# ratio band trim cal_fail difference vc")
    assert rows[1:] == ["5 15 13 0 210 0.81 500000000 140000000", "8 7 17 1 190 1.031 800100000 180000000",
                        "6 12 13 0 205 1.01 600000000 150000000"]


def test_pump_runs_at_every_lock_point_and_the_filter_at_n8(tmp_path):
    result = tcl("proc model::simulate {folder name includes title body} {\n"
                 "    file mkdir [file join $folder $name]\n"
                 "    model::write [file join $folder $name run.sp] $body\n}\n"
                 "proc model::filter {folder includes vc} {\n    puts \"filter $vc\"\n}\n"
                 f"model::loop_parts {{{tmp_path}}} {{}} {{{MODEL_LOCKS}}}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["filter 1.031"]
    deck = (tmp_path / "pump" / "run.sp").read_text()
    # N = 5 at trim 13, 001101 in binary, and vc 0.81 V, with UP alone and then DN alone
    block = deck[deck.index("alter vtrim0"):deck.index("print dn_n5")]
    assert [line for line in block.splitlines() if line.startswith("alter vtrim")] == [
        "alter vtrim0 dc = $&vhigh", "alter vtrim1 dc = 0", "alter vtrim2 dc = $&vhigh", "alter vtrim3 dc = $&vhigh",
        "alter vtrim4 dc = 0", "alter vtrim5 dc = 0"]
    assert "alter vc dc = 0.81\necho vc_n5 = 0.81\n" in block
    assert "alter vupset dc = $&vhigh\nalter vdnset dc = 0\nop\nlet up_n5 = i(vc)\n" in block
    assert "alter vupset dc = 0\nalter vdnset dc = $&vhigh\nop\nlet dn_n5 = -i(vc)\n" in block
    assert "echo vc_n8 = 1.031" in deck and "echo vc_n6 = 1.01" in deck


def test_model_report_passes_comments_and_refuses_a_figure_twice():
    result = tcl("model_report \"# a note\\nbw_min_mhz = 3.9\"\nmodel_report \"jitter_ps = 10.5\\nbw_min_mhz = 4\"\nputs carried_on")
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["# a note", "bw_min_mhz = 3.9", "jitter_ps = 10.5"]
    assert "bw_min_mhz is printed by both parts" in result.stderr


def test_long_case_failure_fails_the_loop(tmp_path):
    result = tcl(f"set folder {{{tmp_path}}}\nset includes {{}}\nset vdd 1.8\n"
                 "namespace eval charge {}\n"
                 "proc charge::long_case {folder includes vdd vc trim} {\n    error {needs 2000 cycles}\n}\n"
                 "pump_long_case 0.9 24")
    assert result.returncode == 1
    assert "charge long case: needs 2000 cycles" in result.stderr


# the whole bench on an empty netlist: the first stage that simulates stops it, and names its log

def bench_environment(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return {"PATH": os.environ["PATH"], "HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


@pytest.mark.parametrize("arguments, stage, log", [
    ([], "ngspice failed on", "lock/band8/f8/run.log"),
    (["--stage", "gain"], "ngspice failed on", "gain/lock/band8/f8/run.log"),
    (["--stage", "noise"], "ngspice failed on", "noise/lock/band8/f8/run.log"),
    (["--stage", "model"], "ngspice failed on", "model/lock/band8/f8/run.log"),
    (["--stage", "curves"], "curves stage: ngspice failed on", "curves/run.log"),
])
def test_bench_stops_at_a_failed_stage(tmp_path, arguments, stage, log):
    (tmp_path / "run").mkdir()
    result = subprocess.run(["tclsh", str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                            env=bench_environment(tmp_path))
    assert result.returncode == 1
    assert stage in result.stderr
    assert str(tmp_path / "run" / log) in result.stderr
    assert "agreement_pct" not in result.stdout


# CPU of finished children: a child that spins until its own CPU time reaches 0.6 s
def test_child_seconds_counts_a_finished_child():
    spin = "import os\nwhile sum(os.times()[:2]) < 0.6: pass"
    result = tcl(f"set before [spice::child_seconds]\nexec python3 -c {{{spin}}}\n"
                 "puts [expr {[spice::child_seconds] - $before}]")
    spent, = values(result)
    assert 0.55 <= spent <= 0.9


# the model at the lock point sweeps the pump only at the two trims around the loop's
@pytest.mark.parametrize("trim, swept", [(35, [32, 48]), (24, [16, 24]), (0, [0, 8]), (63, [48, 63]), (17, [16, 24])])
def test_pump_sweeps_bracket_the_trim(trim, swept):
    assert values(tcl(f"puts [model::bracket {trim}]")) == swept


@pytest.mark.parametrize("trim", [64, -1])
def test_pump_sweeps_outside_the_trims_fail(trim):
    result = tcl(f"puts [catch {{model::bracket {trim}}} message]\nputs $message")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["1", f"trim {trim} lies outside the pump's swept trims 0 to 63"]


def test_model_at_lock_sweeps_and_reads_the_bracketing_trims(tmp_path):
    result = tcl("proc model::simulate {folder name includes title body} {\n"
                 "    file mkdir [file join $folder $name]\n"
                 "    set handle [open [file join $folder $name run.sp] w]\n"
                 "    puts -nonewline $handle $body\n    close $handle\n}\n"
                 "proc model::python {args} {\n    global seen\n    set seen $args\n    return {icp_ua = 61.2}\n}\n"
                 f"set found [model::at_lock {{{tmp_path}}} {{}} 1.71 ss 8 {{band 0 trim 35 vc 1.03 kvco 118e6}}]\n"
                 "puts [dict get $found icp_ua]\nputs $seen")
    assert result.returncode == 0, result.stderr
    icp, arguments = result.stdout.splitlines()
    assert float(icp) == 61.2
    words = arguments.split()
    assert words[words.index("--pump-trims") + 1:words.index("--pump-trims") + 3] == ["32", "48"]
    assert words[words.index("--trim") + 1] == "35"
    deck = (tmp_path / "pump" / "run.sp").read_text()
    assert "wrdata pump_up_t32.txt" in deck and "wrdata pump_dn_t48.txt" in deck
    assert deck.count("wrdata pump_up_t") == 2


def test_floor_of_the_points_decides_without_an_open_run():
    result = tcl("puts [split_reasons 3.11e-6 0.58e-6 0.02e-6 248800 83233 1]")
    assert result.returncode == 0, result.stderr
    assert "would take at least 248800 time points, more than the 83233" in result.stdout
    assert values(tcl("puts [llength [split_reasons 3.11e-6 0.58e-6 0.02e-6 80000 83233 1]]")) == [0]


@pytest.mark.parametrize("following, delay, more", [(7e-9, 4e-9, 3e-9), (4.5e-9, 4e-9, 10.501e-9), (2e-9, 4e-9, 8.001e-9)])
def test_prepared_ring_runs_on_to_the_cut(following, delay, more):
    # fb's period a thousandth longer than the reference's
    assert values(tcl(f"puts [prep_more {following} {delay} 10.001e-9]")) == [pytest.approx(more, abs=1e-15)]


def test_settling_level_keeps_the_loops_own_top_and_wire_loads():
    result = tcl("""lassign [pll_level clockgen 800.6e6 118.6e6 1.033 9.65e-9 0] text top
puts $top
puts $text""")
    assert result.returncode == 0, result.stderr
    top, text = result.stdout.split("\n", 1)
    assert top == "bowfin_mixed_pll"
    # the pfd's delay follows fb's edge, so fb keeps its 15 fF of wire
    assert "cfb fb vss 15f" in text and ".subckt bowfin_mixed_pll" in text
    assert "fb vdd vss bowfin_model_clockgen" in text and "vdd vss bowfin_pfd" in text
    assert ".subckt bowfin_model_pll" not in text and ".subckt bowfin_model_pfd" not in text
    assert ".param phases=0" in text and ".param fring=800.6e6" in text
    assert "xfbdriver fbin fb vdd vss bowfin_fb_driver" in text


# the behavioural ring's lag

ZERO_LAG_PHASE = "bphase vss phase i = 1n*max({kvco}*(v(vc,vss)-{vstart}), -0.9*{fring})"


def behavioural_ring(ring_tau, deck=None):
    chosen = "" if deck is None else f"set behavioural_deck {{{deck}}}\n"
    result = tcl(f"{chosen}puts [lindex [pll_level clockgen 800.6e6 118.6e6 1.033 {ring_tau} 0] 0]")
    text = result.stdout
    body = text[text.find(".subckt bowfin_model_clockgen"):text.find(".ends bowfin_model_clockgen")]
    return result, text, body.splitlines()


def test_ring_without_a_lag_follows_vc_at_once():
    result, text, body = behavioural_ring(0)
    assert result.returncode == 0, result.stderr
    assert ".param ring_tau=0" in text
    assert ZERO_LAG_PHASE in body
    assert not [line for line in body if re.match(r"\s*[bc]lag\s", line)]
    assert "tuned" not in "\n".join(line for line in body if not line.startswith("*"))


def test_ring_with_a_lag_follows_vc_through_it():
    result, text, body = behavioural_ring("9.65e-9")
    assert result.returncode == 0, result.stderr
    assert ".param ring_tau=9.65e-9" in text
    assert "blag vss tuned i = 1n*(v(vc,vss)-v(tuned,vss))/{ring_tau}" in body
    assert "clag tuned vss 1n" in body
    assert ZERO_LAG_PHASE.replace("v(vc,vss)", "v(tuned,vss)") in body
    assert ZERO_LAG_PHASE not in body


def test_ring_lag_of_the_wrong_sign_fails():
    result, _, _ = behavioural_ring("-1e-9")
    assert result.returncode == 1
    assert "the ring's lag must be a number of seconds, not negative: -1e-9" in result.stderr


@pytest.mark.parametrize("card", ["blag vss tuned", "clag tuned vss"])
def test_deck_without_the_rings_lag_fails(tmp_path, card):
    deck = tmp_path / "behavioural.sp"
    text = (ROOT / "benches" / "loop_behavioural.sp").read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith(card)))
    for ring_tau in ("0", "9.65e-9"):
        result, _, _ = behavioural_ring(ring_tau, deck)
        assert result.returncode == 1
        assert "the ring's lag is not the cards blag and clag" in result.stderr


# the model bench's terms of the loop as built

def test_copy_of_bowfin_pll_has_vc_as_its_last_port():
    source = ROOT / "spice" / "bowfin_pll.spice"
    result = tcl(f"set copy [port_copy {{{source}}} bowfin_pll vc]\nputs [dict get [subckt_ports $copy] bowfin_pll]\n"
                 "puts $copy")
    assert result.returncode == 0, result.stderr
    ports, copy = result.stdout.split("\n", 1)
    assert ports.split()[-4:] == ["fb", "vdd", "vss", "vc"]
    assert len(ports.split()) == 31
    assert "+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd vss vc\n" in copy
    # without the added port the copy is its source, line for line
    assert copy.replace(" fb vdd vss vc\n", " fb vdd vss\n", 1) == source.read_text() + "\n"


@pytest.mark.parametrize("text, message", [
    ("* no loop\n.subckt other a vc\nr1 a vc 1k\n.ends other\n", "no subcircuit bowfin_pll ended by .ends"),
    (".subckt bowfin_pll ref vc vss\nr1 ref vc 1k\n.ends bowfin_pll\n", "vc is a port of bowfin_pll already"),
    (".subckt bowfin_pll ref vss\nr1 ref vss 1k\n.ends bowfin_pll\n", "no instance or device of bowfin_pll is on vc"),
])
def test_copy_of_a_wrong_bowfin_pll_fails(tmp_path, text, message):
    path = tmp_path / "bowfin_pll.spice"
    path.write_text(text)
    result = tcl(f"port_copy {{{path}}} bowfin_pll vc")
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("ratio, select", [(5, "0 0"), (6, "1 0"), (7, "0 1"), (8, "1 1")])
def test_nsel_divides_by_the_ratio(ratio, select):
    result = tcl(f"puts [ratio_select {ratio}]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == select


def test_nsel_of_an_unknown_ratio_fails():
    result = tcl("ratio_select 9")
    assert result.returncode == 1
    assert "no nsel divides by 9" in result.stderr


ADMITTANCE_STUBS = """
proc model::simulate {folder name includes title body} {
    file mkdir [file join $folder $name]
    model::write [file join $folder $name run.sp] "$includes\n$body"
}
proc model::python {args} {
    global seen
    set seen $args
    return "cvc_pf = 1.007\ncvc_1mhz_pf = 1.2"
}
"""
INCLUDES = ".include header.spice\n.include cells.spice\n.include spice/bowfin_clockgen.spice\n.include spice/bowfin_pll.spice"


def test_admittance_runs_on_the_loops_own_vc(tmp_path):
    result = tcl(ADMITTANCE_STUBS +
                 f"set found [model::admittance {{{tmp_path / 'terms'}}} admittance_n6 {{{INCLUDES}}} 1.8 "
                 f"{{band 5 trim 35 vc 0.8216 kvco 1.4e8}} 6 {{{tmp_path}}}]\nputs [dict get $found cvc_pf]\nputs $seen")
    assert result.returncode == 0, result.stderr
    capacitance, arguments = result.stdout.splitlines()
    place = tmp_path / "terms" / "admittance_n6"
    assert float(capacitance) == 1.007
    assert arguments.split() == ["admittance", "--data", str(place / "admittance.txt"), "--filter-data", str(tmp_path)]
    copy = (place / "bowfin_pll.spice").read_text()
    assert copy.startswith("* generated by scripts/loop.tcl from spice/bowfin_pll.spice")
    assert "fb vdd vss vc\n" in copy
    deck = (place / "run.sp").read_text()
    assert f".include {place / 'bowfin_pll.spice'}\n" in deck and "spice/bowfin_pll.spice" not in deck
    assert "+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd 0 vc bowfin_pll" in deck
    # ref low through 50 ohm, enable and force low, and no kick
    assert "vref refsource 0 0\nrref refsource ref 50" in deck
    assert "renable enable 0 1k" in deck and "rforce force 0 1k" in deck and "ikick" not in deck
    # band 5 is 0101, trim 35 is 100011 and N = 6 has nsel 01
    for pin, level in [("band0", "high"), ("band1", "0"), ("band2", "high"), ("band3", "0"), ("trim0", "high"),
                       ("trim1", "high"), ("trim2", "0"), ("trim5", "high"), ("nsel0", "high"), ("nsel1", "0")]:
        assert f"r{pin} {pin} {level} 1k" in deck
    assert "vvc vcsource 0 0.8216\nrvc vcsource vc 1g\niprobe 0 vc dc 0 ac 1" in deck
    assert "ac dec 20 100k 1g\nlet yr = real(1 / v(vc))\nlet yi = imag(1 / v(vc))\nwrdata admittance.txt yr yi" in deck


def test_admittance_without_the_loops_include_fails(tmp_path):
    result = tcl(ADMITTANCE_STUBS +
                 f"puts [catch {{model::admittance {{{tmp_path}}} admittance_n8 {{.include cells.spice}} 1.8 "
                 f"{{band 2 trim 35 vc 0.83}} 8 {{{tmp_path}}}}} message]\nputs $message")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "1"
    assert "the includes name bowfin_pll.spice 0 times" in result.stdout


TERMS = {8: {"ring_tau_ns": "9.65", "cvc_pf": "1.007", "gain_ua": "59.6", "zero_offset_ps": "-11.7", "zero_fc": "0.1"},
         5: {"ring_tau_ns": "7.5", "cvc_pf": "1.02", "gain_ua": "61", "zero_offset_ps": "4.25"}}


def terms_dict(terms):
    return " ".join(f"{ratio} {{{' '.join(f'{name} {value}' for name, value in figures.items())}}}"
                    for ratio, figures in terms.items())


def test_terms_rows_follow_the_lock_points(tmp_path):
    result = tcl(f"model::write_terms {{{tmp_path}}} {{{MODEL_LOCKS}}} {{{terms_dict(TERMS | {6: TERMS[5]})}}}")
    assert result.returncode == 0, result.stderr
    rows = (tmp_path / "terms.txt").read_text().splitlines()
    assert rows == ["# ratio band vc_v ring_tau_ns cvc_pf gain_ua zero_offset_ps", "5 15 0.81 7.5 1.02 61 4.25",
                    "8 7 1.031 9.65 1.007 59.6 -11.7", "6 12 1.01 7.5 1.02 61 4.25"]


@pytest.mark.parametrize("terms, message", [
    ({**TERMS, 6: {key: value for key, value in TERMS[5].items() if key != "gain_ua"}},
     "terms at N = 6: no 'gain_ua = number'"),
    ({**TERMS, 6: TERMS[5] | {"cvc_pf": "garbled"}}, "terms at N = 6: no 'cvc_pf = number'"),
    (TERMS, "no terms of the loop as built at N = 6"),
])
def test_terms_without_a_figure_fail(tmp_path, terms, message):
    result = tcl(f"puts [catch {{model::write_terms {{{tmp_path}}} {{{MODEL_LOCKS}}} {{{terms_dict(terms)}}}}} message]\n"
                 "puts $message")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["1", message]
    assert not (tmp_path / "terms.txt").exists()


def test_model_terms_reach_the_stage_through_terms_txt_alone(tmp_path):
    (tmp_path / "gain").mkdir()
    result = tcl(f"set folder {{{tmp_path}}}\nset includes {{}}\nset vdd 1.8\n"
                 "namespace eval charge {}\n"
                 "proc ring_lag {name band vc settle window} {\n"
                 "    global runs\n    lappend runs \"lag $name $band $vc $settle $window\"\n"
                 "    return [expr {$band == 7 ? 9.65 : 7.5}]\n}\n"
                 "proc model::admittance {folder name includes vdd lock ratio filter_folder} {\n"
                 "    global runs\n    lappend runs \"admittance $folder $name $filter_folder\"\n"
                 "    return [dict create cvc_pf [expr {$ratio == 8 ? 1.007 : 1.02}] cvc_1ghz_pf 1.0]\n}\n"
                 "proc charge::calibrate {folder includes vdd trim vc} {\n"
                 "    global runs\n    lappend runs \"delay $folder $trim $vc\"\n    return 1.1e-10\n}\n"
                 "proc charge::gain_near_lock {folder includes vdd vc trim name} {\n"
                 "    global runs\n    lappend runs \"gain $folder $name $vc $trim\"\n"
                 "    return [dict create gain_ua [expr {$trim == 17 ? 59.6 : 61}] zero_offset_ps -11.7 zero_fc 0.02]\n}\n"
                 "model_terms gain {5 {band 15 vc 0.81 trim 13} 8 {band 7 vc 1.031 trim 17}}\n"
                 "puts stderr [join $runs \\n]")
    assert result.returncode == 0, result.stderr
    runs = tmp_path / "gain" / "terms"
    # fb's delay once, from the first N's trim and vc, before the runs of every N
    assert result.stderr.splitlines() == [
        f"delay {runs} 13 0.81",
        "lag gain/terms/lag_n5 15 0.81 25e-9 75e-9", f"admittance {runs} admittance_n5 {tmp_path / 'gain'}",
        f"gain {runs} gain_n5 0.81 13",
        "lag gain/terms/lag_n8 7 1.031 25e-9 75e-9", f"admittance {runs} admittance_n8 {tmp_path / 'gain'}",
        f"gain {runs} gain_n8 1.031 17"]
    # nothing that reads as a figure
    assert "=" not in result.stdout
    assert (tmp_path / "gain" / "terms.txt").read_text().splitlines()[1:] == [
        "5 15 0.81 7.5 1.02 61 -11.7", "8 7 1.031 9.65 1.007 59.6 -11.7"]


# the loop bench's model on the loop as built

AGREEMENT_STUBS = """
set ratio 8
set band 2
set trim 35
set corner tt
set long {final_fc 0.12 icp_ua 59.6 tau_ns 150 cvc_f 1.007e-12}
set as_built {ring-tau-ns 9.65 vc-capacitance-pf 1.007 gain-ua 59.6}
rename exec real_exec
proc exec {args} {
    global commands
    lappend commands $args
    return "agreement_pct = 2.5"
}
proc model::python {args} {
    global commands
    lappend commands $args
    return "icp_ua = 45.9\ntau_slow_us = 0.41"
}
proc model::pump {folder includes trims} {}
proc model::filter {folder includes vc} {}
"""


def options_of(command):
    return [word for word in command.split() if word.split("=")[0] in
            ("--ring-tau-ns", "--vc-capacitance-pf", "--gain-ua")]


def model_then_step(tmp_path, setup=""):
    """the commands of the model at the lock point and of the step, with python stubbed"""
    result = tcl(f"set folder {{{tmp_path}}}\nset includes {{}}\nset vdd 1.8\n" + AGREEMENT_STUBS + setup +
                 "set model [model_figures {band 2 trim 35 vc 0.83 kvco 1.7e8} $as_built]\n"
                 "model_agreement loop 105e-9 512.5 {offset_ppm -120 closed_cycles 200}\n"
                 "puts [join $commands \\n]")
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_model_and_step_take_the_same_terms_of_the_loop_as_built(tmp_path):
    lines = model_then_step(tmp_path)
    loop = next(line for line in lines if line.startswith("loop "))
    step = next(line for line in lines if " -m model step " in line)
    expected = ["--ring-tau-ns=9.65", "--vc-capacitance-pf=1.007", "--gain-ua=59.6"]
    assert options_of(loop) == expected
    assert options_of(step) == expected
    assert "agreement_pct = 2.5" in lines


def test_model_without_a_long_case_takes_no_terms(tmp_path):
    lines = model_then_step(tmp_path, "set long {}\nset as_built {}\n")
    assert len(lines) == 1 and lines[0].startswith("loop ") and not options_of(lines[0])
