"""The analysis patch of make bound still applies to the OTA netlist."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "analysis" / "ideal_amplifiers.patch"


def patched_ota(tmp_path):
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "ota.spice", tmp_path / "spice" / "ota.spice")
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(PATCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (tmp_path / "spice" / "ota.spice").read_text()


def test_patch_replaces_every_regulating_amplifier(tmp_path):
    text = patched_ota(tmp_path)
    sources = re.findall(r"(?m)^b(gc[pn][pn]) ", text)
    assert sorted(sources) == ["gcnn", "gcnp", "gcpn", "gcpp"]
    for gate in ("gcpp", "gcpn", "gcnp", "gcnn"):
        drivers = re.findall(rf"(?m)^x\S+ {gate} ", text)
        assert drivers == [], f"{gate} is still driven by a device"


def test_patch_keeps_the_cascodes(tmp_path):
    text = patched_ota(tmp_path)
    for device in ("xcpp", "xcpn", "xcnp", "xcnn", "xtpbp", "xsnp", "xm1a"):
        assert re.search(rf"(?m)^{device} ", text)


def test_patch_is_up_to_date():
    result = subprocess.run([sys.executable, str(ROOT / "analysis" / "ideal_amplifiers.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
