"""Runs shared between the benches of one sign-off run (spice::run with spice::shared set)."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# a stand-in for ngspice -b DECK: the deck's lines that are not cards or comments run as shell
# lines in the deck's folder, and every run adds a line to count in the test's folder
SIMULATOR = """#!/bin/sh
echo run >> "{count}"
grep -v '^[.*]' "./$2" > ./lines.sh
. ./lines.sh
rm -f ./lines.sh
"""

# a deck in folder/name: a title, an include and shell lines
RUN = """
proc deck {name title include lines} {
    global base
    set deck [file join $base $name run.sp]
    file mkdir [file dirname $deck]
    spice::write_file $deck "* $title\\n* a comment\\n.include $include\\n$lines\\n"
    return [string trim [spice::run $deck [file join [file dirname $deck] run.log]]]
}
"""


def run_tcl(tmp_path, body, shared=True):
    simulator = tmp_path / "simulator.sh"
    simulator.write_text(SIMULATOR.format(count=tmp_path / "count"))
    simulator.chmod(0o755)
    script = tmp_path / "run.tcl"
    share = f"file mkdir {{{tmp_path / 'shared'}}}\nset spice::shared {{{tmp_path / 'shared'}}}\n" if shared else ""
    script.write_text(f"source {{{ROOT / 'scripts' / 'spice.tcl'}}}\nset spice::simulator {{{simulator}}}\n"
                      f"set spice::poll 50\nset base {{{tmp_path}}}\n{share}{RUN}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def runs(tmp_path):
    count = tmp_path / "count"
    return len(count.read_text().splitlines()) if count.exists() else 0


def cells(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def two_cells(tmp_path, first, second):
    """two included files, one.spice and two.spice"""
    return cells(tmp_path, "one.spice", first), cells(tmp_path, "two.spice", second)


def test_the_same_deck_runs_once_and_its_records_are_copied(tmp_path):
    # two benches' cells that differ only in their comments, and two titles
    one, two = two_cells(tmp_path, "* The cells of bench loop\n.subckt a x\n.ends\n",
                         "* The cells of bench charge\n.subckt a x\n.ends\n")
    result = run_tcl(tmp_path, f"puts [deck a {{loop lock}} {one} {{echo made > out.txt; echo value = 3}}]\n"
                     f"puts [deck b {{charge lock}} {two} {{echo made > out.txt; echo value = 3}}]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["value", "=", "3", "value", "=", "3"]
    assert runs(tmp_path) == 1
    assert (tmp_path / "b" / "out.txt").read_text() == "made\n"
    assert (tmp_path / "b" / "run.log").read_text() == (tmp_path / "a" / "run.log").read_text()
    note = (tmp_path / "b" / "shared.txt").read_text()
    assert str(tmp_path / "a") in note
    assert not (tmp_path / "a" / "shared.txt").exists()


def test_a_deck_whose_included_cards_differ_runs_again(tmp_path):
    one, two = two_cells(tmp_path, ".subckt a x\n.ends\n", ".subckt a x y\n.ends\n")
    result = run_tcl(tmp_path, f"deck a t {one} {{echo value = 1}}\ndeck b t {two} {{echo value = 1}}\n"
                     f"deck c t {one} {{echo value = 2}}")
    assert result.returncode == 0, result.stderr
    assert runs(tmp_path) == 3
    assert not any((tmp_path / name / "shared.txt").exists() for name in "abc")


def test_a_nested_include_is_read_through(tmp_path):
    inner_one = cells(tmp_path, "inner_one.spice", ".subckt a x\n.ends\n")
    inner_two = cells(tmp_path, "inner_two.spice", ".subckt a x y\n.ends\n")
    outer_one = cells(tmp_path, "outer_one.spice", f".include {inner_one}\n")
    outer_two = cells(tmp_path, "outer_two.spice", f".include {inner_two}\n")
    result = run_tcl(tmp_path, f"deck a t {outer_one} {{echo value = 1}}\ndeck b t {outer_two} {{echo value = 1}}")
    assert result.returncode == 0, result.stderr
    assert runs(tmp_path) == 2


def test_a_chain_waits_for_the_run_that_another_chain_makes(tmp_path):
    one = cells(tmp_path, "one.spice", ".subckt a x\n.ends\n")
    # the first chain's run lasts long enough that the second finds it claimed
    lines = "sleep 0.5; echo value = 7"
    result = run_tcl(tmp_path, f"puts [spice::beside [list a {{}} [list deck a t {one} {{{lines}}}] "
                     f"b {{}} [list deck b t {one} {{{lines}}}]]]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["a", "{value", "=", "7}", "b", "{value", "=", "7}"]
    assert runs(tmp_path) == 1
    assert (tmp_path / "b" / "shared.txt").exists()


def test_a_failed_run_is_made_again_by_the_next(tmp_path):
    one = cells(tmp_path, "one.spice", ".subckt a x\n.ends\n")
    result = run_tcl(tmp_path, f"puts [catch {{deck a t {one} {{echo 'Error: planted'}}}} message]\nputs $message\n"
                     f"puts [catch {{deck b t {one} {{echo 'Error: planted'}}}} message]\nputs $message")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "1" and lines[2] == "1"
    assert "ngspice failed on" in lines[1] and "Error: planted" in lines[1]
    assert str(tmp_path / "b" / "run.sp") in lines[3]
    assert runs(tmp_path) == 2
    assert not list((tmp_path / "shared").glob("*.claim"))


def test_a_claim_whose_process_is_gone_is_taken_over(tmp_path):
    one = cells(tmp_path, "one.spice", ".subckt a x\n.ends\n")
    # the key of the deck, then a claim of a process that does not run
    gone = subprocess.run(["sh", "-c", "echo $$"], capture_output=True, text=True).stdout.strip()
    result = run_tcl(tmp_path, f"deck a t {one} {{echo value = 1}}\n"
                     f"set key [spice::share_key [file join $base a run.sp]]\n"
                     f"file delete -force [file join $spice::shared $key]\n"
                     f"spice::write_file [file join $spice::shared $key.claim] {gone}\\n\n"
                     f"puts [deck b t {one} {{echo value = 1}}]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["value", "=", "1"]
    assert runs(tmp_path) == 2


def test_runs_are_not_shared_outside_signoff(tmp_path):
    one = cells(tmp_path, "one.spice", ".subckt a x\n.ends\n")
    result = run_tcl(tmp_path, f"deck a t {one} {{echo value = 1}}\ndeck b t {one} {{echo value = 1}}", shared=False)
    assert result.returncode == 0, result.stderr
    assert runs(tmp_path) == 2


def test_a_bench_under_signoff_shares_in_its_signoff_folder(tmp_path):
    folder = tmp_path / "build" / "signoff" / "bowfin" / "spec" / "charge" / "tt"
    fault = tmp_path / "build" / "signoff" / "bowfin" / "faults" / "slip" / "run" / "spec" / "model" / "ss"
    result = run_tcl(tmp_path, f"spice::share_under {{{folder}}}\nputs $spice::shared\n"
                     f"spice::share_under {{{fault}}}\nputs $spice::shared\n"
                     f"spice::share_under {{{tmp_path / 'build' / 'loop' / 'tt'}}}\nputs \"<$spice::shared>\"",
                     shared=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [str(tmp_path / "build" / "signoff" / "bowfin" / "shared"),
                                          str(tmp_path / "build" / "signoff" / "bowfin" / "faults" / "slip" / "run" / "shared"),
                                          "<>"]


def test_a_file_of_the_folder_that_the_run_left_alone_is_not_copied(tmp_path):
    one = cells(tmp_path, "one.spice", ".subckt a x\n.ends\n")
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "points.txt").write_text("the first bench's own\n")
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "points.txt").write_text("the second bench's own\n")
    result = run_tcl(tmp_path, f"deck a t {one} {{echo made > out.txt; echo value = 1}}\n"
                     f"deck b t {one} {{echo made > out.txt; echo value = 1}}")
    assert result.returncode == 0, result.stderr
    assert runs(tmp_path) == 1
    assert (tmp_path / "b" / "points.txt").read_text() == "the second bench's own\n"
    assert (tmp_path / "b" / "out.txt").read_text() == "made\n"
