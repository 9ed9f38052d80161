#!/usr/bin/env python3
"""Draws tusvin_ota and tusvin_cmfb with gdstk, sized from their SPICE netlists."""

import argparse
import math
import re
from dataclasses import dataclass, field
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
TRACK_PITCH = 0.60
TRUNK = 0.30
TRUNK_PITCH = 0.60
TRUNK_CLEARANCE = 0.30
TRACK_END = 0.30
TRACK_END_GAP = 0.30
VIA1_ENDCAP = 0.05

# extra room on each side of a track or trunk whose net must stay light
SPACED_GAP = 0.60

# spacing of islands, taps and rows
ISLAND_GAP = 0.50
TAP_GAP = 0.60
TAP_WIDTH = 0.30
TAP_RUN = 18.0
TAP_MIN_HEIGHT = 0.78
CHANNEL_MARGIN = 0.50
COLUMN_MARGIN = 0.15
NWELL_ENCLOSURE = 0.31
NWELL_SPACE_OTHER = 1.80
NWELL_MIN_WIDTH = 0.62
PSD_ENCLOSURE = 0.18
PSD_GATE = 0.30
PTAP_PSD = 0.03

# MIM unit, from the kit's cmim generator
MIM_PLATE = 0.60
VMIM_SIZE = 0.42
VMIM_GAP = 0.84
VMIM_EDGE = 0.36
TM1_VIA = 0.42
TM1_MIN = 1.64
CAP_GAP = 1.00


class LayoutError(Exception):
    pass


class Crowded(Exception):
    """A trunk found no room inside the stretch of a track that shares its level."""

    def __init__(self, net, key):
        super().__init__(net, key)
        self.net, self.key = net, key


# placement tables: rows bottom up, then every instance with its row and group;
# groups are placed left to right in the order in which they are first named.
# A key may list other names of the same instance, split by "|"; the netlist
# must use exactly one of them.

OTA_ROWS = [("tail", "n"), ("pair", "n"), ("sink", "n"), ("ncasc", "n"),
            ("pcasc", "p"), ("top", "p"), ("pload", "p")]
OTA_PLACE = {
    "xlanp": ("tail", "lan"), "xlann": ("tail", "lan"),
    "xmt": ("tail", "tail"),
    "xm1a": ("pair", "pair"), "xm1b": ("pair", "pair"),
    "xrapp": ("pair", "rap"), "xrapn": ("pair", "rap"),
    "xsnp": ("sink", "sink"), "xsnn": ("sink", "sink"),
    "xcnp": ("ncasc", "cnp"), "xcnn": ("ncasc", "cnn"),
    "xcpp": ("pcasc", "cpp"), "xcpn": ("pcasc", "cpn"),
    "xranp": ("pcasc", "ran"), "xrann": ("pcasc", "ran"),
    "xtpbp": ("top", "tpb"), "xtpbn": ("top", "tpb"),
    "xtpcp": ("top", "tpc"), "xtpcn": ("top", "tpc"),
    "xlapp": ("pload", "lap"), "xlapn": ("pload", "lap"),
}

CMFB_ROWS = [("nsw", "n"), ("psw", "p"), ("caps", "c")]
CMFB_PLACE = {
    "xs1tpn": ("nsw", "tpn"), "xs2tpn": ("nsw", "tpn"),
    "xs1bpn": ("nsw", "bpn"), "xs2bpn": ("nsw", "bpn"),
    "xs1bnn": ("nsw", "bnn"), "xs2bnn": ("nsw", "bnn"),
    "xs1tnn": ("nsw", "tnn"), "xs2tnn": ("nsw", "tnn"),
    "xs1tpp": ("psw", "tpp"), "xs2tpp": ("psw", "tpp"),
    "xs1bpp": ("psw", "bpp"), "xs2bpp": ("psw", "bpp"),
    "xs1bnp": ("psw", "bnp"), "xs2bnp": ("psw", "bnp"),
    "xs1tnp": ("psw", "tnp"), "xs2tnp": ("psw", "tnp"),
    "xc2p": ("caps", "c2"), "xc1p": ("caps", "c1"),
    "xc1n": ("caps", "c1"), "xc2n": ("caps", "c2"),
}

# groups that get a shorted dummy finger at each end
DUMMY_GROUPS = {"pair"}

# nets whose wiring capacitance sets the OTA's speed
OTA_SPACED = {"foldp", "foldn", "outp", "outn"}

CELLS = {
    "tusvin_ota": ("ota.spice", OTA_ROWS, OTA_PLACE, OTA_SPACED),
    "tusvin_cmfb": ("cmfb.spice", CMFB_ROWS, CMFB_PLACE, set()),
}


def snap(value):
    return round(value / GRID) * GRID


# netlist

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "cap_cmim": "c"}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise LayoutError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float
    ng: int = 1

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def bulk(self):
        return self.nets[3] if self.kind != "c" else None


def read_netlist(path, cell):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            break
        elif inside:
            if not head.startswith("x"):
                raise LayoutError(f"{path}: {words[0]} is not a kit device and cannot be drawn")
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1].lower()
            if model not in MODELS:
                raise LayoutError(f"{path}: {words[0]} uses {model}, which this script does not draw")
            if "m" in params and number(params["m"]) != 1:
                raise LayoutError(f"{path}: {words[0]} has m={params['m']}; repeat the instance instead")
            device = Device(head, model, [net.lower() for net in plain[:-1]],
                            number(params["w"]) * 1e6, number(params["l"]) * 1e6,
                            int(round(number(params.get("ng", "1")))))
            expected = 2 if device.kind == "c" else 4
            if len(device.nets) != expected:
                raise LayoutError(f"{path}: {words[0]} has {len(device.nets)} nets, not {expected}")
            devices.append(device)
    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {cell}")
    return [port.lower() for port in ports], devices


def resolve_table(cell, devices, rows, place):
    """The placement table keyed by the netlist's own instance names."""
    names = {device.name for device in devices}
    resolved = {name: spot for name, spot in place.items() if name in names}
    missing = [name for name in place if name not in names]
    unknown = sorted(names - resolved.keys())
    if unknown:
        raise LayoutError(f"{cell}: the placement table has no row for {', '.join(unknown)}")
    if missing:
        raise LayoutError(f"{cell}: the placement table names {', '.join(sorted(missing))}, which the netlist lacks")
    row_kinds = dict(rows)
    for device in devices:
        row = resolved[device.name][0]
        if row not in row_kinds:
            raise LayoutError(f"{cell}: {device.name} is placed in row {row}, which is not declared")
        if row_kinds[row] != device.kind:
            raise LayoutError(f"{cell}: {device.name} ({device.model}) does not belong in row {row}")
        if device.kind == "n" and device.bulk != "vss":
            raise LayoutError(f"{cell}: {device.name} has its bulk on {device.bulk}, but every NMOS sits in the "
                              "common p substrate on vss; another bulk needs an isolated p well, which this script "
                              "does not draw")
    return resolved


# drawing

class Canvas:
    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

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


@dataclass
class Finger:
    device: str
    gate: str
    left: str
    right: str
    length: float
    width: float


@dataclass
class Island:
    fingers: list
    dummy: bool = False

    @property
    def height(self):
        return self.fingers[0].width

    @property
    def width(self):
        return 2 * CNT_ACTIV + CNT + sum(f.length + 2 * CNT_GATE + CNT for f in self.fingers)

    @property
    def nets(self):
        return [self.fingers[0].left] + [f.right for f in self.fingers]


@dataclass
class Tap:
    net: str

    @property
    def nets(self):
        return [self.net]


def unit_fingers(device, count, start):
    drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
    other = {source: drain, drain: source}
    fingers, left = [], start
    for _ in range(count):
        fingers.append(Finger(device.name, gate, left, other[left], device.l, device.w / device.ng))
        left = other[left]
    return fingers


def chain(units):
    """Fingers of (device, count) units in order, each unit turned to share the column before it."""
    islands, current = [], []
    for device, count in units:
        drain, source = device.nets[0], device.nets[2]
        previous = current[-1] if current else None
        start = source
        if previous and previous.right in (source, drain):
            same_size = previous.length == device.l and abs(previous.width - device.w / device.ng) < 1e-9
            if same_size:
                start = previous.right
            else:
                previous = None
        fingers = unit_fingers(device, count, start)
        if previous is None or previous.right != fingers[0].left:
            if current:
                islands.append(Island(current))
            current = []
        current.extend(fingers)
    if current:
        islands.append(Island(current))
    return islands


def group_islands(name, members, rail):
    for device in members:
        if device.w / device.ng < MIN_FINGER - 1e-9:
            raise LayoutError(f"{device.name}: fingers of {device.w / device.ng:.3f} um are narrower than a contacted diffusion")
    matched = len(members) == 2 and all(
        (a.w, a.l, a.ng) == (members[0].w, members[0].l, members[0].ng) for a in members)
    if len(members) > 2:
        raise LayoutError(f"group {name} holds {len(members)} devices; this script interdigitates two at most")
    if matched:
        first, second = members
        units = {first.name: [2] * (first.ng // 2) + [1] * (first.ng % 2),
                 second.name: [2] * (second.ng // 2) + [1] * (second.ng % 2)}
        order, pattern = [], [first, second, second, first]
        step = 0
        while units[first.name] or units[second.name]:
            device = pattern[step % 4]
            if not units[device.name]:
                device = second if device is first else first
            order.append((device, units[device.name].pop(0)))
            step += 1
        islands = chain(order)
    else:
        islands = chain([(device, device.ng) for device in members])
    if name in DUMMY_GROUPS:
        finger = islands[0].fingers[0]
        dummy = Island([Finger("dummy", rail, rail, rail, finger.length, finger.width)], dummy=True)
        islands = [dummy] + islands + [Island([Finger("dummy", rail, rail, rail, finger.length, finger.width)], dummy=True)]
    return islands


def split_long(island, rail):
    """Cuts an island at columns on its well's net so that no piece is wider than the tap run."""
    if island.width <= TAP_RUN:
        return [island]
    pieces, current = [], []
    for finger in island.fingers:
        current.append(finger)
        if finger.right == rail and Island(current).width > TAP_RUN * 0.5:
            pieces.append(Island(current))
            current = []
    if current:
        pieces.append(Island(current))
    return pieces


@dataclass
class Channel:
    """Horizontal Metal2 tracks with the x places that drop onto them.

    In a shared channel, nets whose tracks lie apart along the channel are put on one level, so that
    the columns of every group come down only as far as their own tracks."""
    nets: list = field(default_factory=list)
    base: float = 0.0
    upward: bool = True
    spaced: set = field(default_factory=set)
    share: bool = False
    alone: set = field(default_factory=set)
    key: tuple = None
    anchors: dict = field(default_factory=dict)
    plan: tuple = field(default=None, repr=False)

    def add(self, net, x):
        if net not in self.nets:
            self.nets.append(net)
        self.anchors.setdefault(net, []).append(x)

    def levels(self):
        """Nets of each level, and the level and stretch of each net, fixed at the first call."""
        if self.plan is None:
            levels, level_of, stretch = [], {}, {}
            for net in self.nets:
                xs = self.anchors.get(net, [0.0])
                stretch[net] = (min(xs), max(xs))
                low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
                index = len(levels)
                if self.share and net not in self.alone:
                    for number, level in enumerate(levels):
                        if level["alone"]:
                            continue
                        if all(low >= b + TRACK_END_GAP or high <= a - TRACK_END_GAP for a, b in level["spans"]):
                            index = number
                            break
                if index == len(levels):
                    levels.append({"nets": [], "spans": [], "alone": not self.share or net in self.alone})
                levels[index]["nets"].append(net)
                levels[index]["spans"].append((low, high))
                level_of[net] = index
            self.plan = ([level["nets"] for level in levels], level_of, stretch)
        return self.plan

    def offset(self, index):
        levels = self.levels()[0]
        offset = 0.0
        for below, above in zip(levels[:index], levels[1:index + 1]):
            offset += TRACK_PITCH + SPACED_GAP * (bool(set(below) & self.spaced) + bool(set(above) & self.spaced))
        return offset

    def track(self, net):
        offset = self.offset(self.levels()[1][net])
        if self.upward:
            return self.base + offset
        return self.base - TRACK - offset

    def shared(self, net):
        levels, level_of, _ = self.levels()
        return len(levels[level_of[net]]) > 1

    def stretch(self, net):
        return self.levels()[2][net]

    @property
    def height(self):
        return self.offset(len(self.levels()[0]) - 1) + TRACK_PITCH if self.nets else 0.0


class Floorplan:
    def __init__(self, cell, ports, devices, rows, place, spaced=(), alone=()):
        self.cell, self.ports, self.devices = cell, ports, devices
        self.rows, self.place = rows, place
        self.spaced = set(spaced)
        self.alone = set(alone)
        self.canvas = Canvas()
        self.channels = []
        self.obstacles = []
        self.wells = []

    # rows of transistors

    def row_items(self, name, kind):
        """Taps and islands along a row. Each run of groups on one bulk net is a well of its own, closed by taps."""
        groups = {}
        for device in self.devices:
            row, group = self.place[device.name]
            if row == name:
                groups.setdefault(group, []).append(device)
        order = [group for group in dict.fromkeys(g for r, g in self.place.values() if r == name) if group in groups]
        items, run, well = [], 0.0, None
        for group in order:
            bulks = sorted({device.bulk for device in groups[group]})
            if len(bulks) > 1:
                raise LayoutError(f"{self.cell}: group {group} mixes the bulk nets {', '.join(bulks)}; "
                                  "put each bulk net in a group of its own")
            bulk = bulks[0]
            if bulk != well:
                if well is not None:
                    items.append(Tap(well))
                items.append(Tap(bulk))
                well, run = bulk, 0.0
            for island in group_islands(group, groups[group], bulk):
                for piece in split_long(island, bulk):
                    if run + piece.width > TAP_RUN and not isinstance(items[-1], Tap):
                        items.append(Tap(bulk))
                        run = 0.0
                    items.append(piece)
                    run += piece.width + ISLAND_GAP
        rail = "vss" if kind == "n" else "vdd"
        items.append(Tap(well or rail))
        if len(items) == 1:
            items.insert(0, Tap(rail))
        return items

    def mos_row(self, name, kind, y0, x0):
        """Draws one row of transistors with its two channels, and returns its top and its wells."""
        items = self.row_items(name, kind)
        height = max(item.height for item in items if isinstance(item, Island))
        tap_height = max(height, TAP_MIN_HEIGHT)
        columns, segments = [], []
        places, x = item_places(items, x0)
        for item, at in zip(items, places):
            if isinstance(item, Tap):
                self.draw_tap(kind, at, y0, tap_height)
                columns.append((item.net, at + TAP_WIDTH / 2, y0, tap_height))
            else:
                cols, segs = self.draw_island(item, kind, at, y0)
                columns += cols
                segments += segs
        wells = []
        if kind == "p":
            self.draw_psd(items, places, y0, height)
            wells = [(net, (left - NWELL_ENCLOSURE, y0 - NWELL_ENCLOSURE, right + NWELL_ENCLOSURE, y0 + tap_height + NWELL_ENCLOSURE))
                     for net, left, right in well_spans(items, places)]

        below = self.column_channel(name, items, places)
        below.base = y0 - POLY_END - COLUMN_MARGIN
        key = (name, "gates")
        above = Channel(upward=True, base=y0 + height + POLY_END + POLY_BAR + CHANNEL_MARGIN, spaced=self.spaced,
                        share=True, alone={net for where, net in self.alone if where == key}, key=key)
        for net, cx, _, _ in segments:
            above.add(net, cx)

        # diffusion columns as narrow as the contacts, widened only at their Via1
        for net, cx, bottom, h in columns:
            middle = below.track(net) + TRACK / 2
            offsets = contact_row(h)
            top = bottom + offsets[-1] + CNT + 0.05
            pad = VIA_SIZE / 2 + VIA1_ENDCAP
            self.canvas.box(METAL[1], cx - CNT / 2, middle - pad, cx + CNT / 2, top)
            self.canvas.box(METAL[1], cx - COLUMN / 2, middle - pad, cx + COLUMN / 2, middle + pad)
            self.canvas.square(VIA[1], cx, middle, VIA_SIZE)
        for net, cx, bar_bottom, _ in segments:
            track = above.track(net)
            self.canvas.box(METAL[1], cx - COLUMN / 2, bar_bottom, cx + COLUMN / 2, track + (TRACK + VIA_SIZE) / 2 + 0.05)
            self.canvas.square(VIA[1], cx, track + TRACK / 2, VIA_SIZE)
        self.channels += [below, above]
        return above.base + above.height, wells

    def column_channel(self, name, items, places):
        """The channel below a row, with the place of every diffusion column along it."""
        key = (name, "columns")
        channel = Channel(upward=False, spaced=self.spaced, share=True,
                          alone={net for where, net in self.alone if where == key}, key=key)
        for item, at in zip(items, places):
            if isinstance(item, Tap):
                channel.add(item.net, at + TAP_WIDTH / 2)
                continue
            cx = at + CNT_ACTIV + CNT / 2
            channel.add(item.fingers[0].left, cx)
            for finger in item.fingers:
                cx = cx + CNT / 2 + CNT_GATE + finger.length + CNT_GATE + CNT / 2
                channel.add(finger.right, cx)
        return channel

    def draw_island(self, island, kind, x, y0):
        h = island.height
        right = x + island.width
        self.canvas.box(ACTIV, x, y0, right, y0 + h)
        columns, segments = [], []
        cx = x + CNT_ACTIV + CNT / 2
        columns.append((island.fingers[0].left, cx, y0, h))
        polys = []
        for finger in island.fingers:
            px0 = cx + CNT / 2 + CNT_GATE
            px1 = px0 + finger.length
            polys.append((px0, px1, finger.gate))
            self.canvas.box(GATPOLY, px0, y0 - POLY_END, px1, y0 + h + POLY_END)
            cx = px1 + CNT_GATE + CNT / 2
            columns.append((finger.right, cx, y0, h))
        for _, column_x, _, _ in columns:
            for offset in contact_row(h):
                self.canvas.box(CONT, column_x - CNT / 2, y0 + offset, column_x + CNT / 2, y0 + offset + CNT)

        # gate bars, one for each run of fingers on the same net
        runs = []
        for px0, px1, gate in polys:
            if runs and runs[-1][2] == gate:
                runs[-1][1] = px1
            else:
                runs.append([px0, px1, gate])
        bar = y0 + h + POLY_END
        for px0, px1, gate in runs:
            if px1 - px0 < POLY_BAR:
                middle = (px0 + px1) / 2
                px0, px1 = middle - POLY_BAR / 2, middle + POLY_BAR / 2
            self.canvas.box(GATPOLY, px0, bar, px1, bar + POLY_BAR)
            offsets = contact_row(px1 - px0)
            for offset in offsets:
                self.canvas.box(CONT, px0 + offset, bar + CNT_ACTIV, px0 + offset + CNT, bar + CNT_ACTIV + CNT)
            self.canvas.box(METAL[1], px0 + offsets[0] - 0.05, bar + CNT_ACTIV - 0.02,
                            px0 + offsets[-1] + CNT + 0.05, bar + CNT_ACTIV + CNT + 0.02)
            segments.append((gate, (px0 + px1) / 2, bar + CNT_ACTIV - 0.02, None))
        return columns, segments

    def draw_tap(self, kind, x, y0, h):
        self.canvas.box(ACTIV, x, y0, x + TAP_WIDTH, y0 + h)
        for offset in contact_row(h):
            self.canvas.box(CONT, x + CNT_ACTIV, y0 + offset, x + CNT_ACTIV + CNT, y0 + offset + CNT)
        if kind == "n":
            self.canvas.box(PSD, x - PTAP_PSD, y0 - PTAP_PSD, x + TAP_WIDTH + PTAP_PSD, y0 + h + PTAP_PSD)

    def draw_psd(self, items, places, y0, height):
        """One pSD box over every run of PMOS islands between two taps."""
        run = []
        for item, at in zip(items + [Tap(None)], places + [None]):
            if isinstance(item, Tap):
                if run:
                    self.canvas.box(PSD, run[0] - PSD_ENCLOSURE, y0 - PSD_GATE, run[-1] + PSD_ENCLOSURE, y0 + height + PSD_GATE)
                run = []
            else:
                run += [at, at + item.width]

    # MIM capacitors

    def cap_row(self, name, y0, x0):
        members = self.cap_members(name)
        drop = 4.2
        channel = Channel(upward=False, base=y0 - CHANNEL_MARGIN, spaced=self.spaced)
        x = x0
        stubs = []
        top = y0
        for device in members:
            if device.w < 3.0 or device.l < 3.0:
                raise LayoutError(f"{device.name}: MIM units under 3 x 3 um are not drawn by this script")
            mx, my = x + MIM_PLATE, y0 + drop
            stubs += self.draw_mim(device, mx, my, channel)
            x = mx + device.w + MIM_PLATE + CAP_GAP
            top = max(top, my + device.l + MIM_PLATE)
        for net, sx, sy in stubs:
            track = channel.track(net)
            self.canvas.box(METAL[4], sx - 0.15, track + 0.005, sx + 0.15, sy)
            self.canvas.square(VIA[3], sx, track + TRACK / 2, VIA_SIZE)
            self.canvas.square(VIA[2], sx, track + TRACK / 2, VIA_SIZE)
            self.canvas.box(METAL[3], sx - 0.2, track - 0.05, sx + 0.2, track + TRACK + 0.05)
            self.obstacles.append((sx - 0.2, sx + 0.2, track - 0.05, track + TRACK + 0.05))
        self.channels.append(channel)
        return top

    def draw_mim(self, device, mx, my, channel):
        w, l = device.w, device.l
        plus, minus = device.nets
        self.canvas.box(MIM, mx, my, mx + w, my + l)
        self.canvas.box(METAL[5], mx - MIM_PLATE, my - MIM_PLATE, mx + w + MIM_PLATE, my + l + MIM_PLATE)

        # top plate contacts, placed as in the kit's generator
        def places(size):
            count = math.floor((size - 2 * VMIM_EDGE + VMIM_GAP) / (VMIM_SIZE + VMIM_GAP) + 1e-9)
            used = count * (VMIM_SIZE + VMIM_GAP) - VMIM_GAP + 2 * VMIM_EDGE
            offset = snap((size - used) / 2)
            return [offset + VMIM_EDGE + index * (VMIM_SIZE + VMIM_GAP) for index in range(count)]
        xs, ys = places(w), places(l)
        for vx in xs:
            for vy in ys:
                self.canvas.box(VMIM, mx + vx, my + vy, mx + vx + VMIM_SIZE, my + vy + VMIM_SIZE)
        plate = (mx + xs[0] - TM1_VIA, my + ys[0] - TM1_VIA, mx + xs[-1] + VMIM_SIZE + TM1_VIA, my + ys[-1] + VMIM_SIZE + TM1_VIA)
        self.canvas.box(TOPMETAL1, *plate)

        # bottom plate: a Metal5 tab down to Metal4
        bx = mx
        self.canvas.box(METAL[5], bx - MIM_PLATE, my - 2.6, bx + MIM_PLATE, my - MIM_PLATE)
        self.canvas.square(VIA[4], bx, my - 2.2, VIA_SIZE)
        # top plate: TopMetal1 down past the bottom plate to a Metal5 island
        ex = mx + w - 1.2
        self.canvas.box(TOPMETAL1, ex - TM1_MIN / 2, my - 3.6, ex + TM1_MIN / 2, plate[1] + TM1_MIN)
        self.canvas.box(METAL[5], ex - TM1_MIN / 2, my - 3.6, ex + TM1_MIN / 2, my - 1.4)
        self.canvas.square(TOPVIA1, ex, my - 2.4, 0.42)
        self.canvas.square(VIA[4], ex, my - 3.2, VIA_SIZE)
        channel.add(minus, bx)
        channel.add(plus, ex)
        return [(minus, bx, my - 2.2 + VIA_SIZE / 2 + 0.05), (plus, ex, my - 3.2 + VIA_SIZE / 2 + 0.05)]

    # trunks between channels

    def route(self):
        tracks = {}
        for channel in self.channels:
            for net in channel.nets:
                tracks.setdefault(net, []).append(channel)
        for port in self.ports:
            if port not in tracks:
                raise LayoutError(f"{self.cell}: port {port} reaches no device")
        trunks = []
        order = sorted(tracks, key=lambda net: (-len(tracks[net]), net))
        for net in order:
            channels = tracks[net]
            if len(channels) < 2 and net not in self.ports:
                continue
            ys = [channel.track(net) for channel in channels]
            low, high = min(ys), max(ys) + TRACK
            if net in self.ports and high - low < 2.0:
                high = low + 2.0
            xs = [x for channel in channels for x in channel.anchors[net]]
            wanted = sum(xs) / len(xs)
            spaced = net in self.spaced
            # a track that shares its level must not grow toward its neighbours to meet the trunk
            shared = [channel for channel in channels if channel.shared(net)]
            left = max([channel.stretch(net)[0] for channel in shared], default=-math.inf)
            right = min([channel.stretch(net)[1] for channel in shared], default=math.inf)
            x = self.free_x(wanted, low, high, trunks, spaced, (left, right))
            if x is None:
                narrowest = min(shared, key=lambda channel: channel.stretch(net)[1] - channel.stretch(net)[0])
                raise Crowded(net, narrowest.key)
            trunks.append((x - TRUNK / 2, x + TRUNK / 2, low, high, spaced))
            self.canvas.box(METAL[3], x - TRUNK / 2, low, x + TRUNK / 2, high)
            for channel in channels:
                y = channel.track(net)
                self.canvas.square(VIA[2], x, y + TRACK / 2, VIA_SIZE)
                channel.anchors[net].append(x)
            if net in self.ports:
                self.canvas.box(PORT_PIN, x - TRUNK / 2, high - 1.0, x + TRUNK / 2, high)
                self.canvas.label(PORT_PIN, net, x, high - 0.5)
        for channel in self.channels:
            for net in channel.nets:
                xs = channel.anchors[net]
                y = channel.track(net)
                x0, x1 = min(xs) - 0.2, max(xs) + 0.2
                if x1 - x0 < 0.6:
                    x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
                self.canvas.box(METAL[2], x0, y, x1, y + TRACK)

    def free_x(self, wanted, low, high, trunks, spaced=False, bounds=(-math.inf, math.inf)):
        base = round(wanted / TRUNK_PITCH) * TRUNK_PITCH
        others = trunks + [box + (False,) for box in self.obstacles]
        bounded = math.isfinite(bounds[0]) or math.isfinite(bounds[1])
        for step in range(2000):
            x = base + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1)
            if not bounds[0] - 1e-9 <= x <= bounds[1] + 1e-9:
                continue
            blocked = False
            for x0, x1, y0, y1, other_spaced in others:
                clearance = TRUNK_CLEARANCE + SPACED_GAP * (spaced + other_spaced)
                if x - TRUNK / 2 < x1 + clearance and x + TRUNK / 2 > x0 - clearance and low < y1 + clearance and high > y0 - clearance:
                    blocked = True
                    break
            if not blocked:
                return x
        if bounded:
            return None
        raise LayoutError(f"{self.cell}: no room for a trunk near x = {wanted:.2f}")

    def cap_members(self, name):
        members = [device for device in self.devices if self.place[device.name][0] == name]
        order = list(dict.fromkeys(self.place[device.name][1] for device in members))
        return sorted(members, key=lambda device: (order.index(self.place[device.name][1]), list(self.place).index(device.name)))

    def row_width(self, name, kind):
        if kind == "c":
            return sum(device.w + 2 * MIM_PLATE + CAP_GAP for device in self.cap_members(name)) - CAP_GAP
        return item_places(self.row_items(name, kind), 0.0)[1]

    def well_room(self, lower, items, x0, y0):
        """Height to add below a PMOS row so that its wells clear the other nets' wells of the row below."""
        places, _ = item_places(items, x0)
        need = 0.0
        for net, left, right in well_spans(items, places):
            for other, (wx0, _, wx1, wy1) in lower:
                apart = max(wx0 - (right + NWELL_ENCLOSURE), (left - NWELL_ENCLOSURE) - wx1)
                if other != net and apart < NWELL_SPACE_OTHER:
                    need = max(need, NWELL_SPACE_OTHER - (y0 - NWELL_ENCLOSURE - wy1))
        return math.ceil(need / GRID) * GRID if need > 0 else 0.0

    def draw_wells(self):
        """Draws every well, joins those of one net in neighbouring rows, and checks the spacing of the others."""
        boxes = [(net, box) for _, net, box in self.wells]
        for index, net, lower in self.wells:
            for following, other, upper in self.wells:
                if following != index + 1 or other != net:
                    continue
                x0, x1 = max(lower[0], upper[0]), min(lower[2], upper[2])
                if x1 - x0 >= NWELL_MIN_WIDTH:
                    boxes.append((net, (x0, lower[3] - GRID, x1, upper[1] + GRID)))
        for net, box in boxes:
            self.canvas.box(NWELL, *box)
        for first, (net, a) in enumerate(boxes):
            for other, b in boxes[first + 1:]:
                if other == net:
                    continue
                dx = max(0.0, b[0] - a[2], a[0] - b[2])
                dy = max(0.0, b[1] - a[3], a[1] - b[3])
                if math.hypot(dx, dy) < NWELL_SPACE_OTHER - 1e-6:
                    raise LayoutError(f"{self.cell}: the wells on {net} and {other} are {math.hypot(dx, dy):.2f} um "
                                      f"apart, under the {NWELL_SPACE_OTHER} um that wells on different nets need")

    def build(self):
        widths = {name: self.row_width(name, kind) for name, kind in self.rows}
        widest = max(widths.values())
        y = 0.0
        lower = []
        for index, (name, kind) in enumerate(self.rows):
            x0 = snap((widest - widths[name]) / 2)
            margin = CHANNEL_MARGIN if index else 0.0
            if kind == "c":
                channel = Channel(spaced=self.spaced)
                for device in self.cap_members(name):
                    plus, minus = device.nets
                    channel.add(minus, 0.0)
                    channel.add(plus, 0.0)
                start = y + channel.height + CHANNEL_MARGIN + margin
                top = self.cap_row(name, start, x0)
                lower = []
            else:
                items = self.row_items(name, kind)
                below = self.column_channel(name, items, item_places(items, x0)[0])
                y0 = y + POLY_END + COLUMN_MARGIN + below.height + margin
                if kind == "p":
                    y0 += self.well_room(lower, items, x0, y0)
                top, wells = self.mos_row(name, kind, y0, x0)
                self.wells += [(index, net, box) for net, box in wells]
                lower = wells
            y = top
        self.draw_wells()
        self.route()
        return self.canvas.cell(self.cell)


def well_spans(items, places):
    """Bulk net, left and right edge of each run of taps and islands that shares a well."""
    spans, net, left, right = [], None, 0.0, 0.0
    for item, at in zip(items, places):
        if not isinstance(item, Tap):
            continue
        if item.net != net:
            if net is not None:
                spans.append((net, left, right))
            net, left = item.net, at
        right = at + TAP_WIDTH
    if net is not None:
        spans.append((net, left, right))
    return spans


def item_places(items, x0):
    """Left edges of taps and islands along a row, and the row's right edge."""
    places, x = [], x0
    for index, item in enumerate(items):
        if index:
            before = items[index - 1]
            if isinstance(item, Tap) and isinstance(before, Tap) and item.net != before.net:
                x += NWELL_SPACE_OTHER + 2 * NWELL_ENCLOSURE
            elif isinstance(item, Tap) or isinstance(before, Tap):
                x += TAP_GAP
            else:
                x += ISLAND_GAP
        places.append(x)
        x += TAP_WIDTH if isinstance(item, Tap) else item.width
    return places, x


def plan(cell, spice_dir):
    """The built floorplan of a cell and its GDS cell."""
    file, rows, place, spaced = CELLS[cell]
    ports, devices = read_netlist(spice_dir / file, cell)
    place = resolve_table(cell, devices, rows, place)
    # a net whose trunk found no room on a shared level gets a level of its own there, and the cell is drawn again
    alone = set()
    for _ in range(8 * len(devices) + 1):
        floorplan = Floorplan(cell, ports, devices, rows, place, spaced, alone)
        try:
            return floorplan, floorplan.build()
        except Crowded as crowded:
            if (crowded.key, crowded.net) in alone:
                break
            alone.add((crowded.key, crowded.net))
    raise LayoutError(f"{cell}: no room for the trunks of {', '.join(sorted({net for _, net in alone}))}")


def draw(cell, spice_dir):
    return plan(cell, spice_dir)[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=Path, default=ROOT / "spice", help="folder of ota.spice and cmfb.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in CELLS:
            raise SystemExit(f"error: unknown cell {name}; known: {', '.join(CELLS)}")
        try:
            cell = draw(name, args.spice)
        except (LayoutError, OSError) as error:
            raise SystemExit(f"error: {error}")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = args.out / f"{name}.gds"
        library.write_gds(path)
        x0, y0 = cell.bounding_box()[0]
        x1, y1 = cell.bounding_box()[1]
        print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
