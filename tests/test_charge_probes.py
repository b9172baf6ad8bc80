import re
from pathlib import Path

import pytest

from signals import tcl_procedures

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "charge.tcl"

# a schematic pump and an extracted one: the same paths, split into fingers, numbered,
# turned round and continued on a second line
SCHEMATIC = """\
.subckt bowfin_pump iref vc upx dnx vss vdd up_gp dn_gn
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 $ reference diode
xupon vc up_gp upx vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xdnon vc dn_gn dnx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xupoff dummy up_gp upx vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xdnoff dummy dn_gn dnx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bowfin_pump
"""

EXTRACTED = """\
* bowfin_pump, extracted
.subckt bowfin_pump iref vc upx dnx vss vdd up_gp dn_gn
X0 iref iref vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X1 vss iref iref vss
+ sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 dnx dn_gn vc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 vc up_gp upx vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
X5 upx up_gp dummy vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
X6 dummy dn_gn dnx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
C0 vc vss 1f
.ends bowfin_pump
"""


def tcl(body):
    return tcl_procedures(SCRIPT, "charge_procedures_only", body)


def probes(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    result = tcl(f"""dict for {{name list}} [charge::pump_probes ".include {netlist}"] {{
    foreach probe $list {{
        puts "$name $probe"
    }}
}}""")
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_schematic_paths_keep_their_names(tmp_path):
    assert probes(tmp_path, SCHEMATIC) == [
        "iref @m.xpump.xref.msky130_fd_pr__nfet_01v8[id]",
        "iup @m.xpump.xupon.msky130_fd_pr__pfet_01v8[id]",
        "idn @m.xpump.xdnon.msky130_fd_pr__nfet_01v8[id]",
        "dcup @m.xpump.xupoff.msky130_fd_pr__pfet_01v8[id]",
        "dcdn @m.xpump.xdnoff.msky130_fd_pr__nfet_01v8[id]",
    ]


def test_extracted_fingers_are_found_either_way_round(tmp_path):
    assert probes(tmp_path, EXTRACTED) == [
        "iref @m.xpump.x0.msky130_fd_pr__nfet_01v8[id]",
        "iref @m.xpump.x1.msky130_fd_pr__nfet_01v8[id]",
        "iup @m.xpump.x4.msky130_fd_pr__pfet_01v8[id]",
        "idn @m.xpump.x3.msky130_fd_pr__nfet_01v8[id]",
        "dcup @m.xpump.x5.msky130_fd_pr__pfet_01v8[id]",
        "dcdn @m.xpump.x6.msky130_fd_pr__nfet_01v8[id]",
    ]


def test_sum_lines_add_every_probe():
    result = tcl("puts [charge::sum_lines iref {@a @b @c}]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["let iref = @a", "let iref = iref + @b", "let iref = iref + @c"]


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace("xupon vc", "xupon other"), "no transistor of bowfin_pump joins vc and upx"),
    (SCHEMATIC.replace("bowfin_pump", "bowfin_other"), "no included file defines subcircuit bowfin_pump"),
    (SCHEMATIC.replace(".ends bowfin_pump\n", ""), "has no .ends"),
])
def test_a_broken_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    result = tcl(f"charge::pump_probes \".include {netlist}\"")
    assert result.returncode != 0
    assert message in result.stderr


def test_a_missing_netlist_fails(tmp_path):
    result = tcl(f"charge::pump_probes \".include {tmp_path / 'absent.spice'}\"")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_extracted_reference_current_in_ngspice(tmp_path):
    # 20 uA into a diode of two fingers in about a 2 to 1 ratio, one drawn the other way
    # round; a finger lost or counted against the other reads 6 to 14 uA
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    header = tmp_path / "header.spice"
    body = (f"set header [open {{{header}}} w]\nputs $header [spice::header tt]\nclose $header\n"
            f"set includes \".include {header}\\n.include {netlist}\"\n"
            "set probes [charge::pump_probes $includes]\n"
            f"set deck [open {{{tmp_path / 'run.sp'}}} w]\n"
            "puts $deck \"* reference probes\\n$includes\\n"
            "xpump iref vc upx dnx 0 vdd 0 0 bowfin_pump\\nvsup vdd 0 1.8\\nvc vc 0 0.9\\n"
            "rupx upx 0 1meg\\nrdnx dnx 0 1meg\\niin 0 iref dc 20u\\n"
            ".control\\nop\\n[charge::sum_lines iref [dict get $probes iref]]\\n"
            "print iref\\nquit\\n.endc\\n.end\"\n"
            "close $deck\n"
            f"puts [spice::run {{{tmp_path / 'run.sp'}}} {{{tmp_path / 'run.log'}}}]\n")
    result = tcl(body)
    assert result.returncode == 0, result.stderr
    match = re.search(r"^iref\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout[-2000:]
    assert float(match.group(1)) == pytest.approx(20e-6, rel=1e-3)
