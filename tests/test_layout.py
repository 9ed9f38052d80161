import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "core.py"

spec = importlib.util.spec_from_file_location("core", SCRIPT)
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def copy_netlists(folder, ota=None, cmfb=None):
    for name, edit in (("ota.spice", ota), ("cmfb.spice", cmfb)):
        text = (ROOT / "spice" / name).read_text()
        (folder / name).write_text(edit(text) if edit else text)
    return folder


def area(cell, layer):
    return sum(polygon.area() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)


def subckt_ports(name):
    text = (ROOT / "spice" / core.CELLS[name].netlist).read_text()
    return re.search(rf"(?m)^\.subckt {name} (.*)$", text).group(1).split()


def resize(instance, key, value):
    return lambda text: re.sub(rf"(?m)^({instance} .* {key}=)\S+", rf"\g<1>{value}", text)


# drawing from the committed netlists

@pytest.mark.parametrize("name", list(core.CELLS))
def test_cells_draw_with_every_port_labelled(name):
    cell = core.draw(name, ROOT / "spice")
    assert cell.name == name
    labels = [label for label in cell.labels if (label.layer, label.texttype) == core.PORT_PIN]
    assert sorted(label.text for label in labels) == sorted(subckt_ports(name))
    pins = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == core.PORT_PIN]
    for label in labels:
        assert any(polygon.contain(label.origin) for polygon in pins), label.text


def test_input_pair_is_common_centroid_with_dummies():
    row = next(row for row in core.OTA_ROWS if row.name == "pair")
    islands = [item for item in row.items if len(item) == 3]
    fingers = [part.split(":") for part in islands[1][2].split()]
    places = {}
    index = 0
    for name, count in fingers:
        for _ in range(int(count)):
            places.setdefault(name, []).append(index)
            index += 1
    assert sum(places["xm1a"]) == sum(places["xm1b"])
    assert islands[0][2] == islands[2][2] == "dummy:1"


# size changes reach the drawing

def test_wider_pair_gives_more_active_area(tmp_path):
    wider = lambda text: resize("xm1b", "w", "130u")(resize("xm1a", "w", "130u")(text))
    base = core.draw("tusvin_ota", ROOT / "spice")
    wide = core.draw("tusvin_ota", copy_netlists(tmp_path, ota=wider))
    assert area(wide, core.ACTIV) > area(base, core.ACTIV) + 12.0 * 0.25


def test_smaller_c1_gives_less_mim_area(tmp_path):
    smaller = lambda text: resize("xc1n", "w", "6u")(resize("xc1p", "w", "6u")(text))
    base = core.draw("tusvin_cmfb", ROOT / "spice")
    small = core.draw("tusvin_cmfb", copy_netlists(tmp_path, cmfb=smaller))
    assert area(base, core.MIM) - area(small, core.MIM) == pytest.approx(14.0)


# sizes the written placement cannot hold

NO_FIT = {
    "every OTA width 1.25 times": (
        lambda text: re.sub(r"w=([\d.]+)u", lambda match: f"w={float(match.group(1)) * 1.25:g}u", text),
        "reach its gate tracks"),
    "longer tail": (resize("xmt", "l", "0.6u"), "too close to the item"),
    "more pair fingers": (lambda text: resize("xm1a", "ng", "10")(resize("xm1a", "w", "160u")(text)),
                          "xm1a: ng=10 in the netlist, but the written rows draw 8 fingers"),
}


@pytest.mark.parametrize("case", NO_FIT)
def test_size_that_does_not_fit_stops(tmp_path, case):
    edit, message = NO_FIT[case]
    with pytest.raises(core.LayoutError, match=message):
        core.draw("tusvin_ota", copy_netlists(tmp_path, ota=edit))


@pytest.mark.parametrize("instance", ["xc1p", "xc2n"])
def test_wider_mim_unit_stops(tmp_path, instance):
    with pytest.raises(core.LayoutError, match=f"{instance}: a 8 um wide MIM unit runs into its neighbour"):
        core.draw("tusvin_cmfb", copy_netlists(tmp_path, cmfb=resize(instance, "w", "8u")))


# bad input

BROKEN = {
    "missing instance": (lambda text: re.sub(r"(?m)^xrapn .*\n", "", text), "lacks xrapn"),
    "unknown instance": (
        lambda text: text.replace(".ends", "xextra gcnn vbnc vss vss sg13_lv_nmos w=1u l=1u\n.ends"),
        "xextra has no place"),
    "ideal element": (lambda text: text.replace(".ends", "cwop outp vss 20f\n.ends"), "cwop has no place"),
    "unknown device": (lambda text: text.replace("vss vss sg13_lv_nmos w=156u", "vss vss sg13_hv_nmos w=156u"),
                       "xmt is not a sg13_lv_nmos"),
    "multiplier": (lambda text: text.replace("l=0.5u ng=26", "l=0.5u ng=26 m=2"), "m=2"),
    "unreadable size": (resize("xmt", "w", "156x"), "cannot read the size"),
    "missing subcircuit": (lambda text: text.replace("tusvin_ota", "other_ota"), "no subcircuit tusvin_ota"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_bad_netlist_stops(tmp_path, case):
    edit, message = BROKEN[case]
    with pytest.raises(core.LayoutError, match=message):
        core.draw("tusvin_ota", copy_netlists(tmp_path, ota=edit))


def test_bad_netlist_writes_nothing(tmp_path):
    spice = copy_netlists(tmp_path, ota=BROKEN["missing instance"][0])
    out = tmp_path / "gds"
    result = subprocess.run([sys.executable, str(SCRIPT), "--spice", str(spice), "--out", str(out)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "error: ota.spice: tusvin_ota lacks xrapn" in result.stderr
    assert not out.exists() or not list(out.iterdir())
