"""The analysis patches of the common-mode attempts still apply to the bias generator."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "analysis").glob("*_cm_attempt_*.patch"))


def test_every_attempt_has_its_patch():
    assert [path.stem for path in PATCHES] == [
        *(f"consecutive_cm_attempt_{number}" for number in (2, 3, 4, 6)),
        *(f"return_cm_attempt_{number}" for number in range(2, 9))]


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_bias_generator(tmp_path, path):
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "bias.spice", tmp_path / "spice" / "bias.spice")
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = (tmp_path / "spice" / "bias.spice").read_text()
    assert patched != (ROOT / "spice" / "bias.spice").read_text()
    assert patched.count(".subckt tusvin_bias") == 1 and patched.count(".ends tusvin_bias") == 1
