import numpy as np
import pytest

from munodt import strobe
from munodt.corner import BenchError

PS = 1e-12


def ramp_clock(period, high_time, edge, cycles, delay=0.0, step=0.1 * PS, vdd=0.7):
    """A trapezoidal clock with known 50 % crossings: rise at delay + k*period + edge/2."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high_time) / edge, 0, 1)
    return time, vdd * (up - down)


# crossings

def test_crossings_rising_and_falling_of_a_known_clock():
    time, clock = ramp_clock(100 * PS, 50 * PS, 10 * PS, 4, delay=7 * PS)
    rises = strobe.crossings(time, clock, 0.35, True)
    falls = strobe.crossings(time, clock, 0.35, False)
    assert rises == pytest.approx(7 * PS + 5 * PS + np.arange(4) * 100 * PS, abs=0.01 * PS)
    assert falls == pytest.approx(7 * PS + 55 * PS + np.arange(4) * 100 * PS, abs=0.01 * PS)


def test_crossings_interpolate_between_points():
    rises = strobe.crossings([0.0, 10 * PS], [0.0, 1.0], 0.25, True)
    assert rises == pytest.approx([2.5 * PS])
    assert strobe.crossings([0.0, 10 * PS], [0.0, 1.0], 0.25, False).size == 0


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 1.0], [0, 1, 0]),
    ([0.0, 2.0, 1.0], [0, 1, 0]),
    ([0.0, 1.0], [0, 1, 0]),
    ([0.0, 1.0, 2.0], [0, np.nan, 0]),
    ([0.0], [0]),
    (["a", "b"], [0, 1]),
])
def test_crossings_refuse_garbled_input(time, values):
    with pytest.raises(BenchError):
        strobe.crossings(time, values, 0.5, True)


# delays

def test_delays_pair_each_reference_with_the_next_target():
    references = np.array([10.0, 110.0, 210.0]) * PS
    targets = np.array([5.0, 55.0, 155.0, 255.0]) * PS
    assert strobe.delays(references, targets, 80 * PS) == pytest.approx([45 * PS] * 3)


def test_delays_of_two_known_clocks_are_not_doubled_or_negated():
    time, reference = ramp_clock(166.67 * PS, 83.33 * PS, 20 * PS, 5)
    _, late = ramp_clock(166.67 * PS, 83.33 * PS, 10 * PS, 5, delay=45 * PS)
    result = strobe.delays(strobe.crossings(time, reference, 0.35, True), strobe.crossings(time, late, 0.35, True), 83 * PS)
    assert result == pytest.approx(45 * PS + 5 * PS - 10 * PS, abs=0.02 * PS)


def test_delays_fail_on_a_missing_edge():
    references = np.array([10.0, 110.0, 210.0]) * PS
    with pytest.raises(BenchError):
        strobe.delays(references, np.array([55.0, 255.0]) * PS, 80 * PS)
    with pytest.raises(BenchError):
        strobe.delays(references, np.array([55.0, 155.0]) * PS, 80 * PS)
    with pytest.raises(BenchError):
        strobe.delays(np.array([]), np.array([55.0]) * PS, 80 * PS)


def test_delays_fail_when_two_references_share_a_target():
    with pytest.raises(BenchError):
        strobe.delays(np.array([10.0, 20.0]) * PS, np.array([40.0]) * PS, 80 * PS)


# duty cycle

def test_spacing_error_of_a_skewed_odd_clock():
    even = np.array([0.0, 166.0, 332.0]) * PS
    assert strobe.spacing_error(even, even[:-1] + 85 * PS) == pytest.approx([2 * PS, 2 * PS])
    assert strobe.spacing_error(even, even[:-1] + 80 * PS) == pytest.approx([-3 * PS, -3 * PS])


def test_spacing_error_fails_on_a_missing_or_extra_edge():
    even = np.array([0.0, 166.0, 332.0]) * PS
    with pytest.raises(BenchError):
        strobe.spacing_error(even, np.array([83.0]) * PS)
    with pytest.raises(BenchError):
        strobe.spacing_error(even, np.array([83.0, 90.0, 249.0]) * PS)
    with pytest.raises(BenchError):
        strobe.spacing_error(even[:1], np.array([83.0]) * PS)


# sampling error and worst pick

def test_sampling_error_signs():
    # 50 ps to the pin, 4 ps aperture, 10 ps CTLE, UI 83.333 ps: 44 - 41.67
    assert strobe.sampling_error(50.0, 4.0, 10.0, 83.333) == pytest.approx(2.3335)
    assert strobe.sampling_error(40.0, 4.0, 10.0, 83.333) == pytest.approx(-7.6665)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert strobe.worst([1.5, -3.0]) == -3.0
    assert strobe.worst([-3.0, 1.5]) == -3.0
    assert strobe.worst([4.0, -2.0]) == 4.0
    assert strobe.worst([-2.0, 4.0]) == 4.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf]])
def test_worst_refuses_empty_or_non_finite(values):
    with pytest.raises(BenchError):
        strobe.worst(values)


# whole clock measurement on synthetic waveforms

def test_clock_figures_on_synthetic_waveforms():
    period, edge, vdd = strobe.PERIOD, 20 * PS, 0.7
    cycles = strobe.CYCLES + 1
    time, pad_t = ramp_clock(period, period / 2, edge, cycles, delay=strobe.START)
    low = vdd * 40 / 90
    pad_t = low + pad_t * (vdd - low) / vdd
    pad_c = vdd + low - pad_t
    crossing = edge / 2
    _, clock_true = ramp_clock(period, period / 2, 8 * PS, cycles, delay=strobe.START + crossing + 10 * PS - 4 * PS)
    _, clock_complement = ramp_clock(period, period / 2, 8 * PS, cycles,
                                     delay=strobe.START + period / 2 + crossing + 10 * PS - 4 * PS)
    _, middle = ramp_clock(period, period / 2, 8 * PS, cycles, delay=strobe.START + crossing + 30 * PS - 4 * PS)
    middle = vdd - middle
    _, clk_e = ramp_clock(period, period / 2, 8 * PS, cycles, delay=strobe.START + crossing + 48 * PS - 4 * PS)
    _, clk_o = ramp_clock(period, period / 2, 8 * PS, cycles, delay=strobe.START + period / 2 + crossing + 49 * PS - 4 * PS)
    table = {"time": time, "pad_t": pad_t, "pad_c": pad_c, "clock_true": clock_true,
             "clock_complement": clock_complement, "even_middle": middle, "clk_e": clk_e, "clk_o": clk_o}
    figures = strobe.clock_figures(table, vdd)
    assert figures["strobe_delay_ps"] == pytest.approx(48.0, abs=0.05)
    assert figures["strobe_delay_odd_ps"] == pytest.approx(49.0, abs=0.05)
    assert figures["dqs_amp_share_ps"] == pytest.approx(10.0, abs=0.05)
    assert figures["code_chain_share_ps"] == pytest.approx(38.0, abs=0.05)
    assert figures["code_first_stage_ps"] == pytest.approx(20.0, abs=0.05)
    assert figures["clk_duty_error_ps"] == pytest.approx(1.0, abs=0.05)
    assert figures["dqs_pad_low_mv"] == pytest.approx(low * 1e3, abs=0.5)


def test_clock_figures_fail_on_a_dead_clock():
    time = np.linspace(0, strobe.START + strobe.CYCLES * strobe.PERIOD, 20000)
    _, pad_t = ramp_clock(strobe.PERIOD, strobe.PERIOD / 2, 20 * PS, strobe.CYCLES + 1, delay=strobe.START,
                          step=time[1] - time[0])
    pad_t = pad_t[:time.size]
    flat = np.zeros_like(time)
    table = {"time": time, "pad_t": pad_t, "pad_c": 0.7 - pad_t, "clock_true": flat, "clock_complement": flat,
             "even_middle": flat, "clk_e": flat, "clk_o": flat}
    with pytest.raises(BenchError):
        strobe.clock_figures(table, 0.7)


# decks

def test_clock_deck_holds_no_source_inside_the_strobe_and_drives_both_pads():
    deck = strobe.clock_deck(0.7, 0.7, 87)
    assert "xstrobe pad_t pad_c strobe_en" in deck
    assert "rdrive_t drive_t pad_t 40.0" in deck and "rdrive_c drive_c pad_c 40.0" in deck
    assert "odt_array u=4" in deck
    # code 87 = 1010111: C0 C1 C2 C4 C6 high
    for bit, level in enumerate([1, 1, 1, 0, 1, 0, 1]):
        assert f"vcode_c{bit} code_c{bit}_source 0 {0.7 * level}" in deck


def test_gated_deck_holds_the_read_gate_low_and_both_pads_high():
    deck = strobe.gated_deck(0.7, 0.7, 87)
    assert "vstrobe_en strobe_en_source 0 0\n" in deck
    assert "pulse(0.7 0.7" in deck and "pulse(0 " not in deck


def test_clock_deck_opens_the_read_gate_after_the_operating_point():
    deck = strobe.clock_deck(0.7, 0.7, 87)
    assert f"vstrobe_en strobe_en_source 0 pulse(0 0.7 {strobe.GATE_OPEN}" in deck
    assert strobe.GATE_OPEN < strobe.START
