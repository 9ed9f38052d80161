import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import command_bench  # noqa: E402
import model  # noqa: E402

FILES = ("spice/stage.spice", "benches/held_phase.inc", "benches/next_stage.inc")


def expanded(text):
    """Deck text with every .include of a file that exists pasted in, as ngspice reads it."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and Path(match.group(1)).is_file():
            lines.append(expanded(Path(match.group(1)).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def cf_size(deck):
    """w and l of xcfp and of xcfn inside the stage's capacitor cell of a deck."""
    cell = model.subcircuit(deck, model.CAPACITOR_CELL)
    return {line.split()[0]: re.findall(r"\b[wl]=(\S+)", line) for line in cell.splitlines()
            if line.split() and line.split()[0] in ("xcfp", "xcfn")}


@pytest.fixture
def resized(tmp_path):
    """Copy of the stage and the held-phase include with Cf at 20 x 10 um."""
    for name in FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    stage = tmp_path / "spice" / "stage.spice"
    text, count = re.subn(r"(?m)^(xcf[pn] .*) w=14\.1u l=14\.1u$", r"\1 w=20u l=10u", stage.read_text())
    assert count == 2
    stage.write_text(text)
    return tmp_path


def test_held_phase_takes_cf_from_the_stage(resized):
    own = command_bench.include("held_phase.inc", root=resized)
    cell = model.subcircuit((resized / "spice" / "stage.spice").read_text(), model.CAPACITOR_CELL)
    parts = {line.split()[0].lower() for line in cell.splitlines() if line.split() and line[0] not in "*+"}
    assert not parts & {line.split()[0].lower() for line in own.splitlines() if line.split()}
    assert not re.search(r"(?i)\b(cap_cmim|tusvin_tgate)\b", own)
    assert re.search(rf"(?im)^x\S+\s.*\s{model.CAPACITOR_CELL}\s*$", own)
    assert f".include {resized}/spice/stage.spice" in own
    assert model.STAGE == ROOT / "spice" / "stage.spice"
    assert cf_size(expanded(own)) == {"xcfp": ["20u", "10u"], "xcfn": ["20u", "10u"]}


def test_model_ratio_follows_cf(resized):
    assert model.stage_capacitor_ratio() == pytest.approx(1.0)
    assert model.stage_capacitor_ratio(resized / "spice" / "stage.spice") == pytest.approx(14.1 ** 2 / 200)
