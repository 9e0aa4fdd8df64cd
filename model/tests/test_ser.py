import numpy as np
import pytest

from munodt import prbs, ser
from munodt.corner import BenchError
from waveforms import pwl_level, pulse_train

STEP = 0.25e-12
UNIT = ser.UNIT
PERIOD = ser.PERIOD
VDD = 0.7


def clock(time, first, high, period=PERIOD, count=40):
    return pulse_train(time, first + period * np.arange(count), high)


def serial(time, bits, first, edge=8e-12):
    """NRZ bits from first, one each UNIT, with linear edges centred on the UI boundaries."""
    points = [(0.0, VDD * bits[0])]
    for index in range(1, bits.size):
        if bits[index] != bits[index - 1]:
            at = first + index * UNIT
            points += [(at - edge / 2, VDD * bits[index - 1]), (at + edge / 2, VDD * bits[index])]
    at, level = zip(*points)
    return np.interp(time, at, level)


def test_duty_error_reads_the_high_time_against_half_the_period():
    time = np.arange(0, 5e-9, STEP)
    wave = clock(time, 100e-12, PERIOD / 2 + 3e-12)
    assert ser.duty_error(time, wave, VDD / 2, 0.0) == pytest.approx(3e-12, abs=0.05e-12)
    wave = clock(time, 100e-12, PERIOD / 2 - 2e-12)
    assert ser.duty_error(time, wave, VDD / 2, 0.0) == pytest.approx(-2e-12, abs=0.05e-12)


def test_duty_error_needs_edges():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        ser.duty_error(time, np.zeros(time.size), VDD / 2, 0.0)


def test_clock_to_output_is_the_delay_after_the_last_clock_rise():
    time = np.arange(0, 3e-9, STEP)
    ck = clock(time, 100e-12, PERIOD / 2)
    ckb = clock(time, 100e-12 + PERIOD / 2, PERIOD / 2)
    bits = np.tile([1, 0, 0, 1, 1, 0], 6)
    out = serial(time, bits, 100e-12 + 14e-12)
    assert ser.clock_to_output(time, (ck, ckb), out, VDD / 2, 0.0) == pytest.approx(14e-12, abs=0.2e-12)


def test_sampled_bits_and_alignment_find_a_prbs_without_errors():
    time = np.arange(0, 10e-9, STEP)
    sent = prbs.prbs7(110)
    out = serial(time, sent, 200e-12)
    received = ser.sample_bits(time, out, VDD / 2, 200e-12, 96)
    assert prbs.align(received, prbs.prbs7(96 + prbs.PERIOD)) == (0, 0)


def test_sampling_a_ui_late_shows_as_the_offset():
    time = np.arange(0, 10e-9, STEP)
    sent = prbs.prbs7(110)
    out = serial(time, sent, 200e-12)
    received = ser.sample_bits(time, out, VDD / 2, 200e-12 + 0.9 * UNIT, 96)
    assert prbs.align(received, prbs.prbs7(96 + prbs.PERIOD)) == (1, 0)


def test_two_swapped_bits_a_word_show_as_errors():
    time = np.arange(0, 10e-9, STEP)
    sent = prbs.prbs7(112).reshape(-1, 8)
    out = serial(time, sent[:, [1, 0, 2, 3, 4, 5, 6, 7]].reshape(-1), 200e-12)
    received = ser.sample_bits(time, out, VDD / 2, 200e-12, 96)
    assert prbs.align(received, prbs.prbs7(96 + prbs.PERIOD))[1] > 0


def test_sampling_past_the_end_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        ser.sample_bits(time, np.zeros(time.size), VDD / 2, 0.0, 96)


def test_pulse_widths_find_the_single_ui_pulses():
    time = np.arange(0, 3e-9, STEP)
    # a 1 UI high pulse, a 1 UI low gap, a 2 UI high run, then a short 0.9 UI pulse
    rises = np.array([200e-12, 200e-12 + 2 * UNIT, 200e-12 + 6 * UNIT])
    wave = pulse_train(time, rises, UNIT, edge=6e-12)
    wave += pulse_train(time, [200e-12 + 3 * UNIT], UNIT, edge=6e-12)
    wave = np.clip(wave, 0, VDD)
    wave += pulse_train(time, [200e-12 + 9 * UNIT], 0.9 * UNIT, edge=6e-12)
    shortest, longest = ser.pulse_widths(time, wave, VDD / 2, 0.0, time[-1])
    assert shortest == pytest.approx(0.9 * UNIT, abs=0.1e-12)
    assert longest == pytest.approx(UNIT, abs=0.1e-12)


def test_pulse_widths_need_a_pulse():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        ser.pulse_widths(time, np.full(time.size, VDD), VDD / 2, 0.0, time[-1])


def test_reset_held_counts_the_time_below_half_the_supply():
    time = np.arange(0, 2e-9, STEP)
    wave = VDD - pulse_train(time, [500e-12], 100e-12, edge=4e-12)
    assert ser.reset_held(time, wave, VDD / 2, 0.0, 1.5e-9) == pytest.approx(100e-12, abs=1e-12)
    assert ser.reset_held(time, np.full(time.size, VDD), VDD / 2, 0.0, 1.5e-9) == 0


def test_td_sources_launch_each_word_after_its_edge():
    edges = 600e-12 + ser.WORD * np.arange(4)
    words = np.array([[0] * 8, [1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 0, 0, 1, 1, 0, 1], [1] * 8])
    delay = ser.launch_delay("ss")
    text = "\n".join(ser.td_sources(VDD, edges, words, [0, 1, 1, 0], [1, 0, 0, 0], delay))
    after = delay + ser.SOURCE_EDGE + 1e-12
    for word in range(4):
        for bit in range(8):
            level = pwl_level(text, f"vtd{bit}", edges[word] + after)
            assert level == pytest.approx(VDD * words[word, bit])
    assert pwl_level(text, "vts", edges[1] + after) == pytest.approx(VDD)
    assert pwl_level(text, "vrst", edges[0] + after) == pytest.approx(VDD)
    assert pwl_level(text, "vrst", edges[1] + after) == pytest.approx(0)
    # before the launch the old word holds
    assert pwl_level(text, "vtd0", edges[1] + delay - 1e-12) == pytest.approx(0)


def test_launch_delay_is_latest_at_the_slow_corners():
    assert ser.launch_delay("ss") > ser.launch_delay("tt") > ser.launch_delay("ff")
    with pytest.raises(BenchError):
        ser.launch_delay("nokit")


def test_td_sources_refuse_bad_words():
    edges = ser.WORD * np.arange(2)
    with pytest.raises(BenchError):
        ser.td_sources(VDD, edges, np.array([[0, 1, 2, 0, 0, 0, 0, 0]]), [0], [0], 0.0)
    with pytest.raises(BenchError):
        ser.td_sources(VDD, edges, np.zeros((3, 8), int), [0] * 3, [0] * 3, 0.0)


def test_extend_edges_adds_whole_periods_and_checks_the_run():
    edges = ser.extend_edges([0.61e-9, 0.61e-9 + ser.WORD, 0.61e-9 + 2 * ser.WORD], 5)
    assert edges.size == 5
    assert np.allclose(np.diff(edges), ser.WORD)
    # the first period may be a few ps short, the later ones not
    early = ser.extend_edges([0.614e-9, 0.61e-9 + ser.WORD, 0.61e-9 + 2 * ser.WORD], 4)
    assert np.allclose(np.diff(early[1:]), ser.WORD)
    with pytest.raises(BenchError):
        ser.extend_edges([0.61e-9, 0.61e-9 + ser.WORD], 5)
    with pytest.raises(BenchError):
        ser.extend_edges([0.61e-9, 0.61e-9 + ser.WORD, 0.61e-9 + 1.5 * ser.WORD], 5)
    with pytest.raises(BenchError):
        ser.extend_edges([0.61e-9, 0.61e-9 + ser.WORD / 2, 0.61e-9 + 1.5 * ser.WORD], 5)


def test_instances_count_the_finfets_of_the_named_cells():
    netlist = (".subckt a x y\nN1 x y 0 0 nmos_lvt nfin=1\nN2 x y 0 0 pmos_lvt nfin=1\nC1 x 0 1f\n.ends\n"
               ".subckt b x\nN1 x x 0 0 nmos_lvt nfin=1\nxa x x a\n.ends\n")
    assert ser.instances(netlist, ("a", "b")) == 3
    with pytest.raises(BenchError):
        ser.instances(netlist, ("a", "c"))


def test_first_bit_edge_counts_from_the_ck_rise_before_the_launch():
    time = np.arange(0, 3e-9, STEP)
    ck = clock(time, 100e-12, PERIOD / 2)
    ckb = clock(time, 100e-12 + PERIOD / 2, PERIOD / 2)
    rise = 100e-12 + 4 * PERIOD
    # TX_CLK a little or much later than its CK rise gives the same edge
    for lag in (30e-12, 60e-12):
        edge = ser.first_bit_edge(time, ck, ckb, VDD / 2, rise + lag)
        assert edge == pytest.approx(rise + ser.LATENCY_UI * UNIT, abs=0.3e-12)
    with pytest.raises(ValueError):
        ser.first_bit_edge(time, ck, ckb, VDD / 2, 50e-12)


def test_parked_reads_the_current_and_the_clock_levels_with_en_low():
    time = np.arange(0, 300e-12, STEP)
    table = {"time": time, "ivser": np.full(time.size, -2e-6), "ck": np.full(time.size, 0.01),
             "ckb": np.full(time.size, VDD - 0.03)}
    current, off = ser.parked(table, VDD, 100e-12, 200e-12)
    assert current == pytest.approx(2e-6)
    assert off == pytest.approx(0.03)
    with pytest.raises(ValueError):
        ser.parked(table, VDD, 400e-12, 500e-12)


def test_input_window_reads_setup_to_the_fall_and_hold_from_the_rise():
    time = np.arange(0, 4e-9, STEP)
    clk4 = clock(time, 100e-12, ser.WORD / 2, period=ser.WORD, count=6)
    # the data changes 200 ps after each clk4 rise: 133 ps before the fall, 200 ps after the rise
    changes = 100e-12 + ser.WORD * np.arange(5) + 200e-12
    data = pulse_train(time, changes[0::2], ser.WORD, edge=4e-12)
    setup, hold = ser.input_window(time, clk4, data, VDD / 2, 0.0)
    assert setup == pytest.approx(ser.WORD / 2 - 200e-12, abs=0.5e-12)
    assert hold == pytest.approx(200e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        ser.input_window(time, clk4, np.zeros(time.size), VDD / 2, 0.0)


def test_clock_to_output_needs_an_output_change():
    time = np.arange(0, 2e-9, STEP)
    ck = clock(time, 100e-12, PERIOD / 2)
    with pytest.raises(ValueError):
        ser.clock_to_output(time, (ck, VDD - ck), np.full(time.size, VDD), VDD / 2, 0.0)


def test_reset_held_refuses_an_empty_window():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        ser.reset_held(time, np.full(time.size, VDD), VDD / 2, 500e-12, 400e-12)


def test_same_clock_refuses_a_shifted_tx_clk():
    time = np.arange(0, 3e-9, STEP)
    edges = 300e-12 + ser.WORD * np.arange(5)
    tx_clk = pulse_train(time, edges, ser.WORD / 2)
    ser.same_clock(time, tx_clk, VDD / 2, edges)
    with pytest.raises(ValueError):
        ser.same_clock(time, tx_clk, VDD / 2, edges + 5e-12)


def test_post_cursor_errors_accept_the_inverse_one_ui_later():
    time = np.arange(0, 10e-9, STEP)
    sent = prbs.prbs7(100)
    # OUT parked high before the first bit, OUT_POST_B the inverse of OUT one UI later
    out = serial(time, np.concatenate([[1], sent]), 200e-12 - UNIT)
    post = serial(time, 1 - np.concatenate([[1, 1], sent]), 200e-12 - UNIT)
    assert ser.post_cursor_errors(time, out, post, VDD / 2, 200e-12, 96) == 0


def test_post_cursor_errors_catch_a_missing_inversion_or_delay():
    time = np.arange(0, 10e-9, STEP)
    sent = prbs.prbs7(100)
    out = serial(time, np.concatenate([[1], sent]), 200e-12 - UNIT)
    same = serial(time, np.concatenate([[1, 1], sent]), 200e-12 - UNIT)
    undelayed = serial(time, 1 - np.concatenate([[1], sent]), 200e-12 - UNIT)
    two_late = serial(time, 1 - np.concatenate([[1, 1, 1], sent]), 200e-12 - UNIT)
    assert ser.post_cursor_errors(time, out, same, VDD / 2, 200e-12, 96) == 96
    for wrong in (undelayed, two_late):
        assert ser.post_cursor_errors(time, out, wrong, VDD / 2, 200e-12, 96) > 20


def test_post_cursor_errors_count_the_parked_bit_and_need_the_samples():
    time = np.arange(0, 10e-9, STEP)
    sent = prbs.prbs7(100)
    out = serial(time, np.concatenate([[1], sent]), 200e-12 - UNIT)
    # a post slice that sits high over the first bit (still parked) misses that one UI only
    post = serial(time, np.concatenate([[1, 1], 1 - sent]), 200e-12 - UNIT)
    assert ser.post_cursor_errors(time, out, post, VDD / 2, 200e-12, 96) == 1
    with pytest.raises(ValueError):
        ser.post_cursor_errors(time[:400], out[:400], post[:400], VDD / 2, 200e-12, 96)


def test_parked_after_counts_the_uis_that_are_not_high_on_both_outputs():
    time = np.arange(0, 2e-9, STEP)
    # a burst ending in ... 1, 0 at 200 ps + 10 UI, then parked high
    out = serial(time, np.array([1] * 9 + [0] + [1] * 6), 200e-12)
    post = serial(time, np.array([0] * 10 + [1] + [1] * 5), 200e-12)
    begin = 200e-12 + 10 * UNIT
    assert ser.parked_after(time, out, post, VDD / 2, begin) == 0
    # the post slice one UI late to park, or OUT not parked at all
    late = serial(time, np.array([0] * 11 + [1] * 5), 200e-12)
    assert ser.parked_after(time, out, late, VDD / 2, begin) == 1
    assert ser.parked_after(time, np.zeros(time.size), post, VDD / 2, begin) == 2
    with pytest.raises(ValueError):
        ser.parked_after(time, out, post, VDD / 2, time[-1])


def test_strobe_phase_errors_want_dqs_high_in_each_words_first_ui():
    time = np.arange(0, 10e-9, STEP)
    first = 200e-12
    high_first = serial(time, np.tile([1, 0], 60), first)
    low_first = serial(time, np.tile([0, 1], 60), first)
    assert ser.strobe_phase_errors(time, high_first, VDD / 2, first, 96) == 0
    assert ser.strobe_phase_errors(time, low_first, VDD / 2, first, 96) == 96
    # a strobe one UI late, and one UI in error
    assert ser.strobe_phase_errors(time, high_first, VDD / 2, first + UNIT, 96) == 96
    one_wrong = np.tile([1, 0], 60)
    one_wrong[9] = 1
    assert ser.strobe_phase_errors(time, serial(time, one_wrong, first), VDD / 2, first, 96) == 1


def test_strobe_phase_errors_read_the_threshold_and_refuse_a_nan():
    time = np.arange(0, 10e-9, STEP)
    first = 200e-12
    # a strobe that swings only to 0.4 VDD is low everywhere at VDD / 2 and high at VDD / 4
    faint = 0.4 * serial(time, np.tile([1, 0], 60), first)
    assert ser.strobe_phase_errors(time, faint, VDD / 2, first, 96) == 48
    assert ser.strobe_phase_errors(time, faint, VDD / 4, first, 96) == 0
    broken = serial(time, np.tile([1, 0], 60), first)
    broken[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        ser.strobe_phase_errors(time, broken, VDD / 2, first, 96)
