import numpy as np
import pytest

from munodt import prbs, write_model
from munodt.corner import BenchError

HIGH, LOW = 0.70, 0.35
IP_HIGH, IP_LOW = 0.70, 0.33
TAU = 40e-12                   # the channel: one RC, whose step response is known
DELAY = 150e-12                # IP pad to the RC's input
UNIT = 1 / 12e9


def rc_pad(time, edges):
    """The exact DRAM pad of a linear channel for edges ((time, rising)), parked high before the first."""
    level = np.full(time.size, HIGH)
    for at, rising in edges:
        later = time > at + DELAY
        change = (HIGH - LOW) * (1 - np.exp(-(time[later] - at - DELAY) / TAU))
        level[later] += change if rising else -change
    return level


def ip_pad(time, edges, edge=10e-12):
    """The IP pad: ramps centred on each edge's time, so it crosses its middle level there."""
    points = [(0.0, IP_HIGH)]
    for at, rising in edges:
        points += [(at - edge / 2, IP_LOW if rising else IP_HIGH), (at + edge / 2, IP_HIGH if rising else IP_LOW)]
    return np.interp(time, *zip(*points))


def step_run():
    time = np.arange(0, write_model.T_STOP, 0.5e-12)
    edges = [(write_model.T_FALL + 30e-12, False), (write_model.T_RISE + 30e-12, True)]
    return time, rc_pad(time, edges), ip_pad(time, edges)


def steps():
    time, pad, ip = step_run()
    return write_model.Steps.extract(time, pad, ip, LOW, IP_LOW)


def test_a_linear_channel_is_rebuilt_exactly_from_its_two_steps():
    model = steps()
    assert model.high == pytest.approx(HIGH, abs=1e-6)
    assert model.middle == pytest.approx((IP_HIGH + IP_LOW) / 2, abs=1e-6)
    bits = np.array([1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0])
    time = np.arange(0, 3e-9, 0.25e-12)
    changes = np.flatnonzero(np.diff(np.r_[1, bits]))
    edges = [(0.2e-9 + index * UNIT, bool(bits[index])) for index in changes]
    assert np.max(np.abs(model(time, edges) - rc_pad(time, edges))) < 1e-4


def test_the_post_slice_takes_a_quarter_off_a_repeated_bit():
    model = steps()
    time = np.arange(0, 4e-9, 0.25e-12)
    # a long zero from 0.5 ns: the main slice falls, the post slice follows it one UI later the other way, so the
    # pad settles a quarter of the swing above the low level; a lone one then reaches the full high level's side
    edges = [(0.5e-9, False), (2.0e-9, True), (2.0e-9 + UNIT, False)]
    pad = model.with_post(time, edges, UNIT)
    settled = np.interp(1.9e-9, time, pad)
    assert settled == pytest.approx(LOW + 0.25 * (HIGH - LOW), abs=2e-3)
    # in the UI before the post slice's first edge the pad follows the main slice's three quarters of a fall
    main_only = np.interp(0.5e-9 + DELAY + UNIT - 1e-12, time, pad)
    expected = HIGH - 0.75 * (HIGH - LOW) * (1 - np.exp(-(UNIT - 1e-12) / TAU))
    assert main_only == pytest.approx(expected, abs=1e-3)
    # with the whole pin on the main slice it is the plain model
    assert np.allclose(model.with_post(time, edges, UNIT, main=1.0), model(time, edges))
    with pytest.raises(BenchError):
        model.with_post(time, edges, UNIT, main=0.0)


def test_opposed_levels_move_a_repeated_bit_to_the_measured_level():
    import dataclasses
    linear = steps()
    time = np.arange(0, 4e-9, 0.25e-12)
    edges = [(0.5e-9, False), (2.0e-9, True), (2.0e-9 + UNIT, False)]
    # opposed levels at their linear shares: the same waveform
    shares = (LOW + 0.75 * (HIGH - LOW), LOW + 0.25 * (HIGH - LOW))
    same = dataclasses.replace(linear, opposed=shares)
    assert np.allclose(same.with_post(time, edges, UNIT), linear.with_post(time, edges, UNIT), atol=1e-9)
    # a main-down, post-up level 12 mV above its share: a long zero settles there, and both slices up are untouched
    raised = dataclasses.replace(linear, opposed=(shares[0], shares[1] + 0.012))
    pad = raised.with_post(time, edges, UNIT)
    assert np.interp(1.9e-9, time, pad) == pytest.approx(shares[1] + 0.012, abs=2e-3)
    assert np.interp(0.3e-9, time, pad) == pytest.approx(HIGH, abs=1e-6)
    # the opposite sign moves it down
    lowered = dataclasses.replace(linear, opposed=(shares[0], shares[1] - 0.012))
    assert np.interp(1.9e-9, time, lowered.with_post(time, edges, UNIT)) == pytest.approx(shares[1] - 0.012, abs=2e-3)


def test_a_post_slice_that_fell_in_the_preamble_starts_the_burst_from_the_repeated_high():
    import dataclasses
    linear = steps()
    time = np.arange(0, 4e-9, 0.25e-12)
    # the post slice falls at 0.5 ns with the main slice high (the preamble), so the pad settles a quarter of the
    # swing below the high level; the main slice's first fall at 2.0 ns then takes it to the whole low level, and
    # the post slice rises one UI after it
    edges = [(2.0e-9, False)]
    pad = linear.with_post(time, edges, UNIT, post_falls=0.5e-9)
    assert np.interp(1.9e-9, time, pad) == pytest.approx(HIGH - 0.25 * (HIGH - LOW), abs=2e-3)
    assert np.interp(0.5e-9 + DELAY - 1e-12, time, pad) == pytest.approx(HIGH, abs=1e-6)
    # in the UI after the main slice's fall both slices are down: the whole pin's fall from the repeated high
    at = 2.0e-9 + DELAY + UNIT - 1e-12
    expected = HIGH - 0.25 * (HIGH - LOW) - 0.75 * (HIGH - LOW) * (1 - np.exp(-(UNIT - 1e-12) / TAU))
    assert np.interp(at, time, pad) == pytest.approx(expected, abs=2e-3)
    # then the post slice's rise leaves the main slice's three quarters: the repeated low
    assert np.interp(3.9e-9, time, pad) == pytest.approx(LOW + 0.25 * (HIGH - LOW), abs=2e-3)
    # without post_falls the post slice parks high with the main one, and the first UI is the main's fall alone
    parked = linear.with_post(time, edges, UNIT)
    assert np.interp(1.9e-9, time, parked) == pytest.approx(HIGH, abs=1e-6)
    # an opposed level 12 mV above its share moves the preamble's repeated high by it
    shares = (LOW + 0.75 * (HIGH - LOW), LOW + 0.25 * (HIGH - LOW))
    raised = dataclasses.replace(linear, opposed=(shares[0] + 0.012, shares[1]))
    assert np.interp(1.9e-9, time, raised.with_post(time, edges, UNIT, post_falls=0.5e-9)) == pytest.approx(
        shares[0] + 0.012, abs=2e-3)
    for wrong in (2.5e-9, float("nan")):
        with pytest.raises(BenchError, match="post slice"):
            linear.with_post(time, edges, UNIT, post_falls=wrong)


def test_a_lone_zero_dips_as_its_rc_does():
    model = steps()
    time = np.arange(0, 2e-9, 0.25e-12)
    dip = model(time, [(0.5e-9, False), (0.5e-9 + UNIT, True)])
    # the RC falls for one UI and recovers: its lowest point is at the rise, one delay on
    expected = HIGH - (HIGH - LOW) * (1 - np.exp(-UNIT / TAU))
    assert dip.min() == pytest.approx(expected, abs=1e-4)
    assert time[np.argmin(dip)] == pytest.approx(0.5e-9 + UNIT + DELAY, abs=1e-12)
    assert dip[-1] == pytest.approx(HIGH, abs=1e-4)


def test_edges_are_timed_at_the_ip_pad():
    model = steps()
    time = np.arange(0, 2e-9, 0.25e-12)
    sent = [(0.4e-9, False), (0.6e-9, True), (0.7e-9, False)]
    found = model.edges(time, ip_pad(time, [(0.1e-9, True)] + sent), 0.2e-9)
    assert [rising for _, rising in found] == [False, True, False]
    assert np.allclose([at for at, _ in found], [at for at, _ in sent], atol=0.1e-12)


def test_garbled_step_runs_and_edges_fail():
    time, pad, ip = step_run()
    broken = pad.copy()
    broken[100] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        write_model.Steps.extract(time, broken, ip, LOW, IP_LOW)
    with pytest.raises(BenchError, match="equal length"):
        write_model.Steps.extract(time, pad[:-1], ip, LOW, IP_LOW)
    with pytest.raises(BenchError, match="does not fall"):
        write_model.Steps.extract(time, pad, np.full(time.size, IP_HIGH), LOW, IP_LOW)
    model = steps()
    grid = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(BenchError, match="alternate"):
        model(grid, [(0.1e-9, False), (0.2e-9, False)])
    with pytest.raises(BenchError, match="alternate"):
        model(grid, [(0.1e-9, True)])
    with pytest.raises(BenchError, match="rise strictly"):
        model(grid, [(0.2e-9, False), (0.1e-9, True)])


def test_long_run_errors_follow_the_noise():
    """Every trace 10 mV above the threshold with 5 mV rms of noise: Q(2) = 2.28 % of decisions fail."""
    offsets = np.arange(-UNIT, UNIT + 0.1e-12, 0.25e-12)
    traces = np.full((8, offsets.size), 10e-3)
    errors, width, ber = write_model.statistics(offsets, traces, noise=5e-3, rj_data=1e-12, rj_strobe=1e-12,
                                                bits=200_000)
    assert errors / 200_000 == pytest.approx(0.02275, rel=0.05)
    assert width == 0.0
    assert ber.max() == pytest.approx(0.02275, rel=1e-3)


def test_slow_tails_cancel_over_a_long_pattern():
    """A channel with tails of 1 and 3 ns, longer than the step run lets settle and not one exponential: over 300
    bits of PRBS7 the model stays within 2 mV of the exact pad, since both edges share one tail."""
    def pad(time, edges):
        level = np.full(time.size, HIGH)
        for at, rising in edges:
            later = time > at + DELAY
            age = time[later] - at - DELAY
            change = (HIGH - LOW) * (1 - 0.84 * np.exp(-age / TAU) - 0.08 * np.exp(-age / 1e-9)
                                     - 0.08 * np.exp(-age / 3e-9))
            level[later] += change if rising else -change
        return level

    time = np.arange(0, write_model.T_STOP, 0.5e-12)
    steps_at = [(write_model.T_FALL + 30e-12, False), (write_model.T_RISE + 30e-12, True)]
    model = write_model.Steps.extract(time, pad(time, steps_at), ip_pad(time, steps_at), LOW, IP_LOW)
    bits = prbs.prbs7(300)
    changes = np.flatnonzero(np.diff(np.r_[1, bits]))
    edges = [(0.2e-9 + index * UNIT, bool(bits[index])) for index in changes]
    grid = np.arange(0, 0.2e-9 + 301 * UNIT, 0.5e-12)
    assert np.max(np.abs(model(grid, edges) - pad(grid, edges))) < 2e-3
