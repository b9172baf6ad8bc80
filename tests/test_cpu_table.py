import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "cpu_table.py"

spec = importlib.util.spec_from_file_location("cpu_table", SCRIPT)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss"
process = "ss"

[[corner]]
name = "ff"
process = "ff"

[[spec]]
name = "range"
figure = "vco.f_mhz"

[[spec]]
name = "spacing"
figure = "phases.err_ps"

[[spec]]
name = "spacing_mc"
figure = "phases.err_ps"
samples = 2

[[spec]]
name = "lock_typical"
figure = "loop.lock_ps"
corners = ["tt"]

[[spec]]
name = "lock_corners"
figure = "loop.lock_ps"

[[spec]]
name = "spe_stretch"
figure = "loop.spe_ps"
stretch = true

[[spec]]
name = "logic"
figure = "rtl.failures"
corners = ["tt"]

[[spec]]
name = "slack"
figure = "flow.slack_ns"
corners = ["tt"]
"""

BENCHES = ["loop", "charge", "phases", "vco", "rtl"]

PROJECT = """
[[spec]]
name = "agreement"
figure = "loop.agreement_pct"

[[spec]]
name = "charge"
figure = "charge.final_fc"

[[fault]]
name = "tap_dropped"
patch = "tests/faults/tap_dropped.patch"
fails = "spec:spacing"

[[fault]]
name = "counts_twice"
patch = "tests/faults/counts_twice.patch"
fails = "spec:logic"

[[fault]]
name = "tap_on_ground"
patch = "tests/faults/tap_on_ground.patch"
fails = "lvs"

[[fault]]
name = "only_at_release"
patch = "tests/faults/only_at_release.patch"
fails = "spec:range"
release = true
"""

# signoff's order: the locked rows first, then the project's, each bench once a point
ORDER = [("vco/tt", 100), ("vco/ss", 100), ("vco/ff", 100), ("phases/tt", 50), ("phases/ss", 50), ("phases/ff", 50),
         ("phases/tt_sample_1", 20), ("phases/tt_sample_2", 20), ("loop/tt", 400), ("loop/ss", 500), ("loop/ff", 300),
         ("rtl/tt", 30), ("charge/tt", 200), ("charge/ss", 200), ("charge/ff", 190)]
FAULTS = {"tap_dropped": [("phases/tt", 60), ("phases/ss", 80), ("phases/ff", 70)], "counts_twice": [("rtl/tt", 30)]}


# folder trees as sign-off leaves them

def elapsed(folder, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"Note: Simulation executed from .control section\nTotal elapsed time (seconds) = {seconds} \n"
                                    "Total DRAM available = 24103.809 MB.\n")


def bench_cpu(folder, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(f"failures = 0\nbench_cpu_seconds = {seconds}\n")


def nested_signoff(folder, marked=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("PASS  spec         1 of 1 items passed, 80 s\n")
    (folder / "run").mkdir(parents=True, exist_ok=True)
    if marked:
        (folder / "run" / ".signoff").write_text("")
    else:
        (folder / "run.log.cmd").write_text(f"cd /var/tmp/copy && /opt/signoff/bin/signoff run signoff/bowfin.toml --out {folder}/run -j 1\n")
    return folder / "run"


def write_run(folder, seconds):
    if folder.parent.name in ("loop", "charge", "rtl"):
        bench_cpu(folder, seconds)
    else:
        elapsed(folder, seconds)


def configuration(root, benches=BENCHES):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff/bowfin.limits.toml").write_text(LIMITS)
    listed = "".join(f'\n[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n' for name in benches)
    (root / "signoff/bowfin.toml").write_text(f'include = "signoff/bowfin.limits.toml"\n{listed}{PROJECT}')


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    configuration(root)
    top = root / "build/signoff/bowfin"
    for path, seconds in ORDER:
        write_run(top / "spec" / path, seconds)
    rerun = nested_signoff(top / "faults/tap_dropped")
    for path, seconds in FAULTS["tap_dropped"]:
        write_run(rerun / "spec" / path, seconds)
    rerun = nested_signoff(top / "faults/counts_twice", marked=False)
    for path, seconds in FAULTS["counts_twice"]:
        write_run(rerun / "spec" / path, seconds)
    nested_signoff(top / "faults/tap_on_ground")
    (top / "drc").mkdir()
    (top / "drc/main.log").write_text("Total elapsed: 20.240s  Memory: 495.00M\n")
    # a command bench's own simulations are in its bench CPU
    elapsed(top / "spec/loop/ss/lock/band8", 14)
    stages = tmp_path / "stages"
    stages.mkdir()
    (stages / "layout").write_text("100.0 90.0 5.0\n")
    (stages / "test").write_text("400.0 350.0 25.5\n")
    (stages / "bowfin").write_text("1500.0 1400.0 60.0\n")
    return root


def arguments(root, *more, cores=4):
    stages = root.parent / "stages"
    return ["--root", root, "--signoff", f"bowfin={root / 'build/signoff/bowfin'}={cores}",
            "--stage", f"layout={stages / 'layout'}", "--stage", f"test={stages / 'test'}",
            "--stage", f"bowfin={stages / 'bowfin'}", *more]


def run(argv, capsys):
    status = cpu_table.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return status, out, err


def loaded(root, cores=4):
    folder = root / "build/signoff/bowfin"
    return cpu_table.Configuration("bowfin", folder, cores, cpu_table.find_runs(folder),
                                   cpu_table.plan_of(root / "signoff/bowfin.toml", root))


def runs(*seconds):
    return [cpu_table.Run("spec", f"spec/bench/{index}", value, "ngspice elapsed") for index, value in enumerate(seconds)]


# the order of runs

def test_rows_in_file_order_each_point_once(project):
    plan = cpu_table.plan_of(project / "signoff/bowfin.toml", project)
    assert ["/".join(run) for run in plan.spec] == [path for path, _ in ORDER]
    assert {fault: ["/".join(run) for run in runs] for fault, runs in plan.faults.items()} == {
        "tap_dropped": ["phases/tt", "phases/ss", "phases/ff"], "counts_twice": ["rtl/tt"], "tap_on_ground": []}


def test_bench_order_does_not_change_the_order(project):
    first = cpu_table.plan_of(project / "signoff/bowfin.toml", project)
    configuration(project, list(reversed(BENCHES)))
    assert cpu_table.plan_of(project / "signoff/bowfin.toml", project) == first


def test_the_real_configuration():
    plan = cpu_table.plan_of(ROOT / "signoff/bowfin.toml", ROOT)
    spec = ["/".join(run) for run in plan.spec]
    assert spec[:6] == ["vco/tt", "vco/ss", "vco/ff", "pump/tt", "pump/ss", "pump/ff"]
    assert spec.count("pump/tt_sample_30") == 1 and "pump/tt_sample_31" not in spec
    assert spec.index("phases/tt_sample_20") < spec.index("loop/tt") < spec.index("model/tt") < spec.index("rtl/tt")
    # charge_final lists its corners longest first
    assert spec[-3:] == ["charge/ff", "charge/tt", "charge/ss"]
    # the flow bench has no corners and runs once, after the logic's bench
    assert spec.index("rtl/tt") < spec.index("flow/tt") < spec.index("charge/ff")
    # the supply bench holds each band over the supply at every corner, after the flow bench,
    # its longest corner first
    assert spec[-6:-3] == ["supply/ff", "supply/tt", "supply/ss"]
    assert len(spec) == 3 + 33 + 23 + 3 + 3 + 1 + 1 + 3 + 3
    assert {fault: ["/".join(run) for run in runs] for fault, runs in plan.faults.items()} == {
        "ring_reference_diode_short": ["model/ss"],
        "clockgen_tap_dropped": ["phases/tt", "phases/ss", "phases/ff"],
        "calibration_counts_n_twice": ["rtl/tt"]}


# the schedule

@pytest.mark.parametrize("order, end, last", [((4, 1, 1, 5), 7, 3), ((5, 4, 1, 1), 6, 3), ((1, 1, 5, 4), 6, 2)])
def test_order_changes_the_finish(order, end, last):
    # the same four runs on two workers end at 7 s when the longest comes last
    listed = runs(*order)
    assert cpu_table.list_schedule(listed, 2, 0.0, 1.0) == (end, listed[last])
    assert cpu_table.list_schedule(listed, 2, 10.0, 2.5) == (10 + 2.5 * end, listed[last])


@pytest.mark.parametrize("first, second", [(9.0, 5.0), (5.0, 9.0)])
def test_the_longer_run_ends_last_in_either_order(first, second):
    listed = runs(first, second, 1.0)
    end, last = cpu_table.list_schedule(listed, 2, 0.0, 1.0)
    # the third run follows the shorter one and still ends first
    assert end == 9.0
    assert last.seconds == 9.0
    assert cpu_table.list_schedule(listed, 1, 0.0, 1.0) == (15.0, listed[2])


@pytest.mark.parametrize("cores, faults, workers", [(7, 3, 2), (5, 2, 2), (4, 3, 1), (1, 3, 1), (8, 0, 8)])
def test_faults_share_the_workers(cores, faults, workers):
    assert cpu_table.fault_workers(cores, faults) == workers
    assert cpu_table.spec_workers(cores) == cores


def test_schedule_known_answer(project):
    steps = cpu_table.schedule(loaded(project), 1.0)
    assert [(step.name, step.workers, len(step.runs), step.start, step.end) for step in steps] == [
        ("spec", 4, 15, 0.0, 620.0),
        # three faults on four workers leave one each
        ("faults:tap_dropped", 1, 3, 620.0, 830.0),
        ("faults:counts_twice", 1, 1, 620.0, 650.0),
        ("faults:tap_on_ground", 1, 0, 620.0, 620.0)]
    assert steps[0].last.path == "spec/loop/ss"
    assert steps[1].last.path == "faults/tap_dropped/run/spec/phases/ff"
    assert cpu_table.last_step(steps) is steps[1]


@pytest.mark.parametrize("path_seconds, end, last", [(None, 620.0, "spec/loop/ss"), (250, 570.0, "spec/charge/ss")])
def test_a_bench_with_parts_side_by_side_counts_its_longer_chain(project, path_seconds, end, last):
    text = "failures = 0\nbench_cpu_seconds = 500\n"
    if path_seconds is not None:
        text += f"bench_path_cpu_seconds = {path_seconds}\n"
    (project / "build/signoff/bowfin/spec/loop/ss/command.log").write_text(text)
    configuration = loaded(project)
    loop, = [run for run in configuration.runs if run.path == "spec/loop/ss"]
    assert (loop.seconds, loop.label) == ((500.0, "bench CPU") if path_seconds is None else (250.0, "bench path CPU"))
    spec = cpu_table.schedule(configuration, 1.0)[0]
    assert (spec.end, spec.last.path) == (end, last)


def test_faults_beside_each_other_on_more_workers(project):
    steps = cpu_table.schedule(loaded(project, cores=8), 2.0)
    # the loop at ss starts at 20 s behind the samples, and the faults get 8 // 3 = 2 workers each
    assert steps[0].end == 2.0 * 520
    assert (steps[1].workers, steps[1].end) == (2, 2.0 * (520 + 60 + 70))
    assert steps[1].last.path == "faults/tap_dropped/run/spec/phases/ff"


def test_estimate_known_answer(project, capsys):
    status, out, _ = run(arguments(project), capsys)
    assert status == 0
    lines = out.splitlines()
    assert lines[-1] == "estimate: 2046.0 s at 2.2 times the CPU, budget 7200 s, within"
    assert ("critical path: layout 220.0 s, then bowfin 1826.0 s, whose faults:tap_dropped stage ends last "
            "with faults/tap_dropped/run/spec/phases/ff, 2046.0 s in all") in lines
    assert "measured: layout and the longest path beside it took 1600.0 s of wall time, 3520.0 s at 2.2 times" in lines
    assert ["bowfin", "spec", "4", "15", "0.0", "1364.0", "spec/loop/ss"] in [line.split() for line in lines]


def test_side_path_can_be_critical(project, capsys):
    (project.parent / "stages/test").write_text("2000.0 1900.0 100.0\n")
    status, out, _ = run(arguments(project, "--scale", "1", "--budget", "2000"), capsys)
    assert status == 0
    lines = out.splitlines()
    assert "critical path: layout 100.0 s, then the side path test 2000.0 s on one core, 2100.0 s in all" in lines
    assert lines[-1] == "estimate: 2100.0 s at 1 times the CPU, budget 2000 s, over"


def test_two_side_stages_critical(project, capsys):
    stages = project.parent / "stages"
    (stages / "pump").write_text("900.0 640.0 20.0\n")
    status, out, _ = run(arguments(project, "--stage", f"pump={stages / 'pump'}", "--side", "test", "--side", "pump"), capsys)
    assert status == 0
    assert "critical path: layout 220.0 s, then the side path test, pump 2278.1 s on one core, 2498.1 s in all" in out.splitlines()


def test_side_stages_add_up_on_their_core(project):
    stages = project.parent / "stages"
    (stages / "pump").write_text("700.0 640.0 20.0\n")
    read = {name: cpu_table.read_stage(name, stages / name) for name in ("layout", "test", "pump", "bowfin")}
    paths, critical, total = cpu_table.critical_path([loaded(project)], read, 2.0, ("test", "pump"))
    assert paths == {"test, pump": 2.0 * (375.5 + 660.0), "bowfin": 2.0 * 830}
    assert (critical, total) == ("test, pump", 2.0 * (100.0 + 1035.5))
    # walls: test 400 and pump 700 one after the other, bowfin 1500 beside them
    assert cpu_table.measured_path(read, ("test", "pump")) == 100.0 + 1500.0
    read["bowfin"] = cpu_table.Stage("bowfin", 1000.0, 900.0, 10.0)
    assert cpu_table.measured_path(read, ("test", "pump")) == 100.0 + 1100.0


def test_tables_of_runs_and_groups(project, capsys):
    _, out, _ = run(arguments(project), capsys)
    rows = [line.split() for line in out.splitlines()]
    assert ["bowfin", "spec", "spec/loop/ss", "500.0", "bench", "CPU"] in rows
    assert ["bowfin", "spec", "spec/vco/ss", "100.0", "ngspice", "elapsed"] in rows
    assert ["bowfin", "spec", "15", "2310.0", "500.0", "spec/loop/ss"] in rows
    assert ["bowfin", "faults:tap_dropped", "3", "210.0", "80.0", "faults/tap_dropped/run/spec/phases/ss"] in rows
    assert not any("band8" in line for line in out.splitlines())
    listed = [row[2] for row in rows if len(row) == 6 and row[0] == "bowfin" and row[4] in ("bench", "ngspice")]
    assert listed[:3] == ["spec/vco/tt", "spec/vco/ss", "spec/vco/ff"]
    assert listed.index("spec/rtl/tt") < listed.index("spec/charge/tt") < listed.index("faults/tap_dropped/run/spec/phases/tt")


# bad input, each of which fails the table

def failure(argv, capsys):
    status, out, err = run(argv, capsys)
    assert status == 1
    assert out == ""
    return err


@pytest.mark.parametrize("path", ["spec/loop/ff", "spec/phases/tt_sample_2", "faults/tap_dropped/run/spec/phases/ss"])
def test_a_run_without_its_folder(project, capsys, path):
    folder = project / "build/signoff/bowfin" / path
    for log in folder.iterdir():
        log.unlink()
    folder.rmdir()
    err = failure(arguments(project), capsys)
    assert path.split("/spec/")[-1].removeprefix("spec/") in err
    assert "no folder" in err


@pytest.mark.parametrize("path", ["spec/loop/fs", "spec/vco/tt_sample_1", "faults/tap_on_ground/run/spec/pump/tt",
                                  "faults/unknown/run/spec/phases/tt", "spec/flow/tt", "pex/run", "faults/counts_twice"])
def test_a_folder_the_order_does_not_name(project, capsys, path):
    folder = project / "build/signoff/bowfin" / path
    elapsed(folder, 10)
    if path == "faults/counts_twice":
        (folder / "run.log.cmd").unlink()
    err = failure(arguments(project), capsys)
    assert str(folder) in err
    assert "does not name" in err


@pytest.mark.parametrize("path, text", [
    ("spec/vco/ss/run.log", "Total elapsed time (seconds) = 1.2.3 \n"),
    ("spec/vco/ss/run.log", "Note: Simulation executed from .control section\n"),
    ("spec/loop/tt/command.log", "bench_cpu_seconds = nan\n"),
    ("spec/loop/tt/command.log", "failures = 0\n"),
    ("spec/loop/tt/command.log", "bench_cpu_seconds = 400\nbench_path_cpu_seconds = x\n"),
    ("spec/loop/tt/command.log", "bench_cpu_seconds = 400\nbench_path_cpu_seconds = 401\n"),
    ("faults/tap_dropped/run/spec/phases/tt/run.log", "Total elapsed time (seconds) = -4 \n"),
])
def test_garbled_log_names_the_file(project, capsys, path, text):
    log = project / "build/signoff/bowfin" / path
    log.write_text(text)
    assert str(log) in failure(arguments(project), capsys)


@pytest.mark.parametrize("text", ["[[spec]\n", '[[spec]]\nname = "x"\n',
                                  '[[spec]]\nname = "y"\nfigure = "vco.f"\nsamples = "many"\n',
                                  '[[fault]]\nname = "z"\nfails = "spec:no_such_row"\n',
                                  '[[fault]]\nfails = "spec:range"\n',
                                  '[[spec]]\nname = "v"\nfigure = "vco.f"\nat = {vdd = [1.7, 1.9]}\n'])
def test_a_configuration_that_cannot_be_read(project, capsys, text):
    path = project / "signoff/bowfin.toml"
    path.write_text(path.read_text() + text)
    assert str(path.relative_to(project)) in failure(arguments(project), capsys)


def test_a_missing_include(project, capsys):
    path = project / "signoff/bowfin.toml"
    path.write_text(path.read_text().replace("bowfin.limits.toml", "none.toml"))
    assert "signoff/none.toml: cannot be read" in failure(arguments(project), capsys)


@pytest.mark.parametrize("made", [False, True])
def test_missing_folder_or_one_without_runs(project, capsys, made):
    folder = project / "build/signoff/bowfin"
    shutil.rmtree(folder)
    if made:
        (folder / "drc").mkdir(parents=True)
    assert str(folder) in failure(arguments(project), capsys)


@pytest.mark.parametrize("text", [None, "", "100.0 90.0\n", "100.0 ninety 5.0\n", "1 2 3\n4 5 6\n"])
def test_missing_or_garbled_stage(project, capsys, text):
    stage = project.parent / "stages/test"
    if text is None:
        stage.unlink()
    else:
        stage.write_text(text)
    assert str(stage) in failure(arguments(project), capsys)


def test_side_stage_without_its_file_fails(project, capsys):
    assert "no --stage pump=FILE" in failure(arguments(project, "--side", "test", "--side", "pump"), capsys)


def test_exit_status_from_the_command_line(project):
    (project / "signoff/bowfin.toml").unlink()
    done = subprocess.run([sys.executable, SCRIPT, *map(str, arguments(project))], capture_output=True, text=True)
    assert done.returncode == 1
    assert "bowfin.toml" in done.stderr
    assert done.stdout == ""
