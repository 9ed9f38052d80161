import importlib.util
import struct
from pathlib import Path

import numpy as np
import pytest

from test_measure import P1_END, P1_KNOTS, P2_END, P2_KNOTS, P2_RISE, grid, settle_folder, write_table

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
MeasureError = plots.measure.MeasureError

EXTRACTED = "* The cells of bench {bench}\n* tusvin_ota, extracted by Magic\n.subckt tusvin_ota a b\n.ends\n" \
            "* tusvin_cmfb, extracted by Magic\n.subckt tusvin_cmfb a b\n.ends\n* tusvin_bias\n"
SCHEMATIC = "* The cells of bench {bench}\n* tusvin_ota\n.subckt tusvin_ota a b\n.ends\n"


# synthetic run data

def two_pole_gain(frequency, dc=1000.0, first=1e5, second=2e8):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def loop_columns(frequency):
    # with A = B = C = 0, Tian's formula gives T = D / (1 - D)
    gain = two_pole_gain(frequency)
    d = gain / (1 + gain)
    zero = np.zeros_like(frequency)
    return {"frequency": frequency, "a_re": zero, "a_im": zero, "b_re": zero, "b_im": zero,
            "c_re": zero, "c_im": zero, "d_re": d.real, "d_im": d.imag}


def noise_columns(start=1e3, stop=1e8):
    frequency = np.logspace(np.log10(start), np.log10(stop), int(round(10 * np.log10(stop / start))) + 1)
    return {"frequency": frequency, "vn": 20e-9 * np.sqrt(1 + 1e6 / frequency)}


def startup_columns(period=20e-9, cycles=27, vdd=1.2):
    # the common mode comes in from 200 mV above vdd/2 with a time constant of three cycles
    time, _, position = grid(cycles, period)
    offset = 0.2 * np.exp(-time / (3 * period))
    return {
        "time": time,
        "outp": vdd / 2 + offset + 0.1,
        "outn": vdd / 2 + offset - 0.1,
        "p1": vdd * np.interp(position, *P1_KNOTS),
        "p2": vdd * np.interp(position, *P2_KNOTS),
        "vdd": np.full_like(time, vdd),
        "vcm": np.full_like(time, vdd / 2),
        "vcmfb": np.full_like(time, 0.79),
    }


def fake_run(out, bench, corners, cells=EXTRACTED):
    """A signoff sim output folder of one bench, with the data files of each corner."""
    rows = ["row,where,value,unit,netlist"]
    for corner in corners:
        folder = out / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells.format(bench=bench))
        if bench == "settle":
            settle_folder(folder)
        elif bench == "loop":
            write_table(folder / "loop.txt", loop_columns(np.logspace(5, 10.3, 107)))
        elif bench == "noise":
            write_table(folder / "noise.txt", noise_columns())
        else:
            write_table(folder / "startup.txt", startup_columns())
        rows.append(f"some_row,{corner},1,,schematic")
    (out / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return f"signoff sim signoff/tusvin.toml {bench} --corner {','.join(corners)} --samples 0 -j 2 --out {out}"


def fake_runs(folder):
    return {
        "settle": fake_run(folder / "settle", "settle", ["tt", "ss_hot"]),
        "loop": fake_run(folder / "loop", "loop", ["tt", "ss_hot"]),
        "noise": fake_run(folder / "noise", "noise", ["tt"]),
        "startup": fake_run(folder / "startup", "startup", ["tt"]),
    }


def arguments(commands, doc):
    return [item for bench, text in commands.items() for item in (f"--{bench}", text)] + ["--doc", str(doc)]


# commands and netlists

def test_command_gives_bench_and_folders(tmp_path):
    text = fake_run(tmp_path, "settle", ["tt", "ss_cold"])
    run = plots.parse_command(text)
    assert run["bench"] == "settle"
    assert run["folders"] == {"tt": tmp_path / "spec/settle/tt", "ss_cold": tmp_path / "spec/settle/ss_cold"}
    assert run["schematic"] is False
    assert run["text"] == text


def test_command_with_a_deck_parameter(tmp_path):
    (tmp_path / "spec/noise/tt_spectrum_1.0").mkdir(parents=True)
    run = plots.parse_command(f"signoff sim signoff/tusvin.toml noise --corner tt --at spectrum=1 --out {tmp_path}")
    assert run["folders"] == {"tt": tmp_path / "spec/noise/tt_spectrum_1.0"}


@pytest.mark.parametrize("at, message", [
    ("--at spectrum=1,2", "one --at"),
    ("--at spectrum=1 --at devices=1", "one --at"),
    ("--at spectrum", "one --at"),
    ("--at spectrum=on", "not a number"),
    ("--at spectrum=2", "no run folder"),
])
def test_command_with_a_wrong_deck_parameter(tmp_path, at, message):
    (tmp_path / "spec/noise/tt_spectrum_1.0").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match=message):
        plots.parse_command(f"signoff sim signoff/tusvin.toml noise --corner tt {at} --out {tmp_path}")


@pytest.mark.parametrize("text, message", [
    ("signoff run signoff/tusvin.toml", "not a 'signoff sim' command"),
    ("signoff sim signoff/tusvin.toml settle --corner tt", "no --out folder"),
    ("signoff sim signoff/tusvin.toml settle --out {out}", "no --corner list"),
    ("signoff sim signoff/tusvin.toml settle loop --corner tt --out {out}", "one bench needed"),
    ("signoff sim signoff/tusvin.toml settle --corner tt --out {out} --fast", "unknown arguments --fast"),
    ("signoff sim signoff/tusvin.toml settle --corner nokit --out {out}", "no run folder"),
    ("signoff sim 'signoff/tusvin.toml settle", "No closing quotation"),
])
def test_command_rejected(tmp_path, text, message):
    fake_run(tmp_path, "settle", ["tt"])
    with pytest.raises(plots.PlotError, match=message):
        plots.parse_command(text.format(out=tmp_path))


def test_view_names_the_extracted_cells(tmp_path):
    run = plots.parse_command(fake_run(tmp_path, "noise", ["tt", "ss_hot"]))
    assert plots.netlist_view(run) == \
        "extracted core (tusvin_cmfb, tusvin_ota), the other cells from their schematics"


def test_view_of_a_schematic_run(tmp_path):
    run = plots.parse_command(fake_run(tmp_path, "noise", ["tt"], cells=SCHEMATIC) + " --schematic")
    assert plots.netlist_view(run) == "schematic"


def test_view_rejects_extracted_cells_under_schematic(tmp_path):
    run = plots.parse_command(fake_run(tmp_path, "noise", ["tt"]) + " --schematic")
    with pytest.raises(plots.PlotError, match="--schematic"):
        plots.netlist_view(run)


def test_view_needs_the_cells_file(tmp_path):
    run = plots.parse_command(fake_run(tmp_path, "noise", ["tt", "ss_hot"]))
    (tmp_path / "spec/noise/ss_hot/cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="ss_hot: no cells.spice"):
        plots.netlist_view(run)


def test_view_rejects_a_garbled_cells_file(tmp_path):
    run = plots.parse_command(fake_run(tmp_path, "noise", ["tt"]))
    (tmp_path / "spec/noise/tt/cells.spice").write_text(".subckt tusvin_ota a b\n")
    with pytest.raises(plots.PlotError, match="cells header"):
        plots.netlist_view(run)


def test_run_without_figures_at_a_corner(tmp_path):
    run = plots.parse_command(fake_run(tmp_path, "noise", ["tt", "ss_hot"]))
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,36.3,nV/rtHz,schematic\n")
    with pytest.raises(plots.PlotError, match="noise at ss_hot: the run gave no figure"):
        plots.check_measured(run)


def test_run_at_a_parameter_is_found_under_its_own_name(tmp_path):
    command = fake_run(tmp_path, "noise", ["tt_spectrum_1.0"])
    run = plots.parse_command(command.replace("--corner tt_spectrum_1.0", "--corner tt") + " --at spectrum=1")
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,36.3,nV/rtHz,schematic\n")
    with pytest.raises(plots.PlotError, match="noise at tt: the run gave no figure"):
        plots.check_measured(run)
    (tmp_path / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\nnoise,tt spectrum=1.0,36.3,nV/rtHz,schematic\n")
    plots.check_measured(run)


# traces

def test_step_error_ends_at_the_settling_error(tmp_path):
    traces = plots.step_traces(settle_folder(tmp_path))
    assert traces["error_50_pct"] == pytest.approx(0.2, rel=1e-5)
    assert traces["error_time_ns"][0] == pytest.approx(0, abs=1e-9)
    assert traces["end_ns"] == pytest.approx((P2_END - P2_RISE) * 20, rel=1e-6)
    assert traces["error_time_ns"][-1] == pytest.approx(traces["end_ns"], rel=1e-9)
    assert traces["error_pct"][-1] == pytest.approx(0.2, rel=1e-5)
    # the reference's whole increment is missing at the phase start
    assert traces["error_pct"][0] == pytest.approx(100 * 0.776 / 0.8, rel=1e-3)
    assert traces["time_ns"][0] >= -2 and traces["time_ns"][-1] <= traces["end_ns"] + 2


def test_step_needs_the_reference_run(tmp_path):
    (settle_folder(tmp_path) / "settle_ref.txt").unlink()
    with pytest.raises(MeasureError, match="settle_ref.txt: file not found"):
        plots.step_traces(tmp_path)


def test_loop_of_a_two_pole_amplifier(tmp_path):
    frequency = np.logspace(5, 10.3, 107)
    write_table(tmp_path / "loop.txt", loop_columns(frequency))
    traces = plots.loop_traces(tmp_path)

    # crossover of the analytic gain by bisection in log frequency
    low, high = 5.0, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(two_pole_gain(10 ** middle)) > 1 else (low, middle)
    crossover = 10 ** low
    margin = 180 - np.degrees(np.arctan(crossover / 1e5) + np.arctan(crossover / 2e8))

    assert traces["fc_mhz"] == pytest.approx(crossover / 1e6, rel=0.02)
    assert traces["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert traces["magnitude_db"][0] == pytest.approx(20 * np.log10(abs(two_pole_gain(1e5))), abs=1e-4)
    # unwrapped, so the phase keeps falling towards -180 and never jumps to +180
    assert np.all(np.diff(traces["phase_deg"]) < 0)
    assert -180 < traces["phase_deg"][-1] < -170


@pytest.mark.parametrize("case, message", [
    ("loop_garbled", "line 4: not a number"),
    ("loop_header_only", "0 data rows"),
    ("loop_missing_column", "no column 'd_im'"),
    ("loop_complex", "no column 'a_re'"),
])
def test_loop_rejects_garbled_tables(case, message):
    with pytest.raises(MeasureError, match=message):
        plots.loop_traces(ROOT / "tests" / "cases" / case)


def test_noise_at_one_megahertz(tmp_path):
    write_table(tmp_path / "noise.txt", noise_columns())
    spectrum = plots.noise_spectrum(tmp_path)
    assert spectrum["at_nv"] == pytest.approx(20 * np.sqrt(2), rel=1e-6)
    assert spectrum["vn_nv"][0] == pytest.approx(20 * np.sqrt(1001), rel=1e-6)
    assert spectrum["frequency"].size == 51


def test_noise_between_points_is_interpolated_on_log_axes(tmp_path):
    frequency = np.array([1e5, 1e7])
    write_table(tmp_path / "noise.txt", {"frequency": frequency, "vn": 1e-6 / np.sqrt(frequency)})
    assert plots.noise_spectrum(tmp_path)["at_nv"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("columns, message", [
    (noise_columns(start=1e7), "does not hold"),
    ({"frequency": [1e5, 1e6, 1e7], "vn": [1e-8, 0.0, 1e-8]}, "must be positive"),
    ({"frequency": [1e5, 1e6, 1e7], "onoise": [1e-8, 1e-8, 1e-8]}, "no column 'vn'"),
])
def test_noise_rejects_unusable_spectra(tmp_path, columns, message):
    write_table(tmp_path / "noise.txt", columns)
    with pytest.raises(MeasureError, match=message):
        plots.noise_spectrum(tmp_path)


def test_noise_needs_its_table(tmp_path):
    with pytest.raises(MeasureError, match="noise.txt: file not found"):
        plots.noise_spectrum(tmp_path)


def test_startup_common_mode_enters_the_band(tmp_path):
    write_table(tmp_path / "startup.txt", startup_columns())
    traces = plots.startup_traces(tmp_path)
    # 200 mV exp(-n / 3) first stays within 20 mV at the p2 end of cycle 6
    assert traces["cycles"] == pytest.approx(6 + P2_END, rel=1e-6)
    assert traces["note"] is None
    assert traces["end_cycle"][:2] == pytest.approx([P1_END, P2_END], rel=1e-6)
    assert traces["end_offset_mv"][0] == pytest.approx(200 * np.exp(-P1_END / 3), rel=1e-4)
    assert traces["cycle"][-1] == pytest.approx(27, rel=1e-9)


def test_startup_rejects_a_garbled_table(tmp_path):
    write_table(tmp_path / "startup.txt", startup_columns())
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="startup.txt line 51: not a number"):
        plots.startup_traces(tmp_path)


# whole script

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_writes_four_small_plots(tmp_path, capsys):
    assert plots.main(arguments(fake_runs(tmp_path / "runs"), tmp_path / "doc")) == 0
    names = sorted(path.name for path in (tmp_path / "doc").iterdir())
    assert names == ["plot_loop.png", "plot_noise.png", "plot_startup.png", "plot_step.png"]
    for name in names:
        path = tmp_path / "doc" / name
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000


def test_writes_nothing_when_a_run_is_missing_a_file(tmp_path, capsys):
    commands = fake_runs(tmp_path / "runs")
    (tmp_path / "runs/startup/spec/startup/tt/startup.txt").unlink()
    assert plots.main(arguments(commands, tmp_path / "doc")) == 2
    assert "startup.txt: file not found" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_rejects_a_command_for_another_bench(tmp_path, capsys):
    commands = fake_runs(tmp_path / "runs")
    commands["noise"] = commands["loop"]
    assert plots.main(arguments(commands, tmp_path / "doc")) == 2
    assert "--noise command runs bench loop" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
