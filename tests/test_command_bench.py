import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import command_bench  # noqa: E402
from command_bench import BenchError  # noqa: E402

NETLIST = ".subckt tusvin_ota a b\n.ends\n.SUBCKT Tusvin_Bias a b\n.ends\n"


def netlist_env(monkeypatch, tmp_path, text=NETLIST):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_include_fills_in_the_root():
    text = command_bench.include("settle.sp")
    assert "$ROOT" not in text
    assert f".include {command_bench.ROOT}/benches/step_stage.inc" in text


def test_netlist_with_every_cell(monkeypatch, tmp_path):
    header, netlist = netlist_env(monkeypatch, tmp_path)
    assert command_bench.signoff_netlist(("tusvin_bias", "tusvin_ota")) == (str(header), str(netlist), NETLIST)


def test_netlist_lacking_a_cell_fails(monkeypatch, tmp_path):
    netlist_env(monkeypatch, tmp_path)
    with pytest.raises(BenchError, match="lacks tusvin_cmfb$|lacks tusvin_cmfb:"):
        command_bench.signoff_netlist(("tusvin_ota", "tusvin_cmfb", "tusvin_bias"))


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_netlist_without_signoff_fails(monkeypatch, tmp_path, name):
    netlist_env(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    with pytest.raises(BenchError, match="must be set"):
        command_bench.signoff_netlist(("tusvin_ota",))


def test_error_lines_in_any_case():
    log = "note: fine\nError: no such vector\n  ERROR: singular matrix\nwarning: an error later\n"
    assert command_bench.error_lines(log) == ["Error: no such vector", "  ERROR: singular matrix"]
    assert command_bench.error_lines("x = 1\nno error here\n") == []
