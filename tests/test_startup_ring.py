import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["startup_ring_latch", "startup_ring_ramp10n", "startup_ring_ramp10u"]
BANDS = ["00", "15"]
LIMIT_NS = 100.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise ValueError(f"figure {name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"figure {name} is not a number: {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    return found


def figure_names():
    return [f"{kind}_b{band}{unit}" for band in BANDS for kind, unit in (("start", "_ns"), ("cycles", ""))]


# the reader on text with known answers

def test_reader_finds_each_figure():
    text = "ring start-up, band 00\nstart_b00_ns = 4.25\ncycles_b00 = 97\nstart_b15_ns = 12.5\ncycles_b15 = 29\n"
    figures = read_figures(text, figure_names())
    assert figures == {"start_b00_ns": 4.25, "cycles_b00": 97, "start_b15_ns": 12.5, "cycles_b15": 29}


def test_reader_refuses_a_missing_figure():
    with pytest.raises(ValueError, match="start_b15_ns"):
        read_figures("start_b00_ns = 4.25\ncycles_b00 = 97\ncycles_b15 = 29\n", figure_names())


def test_reader_refuses_a_garbled_number():
    text = "start_b00_ns = 4.2.5\ncycles_b00 = 97\nstart_b15_ns = 12.5\ncycles_b15 = 29\n"
    with pytest.raises(ValueError, match="not a number"):
        read_figures(text, figure_names())


def test_reader_refuses_a_figure_printed_twice():
    text = "start_b00_ns = 4.25\nstart_b00_ns = 5\ncycles_b00 = 97\nstart_b15_ns = 12.5\ncycles_b15 = 29\n"
    with pytest.raises(ValueError, match="twice"):
        read_figures(text, figure_names())


# the decks at the typical corner

@pytest.mark.parametrize("name", DECKS)
def test_ring_oscillates_within_100_ns(name):
    deck = ROOT / "benches" / f"{name}.sp"
    assert deck.is_file(), f"{deck} is missing"
    out = ROOT / "build" / "test" / name
    command = ["tclsh", "scripts/run_deck.tcl", "--corner", "tt", "--out", str(out), str(deck)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    stdout, stderr = run.stdout, run.stderr
    assert run.returncode == 0, f"{name} failed to run: {stderr.strip()[-2000:]}"

    figures = read_figures(stdout, figure_names())
    for band in BANDS:
        start = figures[f"start_b{band}_ns"]
        cycles = figures[f"cycles_b{band}"]
        assert 0 < start <= LIMIT_NS, f"{name}, band {band}: third full-swing cycle at {start} ns"
        assert cycles >= 3, f"{name}, band {band}: {cycles} full-swing cycles in {LIMIT_NS} ns"
