import importlib.util
import re
from pathlib import Path

import pytest

pytest.importorskip("gdstk")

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


def test_instance_missing_from_the_table_stops(tmp_path):
    extra = "xextra gcnn vbnc vss vss sg13_lv_nmos w=1u l=1u\n.ends tusvin_ota"
    folder = copy_netlists(tmp_path, lambda text: text.replace(".ends tusvin_ota", extra))
    with pytest.raises(core.LayoutError, match="no row for xextra"):
        core.draw("tusvin_ota", folder)


def test_table_entry_missing_from_the_netlist_stops(tmp_path):
    folder = copy_netlists(tmp_path, lambda text: re.sub(r"(?m)^xrapn .*\n", "", text))
    with pytest.raises(core.LayoutError, match="xrapn, which the netlist lacks"):
        core.draw("tusvin_ota", folder)


def test_ideal_element_stops(tmp_path):
    folder = copy_netlists(tmp_path, lambda text: text.replace(".ends tusvin_ota", "cwop outp vss 20f\n.ends tusvin_ota"))
    with pytest.raises(core.LayoutError, match="cwop is not a kit device"):
        core.draw("tusvin_ota", folder)


def test_multiplier_stops(tmp_path):
    folder = copy_netlists(tmp_path, lambda text: text.replace("xmt tail vbn vss vss sg13_lv_nmos", "xmt tail vbn vss vss sg13_lv_nmos m=2"))
    with pytest.raises(core.LayoutError, match="repeat the instance"):
        core.draw("tusvin_ota", folder)


def test_missing_subcircuit_stops(tmp_path):
    folder = copy_netlists(tmp_path, lambda text: text.replace("tusvin_ota", "nokit_ota"))
    with pytest.raises(core.LayoutError, match="no subcircuit tusvin_ota"):
        core.draw("tusvin_ota", folder)
