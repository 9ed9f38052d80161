import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import probe  # noqa: E402

NETLIST = """* cells
.subckt other a b vss
xcpp a gcpp b vss sg13_lv_pmos w=1u l=1u
.ends other
.subckt tusvin_ota inp inn outp outn vdd vss
xcpp outp gcpp foldp vdd sg13_lv_pmos w=240u l=0.5u ng=20
xrapp gcpp foldp vrp vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xcpn outn gcpn foldn vdd sg13_lv_pmos w=240u l=0.5u ng=20
.ends tusvin_ota
"""


# the same cell as extraction writes it: devices renumbered, fingers apart, continuation lines
EXTRACTED = """.subckt tusvin_ota inp inn outp outn vdd vss
X0 foldp gcpp outp vdd sg13_lv_pmos w=12u l=0.5u
+ as=1p ad=1p
X1 outp gcpp foldp vdd sg13_lv_pmos w=12u
+ l=0.5u
X2 gcpp foldp vrp vss sg13_lv_nmos w=3.2u l=0.13u ng=2
X3 outn gcpn foldn vdd sg13_lv_pmos w=12u l=0.5u
C0 gcpp vss 1.5f
.ends
"""


def ota_body(text, header=".subckt tusvin_ota inp inn outp outn vdd vss", end=".ends tusvin_ota"):
    lines = text.splitlines()
    start = lines.index(header)
    return lines[start + 1:lines.index(end, start)]


def test_cut_moves_only_the_gate_and_adds_the_probe_inside_the_subcircuit():
    body = ota_body(probe.cut_gate(NETLIST, "tusvin_ota", "gcpp", ("outp", "foldp"), "rp"))
    assert body == [
        "xcpp outp gcpp_cut foldp vdd sg13_lv_pmos w=240u l=0.5u ng=20",
        "xrapp gcpp foldp vrp vss sg13_lv_nmos w=3.2u l=0.13u ng=2",
        "xcpn outn gcpn foldn vdd sg13_lv_pmos w=240u l=0.5u ng=20",
        "vprobe_rp gcpp gcpp_cut dc 0 ac {vac_rp}",
        "iprobe_rp gcpp 0 dc 0 ac {iac_rp}",
    ]


def test_cut_finds_renumbered_fingers_by_their_nets():
    body = ota_body(probe.cut_gate(EXTRACTED, "tusvin_ota", "gcpp", ("outp", "foldp"), "rp"), end=".ends")
    assert body == [
        "X0 foldp gcpp_cut outp vdd sg13_lv_pmos w=12u l=0.5u",
        "+ as=1p ad=1p",
        "X1 outp gcpp_cut foldp vdd sg13_lv_pmos w=12u",
        "+ l=0.5u",
        "X2 gcpp foldp vrp vss sg13_lv_nmos w=3.2u l=0.13u ng=2",
        "X3 outn gcpn foldn vdd sg13_lv_pmos w=12u l=0.5u",
        "C0 gcpp vss 1.5f",
        "vprobe_rp gcpp gcpp_cut dc 0 ac {vac_rp}",
        "iprobe_rp gcpp 0 dc 0 ac {iac_rp}",
    ]


def test_cut_leaves_a_device_on_the_same_nets_in_another_subcircuit():
    text = probe.cut_gate(NETLIST.replace("xcpp a gcpp b", "xcpp outp gcpp foldp"), "tusvin_ota", "gcpp", ("outp", "foldp"), "rp")
    assert "xcpp outp gcpp foldp vss sg13_lv_pmos w=1u l=1u" in text.splitlines()


def test_two_cuts_in_either_order_give_the_same_netlist():
    rp = ("gcpp", ("outp", "foldp"), "rp")
    rn = ("gcpn", ("outn", "foldn"), "rn")
    first = probe.cut_gate(probe.cut_gate(NETLIST, "tusvin_ota", *rp), "tusvin_ota", *rn)
    second = probe.cut_gate(probe.cut_gate(NETLIST, "tusvin_ota", *rn), "tusvin_ota", *rp)
    assert sorted(ota_body(first)) == sorted(ota_body(second))
    assert "xcpn outn gcpn_cut foldn vdd sg13_lv_pmos w=240u l=0.5u ng=20" in ota_body(first)


@pytest.mark.parametrize("subckt, net, channel, message", [
    ("tusvin_ota", "gcnp", ("outp", "xnp"), "no device in tusvin_ota has its gate on gcnp"),
    ("tusvin_ota", "gcpn", ("outp", "foldp"), "no device in tusvin_ota has its gate on gcpn"),
    ("tusvin_ota", "gcpp", ("foldp", "vrp"), "no device in tusvin_ota has its gate on gcpp"),
    ("tusvin_cmfb", "gcpp", ("outp", "foldp"), "0 definitions of subcircuit tusvin_cmfb"),
])
def test_cut_fails_when_the_netlist_does_not_hold_the_gate(subckt, net, channel, message):
    with pytest.raises(probe.ProbeError, match=message):
        probe.cut_gate(NETLIST, subckt, net, channel, "rp")


def test_cut_fails_on_two_devices_of_different_models_on_the_same_nets():
    text = EXTRACTED.replace("X1 outp gcpp foldp vdd sg13_lv_pmos", "X1 outp gcpp foldp vdd sg13_hv_pmos")
    with pytest.raises(probe.ProbeError, match="2 devices in tusvin_ota gated by gcpp"):
        probe.cut_gate(text, "tusvin_ota", "gcpp", ("outp", "foldp"), "rp")


def test_cut_fails_on_a_subcircuit_without_ends_or_defined_twice():
    with pytest.raises(probe.ProbeError, match="no .ends"):
        probe.cut_gate(NETLIST.replace(".ends tusvin_ota\n", ""), "tusvin_ota", "gcpp", ("outp", "foldp"), "rp")
    doubled = NETLIST + NETLIST.split("* cells\n")[1]
    with pytest.raises(probe.ProbeError, match="2 definitions"):
        probe.cut_gate(doubled, "tusvin_ota", "gcpp", ("outp", "foldp"), "rp")


def test_crossover_ratio_against_the_integration_phase():
    figures = {"rp1_fc_mhz": 300.0, "rp2_fc_mhz": 240.0, "rn1_fc_mhz": 90.0, "rn2_fc_mhz": 150.0,
               "dm2_fc_mhz": 120.0}
    ratios = probe.crossover_ratios(figures, ["rp", "rn"])
    assert ratios == {"rp1_fc_ratio": 2.5, "rp2_fc_ratio": 2.0, "rn1_fc_ratio": 0.75, "rn2_fc_ratio": 1.25}


def test_crossover_ratio_needs_the_differential_loop():
    with pytest.raises(probe.ProbeError, match="no dm2_fc_mhz"):
        probe.crossover_ratios({"rp1_fc_mhz": 300.0, "rp2_fc_mhz": 240.0}, ["rp"])


def test_command_without_run_folder_netlist_or_known_probe_fails(tmp_path):
    script = ROOT / "benches" / "probe.py"
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env=env)
    assert result.returncode == 2 and "give the probes" in result.stderr
    result = subprocess.run([sys.executable, str(script), "rp", "rx"], capture_output=True, text=True, env=env)
    assert result.returncode == 2 and "probes from rp rn cm rb rd" in result.stderr
    env["SIGNOFF_DIR"] = str(tmp_path / "absent")
    result = subprocess.run([sys.executable, str(script), "rp"], capture_output=True, text=True, env=env)
    assert result.returncode == 2 and "not a run folder" in result.stderr
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(script), "rp"], capture_output=True, text=True, env=env)
    assert result.returncode == 2 and "SIGNOFF_HEADER and SIGNOFF_NETLIST" in result.stderr
    assert not any(tmp_path.iterdir())


def test_command_fails_when_a_cell_is_missing_from_the_netlist(tmp_path):
    script = ROOT / "benches" / "probe.py"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    run = tmp_path / "run"
    run.mkdir()
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(run), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_HEADER": str(header)}
    result = subprocess.run([sys.executable, str(script), "rp"], capture_output=True, text=True, env=env)
    assert result.returncode == 2
    assert "lacks tusvin_cmfb tusvin_bias tusvin_clkgen tusvin_tgate" in result.stderr
    assert not any(run.iterdir())
