import pytest

from measure import MeasureError, couplings
from measure.__main__ import main
from signals import CASES, run_module

CASE = CASES / "pump_couplings.spice"


def figures_of(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if not line.startswith("#"))}


def notes_of(text):
    return [line[2:] for line in text.splitlines() if line.startswith("# ")]


def variant(tmp_path, *changes, drop=None):
    text = CASE.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n"
    path = tmp_path / "pump.spice"
    path.write_text(text)
    return path


# values

@pytest.mark.parametrize("text, farads", [
    ("1.2e-15", 1.2e-15), ("1.2f", 1.2e-15), ("12.3a", 12.3e-18), ("1.2fF", 1.2e-15), ("0.0015p", 1.5e-15),
    ("2.5E-3P", 2.5e-15), (".5u", 0.5e-6), ("3n", 3e-9), ("2m", 2e-3), ("2meg", 2e6), ("1mil", 25.4e-6),
    ("4k", 4e3), ("1g", 1e9), ("1t", 1e12), ("7", 7.0), ("1e-15f", 1e-30),
])
def test_values_read_as_ngspice_reads_them(text, farads):
    assert couplings.capacitor_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2.3f", "f1", "1.2x", "{cpar}", "c=1f", "1,2f", "", "1.2e-f"])
def test_a_garbled_value_is_refused(text):
    with pytest.raises(MeasureError, match="can't be read"):
        couplings.capacitor_value(text)


# the known netlist

def test_known_couplings_are_printed(capsys):
    assert main(["couplings", "--netlist", str(CASE)]) == 0
    output = capsys.readouterr().out
    assert figures_of(output) == {
        "coupling_upx_from_dn_af": pytest.approx(90, rel=1e-9),
        "coupling_dnx_from_up_af": pytest.approx(80, rel=1e-9),
        "coupling_up_dn_af": pytest.approx(12500, rel=1e-9),
        "coupling_vc_dummy_af": pytest.approx(34300, rel=1e-9),
        "coupling_vc_follower_af": pytest.approx(7200, rel=1e-9),
        "capacitance_upx_af": pytest.approx(6290, rel=1e-9),
        "capacitance_dnx_af": pytest.approx(5680, rel=1e-9),
    }
    assert notes_of(output) == ["coupling_up_dn_af: up_b to dn", "coupling_vc_follower_af: vc to fold2"]


def test_two_capacitors_on_a_pair_add_in_either_order():
    _, found = couplings.read_cell(CASE)
    sums = couplings.pair_sums(found)
    assert couplings.coupling(sums, "upx", "dn") == pytest.approx(45e-18)
    assert couplings.coupling(sums, "dn", "upx") == pytest.approx(45e-18)
    assert couplings.coupling(sums, "up_b", "dn") == pytest.approx(12.5e-15)
    assert couplings.coupling(sums, "upx", "upx") == 0


def test_capacitors_outside_the_subcircuit_are_left_out():
    _, found = couplings.read_cell(CASE)
    assert len(found) == 18
    assert all(value < 1e-13 for _, _, value in found)


def test_the_largest_coupling_wins_in_either_order(tmp_path):
    later = variant(tmp_path, ("C12 dn_gn up_gnb 4.3f", "C12 dn_gn up_gnb 20f"),
                    ("C17 vc tailn 4.2f", "C17 vc tailn 9f"))
    figures, notes = couplings.couplings(later)
    assert figures["coupling_up_dn"] == pytest.approx(20e-15)
    assert figures["coupling_vc_follower"] == pytest.approx(9e-15)
    assert notes == ["coupling_up_dn_af: up_gnb to dn_gn", "coupling_vc_follower_af: vc to tailn"]
    earlier = variant(tmp_path, ("C10 dn up_b 12f", "C10 dn up_b 3f"), ("C15 vc fold2 7.2f", "C15 vc fold2 1f"))
    figures, notes = couplings.couplings(earlier)
    assert figures["coupling_up_dn"] == pytest.approx(4.3e-15)
    assert figures["coupling_vc_follower"] == pytest.approx(5.4e-15)
    assert notes == ["coupling_up_dn_af: up_gnb to dn_gn", "coupling_vc_follower_af: vc to tailp"]


def test_a_steered_node_counts_only_the_other_paths_full_swing_nets(tmp_path):
    figures, _ = couplings.couplings(variant(tmp_path, ("C4 upx up 100a", "C4 upx dn_gpb 100a")))
    assert figures["coupling_upx_from_dn"] == pytest.approx(190e-18)
    assert figures["coupling_dnx_from_up"] == pytest.approx(80e-18)
    assert figures["capacitance_upx"] == pytest.approx(6290e-18)


# the schematic

def test_a_netlist_without_capacitors_prints_zeros_and_says_so(tmp_path, capsys):
    path = variant(tmp_path, drop="C")
    assert main(["couplings", "--netlist", str(path)]) == 0
    output = capsys.readouterr().out
    assert set(figures_of(output).values()) == {0.0}
    assert "bowfin_pump holds no capacitor" in notes_of(output)[0]
    assert notes_of(output)[1:] == ["coupling_up_dn_af: no capacitor", "coupling_vc_follower_af: no capacitor"]


def test_the_schematic_pump_has_every_net():
    nets, found = couplings.read_cell(CASES.parent.parent / "spice" / "bowfin_pump.spice")
    assert found == []
    assert set(couplings.NETS) <= nets


# refusals

@pytest.mark.parametrize("changes, net", [
    ((("xupgpb up_gpb", "xupgpb up_gpx"), ("C8 up_gpb", "C8 up_gpx")), "up_gpb"),
    ((("xtailn tailn", "xtailn tailx"), ("C17 vc tailn", "C17 vc tailx")), "tailn"),
])
def test_a_missing_net_fails(tmp_path, capsys, changes, net):
    assert main(["couplings", "--netlist", str(variant(tmp_path, *changes))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.endswith(f"subcircuit bowfin_pump has no net {net}\n")


def test_a_garbled_capacitor_fails(tmp_path, capsys):
    for old, new in (("4.3f $", "4.3.f $"), ("C13 upx dnx 4.1f", "C13 upx dnx 4.1f m=2"),
                     ("C5 upx vss 2fF", "C5 upx vss 2V")):
        assert main(["couplings", "--netlist", str(variant(tmp_path, (old, new)))]) == 1
        output = capsys.readouterr()
        assert output.out == ""
        assert "pump.spice: line" in output.err


def test_a_missing_file_or_subcircuit_fails(tmp_path, capsys):
    assert main(["couplings", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "file not found" in capsys.readouterr().err
    assert main(["couplings", "--netlist", str(CASE), "--cell", "bowfin_pfd"]) == 1
    assert "no subcircuit bowfin_pfd" in capsys.readouterr().err
    assert main(["couplings", "--netlist", str(variant(tmp_path, (".ends bowfin_pump\n", "")))]) == 1
    assert "has no .ends" in capsys.readouterr().err


def test_the_command_reads_the_signoff_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    result = run_module("couplings")
    assert result.returncode == 1 and "SIGNOFF_NETLIST is not set" in result.stderr
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    result = run_module("couplings")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["coupling_up_dn_af"] == pytest.approx(12500, rel=1e-9)
