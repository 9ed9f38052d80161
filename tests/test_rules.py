import contextlib
import importlib.util
import io
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, top_cells=("top",)):
    """Boxes (layer, x0, y0, x1, y1) in um go into the first cell. Any further cell gets one Metal1 square."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in top_cells]
    for layer, x0, y0, x1, y1 in shapes:
        index = layout.layer(*layer)
        cells[0].shapes(index).insert(db.DBox(x0, y0, x1, y1))
    for cell in cells[1:]:
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def run(*paths):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = rules.main([str(path) for path in paths])
    return SimpleNamespace(returncode=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())


def run_command(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                          cwd=ROOT, timeout=60)


def counts(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"rules: (\S+) (LU\.b|wide_space) (\d+) violations", line)
        if match:
            found[match.group(2)] = int(match.group(3))
    return found


def rule_lines(stdout, rule):
    return [line for line in stdout.splitlines() if f" {rule} " in line and "violations" not in line]


def tie(x, y):
    """A contacted substrate tie of 1 x 1 um with its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# LU.b

def test_n_plus_25um_from_tie(tmp_path):
    gds = draw(tmp_path / "far.gds", tie(0, 0) + [(ACTIV, 26, 0, 27, 1)])
    result = run(gds)
    assert result.returncode == 1, result.stderr
    assert counts(result.stdout) == {"LU.b": 1, "wide_space": 0}
    assert "at (26.000, 0.000) to (27.000, 1.000) um" in rule_lines(result.stdout, "LU.b")[0]


def test_n_plus_19um_from_tie(tmp_path):
    # near edge 19 um from the tie, far edge exactly 20 um
    gds = draw(tmp_path / "near.gds", tie(0, 0) + [(ACTIV, 20, 0, 21, 1)])
    result = run(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts(result.stdout) == {"LU.b": 0, "wide_space": 0}


def test_n_plus_19um_diagonal(tmp_path):
    # the far corner of the N+ square is 13.435 um away in x and in y, 19.0 um in all
    gds = draw(tmp_path / "diagonal.gds", tie(0, 0) + [(ACTIV, 14.035, 14.035, 14.435, 14.435)])
    result = run(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts(result.stdout)["LU.b"] == 0


def test_n_plus_corner_beyond_20um_diagonal(tmp_path):
    # near corner 19.0 um from the tie, far corner 20.4 um
    gds = draw(tmp_path / "diagonal_far.gds", tie(0, 0) + [(ACTIV, 14.435, 14.435, 15.435, 15.435)])
    result = run(gds)
    assert result.returncode == 1
    assert counts(result.stdout)["LU.b"] == 1


def test_n_plus_partly_beyond_reach(tmp_path):
    # a long N+ strip from 5 um to 30 um: the part beyond 20 um is one violation
    gds = draw(tmp_path / "strip.gds", tie(0, 0) + [(ACTIV, 6, 0, 31, 1)])
    result = run(gds)
    assert result.returncode == 1
    assert counts(result.stdout)["LU.b"] == 1
    assert "at (21.000, 0.000) to (31.000, 1.000) um" in rule_lines(result.stdout, "LU.b")[0]


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2), (ACTIV, 5, 0, 6, 1)]
    result = run(draw(tmp_path / "uncontacted.gds", shapes))
    assert result.returncode == 1
    assert counts(result.stdout)["LU.b"] == 1


def test_n_plus_inside_nwell_is_exempt(tmp_path):
    shapes = tie(0, 0) + [(NWELL, 24, -2, 30, 3), (ACTIV, 26, 0, 27, 1)]
    result = run(draw(tmp_path / "nwell.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert counts(result.stdout)["LU.b"] == 0


# wide-metal spacing

def test_metal1_wide_at_0u20(tmp_path):
    shapes = [(METAL1, 0, 0, 2, 0.4), (METAL1, 0, 0.6, 2, 0.76)]
    result = run(draw(tmp_path / "m1.gds", shapes))
    assert result.returncode == 1
    assert counts(result.stdout) == {"LU.b": 0, "wide_space": 1}
    lines = rule_lines(result.stdout, "M1.e")
    assert len(lines) == 1
    assert "Metal1 M1.e space 0.200 um" in lines[0]
    assert "run 2.000 um" in lines[0]
    assert "at (0.000, 0.400) to (2.000, 0.600) um" in lines[0]


def test_metal3_wide_at_0u22(tmp_path):
    shapes = [(METAL3, 0, 0, 2, 0.4), (METAL3, 0, 0.62, 2, 0.82)]
    result = run(draw(tmp_path / "m3.gds", shapes))
    assert result.returncode == 1
    assert counts(result.stdout)["wide_space"] == 1
    lines = rule_lines(result.stdout, "Mn.e")
    assert len(lines) == 1 and "Metal3 Mn.e space 0.220 um" in lines[0]


def test_metal2_11um_lines_at_0u5(tmp_path):
    shapes = [(METAL2, 0, 0, 11, 11), (METAL2, 11.5, 0, 22.5, 11)]
    result = run(draw(tmp_path / "m2.gds", shapes))
    assert result.returncode == 1
    assert counts(result.stdout)["wide_space"] == 1
    lines = rule_lines(result.stdout, "Mn.f")
    assert len(lines) == 1
    assert "Metal2 Mn.f space 0.500 um" in lines[0]
    assert "at (11.000, 0.000) to (11.500, 11.000) um" in lines[0]


def test_topmetal2_4um_beside_6um_line(tmp_path):
    shapes = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 60, 12)]
    result = run(draw(tmp_path / "tm2.gds", shapes))
    assert result.returncode == 1
    assert counts(result.stdout)["wide_space"] == 1
    lines = rule_lines(result.stdout, "TM2.bR")
    assert len(lines) == 1 and "TopMetal2 TM2.bR space 4.000 um" in lines[0]


def test_metal1_wide_at_0u22(tmp_path):
    shapes = [(METAL1, 0, 0, 2, 0.4), (METAL1, 0, 0.62, 2, 0.78)]
    result = run(draw(tmp_path / "m1_clean.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert counts(result.stdout) == {"LU.b": 0, "wide_space": 0}


def test_metal1_short_run_at_0u20(tmp_path):
    shapes = [(METAL1, 0, 0, 2, 0.4), (METAL1, 0.5, 0.6, 1.4, 0.76)]
    result = run(draw(tmp_path / "m1_short.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert counts(result.stdout)["wide_space"] == 0


def test_metal1_run_of_exactly_1um_at_0u20(tmp_path):
    shapes = [(METAL1, 0, 0, 2, 0.4), (METAL1, 0.5, 0.6, 1.5, 0.76)]
    result = run(draw(tmp_path / "m1_1um.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert counts(result.stdout)["wide_space"] == 0


def test_metal1_run_of_1u001_at_0u20(tmp_path):
    shapes = [(METAL1, 0, 0, 2, 0.4), (METAL1, 0.5, 0.6, 1.501, 0.76)]
    result = run(draw(tmp_path / "m1_1u001.gds", shapes))
    assert result.returncode == 1
    assert counts(result.stdout)["wide_space"] == 1


def test_metal1_wide_line_with_own_stub(tmp_path):
    shapes = [(METAL1, 0, 0, 2, 0.4), (METAL1, 0.92, 0.4, 1.08, 1.6)]
    result = run(draw(tmp_path / "m1_stub.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert counts(result.stdout)["wide_space"] == 0


def test_metal1_notch_between_wide_arms(tmp_path):
    # one polygon: two 0.4 um arms 0.20 um apart over 2 um, joined at the left
    shapes = [(METAL1, 0, 0, 2.4, 0.4), (METAL1, 0, 0.6, 2.4, 1.0), (METAL1, 0, 0.4, 0.4, 0.6)]
    result = run(draw(tmp_path / "m1_notch.gds", shapes))
    assert result.returncode == 1
    assert counts(result.stdout)["wide_space"] == 1
    assert "at (0.400, 0.400) to (2.400, 0.600) um" in rule_lines(result.stdout, "M1.e")[0]


def test_metal1_narrow_lines_at_0u20(tmp_path):
    shapes = [(METAL1, 0, 0, 2, 0.3), (METAL1, 0, 0.5, 2, 0.8)]
    result = run(draw(tmp_path / "m1_narrow.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert counts(result.stdout)["wide_space"] == 0


def test_metal1_neighbour_with_jog_is_one_run(tmp_path):
    # 0.6 um at 0.20 um and 0.6 um at 0.21 um: the two parts make one 1.2 um run
    shapes = [(METAL1, 0, 0, 2, 0.4), (METAL1, 0.2, 0.6, 0.8, 0.8), (METAL1, 0.8, 0.61, 1.4, 0.8)]
    result = run(draw(tmp_path / "m1_jog.gds", shapes))
    assert result.returncode == 1
    assert counts(result.stdout)["wide_space"] == 1
    assert "run 1.200 um" in rule_lines(result.stdout, "M1.e")[0]


# failures

def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result = run(path)
    assert result.returncode == 2
    assert "empty file" in result.stderr


def test_garbled_gds(tmp_path):
    good = draw(tmp_path / "good.gds", [(METAL1, 0, 0, 2, 0.4)])
    path = tmp_path / "garbled.gds"
    data = bytearray(good.read_bytes())
    path.write_bytes(bytes(data[: len(data) // 2]) + b"\xff" * 37)
    result = run(path)
    assert result.returncode == 2
    assert "unreadable GDS" in result.stderr


def test_text_file_named_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    result = run(path)
    assert result.returncode == 2
    assert "not a GDS stream" in result.stderr


def test_two_top_cells(tmp_path):
    gds = draw(tmp_path / "two.gds", [(METAL1, 0, 0, 2, 0.4)], top_cells=("first", "second"))
    result = run(gds)
    assert result.returncode == 2
    assert "exactly one top cell, found 2" in result.stderr


def test_no_shapes(tmp_path):
    gds = draw(tmp_path / "blank.gds", [])
    result = run(gds)
    assert result.returncode == 2
    assert "holds no shapes" in result.stderr


def test_diagonal_metal_is_not_measured(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*METAL1)).insert(db.DPolygon([db.DPoint(0, 0), db.DPoint(2, 2), db.DPoint(2, 0)]))
    path = tmp_path / "diagonal_metal.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 2
    assert "not horizontal or vertical" in result.stderr


def test_bad_file_among_good_ones(tmp_path):
    good = draw(tmp_path / "good.gds", tie(0, 0) + [(ACTIV, 20, 0, 21, 1)])
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert counts(result.stdout) == {"LU.b": 0, "wide_space": 0}
    assert "absent.gds: no such file" in result.stderr


def test_no_arguments():
    result = run()
    assert result.returncode == 2
    assert "usage" in result.stderr


# exit status of the command itself

def test_command_exit_status(tmp_path):
    clean = draw(tmp_path / "clean.gds", [(METAL1, 0, 0, 2, 0.4), (METAL1, 0, 0.62, 2, 0.78)])
    violated = draw(tmp_path / "violated.gds", [(METAL1, 0, 0, 2, 0.4), (METAL1, 0, 0.6, 2, 0.76)])
    assert run_command(clean).returncode == 0
    assert run_command(clean, violated).returncode == 1
    result = run_command(violated, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "rules: violated.gds wide_space 1 violations" in result.stdout
