import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import calibration, supply  # noqa: E402
from model.__main__ import main as model_main  # noqa: E402

SUPPLIES = (1.71, 1.8, 1.89)


def centre(band):
    return 1200e6 / (1 + 0.1 * band)


def ring(band, vc, vdd, exponent=1.0):
    """linear bands whose frequency goes as vdd ** exponent"""
    return centre(band) * (1 + 0.2 * (vc - 0.9)) * (vdd / 1.8) ** exponent


def write_tables(folder, exponent=1.0, drop=None):
    """for each supply, every band at half that supply and at 0.3 and 1.5 V"""
    words = []
    for vdd in SUPPLIES:
        path = folder / f"v{round(vdd * 1000)}.txt"
        rows = []
        for band in range(16):
            for vc in (0.5 * vdd, 0.3, 1.5):
                if drop != (vdd, band, vc):
                    rows.append(f"{band} {vc:.10g} {ring(band, vc, vdd, exponent):.10g}\n")
        path.write_text("".join(rows))
        words.append(f"{vdd:g}={path}")
    return words


def figures_of(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def run(words, capsys):
    code = model_main(["supply", "--points", *words])
    return code, capsys.readouterr()


# At N = 8 and 1.8 V band 5 runs at 800 MHz at 0.9 V, from 704 to 896 MHz over 0.3 to 1.5 V, so
# its margin is 12%; at 1.71 V the range is 668.8 to 851.2 MHz (6.4% above 800 MHz at the top)
# and at 1.89 V 739.2 to 940.8 MHz (7.6% below at the bottom). At 1.71 V the search counts band 4
# at 0.855 V (806.96 MHz, 258 of 256) against band 5's 241 and keeps band 4, whose bottom at
# 1.89 V is 792 MHz, 1% below 800 MHz. At 1.89 V it counts band 6 at 0.945 V (794.6 MHz, 254)
# against band 5's 271 and takes band 6, whose top at 1.71 V is 798 MHz, 0.25% short of 800 MHz,
# the least margin of all.
def test_margins_known_answer(tmp_path, capsys):
    code, out = run(write_tables(tmp_path), capsys)
    assert code == 0, out.err
    found = figures_of(out.out)
    assert (found["band_n8_s1710"], found["band_n8_s1800"], found["band_n8_s1890"]) == (4, 5, 6)
    assert found["margin_n8_s1800_h1800_pct"] == pytest.approx(12.0, abs=1e-6)
    assert found["margin_n8_s1800_h1710_pct"] == pytest.approx(6.4, abs=1e-6)
    assert found["margin_n8_s1800_h1890_pct"] == pytest.approx(7.6, abs=1e-6)
    assert found["margin_n8_s1710_h1890_pct"] == pytest.approx(1.0, abs=1e-6)
    assert found["margin_n8_s1890_h1710_pct"] == pytest.approx(-0.25, abs=1e-6)
    margins = [value for name, value in found.items() if name.startswith("margin_")]
    assert len(margins) == 4 * 3 * 3
    assert found["band_margin_pct"] == pytest.approx(-0.25, abs=1e-6)
    assert found["band_margin_pct"] == min(margins)
    assert (found["band_margin_ratio"], found["band_margin_search_mv"], found["band_margin_held_mv"]) == (8, 1890, 1710)


def test_least_margin_names_its_case(tmp_path, capsys):
    code, out = run(write_tables(tmp_path), capsys)
    found = figures_of(out.out)
    name = (f"margin_n{found['band_margin_ratio']:.0f}_s{found['band_margin_search_mv']:.0f}"
            f"_h{found['band_margin_held_mv']:.0f}_pct")
    assert found[name] == found["band_margin_pct"]


# a ring that slows as the supply rises turns the worst case round: the band found at 1.71 V
# is held at 1.89 V
@pytest.mark.parametrize("exponent, searched, held", [(1.0, 1890, 1710), (-1.0, 1710, 1890)])
def test_worst_case_in_either_direction(tmp_path, capsys, exponent, searched, held):
    code, out = run(write_tables(tmp_path, exponent), capsys)
    assert code == 0, out.err
    found = figures_of(out.out)
    assert (found["band_margin_search_mv"], found["band_margin_held_mv"]) == (searched, held)


def test_margin_is_negative_outside_the_range():
    assert supply.margin_pct(704e6, 896e6, 800e6) == pytest.approx(12.0)
    assert supply.margin_pct(820e6, 896e6, 800e6) == pytest.approx(-2.5)
    assert supply.margin_pct(704e6, 780e6, 800e6) == pytest.approx(-2.5)
    # the two ends swapped give a range that holds nothing
    assert supply.margin_pct(896e6, 704e6, 800e6) < 0


def test_supply_independent_ring_keeps_the_same_margins(tmp_path, capsys):
    code, out = run(write_tables(tmp_path, 0.0), capsys)
    found = figures_of(out.out)
    for ratio in (5, 6, 7, 8):
        same = {found[f"margin_n{ratio}_s{s}_h{h}_pct"] for s in (1710, 1800, 1890) for h in (1710, 1800, 1890)}
        assert len({round(value, 9) for value in same}) == 1


def test_missing_end_of_a_held_band_fails(tmp_path, capsys):
    code, out = run(write_tables(tmp_path, drop=(1.89, 4, 0.3)), capsys)
    assert code == 1
    assert "band 4 has no run at 0.3 V on 1.89 V" in out.err


def test_missing_search_run_fails(tmp_path, capsys):
    code, out = run(write_tables(tmp_path, drop=(1.8, 8, 0.9)), capsys)
    assert code == 1
    assert "needs band 8 at 0.9 V" in out.err


def test_held_band_that_stopped_fails(tmp_path, capsys):
    words = write_tables(tmp_path)
    path = Path(words[2].partition("=")[2])
    path.write_text(path.read_text().replace(f"4 1.5 {ring(4, 1.5, 1.89):.10g}", "4 1.5 0"))
    code, out = run(words, capsys)
    assert code == 1
    assert "band 4 did not oscillate at 1.5 V on 1.89 V" in out.err


@pytest.mark.parametrize("word", ["1.8", "=points.txt", "x=points.txt", "0=points.txt", "nan=points.txt"])
def test_garbled_supply_fails(tmp_path, capsys, word):
    code, out = run([word], capsys)
    assert code == 1
    assert "SUPPLY=PATH" in out.err


def test_supply_given_twice_fails(tmp_path, capsys):
    words = write_tables(tmp_path)
    code, out = run(words + [words[0]], capsys)
    assert code == 1
    assert "twice" in out.err


def test_garbled_row_fails(tmp_path, capsys):
    words = write_tables(tmp_path)
    path = Path(words[0].partition("=")[2])
    path.write_text(path.read_text() + "4 0.3\n")
    code, out = run(words, capsys)
    assert code == 1
    assert "not a 'band vc frequency' row" in out.err


def test_missing_table_fails(tmp_path, capsys):
    code, out = run([f"1.8={tmp_path / 'absent.txt'}"], capsys)
    assert code == 1
    assert "file not found" in out.err


def test_search_is_the_logics_own():
    tables = {vdd: {band: (np.array([0.5 * vdd, 0.3, 1.5]), np.array([ring(band, vc, vdd) for vc in (0.5 * vdd, 0.3, 1.5)]))
                    for band in range(16)} for vdd in SUPPLIES}
    bands, _ = supply.margins(tables, (5, 6, 7, 8))
    for (vdd, ratio), band in bands.items():
        middle = {code: (runs[0][:1], runs[1][:1]) for code, runs in tables[vdd].items()}
        assert band == calibration.band_search(middle, ratio, vdd)
