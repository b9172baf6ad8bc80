import hashlib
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


@pytest.mark.parametrize("text, message", [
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
