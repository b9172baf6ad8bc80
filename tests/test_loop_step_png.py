import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "loop_step_png.py"
sys.path.insert(0, str(ROOT / "scripts"))

import loop_step_png  # noqa: E402
from measure import MeasureError  # noqa: E402
from signals import ramp_wave  # noqa: E402

PS = 1e-12
CLOSE = 96.1e-9
# fb's error at each reference edge after closing, then settled at -20 ps
ERRORS = [-500 * PS, -400 * PS, -250 * PS, -80 * PS, 60 * PS] + [-20 * PS] * 5




def loop_folder(tmp_path, vdd=1.71, errors=ERRORS):
    """a loop run's folder: ref at 1.6 ns + k 10 ns, fb at its errors from the close on"""
    ref = 1.6e-9 + 10e-9 * np.arange(25)
    closed = np.flatnonzero(ref > CLOSE)
    fb = ref - 500 * PS
    fb[closed[: len(errors)]] = ref[closed[: len(errors)]] + np.array(errors)
    fb[closed[len(errors):]] = ref[closed[len(errors):]] - 20 * PS
    grid = np.arange(0, 245e-9, 12.5e-12)
    rows = "\n".join(f" {t:.10e}  {r:.10e}  {f:.10e}" for t, r, f in
                     zip(grid, ramp_wave(grid, ref, 10e-9, vdd), ramp_wave(grid, fb, 10e-9, vdd)))
    (tmp_path / "loop.txt").write_text(f" time  v(ref)  v(fb)\n{rows}\n")
    (tmp_path / "header.spice").write_text(f"* models\n.temp 125\n.param vdd={vdd}\n")
    (tmp_path / "run.sp").write_text(
        f"* bowfin-pll closed loop\n.include {tmp_path / 'header.spice'}\n.include cells.spice\n"
        f"venable enablesource 0 pwl(0 0 {CLOSE:.10g} 0 {CLOSE + 100e-12:.10g} {{vdd}})\n.end\n")
    return tmp_path


def write_model(path, values):
    path.write_text("# model phase error (ps)\n" + "".join(f"{index} {value / PS:.4f}\n"
                                                           for index, value in enumerate(values)))
    return path


def test_errors_are_read_at_each_reference_edge_after_the_close(tmp_path):
    folder = loop_folder(tmp_path)
    model = write_model(tmp_path / "model.txt", [0.9 * value for value in ERRORS] + [0.0] * 20)
    simulated, modelled = loop_step_png.read_step(folder, [("model", model)])
    assert len(simulated) == 14
    assert simulated[: len(ERRORS)] == pytest.approx(ERRORS, abs=0.05 * PS)
    assert simulated[len(ERRORS):] == pytest.approx([-20 * PS] * 4, abs=0.05 * PS)
    assert modelled["model"][:3] == pytest.approx([-450 * PS, -360 * PS, -225 * PS], abs=1e-4 * PS)


def test_close_and_supply_come_from_the_deck(tmp_path):
    close, vdd = loop_step_png.deck_facts(loop_folder(tmp_path) / "run.sp")
    assert close == pytest.approx(CLOSE, abs=1e-18)
    assert vdd == 1.71


def test_plot_is_written_and_names_the_worst_cycle(tmp_path):
    folder = loop_folder(tmp_path)
    later = write_model(tmp_path / "later.txt", [-500 * PS, -480 * PS, -250 * PS, -80 * PS] + [0.0] * 20)
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(tmp_path / "step.png"),
                             "--model", "model", str(later), "--title", "tt, synthetic record"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    # 80 ps of 500 at cycle 1
    assert "model: largest difference 16.00% of the step at cycle 1" in result.stdout
    header = (tmp_path / "step.png").read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 640
    assert int.from_bytes(header[20:24], "big") == 360


@pytest.mark.parametrize("remove, message", [("loop.txt", "loop.txt: file not found"),
                                             ("run.sp", "run.sp: file not found"),
                                             ("header.spice", "header.spice: file not found")])
def test_a_missing_record_fails(tmp_path, remove, message):
    folder = loop_folder(tmp_path)
    model = write_model(tmp_path / "model.txt", [0.0] * 20)
    (folder / remove).unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(tmp_path / "step.png"),
                             "--model", "model", str(model), "--title", "missing"], capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "step.png").exists()


def test_a_deck_that_never_closes_fails(tmp_path):
    folder = loop_folder(tmp_path)
    (folder / "run.sp").write_text(f".include {folder / 'header.spice'}\nvenable enablesource 0 0\n.end\n")
    with pytest.raises(MeasureError, match="never closes"):
        loop_step_png.deck_facts(folder / "run.sp")


def test_a_short_or_garbled_model_fails(tmp_path):
    folder = loop_folder(tmp_path)
    with pytest.raises(MeasureError, match="5 cycles, and the loop has 14"):
        loop_step_png.read_step(folder, [("model", write_model(tmp_path / "short.txt", ERRORS[:5]))])
    (tmp_path / "garbled.txt").write_text("0 -500\n1 x\n")
    with pytest.raises(MeasureError, match="garbled.txt: line 2"):
        loop_step_png.read_step(folder, [("model", tmp_path / "garbled.txt")])
