import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "cpu_table.py"

spec = importlib.util.spec_from_file_location("cpu_table", SCRIPT)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


# folder trees as sign-off leaves them

def elapsed(folder, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"Note: Simulation executed from .control section\nTotal elapsed time (seconds) = {seconds} \n"
                                    "Total DRAM available = 24103.809 MB.\n")


def bench_cpu(folder, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(f"failures = 0\nbench_cpu_seconds = {seconds}\n")


def untimed(folder, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("cases = 14\nfailures = 0\n")


def nested_signoff(folder, marked=True):
    untimed(folder)
    (folder / "run").mkdir(parents=True, exist_ok=True)
    if marked:
        (folder / "run" / ".signoff").write_text("")
    else:
        (folder / "run.log.cmd").write_text(f"cd /var/tmp/copy && /opt/signoff/bin/signoff run signoff/bowfin.toml --out {folder}/run -j 1\n")
    return folder / "run"


@pytest.fixture
def bowfin(tmp_path):
    top = tmp_path / "bowfin"
    elapsed(top / "spec/vco/ss", 100.0)
    elapsed(top / "spec/vco/tt", 300.0)
    elapsed(top / "spec/phases/tt", 20)
    elapsed(top / "spec/phases/tt_sample_1", 40)
    bench_cpu(top / "spec/loop/tt", 500.5)
    untimed(top / "spec/rtl/tt", "command.log")
    (top / "drc").mkdir()
    (top / "drc/main.log").write_text("Total elapsed: 20.240s  Memory: 495.00M\n")
    elapsed(top / "pex/run", 10)
    rerun = nested_signoff(top / "faults/tap_dropped")
    elapsed(rerun / "spec/phases/tt", 60)
    elapsed(rerun / "spec/phases/ss", 80)
    rerun = nested_signoff(top / "faults/clean-spec", marked=False)
    elapsed(rerun / "spec/phases/tt", 30)
    bench_cpu(top / "faults/counts_twice", 12)
    (top / "faults/clean-0123abcd.log").write_text("bench_cpu_seconds = 99\n")
    return top


@pytest.fixture
def pump(tmp_path):
    top = tmp_path / "pump"
    elapsed(top / "spec/pump/ss", 300)
    elapsed(top / "spec/pump/tt", 200)
    return top


@pytest.fixture
def stages(tmp_path):
    folder = tmp_path / "stages"
    folder.mkdir()
    (folder / "layout").write_text("100.0 90.0 5.0\n")
    (folder / "test").write_text("400.0 350.0 25.5\n")
    (folder / "bowfin").write_text("1500.0 1400.0 60.0\n")
    return folder


def arguments(bowfin, pump, stages, *more):
    return ["--signoff", f"bowfin={bowfin}=4", "--signoff", f"pump={pump}=1",
            "--stage", f"layout={stages / 'layout'}", "--stage", f"test={stages / 'test'}",
            "--stage", f"bowfin={stages / 'bowfin'}", *more]


def run(argv, capsys):
    status = cpu_table.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return status, out, err


def by_group(runs):
    return {group.name: {run.path: run.seconds for run in group.runs} for group in cpu_table.groups_of(runs)}


# discovery and grouping

def test_runs_are_grouped_by_check_and_by_fault(bowfin):
    groups = by_group(cpu_table.find_runs(bowfin))
    assert list(groups) == ["spec", "pex", "faults:clean-spec", "faults:counts_twice", "faults:tap_dropped"]
    assert groups["spec"] == {"spec/loop/tt": 500.5, "spec/phases/tt": 20, "spec/phases/tt_sample_1": 40,
                              "spec/rtl/tt": None, "spec/vco/ss": 100, "spec/vco/tt": 300}
    assert groups["pex"] == {"pex/run": 10}
    assert groups["faults:tap_dropped"] == {"faults/tap_dropped/run/spec/phases/ss": 80, "faults/tap_dropped/run/spec/phases/tt": 60}
    assert groups["faults:clean-spec"] == {"faults/clean-spec/run/spec/phases/tt": 30}
    assert groups["faults:counts_twice"] == {"faults/counts_twice": 12}


def test_a_command_bench_counts_its_own_simulations(tmp_path):
    bench_cpu(tmp_path / "spec/loop/ss", 1500)
    elapsed(tmp_path / "spec/loop/ss/lock/band8", 14)
    (tmp_path / "spec/loop/ss/loop").mkdir(parents=True)
    (tmp_path / "spec/loop/ss/loop/run.log").write_text("no time line\n")
    runs = cpu_table.find_runs(tmp_path)
    assert [(run.path, run.seconds) for run in runs] == [("spec/loop/ss", 1500)]


def test_labels_name_the_source(bowfin):
    labels = {run.path: run.label for run in cpu_table.find_runs(bowfin)}
    assert labels["spec/vco/ss"] == "ngspice elapsed"
    assert labels["spec/loop/tt"] == "bench CPU"
    assert labels["spec/rtl/tt"] == "not timed"


def test_group_sums_and_bounds(bowfin):
    groups = {group.name: group for group in cpu_table.groups_of(cpu_table.find_runs(bowfin))}
    spec = groups["spec"]
    assert spec.total == 960.5
    assert spec.longest.path == "spec/loop/tt"
    assert [run.path for run in spec.untimed] == ["spec/rtl/tt"]
    assert spec.bound(4) == 960.5 / 4 + 500.5
    assert groups["faults:tap_dropped"].bound(4) == 140 / 4 + 80


@pytest.mark.parametrize("first, second", [(9.0, 5.0), (5.0, 9.0)])
def test_longest_in_either_order(tmp_path, first, second):
    elapsed(tmp_path / "spec/a/tt", first)
    elapsed(tmp_path / "spec/b/tt", second)
    group, = cpu_table.groups_of(cpu_table.find_runs(tmp_path))
    assert group.longest.seconds == 9.0
    assert group.longest.path == ("spec/a/tt" if first > second else "spec/b/tt")
    assert group.bound(2) == 14 / 2 + 9


def test_samples_sort_by_number(tmp_path):
    for sample in (10, 2, 1):
        elapsed(tmp_path / f"spec/phases/tt_sample_{sample}", sample)
    group, = cpu_table.groups_of(cpu_table.find_runs(tmp_path))
    assert [run.path for run in group.runs] == ["spec/phases/tt_sample_1", "spec/phases/tt_sample_2", "spec/phases/tt_sample_10"]


# the estimate

def test_estimate_known_answer(bowfin, pump, stages, capsys):
    status, out, _ = run(arguments(bowfin, pump, stages), capsys)
    assert status == 0
    # two faults share the four cores, and the slowest of the faults' groups sets their time
    bowfin_seconds = (960.5 / 4 + 500.5) + (10 / 4 + 10) + max(30 / 2 + 30, 12 / 2 + 12, 140 / 2 + 80)
    assert bowfin_seconds == 903.125
    total = 100.0 + bowfin_seconds
    lines = out.splitlines()
    assert lines[-1] == f"estimate: {total * 3.5:.1f} s at 3.5 times the CPU, budget 7200 s, within"
    assert lines[-1] == "estimate: 3510.9 s at 3.5 times the CPU, budget 7200 s, within"
    assert "critical path: layout 100.0 s + bowfin 903.1 s = 1003.1 s" in lines
    assert "the bound covers the timed runs only" in out


def test_paths_and_critical(bowfin, pump, stages):
    configurations = [cpu_table.Configuration("bowfin", bowfin, 4, cpu_table.find_runs(bowfin)),
                      cpu_table.Configuration("pump", pump, 1, cpu_table.find_runs(pump))]
    read = {name: cpu_table.read_stage(name, stages / name) for name in ("layout", "test")}
    paths, critical, total = cpu_table.critical_path(configurations, read)
    assert paths == {"test": 375.5, "bowfin": 903.125, "pump": 800.0}
    assert critical == "bowfin"
    assert total == 1003.125

    (stages / "test").write_text("2000.0 900.0 100.0\n")
    read["test"] = cpu_table.read_stage("test", stages / "test")
    assert cpu_table.critical_path(configurations, read)[1:] == ("test", 1100.0)


def test_side_stages_add_up_on_their_core(bowfin, pump, stages):
    configurations = [cpu_table.Configuration("bowfin", bowfin, 4, cpu_table.find_runs(bowfin)),
                      cpu_table.Configuration("pump", pump, 1, cpu_table.find_runs(pump))]
    (stages / "pump").write_text("700.0 640.0 20.0\n")
    read = {name: cpu_table.read_stage(name, stages / name) for name in ("layout", "test", "pump", "bowfin")}
    paths, critical, total = cpu_table.critical_path(configurations, read, ("test", "pump"))
    assert paths == {"test, pump": 375.5 + 660.0, "bowfin": 903.125}
    assert (critical, total) == ("test, pump", 100.0 + 1035.5)
    # walls: test 400 and pump 700 one after the other, bowfin 1500 beside them
    assert cpu_table.measured_path(read, ("test", "pump")) == 100.0 + 1500.0
    read["bowfin"] = cpu_table.Stage("bowfin", 1000.0, 900.0, 10.0)
    assert cpu_table.measured_path(read, ("test", "pump")) == 100.0 + 1100.0


def test_side_stage_without_its_file_fails(bowfin, pump, stages, capsys):
    status, _, err = run(arguments(bowfin, pump, stages, "--side", "test", "--side", "pump"), capsys)
    assert status == 1
    assert "no --stage pump=FILE" in err


def test_over_budget_still_exits_zero(bowfin, pump, stages, capsys):
    status, out, _ = run(arguments(bowfin, pump, stages, "--scale", "2", "--budget", "2000"), capsys)
    assert status == 0
    assert out.splitlines()[-1] == "estimate: 2006.2 s at 2 times the CPU, budget 2000 s, over"


def test_not_timed_is_listed_never_zero(bowfin, pump, stages, capsys):
    _, out, _ = run(arguments(bowfin, pump, stages), capsys)
    row, = [line.split() for line in out.splitlines() if "spec/rtl/tt" in line and "bowfin" in line][:1]
    assert row == ["bowfin", "spec", "spec/rtl/tt", "-", "not", "timed"]
    assert "0.0" not in row


def test_nested_signoff_logs_are_not_runs(bowfin):
    paths = [run.path for run in cpu_table.find_runs(bowfin)]
    assert "faults/tap_dropped" not in paths
    assert "faults/clean-spec" not in paths


# bad input

@pytest.mark.parametrize("path, text", [
    ("spec/vco/ss/run.log", "Total elapsed time (seconds) = 1.2.3 \n"),
    ("spec/loop/tt/command.log", "bench_cpu_seconds = nan\n"),
])
def test_garbled_time_names_the_file(bowfin, pump, stages, capsys, path, text):
    log = bowfin / path
    log.write_text(text)
    status, out, err = run(arguments(bowfin, pump, stages), capsys)
    assert status == 1
    assert str(log) in err
    assert out == ""


@pytest.mark.parametrize("made", [False, True])
def test_missing_folder_or_one_without_runs(tmp_path, pump, stages, capsys, made):
    folder = tmp_path / "signoff"
    if made:
        (folder / "drc").mkdir(parents=True)
    status, _, err = run(arguments(folder, pump, stages), capsys)
    assert status == 1
    assert str(folder) in err


@pytest.mark.parametrize("text", [None, "", "100.0 90.0\n", "100.0 ninety 5.0\n", "1 2 3\n4 5 6\n"])
def test_missing_or_garbled_stage(bowfin, pump, stages, capsys, text):
    stage = stages / "test"
    if text is None:
        stage.unlink()
    else:
        stage.write_text(text)
    status, _, err = run(arguments(bowfin, pump, stages), capsys)
    assert status == 1
    assert str(stage) in err


def test_exit_status_from_the_command_line(tmp_path, pump, stages):
    missing = tmp_path / "nowhere"
    done = subprocess.run([sys.executable, SCRIPT, *arguments(missing, pump, stages)], capture_output=True, text=True)
    assert done.returncode == 1
    assert str(missing) in done.stderr


@pytest.mark.parametrize("first, second", [(300.0, 100.0), (100.0, 300.0)])
def test_faults_run_side_by_side_on_their_share(tmp_path, first, second):
    bench_cpu(tmp_path / "spec/model/tt", 50)
    bench_cpu(tmp_path / "faults/a/run/spec/model/tt", first)
    bench_cpu(tmp_path / "faults/b/run/spec/model/tt", second)
    configuration = cpu_table.Configuration("bowfin", tmp_path, 5, cpu_table.find_runs(tmp_path))
    # five cores over two faults leave two each
    assert cpu_table.configuration_seconds(configuration) == (50 / 5 + 50) + (300 / 2 + 300)
