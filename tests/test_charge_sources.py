import re
from pathlib import Path

import pytest

from signals import tcl_procedures

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "charge.tcl"


def tcl(body):
    return tcl_procedures(SCRIPT, "charge_procedures_only", body)


def rises(text, name):
    # every other pwl point from the third on is a rising ramp's start
    body = text.split(f"v{name} {name}source 0 pwl(")[1].split("+ )")[0]
    values = [word for word in body.replace("+", " ").split()]
    times = [float(word) for word in values[0::2]]
    return times[1::4]


@pytest.mark.parametrize("lead", [0, 107.7e-12])
def test_fb_source_leads_by_the_stage_delay(lead):
    result = tcl(f"puts [charge::sources {{0 20e-12 -20e-12}} {lead}]")
    assert result.returncode == 0, result.stderr
    ref = rises(result.stdout, "ref")
    fb = rises(result.stdout, "fb")
    assert [b - r for r, b in zip(ref, fb)] == pytest.approx([-lead, 20e-12 - lead, -20e-12 - lead], abs=1e-16)


def test_fb_goes_through_the_divider_stage():
    result = tcl("puts [charge::sources {0}]")
    assert result.returncode == 0, result.stderr
    assert "rfb fbsource fbin 50" in result.stdout
    assert re.search(r"(?m)^xfbdriver fbin fb vdd 0 bowfin_fb_driver$", result.stdout)
    assert "rref refsource ref 50" in result.stdout


@pytest.mark.parametrize("ref, fb, delay", [(1.7025e-8, 1.713e-8, 105e-12), (1.713e-8, 1.7025e-8, -105e-12)])
def test_fb_lead_is_fb_after_ref(ref, fb, delay):
    result = tcl(f'puts [charge::fb_lead "ref_pin             =  {ref}\\nfb_pin              =  {fb}"]')
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(delay, abs=1e-16)


@pytest.mark.parametrize("text", ["ref_pin = 1.7e-8", "ref_pin = 1.7e-8\nfb_pin = failed"])
def test_fb_lead_without_both_crossings_fails(text):
    result = tcl(f'puts [charge::fb_lead "{text}"]')
    assert result.returncode == 1
    assert "fb_pin" in result.stderr
