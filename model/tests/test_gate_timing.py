import numpy as np
import pytest

from munodt import gate_timing, ser
from munodt.corner import BenchError
from waveforms import pwl_level, pulse_train

STEP = 0.25e-12
UNIT = gate_timing.UNIT
WORD = gate_timing.WORD
VDD = 0.7
FIRST = 600e-12                 # the first TX_CLK rise of the synthetic runs


def launches(count):
    return FIRST + WORD * np.arange(count)


def ramps(time, edges, edge=6e-12, rise=None, fall=None):
    """A wave from 0 that ramps at each (instant, level) of edges, linear, centred on the instant; rise and fall
    set the ramp of each direction (else edge)."""
    points, level = [(0.0, 0.0)], 0.0
    for instant, target in edges:
        span = (rise if target > level else fall) or edge
        points += [(instant - span / 2, level), (instant + span / 2, target)]
        level = target
    at, value = zip(*points)
    return np.interp(time, at, value)


def residual_of(position, closing=False):
    """A pattern of d (s) by the bit in the word: even bits 2 ps late, odd 1 ps early; closings 0.5 ps later."""
    return (2e-12 if position % 8 % 2 == 0 else -1e-12) + (0.5e-12 if closing else 0.0)


def synthetic(latency=7, spans=None, extra=()):
    """A run's table with GATE_T at t_n + (latency + k) UI + d for each gate of spans, MODE rising after word 3."""
    spans = gate_timing.gates() if spans is None else spans
    words = spans[-1][1] // 8 + 4
    rises = launches(words)
    time = np.arange(0, rises[-1] + WORD, STEP)
    edges = []
    for opening, closing in spans:
        for position, level, late in ((opening, VDD, False), (closing, 0.0, True)):
            edges.append((rises[position // 8] + (latency + position % 8) * UNIT + residual_of(position, late), level))
    edges += list(extra)
    table = {"time": time, "tx_clk": pulse_train(time, rises, WORD / 2, edge=10e-12),
             "mode": ramps(time, [(rises[3] + 200e-12, VDD)]), "gate_t": ramps(time, sorted(edges), rise=6e-12, fall=10e-12),
             "ivgt": np.full(time.size, -1e-4)}
    return table, rises


# ---------------------------------------------------------------- the stream

def test_the_sweep_opens_and_closes_at_every_bit_of_a_word_and_across_a_boundary():
    spans = gate_timing.gates()[:-1]
    for edge in (0, 1):
        positions = np.array([span[edge] for span in spans])
        assert positions.size >= 9
        assert np.all(positions % 8 == (positions[0] + np.arange(positions.size)) % 8)
        assert set(positions % 8) == set(range(8))
    long_gate = gate_timing.gates()[-1]
    assert long_gate[1] - long_gate[0] == gate_timing.LONG_WIDTH


def test_stream_is_low_over_each_gate_alone():
    words = gate_timing.stream([(3, 5), (9, 17)], 3)
    assert words.shape == (3, 8)
    assert list(words.reshape(-1)) == [1, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(BenchError):
        gate_timing.stream([(20, 30)], 3)
    with pytest.raises(BenchError):
        gate_timing.stream([(5, 5)], 3)


def test_gate_sources_launch_each_word_mode_and_reset_after_its_edge():
    edges = 600e-12 + WORD * np.arange(3)
    words = np.array([[0] * 8, [1, 0, 0, 1, 1, 0, 1, 0], [0, 1, 1, 0, 0, 1, 0, 1]])
    delay = ser.launch_delay("tt")
    text = "\n".join(gate_timing.gate_sources(VDD, edges, words, [0, 1, 1], [1, 0, 0], delay))
    after = delay + ser.SOURCE_EDGE + 1e-12
    for word in range(3):
        for bit in range(8):
            assert pwl_level(text, f"vtd{bit}", edges[word] + after) == pytest.approx(VDD * words[word, bit])
    assert pwl_level(text, "vmode", edges[0] + after) == pytest.approx(0)
    assert pwl_level(text, "vmode", edges[1] + after) == pytest.approx(VDD)
    assert pwl_level(text, "vrst", edges[0] + after) == pytest.approx(VDD)
    assert pwl_level(text, "vrst", edges[1] + after) == pytest.approx(0)
    assert pwl_level(text, "vtd0", edges[1] + delay - 1e-12) == pytest.approx(0)
    with pytest.raises(BenchError):
        gate_timing.gate_sources(VDD, edges, words, [0, 1], [1, 0, 0], delay)
    with pytest.raises(BenchError):
        gate_timing.gate_sources(VDD, edges, 2 * words, [0, 1, 1], [1, 0, 0], delay)


# ---------------------------------------------------------------- measures

def test_lags_take_each_edge_from_its_own_words_launch_less_its_bit():
    rises = launches(4)
    positions = np.array([3, 8, 15, 26])
    instants = rises[positions // 8] + (7 + positions % 8) * UNIT + np.array([1, -2, 3, -4]) * 1e-12
    lag = gate_timing.lags(instants, positions, rises)
    assert lag == pytest.approx(7 * UNIT + np.array([1, -2, 3, -4]) * 1e-12, abs=1e-16)
    # a UI of twice the length moves every lag by the bit's count of UI
    assert gate_timing.lags(instants, positions, rises, 2 * UNIT)[0] == pytest.approx(7 * UNIT + 1e-12 - 3 * UNIT)


def test_lags_refuse_missing_words_bad_positions_and_nan():
    rises = launches(2)
    with pytest.raises(ValueError):
        gate_timing.lags([FIRST + 3e-9], [16], rises)
    with pytest.raises(ValueError):
        gate_timing.lags([FIRST], [2.5], rises)
    with pytest.raises(ValueError):
        gate_timing.lags([FIRST], [-1], rises)
    with pytest.raises(ValueError):
        gate_timing.lags([np.nan], [1], rises)
    with pytest.raises(ValueError):
        gate_timing.lags([FIRST], [1], [FIRST, np.nan])
    with pytest.raises(ValueError):
        gate_timing.lags([], [], rises)


def test_latency_is_the_whole_ui_nearest_the_median_lag():
    assert gate_timing.latency(np.array([6.7, 6.9, 7.2, 7.4, 12.0]) * UNIT) == 7
    assert gate_timing.latency(np.array([6.4, 6.45, 6.3]) * UNIT) == 6
    assert gate_timing.latency(np.array([7.0, 7.1]) * UNIT, 2 * UNIT) == 4
    with pytest.raises(ValueError):
        gate_timing.latency([7 * UNIT, np.nan])
    with pytest.raises(ValueError):
        gate_timing.latency([])


def test_residuals_and_steps():
    lag = 7 * UNIT + np.array([2, -1, 3]) * 1e-12
    residual = gate_timing.residuals(lag, 7)
    assert residual == pytest.approx(np.array([2, -1, 3]) * 1e-12, abs=1e-16)
    assert gate_timing.residuals(lag, 6)[0] == pytest.approx(UNIT + 2e-12)
    # each step is one UI plus the change of d: later d, longer step; the order of the positions is kept
    assert gate_timing.steps(residual) == pytest.approx(UNIT + np.array([-3, 4]) * 1e-12, abs=1e-16)
    assert gate_timing.steps(residual[::-1]) == pytest.approx(UNIT + np.array([-4, 3]) * 1e-12, abs=1e-16)
    assert gate_timing.steps(residual, 2 * UNIT)[0] == pytest.approx(2 * UNIT - 3e-12)
    with pytest.raises(ValueError):
        gate_timing.steps([1e-12])
    with pytest.raises(ValueError):
        gate_timing.steps([1e-12, np.nan])
    with pytest.raises(ValueError):
        gate_timing.residuals([np.nan], 7)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert gate_timing.worst([1.0, -3.0, 2.0]) == -3.0
    assert gate_timing.worst([2.0, -3.0, 1.0]) == -3.0
    assert gate_timing.worst([-1.0, 4.0, -2.0]) == 4.0
    assert gate_timing.worst([-2.0, 4.0, -1.0]) == 4.0
    with pytest.raises(ValueError):
        gate_timing.worst([1.0, np.nan])
    with pytest.raises(ValueError):
        gate_timing.worst([])


def test_width_errors_are_the_open_time_less_the_ui_count():
    openings = np.array([100e-12, 1000e-12])
    closings = openings + np.array([4 * UNIT + 1.5e-12, 131 * UNIT - 2e-12])
    errors = gate_timing.width_errors(openings, closings, np.array([4, 131]))
    assert errors == pytest.approx([1.5e-12, -2e-12], abs=1e-16)
    # swapped edges give a negative width, twice the UI a large error
    assert gate_timing.width_errors(closings, openings, np.array([4, 131]))[0] < -8 * UNIT
    assert gate_timing.width_errors(openings, closings, np.array([4, 131]), 2 * UNIT)[0] == pytest.approx(
        -4 * UNIT + 1.5e-12)
    with pytest.raises(ValueError):
        gate_timing.width_errors(openings, closings, np.array([4]))
    with pytest.raises(ValueError):
        gate_timing.width_errors(openings, [np.nan, 1e-9], np.array([4, 131]))


def test_edge_times_read_each_direction_from_20_to_80_percent():
    time = np.arange(0, 2e-9, STEP)
    # 0 to 100 % in 10 ps up and 20 ps down: 6 and 12 ps from 20 to 80 %
    wave = ramps(time, [(300e-12, VDD), (800e-12, 0.0), (1300e-12, VDD)], rise=10e-12, fall=20e-12)
    assert gate_timing.edge_times(time, wave, VDD, "rise") == pytest.approx([6e-12, 6e-12], abs=0.1e-12)
    assert gate_timing.edge_times(time, wave, VDD, "fall") == pytest.approx([12e-12], abs=0.1e-12)
    with pytest.raises(ValueError):
        gate_timing.edge_times(time, wave, VDD, "both")
    with pytest.raises(ValueError):
        gate_timing.edge_times(time, np.where(time > 1e-9, np.nan, wave), VDD, "rise")
    runt = ramps(time, [(300e-12, 0.5 * VDD + 0.05), (800e-12, 0.0)])
    with pytest.raises(ValueError):
        gate_timing.edge_times(time, runt, VDD, "rise")


def test_gate_edges_pair_each_gate_and_count_them():
    time = np.arange(0, 3e-9, STEP)
    wave = pulse_train(time, [500e-12, 1500e-12], 300e-12)
    rises, falls = gate_timing.gate_edges(time, wave, VDD / 2, [(0, 4), (10, 14)], 0.0)
    assert rises == pytest.approx([500e-12, 1500e-12], abs=0.1e-12)
    assert falls == pytest.approx([800e-12, 1800e-12], abs=0.1e-12)
    with pytest.raises(ValueError):
        gate_timing.gate_edges(time, wave, VDD / 2, [(0, 4)], 0.0)
    # a pulse before begin is not counted
    assert gate_timing.gate_edges(time, wave, VDD / 2, [(10, 14)], 1e-9)[0] == pytest.approx([1500e-12], abs=0.1e-12)


# ---------------------------------------------------------------- the figures of a run

def test_judge_reads_latency_residuals_steps_and_widths_of_a_known_run():
    table, _ = synthetic()
    figures = gate_timing.judge(table, VDD, gate_timing.gates())
    assert figures["gate_latency_ui"] == 7
    # d: 2 or -1 ps, closings 0.5 ps later: worst 2.5 ps, from -1 to 2.5 ps
    assert figures["gate_residual_ps"] == pytest.approx(2.5, abs=0.02)
    assert figures["gate_residual_min_ps"] == pytest.approx(-1.0, abs=0.02)
    assert figures["gate_residual_max_ps"] == pytest.approx(2.5, abs=0.02)
    # a step from an even bit to an odd one is 3 ps short, back 3 ps long
    assert figures["gate_step_min_ps"] == pytest.approx(UNIT * 1e12 - 3, abs=0.02)
    assert figures["gate_step_max_ps"] == pytest.approx(UNIT * 1e12 + 3, abs=0.02)
    assert figures["gate_steps_not_monotonic"] == 0
    assert figures["gate_width_error_ps"] == pytest.approx(3.5, abs=0.02)
    assert figures["gate_rise_ps"] == pytest.approx(3.6, abs=0.05)
    assert figures["gate_fall_ps"] == pytest.approx(6.0, abs=0.05)
    assert figures["gate_closed_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gate_edges"] == 2 * len(gate_timing.gates())
    assert figures["gate_timing_power_uw"] == pytest.approx(70.0, rel=1e-3)


def test_judge_reads_a_later_gate_as_a_larger_latency_and_a_pulse_before_mode_as_open():
    table, _ = synthetic(latency=8)
    assert gate_timing.judge(table, VDD, gate_timing.gates())["gate_latency_ui"] == 8
    # a sweep whose fourth gate comes two positions early: one step back in the openings, one in the closings
    spans = gate_timing.gates()
    stalled = spans[:3] + [(spans[3][0] - 2, spans[3][1] - 2)] + spans[4:]
    table, _ = synthetic(spans=stalled)
    assert gate_timing.judge(table, VDD, spans)["gate_steps_not_monotonic"] == 2


def test_judge_refuses_a_missing_gate_edge():
    spans = gate_timing.gates()
    table, _ = synthetic(spans=spans[:-1])
    with pytest.raises(ValueError):
        gate_timing.judge(table, VDD, spans)


def test_judge_refuses_nan():
    table, _ = synthetic()
    table["gate_t"][len(table["time"]) // 2] = np.nan
    with pytest.raises(ValueError):
        gate_timing.judge(table, VDD, gate_timing.gates())
