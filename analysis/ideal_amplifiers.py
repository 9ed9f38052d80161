#!/usr/bin/env python3
"""Writes analysis/ideal_amplifiers.patch from spice/ota.spice (make bound applies it to a copy)."""

import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OTA = ROOT / "spice" / "ota.spice"
PATCH = ROOT / "analysis" / "ideal_amplifiers.patch"

HEADER = """\
Analysis patch, not part of the IP. It replaces the four regulating amplifiers of tusvin_ota
and their loads by ideal amplifiers of gain 30 behind 100 Ohm, clamped inside the supply, that
hold the drain levels of the committed circuit (tops at VDD - 0.14 V, sinks at 0.09 V, as the
ota bench reads them at tt and ss_hot). make bound applies it to a copy of the project and runs
the settle bench on the schematic at tt and ss_hot.
Written by analysis/ideal_amplifiers.py from spice/ota.spice.

"""

# the four amplifiers and their loads
AMPLIFIER = re.compile(r"^x(rap|lap|ran|lan)[pn]\s")

# gate voltage near the quiescent point, then the drain level that the amplifier holds
IDEAL = """\
* ideal regulating amplifiers, gain 30 through 100 Ohm, clamped inside the supply
bgcpp idealpp vss v = max(0.02, min(v(vdd) - 0.02, v(vdd) - 0.6 - 30 * (v(foldp) - v(vdd) + 0.14)))
rgcpp idealpp gcpp 100
bgcpn idealpn vss v = max(0.02, min(v(vdd) - 0.02, v(vdd) - 0.6 - 30 * (v(foldn) - v(vdd) + 0.14)))
rgcpn idealpn gcpn 100
bgcnp idealnp vss v = max(0.02, min(v(vdd) - 0.02, 0.4 - 30 * (v(xnp) - 0.09)))
rgcnp idealnp gcnp 100
bgcnn idealnn vss v = max(0.02, min(v(vdd) - 0.02, 0.4 - 30 * (v(xnn) - 0.09)))
rgcnn idealnn gcnn 100
"""


def patch_text(netlist):
    lines = netlist.splitlines(keepends=True)
    kept = [line for line in lines if not AMPLIFIER.match(line)]
    removed = len(lines) - len(kept)
    if removed != 8:
        raise SystemExit(f"ideal_amplifiers.py: {removed} amplifier devices in spice/ota.spice, expected 8")
    ends = [k for k, line in enumerate(kept) if line.startswith(".ends")]
    if len(ends) != 1:
        raise SystemExit("ideal_amplifiers.py: spice/ota.spice must hold one .ends")
    patched = kept[:ends[0]] + IDEAL.splitlines(keepends=True) + kept[ends[0]:]
    diff = difflib.unified_diff(lines, patched, "a/spice/ota.spice", "b/spice/ota.spice")
    return HEADER + "".join(diff)


def main():
    text = patch_text(OTA.read_text())
    if sys.argv[1:] == ["--check"]:
        if PATCH.read_text() != text:
            raise SystemExit("ideal_amplifiers.py: analysis/ideal_amplifiers.patch is out of date")
        return
    PATCH.write_text(text)


if __name__ == "__main__":
    main()
