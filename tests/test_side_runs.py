import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# a stand-in for ngspice -b DECK: the deck holds shell lines, run in the deck's folder
SIMULATOR = """#!/bin/sh
. "./$2"
"""

# a chain of runs: each deck's shell lines in a folder of its own under the test's folder,
# and the log text of each, with the chain's global word read after each run
CHAIN = """
proc chain {name args} {
    global word base
    set out {}
    set index 0
    foreach lines $args {
        set deck [file join $base $name[incr index] deck.sp]
        file mkdir [file dirname $deck]
        spice::write_file $deck $lines
        lappend out "[string trim [spice::run $deck [file join [file dirname $deck] run.log]]]/$word"
    }
    return $out
}
"""


def run_tcl(tmp_path, body, ticks=False):
    simulator = tmp_path / "simulator.sh"
    simulator.write_text(SIMULATOR)
    simulator.chmod(0o755)
    script = tmp_path / "run.tcl"
    # with ticks, every reading of the CPU clock adds half a second, so each run counts 0.5 s
    clock = "set ticks 0\nproc spice::child_seconds {} { global ticks; set ticks [expr {$ticks + 0.5}] }\n" if ticks else ""
    script.write_text(f"source {{{ROOT / 'scripts' / 'spice.tcl'}}}\nset spice::simulator {{{simulator}}}\n"
                      f"set base {{{tmp_path}}}\n{clock}{CHAIN}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=120)


def wait_for(path, polls=400):
    """shell lines that wait for path, at most polls times 50 ms, and fail after"""
    return (f"n=0; while [ ! -e {path} ]; do n=$((n+1)); [ $n -gt {polls} ] && {{ echo timed out; exit 3; }};"
            " sleep 0.05; done")


def test_chains_run_at_once(tmp_path):
    # each chain's first run waits for the others' marks, so runs one after another never end
    marks = [tmp_path / f"mark{name}" for name in "abc"]
    decks = {name: f"touch {mark}; " + "; ".join(wait_for(other) for other in marks) + f"; echo {name}"
             for name, mark in zip("abc", marks)}
    result = run_tcl(tmp_path, "puts [spice::beside [list "
                     + " ".join(f"{name} {{set word {name.upper()}}} [list chain {name} {{{decks[name]}}} {{echo again}}]"
                                for name in "abc")
                     + "]]")
    assert result.returncode == 0, result.stderr
    found = result.stdout.split()
    # each chain's results by name, with its own global after each run
    assert found == ["a", "{a/A", "again/A}", "b", "{b/B", "again/B}", "c", "{c/C", "again/C}"]
    assert (tmp_path / "b1" / "run.log").read_text().strip() == "b"


def test_each_chain_counts_its_own_runs(tmp_path):
    result = run_tcl(tmp_path, "set word x\nspice::beside {a {} {chain a {echo 1} {echo 2}} b {} {chain b {echo 1}} "
                     "c {} {chain c {echo 1} {echo 2} {echo 3}} d {} {expr 1}}\n"
                     "puts [dict get $spice::seconds a]/[dict get $spice::seconds b]/[dict get $spice::seconds c]"
                     "/[dict get $spice::seconds d]\nputs $spice::overlap\n"
                     "spice::beside {e {} {chain e {echo 1} {echo 2}} f {} {chain f {echo 1}}}\nputs $spice::overlap",
                     ticks=True)
    assert result.returncode == 0, result.stderr
    # 3 s of runs beside the longest chain's 1.5 s, then 1.5 s beside 1 s
    assert result.stdout.split() == ["1.0/0.5/1.5/0", "1.5", "2.0"]


def test_a_failed_run_stops_the_other_chains(tmp_path):
    sleeper = tmp_path / "sleeper"
    result = run_tcl(tmp_path, f"""set word x
if {{![catch {{spice::beside [list a {{}} [list chain a {{echo $$ > {sleeper}.part; mv {sleeper}.part {sleeper}; sleep 300}}] \\
    b {{}} [list chain b {{{wait_for(sleeper)}; echo "Error: planted"}}]]}} message]}} {{
    puts "no error"
    exit 1
}}
puts $message
set pid [string trim [spice::read_file {{{sleeper}}}]]
set gone 0
for {{set poll 0}} {{$poll < 200 && !$gone}} {{incr poll}} {{
    set gone [catch {{exec kill -0 $pid}}]
    after 50
}}
puts "gone $gone"
puts [llength $spice::flight]""")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("b: ngspice failed on") and "Error: planted" in lines[0]
    assert str(tmp_path / "b1" / "run.log") in lines[0]
    assert lines[1:] == ["gone 1", "0"]


def test_a_chain_that_errors_names_itself(tmp_path):
    result = run_tcl(tmp_path, "set word x\nputs [catch {spice::beside {a {} {chain a {echo 1}} b {} {error broken}}} message]\n"
                     "puts $message")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["1", "b: broken"]


def test_a_run_that_exits_badly_fails_its_chain(tmp_path):
    result = run_tcl(tmp_path, "set word x\nputs [catch {spice::beside {a {} {chain a {echo partial; exit 3}}}} message]\n"
                     "puts $message")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "1"
    assert lines[1].startswith("a: ngspice failed on") and "ngspice exited with: child process exited abnormally" in lines[1]
    assert (tmp_path / "a1" / "run.log").read_text().strip() == "partial"


def test_a_run_outside_chains_waits_in_place(tmp_path):
    result = run_tcl(tmp_path, "set word plain\nputs [chain a {echo 1} {echo 2}]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1/plain", "2/plain"]


def test_one_run_at_a_time_keeps_the_bench_priority(tmp_path):
    # three runs in flight at once: the first at the bench's own priority, the others at nice 19
    marks = [tmp_path / f"mark{name}" for name in "abc"]
    decks = {name: f"touch {mark}; " + "; ".join(wait_for(other) for other in marks) + "; nice"
             for name, mark in zip("abc", marks)}
    result = run_tcl(tmp_path, "set word x\nputs [spice::beside [list "
                     + " ".join(f"{name} {{}} [list chain {name} {{{decks[name]}}}]" for name in "abc")
                     + "]]")
    assert result.returncode == 0, result.stderr
    base = os.nice(0)
    levels = [int(word.strip("{}").split("/")[0]) for word in result.stdout.split()[1::2]]
    assert levels == [base, min(base + 19, 19), min(base + 19, 19)]


def test_a_run_started_after_the_first_ends_takes_its_priority(tmp_path):
    # a's second run starts while b's niced run goes on, and takes the bench's priority
    first, second = tmp_path / "marka", tmp_path / "markb"
    result = run_tcl(tmp_path, "set word x\nputs [spice::beside [list "
                     f"a {{}} [list chain a {{touch {first}; {wait_for(second)}; nice}} {{nice}}] "
                     f"b {{}} [list chain b {{touch {second}; {wait_for(first)}; sleep 1; nice}}]]]")
    assert result.returncode == 0, result.stderr
    base = os.nice(0)
    found = result.stdout.split()
    assert found == ["a", f"{{{base}/x", f"{base}/x}}", "b", f"{min(base + 19, 19)}/x"]


def test_chains_do_not_nest(tmp_path):
    result = run_tcl(tmp_path, "set word x\nputs [catch {spice::beside {a {} {spice::beside {b {} {expr 1}}}}} message]\n"
                     "puts $message")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["1", "a: spice::beside was called within a chain"]
