#!/usr/bin/env python3
"""Model bench: the stage model's parameters from block runs, then the model against the transistor step."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from command_bench import ROOT, BenchError, error_lines, include, ngspice, signoff_netlist

# every cell that the two decks instantiate
CELLS = ("tusvin_ota", "tusvin_cmfb", "tusvin_bias", "tusvin_clkgen", "tusvin_tgate")

# clock source of held_phase.inc and step_stage.inc: 100 ps edges from 0, so the 50% points
# are 50 ps into each edge
PERIOD = 20e-9
CLOCK_EDGE = 50e-12

# step of step_stage.inc at 50 MS/s: 0.8 V from tstep - per/4 to tstep + 3 per/4, tstep = 3 per
STEP_V = 0.8
STEP_ON = 3 * PERIOD - PERIOD / 4
STEP_OFF = 3 * PERIOD + 3 * PERIOD / 4
STEP_STOP = 81e-9

# slew run of model_blocks.inc: references stepped at 3 ns, back 25 ns after the top
SLEW_AT = 3e-9
SLEW_WIDTH = 25e-9
SLEW_EDGE = 50e-12
# the slope is taken between these shares of each transition, after the switch-edge kick
SLEW_FROM = 0.2
SLEW_TO = 0.5

# Slow error below which the held step counts as settled, half the model row's 2 mV. What is
# left below it shows in model.error_mv, which that row judges. A twentieth of the row stopped
# the bench on the cascodes_minimum_length fault at ff_cold, whose error grew from 0.11 to 0.60 mV.
SLOW_FLOOR = 1e-3

# Cs and Cf, in the stage's capacitor cell that held_phase.inc instantiates
STAGE = ROOT / "spice" / "stage.spice"
CAPACITOR_CELL = "tusvin_stage_caps"
CS_INSTANCE = "xcsp"
CF_INSTANCE = "xcfp"

# output levels of the gain sweep, in model_blocks.inc
GAIN_GRID = 0.1
# GAIN_VID_1 to GAIN_VID_12 of the model
MODEL_TABLE_SIZE = 12
# model and transistor phase ends must pair up within this
END_MATCH = 0.2e-9


class ModelError(BenchError):
    pass


# A gain-sweep point whose operating point fails is taken again from a fresh netlist
# (gain_retry in the log). These are the only errors that such a point may leave.
RETRY_ERRORS = (
    r"Transient op failed",
    r"The operating point could not be simulated successfully",
    r'RHS "\(i\(vc1p\) - i\(vc1n\)\) / 2 \* 1e6" invalid',
)


def sweep_errors(log):
    """Error lines of a log that the gain sweep's retries do not account for."""
    errors = error_lines(log)
    retries = len(re.findall(r"(?m)^\s*gain_retry\s*=", log))
    failed = sum("operating point could not be simulated" in line for line in errors)
    if failed > retries:
        return errors
    return [line for line in errors if not any(re.search(pattern, line) for pattern in RETRY_ERRORS)]


def run_ngspice(folder, name, text, retries=False):
    code, log = ngspice(folder, name, text)
    errors = sweep_errors(log) if retries else error_lines(log)
    if code or errors:
        raise ModelError(f"ngspice failed on {name}.sp, see {name}.log:\n{log[-2000:]}")
    return log


# block figures

def echoed(log, name):
    """Every `name = numbers...` line of an ngspice log, as lists of floats."""
    rows = []
    for line in log.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(.*)$", line)
        if not match:
            continue
        try:
            rows.append([float(field) for field in match.group(1).split()])
        except ValueError:
            raise ModelError(f"unreadable line in the log: {line.strip()!r}") from None
    return rows


def capacitor_ratio(netlist, numerator, denominator):
    """Ratio of two cap_cmim instances' plate areas, w times l, in a SPICE netlist."""
    areas = {}
    for name in (numerator, denominator):
        lines = [line for line in netlist.splitlines() if line.split() and line.split()[0].lower() == name]
        if len(lines) != 1:
            raise ModelError(f"{len(lines)} instances named {name} in the stage netlist")
        sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.]+)u\b", lines[0], re.I))
        if set(k.lower() for k in sizes) != {"w", "l"}:
            raise ModelError(f"no w and l in micrometres on {lines[0].strip()!r}")
        sizes = {k.lower(): float(v) for k, v in sizes.items()}
        areas[name] = sizes["w"] * sizes["l"]
    return areas[numerator] / areas[denominator]


def subcircuit(netlist, name):
    """Body of one .subckt definition of a SPICE netlist, between its .subckt and .ends lines."""
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(starts) != 1:
        raise ModelError(f"{len(starts)} definitions of subcircuit {name} in the stage netlist")
    end = next((k for k in range(starts[0] + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise ModelError(f"subcircuit {name} has no .ends")
    return "\n".join(lines[starts[0] + 1:end]) + "\n"


def stage_capacitor_ratio(stage=STAGE):
    """Cs over Cf from the stage netlist's capacitor cell."""
    cell = subcircuit(Path(stage).read_text(), CAPACITOR_CELL)
    return capacitor_ratio(cell, CS_INSTANCE, CF_INSTANCE)


def gain_table(points, grid=GAIN_GRID):
    """Gain curve as the OTA input that holds each output level of the sweep, less its offset.

    points are (vod, vid, ...) rows, the first at zero output. Returns the input at grid, 2 grid,
    ... up to the last level reached without a gap (at least STEP_V), the small-signal gain at
    the first level in dB, and the asymmetry of each negative level against its positive twin.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[0] < 2 or points.shape[1] < 2:
        raise ModelError(f"gain sweep gave no usable points, shape {points.shape}")
    vod, vid = points[:, 0], points[:, 1]
    if abs(vod[0]) > 1e-3:
        raise ModelError(f"first gain point is at {vod[0]:.4g} V, not at zero output")
    offset = vid[0]
    levels = {}
    for out, into in zip(vod[1:], vid[1:]):
        k = round(out / grid)
        if k == 0 or abs(out - k * grid) > 1e-3:
            raise ModelError(f"gain point at {out:.4g} V is off the {grid:g} V grid")
        levels[k] = into - offset
    table = []
    while len(table) + 1 in levels:
        table.append(levels[len(table) + 1])
    if len(table) * grid < STEP_V - 1e-9:
        raise ModelError(f"gain sweep reaches only {len(table) * grid:.3g} V, the step needs {STEP_V:g} V")
    table = np.array(table)
    if np.any(np.diff(np.concatenate([[0.0], table])) <= 0):
        raise ModelError("gain curve does not rise over the swept outputs")
    asymmetry = {}
    for k, into in levels.items():
        if k < 0 and -k in levels:
            asymmetry[f"gain_asymmetry_{-k * grid:.1f}_pct".replace(".", "p")] = 100 * (levels[-k] + into) / levels[-k]
    return table, {
        "gain_db": 20 * math.log10(grid / table[0]),
        "gain_vid_full_mv": 1e3 * float(np.interp(STEP_V, grid * np.arange(1, table.size + 1), table)),
        "offset_mv": 1e3 * offset,
        "swing_v": grid * table.size,
        **asymmetry,
    }


def input_for(v, curve, grid=GAIN_GRID):
    """OTA input that holds output v: the gain table's vid / v interpolated in its logarithm."""
    levels = grid * np.arange(1, len(curve) + 1)
    inverse_gain = np.log(np.asarray(curve) / levels)
    if abs(v) <= levels[0]:
        return v * math.exp(inverse_gain[0])
    return v * math.exp(float(np.interp(abs(v), levels, inverse_gain)))


def stage_target(start, sampled, curve, cs_over_cf, cp_over_cf, grid=GAIN_GRID):
    """Output where the integration phase ends up: v + vid(v) / beta = v0 + vid(v0)(1 + Cp/Cf) + (Cs/Cf) s.

    Solved by bisection within the gain table's swing, where the left side rises.
    """
    beta = 1 / (1 + cs_over_cf + cp_over_cf)
    right = start + input_for(start, curve, grid) * (1 + cp_over_cf) + cs_over_cf * sampled
    low, high = -grid * len(curve), grid * len(curve)
    left = lambda v: v + input_for(v, curve, grid) / beta
    if right <= left(low):
        return low
    if right >= left(high):
        return high
    for _ in range(100):
        middle = (low + high) / 2
        if left(middle) > right:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def clock_timing(table, period=PERIOD, edge=CLOCK_EDGE):
    """Sampling instant, integration start and end from the last whole cycle of p1e and p2e.

    Each is measured from the clock edge before it: the p1e fall through half the supply and the
    p2e rise through half the supply from the falling clock edge, the p2e fall through 90% of
    the supply (where the measurements take a phase end) from the rising one.
    """
    sample = measure.crossings(table["time"], table["p1"], table["vdd"] / 2, rising=False)
    start = measure.phase_starts(table, "p2")
    end = measure.phase_ends(table, "p2")
    if sample.size == 0 or start.size == 0 or end.size == 0:
        raise ModelError("clock table lacks a p1e fall, a p2e rise or a p2e end")

    def after(times, offset):
        # each time from the latest clock edge of its kind before it
        last = float(times[-1])
        cycles = math.floor((last - offset) / period)
        return last - (offset + cycles * period)

    falling = period / 2 + edge
    return {
        "t_sample_ns": 1e9 * after(sample, falling),
        "t_int_start_ns": 1e9 * after(start, falling),
        "t_int_end_ns": 1e9 * after(end, edge),
    }


def closed_loop_tau(frequency, loop):
    """Time constant of the closed loop T / (1 + T), from its -3 dB frequency against low frequency."""
    closed = np.abs(loop / (1 + loop))
    edge = closed[0] / math.sqrt(2)
    falls = np.nonzero((closed[:-1] >= edge) & (closed[1:] < edge))[0]
    if falls.size == 0:
        raise ModelError("closed loop never falls 3 dB within the sweep")
    k = falls[0]
    logf = np.log10(frequency)
    fraction = (closed[k] - edge) / (closed[k] - closed[k + 1])
    f3db = 10 ** (logf[k] + fraction * (logf[k + 1] - logf[k]))
    return 1 / (2 * math.pi * f3db), f3db


def transition_slope(time, signal, start, stop, share_from=SLEW_FROM, share_to=SLEW_TO):
    """Mean slope between two shares of the move from the level at start to the level at stop."""
    first = float(np.interp(start, time, signal))
    last = float(np.interp(stop, time, signal))
    swing = last - first
    if abs(swing) < 0.1:
        raise ModelError(f"transition from {start * 1e9:.3g} ns moves only {swing:.3g} V")
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], (signal[inside] - first) / swing
    times = []
    for share in (share_from, share_to):
        cross = measure.crossings(t, v, share, rising=True)
        if cross.size == 0:
            raise ModelError(f"transition from {start * 1e9:.3g} ns never reaches {100 * share:g}% of its move")
        times.append(float(cross[0]))
    if times[1] <= times[0]:
        raise ModelError("transition shares out of order")
    return abs(swing) * (share_to - share_from) / (times[1] - times[0])


def slew_rates(table):
    time, vod = table["time"], table["vod"]
    rise_start = SLEW_AT + SLEW_EDGE
    fall_start = SLEW_AT + SLEW_EDGE + SLEW_WIDTH
    rise = transition_slope(time, vod, rise_start - 0.1e-9, fall_start - 0.1e-9)
    fall = transition_slope(time, vod, fall_start, float(time[-1]))
    return rise, fall


def step_start(vt, slew, tau):
    """End of slewing and the error left there, for a step from zero output toward vt."""
    linear = slew * tau
    if abs(vt) <= linear:
        return 0.0, vt
    return (abs(vt) - linear) / slew, math.copysign(linear, vt)


def slow_term(table, vt, slew, tau, length):
    """Share and time constant of the slow term, from the held-phase step of the slow run.

    The output's error against vt in that step is taken one integration phase (length) after
    the reference step, and again 1 ns before the step ends. SLOW_SHARE makes the model's output
    at the first equal that of the held step, and the slow term decays from the first to the
    second with SLOW_TAU. The error may rise for a while between the two, as the common mode
    overshoots, so only the two ends are used. An error that changes sign between the two
    (the output overshoots, then returns) is taken as a slow term that decays to the size of the
    second. Where both errors stay within SLOW_FLOOR the stage has no slow term, and the share
    is zero. Where the stage's fast part settles sooner than the model's single pole, the part
    left for the slow term at the first can come out smaller than the error at the second,
    although the error itself decays. The slow term then takes its time constant from the two
    errors themselves, so it hardly decays within a phase. An error that grows from the first to
    the second fails.
    """
    time, vod = table["time"], table["vod"]
    start = SLEW_AT + SLEW_EDGE / 2
    late = SLEW_AT + SLEW_WIDTH - 1e-9
    if late < start + 2 * length:
        raise ModelError("held step is shorter than two integration phases")
    before = float(np.interp(start - 0.1e-9, time, vod))
    moved = float(np.interp(late, time, vod)) - before
    if abs(moved) < 0.1:
        raise ModelError(f"held step moves the output by only {moved:.3g} V")
    sign = math.copysign(1.0, moved)
    first = vt - sign * (float(np.interp(start + length, time, vod)) - before)
    second = vt - sign * (float(np.interp(late, time, vod)) - before)

    slewing, error = step_start(vt, slew, tau)
    if length <= slewing:
        raise ModelError(f"the model still slews {slewing * 1e9:.3g} ns into a {length * 1e9:.3g} ns phase")
    fast = error * math.exp(-(length - slewing) / tau)
    slow_first = first - fast
    if abs(slow_first) < SLOW_FLOOR and abs(second) < SLOW_FLOOR:
        return 0.0, tau, first, second
    if second != 0 and abs(second) < abs(slow_first):
        slow_tau = (late - start - length) / math.log(abs(slow_first / second))
    elif second != 0 and abs(second) < abs(first) and first * second > 0:
        slow_tau = (late - start - length) / math.log(abs(first / second))
    else:
        raise ModelError(f"held step leaves no decaying slow error ({1e3 * slow_first:.3g} mV, "
                         f"then {1e3 * second:.3g} mV at its end)")
    decay = math.exp(-(length - slewing) / slow_tau)
    share = (first / error - math.exp(-(length - slewing) / tau)) / (decay - math.exp(-(length - slewing) / tau))
    return share, slow_tau, first, second


# model

def parse_model_output(text):
    """Lines `end T_NS VOD` and `sample T_NS VOD` of the model's step top, ending with `done`."""
    ends, samples, done = [], [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "done" and len(fields) == 1:
            done = True
        elif fields[0] in ("end", "sample") and len(fields) == 3:
            try:
                row = (float(fields[1]) * 1e-9, float(fields[2]))
            except ValueError:
                raise ModelError(f"unreadable model line {line.strip()!r}") from None
            if not all(math.isfinite(x) for x in row):
                raise ModelError(f"model line is not finite: {line.strip()!r}")
            (ends if fields[0] == "end" else samples).append(row)
        else:
            raise ModelError(f"unexpected model line {line.strip()!r}")
    if not done:
        raise ModelError("model output has no 'done' line")
    return np.array(ends).reshape(-1, 2), np.array(samples).reshape(-1, 2)


def run_model(folder, parameters):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    top = "tusvin_stage_step"
    binary = folder / "model_step.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    for name, value in parameters.items():
        command.append(f"-P{top}.{name}={value:.9g}")
    command += [str(ROOT / "model" / "tusvin_stage.sv"), str(ROOT / "model" / "tusvin_stage_step.sv")]
    (folder / "model_step.cmd").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / "model_step.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ModelError(f"vvp failed, see model_step.log:\n{result.stdout[-1000:]}{result.stderr}")
    return parse_model_output(result.stdout)


def compare_ends(transistor, model, step):
    """Largest difference of the differential output at the phase ends after the step, in V.

    transistor and model are (time, vod) rows of integration-phase ends. Ends are paired in
    order from the first after the step; each pair must lie within END_MATCH in time.
    """
    ours = transistor[transistor[:, 0] > step]
    theirs = model[model[:, 0] > step]
    if ours.shape[0] == 0:
        raise ModelError("no transistor phase end after the step")
    if theirs.shape[0] < ours.shape[0]:
        raise ModelError(f"{ours.shape[0]} transistor phase ends after the step, the model has {theirs.shape[0]}")
    theirs = theirs[:ours.shape[0]]
    apart = np.abs(ours[:, 0] - theirs[:, 0])
    if np.any(apart > END_MATCH):
        raise ModelError(f"model phase ends lie up to {apart.max() * 1e9:.3g} ns from the transistors'")
    difference = theirs[:, 1] - ours[:, 1]
    worst = int(np.argmax(np.abs(difference)))
    return float(difference[worst]), ours, theirs


# bench

def block_parameters(folder, header, cells):
    text = "\n".join([
        "Tusvin model parameters from block runs, integration phase held",
        f".include {header}", f".include {cells}", ".param held=2",
        include("held_phase.inc"), include("model_blocks.inc"), ".end"]) + "\n"
    log = run_ngspice(folder, "model_blocks", text, retries=True)

    figures = {}
    beta = echoed(log, "model_beta")
    if len(beta) != 1 or len(beta[0]) != 1:
        raise ModelError("no feedback factor in model_blocks.log")
    figures["beta"] = beta[0][0]

    points = echoed(log, "gain_point")
    for vod, vid, loop, *_ in points[1:]:
        if abs(loop) > 0.1:
            raise ModelError(f"C1 loop still carries {loop:.3g} uA at {vod:.3g} V")
    curve, gain = gain_table([row[:2] for row in points])
    figures.update(gain)
    stops = echoed(log, "gain_stop")
    if stops:
        figures["gain_stop_v"] = stops[0][0]

    clock = measure.read_table(folder / "model_clock.txt", "time", ("p1", "p2", "vdd"))
    clock["name"] = "model_clock.txt"
    figures.update(clock_timing(clock))

    table = measure.read_table(folder / "model_loop_full.txt", "frequency", measure.LOOP_COLUMNS)
    a, b, c, d = (table[f"{x}_re"] + 1j * table[f"{x}_im"] for x in "abcd")
    tau, f3db = closed_loop_tau(table["frequency"], measure.loop_gain(a, b, c, d))
    figures["tau_ns"] = 1e9 * tau
    figures["closed_loop_mhz"] = f3db / 1e6

    slew = measure.read_table(folder / "model_slew.txt", "time", ("vod", "cm", "p2", "vdd"))
    if np.any(slew["p2"] < 0.9 * slew["vdd"]):
        raise ModelError("integration phase not held through the slew run")
    rise, fall = slew_rates(slew)
    figures["slew_rise_v_per_us"] = rise / 1e6
    figures["slew_fall_v_per_us"] = fall / 1e6
    figures["slew_v_per_us"] = (rise + fall) / 2e6
    return figures, curve, slew


def transistor_step(folder, header, cells):
    text = "\n".join([
        "Tusvin stage step at 50 MS/s for the model bench",
        f".include {header}", f".include {cells}",
        include("step_stage.inc"), include("model_step.inc"), ".end"]) + "\n"
    run_ngspice(folder, "model_step", text)
    table = measure.read_table(folder / "model_step.txt", "time", measure.SETTLE_COLUMNS)
    table["name"] = "model_step.txt"
    step, _ = measure.step_phase(table)
    ends = measure.phase_ends(table, "p2")
    return step, np.stack([ends, measure.vod_at(table, ends)], axis=1)


def model_parameters(figures, curve, vdd):
    if len(curve) > MODEL_TABLE_SIZE:
        raise ModelError(f"gain curve has {len(curve)} levels, the model takes {MODEL_TABLE_SIZE}")
    return {
        **{f"GAIN_VID_{k}": value for k, value in enumerate(curve, start=1)},
        "VCM_V": vdd / 2,
        "CS_OVER_CF": figures["cs_over_cf"],
        "CP_OVER_CF": figures["cp_over_cf"],
        "GAIN_GRID_V": GAIN_GRID,
        "TAU_NS": figures["tau_ns"],
        "SLEW_V_PER_US": figures["slew_v_per_us"],
        "SLOW_SHARE": figures["slow_share"],
        "SLOW_TAU_NS": figures["slow_tau_ns"],
        "T_SAMPLE_NS": figures["t_sample_ns"],
        "T_INT_START_NS": figures["t_int_start_ns"],
        "T_INT_END_NS": figures["t_int_end_ns"],
        "PERIOD_NS": PERIOD * 1e9,
        "CLK_EDGE_NS": CLOCK_EDGE * 1e9,
        "STEP_V": STEP_V,
        "STEP_ON_NS": STEP_ON * 1e9,
        "STEP_OFF_NS": STEP_OFF * 1e9,
        "STOP_NS": STEP_STOP * 1e9,
    }


def run(folder):
    header, netlist, _ = signoff_netlist(CELLS)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_VDD is not set to a number") from None

    # The block runs and the transistor step read nothing of each other, but they run one after
    # the other. Side by side (08b521e) the step ran to its end where the block runs had already
    # stopped the bench, which took the tail_bias_halved_slew fault from 44-61 s to 263-290 s a
    # corner, and with the extra processes the faults took 850 s in CI (36m22s in all).
    figures, curve, held = block_parameters(folder, header, netlist)
    figures["cs_over_cf"] = stage_capacitor_ratio()
    figures["cp_over_cf"] = 1 / figures["beta"] - 1 - figures["cs_over_cf"]
    if figures["cp_over_cf"] < 0:
        raise ModelError(f"feedback factor {figures['beta']:.4g} leaves a negative summing-node capacitance")

    # slow term from the held step, which moves the references by the step's size
    length = PERIOD / 2 + 1e-9 * (figures["t_int_end_ns"] - figures["t_int_start_ns"])
    target = stage_target(0.0, STEP_V, curve, figures["cs_over_cf"], figures["cp_over_cf"])
    share, slow_tau, first, second = slow_term(held, target, 1e6 * figures["slew_v_per_us"],
                                               1e-9 * figures["tau_ns"], length)
    figures["step_target_v"] = target
    figures["slow_share"] = share
    figures["slow_tau_ns"] = 1e9 * slow_tau
    figures["held_error_mv"] = 1e3 * first
    figures["held_error_later_mv"] = 1e3 * second

    step, transistor = transistor_step(folder, header, netlist)
    model_ends, _ = run_model(folder, model_parameters(figures, curve, vdd))
    difference, ours, theirs = compare_ends(transistor, model_ends, step)
    figures["error_mv"] = 1e3 * abs(difference)
    figures["error_signed_mv"] = 1e3 * difference
    figures["step_end_vod_v"] = float(ours[0, 1])
    figures["model_end_vod_v"] = float(theirs[0, 1])
    figures["ends_compared"] = ours.shape[0]
    return figures


def main(argv):
    if argv:
        print("model.py: error: takes no arguments", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("model.py: error: SIGNOFF_DIR is not a run folder", file=sys.stderr)
        return 2
    try:
        figures = run(Path(folder))
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
