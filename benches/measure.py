#!/usr/bin/env python3
"""Figures of the settle, startup and loop benches, taken from the tables that their decks write.

Run as a signoff post script, `python3 benches/measure.py settle|startup|loop [--dir PATH]`.
It reads the deck's wrdata files from PATH (default $SIGNOFF_DIR) and prints `name = number`
lines. Anything it cannot measure stops it with a message on stderr and exit status 2, and
then it prints no figure at all.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

STEP_THRESHOLD = 0.4
SLEW_ERROR = 0.10
WINDOW = 1e-9
CM_BAND = 0.020
VCMFB_CYCLES = 25
GM_NOT_REACHED = 99.0

SETTLE_COLUMNS = ("vind", "outp", "outn", "p1", "p2", "ivdd", "vdd")
STEP_NODES = ("vbc", "source_p", "source_n")
STARTUP_COLUMNS = ("outp", "outn", "p1", "p2", "vdd", "vcm", "vcmfb")
LOOP_COLUMNS = ("a_re", "a_im", "b_re", "b_im", "c_re", "c_im", "d_re", "d_im")


class MeasureError(Exception):
    pass


# wrdata tables

def read_table(path, scale, columns):
    """Read one ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The file holds one header line of vector names, the scale (time or frequency) first,
    then one row of numbers per point. A complex vector would take two columns under one
    name, so the deck must write real and imaginary parts as vectors of their own.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file not found in {path.parent}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path.name}: empty file")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path.name}: header must start with '{scale}', found {lines[0].strip()!r}")
    wanted = (scale,) + tuple(columns)
    for name in wanted:
        count = names.count(name)
        if count == 0:
            raise MeasureError(f"{path.name}: no column '{name}' (header: {' '.join(names)})")
        if count > 1:
            raise MeasureError(f"{path.name}: column '{name}' appears {count} times")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, too few to measure")

    data = np.array(rows)
    table = {}
    for name in wanted:
        values = data[:, names.index(name)]
        bad = np.nonzero(~np.isfinite(values))[0]
        if bad.size:
            raise MeasureError(f"{path.name} line {bad[0] + 2}: column '{name}' is {values[bad[0]]}")
        table[name] = values
    if np.any(np.diff(table[scale]) < 0):
        raise MeasureError(f"{path.name}: {scale} column goes backwards")
    table["name"] = path.name
    return table


# edges and phase ends

def crossings(time, signal, level, rising):
    """Times where signal crosses level, linearly interpolated between samples.

    Samples exactly at the level are skipped when looking for a sign change, because at the
    start of a supply ramp every clock phase and vdd/2 are both exactly zero, and a phase
    leaving that point low is not an edge.
    """
    offset = signal - level
    nonzero = np.nonzero(offset)[0]
    before, after = nonzero[:-1], nonzero[1:]
    if rising:
        index = before[(offset[before] < 0) & (offset[after] > 0)]
    else:
        index = before[(offset[before] > 0) & (offset[after] < 0)]
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# A phase ends where its first switch begins to open. We take the outputs there, before the
# switch edges kick them, so the glitch that follows each edge does not enter the figures.
PHASE_END_LEVEL = 0.9


def phase_ends(table, phase):
    """Times where a clock phase falls through 90% of the supply at that moment."""
    return crossings(table["time"], table[phase], table["vdd"] * PHASE_END_LEVEL, rising=False)


def phase_starts(table, phase):
    return crossings(table["time"], table[phase], table["vdd"] / 2, rising=True)


def value_at(table, name, times):
    return np.interp(times, table["time"], table[name])


def vod_at(table, times):
    return value_at(table, "outp", times) - value_at(table, "outn", times)


def clock_period(table):
    rises = phase_starts(table, "p1")
    if rises.size < 2:
        raise MeasureError(f"{table['name']}: {rises.size} rising edges of p1, two or more needed for the period")
    return float(np.median(np.diff(rises)))


# settle

def step_phase(table):
    """The p1 end that samples the step, and the p2 end that closes its integration."""
    ends = phase_ends(table, "p1")
    inputs = value_at(table, "vind", ends)
    steps = ends[np.abs(inputs) > STEP_THRESHOLD]
    if steps.size != 1:
        raise MeasureError(f"{table['name']}: {steps.size} p1 ends with |vind| > {STEP_THRESHOLD} V, exactly one needed")
    step = float(steps[0])

    later = phase_ends(table, "p2")
    later = later[later > step]
    if later.size == 0:
        raise MeasureError(f"{table['name']}: no p2 end after the step's p1 end at {step * 1e9:.4g} ns")
    return step, float(later[0])


def step_response(table):
    step, end = step_phase(table)
    vind = float(value_at(table, "vind", step))
    start_vod = float(vod_at(table, step))
    end_vod = float(vod_at(table, end))
    return {"step": step, "end": end, "vind": vind, "start_vod": start_vod, "end_vod": end_vod,
            "increment": end_vod - start_vod}


def settling_error_pct(response, reference):
    """Error of the step's increment over its integration phase against the reference's.

    Both runs are taken as increments, so an offset that the stage integrated over the
    warm-up cycles cancels.
    """
    return 100 * abs(response["increment"] - reference["increment"]) / abs(response["vind"])


def error_trace(table, response, reference, start, stop):
    """Times in [start, stop] and the increment's error against the reference at each, in V."""
    time = table["time"]
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, vod_at(table, times) - response["start_vod"] - reference["increment"]


def window_error_pct(table, response, reference, window=WINDOW):
    """Worst error over the last window before the phase end, signed, in % of the step.

    A ringing tail that happens to cross zero at the sampling instant is not read as settled.
    """
    if response["end"] - window <= response["step"]:
        raise MeasureError(f"{table['name']}: integration phase shorter than the {window * 1e9:g} ns window")
    _, error = error_trace(table, response, reference, response["end"] - window, response["end"])
    worst = error[np.argmax(np.abs(error))]
    return 100 * float(worst) / abs(response["vind"])


def slew_time(table, response, reference, share=SLEW_ERROR):
    """Time from the integration phase's start to where the error stays within share of the step.

    The phase starts where p2 rises through half the supply after the step's p1 end. Returns
    the time and a note. An error still outside the band at the phase end gives the whole
    phase, and the note says so.
    """
    starts = phase_starts(table, "p2")
    starts = starts[(starts > response["step"]) & (starts < response["end"])]
    if starts.size != 1:
        raise MeasureError(f"{table['name']}: {starts.size} p2 rises between the step's p1 end and its p2 end, "
                           "exactly one needed")
    start = float(starts[0])
    times, error = error_trace(table, response, reference, start, response["end"])
    limit = share * abs(response["vind"])
    outside = np.nonzero(np.abs(error) > limit)[0]
    if outside.size == 0:
        return 0.0, None
    last = outside[-1]
    if last == times.size - 1:
        note = (f"{table['name']}: error still above {100 * share:g}% of the step at the phase end, "
                "so the slewing time is the whole phase")
        return float(response["end"] - start), note

    # linear between the last sample outside the band and the next one
    before, after = abs(error[last]), abs(error[last + 1])
    fraction = (before - limit) / (before - after)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start), None


def common_mode_at(table, times):
    return (value_at(table, "outp", times) + value_at(table, "outn", times)) / 2


def cm_error(table):
    """Worst output common mode against vdd/2 over every p1 end and p2 end, signed, in V."""
    ends = np.concatenate([phase_ends(table, "p1"), phase_ends(table, "p2")])
    if ends.size == 0:
        raise MeasureError(f"{table['name']}: no phase ends")
    error = common_mode_at(table, ends) - value_at(table, "vdd", ends) / 2
    return float(error[np.argmax(np.abs(error))])


def sampled_inputs(table):
    """Every p1 end, its sampled input, and whether that input is a step (more than STEP_THRESHOLD)."""
    ends = phase_ends(table, "p1")
    inputs = value_at(table, "vind", ends)
    return ends, inputs, np.abs(inputs) > STEP_THRESHOLD


def check_returns(table):
    """Stop unless the run samples steps of both signs, two of them at consecutive p1 ends, and
    reaches the p1 end after its last step's p2 end.

    Without both signs the output never comes back from full scale of each sign, without
    consecutive steps every step starts from a held output, and without the last p1 end the run
    stops before the phase end that follows a return.
    """
    ends, inputs, sampled = sampled_inputs(table)
    steps, inputs = ends[sampled], inputs[sampled]
    if not (np.any(inputs > 0) and np.any(inputs < 0)):
        raise MeasureError(f"{table['name']}: the sampled steps must take both signs, found "
                           f"{np.count_nonzero(inputs > 0)} positive and {np.count_nonzero(inputs < 0)} negative")
    if not np.any(sampled[:-1] & sampled[1:]):
        raise MeasureError(f"{table['name']}: no two sampled steps at consecutive p1 ends")
    later = phase_ends(table, "p2")
    later = later[later > steps[-1]]
    if later.size == 0 or not np.any(ends > later[0]):
        raise MeasureError(f"{table['name']}: no p1 end after the last step's p2 end, the run must reach it")
    return steps.size


def cm_step(table, response, reference, response_ref):
    """Common mode at the step's phase end against the reference's at its own step's phase end, in V.

    The stretched reference ends the same phase at the same output, so the offset that the CMFB
    keeps at full output cancels and the figure keeps what the step left unsettled.
    """
    return float(common_mode_at(table, response["end"]) - common_mode_at(reference, response_ref["end"]))


def sampling_ends_around_step(table, response):
    """The p1 end one cycle before the step's, and the first p1 end after the step's integration phase."""
    ends = phase_ends(table, "p1")
    before = ends[ends < response["step"]]
    after = ends[ends > response["end"]]
    if before.size == 0:
        raise MeasureError(f"{table['name']}: no p1 end before the step's at {response['step'] * 1e9:.4g} ns")
    if after.size == 0:
        raise MeasureError(f"{table['name']}: no p1 end after the step's p2 end at {response['end'] * 1e9:.4g} ns, "
                           "the run must reach the end of the next sampling phase")
    return float(before[-1]), float(after[0])


def node_steps(table, response):
    """Each of STEP_NODES at the two p1 ends around the step, and its change between them.

    vbc is read where C2 samples it, at p1 ends. From the step's p1 end to its phase end C2
    sits on vcmfb, so a vbc moved by the step reaches the common mode from the next phase 1 on.
    """
    before, after = sampling_ends_around_step(table, response)
    figures = {}
    for name in STEP_NODES:
        first, second = value_at(table, name, [before, after])
        figures[f"{name}_step_mv"] = 1000 * abs(float(second - first))
        figures[f"{name}_step_signed_mv"] = 1000 * float(second - first)
        figures[f"{name}_before_v"] = float(first)
        figures[f"{name}_after_v"] = float(second)
    return figures


def mean_power(table, step):
    """Mean supply power over the whole cycles from the second p1 rise to the step's p1 rise."""
    rises = phase_starts(table, "p1")
    rises = rises[rises < step]
    if rises.size < 3:
        raise MeasureError(f"{table['name']}: {max(rises.size - 2, 0)} whole cycles before the step "
                           "after the second p1 rise, one or more needed for the power")
    start, stop = float(rises[1]), float(rises[-1])

    time = table["time"]
    power = table["ivdd"] * table["vdd"]
    inside = (time > start) & (time < stop)
    window = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]])
    energy = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(window))
    return energy / (stop - start), rises.size - 2


def settle_figures(folder):
    folder = Path(folder)
    reference = read_table(folder / "settle_ref.txt", "time", SETTLE_COLUMNS)
    fast = read_table(folder / "settle_50.txt", "time", SETTLE_COLUMNS + STEP_NODES)
    faster = read_table(folder / "settle_70.txt", "time", SETTLE_COLUMNS)
    returns = read_table(folder / "settle_return.txt", "time", SETTLE_COLUMNS)

    response_ref = step_response(reference)
    response_50 = step_response(fast)
    response_70 = step_response(faster)
    gain = (response_ref["end_vod"] - response_ref["start_vod"]) / response_ref["vind"]
    cm_first = cm_error(fast)
    return_steps = check_returns(returns)
    cm_return = cm_error(returns)
    cm_worst = max(cm_first, cm_return, key=abs)
    cm_moved = cm_step(fast, response_50, reference, response_ref)
    nodes = node_steps(fast, response_50)
    power, cycles = mean_power(fast, response_50["step"])
    window_worst = window_error_pct(fast, response_50, response_ref)
    slew, slew_note = slew_time(fast, response_50, response_ref)

    return {
        "gain": gain,
        "error_50_pct": settling_error_pct(response_50, response_ref),
        "error_50_window_pct": abs(window_worst),
        "error_50_window_signed_pct": window_worst,
        "slew_ns": 1e9 * slew,
        "error_70_pct": settling_error_pct(response_70, response_ref),
        "cm_error_mv": 1000 * abs(cm_worst),
        "cm_worst_signed_mv": 1000 * cm_worst,
        "cm_step_run_signed_mv": 1000 * cm_first,
        "cm_return_signed_mv": 1000 * cm_return,
        "return_steps": return_steps,
        "cm_step_mv": 1000 * abs(cm_moved),
        "cm_step_signed_mv": 1000 * cm_moved,
        **nodes,
        "power_mw": 1000 * power,
        "vind_step": response_ref["vind"],
        "vod_ref_start": response_ref["start_vod"],
        "vod_ref_end": response_ref["end_vod"],
        "vod_50_start": response_50["start_vod"],
        "vod_50_end": response_50["end_vod"],
        "vod_70_start": response_70["start_vod"],
        "vod_70_end": response_70["end_vod"],
        "period_50_ns": 1e9 * clock_period(fast),
        "period_70_ns": 1e9 * clock_period(faster),
        "power_cycles": cycles,
    }, [slew_note] if slew_note else []


# startup

def startup_cycles(table):
    """Cycles until the output common mode stays within the band at every later phase end.

    Returns the cycle count and a note. When the last phase end is still out of band, the
    count is the number of whole periods in the file plus one, and the note says so.
    """
    period = clock_period(table)
    ends = np.sort(np.concatenate([phase_ends(table, "p1"), phase_ends(table, "p2")]))
    if ends.size == 0:
        raise MeasureError(f"{table['name']}: no phase ends")
    common = (value_at(table, "outp", ends) + value_at(table, "outn", ends)) / 2
    inside = np.abs(common - value_at(table, "vcm", ends)) <= CM_BAND

    if not inside[-1]:
        whole = math.floor((table["time"][-1] - table["time"][0]) / period)
        note = (f"{table['name']}: output common mode outside the {CM_BAND * 1000:g} mV band at the last "
                f"phase end ({ends[-1] * 1e9:.4g} ns), so the count is {whole} whole periods plus one")
        return whole + 1, note

    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if outside.size else 0
    return float(ends[first] / period), None


def startup_figures(folder):
    folder = Path(folder)
    low = read_table(folder / "startup.txt", "time", STARTUP_COLUMNS)
    high = read_table(folder / "startup_high.txt", "time", STARTUP_COLUMNS)

    cycles, note = startup_cycles(low)
    cycles_high, note_high = startup_cycles(high)
    figures = {
        "cycles": cycles,
        "cycles_vcmfb_high": cycles_high,
        "period_ns": 1e9 * clock_period(low),
    }

    ends = phase_ends(low, "p2")
    if ends.size == 0:
        raise MeasureError(f"{low['name']}: no p2 ends")
    for number, value in enumerate(value_at(low, "vcmfb", ends[:VCMFB_CYCLES]), start=1):
        figures[f"vcmfb_c{number:02d}"] = value
    return figures, [text for text in (note, note_high) if text]


# loop

def loop_gain(a, b, c, d):
    """Loop gain T from Tian's four quantities, positive for negative feedback at low frequency.

    T = (2(AD - BC) - A + D) / (2(BC - AD) + A - D + 1), after Tian et al., "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001. The formula and the
    signs below belong together. tests/test_measure.py compares the result with the return
    ratio of small nodal circuits, single-ended and differential, solved in numpy and in
    ngspice with exactly these probe lines.

    Probe. The loop is cut between the OTA output pin (OTAOUT, driving side) and the net
    that carries Cf, the CMFB capacitors and the load (X, loading side). Two elements per cut:

        vprobe OTAOUT X dc 0 ac {vac}
        iprobe OTAOUT 0 dc 0 ac {iac}

    vprobe has its + node on the OTA pin. iprobe draws iac out of OTAOUT into ground (an
    ngspice current source passes its value from its first node, through itself, to its
    second). i(vprobe) is the current into the + node of vprobe, through it and out of its
    - node, that is, from the OTA into X.

    Two AC runs: run 1 with vac = 1, iac = 0 and run 2 with vac = 0, iac = 1.

        A = i(vprobe) in run 2     B = i(vprobe) in run 1
        C = v(OTAOUT) in run 2     D = v(OTAOUT) in run 1

    Differential loop. Each output gets its own pair, injected anti-symmetrically:

        vprobe_p OTAOUTP XP dc 0 ac {vac}     iprobe_p OTAOUTP 0 dc 0 ac {iac}
        vprobe_n OTAOUTN XN dc 0 ac {-vac}    iprobe_n OTAOUTN 0 dc 0 ac {-iac}

        A = (i(vprobe_p) - i(vprobe_n)) / 2 in run 2
        B = (i(vprobe_p) - i(vprobe_n)) / 2 in run 1
        C = (v(OTAOUTP) - v(OTAOUTN)) / 2 in run 2
        D = (v(OTAOUTP) - v(OTAOUTN)) / 2 in run 1

    The deck writes loop.txt with `wrdata loop.txt a_re a_im b_re b_im c_re c_im d_re d_im`,
    each a real vector (for instance `let a_re = real(a)`), after two `ac` runs between which
    vac and iac are changed with alterparam and reset, so run 1 is plot ac1 and run 2 is ac2.
    The sweep needs at least 20 points per decade for the phase unwrapping below.
    """
    return (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)


def margins(frequency, gain):
    """Phase margin, crossover, low-frequency gain and gain margin of a loop gain T.

    The phase is unwrapped from the lowest frequency. The crossover is the first point where
    |T| falls through 1, and the gain margin is taken where the phase first falls through
    -180 degrees, both interpolated linearly in log frequency. The gain margin is None when
    the phase never gets there.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising, two or more")
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is zero or not finite at some frequency")
    logf = np.log10(frequency)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError(f"|T| never falls through 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    k = falls[0]
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    crossover = 10 ** (logf[k] + fraction * (logf[k + 1] - logf[k]))
    phase_margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])

    gain_margin = None
    turns = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if turns.size:
        k = turns[0]
        fraction = (phase[k] + 180) / (phase[k] - phase[k + 1])
        gain_margin = -(magnitude[k] + fraction * (magnitude[k + 1] - magnitude[k]))

    return {
        "pm_deg": float(phase_margin),
        "fc_mhz": float(crossover / 1e6),
        "t0_db": float(magnitude[0]),
        "gm_db": gain_margin,
    }


def loop_figures(folder, extra=()):
    """Margins of loop.txt, then of each extra NAME=FILE with its figures prefixed NAME_."""
    return table_margins(folder, [("", "loop.txt"), *((f"{label}_", file) for label, file in extra)])


def table_margins(folder, tables):
    """Margins of each (PREFIX, FILE) loop table in folder, with the figures named PREFIX + figure."""
    figures, notes = {}, []
    for prefix, name in tables:
        table = read_table(Path(folder) / name, "frequency", LOOP_COLUMNS)
        a, b, c, d = (table[f"{x}_re"] + 1j * table[f"{x}_im"] for x in "abcd")
        result = margins(table["frequency"], loop_gain(a, b, c, d))
        if result["gm_db"] is None:
            result["gm_db"] = GM_NOT_REACHED
            notes.append(f"{name}: phase never reaches -180 degrees in the sweep, {prefix}gm_db printed as {GM_NOT_REACHED:g}")
        figures.update({prefix + key: value for key, value in result.items()})
    return figures, notes


# command line

MEASUREMENTS = {"settle": settle_figures, "startup": startup_figures, "loop": loop_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from the wrdata files of a bench run.")
    parser.add_argument("measurement", choices=sorted(MEASUREMENTS))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--extra", action="append", default=[], metavar="NAME=FILE",
                        help="loop only: another loop table, its figures prefixed NAME_")
    args = parser.parse_args(argv)

    prefix = f"measure.py {args.measurement}"
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{prefix}: error: no run folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    if not Path(folder).is_dir():
        print(f"{prefix}: error: {folder} is not a folder", file=sys.stderr)
        return 2

    extra = []
    for item in args.extra:
        label, _, file = item.partition("=")
        if args.measurement != "loop" or not label.isidentifier() or not file:
            print(f"{prefix}: error: --extra takes NAME=FILE and goes with loop only, not {item!r}", file=sys.stderr)
            return 2
        extra.append((label, file))

    try:
        if extra:
            figures, notes = loop_figures(folder, extra)
        else:
            figures, notes = MEASUREMENTS[args.measurement](folder)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{prefix}: error: {error}", file=sys.stderr)
        return 2

    for text in notes:
        print(f"{prefix}: {text}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
