import math

import numpy as np
import pytest

from measure import MeasureError, spur, waves
from signals import CASES, FOUT, FREF, NS, modulated_edges


# reference spur

@pytest.mark.parametrize("beta, dbc", [(0.02, -40.0), (0.04, -33.98), (0.2, -20.0)])
def test_edge_spur_reads_a_known_modulation(beta, dbc):
    edges = modulated_edges(400, FOUT, beta, FREF)
    assert spur.edge_spur_dbc(edges, FREF, FOUT) == pytest.approx(dbc, abs=0.5)


def test_edge_spur_ignores_other_tones_and_a_clean_clock():
    assert spur.edge_spur_dbc(modulated_edges(400, FOUT, 0.2, FREF / 2), FREF, FOUT) < -60
    assert spur.edge_spur_dbc(modulated_edges(400, FOUT * 1.001, 0, FREF), FREF, FOUT) < -60


def test_edge_spur_needs_twenty_reference_cycles_of_a_whole_multiple():
    with pytest.raises(MeasureError, match="159 rising edges, 160 needed"):
        spur.edge_spur_dbc(np.arange(159) / FOUT, FREF, FOUT)
    with pytest.raises(MeasureError, match="not a whole multiple"):
        spur.edge_spur_dbc(np.arange(400) / FOUT, FREF, 750e6)


def test_vc_ripple_on_a_ramp():
    random = np.random.default_rng(seed=20261221)
    time = np.sort(np.concatenate([[0, 400 * NS], random.uniform(0, 400 * NS, 40000)]))
    vc = 0.8 + 0.5 * time / 1e-6 + 2e-3 * np.sin(2 * np.pi * FREF * time + 1.0)
    assert spur.vc_ripple(time, vc, FREF) == pytest.approx(2e-3, rel=0.01)
    assert spur.vc_spur_dbc(time, vc, FREF, 170e6) == pytest.approx(20 * math.log10(170e6 * 2e-3 / 2 / FREF), abs=0.1)


def test_vc_ripple_ignores_half_the_reference():
    time = np.linspace(0, 400 * NS, 20001)
    vc = 0.9 + 2e-3 * np.sin(np.pi * FREF * time)
    assert spur.vc_ripple(time, vc, FREF) < 1e-6


def test_vc_ripple_needs_twenty_cycles():
    time = np.linspace(0, 150 * NS, 101)
    with pytest.raises(MeasureError, match="20 reference cycles needed"):
        spur.vc_ripple(time, np.zeros(101), FREF)


# supply power

def test_supply_power_of_an_ngspice_source():
    wave = waves.read_wrdata(CASES / "rc_step.txt")
    power = spur.supply_power_mw(wave.time, 1.8, wave.column("i(vsup)"), 2 * NS, 10 * NS)
    assert power == pytest.approx(3.24, rel=1e-6)


def test_supply_power_over_a_window():
    time = np.array([0, 1, 1, 3, 4]) * NS + np.array([0, 0, 1e-15, 0, 0])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3, -3e-3])
    assert spur.supply_power_mw(time, 2.0, current, 0, 2 * NS) == pytest.approx(4.0, rel=1e-3)
    assert spur.supply_power_mw(time, 2.0, current, 2 * NS, 4 * NS) == pytest.approx(6.0)


def test_supply_power_refuses_a_reversed_current_and_a_short_record():
    time = np.array([0, 1]) * NS
    with pytest.raises(MeasureError, match="sign is wrong"):
        spur.supply_power_mw(time, 1.8, np.array([1e-3, 1e-3]), 0, 1 * NS)
    with pytest.raises(MeasureError, match="not inside the record"):
        spur.supply_power_mw(time, 1.8, np.array([-1e-3, -1e-3]), -1 * NS, 1 * NS)
