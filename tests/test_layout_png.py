import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "")


def plot(*args):
    if not PYTHON_EXE:
        pytest.fail("PYTHON_EXE is not set, so KLayout's python can't be found")
    return subprocess.run([PYTHON_EXE, str(ROOT / "scripts/layout_png.py"), *map(str, args)],
                          capture_output=True, text=True)


def write_gds(path, width_um, height_um):
    script = f"""
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("block")
metal = layout.layer(68, 20)
top.shapes(metal).insert(db.DBox(0, 0, {width_um}, {height_um}))
layout.write({str(path)!r})
"""
    subprocess.run([PYTHON_EXE, "-c", script], check=True)


def test_a_block_comes_out_at_its_size_and_shape(tmp_path):
    gds = tmp_path / "block.gds"
    write_gds(gds, 40, 10)
    result = plot(gds, tmp_path / "block.png", "--width", "200")
    assert result.returncode == 0, result.stderr
    assert "40.0 x 10.0 um" in result.stdout
    header = (tmp_path / "block.png").read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 200
    assert int.from_bytes(header[20:24], "big") == 50


def test_a_missing_layout_fails(tmp_path):
    result = plot(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert not (tmp_path / "none.png").exists()


def test_an_empty_layout_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    subprocess.run([PYTHON_EXE, "-c", f"""
import klayout.db as db
layout = db.Layout()
layout.create_cell("block")
layout.write({str(gds)!r})
"""], check=True)
    result = plot(gds, tmp_path / "empty.png")
    assert result.returncode != 0
    assert "empty" in result.stderr


def test_a_caption_adds_its_band_above_the_block(tmp_path):
    gds = tmp_path / "block.gds"
    write_gds(gds, 40, 10)
    result = plot(gds, tmp_path / "block.png", "--width", "200", "--title", "run of test", "--levels", "1")
    assert result.returncode == 0, result.stderr
    assert "40.0 x 10.0 um" in result.stdout
    header = (tmp_path / "block.png").read_bytes()[:24]
    assert int.from_bytes(header[16:20], "big") == 200
    assert int.from_bytes(header[20:24], "big") == 50 + 30
