import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "overlap"
figure = "vco.overlap_pct"
min = 10
unit = "%"

[[spec]]
name = "current"
figure = "bias.iref_ua"
min = 14
max = 26
unit = "uA"

[[spec]]
name = "mismatch_mc"
figure = "pump.mismatch_pct"
max = 2
unit = "%"
samples = 3

[[spec]]
name = "overlap_mc"
figure = "vco.overlap_pct"
min = 10
unit = "%"
samples = 3

[[spec]]
name = "spe_stretch"
figure = "loop.spe_ps"
max = 15
unit = "ps"
stretch = true

[[spec]]
name = "cases"
figure = "rtl.cases"
min = 6
corners = ["tt"]
"""

OWN = """
include = "signoff/demo.limits.toml"

[[cell]]
name = "bowfin_pump"
layout = "build/layout/bowfin_pump.gds"

[[bench]]
name = "loop"
command = "tclsh scripts/loop.tcl"
cell = ["bowfin_pfd", "bowfin_pump", "bowfin_filter", "bowfin_ring", "bowfin_divider"]

[[bench]]
name = "vco"
deck = "benches/vco.sp"
cell = ["bowfin_ring", "bowfin_divider"]

[[bench]]
name = "bias"
deck = "benches/bias.sp"
cell = ["bowfin_bias"]

[[bench]]
name = "pump"
deck = "benches/pump.sp"
cell = ["bowfin_pump"]

[[bench]]
name = "rtl"
command = "tclsh scripts/rtl.tcl"
no_corners = "digital"

[[spec]]
name = "charge"
figure = "loop.charge_fc"
max = 0.3
unit = "fC"
"""

# every row at every corner, the worst of each last where a row picks one
VALUES = {
    "spur": [("tt", -76.0), ("ss", -30.0)],
    "overlap": [("tt", 36.5), ("ss", 8.0)],
    "current": [("tt", 27.0), ("ss", 13.0)],
    "mismatch_mc": [("tt sample 1", 0.5), ("tt sample 2", 0.7), ("tt sample 3", 1.9)],
    "overlap_mc": [("tt sample 1", 30.0), ("tt sample 2", 20.0), ("tt sample 3", 12.0)],
    "spe_stretch": [("tt", 13.0), ("ss", 18.0)],
    "cases": [("tt", 14.0)],
    "charge": [("tt", 0.1), ("ss", 0.7)],
}
UNITS = {"spur": "dBc", "overlap": "%", "current": "uA", "mismatch_mc": "%", "overlap_mc": "%", "spe_stretch": "ps",
         "cases": "", "charge": "fC"}


def project(tmp_path, limits=LIMITS, own=OWN):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "demo.limits.toml").write_text(limits)
    (tmp_path / "signoff" / "demo.toml").write_text(own)
    return datasheet.load_configuration(tmp_path, "demo")


def values_csv(path, values=VALUES, header="row,where,value,unit,netlist", reverse=False):
    lines = [header]
    for row, entries in values.items():
        for where, value in (reversed(entries) if reverse else entries):
            lines.append(f"{row},{where},{value},{UNITS.get(row, '')},schematic")
    path.write_text("\n".join(lines) + "\n")
    return path


def judged(tmp_path, pending=(), reverse=False, values=VALUES):
    configuration = project(tmp_path)
    path = values_csv(tmp_path / "values.csv", values, reverse=reverse)
    results = datasheet.judge(configuration, datasheet.read_values(path, configuration), list(pending), path)
    return {(result.row.name, result.corner): result for result in results}


# worst and margin

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sample_and_margin_sign(tmp_path, reverse):
    results = judged(tmp_path, reverse=reverse)

    # max rows: the largest sample is the worst, positive margin below the limit
    assert results["mismatch_mc", "tt"].value == 1.9
    assert results["mismatch_mc", "tt"].margin == pytest.approx(0.1)
    assert results["mismatch_mc", "tt"].samples == 3
    assert results["mismatch_mc", "tt"].where == "tt, worst of 3 samples"

    # min rows: the smallest sample is the worst, positive margin above the limit
    assert results["overlap_mc", "tt"].value == 12.0
    assert results["overlap_mc", "tt"].margin == pytest.approx(2.0)


def test_margin_sign_for_min_max_and_both(tmp_path):
    results = judged(tmp_path)
    assert results["spur", "tt"].margin == pytest.approx(41.0)
    assert results["spur", "tt"].status == "met"
    assert results["spur", "ss"].margin == pytest.approx(-5.0)
    assert results["spur", "ss"].status == "missed"
    assert results["overlap", "tt"].margin == pytest.approx(26.5)
    assert results["overlap", "ss"].margin == pytest.approx(-2.0)
    assert results["overlap", "ss"].status == "missed"

    # a row with both limits is held to the nearer
    assert results["current", "tt"].margin == pytest.approx(-1.0)
    assert results["current", "ss"].margin == pytest.approx(-1.0)


def test_margin_of_a_row_with_both_limits_inside():
    row = datasheet.Row("demo", "current", "bias.iref_ua", "bias", 14.0, 26.0, "uA", "", ["tt"], 0, False, True)
    assert datasheet.margin_of(row, 15.0) == pytest.approx(1.0)
    assert datasheet.margin_of(row, 24.5) == pytest.approx(1.5)


def test_stretch_row_is_printed_as_stretch(tmp_path):
    results = judged(tmp_path)
    assert results["spe_stretch", "tt"].status == "stretch, met"
    assert results["spe_stretch", "ss"].status == "stretch, missed"
    assert results["spe_stretch", "ss"].margin == pytest.approx(-3.0)


def test_rows_of_the_specification_and_the_project(tmp_path):
    configuration = project(tmp_path)
    assert configuration.row("spur").specification
    assert not configuration.row("charge").specification
    assert configuration.row("mismatch_mc").corners == ["tt"]
    assert configuration.row("cases").corners == ["tt"]
    assert configuration.drawn == {"bowfin_pump"}


# pending rows

PENDING = [("demo:spec:charge", "0.7 fC at ss against 0.3 fC (run of revision abc1234); recorded attempts: two"),
           ("model_ring_lag", "not built")]


def test_pending_row_is_never_met(tmp_path):
    results = judged(tmp_path, PENDING)
    for corner in ("tt", "ss"):
        status = results["charge", corner].status
        assert status.startswith("pending")
        assert "met" not in re.split(r"\W+", status)
    assert results["charge", "tt"].margin > 0
    assert results["charge", "ss"].status == "pending, missed"
    assert results["spur", "tt"].status == "met"


def test_pending_keys_with_wildcards(tmp_path):
    results = judged(tmp_path, [("demo:spec:char*", "open")])
    assert results["charge", "tt"].status == "pending"
    results = judged(tmp_path, [("demo:spec", "open")])
    assert results["spur", "tt"].status == "pending"
    results = judged(tmp_path, [("other:spec:charge", "open")])
    assert results["charge", "tt"].status == "met"


def test_first_clause_of_a_pending_reason():
    assert datasheet.first_clause(PENDING[0][1]) == "0.7 fC at ss against 0.3 fC (run of revision abc1234)"
    assert datasheet.first_clause("held case (vc held): 74.9% at tt against 10% (run; revision 1); the cause") == \
        "held case (vc held): 74.9% at tt against 10% (run; revision 1)"
    assert datasheet.first_clause("82.2% at tt against 5% (run, the short cases): the gains scatter") == \
        "82.2% at tt against 5% (run, the short cases)"


# inputs that fail

def test_missing_values_file_fails(tmp_path):
    configuration = project(tmp_path)
    with pytest.raises(DatasheetError, match="file not found"):
        datasheet.read_values(tmp_path / "values.csv", configuration)


def test_missing_column_fails(tmp_path):
    configuration = project(tmp_path)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,netlist\nspur,tt,-76,schematic\n")
    with pytest.raises(DatasheetError, match="no column unit"):
        datasheet.read_values(path, configuration)


@pytest.mark.parametrize("garbled", ["-7x6", "nan", "", "1.2.3"])
def test_garbled_value_fails(tmp_path, garbled):
    configuration = project(tmp_path)
    values = dict(VALUES, spur=[("tt", garbled), ("ss", -30.0)])
    path = values_csv(tmp_path / "values.csv", values)
    with pytest.raises(DatasheetError, match="is not a number"):
        datasheet.read_values(path, configuration)


def test_short_line_fails(tmp_path):
    configuration = project(tmp_path)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nspur,tt,-76\n")
    with pytest.raises(DatasheetError, match="fields"):
        datasheet.read_values(path, configuration)


def test_unknown_corner_fails(tmp_path):
    configuration = project(tmp_path)
    values = dict(VALUES, spur=[("tt", -76.0), ("ss", -30.0), ("fs", -40.0)])
    with pytest.raises(DatasheetError, match="no corner"):
        datasheet.read_values(values_csv(tmp_path / "values.csv", values), configuration)


def test_limits_row_without_figure_fails(tmp_path):
    limits = LIMITS.replace('figure = "loop.spe_ps"\n', "")
    with pytest.raises(DatasheetError, match="row spe_stretch has no figure"):
        project(tmp_path, limits=limits)


def test_limits_row_with_no_value_fails(tmp_path):
    values = {name: entries for name, entries in VALUES.items() if name != "spe_stretch"}
    with pytest.raises(DatasheetError, match="no figure for row spe_stretch"):
        judged(tmp_path, values=values)


def test_row_missing_at_a_corner_fails(tmp_path):
    values = dict(VALUES, spur=[("tt", -76.0)])
    with pytest.raises(DatasheetError, match="no figure for row spur at ss"):
        judged(tmp_path, values=values)


def test_missing_sample_fails(tmp_path):
    values = dict(VALUES, mismatch_mc=[("tt sample 1", 0.5), ("tt sample 3", 1.9)])
    with pytest.raises(DatasheetError, match="samples"):
        judged(tmp_path, values=values)


def test_row_of_another_configuration_fails(tmp_path):
    values = dict(VALUES, stray=[("tt", 1.0)])
    with pytest.raises(DatasheetError, match="stray are not in"):
        judged(tmp_path, values=values)


def test_unit_other_than_the_rows_fails(tmp_path):
    configuration = project(tmp_path)
    path = values_csv(tmp_path / "values.csv")
    path.write_text(path.read_text().replace("spur,tt,-76.0,dBc", "spur,tt,-76.0,dB"))
    with pytest.raises(DatasheetError, match="the row's unit"):
        datasheet.judge(configuration, datasheet.read_values(path, configuration), [], path)


def test_bench_log_that_disagrees_with_values_fails(tmp_path):
    results = list(judged(tmp_path).values())
    log = tmp_path / "spec" / "loop" / "ss" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("split = 0\nspur_dbc = -30.0\nspe_ps = 18.0\n")
    datasheet.check_logs(results, tmp_path / "spec")
    log.write_text("split = 0\nspur_dbc = -60.0\nspe_ps = 18.0\n")
    with pytest.raises(DatasheetError, match="spur_dbc = -60.0"):
        datasheet.check_logs(results, tmp_path / "spec")


def test_table_with_other_rows_fails(tmp_path):
    configuration = project(tmp_path)
    path = tmp_path / "table.md"
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    path.write_text(header + "| spur | at most -35 | -30 | dBc | ss | -76 | -30 | missed |\n" * 8)
    datasheet.check_table(path, configuration)
    path.write_text(header + "| spur | at most -35 | -30 | dBc | ss | -76 | -30 | missed |\n" * 7)
    with pytest.raises(DatasheetError, match="7 rows"):
        datasheet.check_table(path, configuration)


# inputs against the tree

def git_tree(tmp_path):
    tree = tmp_path / "tree"
    (tree / "spice").mkdir(parents=True)
    (tree / "spice" / "bowfin_pump.spice").write_text(".subckt bowfin_pump a b\n.ends\n")
    subprocess.run(["git", "init", "-q", str(tree)], check=True)
    subprocess.run(["git", "-C", str(tree), "add", "spice/bowfin_pump.spice"], check=True)
    return tree


def test_inputs_equal_to_the_tree_pass(tmp_path):
    tree = git_tree(tmp_path)
    digest = hashlib.sha256((tree / "spice" / "bowfin_pump.spice").read_bytes()).hexdigest()
    reports = {"report.json": {"inputs": {"spice/bowfin_pump.spice": digest, "build/merged/bowfin_pump.spice": "0"}}}
    datasheet.check_inputs(reports, tree)


def test_input_hash_that_differs_fails(tmp_path):
    tree = git_tree(tmp_path)
    digest = hashlib.sha256((tree / "spice" / "bowfin_pump.spice").read_bytes()).hexdigest()
    (tree / "spice" / "bowfin_pump.spice").write_text(".subckt bowfin_pump a b c\n.ends\n")
    reports = {"report.json": {"inputs": {"spice/bowfin_pump.spice": digest}}}
    with pytest.raises(DatasheetError, match="hashed for the run: spice/bowfin_pump.spice$"):
        datasheet.check_inputs(reports, tree)


def test_report_without_inputs_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no inputs"):
        datasheet.check_inputs({"report.json": {"verdict": "PASS"}}, git_tree(tmp_path))


# sources

SPLIT_LOG = """band = 2
split = 1
# split: lock_error_ps, spe_ps and agreement_pct come from the settling run (folder settling), whose ring and \
divider are the behavioural deck's fitted at this corner; spur_dbc, power_mw and cycles_* come from the 10 reference \
cycles on transistors alone (folders cycles and stepped)
spe_ps = 18.0
spur_dbc = -30.0
"""


def test_split_gives_each_loop_figure_its_run(tmp_path):
    configuration = project(tmp_path)
    log = tmp_path / "command.log"
    log.write_text(SPLIT_LOG)
    loops = {"ss": datasheet.read_loop(log)}
    settling = datasheet.source_of(configuration, configuration.row("spe_stretch"), "ss", loops)
    cycles = datasheet.source_of(configuration, configuration.row("spur"), "ss", loops)
    assert settling.part == "settling run of the split"
    assert settling.netlist == "extracted pump, schematic PFD and filter, behavioural ring and divider fitted at this " \
                               "corner"
    assert cycles.part == "10 reference cycles of the split"
    assert cycles.netlist == "extracted pump, schematic PFD, filter, ring and divider"
    assert loops["ss"].part("cycles_correction_pct") == "10 reference cycles of the split"
    with pytest.raises(DatasheetError, match="neither of its runs"):
        loops["ss"].part("charge_fc")


def test_whole_loop_and_missing_split_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("split = 0\nspe_ps = 18.0\n")
    assert datasheet.read_loop(log).part("spe_ps") == "whole loop"
    log.write_text("split = 1\nspe_ps = 18.0\n")
    with pytest.raises(DatasheetError, match="split = 1 and no"):
        datasheet.read_loop(log)
    log.write_text("spe_ps = 18.0\n")
    with pytest.raises(DatasheetError, match="split"):
        datasheet.read_loop(log)


# the whole loop beside the split

REFUSED_LOG = """lock_error_ps = 12.44
spe_unsettled_ps = 16.2
spe_drift_ps = 1.4
# build/loop-whole/ss/loop/loop.txt: spe_ps refused: phase error has not settled: a constant of -18.10 ps plus an \
exponential of 900 ns fitted to the last 1 us leaves 6.12 ps to go (at most 1 ps)
"""


def whole_data(tmp_path, whole, split=True):
    configuration = project(tmp_path)
    log = tmp_path / "command.log"
    log.write_text(SPLIT_LOG if split else "split = 0\nspe_ps = 18.0\n")
    results = judged(tmp_path)
    return {"whole": whole, "loops": {"ss": datasheet.read_loop(log)}, "configurations": {"demo": configuration}}, \
        results


def test_whole_loop_figure_read_settled_or_heading(tmp_path):
    log = tmp_path / "whole.log"
    log.write_text("lock_error_ps = 13.9\nspe_ps = 13.92\n")
    assert datasheet.read_whole(log) == datasheet.WholeLoop(13.92, True)
    log.write_text(REFUSED_LOG)
    whole = datasheet.read_whole(log)
    assert whole == datasheet.WholeLoop(18.10, False)
    assert whole.text() == "not settled, heading to 18.10"


@pytest.mark.parametrize("text", ["lock_error_ps = 12.4\n", "spe_unsettled_ps = 16.2\n",
                                  REFUSED_LOG.replace("a constant of -18.10 ps", "a constant of ps")])
def test_whole_loop_without_its_figure_fails(tmp_path, text):
    log = tmp_path / "whole.log"
    log.write_text(text)
    with pytest.raises(DatasheetError, match="neither spe_ps nor"):
        datasheet.read_whole(log)


def test_whole_loop_words(tmp_path):
    log = tmp_path / "whole.log"
    log.write_text(REFUSED_LOG)
    assert datasheet.whole_loops([f"ss={log}"]) == {"ss": datasheet.WholeLoop(18.10, False)}
    for words, message in (([f"ss{log}"], "CORNER=PATH"), ([f"ss={log}", f"ss={log}"], "twice"),
                           ([f"ss={tmp_path / 'absent.log'}"], "file not found")):
        with pytest.raises(DatasheetError, match=message):
            datasheet.whole_loops(words)


# the split's 18 ps at ss misses the 15 ps stretch row; a whole loop 2 ps away is not printed, one
# further away is, and the stretch row then reads as it stands on each
@pytest.mark.parametrize("value, settled, printed, status", [
    (19.5, True, None, None),
    (16.5, True, None, None),
    (21.0, True, "21", "stretch, missed"),
    (12.0, True, "12", "stretch, missed on the split, met on the whole loop"),
    (18.1, False, "not settled, heading to 18.10", "stretch, missed"),
])
def test_whole_loop_beside_the_split(tmp_path, value, settled, printed, status):
    data, results = whole_data(tmp_path, {"ss": datasheet.WholeLoop(value, settled)})
    result = results["spe_stretch", "ss"]
    whole = datasheet.whole_beside(data, result)
    if printed is None:
        assert whole is None
    else:
        assert whole.text() == printed
        assert datasheet.whole_status(result, whole) == status


def test_split_met_and_whole_loop_missed(tmp_path):
    data, results = whole_data(tmp_path, {"tt": datasheet.WholeLoop(18.1, False)})
    result = results["spe_stretch", "tt"]
    data["loops"]["tt"] = data["loops"]["ss"]
    whole = datasheet.whole_beside(data, result)
    assert datasheet.whole_status(result, whole) == "stretch, met on the split, missed on the whole loop"


def test_whole_loop_not_printed_beside_a_whole_loop_or_another_row(tmp_path):
    data, results = whole_data(tmp_path, {"ss": datasheet.WholeLoop(30.0, True)}, split=False)
    assert datasheet.whole_beside(data, results["spe_stretch", "ss"]) is None
    data, results = whole_data(tmp_path, {"ss": datasheet.WholeLoop(30.0, True)})
    assert datasheet.whole_beside(data, results["spur", "ss"]) is None
    assert datasheet.whole_beside(data, results["spe_stretch", "tt"]) is None


def test_results_table_prints_the_whole_loop_beside_the_split(tmp_path):
    data, results = whole_data(tmp_path, {"ss": datasheet.WholeLoop(18.1, False)})
    for result in results.values():
        result.source = datasheet.Source("loop", "", "transistors", "schematic")
    data |= {"results": {"demo": list(results.values())}, "reports": {"demo": {"verdict": "OPEN"}}}
    text = datasheet.results_tables(data)
    line = [row for row in text.splitlines() if "heading to" in row]
    assert line == ["     - 18 (split); whole loop not settled, heading to 18.10"]
    assert text.count("(split)") == 1


def test_sources_of_other_benches(tmp_path):
    configuration = project(tmp_path)
    vco = datasheet.source_of(configuration, configuration.row("overlap"), "tt", {})
    pump = datasheet.source_of(configuration, configuration.row("mismatch_mc"), "tt", {})
    rtl = datasheet.source_of(configuration, configuration.row("cases"), "tt", {})
    assert (vco.kind, vco.netlist) == ("transistors", "schematic ring and divider")
    assert (pump.kind, pump.netlist) == ("transistors", "extracted pump")
    assert rtl.kind == "RTL"


# model and power outputs

def test_phase_noise_at_one_megahertz(tmp_path):
    path = tmp_path / "phase_noise.txt"
    path.write_text("# estimate\nfrequency_hz ring_dbc_hz pump_dbc_hz total_dbc_hz\n"
                    "500000 -100.00 -120.00 -99.96\n2e+06 -106.00 -110.00 -104.54\n")
    at = datasheet.read_phase_noise(path, {"ring", "pump"})
    assert at["ring"] == pytest.approx(-103.0)
    assert at["pump"] == pytest.approx(-115.0)
    with pytest.raises(DatasheetError, match="sources"):
        datasheet.read_phase_noise(path, {"ring", "resistor"})


def test_phase_noise_that_does_not_sum_or_reach_the_offset_fails(tmp_path):
    path = tmp_path / "phase_noise.txt"
    path.write_text("frequency_hz ring_dbc_hz pump_dbc_hz total_dbc_hz\n"
                    "500000 -100.00 -120.00 -96.00\n2e+06 -106.00 -110.00 -101.00\n")
    with pytest.raises(DatasheetError, match="sum"):
        datasheet.read_phase_noise(path, {"ring", "pump"})
    path.write_text("frequency_hz ring_dbc_hz total_dbc_hz\n1000 -100 -100\n2000 -101 -101\n")
    with pytest.raises(DatasheetError, match="leaves out"):
        datasheet.read_phase_noise(path, {"ring"})


def noise_folder(tmp_path, total):
    (tmp_path / "noise.json").write_text(
        '{"figures": {"jitter_ring_ps": 3.0, "jitter_pump_ps": 4.0, "jitter_ps": %s, "spur_dbc": -71.1}}' % total)
    (tmp_path / "phase_noise.txt").write_text("frequency_hz ring_dbc_hz pump_dbc_hz total_dbc_hz\n"
                                              "500000 -100.00 -120.00 -99.96\n2e+06 -106.00 -110.00 -104.54\n")
    return tmp_path


def test_jitter_sources_sum_to_the_total(tmp_path):
    noise = datasheet.read_noise(noise_folder(tmp_path, 5.0))
    assert noise["jitter"] == 5.0
    assert noise["sources"] == {"ring": 3.0, "pump": 4.0}
    assert noise["spur"] == -71.1
    with pytest.raises(DatasheetError, match="sum to 5"):
        datasheet.read_noise(noise_folder(tmp_path, 10.0))


POWER = """# made up for this test
power_ring_mw = 4.40
power_buffers_mw = 1.30
power_pump_mw = 0.50
power_mw = 6.20
"""


def test_power_by_block(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text(POWER)
    blocks, total = datasheet.read_power(path)
    assert blocks == {"ring": 4.4, "buffers": 1.3, "pump": 0.5}
    assert total == 6.2


def test_power_of_a_block_without_a_path_to_ground_reads_zero(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text(POWER.replace("power_mw = 6.20", "power_filter_mw = -4.8e-09\npower_mw = 6.20"))
    blocks, total = datasheet.read_power(path)
    assert blocks["filter"] == 0.0 and total == 6.2


@pytest.mark.parametrize("text, message", [
    (POWER.replace("power_mw = 6.20", "power_filter_mw = -0.01\npower_mw = 6.19"), "negative"),
    (POWER.replace("power_mw = 6.20", "power_mw = 12.40"), "sum"),
    (POWER.replace("4.40", "4.4o"), "not a figure line"),
    (POWER.replace("power_mw = 6.20\n", ""), "no line 'power_mw"),
    (POWER + "ring_mw = 1\n", "neither"),
])
def test_garbled_power_fails(tmp_path, text, message):
    path = tmp_path / "power.txt"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_power(path)


def test_missing_power_fails(tmp_path):
    with pytest.raises(DatasheetError, match="make power"):
        datasheet.read_power(tmp_path / "power.txt")


# ports and registers from the sources

def test_ports_of_the_sources_are_described():
    pll = datasheet.subckt_ports(ROOT / "spice" / "bowfin_pll.spice", "bowfin_pll")
    assert pll[0] == "ref" and pll[-2:] == ["vdd", "vss"]
    assert "clk7" in datasheet.pll_ports_table(pll)
    ctrl = datasheet.module_ports(ROOT / "rtl" / "bowfin_ctrl.sv", "bowfin_ctrl")
    assert ("bus_write_data", "input", 16, "[15:0]") in ctrl
    assert "loss_of_lock" in datasheet.ctrl_ports_table(ctrl)
    registers = datasheet.register_map(ROOT / "rtl" / "bowfin_ctrl_registers.sv")
    assert ("STATUS", 5) in registers
    assert "0x2134 (8500)" in datasheet.registers_table(registers, 8500)


def test_port_without_description_fails(tmp_path):
    path = tmp_path / "pll.spice"
    path.write_text(".subckt bowfin_pll ref enable\n+ spare vdd vss\n.ends\n")
    with pytest.raises(DatasheetError, match="spare"):
        datasheet.pll_ports_table(datasheet.subckt_ports(path, "bowfin_pll"))
    with pytest.raises(DatasheetError, match="registers"):
        datasheet.registers_table([("CONTROL", 0), ("SPARE", 9)], 8500)


def test_number_text():
    assert datasheet.number(1118.46) == "1118"
    assert datasheet.number(0.00081836) == "0.0008184"
    assert datasheet.number(14.0) == "14"
    assert datasheet.signed(-3.281) == "-3.281"
    assert datasheet.signed(2.0) == "+2"
    assert datasheet.signed(0.0) == "0"


# the model bench's gain part

LOCK_POINTS = {
    "tt": {7: dict(band=4, trim=24, vc=1.129034461, kvco=121.17, icp=48.28, lag=9.71, cvc=1.012, gain=62.4, zero=-11.7,
                   bw=4.93, nominal_bw=3.53, peaking=1.21, nominal_peaking=0.82, margin=57.3, nominal_margin=71.8,
                   lock=2.35),
           8: dict(band=2, trim=22, vc=0.821628302, kvco=171.44, icp=45.92, lag=9.65, cvc=1.007, gain=59.6, zero=4.3,
                   bw=5.04, nominal_bw=4.21, peaking=1.08, nominal_peaking=0.73, margin=55.4, nominal_margin=71.1,
                   lock=1.98)},
    "ss": {7: dict(band=1, trim=33, vc=0.986, kvco=113.8, icp=47.7, lag=12.9, cvc=1.103, gain=66.1, zero=-8.2, bw=3.21,
                   nominal_bw=4.06, peaking=2.31, nominal_peaking=0.61, margin=49.8, nominal_margin=69.3, lock=2.92),
           8: dict(band=0, trim=35, vc=1.021, kvco=120.3, icp=49.6, lag=12.7, cvc=1.098, gain=63.3, zero=2.6, bw=4.47,
                   nominal_bw=3.89, peaking=2.10, nominal_peaking=0.63, margin=51.2, nominal_margin=69.6, lock=3.02)},
}
# trim half step, local Kvco and pump gain terms of each corner
BUDGET_TERMS = {"tt": (1.35, 9.2, 35.7), "ss": (1.07, 14.1, 27.6)}


def gain_figures(points, terms):
    figures = {}
    for ratio, point in points.items():
        error = 100 * (point["bw"] / 4.24 - 1)
        figures.update({
            f"band_n{ratio}": point["band"], f"trim_n{ratio}": point["trim"], f"cal_fail_n{ratio}": 0,
            f"difference_n{ratio}": 220, f"vc_n{ratio}": point["vc"], f"kvco_n{ratio}_mhz_per_v": point["kvco"],
            f"icp_n{ratio}_ua": point["icp"], f"ring_tau_n{ratio}_ns": point["lag"], f"cvc_n{ratio}_pf": point["cvc"],
            f"gain_n{ratio}_ua": point["gain"], f"gain_ratio_n{ratio}": point["gain"] / point["icp"],
            f"zero_offset_n{ratio}_ps": point["zero"], f"bw_n{ratio}_mhz": point["bw"],
            f"peaking_n{ratio}_db": point["peaking"], f"margin_n{ratio}_deg": point["margin"],
            f"nominal_bw_n{ratio}_mhz": point["nominal_bw"], f"nominal_peaking_n{ratio}_db": point["nominal_peaking"],
            f"nominal_margin_n{ratio}_deg": point["nominal_margin"], f"bw_error_n{ratio}_pct": error,
            f"lock_time_n{ratio}_us": point["lock"]})
    bandwidths = [point["bw"] for point in points.values()]
    figures.update({
        "bw_min_mhz": min(bandwidths), "bw_max_mhz": max(bandwidths),
        "peaking_db": max(point["peaking"] for point in points.values()),
        "margin_min_deg": min(point["margin"] for point in points.values()),
        "bandwidth_low_margin_mhz": min(bandwidths) - 3, "bandwidth_high_margin_mhz": 6 - max(bandwidths),
        "peaking_margin_db": 1.5 - max(point["peaking"] for point in points.values()),
        "bw_spread_pct": max(abs(100 * (bandwidth / 4.24 - 1)) for bandwidth in bandwidths),
        "budget_trim_step_pct": terms[0], "budget_local_kvco_pct": terms[1], "budget_pump_gain_pct": terms[2]})
    return figures


def gain_folder(tmp_path, corner, data=None, change=None):
    data = data or corner
    points = LOCK_POINTS[data]
    figures = gain_figures(points, BUDGET_TERMS[data])
    figures.update(change or {})
    folder = tmp_path / corner
    folder.mkdir(exist_ok=True)
    locks = {str(ratio): {"ratio": ratio, "band": point["band"]} for ratio, point in points.items()}
    (folder / "gain.json").write_text(json.dumps({"corner": corner, "locks": locks,
                                                  "figures": {name: value for name, value in figures.items()
                                                              if value is not None}}))
    (folder / "locks.txt").write_text("# ratio band trim cal_fail difference vc frequency_hz kvco_hz_per_v\n" + "".join(
        f"{ratio} {point['band']} {point['trim']} 0 220 {point['vc']:.10g} 8e8 1.7e8\n"
        for ratio, point in points.items()))
    return folder


def gain_locks(tmp_path, swap=False):
    order = {"tt": "ss", "ss": "tt"} if swap else {"tt": "tt", "ss": "ss"}
    return {corner: datasheet.read_gain(gain_folder(tmp_path, corner, data), corner) for corner, data in order.items()}


def table_cells(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * -"):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def test_gain_figures_of_each_lock_point(tmp_path):
    lock = datasheet.read_gain(gain_folder(tmp_path, "ss"), "ss")
    point = lock["points"][7]
    assert (point["lag"], point["cvc"], point["gain"], point["zero_offset"]) == (12.9, 1.103, 66.1, -8.2)
    assert (point["bandwidth"], point["nominal_bandwidth"]) == (3.21, 4.06)
    assert (point["margin"], point["nominal_margin"]) == (49.8, 69.3)
    assert point["bandwidth_error"] == pytest.approx(-24.29, abs=0.01)
    assert lock["points"][8]["gain_ratio"] == pytest.approx(63.3 / 49.6)
    assert lock["figures"]["budget_local_kvco_pct"] == 14.1
    assert lock["figures"]["bw_spread_pct"] == pytest.approx(24.29, abs=0.01)


def test_lock_point_and_dynamics_tables(tmp_path):
    locks = gain_locks(tmp_path)
    points = table_cells(datasheet.lock_points_table(locks))
    assert points[0][-5:] == ["Ring's lag (ns)", "Capacitance at vc (pF)", "Gain near lock (uA)", "Gain / Icp",
                              "Zero-charge offset (ps)"]
    assert points[2] == ["tt", "8", "2", "22", "no", "0.822", "171.4", "45.9", "9.65", "1.01", "59.6", "1.30",
                         "+4.30"]
    assert points[3] == ["ss", "7", "1", "33", "no", "0.986", "113.8", "47.7", "12.9", "1.10", "66.1", "1.39",
                         "-8.20"]

    dynamics = table_cells(datasheet.dynamics_table(locks))
    assert dynamics[0][2:5] == ["Bandwidth (MHz)", "Nominal bandwidth (MHz)", "Bandwidth against 4.24 MHz (%)"]
    assert dynamics[1] == ["tt", "7", "4.93", "3.53", "+16.3", "1.2", "0.82", "57.3", "71.8", "2.35"]
    assert dynamics[3] == ["ss", "7", "3.21", "4.06", "-24.3", "2.3", "0.61", "49.8", "69.3", "2.92"]
    assert len(dynamics) == 5


@pytest.mark.parametrize("swap", [False, True])
def test_budget_picks_the_largest_terms_and_spread(tmp_path, swap):
    locks = gain_locks(tmp_path, swap)
    worst, other = ("tt", "ss") if swap else ("ss", "tt")
    rows = {row[0]: row[1:] for row in table_cells(datasheet.budget_table(locks))}
    assert rows["Trim quantisation (2.7% step near the landing code)"] == ["±1.4", "1.35", other]
    assert rows["Local Kvco at the lock point against the calibration's chord"] == ["±15", "14.1", worst]
    assert rows["Pump's charge per ps near lock at a held vc against Icp (the switching slope)"] == \
        ["±10", "35.7", other]
    assert rows["Pump current against vc, mirror errors"] == ["±3", "", ""]
    assert rows["Sum"] == ["±37", "", ""]
    window = [cells for label, cells in rows.items() if label.startswith("Window")]
    assert window == [["±41", "-24.3", f"{worst}, N = 7"]]

    assert datasheet.at_lock(datasheet.lock_extreme(locks, "bandwidth", min), "MHz") == f"3.21 MHz ({worst}, N = 7)"
    assert datasheet.at_lock(datasheet.lock_extreme(locks, "bandwidth", max), "MHz") == f"5.04 MHz ({other}, N = 8)"
    assert datasheet.lock_extreme(locks, "margin", min) == (49.8, worst, 7)


def test_lock_extreme_in_either_order_of_n(tmp_path):
    locks = gain_locks(tmp_path)
    for lock in locks.values():
        lock["points"] = dict(reversed(lock["points"].items()))
    assert datasheet.lock_extreme(locks, "bandwidth_error", magnitude=True)[1:] == ("ss", 7)
    assert datasheet.lock_extreme(locks, "bandwidth_error")[1:] == ("tt", 8)
    assert datasheet.lock_extreme(locks, "lag")[1:] == ("ss", 7)


def test_budget_terms_sum_as_the_architecture_gives():
    assert round(sum(budget for _, budget, _ in datasheet.BUDGET)) == datasheet.BUDGET_SUM
    assert datasheet.CENTRE_MHZ * (1 + datasheet.WINDOW / 100) == pytest.approx(6, abs=0.05)
    assert datasheet.CENTRE_MHZ / (1 + datasheet.WINDOW / 100) == pytest.approx(3, abs=0.05)


NEW_GAIN_FIGURES = ["ring_tau_n8_ns", "cvc_n7_pf", "gain_n8_ua", "zero_offset_n7_ps", "gain_ratio_n8",
                    "nominal_bw_n7_mhz", "nominal_peaking_n8_db", "nominal_margin_n7_deg", "bw_error_n8_pct",
                    "margin_min_deg", "bandwidth_low_margin_mhz", "bandwidth_high_margin_mhz", "peaking_margin_db",
                    "bw_spread_pct", "budget_trim_step_pct", "budget_local_kvco_pct", "budget_pump_gain_pct"]


@pytest.mark.parametrize("name", NEW_GAIN_FIGURES)
def test_missing_gain_figure_fails(tmp_path, name):
    folder = gain_folder(tmp_path, "tt", change={name: None})
    with pytest.raises(DatasheetError, match=rf"tt/gain\.json: no figure {name}$"):
        datasheet.read_gain(folder, "tt")


def test_garbled_gain_figure_fails(tmp_path):
    folder = gain_folder(tmp_path, "tt", change={"cvc_n8_pf": "1.0o7"})
    with pytest.raises(DatasheetError, match="cvc_n8_pf: '1.0o7' is not a number"):
        datasheet.read_gain(folder, "tt")


@pytest.mark.parametrize("change, message", [
    ({"bw_spread_pct": 100 * (4.93 / 4.24 - 1)}, "bw_spread_pct = 16.27"),
    ({"margin_min_deg": 57.3}, "margin_min_deg = 57.3"),
    ({"bw_error_n7_pct": 100 * (4.93 / 4.0 - 1)}, "bw_error_n7_pct = 23.25"),
])
def test_gain_figures_that_disagree_with_their_lock_points_fail(tmp_path, change, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_gain(gain_folder(tmp_path, "tt", change=change), "tt")


def test_gain_margins_against_the_rows(tmp_path):
    locks = gain_locks(tmp_path)
    low = datasheet.Row("bowfin", "bandwidth_low", "model.bw_min_mhz", "model", 3.0, None, "MHz", "", ["tt", "ss"],
                        0, False, True)
    peaking = datasheet.Row("bowfin", "peaking", "model.peaking_db", "model", None, 1.5, "dB", "", ["tt", "ss"], 0,
                            False, True)
    results = [datasheet.Result(low, "tt", 4.93, 1.93, 0, "met"), datasheet.Result(low, "ss", 3.21, 0.21, 0, "met"),
               datasheet.Result(peaking, "ss", 2.31, -0.81, 0, "missed")]
    datasheet.check_gain_margins(results, locks)
    results[1] = datasheet.Result(low, "ss", 3.21, 0.71, 0, "met")
    with pytest.raises(DatasheetError, match="bandwidth_low_margin_mhz = 0.21, and row bandwidth_low has a margin of "
                                             "0.71 at ss"):
        datasheet.check_gain_margins(results, locks)


def test_model_sources_of_the_gain_and_noise_rows():
    bowfin = datasheet.load_configuration(ROOT, "bowfin")
    gain = datasheet.source_of(bowfin, bowfin.row("bandwidth_low"), "tt", {})
    noise = datasheet.source_of(bowfin, bowfin.row("jitter"), "ss", {})
    assert gain.key == "model, gain part"
    assert gain.kind == "model, with the ring's lag, the capacitance at vc and the pump's gain near lock measured at " \
                        "the corner"
    assert gain.netlist.startswith("fitted to block runs of the same corner on the extracted pump")
    assert noise.key == "model, noise part"
    assert "jitter transfer of the loop as built" in noise.kind
    stray = datasheet.Row("bowfin", "settling", "model.tau_slow_us", "model", None, 1.0, "us", "", ["tt"], 0, False,
                          True)
    with pytest.raises(DatasheetError, match="no part of the model bench"):
        datasheet.source_of(bowfin, stray, "tt", {})


def test_a_bench_that_lists_more_cells_than_it_simulates_gives_its_own(tmp_path):
    from types import SimpleNamespace
    loop_cells = ["bowfin_pfd", "bowfin_pump", "bowfin_filter", "bowfin_bias", "bowfin_ring", "bowfin_buffer",
                  "bowfin_divider"]
    configuration = SimpleNamespace(path=tmp_path / "bowfin.toml", benches={"supply": {"cell": loop_cells}},
                                    drawn={"bowfin_pump", "bowfin_bias"})
    cells = datasheet.bench_cells(configuration, "supply")
    assert datasheet.netlist_of(cells, configuration.drawn) == "extracted bias, schematic ring, divider and buffers"
    configuration.benches["supply"]["cell"] = ["bowfin_bias", "bowfin_buffer", "bowfin_divider"]
    with pytest.raises(DatasheetError, match="bench supply lists no cell bowfin_ring"):
        datasheet.bench_cells(configuration, "supply")
