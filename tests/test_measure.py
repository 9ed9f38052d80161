import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

SAMPLES_PER_CYCLE = 400


def write_table(path, columns):
    """Write columns the way ngspice 45 wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<15} " for name in names) + "\n")
        for row in data:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def write_table_before(path, columns, stop):
    """Write only the rows of columns before the time stop, as a run that ended early."""
    keep = columns["time"] < stop
    write_table(path, {name: value[keep] for name, value in columns.items()})


def run_cli(*args, env_dir=None):
    env = {"PATH": "/usr/bin:/bin"}
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                            env=env, cwd=ROOT, timeout=60)
    return result


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# clock and signals

# falling edges cross 90% of the supply exactly at P1_END and P2_END
P1_KNOTS = ([0, 0.02, 0.448, 0.468, 1], [0, 1, 1, 0, 0])
P2_KNOTS = ([0, 0.50, 0.52, 0.948, 0.968, 1], [0, 0, 1, 1, 0, 0])
P1_END, P2_END = 0.45, 0.95
P1_RISE, P2_RISE = 0.01, 0.51


def grid(cycles, period, extra=0.0):
    index = np.arange(int(round((cycles + extra) * SAMPLES_PER_CYCLE)) + 1)
    cycle = index // SAMPLES_PER_CYCLE
    position = (index % SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE
    return index * period / SAMPLES_PER_CYCLE, cycle, position


def window(position, centre, half=0.01):
    return np.abs(position - centre) <= half + 1e-12


def at_phase_ends(values, levels, cycle, position):
    """values with the levels set near the phase ends that levels names as (cycle, "p1" or "p2")."""
    values = np.array(values, dtype=float)
    for (number, phase), value in levels.items():
        centre = P1_END if phase == "p1" else P2_END
        values[(cycle == number) & window(position, centre)] = value
    return values


# vbc and the regulating amplifiers' source nodes, a different level at every phase end near the step
NODE_BASE = {"vbc": 0.742, "source_p": 0.412, "source_n": 0.682}
NODE_LEVELS = {
    "vbc": {(3, "p1"): 0.7440, (4, "p1"): 0.7431, (5, "p1"): 0.7350, (5, "p2"): 0.7330, (6, "p1"): 0.7409,
            (7, "p1"): 0.7460},
    "source_p": {(4, "p1"): 0.4120, (5, "p1"): 0.3950, (5, "p2"): 0.3890, (6, "p1"): 0.4135, (7, "p1"): 0.4100},
    "source_n": {(4, "p1"): 0.6820, (5, "p1"): 0.7010, (5, "p2"): 0.7030, (6, "p1"): 0.6808, (7, "p1"): 0.6850},
}


def settle_columns(period, cycles=8, step_cycles=(5,), vind_step=0.8, vod_start=0.1, vod_end=0.876,
                   vdd=1.2, cm_offsets=None, base_current=0.9e-3, node_levels=None):
    time, cycle, position = grid(cycles, period)
    step = step_cycles[0]

    vind = np.zeros_like(time)
    for number in step_cycles:
        vind += vind_step * np.interp(position, [0, 0.04, 0.06, 0.58, 0.60, 1], [0, 0, 1, 1, 0, 0]) * (cycle == number)

    # integration of the step during p2, exactly vod_end at the p2 end
    vod = np.full_like(time, vod_start)
    during = (cycle == step) & (position >= P2_RISE) & (position <= P2_END)
    shape = (1 - np.exp(-(position - P2_RISE) / 0.05)) / (1 - np.exp(-(P2_END - P2_RISE) / 0.05))
    vod[during] = vod_start + (vod_end - vod_start) * shape[during]
    vod[(cycle > step) | ((cycle == step) & (position > P2_END))] = vod_end

    # common mode: 1 mV at phase ends, 30 mV spikes at the rising edges
    offset = np.full_like(time, 0.001)
    offset[window(position, P1_RISE, 0.006) | window(position, P2_RISE, 0.006)] = 0.030
    offset = at_phase_ends(offset, cm_offsets or {}, cycle, position)
    common = vdd / 2 + offset

    # supply current: zero-mean ripple, start-up and post-step surplus outside the window
    ivdd = base_current + 0.2e-3 * np.sin(2 * np.pi * time / period)
    ivdd[cycle == 0] += 4e-3
    ivdd[(cycle > step) | ((cycle == step) & (position >= 0.02))] += 3e-3

    columns = {
        "time": time,
        "vind": vind,
        "outp": common + vod / 2,
        "outn": common - vod / 2,
        "p1": vdd * np.interp(position, *P1_KNOTS),
        "p2": vdd * np.interp(position, *P2_KNOTS),
        "ivdd": ivdd,
        "vdd": np.full_like(time, vdd),
    }
    if node_levels is not None:
        for name, base in NODE_BASE.items():
            columns[name] = at_phase_ends(np.full_like(time, base), node_levels.get(name, {}), cycle, position)
    return columns


SETTLE_REF = dict(period=40e-9, vod_start=0.1, vod_end=0.1 + 0.97 * 0.8)
SETTLE_50 = dict(period=20e-9, vod_start=0.1, vod_end=0.1 + 0.97 * 0.8 - 0.0016, node_levels=NODE_LEVELS)
SETTLE_70 = dict(period=1e-6 / 70, vod_start=0.1, vod_end=0.1 + 0.97 * 0.8 + 0.004)


# the return run's sampled inputs by cycle: to full scale, back, to the other full scale and back,
# with holds, then the same in consecutive cycles
RETURN_STEPS = ((2, 0.8), (4, -0.8), (6, -0.8), (8, 0.8), (10, 0.8), (11, -0.8), (12, -0.8), (13, 0.8))


def return_columns(cycles=16, steps=RETURN_STEPS, cm_offsets=None, vdd=1.2):
    columns = settle_columns(20e-9, cycles=cycles, step_cycles=((steps or RETURN_STEPS)[0][0],), cm_offsets=cm_offsets,
                             vdd=vdd)
    _, cycle, position = grid(cycles, 20e-9)
    pulse = np.interp(position, [0, 0.04, 0.06, 0.58, 0.60, 1], [0, 0, 1, 1, 0, 0])
    columns["vind"] = sum((value * pulse * (cycle == number) for number, value in steps), np.zeros_like(pulse))
    return columns


def settle_folder(folder, ref=None, fast=None, faster=None, returns=None):
    write_table(folder / "settle_ref.txt", settle_columns(**{**SETTLE_REF, **(ref or {})}))
    write_table(folder / "settle_50.txt", settle_columns(**{**SETTLE_50, **(fast or {})}))
    write_table(folder / "settle_70.txt", settle_columns(**{**SETTLE_70, **(faster or {})}))
    write_table(folder / "settle_return.txt", return_columns(**(returns or {})))
    return folder


# reader

def test_reader_accepts_ngspice_layout(tmp_path):
    write_table(tmp_path / "t.txt", {"time": [0, 1e-9, 2e-9], "vind": [0, -0.4, 0.8], "extra": [1, 2, 3]})
    table = measure.read_table(tmp_path / "t.txt", "time", ["vind"])
    assert np.allclose(table["vind"], [0, -0.4, 0.8])
    assert np.allclose(table["time"], [0, 1e-9, 2e-9])


def test_reader_finds_columns_in_any_order(tmp_path):
    write_table(tmp_path / "t.txt", {"time": [0, 1], "b": [3, 4], "a": [5, 6]})
    table = measure.read_table(tmp_path / "t.txt", "time", ["a", "b"])
    assert list(table["a"]) == [5, 6] and list(table["b"]) == [3, 4]


@pytest.mark.parametrize("text, message", [
    (" time a \n 0 1 \n 1e-9 zz \n", "not a number"),
    (" time a \n 0 1 \n 1e-9 \n", "fields"),
    (" time a \n 0 1 \n 1e-9 nan \n", "nan"),
    (" time a \n 0 1 \n 1e-9 -inf \n", "inf"),
    (" time b \n 0 1 \n 1e-9 2 \n", "no column 'a'"),
    (" time a a \n 0 1 1 \n 1e-9 2 2 \n", "appears 2 times"),
    (" frequency a \n 0 1 \n 1e-9 2 \n", "header must start with 'time'"),
    (" time a \n 0 1 \n", "too few"),
    ("", "empty"),
    (" time a \n 2e-9 1 \n 1e-9 2 \n", "backwards"),
    (" time a \n 0 1 \n\n 1e-9 2 \n", "fields"),
])
def test_reader_rejects_garbled_tables(tmp_path, text, message):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(tmp_path / "t.txt", "time", ["a"])


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.read_table(tmp_path / "none.txt", "time", ["a"])


# phase ends

def test_phase_ends_are_falling_edges_at_ninety_percent(tmp_path):
    columns = settle_columns(20e-9, vdd=1.08)
    table = {name: np.asarray(value) for name, value in columns.items()} | {"name": "t"}
    ends = measure.phase_ends(table, "p1")
    assert np.allclose(ends, (np.arange(8) + P1_END) * 20e-9, rtol=0, atol=1e-14)
    starts = measure.phase_starts(table, "p2")
    assert np.allclose(starts, (np.arange(8) + P2_RISE) * 20e-9, rtol=0, atol=1e-14)


def test_phase_end_uses_the_supply_at_that_moment():
    time = np.array([0.0, 1.0, 2.0])
    table = {"time": time, "p1": np.array([1.2, 1.2, 0.0]), "vdd": np.array([1.0, 1.2, 1.6]), "name": "t"}
    # p1 - 0.9 vdd goes 0.12 -> -1.44 between t = 1 and 2
    assert measure.phase_ends(table, "p1") == pytest.approx([1 + 0.12 / 1.56])


@pytest.mark.parametrize("samples, expected", [
    ([0.0, -0.3, -0.6, 0.6], []),
    ([0.6, 0.0, -0.6], [1.0]),
    ([0.6, 0.0, 0.0, -0.6], [1.0]),
    ([0.6, 0.0, 0.6], []),
    ([0.6, 0.3, -0.3], [1.5]),
])
def test_crossing_at_exact_level(samples, expected):
    time = np.arange(len(samples), dtype=float)
    assert list(measure.crossings(time, np.array(samples), 0.0, rising=False)) == pytest.approx(expected)


# settle

def test_settle_figures(tmp_path):
    result, notes = measure.settle_figures(settle_folder(tmp_path))
    assert notes == []
    assert result["gain"] == pytest.approx(0.97, rel=1e-6)
    assert result["error_50_pct"] == pytest.approx(0.2, rel=1e-5)
    assert result["error_70_pct"] == pytest.approx(0.5, rel=1e-5)
    assert result["vod_ref_end"] == pytest.approx(0.876, rel=1e-7)
    assert result["vod_50_end"] == pytest.approx(0.8744, rel=1e-7)
    assert result["vod_70_end"] == pytest.approx(0.880, rel=1e-7)
    assert result["period_50_ns"] == pytest.approx(20, rel=1e-7)
    assert result["power_mw"] == pytest.approx(1.08, rel=1e-6)
    assert result["power_cycles"] == 4
    assert result["cm_error_mv"] == pytest.approx(1.0, rel=1e-6)
    assert result["return_steps"] == 8


def shape(position, start=0.1, end=0.876):
    """The synthetic integration curve of settle_columns at one position of the cycle."""
    return start + (end - start) * (1 - np.exp(-(position - P2_RISE) / 0.05)) / (1 - np.exp(-(P2_END - P2_RISE) / 0.05))


def test_settle_error_cancels_an_integrated_offset(tmp_path):
    # the 50 and 70 MS/s runs start 45 mV and -30 mV away, with the same increments as before
    fast = dict(vod_start=0.145, vod_end=0.145 + 0.776 - 0.0016)
    faster = dict(vod_start=0.07, vod_end=0.07 + 0.776 + 0.004)
    result, _ = measure.settle_figures(settle_folder(tmp_path, fast=fast, faster=faster))
    assert result["error_50_pct"] == pytest.approx(0.2, rel=1e-5)
    assert result["error_70_pct"] == pytest.approx(0.5, rel=1e-5)
    assert result["vod_50_start"] == pytest.approx(0.145, rel=1e-7)


def test_settle_window_error_is_worst_of_the_last_nanosecond(tmp_path):
    result, _ = measure.settle_figures(settle_folder(tmp_path))
    # the 50 MS/s curve is furthest from the reference's increment 1 ns before the phase end
    expected = 100 * (shape(P2_END - 0.05, end=0.8744) - 0.876) / 0.8
    assert expected < -0.2
    assert result["error_50_window_signed_pct"] == pytest.approx(expected, rel=1e-6)
    assert result["error_50_window_pct"] == pytest.approx(-expected, rel=1e-6)
    assert result["error_50_pct"] == pytest.approx(0.2, rel=1e-5)


def add_bumps(columns, period, bumps):
    """Triangular bumps on the differential output, (position in the step cycle, height in V)."""
    time, cycle, position = grid(8, period)
    for centre, height in bumps:
        weight = np.clip(1 - np.abs(position - centre) / 0.004, 0, None) * (cycle == 5)
        columns["outp"] = columns["outp"] + height * weight / 2
        columns["outn"] = columns["outn"] - height * weight / 2
    return columns


@pytest.mark.parametrize("bumps, centre, height", [
    (((0.91, -0.006), (0.93, 0.004)), 0.91, -0.006),
    (((0.91, 0.006), (0.93, -0.004)), 0.91, 0.006),
    (((0.91, -0.004), (0.93, 0.006)), 0.93, 0.006),
    (((0.91, 0.004), (0.93, -0.006)), 0.93, -0.006),
])
def test_settle_window_error_takes_signed_worst(tmp_path, bumps, centre, height):
    settle_folder(tmp_path)
    fast = {**SETTLE_50, "vod_end": 0.876}
    write_table(tmp_path / "settle_50.txt", add_bumps(settle_columns(**fast), 20e-9, bumps))
    result, _ = measure.settle_figures(tmp_path)
    expected = 100 * (shape(centre) - 0.876 + height) / 0.8
    assert result["error_50_window_signed_pct"] == pytest.approx(expected, rel=1e-6)
    assert result["error_50_pct"] == pytest.approx(0.0, abs=1e-9)


def test_settle_window_ignores_a_bump_before_the_last_nanosecond(tmp_path):
    settle_folder(tmp_path)
    fast = {**SETTLE_50, "vod_end": 0.876}
    write_table(tmp_path / "settle_50.txt", add_bumps(settle_columns(**fast), 20e-9, ((0.88, 0.05),)))
    result, _ = measure.settle_figures(tmp_path)
    assert result["error_50_window_signed_pct"] == pytest.approx(100 * (shape(0.90) - 0.876) / 0.8, abs=2e-5)


def test_settle_slew_time_to_ten_percent(tmp_path):
    result, notes = measure.settle_figures(settle_folder(tmp_path))
    # 0.7744 V of increment times the normalised curve reaches 0.776 - 0.08 V
    target = (0.776 - 0.08) / 0.7744 * (1 - np.exp(-(P2_END - P2_RISE) / 0.05))
    expected_ns = -0.05 * np.log(1 - target) * 20
    assert result["slew_ns"] == pytest.approx(expected_ns, rel=2e-3)
    assert 2.0 < expected_ns < 2.5
    assert notes == []


def test_settle_slew_counts_from_the_step_phase_start(tmp_path):
    # the same curve at 70 MS/s scales with the period, and an offset start changes nothing
    fast = dict(period=1e-6 / 70, vod_start=0.13, vod_end=0.13 + 0.7744)
    result, _ = measure.settle_figures(settle_folder(tmp_path, fast=fast))
    target = (0.776 - 0.08) / 0.7744 * (1 - np.exp(-(P2_END - P2_RISE) / 0.05))
    assert result["slew_ns"] == pytest.approx(-0.05 * np.log(1 - target) * 1e3 / 70, rel=2e-3)


def test_settle_slew_never_within_band_is_the_whole_phase(tmp_path):
    # a stage that integrates the wrong sign never comes within 10%
    result, notes = measure.settle_figures(settle_folder(tmp_path, fast=dict(vod_end=0.1 - 0.776)))
    assert result["slew_ns"] == pytest.approx((P2_END - P2_RISE) * 20, rel=1e-6)
    assert len(notes) == 1 and "whole phase" in notes[0]


def test_settle_slew_needs_the_p2_rise_after_the_step(tmp_path):
    settle_folder(tmp_path)
    columns = settle_columns(**SETTLE_50)
    time, cycle, position = grid(8, 20e-9)
    # p2 already high before the p1 end that samples the step
    early = (cycle == 5) & (position > 0.40) & (position < 0.52)
    columns["p2"] = np.where(early, columns["vdd"], columns["p2"])
    write_table(tmp_path / "settle_50.txt", columns)
    with pytest.raises(measure.MeasureError, match="settle_50.txt: 0 p2 rises"):
        measure.settle_figures(tmp_path)


def test_settle_gain_keeps_sign_of_inverting_stage(tmp_path):
    result, _ = measure.settle_figures(settle_folder(tmp_path, ref=dict(vod_end=0.1 - 0.8)))
    assert result["gain"] == pytest.approx(-1.0, rel=1e-6)


def test_settle_gain_divides_by_signed_step(tmp_path):
    negative = dict(vind_step=-0.8)
    result, _ = measure.settle_figures(settle_folder(tmp_path, ref=dict(vind_step=-0.8, vod_end=0.1 - 0.776),
                                                     fast=negative, faster=negative))
    assert result["gain"] == pytest.approx(0.97, rel=1e-6)


@pytest.mark.parametrize("offsets, worst", [
    ({(3, "p1"): 0.007, (6, "p2"): -0.004}, 7.0),
    ({(3, "p1"): 0.004, (6, "p2"): -0.007}, -7.0),
    ({(3, "p2"): -0.007, (6, "p1"): 0.004}, -7.0),
    ({(3, "p2"): -0.004, (6, "p1"): 0.007}, 7.0),
])
def test_settle_cm_error_takes_signed_worst(tmp_path, offsets, worst):
    result, _ = measure.settle_figures(settle_folder(tmp_path, fast=dict(cm_offsets=offsets, vdd=1.08)))
    assert result["cm_error_mv"] == pytest.approx(abs(worst), rel=1e-5)
    assert result["cm_worst_signed_mv"] == pytest.approx(worst, rel=1e-5)


@pytest.mark.parametrize("fast, returns, worst", [
    ({(3, "p1"): 0.007}, {(9, "p1"): -0.012}, -12.0),
    ({(3, "p1"): 0.012}, {(9, "p1"): -0.007}, 12.0),
    ({(5, "p2"): -0.004}, {(5, "p2"): 0.006, (9, "p1"): 0.009}, 9.0),
    ({(5, "p2"): -0.009}, {(5, "p2"): 0.006, (9, "p1"): 0.004}, -9.0),
    ({(3, "p1"): 0.007}, {(9, "p1"): -0.012, (14, "p1"): 0.015}, 15.0),
])
def test_settle_cm_error_takes_the_worse_run(tmp_path, fast, returns, worst):
    result, _ = measure.settle_figures(settle_folder(tmp_path, fast=dict(cm_offsets=fast),
                                                     returns=dict(cm_offsets=returns)))
    assert result["cm_error_mv"] == pytest.approx(abs(worst), rel=1e-5)
    assert result["cm_worst_signed_mv"] == pytest.approx(worst, rel=1e-5)
    first = max(fast.values(), key=abs)
    assert result["cm_step_run_signed_mv"] == pytest.approx(1000 * first, rel=1e-5)
    assert result["cm_return_signed_mv"] == pytest.approx(1000 * max(returns.values(), key=abs), rel=1e-5)


@pytest.mark.parametrize("steps", [((2, 0.8), (4, 0.8)), ((2, -0.8), (4, -0.8)), ()])
def test_settle_return_run_needs_both_signs(tmp_path, steps):
    settle_folder(tmp_path, returns=dict(steps=steps))
    with pytest.raises(measure.MeasureError, match="settle_return.txt: the sampled steps must take both signs"):
        measure.settle_figures(tmp_path)


@pytest.mark.parametrize("steps", [RETURN_STEPS[:4], ((2, 0.8), (4, -0.8), (6, 0.8), (8, -0.8))])
def test_settle_return_run_needs_consecutive_steps(tmp_path, steps):
    settle_folder(tmp_path, returns=dict(steps=steps))
    with pytest.raises(measure.MeasureError, match="settle_return.txt: no two sampled steps at consecutive p1 ends"):
        measure.settle_figures(tmp_path)


def test_settle_return_run_must_reach_the_phase_end_after_the_return(tmp_path):
    settle_folder(tmp_path)
    write_table_before(tmp_path / "settle_return.txt", return_columns(), 14.3 * 20e-9)
    with pytest.raises(measure.MeasureError, match="settle_return.txt: no p1 end after the last step's p2 end"):
        measure.settle_figures(tmp_path)


def test_settle_missing_return_run(tmp_path):
    (settle_folder(tmp_path) / "settle_return.txt").unlink()
    result = run_cli("settle", "--dir", tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert "settle_return.txt: file not found" in result.stderr


@pytest.mark.parametrize("fast_end, reference_end, expected", [(0.0042, 0.0015, 2.7), (0.0015, 0.0042, -2.7)])
def test_settle_cm_step_against_the_reference_phase_end(tmp_path, fast_end, reference_end, expected):
    # other phase ends of both runs sit elsewhere, and the reference's period is twice the fast one's
    fast = {(5, "p2"): fast_end, (5, "p1"): 0.006, (6, "p1"): -0.004}
    reference = {(5, "p2"): reference_end, (5, "p1"): -0.003, (4, "p2"): 0.009, (6, "p1"): 0.011}
    result, _ = measure.settle_figures(settle_folder(tmp_path, ref=dict(cm_offsets=reference),
                                                     fast=dict(cm_offsets=fast)))
    assert result["cm_step_signed_mv"] == pytest.approx(expected, rel=1e-6)
    assert result["cm_step_mv"] == pytest.approx(abs(expected), rel=1e-6)


def test_settle_node_steps_between_the_sampling_phase_ends(tmp_path):
    result, _ = measure.settle_figures(settle_folder(tmp_path))
    assert result["vbc_before_v"] == pytest.approx(0.7431, rel=1e-9)
    assert result["vbc_after_v"] == pytest.approx(0.7409, rel=1e-9)
    assert result["vbc_step_signed_mv"] == pytest.approx(-2.2, rel=1e-6)
    assert result["vbc_step_mv"] == pytest.approx(2.2, rel=1e-6)
    assert result["source_p_step_signed_mv"] == pytest.approx(1.5, rel=1e-6)
    assert result["source_p_step_mv"] == pytest.approx(1.5, rel=1e-6)
    assert result["source_p_before_v"] == pytest.approx(0.412, rel=1e-9)
    assert result["source_n_step_signed_mv"] == pytest.approx(-1.2, rel=1e-6)
    assert result["source_n_after_v"] == pytest.approx(0.6808, rel=1e-9)


def test_settle_vbc_step_rising(tmp_path):
    levels = {**NODE_LEVELS, "vbc": {**NODE_LEVELS["vbc"], (4, "p1"): 0.7409, (6, "p1"): 0.7431}}
    result, _ = measure.settle_figures(settle_folder(tmp_path, fast=dict(node_levels=levels)))
    assert result["vbc_step_signed_mv"] == pytest.approx(2.2, rel=1e-6)
    assert result["vbc_step_mv"] == pytest.approx(2.2, rel=1e-6)


@pytest.mark.parametrize("column", measure.STEP_NODES)
def test_settle_cli_without_a_node_column(tmp_path, column):
    settle_folder(tmp_path)
    columns = settle_columns(**SETTLE_50)
    del columns[column]
    write_table(tmp_path / "settle_50.txt", columns)
    result = run_cli("settle", "--dir", tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert f"settle_50.txt: no column '{column}'" in result.stderr


def test_settle_cli_run_ends_before_the_next_sampling_phase_end(tmp_path):
    settle_folder(tmp_path)
    columns = settle_columns(**SETTLE_50)
    keep = columns["time"] < 6.3 * 20e-9
    write_table(tmp_path / "settle_50.txt", {name: value[keep] for name, value in columns.items()})
    result = run_cli("settle", "--dir", tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert "settle_50.txt: no p1 end after the step's p2 end at 119 ns" in result.stderr


def test_settle_power_with_one_whole_cycle(tmp_path):
    result, _ = measure.settle_figures(settle_folder(tmp_path, fast=dict(step_cycles=(2,), base_current=0.5e-3)))
    assert result["power_cycles"] == 1
    assert result["power_mw"] == pytest.approx(0.6, rel=1e-6)


def test_settle_power_needs_a_whole_cycle(tmp_path):
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        measure.settle_figures(settle_folder(tmp_path, fast=dict(step_cycles=(1,))))


def test_settle_no_step(tmp_path):
    with pytest.raises(measure.MeasureError, match="settle_70.txt: 0 p1 ends"):
        measure.settle_figures(settle_folder(tmp_path, faster=dict(vind_step=0.3)))


def test_settle_two_steps(tmp_path):
    with pytest.raises(measure.MeasureError, match="settle_ref.txt: 2 p1 ends"):
        measure.settle_figures(settle_folder(tmp_path, ref=dict(step_cycles=(5, 6))))


def test_settle_no_p2_end_after_step(tmp_path):
    settle_folder(tmp_path)
    write_table_before(tmp_path / "settle_50.txt", settle_columns(**SETTLE_50), 5.7 * 20e-9)
    with pytest.raises(measure.MeasureError, match="no p2 end after"):
        measure.settle_figures(tmp_path)


def test_settle_missing_file(tmp_path):
    (settle_folder(tmp_path) / "settle_70.txt").unlink()
    with pytest.raises(measure.MeasureError, match="settle_70.txt: file not found"):
        measure.settle_figures(tmp_path)


def test_settle_missing_column(tmp_path):
    settle_folder(tmp_path)
    columns = settle_columns(**SETTLE_50)
    del columns["ivdd"]
    write_table(tmp_path / "settle_50.txt", columns)
    with pytest.raises(measure.MeasureError, match="no column 'ivdd'"):
        measure.settle_figures(tmp_path)


def test_settle_cli(tmp_path):
    settle_folder(tmp_path)
    result = run_cli("settle", env_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain"] == pytest.approx(0.97, rel=1e-5)
    assert values["error_50_pct"] == pytest.approx(0.2, rel=1e-4)

    explicit = run_cli("settle", "--dir", tmp_path)
    assert explicit.returncode == 0 and explicit.stdout == result.stdout


def test_settle_cli_garbled_number(tmp_path):
    settle_folder(tmp_path)
    path = tmp_path / "settle_ref.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_cli("settle", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "settle_ref.txt line 101: not a number" in result.stderr


def test_cli_needs_a_folder():
    result = run_cli("settle")
    assert result.returncode != 0 and result.stdout == ""
    assert "no run folder" in result.stderr


# startup

STARTUP_PERIOD = 20e-9


def startup_columns(errors, cycles=40, vcmfb_values=None, high_start=False):
    """A supply ramp with the output common-mode error set at each phase end, in time order."""
    time, cycle, position = grid(cycles, STARTUP_PERIOD, extra=0.5)
    vdd = np.minimum(time / 100e-9, 1.0) * 1.2
    vcm = vdd / 2 + 0.010

    # error held near each phase end, 0.3 V in between
    error = np.full_like(time, 0.3)
    for index, value in enumerate(errors):
        number, centre = divmod(index, 2)
        centre = P1_END if centre == 0 else P2_END
        error[(cycle == number) & window(position, centre)] = value
    common = vcm + error

    vcmfb = np.full_like(time, 1.2 if high_start else 0.3)
    for number, value in enumerate(vcmfb_values or []):
        vcmfb[(cycle == number) & window(position, P2_END)] = value

    return {
        "time": time,
        "outp": common + 0.05,
        "outn": common - 0.05,
        "p1": vdd * np.interp(position, *P1_KNOTS),
        "p2": vdd * np.interp(position, *P2_KNOTS),
        "vdd": vdd,
        "vcm": vcm,
        "vcmfb": vcmfb,
    }


def settling_errors(first_inside, total, tail=(0.019, -0.019, 0.005)):
    values = [-0.5 + 0.02 * index for index in range(first_inside)]
    values += [tail[index % len(tail)] for index in range(total - first_inside)]
    return values


LOW_ERRORS = settling_errors(12, 81)
LOW_ERRORS[10] = 0.015
LOW_ERRORS[11] = 0.025
HIGH_ERRORS = settling_errors(7, 81)
VCMFB = [1.2 - 0.01 * number for number in range(1, 41)]


def startup_folder(folder, low=None, high=None, low_cycles=40):
    write_table(folder / "startup.txt", startup_columns(low or LOW_ERRORS, cycles=low_cycles, vcmfb_values=VCMFB))
    write_table(folder / "startup_high.txt", startup_columns(high or HIGH_ERRORS, high_start=True))
    return folder


def test_startup_cycles(tmp_path):
    result, notes = measure.startup_figures(startup_folder(tmp_path))
    assert notes == []
    # phase end 12 is the p1 end of the seventh cycle, after an excursion at end 11
    assert result["cycles"] == pytest.approx(6.45, rel=1e-5)
    assert result["cycles_vcmfb_high"] == pytest.approx(3.95, rel=1e-5)
    assert result["period_ns"] == pytest.approx(20, rel=1e-6)


def test_startup_vcmfb_per_cycle(tmp_path):
    result, _ = measure.startup_figures(startup_folder(tmp_path))
    assert result["vcmfb_c01"] == pytest.approx(1.19, rel=1e-6)
    assert result["vcmfb_c25"] == pytest.approx(0.95, rel=1e-6)
    assert "vcmfb_c26" not in result


def test_startup_vcmfb_short_run(tmp_path):
    errors = settling_errors(4, 25)
    result, _ = measure.startup_figures(startup_folder(tmp_path, low=errors, low_cycles=12))
    assert result["cycles"] == pytest.approx(2.45, rel=1e-5)
    assert [name for name in result if name.startswith("vcmfb_")] == [f"vcmfb_c{n:02d}" for n in range(1, 13)]


def test_startup_never_settles(tmp_path):
    errors = list(LOW_ERRORS)
    errors[80] = -0.03
    startup_folder(tmp_path, low=errors)
    result = run_cli("startup", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cycles"] == 41
    assert values["cycles_vcmfb_high"] == pytest.approx(3.95, rel=1e-5)
    assert "startup.txt: output common mode outside" in result.stderr


def test_startup_band_is_against_vcm_column(tmp_path):
    # 15 mV from vcm is inside, 25 mV from vdd/2
    errors = settling_errors(3, 81, tail=(0.015,))
    result, _ = measure.startup_figures(startup_folder(tmp_path, low=errors))
    assert result["cycles"] == pytest.approx(1.95, rel=1e-5)


def test_startup_missing_file(tmp_path):
    (startup_folder(tmp_path) / "startup_high.txt").unlink()
    with pytest.raises(measure.MeasureError, match="startup_high.txt: file not found"):
        measure.startup_figures(tmp_path)


def test_startup_missing_column(tmp_path):
    startup_folder(tmp_path)
    columns = startup_columns(LOW_ERRORS)
    del columns["vcm"]
    write_table(tmp_path / "startup.txt", columns)
    with pytest.raises(measure.MeasureError, match="no column 'vcm'"):
        measure.startup_figures(tmp_path)


def test_startup_without_clock(tmp_path):
    startup_folder(tmp_path)
    columns = startup_columns(LOW_ERRORS)
    columns["p1"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "startup.txt", columns)
    result = run_cli("startup", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "rising edges of p1" in result.stderr


# loop: small nodal circuits

def solve(nodes, conductances=(), vccs=(), currents=(), voltages=()):
    """Modified nodal analysis at one frequency. Node 0 is ground.

    conductances: (a, b, y). vccs: (out_plus, out_minus, control_plus, control_minus, g), the
    ngspice G element. currents: (a, b, value), flowing from a through the source to b.
    voltages: (plus, minus, value). Returns node voltages and the source currents i(v).
    """
    size = nodes + len(voltages)
    matrix = np.zeros((size + 1, size + 1), dtype=complex)
    rhs = np.zeros(size + 1, dtype=complex)
    for a, b, y in conductances:
        matrix[a, a] += y
        matrix[b, b] += y
        matrix[a, b] -= y
        matrix[b, a] -= y
    for plus, minus, control_plus, control_minus, g in vccs:
        matrix[plus, control_plus] += g
        matrix[plus, control_minus] -= g
        matrix[minus, control_plus] -= g
        matrix[minus, control_minus] += g
    for a, b, value in currents:
        rhs[a] -= value
        rhs[b] += value
    for index, (plus, minus, value) in enumerate(voltages):
        row = nodes + 1 + index
        matrix[plus, row] += 1
        matrix[minus, row] -= 1
        matrix[row, plus] += 1
        matrix[row, minus] -= 1
        rhs[row] = value
    solution = np.linalg.solve(matrix[1:, 1:], rhs[1:])
    return np.concatenate([[0], solution[:nodes]]), solution[nodes:]


def parallel(r, c, omega):
    return (1 / r if r else 0) + 1j * omega * c


SINGLE = dict(gm=2e-3, ro=200e3, co=50e-15, rf=1e6, cf=300e-15, rin=0, cin=200e-15, cl=500e-15)
COMPARABLE = dict(gm=1e-3, ro=50e3, co=20e-15, rf=20e3, cf=100e-15, rin=20e3, cin=100e-15, cl=100e-15)


def single_ended(omega, values, probe=None, injected=None):
    """VCCS amplifier, feedback R||C from X to the input, load on X.

    Nodes: 1 input, 2 OTA output (driving side), 3 X (loading side). With probe = (vac, iac),
    the documented probe sits between nodes 2 and 3. Without it they are shorted, and
    injected replaces the controlled source by an independent current from node 2 to ground.
    """
    v = values
    conductances = [(2, 0, parallel(v["ro"], v["co"], omega)), (3, 1, parallel(v["rf"], v["cf"], omega)),
                    (1, 0, parallel(v["rin"], v["cin"], omega)), (3, 0, 1j * omega * v["cl"])]
    if probe is None:
        return solve(3, conductances, currents=[(2, 0, injected)], voltages=[(2, 3, 0)])
    vac, iac = probe
    return solve(3, conductances, vccs=[(2, 0, 1, 0, v["gm"])], currents=[(2, 0, iac)], voltages=[(2, 3, vac)])


def single_ended_tian(omega, values):
    node_1, current_1 = single_ended(omega, values, probe=(1, 0))
    node_2, current_2 = single_ended(omega, values, probe=(0, 1))
    return current_2[0], current_1[0], node_2[2], node_1[2], node_1


def single_ended_return_ratio(omega, values):
    node, _ = single_ended(omega, values, injected=1.0)
    return -values["gm"] * node[1]


FREQUENCIES = np.logspace(3, 10, 15)


@pytest.mark.parametrize("values", [SINGLE, COMPARABLE], ids=["light_load", "comparable_impedances"])
def test_tian_matches_return_ratio_single_ended(values):
    for omega in 2 * np.pi * FREQUENCIES:
        a, b, c, d, _ = single_ended_tian(omega, values)
        expected = single_ended_return_ratio(omega, values)
        assert measure.loop_gain(a, b, c, d) == pytest.approx(expected, rel=1e-9)


def test_single_voltage_injection_is_wrong_with_comparable_impedances():
    omega = 2 * np.pi * 1e3
    *_, node = single_ended_tian(omega, COMPARABLE)
    voltage_only = -node[2] / node[3]
    expected = single_ended_return_ratio(omega, COMPARABLE)
    assert abs(voltage_only / expected - 1) > 0.5
    assert measure.loop_gain(*single_ended_tian(omega, COMPARABLE)[:4]) == pytest.approx(expected, rel=1e-9)


def test_tian_rejects_swapped_runs():
    omega = 2 * np.pi * 1e6
    a, b, c, d, _ = single_ended_tian(omega, COMPARABLE)
    expected = single_ended_return_ratio(omega, COMPARABLE)
    assert abs(measure.loop_gain(b, a, d, c) / expected - 1) > 0.1


DIFFERENTIAL = dict(gm=1.5e-3, gcm=3e-3, ro=60e3, co=30e-15, rf=40e3, cf=300e-15, rin=30e3, cin=200e-15,
                    cl=400e-15, cdiff=150e-15, ccross=50e-15)


def differential(omega, values, probe=None, injected=None):
    """Fully differential OTA with its own common-mode loop, probed at both outputs.

    Nodes: 1 inp, 2 inn, 3 OTA outp, 4 OTA outn, 5 XP, 6 XN.
    """
    v = values
    conductances = []
    for output, x, node_in in ((3, 5, 1), (4, 6, 2)):
        conductances += [(output, 0, parallel(v["ro"], v["co"], omega)), (x, node_in, parallel(v["rf"], v["cf"], omega)),
                         (node_in, 0, parallel(v["rin"], v["cin"], omega)), (x, 0, 1j * omega * v["cl"])]
    conductances += [(5, 6, 1j * omega * v["cdiff"]), (1, 2, 1j * omega * v["ccross"])]
    common_mode = [(output, 0, control, 0, v["gcm"] / 2) for output in (3, 4) for control in (3, 4)]
    if probe is None:
        return solve(6, conductances, vccs=common_mode, currents=[(3, 0, injected), (4, 0, -injected)],
                     voltages=[(3, 5, 0), (4, 6, 0)])
    vac, iac = probe
    amplifier = [(3, 0, 1, 2, v["gm"]), (4, 0, 2, 1, v["gm"])]
    return solve(6, conductances, vccs=amplifier + common_mode, currents=[(3, 0, iac), (4, 0, -iac)],
                 voltages=[(3, 5, vac), (4, 6, -vac)])


def test_tian_matches_return_ratio_differential():
    for omega in 2 * np.pi * FREQUENCIES:
        node_1, current_1 = differential(omega, DIFFERENTIAL, probe=(1, 0))
        node_2, current_2 = differential(omega, DIFFERENTIAL, probe=(0, 1))
        a = (current_2[0] - current_2[1]) / 2
        b = (current_1[0] - current_1[1]) / 2
        c = (node_2[3] - node_2[4]) / 2
        d = (node_1[3] - node_1[4]) / 2

        node, _ = differential(omega, DIFFERENTIAL, injected=1.0)
        expected = -DIFFERENTIAL["gm"] * (node[1] - node[2])
        assert measure.loop_gain(a, b, c, d) == pytest.approx(expected, rel=1e-9)


# loop: margins

def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_pole_closed_form():
    dc_gain, first, second = 1000.0, 100e3, 150e6
    # |T| = 1 solves x^2 / (f1 f2)^2 + x (1/f1^2 + 1/f2^2) + 1 - A0^2 = 0 with x = f^2
    qa, qb, qc = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc_gain ** 2
    crossover = math.sqrt((-qb + math.sqrt(qb ** 2 - 4 * qa * qc)) / (2 * qa))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))

    frequency = np.logspace(3, 10, 351)
    result = measure.margins(frequency, two_pole(frequency, dc_gain, first, second))
    assert result["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert result["fc_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    assert result["t0_db"] == pytest.approx(60, abs=1e-3)
    assert result["gm_db"] is None
    assert 50 < margin < 70


def test_gain_margin_three_pole_closed_form():
    dc_gain, pole = 4.0, 10e6
    frequency = np.logspace(4, 10, 301)
    result = measure.margins(frequency, dc_gain / (1 + 1j * frequency / pole) ** 3)

    # phase -180 at sqrt(3) fp, where |T| = A0 / 8
    assert result["gm_db"] == pytest.approx(20 * math.log10(8 / dc_gain), abs=0.02)
    crossover = pole * math.sqrt(dc_gain ** (2 / 3) - 1)
    assert result["fc_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    assert result["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossover / pole)), abs=0.05)


def test_margins_error_when_gain_never_falls_through_one():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(measure.MeasureError, match="never falls through 1"):
        measure.margins(frequency, two_pole(frequency, 1000, 100e3, 150e6))


def abcd_for(gain):
    """A..D of the documented probe on a loop with a 1 Ohm driver and a 2 Ohm load.

    The driver is a Thevenin source -G v(X) behind 1 Ohm, so T = 2 G / 3.
    """
    g = 1.5 * np.asarray(gain)
    node = -1 / (g + 1.5)

    # run 1: v(OTAOUT) - v(X) = 1, the load takes v(X) / 2
    b, d = node / 2, node + 1

    # run 2: 1 A drawn from OTAOUT, OTAOUT and X at the same voltage
    a, c = node / 2, node
    return a, b, c, d


def loop_file(folder, frequency, gain):
    a, b, c, d = abcd_for(gain)
    columns = {"frequency": frequency}
    for name, value in zip("abcd", (a, b, c, d)):
        columns[f"{name}_re"] = value.real
        columns[f"{name}_im"] = value.imag
    write_table(folder / "loop.txt", columns)


def test_abcd_model_gives_back_the_loop_gain():
    gain = two_pole(np.logspace(3, 9, 7), 300, 1e5, 1e8)
    assert measure.loop_gain(*abcd_for(gain)) == pytest.approx(gain, rel=1e-12)


def test_loop_cli(tmp_path):
    frequency = np.logspace(3, 10, 351)
    loop_file(tmp_path, frequency, two_pole(frequency, 1000.0, 100e3, 150e6))
    result = run_cli("loop", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = measure.margins(frequency, two_pole(frequency, 1000.0, 100e3, 150e6))
    assert values["pm_deg"] == pytest.approx(expected["pm_deg"], abs=1e-3)
    assert values["fc_mhz"] == pytest.approx(expected["fc_mhz"], rel=1e-4)
    assert values["t0_db"] == pytest.approx(60, abs=1e-3)
    assert values["gm_db"] == 99
    assert "never reaches -180" in result.stderr


def test_loop_cli_gain_margin(tmp_path):
    frequency = np.logspace(4, 10, 301)
    loop_file(tmp_path, frequency, 4.0 / (1 + 1j * frequency / 10e6) ** 3)
    result = run_cli("loop", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gm_db"] == pytest.approx(6.02, abs=0.02)
    assert result.stderr == ""


def test_loop_cli_no_crossover(tmp_path):
    frequency = np.logspace(3, 6, 61)
    loop_file(tmp_path, frequency, two_pole(frequency, 1000.0, 100e3, 150e6))
    result = run_cli("loop", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "never falls through 1" in result.stderr


def loop_file_named(folder, name, frequency, gain):
    loop_file(folder, frequency, gain)
    (folder / "loop.txt").rename(folder / name)


def test_loop_cli_extra_table(tmp_path):
    frequency = np.logspace(3, 10, 351)
    main = two_pole(frequency, 1000.0, 100e3, 150e6)
    common = two_pole(frequency, 30.0, 1e6, 15e6)
    loop_file_named(tmp_path, "loop_cm.txt", frequency, common)
    loop_file(tmp_path, frequency, main)
    result = run_cli("loop", "--dir", tmp_path, "--extra", "cm=loop_cm.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected_main = measure.margins(frequency, main)
    expected_cm = measure.margins(frequency, common)
    assert values["pm_deg"] == pytest.approx(expected_main["pm_deg"], abs=1e-3)
    assert values["cm_pm_deg"] == pytest.approx(expected_cm["pm_deg"], abs=1e-3)
    assert values["cm_fc_mhz"] == pytest.approx(expected_cm["fc_mhz"], rel=1e-4)
    assert values["cm_t0_db"] == pytest.approx(20 * math.log10(30), abs=1e-3)
    assert values["cm_pm_deg"] != pytest.approx(values["pm_deg"], abs=1)


def test_loop_cli_extra_table_missing(tmp_path):
    frequency = np.logspace(3, 10, 351)
    loop_file(tmp_path, frequency, two_pole(frequency, 1000.0, 100e3, 150e6))
    result = run_cli("loop", "--dir", tmp_path, "--extra", "cm=loop_cm.txt")
    assert result.returncode != 0 and result.stdout == ""
    assert "loop_cm.txt" in result.stderr


@pytest.mark.parametrize("argument", ["cm", "=loop_cm.txt", "2cm=loop_cm.txt"])
def test_loop_cli_extra_garbled(tmp_path, argument):
    result = run_cli("loop", "--dir", tmp_path, "--extra", argument)
    assert result.returncode != 0 and result.stdout == ""
    assert "--extra takes NAME=FILE" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("loop_garbled", "line 4: not a number"),
    ("loop_complex", "no column 'a_re'"),
    ("loop_header_only", "too few"),
    ("loop_missing_column", "no column 'd_im'"),
])
def test_loop_cli_bad_files(case, message):
    result = run_cli("loop", "--dir", CASES / case)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr, result.stderr


# ngspice itself

WRITE_ABCD = """\
let a_re = real(a)
let a_im = imag(a)
let b_re = real(b)
let b_im = imag(b)
let c_re = real(c)
let c_im = imag(c)
let d_re = real(d)
let d_im = imag(d)
wrdata loop.txt a_re a_im b_re b_im c_re c_im d_re d_im
"""

SINGLE_DECK = """\
tian probe on a vccs amplifier
.param vac=1 iac=0
gamp otaout 0 in 0 1m
ro otaout 0 50k
co otaout 0 20f
vprobe otaout x dc 0 ac {vac}
iprobe otaout 0 dc 0 ac {iac}
rf x in 20k
cf x in 100f
rin in 0 20k
cin in 0 100f
cl x 0 100f
.control
set wr_singlescale
set wr_vecnames
ac dec 5 1k 10g
alterparam vac=0
alterparam iac=1
reset
ac dec 5 1k 10g
let a = ac2.i(vprobe)
let b = ac1.i(vprobe)
let c = ac2.v(otaout)
let d = ac1.v(otaout)
""" + WRITE_ABCD + """\
tran 1n 10n
let vind = v(in)
let outp = v(x)
wrdata tran.txt vind outp
.endc
.end
"""

DIFFERENTIAL_DECK = """\
tian probe on a fully differential vccs amplifier
.param vac=1 iac=0
gamp_p otaoutp 0 inp inn 1.5m
gamp_n otaoutn 0 inn inp 1.5m
gcm_pp otaoutp 0 otaoutp 0 1.5m
gcm_pn otaoutp 0 otaoutn 0 1.5m
gcm_np otaoutn 0 otaoutp 0 1.5m
gcm_nn otaoutn 0 otaoutn 0 1.5m
ro_p otaoutp 0 60k
ro_n otaoutn 0 60k
co_p otaoutp 0 30f
co_n otaoutn 0 30f
vprobe_p otaoutp xp dc 0 ac {vac}
iprobe_p otaoutp 0 dc 0 ac {iac}
vprobe_n otaoutn xn dc 0 ac {-vac}
iprobe_n otaoutn 0 dc 0 ac {-iac}
rf_p xp inp 40k
rf_n xn inn 40k
cf_p xp inp 300f
cf_n xn inn 300f
rin_p inp 0 30k
rin_n inn 0 30k
cin_p inp 0 200f
cin_n inn 0 200f
cl_p xp 0 400f
cl_n xn 0 400f
cdiff xp xn 150f
ccross inp inn 50f
.control
set wr_singlescale
set wr_vecnames
ac dec 5 1k 10g
alterparam vac=0
alterparam iac=1
reset
ac dec 5 1k 10g
let a = (ac2.i(vprobe_p) - ac2.i(vprobe_n)) / 2
let b = (ac1.i(vprobe_p) - ac1.i(vprobe_n)) / 2
let c = (ac2.v(otaoutp) - ac2.v(otaoutn)) / 2
let d = (ac1.v(otaoutp) - ac1.v(otaoutn)) / 2
""" + WRITE_ABCD + """\
.endc
.end
"""


def run_ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    table = measure.read_table(folder / "loop.txt", "frequency", measure.LOOP_COLUMNS)
    assert table["frequency"].size == 36
    return table, measure.loop_gain(*(table[f"{x}_re"] + 1j * table[f"{x}_im"] for x in "abcd"))


def test_ngspice_single_ended_probe_and_wrdata(tmp_path):
    table, gain = run_ngspice(tmp_path, SINGLE_DECK)
    expected = [single_ended_return_ratio(2 * np.pi * f, COMPARABLE) for f in table["frequency"]]
    assert gain == pytest.approx(np.array(expected), rel=1e-6)

    transient = measure.read_table(tmp_path / "tran.txt", "time", ["vind", "outp"])
    assert transient["time"][0] == 0 and transient["time"][-1] == pytest.approx(10e-9)


def test_ngspice_differential_probe(tmp_path):
    table, gain = run_ngspice(tmp_path, DIFFERENTIAL_DECK)
    expected = []
    for frequency in table["frequency"]:
        node, _ = differential(2 * np.pi * frequency, DIFFERENTIAL, injected=1.0)
        expected.append(-DIFFERENTIAL["gm"] * (node[1] - node[2]))
    assert gain == pytest.approx(np.array(expected), rel=1e-6)
