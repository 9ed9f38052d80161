#!/usr/bin/env python3
"""Loop gain of the regulating amplifiers, the replica loops and the CMFB, with either phase held.

Run by signoff as a command bench that lists every cell of the stage: `python3 benches/probe.py
PROBE...`. These loops close inside the cells, so Tian probes go into a copy of the netlist
that signoff supplies (extracted where a cell is drawn), each cutting one gate off the net that
drives it. Each held phase is an ngspice run of benches/held_phase.inc in $SIGNOFF_DIR, and
the integration phase has a second one for the regulating loops on both outputs and the
differential loop with the outputs at the step's end (benches/full_output.inc), as figures named
rp_hi_, rn_hi_ and dm_hi_. The runs go side by side, and the figures are printed as
`name = number`.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
from command_bench import BenchError, error_lines, include, ngspice, signoff_netlist

# probe name: (subcircuit, its instance in held_phase.inc, gate net of the cut device, the two
# nets of its channel, that gate net seen from the top, where a port takes the outer name)
# Extraction renumbers devices but keeps the schematic's net names, so a cut finds its device
# by its nets.
CUTS = {
    "rp": ("tusvin_ota", "xota", "gcpp", ("outp", "foldp"), "xota.gcpp"),
    "rn": ("tusvin_ota", "xota", "gcnp", ("outp", "xnp"), "xota.gcnp"),
    "rp_outn": ("tusvin_ota", "xota", "gcpn", ("outn", "foldn"), "xota.gcpn"),
    "rn_outn": ("tusvin_ota", "xota", "gcnn", ("outn", "xnn"), "xota.gcnn"),
    "rb": ("tusvin_bias", "xbias", "gcr", ("vbc", "xr1"), "xbias.gcr"),
    "rd": ("tusvin_bias", "xbias", "vbc", ("xr1", "vdd"), "vbc"),
}

# held phases of each probe; the CMFB in phase 2 is the loop bench's
PHASES = {"rp": (1, 2), "rn": (1, 2), "cm": (1,), "rb": (2,), "rd": (2,)}

# every cell that held_phase.inc instantiates
CELLS = ("tusvin_ota", "tusvin_cmfb", "tusvin_bias", "tusvin_clkgen", "tusvin_tgate")

# regulating loops whose crossover is compared with the differential loop's, taken in the
# integration phase, where the stage settles, at zero and at full output
REGULATING = ("rp", "rn")
DIFFERENTIAL_PHASE = 2

# At full output outp is high, which squeezes the PMOS stack on outp and the NMOS stack on outn,
# so each regulating loop is probed on both outputs there and the worse one makes the figure.
FULL_OUTPUT_CUTS = {"rp": {"outp": "rp", "outn": "rp_outn"}, "rn": {"outp": "rn", "outn": "rn_outn"}}


class ProbeError(BenchError):
    pass


def logical_lines(lines):
    """Join SPICE continuation lines ('+' at the start) onto the line before, keeping the index."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((index, line))
    return joined


def cut_gate(netlist, subckt, net, channel, name):
    """Copy of netlist with one device's gate moved to NET_cut and a Tian probe NAME between the two.

    The device is the MOS in subckt whose gate is net and whose drain and source are the two
    nets of channel, in either order. Lines of the same model on exactly those nets are the
    fingers of that one device and are all cut. No such device, or devices of more than one
    model, stop the cut.
    """
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(subckt)}\s", line, re.I)]
    if len(starts) != 1:
        raise ProbeError(f"{len(starts)} definitions of subcircuit {subckt} in the netlist")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise ProbeError(f"subcircuit {subckt} has no .ends")

    found = []
    for index, line in logical_lines(lines[start + 1:end]):
        tokens = line.split()
        if len(tokens) < 6 or tokens[0][0].lower() not in "xm":
            continue
        drain, gate, source = (token.lower() for token in tokens[1:4])
        if gate == net.lower() and sorted((drain, source)) == sorted(n.lower() for n in channel):
            found.append((start + 1 + index, tokens))
    if not found:
        raise ProbeError(f"no device in {subckt} has its gate on {net} and its channel between {' and '.join(channel)}")
    models = {tokens[5].lower() for _, tokens in found}
    if len(models) > 1:
        raise ProbeError(f"{len(found)} devices in {subckt} gated by {net} between {' and '.join(channel)}, "
                         f"of several models ({' '.join(sorted(models))})")

    for index, tokens in found:
        # continuation lines keep their parameters, only the gate on the first line moves
        first = lines[index].split()
        if len(first) < 4 or first[2].lower() != net.lower():
            raise ProbeError(f"gate of {tokens[0]} in {subckt} is not on its first line: {lines[index]!r}")
        first[2] = f"{net}_cut"
        lines[index] = " ".join(first)

    # same form as the probes at the OTA outputs, driving side on the amplifier's output
    probe = [f"vprobe_{name} {net} {net}_cut dc 0 ac {{vac_{name}}}",
             f"iprobe_{name} {net} 0 dc 0 ac {{iac_{name}}}"]
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n"


def probe_control(name, label):
    """Two AC runs of one probe, written to LABEL.txt for measure.table_margins."""
    if name == "cm":
        vac, iac, current, node = "vaccm", "iaccm", "i(vprobe_cm)", "v(vcmfb)"
    else:
        _, instance, _, _, top = CUTS[name]
        vac, iac, current, node = f"vac_{name}", f"iac_{name}", f"i(v.{instance}.vprobe_{name})", f"v({top})"
    return f"""
* {label}, voltage injected
alterparam {vac} = 1
alterparam {iac} = 0
reset
ac dec 20 100k 20g
set first = $curplot
let b = {current}
let d = {node}

* {label}, current injected
alterparam {vac} = 0
alterparam {iac} = 1
reset
ac dec 20 100k 20g
let a = {current}
let c = {node}
let b = {{$first}}.b
let d = {{$first}}.d
let a_re = real(a)
let a_im = imag(a)
let b_re = real(b)
let b_im = imag(b)
let c_re = real(c)
let c_im = imag(c)
let d_re = real(d)
let d_im = imag(d)
wrdata {label}.txt a_re a_im b_re b_im c_re c_im d_re d_im
alterparam {iac} = 0
"""


def differential_loop(table):
    return [".control", f"set tian_file = {table}", ".endc", include("tian_diff.inc")]


def deck(header, cells, phase, names, regulating, parts=("zero", "full")):
    """One held phase's probes, then with regulating loops named the differential loop and both again at full output.

    parts picks what the deck takes after the held phase: "zero", the probes of names and the
    differential loop, and "full", the regulating loops and the differential loop at full output.
    """
    parameters = " ".join(f"vac_{name}=0 iac_{name}=0" for name in CUTS)
    lines = [f"Tusvin regulating-amplifier, replica and CMFB loop probes, phase {phase} held",
             f".include {header}", f".include {cells}"]
    lines += [f".param {parameters}", f".param held={phase}", include("held_phase.inc")]
    if "zero" in parts:
        lines += [".control"] + [probe_control(name, f"{name}{phase}") for name in names] + [".endc"]
        if regulating:
            lines += differential_loop(f"dm{phase}.txt")
    if "full" in parts and regulating:
        lines += [include("full_output.inc"), ".control"]
        lines += [probe_control(cut, f"{name}_hi_{side}") for name in regulating
                  for side, cut in FULL_OUTPUT_CUTS[name].items()]
        lines += [".endc"] + differential_loop("dm_hi.txt")
    lines += [".end"]
    return "\n".join(lines) + "\n"


def phase_tables(phase, names, regulating):
    """(prefix, file) of every loop table that the deck of one held phase writes."""
    tables = [(f"{name}{phase}_", f"{name}{phase}.txt") for name in names]
    if regulating:
        tables.append((f"dm{phase}_", f"dm{phase}.txt"))
        tables += [(f"{name}_hi_{side}_", f"{name}_hi_{side}.txt") for name in regulating
                   for side in FULL_OUTPUT_CUTS[name]]
        tables.append(("dm_hi_", "dm_hi.txt"))
    return tables


def run(folder, probes):
    header, _, text = signoff_netlist(CELLS)
    for name, (subckt, _, net, channel, _) in CUTS.items():
        text = cut_gate(text, subckt, net, channel, name)
    cells = folder / "cells_probed.spice"
    cells.write_text(text)

    regulating = [name for name in probes if name in REGULATING]

    # Each held phase and, in the integration phase, the loops at full output are separate ngspice
    # runs that write separate files, so they run side by side. One after the other the sampling
    # phase took 102 s and the integration phase 306 s at tt (CI run on 53e30ff), and they were
    # the last runs of the stage's sign-off to end. Every run takes the held phase from its start.
    decks = []
    tables = []
    for phase in (1, 2):
        names = [name for name in probes if phase in PHASES[name]]
        if not names:
            continue
        compared = regulating if phase == DIFFERENTIAL_PHASE else []
        decks.append((f"probe{phase}", phase, deck(header, cells, phase, names, compared, parts=("zero",))))
        if compared:
            decks.append((f"probe{phase}_full", phase, deck(header, cells, phase, [], compared, parts=("full",))))
        tables += phase_tables(phase, names, compared)

    def simulate(entry):
        name, _, text = entry
        return ngspice(folder, name, text)

    with ThreadPoolExecutor(max_workers=max(1, len(decks))) as pool:
        results = list(pool.map(simulate, decks))

    for (name, phase, _), (code, log) in zip(decks, results):
        if code or error_lines(log):
            raise ProbeError(f"ngspice failed with phase {phase} held, see {name}.log:\n{log[-2000:]}")
    return loop_figures(folder, tables, regulating)


def loop_figures(folder, tables, regulating):
    """Margins of every table, then the crossover ratios and the worse output at full output.

    A regulating loop at full output can lose its gain where the step squeezes its stack, so one
    whose |T| stays below 1 gets its low-frequency gain and a note in place of margins, and the
    rows that need its figures find none. Every other table must cross.
    """
    full_output = {f"{name}_hi_{side}_" for name in regulating for side in FULL_OUTPUT_CUTS[name]}
    figures, notes = measure.table_margins(folder, [table for table in tables if table[0] not in full_output])
    uncrossed = set()
    for prefix, file in tables:
        if prefix not in full_output:
            continue
        low_db, peak_db = gain_range(folder, file)
        if peak_db < 0:
            loop = prefix.rstrip("_")
            name = loop.split("_hi_")[0]
            uncrossed.add(loop)
            figures[f"{prefix}t0_db"] = low_db
            notes.append(f"{file}: |T| stays below 1 (at most {peak_db:.3g} dB), so the loop has no crossover, and "
                         f"{loop}_pm_deg, {loop}_fc_ratio, {name}_hi_pm_deg and {name}_hi_fc_ratio are not printed")
            continue
        more, more_notes = measure.table_margins(folder, [(prefix, file)])
        figures.update(more)
        notes += more_notes
    figures.update(crossover_ratios(figures, regulating, uncrossed))
    figures.update(full_output_worst(figures, regulating, uncrossed))
    return figures, notes


def gain_range(folder, file):
    """|T| of one loop table at its lowest frequency and at its peak, in dB."""
    table = measure.read_table(Path(folder) / file, "frequency", measure.LOOP_COLUMNS)
    gain = np.abs(measure.loop_gain(*(table[f"{x}_re"] + 1j * table[f"{x}_im"] for x in "abcd")))
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise measure.MeasureError(f"{file}: loop gain is zero or not finite at some frequency")
    return float(20 * np.log10(gain[0])), float(20 * np.log10(gain.max()))


def crossover_ratios(figures, names, uncrossed=()):
    """Each regulating loop's crossover over the differential loop's at the same output.

    At zero output both held phases go against the integration phase's differential loop, and
    at full output each output's loop goes against the differential loop at full output. Loops
    in uncrossed have no crossover and get no ratio.
    """
    pairs = [(f"{name}{phase}", f"dm{DIFFERENTIAL_PHASE}") for name in names for phase in PHASES[name]]
    pairs += [(f"{name}_hi_{side}", "dm_hi") for name in names for side in FULL_OUTPUT_CUTS[name]]
    ratios = {}
    for loop, differential in pairs:
        if loop in uncrossed:
            continue
        wanted = (f"{loop}_fc_mhz", f"{differential}_fc_mhz")
        missing = [figure for figure in wanted if figure not in figures]
        if missing:
            raise ProbeError(f"no {' or '.join(missing)} for the crossover ratio of {loop}")
        ratios[f"{loop}_fc_ratio"] = figures[wanted[0]] / figures[wanted[1]]
    return ratios


def full_output_worst(figures, names, uncrossed=()):
    """The lower crossover ratio and the lower phase margin of each loop over the two outputs at full output.

    A loop with an output in uncrossed gets neither, since the output without a crossover has no figure.
    """
    worst = {}
    for name in names:
        sides = [f"{name}_hi_{side}" for side in FULL_OUTPUT_CUTS[name]]
        if any(side in uncrossed for side in sides):
            continue
        for figure in ("fc_ratio", "pm_deg"):
            wanted = [f"{side}_{figure}" for side in sides]
            missing = [item for item in wanted if item not in figures]
            if missing:
                raise ProbeError(f"no {' or '.join(missing)} for {name}_hi_{figure}")
            worst[f"{name}_hi_{figure}"] = min(figures[item] for item in wanted)
    return worst


def main(argv):
    if not argv or any(name not in PHASES for name in argv):
        print(f"probe.py: error: give the probes from {' '.join(PHASES)}, for example rp rn", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("probe.py: error: SIGNOFF_DIR is not a run folder", file=sys.stderr)
        return 2
    try:
        figures, notes = run(Path(folder), argv)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"probe.py: error: {error}", file=sys.stderr)
        return 2
    for text in notes:
        print(f"probe.py: {text}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
