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


# the gain run near lock on the filter

def test_gain_run_sweeps_60_ps_each_way():
    result = tcl("puts [charge::gain_offsets]")
    assert result.returncode == 0, result.stderr
    offsets = [float(word) for word in result.stdout.split()]
    sweep = [-80e-12, -60e-12, -40e-12, -20e-12, 0, 20e-12, 40e-12, 60e-12, 80e-12]
    assert offsets == [0] * 4 + [offset for offset in sweep for _ in range(3)] + [0] * 2


GAIN_STUBS = """
proc charge::calibrate {folder includes vdd trim vc} {
    return 107.7e-12
}
proc charge::pump_probes {includes} {
    return [dict create iref {@m.xpump.x1.msky130_fd_pr__nfet_01v8[id]} iup {@m.xpump.x2.msky130_fd_pr__pfet_01v8[id]} \
        idn {@m.xpump.x3.msky130_fd_pr__nfet_01v8[id]} dcup {@m.xpump.x4.msky130_fd_pr__pfet_01v8[id]} \
        dcdn {@m.xpump.x5.msky130_fd_pr__nfet_01v8[id]}]
}
proc charge::run {place title body} {
    file mkdir $place
    write_file [file join $place run.sp] $body
    return "cvc_v0830 = 1.0049e-12\nTotal analysis time (seconds) = 61.5"
}
rename exec real_exec
proc exec {args} {
    global seen
    set seen $args
    return "zero_offset_ps = 15.07\ngain_ua = 65.77\nzero_fc = -0.988"
}
"""


def test_gain_run_records_the_filter_case_for_its_measure(tmp_path):
    result = tcl(GAIN_STUBS + f"set found [charge::gain_near_lock {{{tmp_path}}} {{}} 1.8 0.83 35 gain_n8]\n"
                 "puts [dict get $found gain_ua]\nputs [dict get $found cvc_f]\nputs [dict get $found cpu_seconds]\n"
                 "puts $seen")
    assert result.returncode == 0, result.stderr
    gain, capacitance, cpu, command = result.stdout.splitlines()
    assert (float(gain), float(capacitance), float(cpu)) == (65.77, 1.0049e-12, 61.5)
    record = tmp_path / "gain_n8" / "gain_n8.txt"
    assert command.split() == ["python3", "-m", "measure", "charge-gain", "--data", str(record),
                               "--capacitance", "1.0049e-12", "--vdd", "1.8", "2>@1"]
    deck = (tmp_path / "gain_n8" / "run.sp").read_text()
    sweep = [-80e-12, -60e-12, -40e-12, -20e-12, 0, 20e-12, 40e-12, 60e-12, 80e-12]
    offsets = [0] * 4 + [offset for offset in sweep for _ in range(3)] + [0] * 2
    ref = rises(deck, "ref")
    fb = rises(deck, "fb")
    assert [b - r for r, b in zip(ref, fb)] == pytest.approx([offset - 107.7e-12 for offset in offsets], abs=1e-16)
    # the capacitance at vc first, then the record the charge bench's cases keep
    assert "ac lin 1 1e9 1e9\nlet cvc_v0830 = imag(1 / v(vc)) / (2 * pi * 1e9)" in deck
    assert "wrdata gain_n8.txt v(ref) v(fb) v(vc) ihold\n" in deck
    assert "vhold hold 0 0.83\nrhold hold xfilter.zero" in deck
    assert "rtrim0 trim0 vdd 1k\nrtrim1 trim1 vdd 1k\nrtrim2 trim2 0 1k" in deck


def test_gain_run_fails_with_its_measure(tmp_path):
    result = tcl(GAIN_STUBS + "proc exec {args} {\n    error {charge-gain: the charge crosses zero twice}\n}\n"
                 f"charge::gain_near_lock {{{tmp_path}}} {{}} 1.8 0.83 35 gain_n8")
    assert result.returncode == 1
    assert "python3 -m measure charge-gain failed: charge-gain: the charge crosses zero twice" in result.stderr
