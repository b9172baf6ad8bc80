import subprocess
from pathlib import Path

import pytest

from measure import MeasureError
from measure.waves import read_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup_bias.sp"
RUNNER = ROOT / "scripts" / "run_deck.tcl"

IREF_UA = 20.0
IREF_TOLERANCE = 0.25
SETTLE_LIMIT_US = 2.0
RAMPS = ("slow", "fast")
CORNERS = ("tt", "ss", "ff")



def startup_problems(figures):
    problems = []
    low = IREF_UA * (1 - IREF_TOLERANCE)
    high = IREF_UA * (1 + IREF_TOLERANCE)
    for ramp in RAMPS:
        iref = figures.number(f"iref_{ramp}_ua")
        settle = figures.number(f"settle_{ramp}_us")
        if not low <= iref <= high:
            problems.append(f"{ramp} ramp: iref {iref:.3f} uA outside {low:.1f} to {high:.1f} uA")
        if not 0 <= settle <= SETTLE_LIMIT_US:
            problems.append(f"{ramp} ramp: iref settles {settle:.3f} us after the ramp, limit {SETTLE_LIMIT_US} us")
    return problems


def run_startup(corner):
    if not DECK.is_file():
        pytest.fail(f"{DECK.relative_to(ROOT)} is missing")
    # an absolute folder, because the runner resolves a relative one from inside the run folder
    out = ROOT / "build" / "test" / f"startup_bias_{corner}"
    command = ["tclsh", str(RUNNER), "--corner", corner, "--out", str(out), str(DECK)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"run_deck failed at {corner}: {result.stderr.strip() or result.stdout[-2000:]}")
    return read_figures(out / "run.log")


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_starts_from_both_ramps(corner):
    figures = run_startup(corner)
    assert startup_problems(figures) == []


# checks of the judgement on written logs

GOOD = {
    "iref_slow_ua": "19.43",
    "ibias_slow_ua": "19.43",
    "settle_slow_us": "0",
    "iref_fast_ua": "19.43",
    "ibias_fast_ua": "19.43",
    "settle_fast_us": "0.75",
}


def figures_from(tmp_path, drop=(), **changes):
    values = {**GOOD, **changes}
    lines = [f"{name} = {value}" for name, value in values.items() if name not in drop]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return read_figures(path)


def test_good_log_passes(tmp_path):
    assert startup_problems(figures_from(tmp_path)) == []


def test_doubled_current_fails(tmp_path):
    problems = startup_problems(figures_from(tmp_path, iref_fast_ua="38.86"))
    assert len(problems) == 1 and problems[0].startswith("fast ramp: iref 38.860")


def test_halved_current_fails(tmp_path):
    problems = startup_problems(figures_from(tmp_path, iref_slow_ua="9.7"))
    assert len(problems) == 1 and problems[0].startswith("slow ramp: iref 9.700")


def test_late_settling_fails_on_either_ramp(tmp_path):
    for late, early in (("slow", "fast"), ("fast", "slow")):
        changes = {f"settle_{late}_us": "2.5", f"settle_{early}_us": "0.5"}
        problems = startup_problems(figures_from(tmp_path, **changes))
        assert len(problems) == 1 and problems[0].startswith(f"{late} ramp: iref settles 2.500")


def test_negative_settling_fails(tmp_path):
    assert len(startup_problems(figures_from(tmp_path, settle_fast_us="-0.75"))) == 1


def test_missing_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="settle_fast_us"):
        startup_problems(figures_from(tmp_path, drop=("settle_fast_us",)))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        startup_problems(figures_from(tmp_path, iref_slow_ua="19.4.3"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_figures(tmp_path / "run.log")
