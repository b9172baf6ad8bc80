import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

LIMITS = """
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

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 12
corners = ["ss"]

[[spec]]
name = "bandwidth_high"
figure = "model.bw_max_mhz"
max = 6

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 10
corners = ["tt"]

[[spec]]
name = "power_stretch"
figure = "loop.power_mw"
max = 8
stretch = true

[[spec]]
name = "power_cold"
figure = "loop.power_mw"
max = 11
corners = ["ff", "tt"]
"""


def run_tcl(tmp_path, body):
    # a script file, since tclsh reading standard input exits 0 after an error
    script = tmp_path / "run.tcl"
    script.write_text(f"source {{{ROOT / 'scripts' / 'spice.tcl'}}}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def row_corners(tmp_path, figure, text=LIMITS):
    limits = tmp_path / "bowfin.limits.toml"
    limits.write_text(text)
    return run_tcl(tmp_path, f"puts [spice::row_corners {figure} {{{limits}}}]")


@pytest.mark.parametrize("figure, corners", [
    ("model.jitter_ps", ["ss"]),
    ("model.bw_max_mhz", ["tt", "ss", "ff"]),
    ("loop.power_mw", ["tt", "ff"]),
])
def test_row_corners(tmp_path, figure, corners):
    result = row_corners(tmp_path, figure)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == corners


def test_row_corners_unite_rows_in_either_order(tmp_path):
    first, second = LIMITS.split('[[spec]]\nname = "power"\n')
    power, rest = second.split("[[spec]]", 1)
    swapped = first + "[[spec]]" + rest + '[[spec]]\nname = "power"\n' + power
    result = row_corners(tmp_path, "loop.power_mw", swapped)
    assert result.returncode == 0, result.stderr
    assert sorted(result.stdout.split()) == ["ff", "tt"]


def test_stretch_row_alone_judges_nothing(tmp_path):
    text = LIMITS.replace('name = "power"\nfigure = "loop.power_mw"', 'name = "power"\nfigure = "loop.other_mw"')
    text = text.replace('name = "power_cold"\nfigure = "loop.power_mw"', 'name = "power_cold"\nfigure = "loop.other_mw"')
    result = row_corners(tmp_path, "loop.power_mw", text)
    assert result.returncode != 0
    assert "no binding row" in result.stderr


def test_unknown_figure_fails(tmp_path):
    result = row_corners(tmp_path, "model.nothing")
    assert result.returncode != 0
    assert "no binding row" in result.stderr


def test_missing_limits_fail(tmp_path):
    result = run_tcl(tmp_path, f"puts [spice::row_corners model.jitter_ps {{{tmp_path / 'none.toml'}}}]")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
