import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOCK = "band 0 trim 57 cal_fail 0 difference 166 vc 1.021 frequency 8e8 kvco 1.2e8"


def tclsh(script, *words):
    return subprocess.run(["tclsh", str(ROOT / "scripts" / script), *map(str, words)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("words", [[], ["a", "b", "1.8"], ["a", "b", "1.8", LOCK, "extra"]])
def test_noise_runs_refuses_a_wrong_command_line(words):
    result = tclsh("noise_runs.tcl", *words)
    assert result.returncode == 2
    assert "usage: tclsh scripts/noise_runs.tcl" in result.stderr


def test_noise_runs_fails_without_its_includes(tmp_path):
    result = tclsh("noise_runs.tcl", tmp_path / "model", tmp_path / "missing.spice", 1.8, LOCK)
    assert result.returncode == 1
    assert "missing.spice" in result.stderr
    assert not (tmp_path / "model").exists()


@pytest.mark.parametrize("count", [1, 7, 9])
def test_held_cases_refuses_a_wrong_command_line(count):
    result = tclsh("charge.tcl", "held-cases", *["x"] * (count - 1))
    assert result.returncode == 2
    assert "usage: tclsh scripts/charge.tcl held-cases" in result.stderr


def test_held_cases_fails_without_its_includes(tmp_path):
    result = tclsh("charge.tcl", "held-cases", tmp_path / "charge", tmp_path / "missing.spice", 1.8, 57, 1.021, 1.077e-10,
                   tmp_path / "held_cases.txt")
    assert result.returncode == 1
    assert "missing.spice" in result.stderr
    assert not (tmp_path / "held_cases.txt").exists()


# a process of its own, waited for or stopped

def spice_tcl(tmp_path, body):
    script = tmp_path / "run.tcl"
    script.write_text(f"source {{{ROOT / 'scripts' / 'spice.tcl'}}}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def test_finish_waits_for_the_runs(tmp_path):
    log = tmp_path / "runs.log"
    result = spice_tcl(tmp_path, f"""set channel [spice::start {{sh -c "sleep 1; echo done > {tmp_path / 'mark'}; echo ran"}} {{{log}}}]
set seconds [spice::finish $channel {{{log}}}]
puts [string trim [spice::read_file {{{tmp_path / 'mark'}}}]]
puts [expr {{$seconds >= 0}}]""")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["done", "1"]
    assert log.read_text().strip() == "ran"


def test_finish_fails_with_the_end_of_the_log(tmp_path):
    log = tmp_path / "runs.log"
    lines = "; ".join(f"echo line{index}" for index in range(12))
    result = spice_tcl(tmp_path, f"""set channel [spice::start {{sh -c "{lines}; exit 3"}} {{{log}}}]
if {{[catch {{spice::finish $channel {{{log}}}}} message]}} {{
    puts $message
    exit 1
}}""")
    assert result.returncode == 1
    assert "child process exited abnormally" in result.stdout
    assert "line11" in result.stdout and "line2" in result.stdout and "line1\n" not in result.stdout
    assert str(log) in result.stdout


def test_stop_ends_the_runs_and_their_children(tmp_path):
    log = tmp_path / "runs.log"
    mark = tmp_path / "sleeper"
    result = spice_tcl(tmp_path, f"""set channel [spice::start {{sh -c "sleep 300 & echo \\$! > {mark}; wait"}} {{{log}}}]
while {{![file exists {{{mark}}}] || [string trim [spice::read_file {{{mark}}}]] eq ""}} {{
    after 50
}}
set sleeper [string trim [spice::read_file {{{mark}}}]]
spice::stop $channel
catch {{close $channel}}
puts [catch {{exec kill -0 $sleeper}}]""")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "1"
