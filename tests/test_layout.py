import importlib.util
import re
from pathlib import Path

import pytest

gdstk = pytest.importorskip("gdstk")

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("core", ROOT / "layout" / "core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def copy_netlists(folder, edit=None):
    for name in ("ota.spice", "cmfb.spice"):
        text = (ROOT / "spice" / name).read_text()
        if edit and name == "ota.spice":
            text = edit(text)
        (folder / name).write_text(text)
    return folder


def device_area(cell, layer):
    return sum(polygon.area() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)


def test_cells_draw_from_the_netlists():
    for name in core.CELLS:
        cell = core.draw(name, ROOT / "spice")
        assert cell.name == name
        labels = {label.text for label in cell.labels}
        ports, _ = core.read_netlist(ROOT / "spice" / core.CELLS[name][0], name)
        assert labels == set(ports)


def test_wider_devices_give_a_larger_cell(tmp_path):
    def scale(text):
        return re.sub(r"w=([\d.]+)u", lambda match: f"w={float(match.group(1)) * 1.25:g}u", text)

    base = core.draw("tusvin_ota", ROOT / "spice")
    wide = core.draw("tusvin_ota", copy_netlists(tmp_path, scale))
    assert device_area(wide, core.ACTIV) > 1.15 * device_area(base, core.ACTIV)


BROKEN_NETLISTS = {
    "instance missing from the table": (
        lambda text: text.replace(".ends tusvin_ota", "xextra gcnn vbnc vss vss sg13_lv_nmos w=1u l=1u\n.ends tusvin_ota"),
        "no row for xextra"),
    "table entry missing from the netlist": (
        lambda text: re.sub(r"(?m)^xrapn .*\n", "", text),
        "xrapn, which the netlist lacks"),
    "ideal element": (
        lambda text: text.replace(".ends tusvin_ota", "cwop outp vss 20f\n.ends tusvin_ota"),
        "cwop is not a kit device"),
    "multiplier": (
        lambda text: text.replace("xmt tail vbn vss vss sg13_lv_nmos", "xmt tail vbn vss vss sg13_lv_nmos m=2"),
        "repeat the instance"),
    "missing subcircuit": (
        lambda text: text.replace("tusvin_ota", "nokit_ota"),
        "no subcircuit tusvin_ota"),
}


@pytest.mark.parametrize("case", BROKEN_NETLISTS)
def test_broken_netlist_stops(tmp_path, case):
    edit, message = BROKEN_NETLISTS[case]
    with pytest.raises(core.LayoutError, match=message):
        core.draw("tusvin_ota", copy_netlists(tmp_path, edit))


def own_wells(text):
    text = text.replace("xcpp outp gcpp foldp vdd sg13_lv_pmos", "xcpp outp gcpp foldp foldp sg13_lv_pmos")
    return text.replace("xcpn outn gcpn foldn vdd sg13_lv_pmos", "xcpn outn gcpn foldn foldn sg13_lv_pmos")


def test_pmos_on_another_bulk_gets_its_own_tied_well(tmp_path):
    plan, cell = core.plan("tusvin_ota", copy_netlists(tmp_path, own_wells))
    taps = [item.net for item in plan.row_items("pcasc", "p") if isinstance(item, core.Tap)]
    assert taps == ["foldp", "foldp", "foldn", "foldn", "vdd", "vdd"]

    wells = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == core.NWELL]
    merged = gdstk.boolean(wells, [], "or")
    assert len(merged) == 3
    grown = [gdstk.offset(polygon, core.NWELL_SPACE_OTHER / 2 - 0.001) for polygon in merged]
    for index, first in enumerate(grown):
        for second in grown[index + 1:]:
            assert not gdstk.boolean(first, second, "and")

    nets = {net for _, net, _ in plan.wells}
    assert nets == {"vdd", "foldp", "foldn"}


def test_nmos_off_vss_stops(tmp_path):
    folder = copy_netlists(tmp_path, lambda text: text.replace("xmt tail vbn vss vss", "xmt tail vbn vss tail"))
    with pytest.raises(core.LayoutError, match="xmt has its bulk on tail"):
        core.draw("tusvin_ota", folder)


def test_group_with_two_bulk_nets_stops(tmp_path):
    folder = copy_netlists(tmp_path, lambda text: text.replace("xlapp gcpp vbpc vdd vdd", "xlapp gcpp vbpc vdd gcpp"))
    with pytest.raises(core.LayoutError, match="group lap mixes the bulk nets"):
        core.draw("tusvin_ota", folder)


def test_spaced_nets_get_wider_gaps():
    channel = core.Channel(nets=["vdd", "foldp", "foldn", "vbp"], spaced={"foldp", "foldn"})
    pitch, gap = core.TRACK_PITCH, core.SPACED_GAP
    assert channel.track("foldp") == pytest.approx(pitch + gap)
    assert channel.track("foldn") == pytest.approx(2 * pitch + 3 * gap)
    assert channel.track("vbp") == pytest.approx(3 * pitch + 4 * gap)


def test_tracks_apart_along_a_channel_share_a_level():
    channel = core.Channel(share=True)
    for net, x in [("vss", 0.0), ("vss", 20.0), ("outp", 2.0), ("outp", 8.0), ("outn", 12.0), ("outn", 18.0), ("xnp", 7.0)]:
        channel.add(net, x)
    assert channel.levels()[0] == [["vss"], ["outp", "outn"], ["xnp"]]
    assert channel.track("outp") == channel.track("outn")
    assert channel.shared("outp") and not channel.shared("xnp")

    alone = core.Channel(share=True, alone={"outn"}, nets=list(channel.nets), anchors=dict(channel.anchors))
    assert alone.levels()[0] == [["vss"], ["outp"], ["outn"], ["xnp"]]


def test_missing_instance_stops(tmp_path):
    folder = copy_netlists(tmp_path, lambda text: re.sub(r"(?m)^xtpbn .*\n", "", text))
    with pytest.raises(core.LayoutError, match="names xtpbn, which the netlist lacks"):
        core.draw("tusvin_ota", folder)
