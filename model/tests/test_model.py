import math

import numpy as np
import pytest

from munodt import eye, model, prbs
from munodt.corner import BenchError

UNIT = model.UNIT
PS = 1e-12
Q_1E12 = 7.034484    # Q^-1(1e-12)


# ---------------------------------------------------------------- patterns

def test_training_bits_are_prbs9():
    bits = model.training_bits(511 * 2)
    assert np.array_equal(bits[:511], bits[511:])
    assert bits[:511].sum() == 256
    assert not np.array_equal(bits[:127], prbs.prbs7(127))


def test_nrz_edges_and_pwl():
    times, rising = model.nrz_edges([0, 1, 1, 0, 1], start=10 * PS, first=0)
    assert times == pytest.approx(10 * PS + np.array([1, 3, 4]) * UNIT)
    assert list(rising) == [True, False, True]
    points = [float(word) for word in model.pwl(zip(times, rising), 0.7).split()]
    assert points[2:6] == pytest.approx([times[0] - model.EDGE / 2, 0.0, times[0] + model.EDGE / 2, 0.7])


# ---------------------------------------------------------------- settling

def test_settling_extends_a_known_exponential():
    time = np.arange(0, 2e-9, STEP := 1e-12)
    value = 0.3 + 0.05 * np.exp(-time / 1.5e-9)
    settling = model.Settling.fit(time, value, 0.3)
    assert settling.tau == pytest.approx(1.5e-9, rel=1e-3)
    later = np.array([3e-9, 6e-9])
    assert settling(later) == pytest.approx(0.3 + 0.05 * np.exp(-later / 1.5e-9), abs=1e-6)


@pytest.mark.parametrize("value", [
    lambda time: 0.3 + 0.05 * np.exp(time / 1e-9),       # grows away
    lambda time: 0.3 + 0.05 * np.cos(time / 0.1e-9),     # crosses its final value
])
def test_settling_refuses_a_waveform_that_does_not_settle(value):
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(BenchError):
        model.Settling.fit(time, value(time), 0.3)


# ---------------------------------------------------------------- termination by superposition

FAST, SLOW, SLOW_SHARE = 25e-12, 1.2e-9, 0.1
LOW, HIGH = 0.31, 0.70


def step(time):
    """A known edge response: most of the swing fast, the rest with a slow tail, 0 before the edge."""
    time = np.maximum(np.asarray(time, float), 0.0)
    return (HIGH - LOW) * ((1 - SLOW_SHARE) * (1 - np.exp(-time / FAST)) + SLOW_SHARE * (1 - np.exp(-time / SLOW)))


def start(time):
    return LOW - 0.2 * np.exp(-np.asarray(time, float) / 0.9e-9)


def linear_pin(time, edges):
    level = start(time)
    for at, rising in edges:
        level += (1 if rising else -1) * step(time - at)
    return level


def bench_termination(curve=None):
    time = np.arange(0, model.TRAIN_AT, 0.5 * PS)
    pin = linear_pin(time, [(model.RISE_AT, True), (model.FALL_AT, False)])
    linear = np.linspace(LOW, HIGH, 11)
    return model.Termination.extract(time, pin, LOW, HIGH, linear, linear if curve is None else curve)


def test_superposition_reproduces_a_linear_pin():
    termination = bench_termination()
    bits = prbs.prbs7(80)
    times, rising = model.nrz_edges(bits)
    edges = list(zip(times, rising))
    time = np.arange(0.5e-9, 80 * UNIT, PS)
    assert termination(time, edges) == pytest.approx(linear_pin(time, edges), abs=0.3e-3)


def test_superposition_tells_a_rise_from_a_fall():
    termination = bench_termination()
    time = np.arange(3e-9, 4e-9, PS)
    rise = termination(time, [(3.2e-9, True)])
    fall = termination(time, [(3.2e-9, False)])
    assert rise - start(time) == pytest.approx(step(time - 3.2e-9), abs=2e-4)
    assert fall - start(time) == pytest.approx(-step(time - 3.2e-9), abs=2e-4)


def test_a_bench_run_without_its_edges_is_refused():
    time = np.arange(0, model.TRAIN_AT, 0.5 * PS)
    linear = np.linspace(LOW, HIGH, 11)
    with pytest.raises(BenchError):
        model.Termination.extract(time, start(time), LOW, HIGH, linear, linear)


def test_static_curve_of_the_termination():
    linear = np.linspace(LOW, HIGH, 11)
    curve = linear + 0.004 * np.sin(np.pi * (linear - LOW) / (HIGH - LOW))
    termination = bench_termination(curve)
    time = np.arange(2e-9, 9e-9, PS)
    edges = [(2.5e-9, True)]
    halfway = np.interp(0.5 * (LOW + HIGH), linear, curve)
    level = termination(np.array([20e-9]), [(2.5e-9, True), (12e-9, False)])
    assert level[0] == pytest.approx(LOW, abs=1e-4)
    assert termination(time, edges)[-1] == pytest.approx(HIGH, abs=2e-3)
    middle = termination(np.array([6e-9]), [])
    assert middle[0] == pytest.approx(start(6e-9), abs=1e-6)
    assert halfway - 0.5 * (LOW + HIGH) == pytest.approx(0.004, abs=1e-4)


# ---------------------------------------------------------------- CTLE

def integrate(u, step_size, tau_state, gain, tau_output, feed):
    """A degenerated amplifier with known constants: dv/dt = (u - v)/tau_state,
    dy/dt = gain (u - v/2) / tau_output - y / tau_output + feed du/dt."""
    v, y = 0.0, 0.0
    states, outputs = np.empty(u.size), np.empty(u.size)
    for index in range(u.size):
        states[index], outputs[index] = v, y
        v = u[index] + (v - u[index]) * math.exp(-step_size / tau_state)
        change = u[index + 1] - u[index] if index + 1 < u.size else 0.0
        y += step_size * (gain * (u[index] - v / 2) - y) / tau_output + feed * change
    return states, outputs


# the DC relation of the known amplifier: v = u
LINE = (np.linspace(-1, 1, 21), np.linspace(-1, 1, 21))


def random_nrz(seed, count, amplitude=0.2, rise=25e-12):
    generator = np.random.default_rng(seed)
    bits = generator.integers(0, 2, count)
    time = np.arange(0, count * UNIT, model.STEP)
    level = np.zeros_like(time)
    for index, bit in enumerate(bits):
        level += (2 * bit - 1 - (2 * bits[index - 1] - 1 if index else 0)) * amplitude * \
            np.clip((time - index * UNIT) / rise + 0.5, 0, 1) / 1.0
    return time, level


def test_ctle_fit_recovers_a_known_amplifier():
    _, u = random_nrz(1, 120)
    v, y = integrate(u, model.STEP, 200e-12, 1.5, 12e-12, 0.3)
    ctle = model.Ctle.fit(u, v, y, *LINE)
    assert ctle.tau == pytest.approx(12e-12, rel=0.05)
    assert ctle.rate[0] == pytest.approx(1 / 0.2, rel=0.05)
    _, other = random_nrz(2, 60)
    v_other, y_other = integrate(other, model.STEP, 200e-12, 1.5, 12e-12, 0.3)
    assert ctle.run(other, 0.0, 0.0) == pytest.approx(y_other, abs=0.01 * np.ptp(y_other))


def test_ctle_with_a_fast_degeneration_stays_stable():
    # a state five times faster than the grid step, where a plain Euler step of the relaxation diverges
    _, u = random_nrz(3, 60)
    v, y = integrate(u, model.STEP, 0.05e-12, 1.5, 12e-12, 0.0)
    ctle = model.Ctle.fit(u, v, y, *LINE)
    assert ctle.run(u, 0.0, 0.0) == pytest.approx(y, abs=0.05 * np.ptp(y))


@pytest.mark.parametrize("broken", ["nan", "short", "flat"])
def test_ctle_fit_refuses_garbled_training(broken):
    _, u = random_nrz(1, 40)
    v, y = integrate(u, model.STEP, 200e-12, 1.5, 12e-12, 0.3)
    if broken == "nan":
        y[50] = np.nan
    elif broken == "short":
        u, v, y = u[:50], v[:50], y[:50]
    else:
        u = np.full_like(u, 0.1)
    with pytest.raises(BenchError):
        model.Ctle.fit(u, v, y, *LINE)


# ---------------------------------------------------------------- kickback

def kick_shape(offsets, size):
    """A known kickback: a dip of size 2 ps after the CLK crossing, then a smaller overshoot."""
    return -size * np.exp(-((offsets - 4 * PS) / (2 * PS)) ** 2) + 0.3 * size * np.exp(-((offsets - 15 * PS) / (5 * PS)) ** 2)


def kick_bench(levels, sizes, decide_wrong=False, vdd=0.7):
    """Synthetic clocked and resting runs: the input held at each level for one segment, both slicers clocking
    with the lane's phases, each decision adding kick_shape signed by the decision."""
    time = np.arange(0, model.KICK_START + len(levels) * model.KICK_SEGMENT, 0.1 * PS)
    quiet = np.zeros_like(time)
    for index, level in enumerate(levels):
        quiet[time >= model.KICK_START + index * model.KICK_SEGMENT] = level
    clocked = quiet.copy()
    table = {"time": time}
    for name, phase in (("e", 23 * PS), ("o", 23 * PS + UNIT)):
        edges = phase + 2 * UNIT * np.arange(int(time[-1] / (2 * UNIT)) + 1)
        clock = np.zeros_like(time)
        q = np.zeros_like(time)
        for edge in edges:
            clock[(time >= edge) & (time < edge + UNIT)] = vdd
            level = np.interp(edge, time, quiet)
            size = np.interp(abs(level), [abs(levels[2]), abs(levels[0])], [sizes[1], sizes[0]])
            clocked += np.sign(level) * kick_shape(time - edge, size)
            decision = (level > 0) != decide_wrong
            q[time >= edge + 10 * PS] = vdd if decision else 0.0
        table[f"clk_{name}"] = np.convolve(clock, np.ones(50) / 50, mode="same")
        table[f"q{name}"] = q
    rest = {"time": time, "outp": quiet / 2, "outn": -quiet / 2}
    table["outp"], table["outn"] = clocked / 2, -clocked / 2
    return table, rest


def test_kickback_templates_recover_a_known_kick():
    levels = (0.08, -0.08, 0.04, -0.04)
    table, rest = kick_bench(levels, (0.025, 0.010))
    kickback = model.kickback_templates(table, rest, 0.7, 3 * PS, len(levels))
    offsets = kickback.offsets
    for level, size in ((0.08, 0.025), (0.04, 0.010), (-0.08, 0.025)):
        expected = np.sign(level) * kick_shape(offsets, size)
        assert kickback.template("e", level) == pytest.approx(expected, abs=1.5e-3)
    middle = kickback.template("o", 0.06)
    assert np.min(middle) == pytest.approx(-0.0175, abs=1e-3)
    assert kickback.phases["e"] == pytest.approx(23 * PS, abs=0.1 * PS)
    assert kickback.phases["o"] == pytest.approx(23 * PS + UNIT, abs=0.1 * PS)


def test_kickback_refuses_a_decision_against_the_input():
    levels = (0.08, -0.08, 0.04, -0.04)
    table, rest = kick_bench(levels, (0.025, 0.010), decide_wrong=True)
    with pytest.raises(BenchError, match="decided against"):
        model.kickback_templates(table, rest, 0.7, 3 * PS, len(levels))


def test_kickback_disturbance_follows_the_decision():
    offsets = np.arange(-model.KICK_BEFORE, UNIT - model.KICK_BEFORE, model.STEP)
    shape = kick_shape(offsets, 0.02)
    templates = {name: {True: (np.array([0.04, 0.08]), np.array([shape, shape])),
                        False: (np.array([0.04, 0.08]), np.array([-shape, -shape]))} for name in ("e", "o")}
    kickback = model.Kickback(offsets, templates, {"e": 0.0, "o": UNIT})
    time = np.arange(0, 1e-9, model.STEP)
    quiet = np.where(time < 0.5e-9, 0.06, -0.06)
    result = kickback.disturbance(time, quiet, {"e": [0.3e-9], "o": [0.7e-9]}, 3 * PS)
    assert np.interp(0.3e-9 + 4 * PS, time, result) == pytest.approx(-0.02, abs=1e-4)
    assert np.interp(0.7e-9 + 4 * PS, time, result) == pytest.approx(0.02, abs=1e-4)
    assert np.interp(0.5e-9, time, result) == pytest.approx(0.0, abs=1e-4)


def test_kickback_dip_of_a_known_fold():
    offsets = np.arange(-320, 321) * PS / 4
    traces = np.vstack([0.08 - 0.03 * np.exp(-(offsets / (3 * PS)) ** 2), 0.10 + 0 * offsets])
    one = eye.Eye(UNIT, 0.0, 0.1, offsets, traces, np.ones(2))
    assert model.kickback_dip(one) == pytest.approx(0.03 * (1 - math.exp(-(5 / 3) ** 2)), abs=1e-5)


# ---------------------------------------------------------------- statistical eye

def ramp_eye(width, offsets, count=20, slope=0.1 / (10 * PS)):
    """Every trace crosses zero at -width/2 and +width/2 with a steep slope: a deterministic eye of width."""
    trace = slope * (width / 2 - np.abs(offsets))
    return np.tile(np.clip(trace, -0.1, 0.1), (count, 1))


def test_opening_of_a_known_eye_with_known_jitter():
    offsets = np.arange(-UNIT, UNIT + 0.01 * PS, 0.25 * PS)
    width = 60 * PS
    ber = model.ber_curve(offsets, ramp_eye(width, offsets), 1e-4, math.hypot(PS, PS))
    expected = width - 2 * Q_1E12 * math.sqrt(2) * PS
    assert model.open_width(offsets, ber) == pytest.approx(expected, abs=0.2 * PS)


def test_opening_without_jitter_is_the_eye_width():
    offsets = np.arange(-UNIT, UNIT + 0.01 * PS, 0.25 * PS)
    ber = model.ber_curve(offsets, ramp_eye(50 * PS, offsets), 1e-4, 0.0)
    assert model.open_width(offsets, ber) == pytest.approx(50 * PS, abs=0.3 * PS)


def test_half_the_bits_crossing_move_the_edge_by_the_density():
    offsets = np.arange(-UNIT, UNIT + 0.01 * PS, 0.25 * PS)
    traces = np.vstack([ramp_eye(60 * PS, offsets, 10), np.full((10, offsets.size), 0.1)])
    ber = model.ber_curve(offsets, traces, 1e-4, PS)
    # half the traces cross, so each edge lies where Q = 2e-12, not 1e-12
    expected = 60 * PS - 2 * (-ndtri_of(2e-12)) * PS
    assert model.open_width(offsets, ber) == pytest.approx(expected, abs=0.2 * PS)


def ndtri_of(probability):
    from scipy.special import ndtri
    return ndtri(probability)


def test_a_closed_eye_opens_zero():
    offsets = np.arange(-UNIT, UNIT + 0.01 * PS, 0.25 * PS)
    ber = model.ber_curve(offsets, ramp_eye(10 * PS, offsets), 1e-4, 3 * PS)
    assert model.opening(offsets, ber) is None
    assert model.open_width(offsets, ber) == 0.0


def test_ber_crossing_in_both_orders():
    offsets = np.arange(0, 21) * PS
    log_ber = np.r_[np.linspace(-2, -20, 11), np.linspace(-14, -4, 10)]
    ber = 10.0 ** log_ber
    left, right = model.opening(offsets, ber)
    # falling at 1.8 decades a ps: -12 at 5.556 ps; rising from -14 at 11 ps at 1.111 decades a ps: -12 at 12.8 ps
    assert left == pytest.approx(50 / 9 * PS, abs=1e-3 * PS)
    assert right == pytest.approx(12.8 * PS, abs=1e-3 * PS)
    assert model.crossing(offsets, log_ber, -12, 5, 6) == pytest.approx(left)
    assert model.crossing(offsets, log_ber[::-1], -12, 14, 15) == pytest.approx(20 * PS - left)


def test_ber_that_never_rises_again_is_refused():
    offsets = np.arange(0, 21) * PS
    ber = 10.0 ** np.linspace(-2, -20, 21)
    with pytest.raises(BenchError, match="no eye edge"):
        model.opening(offsets, ber)


@pytest.mark.parametrize("offsets, traces", [
    (np.arange(5) * PS, np.zeros((2, 4))),
    (np.array([0, 1, 3, 4]) * PS, np.zeros((2, 4))),
    (np.arange(4) * PS, np.full((2, 4), np.nan)),
])
def test_ber_curve_refuses_garbled_input(offsets, traces):
    with pytest.raises(BenchError):
        model.ber_curve(offsets, traces, 1e-3, PS)


def test_long_run_counts_errors_at_a_known_rate():
    offsets = np.arange(-UNIT, UNIT + 0.01 * PS, 0.25 * PS)
    noise = 1e-3
    # each trace sits flat at a level whose error probability is 1 %
    traces = np.full((4, offsets.size), noise * 2.326348)
    errors = model.long_run(offsets, traces, noise, PS, PS, 200_000)
    assert errors == pytest.approx(2000, rel=0.1)
    assert model.long_run(offsets, np.full((4, offsets.size), 0.05), noise, PS, PS, 100_000) == 0
    assert model.long_run(offsets, np.full((4, offsets.size), -0.05), noise, PS, PS, 1000) == 1000


def test_long_run_jitter_moves_the_phase():
    offsets = np.arange(-UNIT, UNIT + 0.01 * PS, 0.25 * PS)
    # open only within +-2 ps: with 1 ps on data and on strobe, 1.414 ps in all, 15.7 % fall outside
    traces = np.tile(np.where(np.abs(offsets) < 2 * PS, 0.05, -0.05), (2, 1))
    errors = model.long_run(offsets, traces, 1e-4, PS, PS, 100_000)
    assert errors / 100_000 == pytest.approx(2 * ndtri_complement(2 / math.sqrt(2)), rel=0.05)


def ndtri_complement(x):
    from scipy.special import ndtr
    return ndtr(-x)


# ---------------------------------------------------------------- timing

def test_clock_edges_from_phases():
    edges = model.clock_edges({"e": 23 * PS, "o": 23 * PS + UNIT}, 2e-9, start=0.3e-9)
    assert edges["e"][0] == pytest.approx(23 * PS + 2 * 2 * UNIT)
    assert np.diff(edges["e"]) == pytest.approx(2 * UNIT)
    assert edges["o"][0] - edges["e"][0] == pytest.approx(UNIT)
    assert edges["e"][-1] <= 2e-9


def test_data_delay_of_a_known_waveform():
    bits = prbs.prbs7(200)
    time = np.arange(0, 200 * UNIT, PS)
    delay = 137 * PS
    difference = np.where(bits[np.clip(((time - delay) // UNIT).astype(int), 0, None)] == 1, 0.1, -0.1)
    assert eye.data_delay(time, difference, bits, 2e-9, model.UNIT) == pytest.approx(delay, abs=1.5 * PS)


def test_kickback_of_one_sign_only_is_mirrored():
    levels = (0.08, 0.06, 0.04, 0.03)
    table, rest = kick_bench(levels, (0.025, 0.010))
    kickback = model.kickback_templates(table, rest, 0.7, 3 * PS, len(levels))
    assert kickback.template("e", -0.06) == pytest.approx(-kickback.template("e", 0.06))
    assert np.min(kickback.template("e", 0.08)) == pytest.approx(-0.025, abs=1.5e-3)


def test_a_threshold_offset_takes_its_margin_from_one_bit_and_gives_it_to_the_other():
    """Flat traces: ones at +20 mV, zeros at -20 mV (signed: both +20 mV). A threshold of +5 mV leaves the ones
    15 mV and the zeros 25 mV, so the BER is the mean of Q(15 mV / noise) and Q(25 mV / noise)."""
    offsets = np.arange(-4, 5) * PS
    traces = np.full((2, offsets.size), 0.020)
    signs = np.array([1.0, -1.0])
    noise = 0.004
    expected = 0.5 * (model.q_function(0.015 / noise) + model.q_function(0.025 / noise))
    ber = model.ber_curve(offsets, traces, noise, 0.0, threshold=0.005, signs=signs)
    assert ber == pytest.approx(np.full(offsets.size, expected), rel=1e-9)
    assert model.ber_curve(offsets, traces, noise, 0.0, threshold=0.0, signs=signs) == pytest.approx(
        model.ber_curve(offsets, traces, noise, 0.0))


def test_a_threshold_offset_needs_the_signs():
    offsets = np.arange(-4, 5) * PS
    traces = np.full((2, offsets.size), 0.020)
    with pytest.raises(BenchError, match="sign"):
        model.ber_curve(offsets, traces, 0.004, 0.0, threshold=0.005)
    with pytest.raises(BenchError, match="sign"):
        model.ber_curve(offsets, traces, 0.004, 0.0, threshold=0.005, signs=np.array([1.0, 0.5]))


def test_the_kickback_input_holds_each_level_for_its_segment():
    """The stimulus of both kickback decks: vin at each input level from KICK_START + k KICK_SEGMENT on."""
    inputs = [0.42, 0.58, 0.46, 0.54]
    line = model.kickback_input(inputs).strip()
    assert line.startswith("vin in_drive 0 pwl(") and line.endswith(")")
    words = line[line.index("(") + 1:-1].split()
    times, levels = np.array(words[0::2], float), np.array(words[1::2], float)
    middles = model.KICK_START + (np.arange(4) + 0.5) * model.KICK_SEGMENT
    middles[0] = model.KICK_START / 2
    assert np.allclose(np.interp(middles, times, levels), inputs)
