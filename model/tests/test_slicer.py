import math
from pathlib import Path

import numpy as np
import pytest

from munodt import slicer
from munodt.corner import BenchError, Corner

PERIOD = slicer.STROBE_PERIOD
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
BENCHES = Path(__file__).resolve().parents[2] / "benches"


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
    assert calls[0] == 0.0 and -slicer.UNIT not in calls and slicer.UNIT not in calls
    assert len(calls) == math.ceil(math.log2(2 * slicer.UNIT / 0.5e-12))


@pytest.mark.parametrize("flip, end", [(-83.2e-12, -slicer.UNIT), (83.2e-12, slicer.UNIT)])
def test_find_flip_checks_an_end_that_no_step_confirmed(flip, end):
    decide, calls = counting(flip)
    found = slicer.find_flip(decide, -slicer.UNIT, slicer.UNIT, 0.5e-12)
    assert abs(found - flip) <= 0.25e-12
    assert calls[-1] == end and len(calls) == 1 + math.ceil(math.log2(2 * slicer.UNIT / 0.5e-12))


@pytest.mark.parametrize("flip, side", [(-200e-12, "early"), (200e-12, "late")])
def test_find_flip_names_the_side_of_a_flip_outside(flip, side):
    decide, _ = counting(flip)
    with pytest.raises(slicer.FlipOutside) as outside:
        slicer.find_flip(decide, -slicer.UNIT, slicer.UNIT, 0.5e-12)
    assert outside.value.side == side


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


@pytest.fixture
def stopped_runs(tmp_path, monkeypatch):
    """(decks, corner): each run's top file is kept in decks, and the run stops before ngspice."""
    decks = []

    def capture(folder, name, text, minutes=30):
        decks.append(text)
        raise Stop

    monkeypatch.setattr(slicer.spice, "run", capture)
    corner = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 0.7, CASES / "header_tt.spice", tmp_path / "cells.spice", tmp_path)
    return decks, corner


def test_the_aperture_deck_drops_breakpoints_closer_than_minbreak(tmp_path, stopped_runs):
    decks, corner = stopped_runs
    with pytest.raises(Stop):
        slicer.aperture_run(corner, tmp_path, "aperture_rise_2", 357.417e-12, -0.01, 0.01, 100e-12,
                            100e-12 + slicer.STROBE_PERIOD)
    # the top file includes the timing deck, then this run's stimulus
    assert f'.include "{BENCHES / "slicer_timing.sp"}"' in decks[0]
    assert f'.include "{tmp_path / "aperture_rise_2_stimulus.spice"}"' in decks[0]
    deck = (BENCHES / "slicer_timing.sp").read_text()
    options = [line for line in deck.splitlines() if line.lower().startswith(".option")]
    minbreak = [float(word.split("=")[1]) for line in options for word in line.split() if word.startswith("minbreak=")]
    # above ngspice's own 10 delmin at the 0.1 ps step (1e-23 s), far below the 1 ps edge of the step
    assert len(minbreak) == 1 and 1e-21 <= minbreak[0] <= 1e-15
    assert ".tran 0.1p {t_stop}" in deck
    # the run that stopped at ff, 0 C, 0.735 V, R x1.15, C x1.10: step corner at 356.917 ps
    assert "3.56917e-10" in (tmp_path / "aperture_rise_2_stimulus.spice").read_text()
    assert ".param t_stop=4.12500e-10" in decks[0]          # 1.75 UI after the test edge


def test_a_wire_load_reaches_the_slicer_and_none_keeps_the_cell_default(tmp_path, stopped_runs):
    decks, corner = stopped_runs
    for wl in (None, 0.30e-15):
        with pytest.raises(Stop):
            slicer.aperture_run(corner, tmp_path, "aperture_rise_0", 180e-12, -0.01, 0.01, 100e-12, 266.67e-12, wl)
    assert "slicer_wl" not in decks[0]
    assert ".param t_stop=4.12503e-10 slicer_wl=3e-16" in decks[1]
    # the deck's default is the cell's own
    deck = (BENCHES / "slicer_timing.sp").read_text()
    cell = (BENCHES.parent / "spice" / "slicer.spice").read_text()
    assert ".param slicer_wl=0.15f" in deck and "slicer wl={slicer_wl}" in deck
    assert ".subckt slicer INP INN CLK Q QB VDD VSS wl=0.15f" in cell


# the plain decks

@pytest.mark.parametrize("bench, columns", [
    ("slicer_timing.sp", slicer.TIMING_COLUMNS),
    ("ctle_delay.sp", ["in", "ref", "outp", "outn"]),
    ("dqs_amp.sp", slicer.PAD_COLUMNS),
    ("dqs_amp_gated.sp", slicer.PAD_COLUMNS),
])
def test_each_deck_writes_the_columns_that_the_bench_reads(bench, columns):
    deck = (BENCHES / bench).read_text()
    output = bench.removesuffix(".sp") + ".dat"
    lines = [line for line in deck.splitlines() if line.startswith("wrdata ")]
    assert lines == [f"wrdata {output} " + " ".join(f"v({column})" for column in columns)]


@pytest.mark.parametrize("bench", ["slicer_timing.sp", "ctle_ac.sp", "ctle_delay.sp", "dqs_amp.sp",
                                   "dqs_amp_gated.sp"])
def test_each_deck_is_a_plain_deck_with_its_own_analysis_and_no_corner(bench):
    deck = (BENCHES / bench).read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("* munodt ")
    assert sum(line.startswith((".tran", "ac ")) for line in lines) >= 1
    assert lines.count(".control") == 1 and lines.count(".endc") == 1
    # the corner comes from the header: no deck sets the supply, the temperature or a model
    defined = set(slicer.spice.deck_params(bench.removesuffix(".sp")))
    assert not defined & {"vdd", "vddq", "res_scale", "cap_scale"}
    assert not any(line.lower().startswith((".temp", ".lib", ".model", ".end ")) or line.lower() == ".end"
                   for line in lines)
    # every node that a stimulus source feeds is taken on by the deck's own resistor, or by the bench clock
    # driver, whose first element is a resistor from its source pin
    for node in {"slicer_timing.sp": ["inp_source", "inn_source"], "ctle_delay.sp": ["in_source"],
                 "dqs_amp.sp": ["dqs_t_source", "dqs_c_source"],
                 "dqs_amp_gated.sp": ["dqs_t_source", "dqs_c_source"]}.get(bench, []):
        assert any(line.startswith("r") and line.split()[1] == node for line in lines), node
    if bench == "slicer_timing.sp":
        assert "xclock clock_source clk vdd clock_driver" in lines


def test_the_bench_clock_driver_is_one_file_that_the_slicer_and_offset_benches_share():
    driver = (BENCHES / "clock_driver.spice").read_text().splitlines()
    body = [line for line in driver if line and not line.startswith("*")]
    assert body[0] == ".subckt clock_driver source clk vdd" and body[-1] == ".ends clock_driver"
    assert body[1].startswith("rclock source clock_in 500 ")
    for deck in ("slicer_timing", "offset_ctle", "offset_cal_cmp"):
        text = (BENCHES / f"{deck}.sp").read_text()
        assert ".include clock_driver.spice" in text.splitlines(), deck
        assert " clock_driver\n" in text and "Nclock" not in text, deck
    assert not hasattr(slicer, "CLOCK_DRIVER") and not hasattr(slicer, "OPTIONS")


def test_every_parameter_that_a_run_sets_has_a_default_in_its_deck(tmp_path, stopped_runs):
    decks, corner = stopped_runs
    for run in (lambda: slicer.clock_to_q_ps(corner, tmp_path), lambda: slicer.dqs_amp_figures(corner, tmp_path, 87),
                lambda: slicer.dqs_amp_gated_mv(corner, tmp_path, 87), lambda: slicer.ctle_delay(corner, tmp_path),
                lambda: slicer.ctle_ac(corner, tmp_path)):
        with pytest.raises(Stop):
            run()
    # a top file's first line names its run: "* NAME: benches/DECK.sp at CORNER"
    ran = [deck.splitlines()[0][2:].split(":")[0] for deck in decks]
    assert ran == ["clock_to_q", "dqs_amp", "dqs_amp_gated", "ctle_delay", "ctle_ac"]


def test_a_misspelt_parameter_fails_before_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(slicer.spice, "run", lambda *args, **kwargs: pytest.fail("ran"))
    corner = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 0.7, CASES / "header_tt.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(BenchError, match="no .param t_stpo"):
        slicer.spice.run_deck(corner, tmp_path, "x", "slicer_timing", params={"t_stpo": 1})
    with pytest.raises(BenchError, match="missing"):
        slicer.spice.run_deck(corner, tmp_path, "x", "no_such_deck")


def test_a_stale_output_is_removed_before_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(slicer.spice, "run", lambda *args, **kwargs: "")
    (tmp_path / "slicer_timing.dat").write_text("0 0 0 0 0 0 0 0 0 0\n")
    corner = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 0.7, CASES / "header_tt.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(BenchError, match="was not written"):
        slicer.aperture_run(corner, tmp_path, "aperture_rise_0", 180e-12, -0.01, 0.01, 100e-12, 266.67e-12)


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
    # 87 = 1010111: C0 C1 C2 C4 C6 high
    assert slicer.odt.code_params(87) == {f"e{bit}": level for bit, level in enumerate([1, 1, 1, 0, 1, 0, 1])}
    pins = " ".join(f"code_c{bit}" for bit in range(7))
    for bench in ("dqs_amp.sp", "dqs_amp_gated.sp"):
        deck = (BENCHES / bench).read_text()
        for bit in range(7):
            assert f"vcode_c{bit} code_c{bit} 0 {{e{bit}*vdd}}" in deck
        for side in ("ckt", "ckc"):
            # on the bench supply, not the amplifier's
            assert f"xload_{side} {side} load_{side} {pins} vdd 0 code_cell u=1" in deck
            assert f"cload_{side} load_{side} 0 12f" in deck
    assert "xamp dqs_t dqs_c en on ckt ckc amp_vdd 0 dqs_amp" in (BENCHES / "dqs_amp.sp").read_text()
    assert "xamp dqs_t dqs_c en on ckt ckc vdd 0 dqs_amp" in (BENCHES / "dqs_amp_gated.sp").read_text()


def test_dqs_amp_benches_bias_the_receiver_and_open_or_close_the_gate():
    # ON biases the receiver in both; EN is the read gate, open in the timing deck and low in the gated one
    for bench, gate in (("dqs_amp.sp", "{vdd}"), ("dqs_amp_gated.sp", "0")):
        lines = (BENCHES / bench).read_text().splitlines()
        assert "von on 0 {vdd}" in lines and f"ven en 0 {gate}" in lines
