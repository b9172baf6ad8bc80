import json
from pathlib import Path

from signals import tcl_procedures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.tcl"


def tcl(body):
    return tcl_procedures(SCRIPT, "flow_procedures_only", body)


def braced(text):
    return "{" + text + "}"


def slacks(text):
    return tcl(f"set figures [flow::slacks {braced(text)} slow session.log]\n"
               "puts [dict get $figures setup]\nputs [dict get $figures hold]\n"
               "foreach problem [dict get $figures problems] { puts $problem }")


SESSION = "worst slack max -0.2308\nworst slack min 0.4614\ntiming checked\n"


def test_slacks_known_values():
    result = slacks(SESSION)
    assert result.returncode == 0, result.stderr
    setup, hold = result.stdout.split()
    assert float(setup) == -0.2308
    assert float(hold) == 0.4614


def test_slacks_keep_sign_and_kind():
    result = slacks("worst slack min -0.0510\nworst slack max 1.7500\ntiming checked\n")
    assert result.returncode == 0, result.stderr
    setup, hold = result.stdout.split()
    assert float(setup) == 1.75
    assert float(hold) == -0.051


def test_slacks_count_constraint_problems():
    text = ("Warning: There is 1 input port missing set_input_delay.\n"
            "Warning: There are 34 unclocked register/latch pins.\n" + SESSION)
    result = slacks(text)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[2:] == ["1 input port missing set_input_delay", "34 unclocked register/latch pins"]


def test_slacks_missing_or_garbled_fail():
    assert "no hold slack" in slacks("worst slack max 0.1\ntiming checked\n").stderr
    assert "not a number" in slacks("worst slack max fast\nworst slack min 0.1\ntiming checked\n").stderr
    assert "given twice" in slacks("worst slack max 0.1\n" + SESSION).stderr
    assert "did not finish" in slacks("worst slack max 0.1\nworst slack min 0.1\n").stderr
    assert slacks("").returncode != 0


def worst(first, second):
    timings = f"slow {braced(first)} fast {braced(second)}"
    result = tcl(f"set worst [flow::worst {braced(timings)}]\n"
                 "puts \"[dict get $worst setup] [dict get $worst hold] [dict get $worst problems]\"")
    assert result.returncode == 0, result.stderr
    return [float(value) for value in result.stdout.split()]


def test_worst_in_both_orders():
    slow = "setup -0.2 hold 0.5 problems {}"
    fast = "setup 1.2 hold 0.1 problems {{2 unclocked register/latch pins}}"
    assert worst(slow, fast) == [-0.2, 0.1, 2]
    assert worst(fast, slow) == [-0.2, 0.1, 2]


def test_worst_of_nothing_fails():
    assert tcl("flow::worst {}").returncode != 0


def route(metrics):
    return tcl(f"set counts [flow::route_counts {braced(json.dumps(metrics))} 5_2_route.json]\n"
               "puts \"[dict get $counts route_drc] [dict get $counts antenna_nets]\"")


def test_route_counts_known_values():
    result = route({"detailedroute__route__drc_errors": 3,
                    "detailedroute__antenna__violating__nets": 2,
                    "detailedroute__route__drc_errors__iter:0": 1133})
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["3", "2"]


def test_route_counts_missing_garbled_or_negative_fail():
    assert "no metric" in route({"detailedroute__route__drc_errors": 0}).stderr
    assert route({"detailedroute__route__drc_errors": -1,
                  "detailedroute__antenna__violating__nets": 0}).returncode != 0
    result = tcl("flow::route_counts {{\"detailedroute__route__drc_errors\": 0 \"x\":}} 5_2_route.json")
    assert "not a metrics report" in result.stderr


def lyrdb(items):
    body = "".join(f"  <item>\n   <category>'m1.2'</category>\n  </item>\n" for _ in range(items))
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n"
            " <categories>\n  <category>\n   <name>m1.2</name>\n  </category>\n </categories>\n"
            f" <items>\n{body} </items>\n</report-database>\n")


def drc(text):
    return tcl(f"puts [flow::drc_items {braced(text)} 6_drc.lyrdb]")


def test_drc_items_known_counts():
    assert drc(lyrdb(0)).stdout.strip() == "0"
    assert drc(lyrdb(2)).stdout.strip() == "2"


def test_drc_items_cut_short_fails():
    text = lyrdb(2)
    assert "not a whole" in drc(text[: text.index("</items>")]).stderr
    assert drc("").returncode != 0


def test_design_figures_leave_out_taps():
    metrics = {"finish__design__instance__count__stdcell": 2634,
               "finish__design__instance__count__class:tap_cell": 615,
               "finish__design__instance__area__stdcell": 22799.4,
               "finish__design__die__area": 49561.9}
    result = tcl(f"set design [flow::design {braced(json.dumps(metrics))} 6_report.json]\n"
                 "puts \"[dict get $design cells] [dict get $design cell_area_um2] [dict get $design die_area_um2]\"")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["2019", "22799.4", "49561.9"]
    del metrics["finish__design__die__area"]
    assert tcl(f"flow::design {braced(json.dumps(metrics))} 6_report.json").returncode != 0


def test_variables_from_make():
    text = "RESULTS_DIR: /tmp/out/results\nSLOW_LIB_FILES: /kit/slow.lib \nmake: Nothing to be done\n"
    result = tcl(f"set found [flow::variables {braced(text)} {{RESULTS_DIR SLOW_LIB_FILES}} make]\n"
                 "puts [dict get $found SLOW_LIB_FILES]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "/kit/slow.lib"
    missing = tcl(f"flow::variables {braced(text)} {{RESULTS_DIR FAST_LIB_FILES}} make")
    assert "no FAST_LIB_FILES" in missing.stderr
    empty = tcl("flow::variables {FAST_LIB_FILES: \n} {FAST_LIB_FILES} make")
    assert empty.returncode != 0
