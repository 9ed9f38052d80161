#!/usr/bin/env python3
"""Draws tusvin_ota and tusvin_cmfb at written coordinates, with device sizes read from their netlists."""

import argparse
import math
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# kit layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
PSD = (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PORT_PIN = (30, 2)

GRID = 0.005

# contacted diffusion, from the kit's MOS generator
CNT = 0.16
CNT_SPACE = 0.18
CNT_ACTIV = 0.07
CNT_GATE = 0.11
POLY_END = 0.18
POLY_BAR = 0.30
MIN_FINGER = 0.30

# wires
COLUMN = 0.21
VIA_SIZE = 0.19
TRACK = 0.30
TRACK_END = 0.20
TRACK_MIN = 0.60
TRACK_GAP = 0.50
TRUNK = 0.30
PORT_TRUNK = 2.0
VIA1_ENDCAP = 0.05

# rows, taps and wells
ISLAND_GAP = 0.50
TAP_GAP = 0.60
TAP_WIDTH = 0.30
TAP_MIN_HEIGHT = 0.78
# Fingers may grow until their gate bars come within 0.2 um of the gate tracks, which still keeps
# the Metal1 of a bar 0.25 um from the Via1 pads over it.
GATE_CLEARANCE = 0.20
NWELL_ENCLOSURE = 0.31
NWELL_MIN_WIDTH = 0.62
PSD_ENCLOSURE = 0.18
PSD_GATE = 0.30
PTAP_PSD = 0.03

# MIM unit, from the kit's cmim generator
MIM_PLATE = 0.60
MIM_MIN = 3.0
VMIM_SIZE = 0.42
VMIM_GAP = 0.84
VMIM_EDGE = 0.36
TM1_VIA = 0.42
TM1_MIN = 1.64

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CMIM = "cap_cmim"


class LayoutError(Exception):
    pass


Finger = namedtuple("Finger", "device gate right length width")


@dataclass
class Row:
    name: str
    kind: str
    y: float
    items: list
    columns: dict
    gates: dict
    dummy: str = None


@dataclass
class CapRow:
    y: float
    width: float
    units: list
    tracks: dict


@dataclass
class Cell:
    netlist: str
    ports: list
    devices: dict
    rows: list
    trunks: dict
    caps: CapRow = None
    mirrored: tuple = ()


# OTA
# Each device lists its drain, gate and source, and its body is the tap net of its row.
# A row item is (x, tap net) or (x, first column net, fingers of each instance from the left).
# The column and gate dicts hold the y of each net's Metal2 track under and over the row. A second y
# draws a shield track of the same net, which only the trunk joins.
#
# Both cells are mirror images about a vertical axis, with the p and n nets swapped, so that both
# halves carry the same wiring capacitance. The OTA's axis is x = 24.23. Two mirrored nets that share
# an interdigitated island have tracks at two y, and we put a shield of vdd or vss on either side of
# the pair. Every other pair shares one y. A net without a mirror has its trunk on the axis or one on
# each side.

OTA_DEVICES = {
    "xm1a": (NMOS, "foldn inp tail"),
    "xm1b": (NMOS, "foldp inn tail"),
    "xmt": (NMOS, "tail vbn vss"),
    "xtpbp": (PMOS, "foldp vbp vdd"),
    "xtpbn": (PMOS, "foldn vbp vdd"),
    "xtpcp": (PMOS, "foldp vcmfb vdd"),
    "xtpcn": (PMOS, "foldn vcmfb vdd"),
    "xcpp": (PMOS, "outp gcpp foldp"),
    "xcpn": (PMOS, "outn gcpn foldn"),
    "xcnp": (NMOS, "outp gcnp xnp"),
    "xcnn": (NMOS, "outn gcnn xnn"),
    "xsnp": (NMOS, "xnp vbn vss"),
    "xsnn": (NMOS, "xnn vbn vss"),
    "xrapp": (NMOS, "gcpp foldp vrp"),
    "xrapn": (NMOS, "gcpn foldn vrp"),
    "xlapp": (PMOS, "gcpp vbpc vdd"),
    "xlapn": (PMOS, "gcpn vbpc vdd"),
    "xranp": (PMOS, "gcnp xnp vrn"),
    "xrann": (PMOS, "gcnn xnn vrn"),
    "xlanp": (NMOS, "gcnp vbnc vss"),
    "xlann": (NMOS, "gcnn vbnc vss"),
}

OTA_ROWS = [
    Row("tail", "n", 2.73,
        [(5.18, "vss"), (6.08, "vss", "xmt:13"), (18.42, "vss"), (19.32, "vss", "xlanp:2 xlann:2"),
         (29.74, "vss"), (30.64, "tail", "xmt:13"), (42.98, "vss")],
        {"vss": 2.1, "tail": 1.2, "gcnp": 0.3, "gcnn": 0.3},
        {"vbnc": 9.71, "vbn": 10.31}),

    # input pair in two-finger units ABBA BAAB, a shorted dummy at each end
    Row("pair", "n", 17.74,
        [(15.36, "vss"), (16.26, "vss", "dummy:1"), (17.84, "tail", "xm1a:2 xm1b:4 xm1a:2 xm1b:2 xm1a:4 xm1b:2"),
         (31.12, "vss", "dummy:1"), (32.80, "vss")],
        {"tail": 17.11, "vss": (16.51, 12.31), "foldp": 15.31, "foldn": 13.51},
        {"vss": 36.12, "inp": 37.02, "inn": 37.92},
        dummy="xm1a"),

    Row("sink", "n", 42.15,
        [(8.2, "vss"), (9.1, "vss", "xsnp:2 xsnn:4 xsnp:4 xsnn:4 xsnp:2"), (24.08, "vss"),
         (24.98, "vss", "xsnn:2 xsnp:4 xsnn:4 xsnp:4 xsnn:2"), (39.96, "vss")],
        {"vss": (41.52, 38.82), "xnp": 40.62, "xnn": 39.72},
        {"vbn": 49.13}),

    # NMOS cascodes with the input pair of the PMOS-side regulating amplifiers between them
    Row("ncasc", "n", 52.96,
        [(9.8, "vss"), (10.7, "xnp", "xcnp:12"), (22.16, "vss"), (23.06, "vrp", "xrapp:2 xrapn:2"), (26.0, "vss"),
         (26.9, "xnn", "xcnn:12"), (38.36, "vss")],
        {"vss": 52.33, "xnp": 51.73, "xnn": 51.73, "gcpp": 51.13, "gcpn": 51.13, "outp": 50.53, "outn": 50.53,
         "vrp": 50.53},
        {"gcnp": 61.94, "gcnn": 61.94, "foldp": 63.14, "foldn": 63.14}),

    Row("pcasc", "p", 69.37,
        [(6.78, "vdd"), (7.68, "foldp", "xcpp:18"), (20.82, "vdd"), (21.72, "vrn", "xranp:2 xrann:2"),
         (27.34, "vdd"), (28.24, "foldn", "xcpn:18"), (41.38, "vdd")],
        {"vdd": 68.74, "foldp": 67.54, "foldn": 67.54, "vrn": 67.54, "outp": 65.74, "outn": 65.74,
         "gcnp": 64.54, "gcnn": 64.54},
        {"gcpp": 80.35, "gcpn": 80.35, "xnp": 81.55, "xnn": 81.55}),

    # top sources on vbp and vcmfb, each pair interdigitated
    Row("top", "p", 87.18,
        [(1.3, "vdd"), (2.2, "vdd", "xtpbp:2 xtpbn:4 xtpbp:4 xtpbn:6 xtpbp:5"), (17.38, "vdd"),
         (18.28, "vdd", "xtpcp:2 xtpcn:4 xtpcp:4 xtpcn:4 xtpcp:4 xtpcn:2"), (30.78, "vdd"),
         (31.68, "foldn", "xtpbn:5 xtpbp:6 xtpbn:4 xtpbp:4 xtpbn:2"), (46.86, "vdd")],
        {"vdd": (86.55, 82.35), "foldp": 85.35, "foldn": 83.55},
        {"vbp": 98.16, "vcmfb": 98.76}),

    Row("pload", "p", 101.99,
        [(14.9, "vdd"), (15.8, "vdd", "xlapp:2 xlapn:4 xlapp:4 xlapn:2"), (33.26, "vdd")],
        {"vdd": (101.36, 99.56), "gcpp": 100.76, "gcpn": 100.16},
        {"vbpc": 112.57}),
]

# Metal3 trunk x of every net that leaves its channel or is a port, one x or a mirrored pair
OTA_TRUNKS = {
    "outp": 17.63, "inp": 17.63, "foldp": 19.43, "xnp": 20.63, "gcpp": 21.23, "gcnp": 21.83,
    "vbnc": (22.43, 26.03), "tail": (23.03, 25.43), "vcmfb": (23.03, 25.43), "vss": (23.63, 24.83),
    "vrn": (23.63, 24.83), "vbp": (23.63, 24.83), "vbn": 24.23, "vrp": 24.23, "vdd": 24.23, "vbpc": 24.23,
    "gcnn": 26.63, "gcpn": 27.23, "xnn": 27.83, "foldn": 29.03, "outn": 30.83, "inn": 30.83,
}

OTA_MIRRORED = (("outp", "outn"), ("foldp", "foldn"), ("gcpp", "gcpn"), ("gcnp", "gcnn"), ("xnp", "xnn"),
                ("inp", "inn"))

# CMFB

CMFB_DEVICES = {
    "xc1p": (CMIM, "outp vcmfb"),
    "xc1n": (CMIM, "outn vcmfb"),
    "xc2p": (CMIM, "c2tp c2bp"),
    "xc2n": (CMIM, "c2tn c2bn"),
    "xs1tpn": (NMOS, "c2tp p1 vcm"),
    "xs1tpp": (PMOS, "c2tp p1b vcm"),
    "xs1bpn": (NMOS, "c2bp p1 vbc"),
    "xs1bpp": (PMOS, "c2bp p1b vbc"),
    "xs1tnn": (NMOS, "c2tn p1 vcm"),
    "xs1tnp": (PMOS, "c2tn p1b vcm"),
    "xs1bnn": (NMOS, "c2bn p1 vbc"),
    "xs1bnp": (PMOS, "c2bn p1b vbc"),
    "xs2tpn": (NMOS, "c2tp p2 outp"),
    "xs2tpp": (PMOS, "c2tp p2b outp"),
    "xs2bpn": (NMOS, "c2bp p2 vcmfb"),
    "xs2bpp": (PMOS, "c2bp p2b vcmfb"),
    "xs2tnn": (NMOS, "c2tn p2 outn"),
    "xs2tnp": (PMOS, "c2tn p2b outn"),
    "xs2bnn": (NMOS, "c2bn p2 vcmfb"),
    "xs2bnp": (PMOS, "c2bn p2b vcmfb"),
}

# Mirrored about x = 17.9. Each phase 1 and phase 2 switch pair shares its capacitor node as a common
# drain.
CMFB_ROWS = [
    Row("nsw", "n", 6.33,
        [(13.61, "vss"), (14.51, "outp", "xs2tpn:1 xs1tpn:1"), (16.33, "vbc", "xs1bpn:1 xs2bpn:1"),
         (18.15, "vcmfb", "xs2bnn:1 xs1bnn:1"), (19.97, "vcm", "xs1tnn:1 xs2tnn:1"), (21.89, "vss")],
        {"vss": 5.7, "outp": 4.8, "outn": 4.8, "c2tp": 3.9, "c2tn": 3.9, "vcm": 3.0, "vbc": 2.1,
         "c2bp": 1.2, "c2bn": 1.2, "vcmfb": 0.3},
        {"p1": 8.31, "p2": 8.91}),
    Row("psw", "p", 16.34,
        [(13.61, "vdd"), (14.51, "outp", "xs2tpp:1 xs1tpp:1"), (16.33, "vbc", "xs1bpp:1 xs2bpp:1"),
         (18.15, "vcmfb", "xs2bnp:1 xs1bnp:1"), (19.97, "vcm", "xs1tnp:1 xs2tnp:1"), (21.89, "vdd")],
        {"vdd": 15.71, "outp": 14.81, "outn": 14.81, "c2tp": 13.91, "c2tn": 13.91, "vcm": 13.01,
         "vbc": 12.11, "c2bp": 11.21, "c2bn": 11.21, "vcmfb": 10.31},
        {"p1b": 19.32, "p2b": 19.92}),
]

# C1 and C2 units side by side at a pitch of the widest unit, two plate margins and the gap
CMFB_CAPS = CapRow(29.92, 7.0,
                   [("xc2p", 0.6), ("xc1p", 9.8), ("xc1n", 19.0, "mirrored"), ("xc2n", 28.2, "mirrored")],
                   {"vcmfb": 24.92, "c2bp": 23.72, "c2bn": 23.72, "c2tp": 22.52, "c2tn": 22.52,
                    "outp": 21.32, "outn": 21.32})

CMFB_TRUNKS = {
    "c2bp": 10.2, "c2tp": 11.4, "outp": 12.6, "p2": (14.9, 20.9), "p2b": (14.9, 20.9), "vss": (15.5, 20.3),
    "p1": (15.5, 20.3), "vdd": (15.5, 20.3), "vbc": (16.1, 19.7), "vcm": (16.7, 19.1), "p1b": (16.7, 19.1),
    "vcmfb": 17.9, "outn": 23.2, "c2tn": 24.4, "c2bn": 25.6,
}

CMFB_MIRRORED = (("outp", "outn"), ("c2tp", "c2tn"), ("c2bp", "c2bn"))

CELLS = {
    "tusvin_ota": Cell("ota.spice", "inp inn outp outn vcmfb vbp vbpc vbnc vbn vrp vrn vdd vss".split(),
                       OTA_DEVICES, OTA_ROWS, OTA_TRUNKS, mirrored=OTA_MIRRORED),
    "tusvin_cmfb": Cell("cmfb.spice", "outp outn vcmfb vcm vbc p1 p1b p2 p2b vdd vss".split(),
                        CMFB_DEVICES, CMFB_ROWS, CMFB_TRUNKS, CMFB_CAPS, mirrored=CMFB_MIRRORED),
}


def snap(value):
    return round(value / GRID) * GRID


def levels(value):
    """A written y or x, or a tuple of them."""
    return value if isinstance(value, tuple) else (value,)


# sizes from the netlist

UNITS = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}


def micrometres(text):
    number = text.rstrip("unp")
    try:
        return float(number) * UNITS[text[len(number):]]
    except (ValueError, KeyError):
        raise LayoutError(f"cannot read the size {text!r}") from None


def read_sizes(path, name, devices):
    """w and l in um and ng of each instance, read from the instance lines of the subcircuit."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    sizes, inside, found = {}, False, False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == name
            found = found or inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside:
            continue
        instance = words[0]
        if instance not in devices:
            raise LayoutError(f"{path.name}: {instance} has no place in the written layout of {name}")
        model = devices[instance][0]
        if model not in words:
            raise LayoutError(f"{path.name}: {instance} is not a {model}, which its written place needs")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if params.get("m", "1") != "1":
            raise LayoutError(f"{path.name}: {instance} has m={params['m']}, but the layout draws one of each")
        try:
            sizes[instance] = (micrometres(params["w"]), micrometres(params["l"]), int(params.get("ng", "1")))
        except (KeyError, ValueError):
            raise LayoutError(f"{path.name}: {instance} lacks a readable w, l or ng") from None
    if not found:
        raise LayoutError(f"{path.name}: no subcircuit {name}")
    missing = sorted(set(devices) - set(sizes))
    if missing:
        raise LayoutError(f"{path.name}: {name} lacks {', '.join(missing)}, which the written layout draws")
    return sizes


# drawing

class Canvas:
    def __init__(self):
        self.boxes = []
        self.labels = []
        self.tracks = {}

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def drop(self, channel, net, y, x):
        """Marks a place where something lands on the Metal2 track of net at y."""
        self.tracks.setdefault((channel, net), [y, []])[1].append(x)

    def cell(self, name):
        cell = gdstk.Cell(name)
        for (layer, datatype), x0, y0, x1, y1 in self.boxes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        for (layer, datatype), text, x, y in self.labels:
            cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=datatype))
        return cell


def contact_row(length):
    """Offsets of the contacts along a contacted stripe of this length."""
    count = max(1, math.floor((length - 2 * CNT_ACTIV + CNT_SPACE) / (CNT + CNT_SPACE) + 1e-9))
    start = (length - count * CNT - (count - 1) * CNT_SPACE) / 2
    return [start + index * (CNT + CNT_SPACE) for index in range(count)]


def draw_tap(canvas, kind, x, y, height):
    canvas.box(ACTIV, x, y, x + TAP_WIDTH, y + height)
    for offset in contact_row(height):
        canvas.box(CONT, x + CNT_ACTIV, y + offset, x + CNT_ACTIV + CNT, y + offset + CNT)
    if kind == "n":
        canvas.box(PSD, x - PTAP_PSD, y - PTAP_PSD, x + TAP_WIDTH + PTAP_PSD, y + height + PTAP_PSD)


def draw_fingers(canvas, x, y, first, fingers):
    """Draws an island of fingers from a first column on net first, and returns its columns and gate bars."""
    height = fingers[0].width
    cx = x + CNT_ACTIV + CNT / 2
    columns, polys = [(first, cx)], []
    for _, gate, right, length, _ in fingers:
        px0 = cx + CNT / 2 + CNT_GATE
        polys.append([px0, px0 + length, gate])
        canvas.box(GATPOLY, px0, y - POLY_END, px0 + length, y + height + POLY_END)
        cx = px0 + length + CNT_GATE + CNT / 2
        columns.append((right, cx))
    canvas.box(ACTIV, x, y, cx + CNT / 2 + CNT_ACTIV, y + height)
    for _, column_x in columns:
        for offset in contact_row(height):
            canvas.box(CONT, column_x - CNT / 2, y + offset, column_x + CNT / 2, y + offset + CNT)

    # one gate bar for each run of fingers on the same net
    runs = []
    for poly in polys:
        if runs and runs[-1][2] == poly[2]:
            runs[-1][1] = poly[1]
        else:
            runs.append(poly)
    bar = y + height + POLY_END
    gates = []
    for px0, px1, gate in runs:
        if px1 - px0 < POLY_BAR:
            middle = (px0 + px1) / 2
            px0, px1 = middle - POLY_BAR / 2, middle + POLY_BAR / 2
        canvas.box(GATPOLY, px0, bar, px1, bar + POLY_BAR)
        offsets = contact_row(px1 - px0)
        for offset in offsets:
            canvas.box(CONT, px0 + offset, bar + CNT_ACTIV, px0 + offset + CNT, bar + CNT_ACTIV + CNT)
        canvas.box(METAL[1], px0 + offsets[0] - 0.05, bar + CNT_ACTIV - 0.02,
                   px0 + offsets[-1] + CNT + 0.05, bar + CNT_ACTIV + CNT + 0.02)
        gates.append((gate, (px0 + px1) / 2, bar + CNT_ACTIV - 0.02))
    return columns, gates, cx + CNT / 2 + CNT_ACTIV


def island_fingers(row, item, cell, sizes):
    """The fingers of a written island, each turned to start on the column its neighbour left."""
    _, first, text = item
    fingers, net = [], first
    for part in text.split():
        name, count = part.split(":")
        if name == "dummy":
            w, l, ng = sizes[row.dummy]
            nets = (first, first, first)
        else:
            w, l, ng = sizes[name]
            nets = cell.devices[name][1].split()
        for _ in range(int(count)):
            drain, gate, source = nets
            right = {source: drain, drain: source}.get(net)
            if right is None:
                raise LayoutError(f"{name} cannot continue the {row.name} row from a column on {net}")
            fingers.append(Finger(name, gate, right, l, w / ng))
            net = right
    widths = {finger.width for finger in fingers}
    if len(widths) > 1:
        raise LayoutError(f"{text} share an island in the {row.name} row but not a finger width")
    if widths.pop() < MIN_FINGER - 1e-9:
        raise LayoutError(f"{text}: fingers under {MIN_FINGER} um cannot take a contact")
    return fingers


def draw_row(canvas, row, cell, sizes, counts):
    """Draws a written row of taps and islands with its column and gate drops, and returns its n-well."""
    islands = {index: island_fingers(row, item, cell, sizes)
               for index, item in enumerate(row.items) if len(item) == 3}
    height = max(fingers[0].width for fingers in islands.values())
    tap_height = max(height, TAP_MIN_HEIGHT)
    lowest_gate = min(min(levels(value)) for value in row.gates.values())
    if row.y + height + POLY_END + POLY_BAR + GATE_CLEARANCE > lowest_gate + 1e-9:
        raise LayoutError(f"{row.name} row: fingers of {height:.2f} um reach its gate tracks at y = {lowest_gate}")

    columns, gates, edges = [], [], []
    for index, item in enumerate(row.items):
        x = item[0]
        if index in islands:
            fingers = islands[index]
            for finger in fingers:
                counts[finger.device] = counts.get(finger.device, 0) + 1
            drawn, bars, right = draw_fingers(canvas, x, row.y, item[1], fingers)
            columns += [(net, cx, fingers[0].width) for net, cx in drawn]
            gates += bars
        else:
            draw_tap(canvas, row.kind, x, row.y, tap_height)
            columns.append((item[1], x + TAP_WIDTH / 2, tap_height))
            right = x + TAP_WIDTH
        edges.append((x, right, index in islands))

    # written places must still hold the drawn islands
    for (_, right, island), (x, _, next_island) in zip(edges, edges[1:]):
        gap = ISLAND_GAP if island and next_island else TAP_GAP
        if right + gap > x + 1e-9:
            raise LayoutError(f"{row.name} row: an island ends at x = {right:.2f}, "
                              f"too close to the item at x = {x}")

    # Where the two nets of a mirrored pair have their tracks at different y, the columns and gate stubs
    # of both run to the farther track, so that both halves have the same length of Metal1.
    column_reach, gate_reach = {}, {}
    for pair in cell.mirrored:
        if all(net in row.columns for net in pair):
            column_reach.update(dict.fromkeys(pair, min(levels(row.columns[net])[0] for net in pair)))
        if all(net in row.gates for net in pair):
            gate_reach.update(dict.fromkeys(pair, max(levels(row.gates[net])[0] for net in pair)))

    # diffusion columns as narrow as the contacts, widened only at their Via1
    for net, cx, column_height in columns:
        if net not in row.columns:
            raise LayoutError(f"{row.name} row: no column track for {net}")
        track, *shields = levels(row.columns[net])
        middle = track + TRACK / 2
        top = row.y + contact_row(column_height)[-1] + CNT + 0.05
        pad = VIA_SIZE / 2 + VIA1_ENDCAP
        bottom = column_reach.get(net, track) + TRACK / 2 - pad
        canvas.box(METAL[1], cx - CNT / 2, bottom, cx + CNT / 2, top)
        canvas.box(METAL[1], cx - COLUMN / 2, middle - pad, cx + COLUMN / 2, middle + pad)
        canvas.square(VIA[1], cx, middle, VIA_SIZE)
        canvas.drop((row.name, "columns"), net, track, cx)
        for shield in shields:
            canvas.drop((row.name, "column shield"), net, shield, cx)
    for net, cx, bottom in gates:
        if net not in row.gates:
            raise LayoutError(f"{row.name} row: no gate track for {net}")
        track, *shields = levels(row.gates[net])
        reach = max(track, gate_reach.get(net, track))
        canvas.box(METAL[1], cx - COLUMN / 2, bottom, cx + COLUMN / 2, reach + (TRACK + VIA_SIZE) / 2 + 0.05)
        canvas.square(VIA[1], cx, track + TRACK / 2, VIA_SIZE)
        canvas.drop((row.name, "gates"), net, track, cx)
        for shield in shields:
            canvas.drop((row.name, "gate shield"), net, shield, cx)

    if row.kind == "n":
        return None

    # pSD over each run of islands between two taps, one n-well from the first tap to the last
    run = []
    for x, right, island in edges + [(None, None, False)]:
        if island:
            run += [x, right]
        elif run:
            canvas.box(PSD, run[0] - PSD_ENCLOSURE, row.y - PSD_GATE, run[-1] + PSD_ENCLOSURE,
                       row.y + height + PSD_GATE)
            run = []
    taps = [edge for edge in edges if not edge[2]]
    well = (taps[0][0] - NWELL_ENCLOSURE, row.y - NWELL_ENCLOSURE, taps[-1][1] + NWELL_ENCLOSURE,
            row.y + tap_height + NWELL_ENCLOSURE)
    canvas.box(NWELL, *well)
    return well


def draw_mim(canvas, plus, minus, mx, my, w, l, mirrored=False):
    canvas.box(MIM, mx, my, mx + w, my + l)
    canvas.box(METAL[5], mx - MIM_PLATE, my - MIM_PLATE, mx + w + MIM_PLATE, my + l + MIM_PLATE)

    # top plate contacts, placed as in the kit's generator
    def places(size):
        count = math.floor((size - 2 * VMIM_EDGE + VMIM_GAP) / (VMIM_SIZE + VMIM_GAP) + 1e-9)
        used = count * (VMIM_SIZE + VMIM_GAP) - VMIM_GAP + 2 * VMIM_EDGE
        offset = snap((size - used) / 2)
        return [offset + VMIM_EDGE + index * (VMIM_SIZE + VMIM_GAP) for index in range(count)]

    xs, ys = places(w), places(l)
    for vx in xs:
        for vy in ys:
            canvas.box(VMIM, mx + vx, my + vy, mx + vx + VMIM_SIZE, my + vy + VMIM_SIZE)
    plate = (mx + xs[0] - TM1_VIA, my + ys[0] - TM1_VIA, mx + xs[-1] + VMIM_SIZE + TM1_VIA,
             my + ys[-1] + VMIM_SIZE + TM1_VIA)
    canvas.box(TOPMETAL1, *plate)

    # bottom plate: a Metal5 tab down to Metal4, on the left edge unless mirrored
    bx = mx + w if mirrored else mx
    canvas.box(METAL[5], bx - MIM_PLATE, my - 2.6, bx + MIM_PLATE, my - MIM_PLATE)
    canvas.square(VIA[4], bx, my - 2.2, VIA_SIZE)

    # top plate: TopMetal1 down past the bottom plate to a Metal5 island
    ex = mx + 1.2 if mirrored else mx + w - 1.2
    canvas.box(TOPMETAL1, ex - TM1_MIN / 2, my - 3.6, ex + TM1_MIN / 2, plate[1] + TM1_MIN)
    canvas.box(METAL[5], ex - TM1_MIN / 2, my - 3.6, ex + TM1_MIN / 2, my - 1.4)
    canvas.square(TOPVIA1, ex, my - 2.4, 0.42)
    canvas.square(VIA[4], ex, my - 3.2, VIA_SIZE)
    return [(minus, bx, my - 2.2 + VIA_SIZE / 2 + 0.05), (plus, ex, my - 3.2 + VIA_SIZE / 2 + 0.05)]


def draw_caps(canvas, caps, cell, sizes):
    """MIM units at their written places, each plate down to its Metal2 track by a Metal4 stub."""
    stubs = []
    for name, mx, *mirrored in caps.units:
        w, l, _ = sizes[name]
        if min(w, l) < MIM_MIN:
            raise LayoutError(f"{name}: MIM units under {MIM_MIN} x {MIM_MIN} um are not drawn")
        if w > caps.width + 1e-9:
            raise LayoutError(f"{name}: a {w:g} um wide MIM unit runs into its neighbour")
        plus, minus = cell.devices[name][1].split()
        stubs += draw_mim(canvas, plus, minus, mx, caps.y, w, l, bool(mirrored))
    for net, sx, sy in stubs:
        track = caps.tracks[net]
        canvas.box(METAL[4], sx - 0.15, track + 0.005, sx + 0.15, sy)
        canvas.square(VIA[3], sx, track + TRACK / 2, VIA_SIZE)
        canvas.square(VIA[2], sx, track + TRACK / 2, VIA_SIZE)
        canvas.box(METAL[3], sx - 0.2, track - 0.05, sx + 0.2, track + TRACK + 0.05)
        canvas.drop("caps", net, track, sx)


def draw_trunks(canvas, trunks, ports):
    """Vertical Metal3 trunks with a Via2 on every track of their net, and the port label on the first."""
    unserved = [port for port in ports if port not in trunks]
    if unserved:
        raise LayoutError(f"no trunk for the ports {', '.join(unserved)}")
    for net, places in trunks.items():
        keys = [key for key in canvas.tracks if key[1] == net]
        if not keys:
            raise LayoutError(f"the trunk of {net} lands on no track")
        ys = [canvas.tracks[key][0] for key in keys]
        low, high = min(ys), max(ys) + TRACK
        if net in ports and high - low < PORT_TRUNK:
            high = low + PORT_TRUNK
        for x in levels(places):
            canvas.box(METAL[3], x - TRUNK / 2, low, x + TRUNK / 2, high)
            for key in keys:
                y = canvas.tracks[key][0]
                canvas.square(VIA[2], x, y + TRACK / 2, VIA_SIZE)
                canvas.tracks[key][1].append(x)
        if net in ports:
            x = levels(places)[0]
            canvas.box(PORT_PIN, x - TRUNK / 2, high - 1.0, x + TRUNK / 2, high)
            canvas.label(PORT_PIN, net, x, high - 0.5)


def draw_tracks(canvas):
    """Draws each Metal2 track from its first drop to its last, and stops where two tracks of one level meet."""
    spans = []
    for (_, net), (y, xs) in canvas.tracks.items():
        x0, x1 = min(xs) - TRACK_END, max(xs) + TRACK_END
        if x1 - x0 < TRACK_MIN:
            x0, x1 = (x0 + x1) / 2 - TRACK_MIN / 2, (x0 + x1) / 2 + TRACK_MIN / 2
        canvas.box(METAL[2], x0, y, x1, y + TRACK)
        for other, other_y, a, b in spans:
            level = abs(other_y - y) < TRACK + 1e-6
            if other != net and level and x0 < b + TRACK_GAP - 1e-6 and a < x1 + TRACK_GAP - 1e-6:
                raise LayoutError(f"the tracks of {net} and {other} at y = {y} come closer than {TRACK_GAP} um")
        spans.append((net, y, x0, x1))


def draw(name, spice_dir):
    cell = CELLS[name]
    sizes = read_sizes(spice_dir / cell.netlist, name, cell.devices)
    canvas = Canvas()
    counts = {}
    wells = []
    for row in cell.rows:
        wells.append(draw_row(canvas, row, cell, sizes, counts))
    for device, (model, _) in cell.devices.items():
        if model != CMIM and counts.get(device, 0) != sizes[device][2]:
            raise LayoutError(f"{device}: ng={sizes[device][2]} in the netlist, but the written rows "
                              f"draw {counts.get(device, 0)} fingers")

    # wells of neighbouring PMOS rows joined across the channels
    for lower, upper in zip(wells, wells[1:]):
        if lower and upper:
            x0, x1 = max(lower[0], upper[0]), min(lower[2], upper[2])
            if x1 - x0 >= NWELL_MIN_WIDTH:
                canvas.box(NWELL, x0, lower[3] - GRID, x1, upper[1] + GRID)

    if cell.caps:
        draw_caps(canvas, cell.caps, cell, sizes)
    draw_trunks(canvas, cell.trunks, cell.ports)
    draw_tracks(canvas)
    return canvas.cell(name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=Path, default=ROOT / "spice", help="folder of ota.spice and cmfb.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds")
    args = parser.parse_args()

    # both cells are drawn before either is written
    try:
        cells = [draw(name, args.spice) for name in CELLS]
    except (LayoutError, OSError) as error:
        raise SystemExit(f"error: {error}")
    args.out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = args.out / f"{cell.name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
