import math
from pathlib import Path

import numpy as np
import pytest

from munodt import slicer
from munodt.corner import BenchError, Corner

PERIOD = slicer.STROBE_PERIOD
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


# crossings

def test_crossings_of_a_sine_land_on_its_zeros():
    time = np.linspace(0, 1e-9, 2001)
    value = np.sin(2 * math.pi * 3e9 * time + 0.3)
    rises = slicer.crossings(time, value, 0.0, "rise")
    falls = slicer.crossings(time, value, 0.0, "fall")
    expected_rise = (np.arange(1, 4) * 2 * math.pi - 0.3) / (2 * math.pi * 3e9)
    expected_fall = (np.arange(0, 3) * 2 * math.pi + math.pi - 0.3) / (2 * math.pi * 3e9)
    assert np.allclose(rises, expected_rise, atol=0.05e-12)
    assert np.allclose(falls, expected_fall, atol=0.05e-12)
    both = slicer.crossings(time, value, 0.0, "both")
    assert np.allclose(both, np.sort(np.concatenate([expected_rise, expected_fall])), atol=0.05e-12)


def test_crossings_interpolate_between_samples_and_keep_the_level():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12])
    value = np.array([0.0, 0.7, 0.7, 0.0])
    assert slicer.crossings(time, value, 0.35, "rise") == pytest.approx([5e-12])
    assert slicer.crossings(time, value, 0.35, "fall") == pytest.approx([25e-12])
    assert slicer.crossings(time, value, 0.175, "rise") == pytest.approx([2.5e-12])


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, float("nan"), 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
    ([0], [0], "rise"),
])
def test_crossings_refuse_garbled_waveforms(time, value, edge):
    with pytest.raises(BenchError):
        slicer.crossings(time, value, 0.5, edge)


def test_first_after_fails_when_nothing_follows():
    assert slicer.first_after(np.array([1.0, 2.0, 3.0]), 1.5, "x") == 2.0
    with pytest.raises(BenchError):
        slicer.first_after(np.array([1.0, 2.0]), 2.5, "x")


def test_check_range_catches_a_runaway_operating_point():
    slicer.check_range({"time": np.arange(3), "a": np.array([0.0, 0.7, 0.1])}, 0.7, "run")
    with pytest.raises(BenchError):
        slicer.check_range({"time": np.arange(3), "a": np.array([0.0, -8.5e14, 0.1])}, 0.7, "run")


# response

def zero_pole(frequency, zero, pole, dc_gain):
    response = dc_gain * (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)
    return 20 * np.log10(np.abs(response))


def test_peaking_of_a_zero_pole_response():
    frequency = np.logspace(6, 11, 401)
    gain = zero_pole(frequency, 1e9, 10e9, 0.5)
    dc, high, peak = slicer.peaking(frequency, gain)
    expected_high = 20 * math.log10(0.5 * abs(1 + 6j) / abs(1 + 0.6j))
    assert dc == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert high == pytest.approx(expected_high, abs=0.02)
    assert peak == pytest.approx(expected_high - 20 * math.log10(0.5), abs=0.02)
    assert peak == pytest.approx(14.35, abs=0.05)


def test_peaking_reads_the_gain_at_six_gigahertz_not_at_its_maximum():
    frequency = np.logspace(6, 11, 401)
    gain = zero_pole(frequency, 1e9, 3e9, 1.0)
    _, high, peak = slicer.peaking(frequency, gain)
    assert peak == pytest.approx(20 * math.log10(abs(1 + 6j) / abs(1 + 2j)), abs=0.02)
    assert peak < gain.max() - gain[0]


@pytest.mark.parametrize("frequency, gain", [
    ([1e6, 1e7], [0.0, 1.0]),
    ([1e7, 1e6, 1e10], [0.0, 1.0, 2.0]),
    ([1e6, 1e8, 1e10], [0.0, float("nan"), 2.0]),
    ([1e6, 1e8, 1e10], [0.0, 1.0]),
])
def test_peaking_refuses_short_or_garbled_responses(frequency, gain):
    with pytest.raises(BenchError):
        slicer.peaking(np.array(frequency), np.array(gain))


# aperture search

def counting(flip):
    calls = []

    def decide(step):
        calls.append(step)
        return step < flip

    return decide, calls


@pytest.mark.parametrize("flip", [3.1e-12, -4.6e-12, 0.2e-12, 60e-12])
def test_find_flip_lands_within_the_resolution(flip):
    decide, calls = counting(flip)
    found = slicer.find_flip(decide, -slicer.UNIT, slicer.UNIT, 0.5e-12)
    assert abs(found - flip) <= 0.25e-12
    assert calls[:2] == [-slicer.UNIT, slicer.UNIT]
    assert len(calls) == 2 + math.ceil(math.log2(2 * slicer.UNIT / 0.5e-12))


def test_find_flip_fails_when_an_early_step_is_missed():
    with pytest.raises(BenchError, match="new value"):
        slicer.find_flip(lambda step: False, -slicer.UNIT, slicer.UNIT, 0.5e-12)


def test_find_flip_fails_when_a_late_step_still_reaches_the_decision():
    with pytest.raises(BenchError, match="old value"):
        slicer.find_flip(lambda step: True, -slicer.UNIT, slicer.UNIT, 0.5e-12)


def test_find_flip_fails_on_a_swapped_sense():
    with pytest.raises(BenchError):
        slicer.find_flip(lambda step: step > 0, -slicer.UNIT, slicer.UNIT, 0.5e-12)


def test_find_flip_fails_on_a_non_boolean_answer():
    with pytest.raises(BenchError):
        slicer.find_flip(lambda step: 1, -slicer.UNIT, slicer.UNIT, 0.5e-12)


def test_find_flip_needs_an_ordered_bracket():
    with pytest.raises(BenchError):
        slicer.find_flip(lambda step: step < 0, slicer.UNIT, -slicer.UNIT, 0.5e-12)


# clock to Q

def test_worst_clock_to_q_takes_the_later_output_in_either_order():
    clock = np.array([100e-12, 266.67e-12])
    q = np.array([115e-12, 288e-12])
    qb = np.array([121e-12, 280e-12])
    assert slicer.worst_clock_to_q(clock, q, qb) == pytest.approx(21.33e-12)
    assert slicer.worst_clock_to_q(clock, qb, q) == pytest.approx(21.33e-12)
    assert slicer.worst_clock_to_q(clock[::-1], q, qb) == pytest.approx(21.33e-12)


def test_worst_clock_to_q_fails_when_an_output_never_moves():
    with pytest.raises(BenchError):
        slicer.worst_clock_to_q(np.array([100e-12]), np.array([115e-12]), np.array([]))
    with pytest.raises(BenchError):
        slicer.worst_clock_to_q(np.array([]), np.array([115e-12]), np.array([118e-12]))


# strobe delay and duty cycle

def strobe_edges(delay_t, delay_c, high_t, high_c, count=6, start=200e-12):
    up = start + PERIOD * np.arange(count)
    down = up + PERIOD / 2
    rise_t = up + delay_t
    rise_c = down + delay_c
    return up, down, rise_t, rise_t + high_t, rise_c, rise_c + high_c


def test_strobe_delay_takes_the_slower_output_in_either_order():
    up, down, rise_t, _, rise_c, _ = strobe_edges(8e-12, 9.5e-12, PERIOD / 2, PERIOD / 2)
    assert slicer.strobe_delay(up, down, rise_t, rise_c) == pytest.approx(9.5e-12)
    up, down, rise_t, _, rise_c, _ = strobe_edges(9.5e-12, 8e-12, PERIOD / 2, PERIOD / 2)
    assert slicer.strobe_delay(up, down, rise_t, rise_c) == pytest.approx(9.5e-12)


def test_strobe_delay_measures_from_the_right_edge():
    up, down, rise_t, fall_t, rise_c, _ = strobe_edges(8e-12, 8e-12, PERIOD / 2, PERIOD / 2)
    assert slicer.strobe_delay(up, down, fall_t, rise_c) == pytest.approx(8e-12 + PERIOD / 2)


def test_strobe_delay_needs_edges():
    with pytest.raises(BenchError):
        slicer.strobe_delay(np.array([1e-10]), np.array([2e-10]), np.array([1.1e-10]), np.array([2.1e-10]))


def test_duty_error_of_a_clean_pair_is_zero():
    _, _, rise_t, fall_t, rise_c, fall_c = strobe_edges(8e-12, 8e-12, PERIOD / 2, PERIOD / 2)
    assert slicer.duty_error(rise_t, fall_t, rise_c, fall_c, PERIOD) == pytest.approx(0, abs=1e-16)


def test_duty_error_takes_the_worse_high_time_in_either_order():
    _, _, rise_t, fall_t, rise_c, fall_c = strobe_edges(8e-12, 8e-12, PERIOD / 2 + 1.5e-12, PERIOD / 2 - 0.5e-12)
    assert slicer.duty_error(rise_t, fall_t, rise_c, fall_c, PERIOD) == pytest.approx(1.5e-12)
    _, _, rise_t, fall_t, rise_c, fall_c = strobe_edges(8e-12, 8e-12, PERIOD / 2 - 0.5e-12, PERIOD / 2 + 1.5e-12)
    assert slicer.duty_error(rise_t, fall_t, rise_c, fall_c, PERIOD) == pytest.approx(1.5e-12)


def test_duty_error_sees_a_skew_between_the_outputs():
    _, _, rise_t, fall_t, rise_c, fall_c = strobe_edges(8e-12, 10e-12, PERIOD / 2, PERIOD / 2)
    assert slicer.duty_error(rise_t, fall_t, rise_c, fall_c, PERIOD) == pytest.approx(2e-12)


def test_duty_error_needs_whole_periods():
    with pytest.raises(BenchError):
        slicer.duty_error(np.array([1e-10]), np.array([]), np.array([]), np.array([]), PERIOD)


# decision and stimulus

def test_decision_reads_q_and_refuses_an_unresolved_latch():
    table = {"time": np.array([0.0, 1e-10]), "q": np.array([0.7, 0.7]), "qb": np.array([0.0, 0.0])}
    assert slicer.decision(table, 0.7, 5e-11, "run") is True
    table = {"time": np.array([0.0, 1e-10]), "q": np.array([0.0, 0.0]), "qb": np.array([0.7, 0.7])}
    assert slicer.decision(table, 0.7, 5e-11, "run") is False
    table = {"time": np.array([0.0, 1e-10]), "q": np.array([0.34, 0.34]), "qb": np.array([0.36, 0.36])}
    with pytest.raises(BenchError):
        slicer.decision(table, 0.7, 5e-11, "run")


def test_edges_toggle_between_the_levels_centred_on_each_time():
    points = slicer.edges(0.3, [100e-12, 200e-12], 0.3, 0.7)
    half = slicer.PAD_EDGE / 2
    assert points == [(0.0, 0.3), (100e-12 - half, 0.3), (100e-12 + half, 0.7),
                      (200e-12 - half, 0.7), (200e-12 + half, 0.3)]


# bench parts and deck options

def test_chosen_parts_keep_the_bench_order_and_default_to_all():
    assert slicer.chosen_parts(()) == list(slicer.PARTS)
    assert slicer.chosen_parts(("dqs_amp", "aperture")) == ["aperture", "dqs_amp"]
    assert slicer.chosen_parts(("aperture",)) == ["aperture"]


@pytest.mark.parametrize("parts", [("apertur",), ("aperture", "offset"), ("",), ("Aperture",)])
def test_an_unknown_part_fails_before_any_run(parts, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError, match="no part"):
        slicer.measure(*parts)


def test_a_known_part_goes_on_to_ask_for_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_CORNER"):
        slicer.measure("aperture")


class Stop(Exception):
    pass


def test_the_aperture_deck_drops_breakpoints_closer_than_minbreak(tmp_path, monkeypatch):
    decks = []

    def capture(folder, name, text, minutes=30):
        decks.append(text)
        raise Stop

    monkeypatch.setattr(slicer.spice, "run", capture)
    corner = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 0.7, CASES / "header_tt.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(Stop):
        slicer.aperture_run(corner, tmp_path, "aperture_rise_2", 357.417e-12, -0.01, 0.01, 100e-12,
                            100e-12 + slicer.STROBE_PERIOD)
    options = [line for line in decks[0].splitlines() if line.lower().startswith(".option")]
    minbreak = [float(word.split("=")[1]) for line in options for word in line.split() if word.startswith("minbreak=")]
    # above ngspice's own 10 delmin at the 0.1 ps step (1e-23 s), far below the 1 ps edge of the step
    assert len(minbreak) == 1 and 1e-21 <= minbreak[0] <= 1e-15
    # the run that stopped at ff, 0 C, 0.735 V, R x1.15, C x1.10: step corner at 356.917 ps, 0.1 ps step
    assert "3.56917e-10" in decks[0] and ".tran 0.1p" in decks[0]


# pins of the aperture search

def rc_step(step_time, tau, kick=0.0, kick_at=0.0, kick_width=2e-12):
    """-10 mV to +10 mV through an RC of tau from step_time, with an optional negative bump of kick volts."""
    time = np.arange(0.0, 400e-12, 0.05e-12)
    late = np.clip(time - step_time, 0.0, None)
    value = -0.010 + 0.020 * (1 - np.exp(-late / tau))
    value -= kick * np.exp(-(((time - kick_at) / kick_width) ** 2))
    return time, value


def test_single_lag_of_an_rc_step_is_tau_ln2():
    time, value = rc_step(200e-12, 1.5e-12)
    pins = slicer.pin_crossings(time, value, 100e-12, "run")
    assert slicer.single_lag(pins, 200e-12, "run") == pytest.approx(1.5e-12 * math.log(2), abs=0.02e-12)


def test_a_kickback_that_crosses_back_passes_the_search_but_not_the_lag_run():
    time, value = rc_step(200e-12, 1.5e-12, kick=0.015, kick_at=206e-12)
    pins = slicer.pin_crossings(time, value, 100e-12, "run")
    assert len(pins) == 3 and pins[0] == pytest.approx(200e-12 + 1.5e-12 * math.log(2), abs=0.05e-12)
    with pytest.raises(BenchError, match="3 times"):
        slicer.single_lag(pins, 200e-12, "run")


def test_pins_that_never_cross_or_cross_early_fail():
    time, value = rc_step(200e-12, 1.5e-12)
    with pytest.raises(BenchError, match="never crossed"):
        slicer.pin_crossings(time, np.full_like(time, -0.010), 100e-12, "run")
    with pytest.raises(BenchError, match="never crossed"):
        slicer.pin_crossings(time, value, 250e-12, "run")
    with pytest.raises(BenchError, match="after the source step"):
        slicer.single_lag(slicer.pin_crossings(time, value, 100e-12, "run"), 210e-12, "run")


def test_pins_refuse_a_garbled_waveform():
    time, value = rc_step(200e-12, 1.5e-12)
    time[4000] = time[3999]
    with pytest.raises(BenchError):
        slicer.pin_crossings(time, value, 100e-12, "run")


def test_dqs_amp_load_is_a_code_cell_at_the_held_code_on_each_output():
    text = slicer.code_cell_load(87, 0.7)
    # 87 = 1010111: C0 C1 C2 C4 C6 high
    for bit, level in enumerate([1, 1, 1, 0, 1, 0, 1]):
        assert f"vcode_c{bit} code_c{bit} 0 {0.7 * level}" in text
    pins = " ".join(f"code_c{bit}" for bit in range(7))
    for side in ("ckt", "ckc"):
        assert f"xload_{side} {side} load_{side} {pins} vdd 0 code_cell u=1" in text
        assert f"cload_{side} load_{side} 0 {slicer.CODE_CELL_LOAD}" in text
    # on the bench supply, not the amplifier's
    assert "amp_vdd" not in text
