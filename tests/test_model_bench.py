import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from model import ModelError  # noqa: E402


# gain table

def sweep(gain=2000.0, levels=9, knee=0.0):
    """Sweep points of an OTA whose input is v / gain, plus knee * v^5, with a 0.2 mV offset."""
    points = [(0.0, 2e-4)]
    for k in range(1, levels + 1):
        v = 0.1 * k
        points.append((v, 2e-4 + v / gain + knee * v ** 5))
    points.append((-0.8, 2e-4 - 0.8 / gain - knee * 0.8 ** 5 * 1.01))
    return points


def test_gain_table_known_curve():
    table, figures = model.gain_table(sweep(gain=1000.0, knee=1e-3))
    assert table.size == 9
    assert table[0] == pytest.approx(0.1 / 1000.0 + 1e-3 * 0.1 ** 5)
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.2)
    assert figures["swing_v"] == pytest.approx(0.9)
    assert figures["gain_vid_full_mv"] == pytest.approx(1e3 * (0.8 / 1000.0 + 1e-3 * 0.8 ** 5))
    # the negative level needs 1% more knee than its twin
    assert figures["gain_asymmetry_0p8_pct"] < 0


def test_gain_table_stops_at_a_gap():
    points = [p for p in sweep() if abs(p[0] - 0.9) > 1e-6]
    table, figures = model.gain_table(points)
    assert table.size == 8
    assert figures["swing_v"] == pytest.approx(0.8)


def test_gain_table_too_short_fails():
    points = [p for p in sweep() if abs(p[0] - 0.7) > 1e-6]
    with pytest.raises(ModelError, match="reaches only"):
        model.gain_table(points)


def test_gain_table_needs_zero_first():
    points = sweep()
    with pytest.raises(ModelError, match="not at zero"):
        model.gain_table(points[1:])


def test_gain_table_off_grid_fails():
    points = sweep()
    points[3] = (0.302, points[3][1])
    with pytest.raises(ModelError, match="off the"):
        model.gain_table(points)


def test_gain_table_falling_curve_fails():
    points = sweep()
    points[5] = (points[5][0], points[4][1] - 1e-6)
    with pytest.raises(ModelError, match="does not rise"):
        model.gain_table(points)


# target

def test_target_linear_gain_closed_form():
    gain, cs, cp = 500.0, 1.0, 1.6
    table, _ = model.gain_table(sweep(gain=gain))
    beta = 1 / (1 + cs + cp)
    start, sampled = 0.1, 0.5
    expected = (start + start / gain * (1 + cp) + cs * sampled) / (1 + 1 / (gain * beta))
    assert model.stage_target(start, sampled, table, cs, cp) == pytest.approx(expected, abs=1e-9)
    # negative side by symmetry
    assert model.stage_target(-start, -sampled, table, cs, cp) == pytest.approx(-expected, abs=1e-9)


def test_target_clips_at_the_swing():
    table, _ = model.gain_table(sweep(gain=500.0))
    assert model.stage_target(0.8, 0.8, table, 1.0, 1.6) == pytest.approx(0.9)
    assert model.stage_target(-0.8, -0.8, table, 1.0, 1.6) == pytest.approx(-0.9)


def test_input_for_follows_the_knee():
    table, _ = model.gain_table(sweep(gain=1000.0, knee=1e-2))
    assert model.input_for(0.8, table) == pytest.approx(0.8 / 1000.0 + 1e-2 * 0.8 ** 5, rel=1e-9)
    between = model.input_for(0.75, table)
    assert 0.7 / 1000.0 + 1e-2 * 0.7 ** 5 < between < 0.8 / 1000.0 + 1e-2 * 0.8 ** 5


# clock timing

def clock_table(sample=0.4e-9, start=0.8e-9, end=0.42e-9, period=20e-9, edge=50e-12):
    time = np.arange(0, 82e-9, 5e-12)
    vdd = np.full_like(time, 1.2)
    p1 = np.zeros_like(time)
    p2 = np.zeros_like(time)
    for k in range(5):
        rise, fall = k * period + edge, k * period + period / 2 + edge
        p1[(time > rise + 1e-9) & (time < fall + sample)] = 1.2
        p2[(time > fall + start) & (time < rise + period + end)] = 1.2
    return {"time": time, "p1": p1, "p2": p2, "vdd": vdd, "name": "clock"}


def test_clock_timing_known_delays():
    timing = model.clock_timing(clock_table())
    assert timing["t_sample_ns"] == pytest.approx(0.4, abs=0.01)
    assert timing["t_int_start_ns"] == pytest.approx(0.8, abs=0.01)
    assert timing["t_int_end_ns"] == pytest.approx(0.42, abs=0.01)


def test_clock_timing_swapped_phases_differ():
    table = clock_table()
    table["p1"], table["p2"] = table["p2"], table["p1"]
    timing = model.clock_timing(table)
    assert timing["t_int_start_ns"] != pytest.approx(0.8, abs=0.1)


def test_clock_timing_without_edges_fails():
    table = clock_table()
    table["p2"] = np.zeros_like(table["time"])
    with pytest.raises(ModelError):
        model.clock_timing(table)


# closed loop

def test_closed_loop_tau_single_pole():
    frequency = np.logspace(5, 10, 101)
    low, pole = 100.0, 1e6
    loop = low / (1 + 1j * frequency / pole)
    tau, f3db = model.closed_loop_tau(frequency, loop)
    assert f3db == pytest.approx(pole * (1 + low), rel=0.01)
    assert tau == pytest.approx(1 / (2 * math.pi * pole * (1 + low)), rel=0.01)


def test_closed_loop_never_falling_fails():
    frequency = np.logspace(5, 6, 21)
    with pytest.raises(ModelError, match="never falls"):
        model.closed_loop_tau(frequency, np.full(frequency.size, 1000.0 + 0j))


# slew

def held_step(slew=250e6, tau=1.2e-9, final=0.8, sign=-1.0, share=0.0, slow_tau=8e-9, fall=True):
    """Model-shaped held step of the slew run, from 0 to sign * final and back."""
    time = np.arange(0, 80e-9, 5e-12)
    vod = np.zeros_like(time)
    start = model.SLEW_AT + model.SLEW_EDGE / 2
    back = start + model.SLEW_WIDTH

    def move(t):
        slewing, error = model.step_start(final, slew, tau)
        if t <= slewing:
            return slew * t
        after = t - slewing
        return final - error * ((1 - share) * math.exp(-after / tau) + share * math.exp(-after / slow_tau))

    for index, t in enumerate(time):
        if t > start:
            vod[index] = move(t - start)
        if fall and t > back:
            vod[index] -= move(t - back)
    return {"time": time, "vod": sign * vod, "name": "held"}


def test_slew_rates_known_slope():
    rise, fall = model.slew_rates(held_step(slew=250e6))
    assert rise == pytest.approx(250e6, rel=0.02)
    assert fall == pytest.approx(250e6, rel=0.02)


def test_slew_rate_of_a_factor_two():
    rise, _ = model.slew_rates(held_step(slew=125e6, tau=0.6e-9))
    assert rise == pytest.approx(125e6, rel=0.02)


def test_transition_too_small_fails():
    table = held_step(final=0.01)
    with pytest.raises(ModelError, match="moves only"):
        model.slew_rates(table)


# slow term

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slow_term_recovers_its_parameters(sign):
    table = held_step(slew=250e6, tau=1.0e-9, final=0.79, sign=sign, share=0.05, slow_tau=6e-9, fall=False)
    share, slow_tau, first, second = model.slow_term(table, 0.79, 250e6, 1.0e-9, 9.6e-9)
    assert share == pytest.approx(0.05, rel=0.02)
    assert slow_tau == pytest.approx(6e-9, rel=0.02)
    assert first > second > 0


def test_slow_term_without_slow_error_is_zero():
    table = held_step(slew=250e6, tau=1.0e-9, final=0.79, share=0.0, fall=False)
    share, slow_tau, first, second = model.slow_term(table, 0.79, 250e6, 1.0e-9, 9.6e-9)
    assert share == 0.0
    assert slow_tau == 1.0e-9
    assert abs(second) < model.SLOW_FLOOR


def test_slow_term_overshoot_that_returns():
    table = held_step(slew=250e6, tau=1.0e-9, final=0.79, share=-0.05, slow_tau=4e-9, fall=False)
    late = table["time"] > 12e-9
    table["vod"][late] += 0.5e-3 * (1 - np.exp(-(table["time"][late] - 12e-9) / 3e-9))
    share, slow_tau, first, second = model.slow_term(table, 0.79, 250e6, 1.0e-9, 9.6e-9)
    assert first < 0 < second
    assert share < 0
    assert 1e-9 < slow_tau < 20e-9


def test_slow_term_growing_error_fails():
    table = held_step(slew=250e6, tau=1.0e-9, final=0.79, share=0.0, fall=False)
    late = table["time"] > 10e-9
    table["vod"][late] -= 2e-3 * (table["time"][late] - 10e-9) / 15e-9
    with pytest.raises(ModelError, match="no decaying slow error"):
        model.slow_term(table, 0.79, 250e6, 1.0e-9, 9.6e-9)


def test_slow_term_lasting_the_held_step():
    # the stage settles with 0.4 ns where the model's pole gives 1 ns, and keeps a 2.5 mV error
    # that decays with 900 ns, so nearly all that is left one phase after the step is slow
    table = held_step(slew=250e6, tau=0.4e-9, final=0.79, share=0.0, fall=False)
    late = table["time"] > model.SLEW_AT
    table["vod"][late] += 2.5e-3 * np.exp(-(table["time"][late] - model.SLEW_AT) / 900e-9)
    share, slow_tau, first, second = model.slow_term(table, 0.79, 250e6, 1.0e-9, 9.6e-9)
    start = model.SLEW_AT + model.SLEW_EDGE / 2
    late = model.SLEW_AT + model.SLEW_WIDTH - 1e-9
    slow = [2.5e-3 * math.exp(-(t - model.SLEW_AT) / 900e-9) for t in (start + 9.6e-9, late)]
    assert first == pytest.approx(slow[0], rel=1e-3)
    assert second == pytest.approx(slow[1], rel=1e-3)
    assert slow_tau == pytest.approx(900e-9, rel=0.1)
    slewing, error = model.step_start(0.79, 250e6, 1.0e-9)
    after = 9.6e-9 - slewing
    modelled = error * ((1 - share) * math.exp(-after / 1.0e-9) + share * math.exp(-after / slow_tau))
    assert modelled == pytest.approx(first, rel=1e-6)


def test_slow_term_small_growing_error_is_zero():
    table = held_step(slew=250e6, tau=1.0e-9, final=0.79, share=0.0, fall=False)
    late = table["time"] > 10e-9
    table["vod"][late] -= 0.5e-3 * (table["time"][late] - 10e-9) / 15e-9
    share, slow_tau, first, second = model.slow_term(table, 0.79, 250e6, 1.0e-9, 9.6e-9)
    assert share == 0.0
    assert abs(first) < abs(second) < model.SLOW_FLOOR


def test_slow_term_still_slewing_fails():
    table = held_step(slew=50e6, tau=1.0e-9, final=0.79, share=0.05, fall=False)
    with pytest.raises(ModelError, match="still slews"):
        model.slow_term(table, 0.79, 50e6, 1.0e-9, 9.6e-9)


# model output and comparison

def test_parse_model_output():
    ends, samples = model.parse_model_output("sample 70.3990 1.0e-05\nend 80.4190 7.921e-01\ndone\n")
    assert ends.shape == (1, 2) and samples.shape == (1, 2)
    assert ends[0, 0] == pytest.approx(80.419e-9)
    assert ends[0, 1] == pytest.approx(0.7921)


@pytest.mark.parametrize("text, message", [
    ("end 80.4 0.79\n", "no 'done'"),
    ("end 80.4 nan\ndone\n", "not finite"),
    ("end 80.4\ndone\n", "unexpected"),
    ("end 80.4 x\ndone\n", "unreadable"),
    ("warning: something\ndone\n", "unexpected"),
])
def test_parse_model_output_garbled_fails(text, message):
    with pytest.raises(ModelError, match=message):
        model.parse_model_output(text)


def test_compare_ends_takes_the_worst_in_both_orders():
    transistor = np.array([[60.4e-9, 0.0], [80.4e-9, 0.792], [100.4e-9, 0.7915]])
    model_ends = np.array([[60.41e-9, 0.0], [80.41e-9, 0.7930], [100.41e-9, 0.7890]])
    difference, ours, theirs = model.compare_ends(transistor, model_ends, 70e-9)
    assert difference == pytest.approx(-2.5e-3)
    assert ours.shape[0] == 2
    model_ends[2, 1] = 0.7920
    difference, _, _ = model.compare_ends(transistor, model_ends, 70e-9)
    assert difference == pytest.approx(1.0e-3)


def test_compare_ends_far_apart_fails():
    transistor = np.array([[80.4e-9, 0.792]])
    model_ends = np.array([[81.0e-9, 0.792]])
    with pytest.raises(ModelError, match="from the transistors"):
        model.compare_ends(transistor, model_ends, 70e-9)


def test_compare_ends_missing_model_end_fails():
    transistor = np.array([[80.4e-9, 0.792]])
    with pytest.raises(ModelError, match="the model has 0"):
        model.compare_ends(transistor, np.zeros((0, 2)), 70e-9)


# capacitors

def test_capacitor_ratio():
    netlist = "xcsp cbp ctp cap_cmim w=14.1u l=14.1u\nxcfp sumn outp cap_cmim w=10u l=20u\n"
    assert model.capacitor_ratio(netlist, "xcsp", "xcfp") == pytest.approx(14.1 ** 2 / 200)
    with pytest.raises(ModelError, match="0 instances"):
        model.capacitor_ratio(netlist, "xcsn", "xcfp")


# ngspice logs

RETRIED = """gain_point = 0.65 0.001 0.0 0.55
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
Error: RHS "(i(vc1p) - i(vc1n)) / 2 * 1e6" invalid
gain_retry = 0.7
gain_point = 0.7 0.002 0.01 0.55
"""


def test_sweep_errors_accepts_a_retried_point():
    assert model.sweep_errors(RETRIED) == []


def test_sweep_errors_without_retry_fails():
    assert len(model.sweep_errors(RETRIED.replace("gain_retry = 0.7\n", ""))) == 3


def test_sweep_errors_other_error_fails():
    log = RETRIED + "Error: no such vector hi_vod\n"
    assert model.sweep_errors(log) == ["Error: no such vector hi_vod"]


def test_retry_errors_match_the_sweep_deck():
    # the retried point's only other error is the loop current's `let`, as written in the deck
    deck = (Path(model.ROOT) / "benches" / "model_blocks.inc").read_text()
    lets = [line.split("=", 1)[1].strip() for line in deck.splitlines()
            if line.strip().startswith("let point_loop = (")]
    assert lets
    for expression in lets:
        assert model.sweep_errors(f'Error: RHS "{expression}" invalid\ngain_retry = 0.7\n'
                                  'Error: The operating point could not be simulated successfully.\n') == []


# the Python target against the model's own

@pytest.mark.parametrize("knee", [0.0, 2e-2])
def test_stage_target_matches_the_model(tmp_path, knee):
    # a fast, unslewed model settles on its own target, which the Python copy must give too
    curve, _ = model.gain_table(sweep(gain=300.0, knee=knee))
    figures = {"cs_over_cf": 1.0, "cp_over_cf": 1.5, "tau_ns": 0.02, "slew_v_per_us": 1e6,
               "slow_share": 0.0, "slow_tau_ns": 10.0,
               "t_sample_ns": 0.6, "t_int_start_ns": 1.25, "t_int_end_ns": 0.64}
    ends, _ = model.run_model(tmp_path, model.model_parameters(figures, curve, 1.2))
    reached = ends[np.argmax(np.abs(ends[:, 1])), 1]
    target = model.stage_target(0.0, model.STEP_V, curve, figures["cs_over_cf"], figures["cp_over_cf"])
    assert target < 0.8 - 0.003
    assert reached == pytest.approx(target, abs=2e-5)
