"""The read bursts' timing and figures (read_bursts.py): the DRAM's pins, the logic's gate stream, reset and
read-out, and the measuring functions with known answers, unequal values in both orders and NaN or missing input."""

import numpy as np
import pytest

from munodt import read_bursts as rb
from munodt.corner import BenchError
from waveforms import burst_plan, ramped

UNIT = rb.UNIT


# ---------------------------------------------------------------- the schedule

def test_the_bursts_follow_their_read_commands():
    plan = burst_plan()
    first, second = plan.bursts
    assert (first.command, second.command) == (2, 2 + rb.SPACING)
    assert first.start - plan.rises[2] == pytest.approx(16.4 * UNIT, abs=1e-16)
    assert second.start - first.start == pytest.approx(rb.SPACING * 8 * UNIT, abs=1e-15)
    assert (first.first, second.first) == (0, 128) and first.bits == second.bits == 128
    # released from S + 5 + L, and 35 UI released between the bursts
    assert first.release - first.start == pytest.approx(133 * UNIT, abs=1e-16)
    assert (second.start - first.release) / UNIT == pytest.approx(35, abs=1e-9)
    with pytest.raises(BenchError, match="not finite"):
        rb.schedule(plan.rises, 2, np.nan)


@pytest.mark.parametrize("total, latency, rest", [(6.65, 7, -0.35), (7.2, 7, 0.2), (6.4, 6, 0.4)])
def test_latency_split(total, latency, rest):
    found = rb.latency_split(total * UNIT)
    assert found[0] == latency and found[1] == pytest.approx(rest * UNIT, abs=1e-16)


def test_the_arrival_in_stream_positions():
    """S at the DRAM 16.4 UI after the stream's rise, 170 ps (2.04 UI) of flight, LATENCY 7 and d = -0.35 UI: S
    reaches the pads 11.79 stream positions after position 0's GATE_T instant."""
    plan = burst_plan()
    arrival = rb.arrival_ui(plan.bursts[0], plan.rises, 7, -0.35 * UNIT, 170e-12)
    assert arrival == pytest.approx(16.4 + 170e-12 / UNIT - 7 + 0.35, abs=1e-9)
    for bad in (np.nan, None):
        with pytest.raises(BenchError):
            rb.arrival_ui(plan.bursts[0], plan.rises, 7, bad, 170e-12)


def test_gate_stream_words():
    """td high over [P, P + L + 3): P = 13 is bit 5 of the word at the command's rise plus one."""
    plan = burst_plan(gate=13)
    first = plan.bursts[0]
    stream = np.concatenate([rb.stream(plan, first.command + word) for word in range(-1, 19)])
    high = np.flatnonzero(stream) - 8
    assert high[0] == 13 and high[-1] == 13 + 128 + 3 - 1 and high.size == 131
    assert list(rb.stream(plan, first.command + 1)) == [0, 0, 0, 0, 0, 1, 1, 1]
    # td, as gate_timing takes it: the stream inverted, so that the serializer's reset (OUT parked high) keeps it shut
    assert list(rb.td_word(plan, first.command + 1)) == [1, 1, 1, 1, 1, 0, 0, 0]
    assert list(rb.td_word(plan, 0)) == [1] * 8
    longer = burst_plan(gate=13, postamble="one_and_half")
    assert sum(rb.stream(longer, first.command + word).sum() for word in range(19)) == 133


def test_reset_falls_a_period_before_the_gate_and_rises_at_the_last_read_out():
    plan = burst_plan(gate=13)
    levels = rb.reset_levels(plan, 60)
    for burst in plan.bursts:
        fall, rise = plan.reset_fall(burst), plan.reset_rise(burst)
        assert levels[fall - 1] == 1 and levels[fall] == 0 and levels[rise - 1] == 0 and levels[rise] == 1
        # rx_rst is launched at rise fall; the gate opens at least a TX_CLK period after it
        assert plan.gate_rise(burst, 13) - plan.rises[fall] >= 8 * UNIT
        assert rise == plan.readout_rise(burst, 127)


@pytest.mark.parametrize("gate", [8, 11, 12, 13, 15, 16])
def test_read_out_at_the_first_rise_at_or_after_position_p_plus_6_plus_i(gate):
    """TX_CLK rise m is at stream position 8 (m - n) - LATENCY; bit i is read at the first one >= P + 6 + i."""
    plan = burst_plan(gate=gate)
    burst = plan.bursts[1]
    for index in (0, 1, 2, 63, 64, 127):
        rise = plan.readout_rise(burst, index)
        position = 8 * (rise - burst.command) - plan.latency
        assert gate + 6 + index <= position < gate + 6 + index + 8


def test_the_read_out_slots():
    plan = burst_plan()
    found = rb.readout(plan)
    assert len(found) == 256
    assert [name for _, _, name, _ in found[:4]] == ["e1", "o1", "e2", "o2"]
    assert [name for _, _, name, _ in found[12:16]] == ["e7", "o7", "e0", "o0"]
    assert found[127][2] == "o0" and found[127][1] == 127


def test_a_schedule_with_no_room_for_the_reset_fails(monkeypatch):
    monkeypatch.setattr(rb, "SPACING", 18)
    with pytest.raises(BenchError, match="rx_rst"):
        burst_plan(gate=13)
    monkeypatch.undo()
    with pytest.raises(BenchError, match="gate position"):
        burst_plan(gate=7)


def test_the_dram_timing_of_a_burst():
    """Static [S, S+2), toggle [S+2, S+4), b_i from S+4+i with DQS_T up for even i, half a cycle low, release."""
    plan = burst_plan()
    burst = plan.bursts[0]
    dq, dqs, on = rb.dram_changes(plan)
    assert on[:2] == [(burst.start, 1), (burst.release, 0)]
    assert dqs[:4] == [(burst.at(2), 1), (burst.at(3), 0), (burst.at(4), 1), (burst.at(5), 0)]
    edges = [instant for instant, _ in dqs if burst.start <= instant < burst.release]
    assert len(edges) == 2 + 128 and edges[-1] == pytest.approx(burst.bit_edge(127))
    assert dq[0] == (burst.bit_edge(0), int(plan.sent[0])) and dq[128] == (burst.bit_edge(128), 1)
    longer = burst_plan(postamble="one_and_half").bursts[0]
    _, dqs, on = rb.dram_changes(burst_plan(postamble="one_and_half"))
    assert on[1] == (longer.release, 0) and longer.release - longer.start == pytest.approx(135 * UNIT)
    assert dqs[130:132] == [(longer.bit_edge(128), 1), (longer.bit_edge(129), 0)]


def test_dram_sources_end_flat_and_follow_vddq():
    plan = burst_plan()
    lines = rb.dram_sources(plan, 0.665)
    assert [line.split()[0] for line in lines] == ["bdq", "bdqs_t", "bdqs_c", "bdram_on"]
    points = [float(word) for word in lines[1].split("pwl(time, ")[1].rstrip(")").split(", ")]
    times, volts = points[0::2], points[1::2]
    assert volts[-1] == volts[-2] and max(volts) == pytest.approx(0.665)
    on = [float(word) for word in lines[3].split("pwl(time, ")[1].rstrip(")").split(", ")][1::2]
    assert max(on) == 1.0 and on[-1] == 0.0


def test_levels_are_high_outside_the_data():
    plan = burst_plan()
    levels = plan.levels(400)
    for burst in plan.bursts:
        begin, end = plan.data_slots(burst)
        assert np.array_equal(levels[begin:end], plan.sent[burst.first:burst.first + 128])
        assert levels[begin - 4:begin].all() and levels[end:end + 5].all()
    assert plan.data_slots(plan.bursts[0])[0] * UNIT + plan.phase == pytest.approx(plan.bursts[0].bit_edge(0))


# ---------------------------------------------------------------- DQS edges at the pads

def pads(changes, time, released_noise=2e-3, swing=0.35):
    """T - C: 0 with a small ripple while released, +-swing while driven; changes [(instant, level)], level None
    for released."""
    levels = [0.0] + [0.0 if level is None else (swing if level else -swing) for _, level in changes]
    value = ramped(time, levels, [instant for instant, _ in changes], 20e-12)
    released = np.abs(value) < 1e-9
    return value + released_noise * np.sin(2 * np.pi * time / 13e-12) * released


TIME = np.arange(0, 3e-9, 0.25e-12)
# released, static low at 0.5 ns, one toggle, four data bits, half a cycle low, released
BURST = [(0.5e-9, 0), (0.5e-9 + 2 * UNIT, 1), (0.5e-9 + 3 * UNIT, 0), (0.5e-9 + 4 * UNIT, 1), (0.5e-9 + 5 * UNIT, 0),
         (0.5e-9 + 6 * UNIT, 1), (0.5e-9 + 7 * UNIT, 0), (0.5e-9 + 9 * UNIT, None)]


def test_strobe_crossings_ignore_a_released_pair():
    edges = rb.strobe_crossings(TIME, pads(BURST, TIME))
    assert edges == pytest.approx([0.5e-9 + k * UNIT for k in (2, 3, 4, 5, 6, 7)], abs=0.1e-12)


@pytest.mark.parametrize("bad", ["nan", "short"])
def test_strobe_crossings_refuse_bad_input(bad):
    difference = pads(BURST, TIME)
    if bad == "nan":
        difference[5000] = np.nan
        with pytest.raises(BenchError, match="not finite"):
            rb.strobe_crossings(TIME, difference)
    else:
        with pytest.raises(BenchError):
            rb.strobe_crossings(TIME, difference[:-3])


def test_preamble_cycles_counts_the_toggles_before_the_first_bit():
    first = 0.5e-9 + 4 * UNIT
    edges = rb.strobe_crossings(TIME, pads(BURST, TIME))
    assert rb.preamble_cycles(edges, first, 0.2e-9) == 1.0
    # two toggling cycles: the static cycle's second half toggles too
    longer = [(0.5e-9, 0), (0.5e-9 + UNIT / 2, 1), (0.5e-9 + 1.5 * UNIT, 0)] + BURST[1:]
    edges = rb.strobe_crossings(TIME, pads(longer, TIME))
    assert rb.preamble_cycles(edges, first, 0.2e-9) == 2.0
    with pytest.raises(BenchError, match="not finite"):
        rb.preamble_cycles(edges, np.nan, 0.2e-9)
    with pytest.raises(BenchError, match="not finite"):
        rb.preamble_cycles(np.r_[edges, np.nan], first, 0.2e-9)


def test_postamble_edges_after_the_last_bit():
    last = 0.5e-9 + 7 * UNIT
    edges = rb.strobe_crossings(TIME, pads(BURST, TIME))
    assert rb.postamble_edges(edges, last, 2.5e-9) == 0
    # a 1.5-cycle postamble: high one UI, low two, released
    longer = BURST[:-1] + [(0.5e-9 + 8 * UNIT, 1), (0.5e-9 + 9 * UNIT, 0), (0.5e-9 + 11 * UNIT, None)]
    edges = rb.strobe_crossings(TIME, pads(longer, TIME))
    assert rb.postamble_edges(edges, last, 2.5e-9) == 2
    with pytest.raises(BenchError, match="not finite"):
        rb.postamble_edges(edges, last, np.nan)


# ---------------------------------------------------------------- slicer clocks within the bursts

WINDOWS = [(0.0, 10e-9), (12e-9, 22e-9)]


@pytest.mark.parametrize("extra", [(0, 5e-9), (1, 15e-9)])
@pytest.mark.parametrize("side", ["e", "o"])
def test_clock_edge_mismatch_worst_window_either_side(extra, side):
    even = np.r_[np.arange(1e-9, 9e-9, 0.2e-9), np.arange(13e-9, 21e-9, 0.2e-9)]
    odd = even + 0.1e-9
    more = np.array([extra[1] + 0.05e-9, extra[1] + 0.07e-9])       # two more rises in one window
    if side == "e":
        even = np.sort(np.r_[even, more])
    else:
        odd = np.sort(np.r_[odd, more])
    worst, counts = rb.clock_edge_mismatch(even, odd, WINDOWS)
    assert worst == 2
    assert counts[extra[0]] == ((42, 40) if side == "e" else (40, 42))
    assert counts[1 - extra[0]] == (40, 40)
    assert rb.clock_edge_mismatch(even[:-1], even[:-1] + 1e-12, WINDOWS)[0] == 0


def test_clock_edge_mismatch_is_absolute_and_counts_within_the_windows():
    even = np.array([1e-9, 2e-9, 11e-9, 13e-9])      # 11 ns lies between the windows
    odd = np.array([1.1e-9, 13.1e-9, 14e-9, 15e-9])
    worst, counts = rb.clock_edge_mismatch(even, odd, WINDOWS)
    assert counts == [(2, 1), (1, 3)] and worst == 2


@pytest.mark.parametrize("bad", ["nan_e", "nan_o", "nan_window", "no_window", "shape"])
def test_clock_edge_mismatch_refuses_bad_input(bad):
    even, odd, windows = np.array([1e-9]), np.array([1.1e-9]), np.array(WINDOWS)
    if bad == "nan_e":
        even = np.array([np.nan])
    elif bad == "nan_o":
        odd = np.array([1e-9, np.nan])
    elif bad == "nan_window":
        windows = np.array([(0.0, np.nan)])
    elif bad == "no_window":
        windows = np.zeros((0, 2))
    else:
        windows = np.array([0.0, 1.0, 2.0])
    with pytest.raises(BenchError):
        rb.clock_edge_mismatch(even, odd, windows)


def test_clock_delays_pair_in_order_and_count():
    dram = np.arange(10) * 2 * UNIT + 1e-9
    rises = dram + 190e-12
    rises[1] += 1.5e-12
    delays = rb.clock_delays(np.r_[0.2e-9, rises, 5e-9], dram, 0.5e-9, 4e-9)
    assert delays == pytest.approx(np.r_[190e-12, 191.5e-12, np.full(8, 190e-12)], abs=1e-16)
    with pytest.raises(BenchError, match="answer"):
        rb.clock_delays(rises[1:], dram, 0.5e-9, 4e-9)
    with pytest.raises(BenchError, match="before"):
        rb.clock_delays(rises - 0.3e-9, dram - 0.1e-9 + 0.3e-9, 0.5e-9, 4e-9)
    with pytest.raises(BenchError, match="not finite"):
        rb.clock_delays(np.r_[rises, np.nan], dram, 0.5e-9, 4e-9)


def test_pad_edges_pick_each_dram_edges_arrival():
    dram = np.arange(6) * UNIT + 1e-9
    edges = np.r_[0.5e-9, dram + 170e-12 + np.array([9, 0, -3, 0, 0, 38]) * 1e-12, 2e-9]
    assert rb.pad_edges(edges, dram, 170e-12) == pytest.approx(edges[1:-1], abs=1e-18)
    with pytest.raises(BenchError, match="0 DQS edges"):
        rb.pad_edges(edges, dram, 130e-12)
    with pytest.raises(BenchError, match="2 DQS edges"):
        rb.pad_edges(np.sort(np.r_[edges, dram[2] + 150e-12]), dram, 170e-12)
    with pytest.raises(BenchError, match="not finite"):
        rb.pad_edges(edges, dram, np.nan)


@pytest.mark.parametrize("shift", [1.5e-12, -0.7e-12, 2.0e-12])
def test_first_bit_error_is_absolute_and_not_doubled(shift):
    delays = np.full(40, 190e-12)
    delays[1] += shift
    delays[0] += 5e-12            # the preamble's edge is not a data bit
    assert rb.first_bit_error(delays, 1, 21) == pytest.approx(abs(shift), abs=1e-18)
    assert rb.first_bit_error(delays, 1, 1) == 0.0
    with pytest.raises(BenchError):
        rb.first_bit_error(delays, 1, 40)
    delays[21] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        rb.first_bit_error(delays, 1, 21)


# ---------------------------------------------------------------- where the data sits

@pytest.mark.parametrize("shift", [-3, 0, 2])
def test_find_place_and_the_held_compare(shift):
    data = rb.prbs.prbs7(140)
    # received[k] is data[k + shift]; the received bits with no data bit read 1
    received = np.array([data[k + shift] if 0 <= k + shift < 128 else 1 for k in range(128)])
    found, errors = rb.find_place(received, data[:128])
    assert found == shift and errors == abs(shift)
    assert rb.compare_at(received, data[:128], shift) == abs(shift)
    assert rb.compare_at(received, data[:128], shift + 1) > 30


def test_find_place_counts_errors_and_refuses_noise():
    data = rb.prbs.prbs7(128)
    received = data.copy()
    received[[5, 70]] ^= 1
    assert rb.find_place(received, data) == (0, 2)
    with pytest.raises(BenchError):
        rb.find_place(np.zeros(128, np.int8), data)
    with pytest.raises(BenchError):
        rb.find_place(received[:100], data)


def test_a_weak_first_toggle_after_the_static_cycle_counts():
    """The first toggle after a long static cycle reaches only 50 mV at the pads: it is an edge pair."""
    changes = [(0.5e-9, 0), (0.5e-9 + 2 * UNIT, 1), (0.5e-9 + 3 * UNIT, 0), (0.5e-9 + 9 * UNIT, None)]
    difference = pads(changes, TIME)
    difference = np.where((TIME > 0.5e-9 + 2 * UNIT - 20e-12) & (TIME < 0.5e-9 + 3 * UNIT + 20e-12),
                          np.minimum(difference, 0.05), difference)
    assert rb.strobe_crossings(TIME, difference) == pytest.approx([0.5e-9 + 2 * UNIT, 0.5e-9 + 3 * UNIT], abs=1e-12)
