import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import probe  # noqa: E402
from test_measure import loop_file_named, two_pole  # noqa: E402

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


def test_crossover_ratio_against_the_differential_loop_at_the_same_output():
    figures = {"rp1_fc_mhz": 300.0, "rp2_fc_mhz": 240.0, "rn1_fc_mhz": 90.0, "rn2_fc_mhz": 150.0,
               "dm2_fc_mhz": 120.0, "rp_hi_outp_fc_mhz": 55.0, "rp_hi_outn_fc_mhz": 220.0,
               "rn_hi_outp_fc_mhz": 165.0, "rn_hi_outn_fc_mhz": 88.0, "dm_hi_fc_mhz": 110.0}
    ratios = probe.crossover_ratios(figures, ["rp", "rn"])
    assert ratios == {"rp1_fc_ratio": 2.5, "rp2_fc_ratio": 2.0, "rn1_fc_ratio": 0.75, "rn2_fc_ratio": 1.25,
                      "rp_hi_outp_fc_ratio": 0.5, "rp_hi_outn_fc_ratio": 2.0,
                      "rn_hi_outp_fc_ratio": 1.5, "rn_hi_outn_fc_ratio": 0.8}


def test_crossover_ratio_needs_the_differential_loop():
    with pytest.raises(probe.ProbeError, match="no dm2_fc_mhz"):
        probe.crossover_ratios({"rp1_fc_mhz": 300.0, "rp2_fc_mhz": 240.0}, ["rp"])


def test_crossover_ratio_at_full_output_needs_the_differential_loop_there():
    figures = {"rp1_fc_mhz": 300.0, "rp2_fc_mhz": 240.0, "dm2_fc_mhz": 120.0, "rp_hi_outp_fc_mhz": 55.0,
               "rp_hi_outn_fc_mhz": 220.0}
    with pytest.raises(probe.ProbeError, match="no dm_hi_fc_mhz for the crossover ratio of rp_hi_outp"):
        probe.crossover_ratios(figures, ["rp"])


@pytest.mark.parametrize("outp, outn", [((0.5, 80.0), (2.0, 60.0)), ((2.0, 60.0), (0.5, 80.0))])
def test_full_output_takes_the_worse_output_of_each_figure(outp, outn):
    figures = {"rp_hi_outp_fc_ratio": outp[0], "rp_hi_outp_pm_deg": outp[1],
               "rp_hi_outn_fc_ratio": outn[0], "rp_hi_outn_pm_deg": outn[1]}
    assert probe.full_output_worst(figures, ["rp"]) == {"rp_hi_fc_ratio": 0.5, "rp_hi_pm_deg": 60.0}


def test_full_output_needs_both_outputs():
    figures = {"rn_hi_outp_fc_ratio": 1.5, "rn_hi_outp_pm_deg": 70.0, "rn_hi_outn_fc_ratio": 0.8}
    with pytest.raises(probe.ProbeError, match="no rn_hi_outn_pm_deg for rn_hi_pm_deg"):
        probe.full_output_worst(figures, ["rn"])


def wrdata_files(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")]


def test_integration_phase_deck_takes_the_regulating_loops_again_at_full_output():
    text = probe.deck("header.spice", "cells.spice", 2, ["rp", "rn", "rb", "rd"], ["rp", "rn"])
    assert wrdata_files(text) == ["rp2.txt", "rn2.txt", "rb2.txt", "rd2.txt", "$tian_file", "rp_hi_outp.txt",
                                  "rp_hi_outn.txt", "rn_hi_outp.txt", "rn_hi_outn.txt", "$tian_file"]
    tables = [line.split()[-1] for line in text.splitlines() if line.startswith("set tian_file")]
    assert tables == ["dm2.txt", "dm_hi.txt"]
    full_output = text.index(probe.include("full_output.inc"))
    assert text.index("set tian_file = dm2.txt") < full_output < text.index("* rp_hi_outp, voltage injected")

    # each output's loop is cut at its own cascode gate
    runs = text[full_output:].split("\nwrdata ")
    gates = {written.split()[0]: re.findall(r"let d = v\((\S+)\)", before) for before, written in zip(runs, runs[1:])}
    assert gates == {"rp_hi_outp.txt": ["xota.gcpp"], "rp_hi_outn.txt": ["xota.gcpn"],
                     "rn_hi_outp.txt": ["xota.gcnp"], "rn_hi_outn.txt": ["xota.gcnn"], "$tian_file": []}


def test_sampling_phase_deck_has_no_differential_loop():
    text = probe.deck("header.spice", "cells.spice", 1, ["rp", "rn", "cm"], [])
    assert wrdata_files(text) == ["rp1.txt", "rn1.txt", "cm1.txt"]
    assert "tian_file" not in text and "hi_c1p" not in text


def test_every_cut_is_on_the_ota_or_bias_netlist():
    text = (ROOT / "spice" / "ota.spice").read_text() + (ROOT / "spice" / "bias.spice").read_text()
    for name, (subckt, _, net, channel, _) in probe.CUTS.items():
        assert f"{net}_cut" in probe.cut_gate(text, subckt, net, channel, name)


# synthetic loop tables (dc gain, first pole, second pole), the differential loop crossing at 110 MHz at
# full output, and each regulating loop's lower crossover on the other output from its lower margin
FREQUENCY = np.logspace(5, 10.3, 107)
LOOPS = {"rp1": (8.0, 25e6, 20e9), "rn1": (8.0, 10e6, 20e9), "rp2": (8.0, 30e6, 20e9), "rn2": (8.0, 12e6, 20e9),
         "dm2": (260.0, 0.5e6, 20e9), "dm_hi": (220.0, 0.5e6, 20e9),
         "rp_hi_outp": (11.0, 5e6, 20e9), "rp_hi_outn": (8.0, 25e6, 250e6),
         "rn_hi_outp": (14.0, 15e6, 300e6), "rn_hi_outn": (8.0, 12e6, 20e9)}


def loop_tables(folder, skip=()):
    """Writes the synthetic tables and returns the list that both held phases' decks write."""
    for label, poles in LOOPS.items():
        if label not in skip:
            loop_file_named(folder, f"{label}.txt", FREQUENCY, two_pole(FREQUENCY, *poles))
    return probe.phase_tables(1, ["rp", "rn"], []) + probe.phase_tables(2, ["rp", "rn"], ["rp", "rn"])


def test_figures_at_full_output_from_the_loop_tables(tmp_path):
    figures, _ = probe.loop_figures(tmp_path, loop_tables(tmp_path), ["rp", "rn"])
    expected = {label: measure.margins(FREQUENCY, two_pole(FREQUENCY, *poles)) for label, poles in LOOPS.items()}
    differential = expected["dm_hi"]["fc_mhz"]
    assert differential == pytest.approx(110, rel=0.01)

    assert figures["rp_hi_fc_ratio"] == pytest.approx(expected["rp_hi_outp"]["fc_mhz"] / differential, rel=1e-6)
    assert figures["rp_hi_fc_ratio"] == pytest.approx(0.5, abs=0.01)
    assert figures["rp_hi_pm_deg"] == pytest.approx(expected["rp_hi_outn"]["pm_deg"], abs=1e-5)
    assert figures["rn_hi_fc_ratio"] == pytest.approx(expected["rn_hi_outn"]["fc_mhz"] / differential, rel=1e-6)
    assert figures["rn_hi_fc_ratio"] == pytest.approx(0.87, abs=0.02)
    assert figures["rn_hi_pm_deg"] == pytest.approx(expected["rn_hi_outp"]["pm_deg"], abs=1e-5)
    assert figures["rp_hi_outn_fc_ratio"] == pytest.approx(1.5, abs=0.01)
    assert figures["rn_hi_outp_fc_ratio"] == pytest.approx(1.63, abs=0.01)
    assert figures["rp_hi_pm_deg"] == pytest.approx(65.2, abs=0.2)
    assert figures["rn_hi_pm_deg"] == pytest.approx(63.9, abs=0.2)


@pytest.mark.parametrize("side, other", [("outp", "outn"), ("outn", "outp")])
def test_full_output_loop_below_unity_has_no_ratio_or_margin(tmp_path, side, other):
    # a regulating amplifier in triode leaves a loop gain of 0.08
    loops = {**LOOPS, f"rp_hi_{side}": (0.08, 5e6, 20e9)}
    for label, poles in loops.items():
        loop_file_named(tmp_path, f"{label}.txt", FREQUENCY, two_pole(FREQUENCY, *poles))
    tables = probe.phase_tables(1, ["rp", "rn"], []) + probe.phase_tables(2, ["rp", "rn"], ["rp", "rn"])
    figures, notes = probe.loop_figures(tmp_path, tables, ["rp", "rn"])

    assert figures[f"rp_hi_{side}_t0_db"] == pytest.approx(20 * np.log10(abs(two_pole(1e5, 0.08, 5e6, 20e9))), abs=1e-5)
    absent = [f"rp_hi_{side}_{figure}" for figure in ("fc_mhz", "pm_deg", "fc_ratio")] + ["rp_hi_fc_ratio", "rp_hi_pm_deg"]
    assert not any(name in figures for name in absent)
    assert f"rp_hi_{other}_fc_ratio" in figures and "rn_hi_fc_ratio" in figures and "rn_hi_pm_deg" in figures
    below = [note for note in notes if "below 1" in note]
    assert len(below) == 1 and below[0].startswith(f"rp_hi_{side}.txt: |T| stays below 1 (at most -21.9 dB)")


def test_differential_loop_below_unity_at_full_output_fails(tmp_path):
    tables = loop_tables(tmp_path)
    loop_file_named(tmp_path, "dm_hi.txt", FREQUENCY, two_pole(FREQUENCY, 0.5, 0.5e6, 20e9))
    with pytest.raises(measure.MeasureError, match="never falls through 1"):
        probe.loop_figures(tmp_path, tables, ["rp", "rn"])


@pytest.mark.parametrize("missing", ["rn_hi_outn", "dm_hi"])
def test_figures_fail_without_a_full_output_table(tmp_path, missing):
    with pytest.raises(measure.MeasureError, match=f"{missing}.txt: file not found"):
        probe.loop_figures(tmp_path, loop_tables(tmp_path, skip=(missing,)), ["rp", "rn"])


def test_figures_fail_on_a_garbled_full_output_table(tmp_path):
    tables = loop_tables(tmp_path)
    path = tmp_path / "rp_hi_outp.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="rp_hi_outp.txt line 6: not a number"):
        probe.loop_figures(tmp_path, tables, ["rp", "rn"])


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


def test_integration_phase_split_into_two_decks_writes_the_same_tables():
    whole = probe.deck("header.spice", "cells.spice", 2, ["rp", "rn", "rb", "rd"], ["rp", "rn"])
    zero = probe.deck("header.spice", "cells.spice", 2, ["rp", "rn", "rb", "rd"], ["rp", "rn"], parts=("zero",))
    full = probe.deck("header.spice", "cells.spice", 2, [], ["rp", "rn"], parts=("full",))
    assert wrdata_files(zero) + wrdata_files(full) == wrdata_files(whole)
    for text in (zero, full):
        # each run reaches the held phase itself before its probes
        assert text.index(probe.include("held_phase.inc")) < text.index("wrdata")
    assert probe.include("full_output.inc") not in zero
    assert "set tian_file = dm2.txt" not in full
