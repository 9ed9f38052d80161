"""Steps shared by the command benches: deck includes, the cells that signoff supplies, ngspice runs."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def include(name, root=ROOT):
    """A file of benches/ with $ROOT filled in, for pasting into a deck."""
    return (Path(root) / "benches" / name).read_text().replace("$ROOT", str(root))


def signoff_netlist(cells):
    """The header and netlist paths that signoff gives a command bench, and the netlist's text.

    Fails unless the netlist defines every cell in cells, since signoff supplies only the cells
    that the bench's cell key lists.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = Path(netlist).read_text()
    supplied = {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    missing = [cell for cell in cells if cell not in supplied]
    if missing:
        raise BenchError(f"the netlist that signoff supplies lacks {' '.join(missing)}: "
                         "list every cell in the bench's cell key")
    return header, netlist, text


def error_lines(log):
    return [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]


def ngspice(folder, name, text):
    """Runs NAME.sp in folder in batch mode, keeps NAME.log, and returns the exit code and the log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    return result.returncode, log
