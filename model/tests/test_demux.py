import numpy as np
import pytest

from munodt import demux, prbs

STEP = 0.5e-12
WORD = 666.67e-12
EDGE = 10e-12


def ramps(times, instants, levels, start_level=0.0):
    """A waveform that ramps to levels[k] over EDGE, centred on instants[k]."""
    wave = np.full(times.size, start_level)
    last = start_level
    for instant, level in zip(instants, levels):
        share = np.clip((times - instant) / EDGE + 0.5, 0, 1)
        wave = wave + (float(level) - float(last)) * share
        last = level
    return wave


def words_bench(stream, change=250e-12, order=range(8)):
    """RX_CLK rising at k * WORD + 100 ps, and D0..D7 changing at each rising edge plus change."""
    count = stream.size // 8
    times = np.arange(0, (count + 1) * WORD, STEP)
    rises = 100e-12 + WORD * np.arange(count + 1)
    toggles = np.sort(np.concatenate([rises, rises + WORD / 2]))
    clock = ramps(times, toggles, np.tile([1.0, 0.0], count + 1))
    words = stream[:count * 8].reshape(count, 8)
    columns = [ramps(times, rises[:count] + change, words[:, index]) for index in order]
    return times, clock, columns, rises


def test_recovers_a_known_stream_with_its_latency():
    sent = prbs.prbs7(600)
    times, clock, columns, rises = words_bench(sent[37:37 + 320])
    received = demux.recover_bits(times, clock, columns, 0.5, start=rises[2] - 1e-12)
    assert received.size == 39 * 8
    assert demux.count_errors(received, sent) == (0, 37 + 8)


def test_falling_edges_are_not_used():
    sent = prbs.prbs7(600)
    times, clock, columns, rises = words_bench(sent[:320], change=WORD / 2 - 30e-12)
    received = demux.recover_bits(times, clock, columns, 0.5, start=rises[1] - 1e-12)
    assert demux.count_errors(received, sent) == (0, 0)


def test_a_swapped_bit_order_shows_errors():
    sent = prbs.prbs7(600)
    times, clock, columns, rises = words_bench(sent[:320], order=[1, 0, 2, 3, 4, 5, 6, 7])
    received = demux.recover_bits(times, clock, columns, 0.5, start=rises[1] - 1e-12)
    assert demux.count_errors(received, sent)[0] > 20


def test_counts_flipped_bits():
    sent = prbs.prbs7(600)
    received = sent[5:5 + 300].copy()
    received[[0, 150, 299]] ^= 1
    assert demux.count_errors(received, sent) == (3, 5)


def test_garbled_or_short_input_raises():
    sent = prbs.prbs7(600)
    times, clock, columns, rises = words_bench(sent[:320])
    broken = [column.copy() for column in columns]
    broken[3][1000] = np.nan
    with pytest.raises(ValueError):
        demux.recover_bits(times, clock, broken, 0.5)
    with pytest.raises(ValueError):
        demux.recover_bits(times, clock, [column[:-5] for column in columns], 0.5)
    with pytest.raises(ValueError):
        demux.recover_bits(times[::-1], clock, columns, 0.5)
    with pytest.raises(ValueError):
        demux.recover_bits(times, np.zeros_like(clock), columns, 0.5)
    with pytest.raises(ValueError):
        demux.count_errors(sent[:120], sent)
    with pytest.raises(ValueError):
        demux.count_errors(np.full(300, 2), sent)
    with pytest.raises(ValueError):
        demux.count_errors(sent[:300], sent[:310])


def window_bench(befores, afters):
    """One data column; before rising edge k it last changes befores[k] earlier, after it afters[k] later."""
    rises = 200e-12 + WORD * np.arange(len(befores))
    times = np.arange(0, rises[-1] + 2 * WORD, STEP)
    toggles = np.sort(np.concatenate([rises, rises + WORD / 2]))
    clock = ramps(times, toggles, np.tile([1.0, 0.0], len(befores)))
    instants = np.sort(np.concatenate([rises - np.array(befores), rises + np.array(afters)]))
    data = ramps(times, instants, np.arange(instants.size) % 2 == 0)
    return times, clock, [data]


@pytest.mark.parametrize("worst", [1, 4])
def test_window_picks_the_shortest_spans(worst):
    befores, afters = [300e-12] * 6, [280e-12] * 6
    befores[worst], afters[5 - worst] = 260e-12, 120e-12
    times, clock, columns = window_bench(befores, afters)
    setup, hold = demux.data_window(times, clock, columns, 0.5)
    assert setup == pytest.approx(260e-12, abs=1e-12)
    assert hold == pytest.approx(120e-12, abs=1e-12)


def test_window_raises_without_data_changes():
    times, clock, columns = window_bench([300e-12] * 6, [280e-12] * 6)
    with pytest.raises(ValueError):
        demux.data_window(times, clock, [np.zeros_like(times)], 0.5)
    with pytest.raises(ValueError):
        demux.data_window(times, np.zeros_like(times), columns, 0.5)


def test_clock_load_of_a_known_capacitor():
    period = 1 / 6e9
    times = np.arange(0, 20 * period, 0.1e-12)
    edges = np.sort(np.concatenate([period * np.arange(20), period * np.arange(20) + period / 2]))
    voltage = ramps(times, edges, 0.7 * (np.arange(40) % 2 == 0))
    current = 2e-15 * np.gradient(voltage, times)
    load = demux.clock_load(times, current, 0.7, 2 * period, 18 * period, period)
    assert load == pytest.approx(2e-15, rel=0.02)
    with pytest.raises(ValueError):
        demux.clock_load(times, current, 0.7, 2 * period, 2.5 * period, period)


def test_input_delay_of_a_known_stimulus():
    period = 1 / 6e9
    times = np.arange(0, 20 * period, 0.5e-12)
    rises = period * np.arange(20)
    clock = ramps(times, np.sort(np.concatenate([rises, rises + period / 2])), np.arange(40) % 2 == 0)
    data = ramps(times, rises + 20e-12, np.arange(20) % 2 == 0)
    assert demux.input_delay(times, clock, data, 0.5) == pytest.approx(20e-12, abs=0.5e-12)


def divider_waves(ghz, divide=2, stop_at=None):
    period = 1e-9 / ghz
    times = np.arange(0, 40 * period, 0.25e-12)
    rises = period * np.arange(40)
    clock = ramps(times, np.sort(np.concatenate([rises, rises + period / 2])), np.arange(80) % 2 == 0)
    toggles = rises[::divide // 2] + 15e-12 if divide > 1 else np.sort(np.concatenate([rises, rises + period / 2]))
    if stop_at is not None:
        toggles = toggles[:stop_at]
    out = ramps(times, toggles, np.arange(toggles.size) % 2 == 0)
    return times, clock, out


def test_divides_by_two_and_nothing_else():
    assert demux.divides(*divider_waves(6), 0.5, start=0.3e-9)
    assert not demux.divides(*divider_waves(6, divide=4), 0.5, start=0.3e-9)
    assert not demux.divides(*divider_waves(6, divide=1), 0.5, start=0.3e-9)
    assert not demux.divides(*divider_waves(6, stop_at=20), 0.5, start=0.3e-9)
    times, clock, out = divider_waves(6)
    with pytest.raises(ValueError):
        demux.divides(times, np.zeros_like(clock), out, 0.5, start=0.3e-9)


@pytest.mark.parametrize("failing", [[9], [12, 18]])
def test_divider_limit_stops_at_the_first_failure(monkeypatch, failing):
    monkeypatch.setattr(demux, "DIVIDER_GHZ", [6, 9, 12, 15, 18])
    table = {}
    for ghz in demux.DIVIDER_GHZ:
        times, table[f"clock{ghz}"], table[f"out{ghz}"] = divider_waves(6, divide=4 if ghz in failing else 2)
        table["time"] = times
    assert demux.divider_limit(table, 1.0) == {9: 6, 12: 9}[failing[0]]


def pwl_points(line):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return np.array([float(word.rstrip("p")) * 1e-12 for word in words[0::2]]), np.array([float(w) for w in words[1::2]])


def test_the_slicer_outputs_carry_the_bits_a_clock_to_q_after_each_clock_edge():
    """The stimulus of the demux deck: even bits on vqe, odd bits on vqo, each settled by the time of the next
    edge of its own clock plus the slicer's delay, at VDD or 0."""
    sent = prbs.prbs7(64)
    lines = demux.slicer_outputs(0.7, sent).splitlines()
    assert [line.split()[0] for line in lines] == ["vqe", "vqo"]
    lag = demux.CLOCK_EDGE / 2 + demux.DRIVER_SKEW + demux.SLICER_DELAY
    for line, first, bits in ((lines[0], demux.FIRST_EDGE, sent[0::2]), (lines[1], demux.FIRST_EDGE + demux.PERIOD / 2,
                                                                           sent[1::2])):
        times, levels = pwl_points(line)
        settled = first + demux.PERIOD * np.arange(bits.size) + lag + 6e-12
        assert np.array_equal(np.interp(settled, times, levels), 0.7 * bits)
