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
    with pytest.raises(ValueError):
        demux.input_delay(times, clock, np.zeros_like(data), 0.5)


def pwl_points(line):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return np.array([float(word.rstrip("p")) * 1e-12 for word in words[0::2]]), np.array([float(w) for w in words[1::2]])


def test_the_slicer_outputs_carry_the_bits_a_clock_to_q_after_each_clock_edge():
    """The stimulus of the demux deck: even bits on vqe, odd bits on vqo, each settled by the time of the next
    edge of its own clock plus the slicer's delay, at VDD or 0; the early burst's bits come first, and the next
    bit waits for the first edge after the rest."""
    sent = prbs.prbs7(64)
    lines = demux.slicer_outputs(0.7, sent).splitlines()
    assert [line.split()[0] for line in lines] == ["vqe", "vqo"]
    lag = demux.CLOCK_EDGE / 2 + demux.DRIVER_SKEW + demux.SLICER_DELAY
    edges = demux.clock_edges()[:32]
    assert edges[demux.EARLY_PULSES] == pytest.approx(demux.RESTART)
    for line, first, bits in ((lines[0], 0.0, sent[0::2]), (lines[1], demux.PERIOD / 2, sent[1::2])):
        times, levels = pwl_points(line)
        settled = edges + first + lag + 6e-12
        assert np.array_equal(np.interp(settled, times, levels), 0.7 * bits)
        # held through the rest
        resting = edges[demux.EARLY_PULSES - 1] + first + lag + np.array([50e-12, 1e-9, 2e-9])
        assert np.all(np.interp(resting, times, levels) == 0.7 * bits[demux.EARLY_PULSES - 1])


def test_the_deck_times_follow_the_release_count():
    assert demux.FIRST_WORD == pytest.approx(demux.RESTART + 8.5 * demux.PERIOD)
    assert demux.RELEASE < demux.RESTART
    assert demux.FIRST_EDGE + demux.EARLY_PULSES * demux.PERIOD < demux.RELEASE


# ---------------------------------------------------------------- windows at given edges


def test_edge_window_takes_rising_and_falling_clock_edges():
    period = 1 / 6e9
    times = np.arange(0, 24 * period, STEP)
    toggles = period * np.arange(1, 23)
    clock = ramps(times, toggles, np.arange(toggles.size) % 2 == 0)
    # data changes 60 ps before each toggle, and 100 ps after it (a change a period away bounds nothing)
    data = ramps(times, toggles - 60e-12, np.arange(toggles.size) % 2 == 0)
    edges = demux.both_edges(times, [clock], 0.5)
    assert edges.size == toggles.size
    setup, hold = demux.edge_window(times, edges, [data], 0.5)
    assert setup == pytest.approx(60e-12, abs=1e-12)
    assert hold == pytest.approx(period - 60e-12, abs=1e-12)
    # the rising edges alone are a period apart: the same spans
    rising = demux.edge_window(times, demux.crossings(times, clock, 0.5), [data], 0.5)
    assert rising[0] == pytest.approx(60e-12, abs=1e-12)
    with pytest.raises(ValueError):
        demux.edge_window(times, edges[:2], [data], 0.5)
    with pytest.raises(ValueError):
        demux.edge_window(times, edges, [np.zeros_like(data)], 0.5)


# ---------------------------------------------------------------- reset and release

PERIOD = 1 / 6e9


def reset_bench(release_edges=3, word_delay=0, fall=1.0e-9, restart=1.5e-9, early=4, rx_lag=0):
    """A table as the demux deck writes it: clocks running four periods from 0.2 ns with RST high, resting, RST
    falling at fall, clocks again from restart; run rising after release_edges CLK_O edges, RX_CLK rising a
    period after the CLK_E edge that follows the release's second edge (plus rx_lag periods), and D carrying
    words of the sent bits whose b0 is the even bit after the release (plus word_delay words), zeros before."""
    sent = prbs.prbs7(600)
    starts_e = np.concatenate([0.2e-9 + PERIOD * np.arange(early), restart + PERIOD * np.arange(60)])
    starts_o = starts_e + PERIOD / 2
    times = np.arange(0, starts_e[-1], STEP)
    table = {"time": times}
    for name, starts in (("clk_e", starts_e), ("clk_o", starts_o)):
        toggles = np.sort(np.concatenate([starts, starts + PERIOD / 2]))
        table[name] = ramps(times, toggles, np.arange(toggles.size) % 2 == 0)
    table["rst"] = ramps(times, [50e-12, fall], [1.0, 0.0])
    after_o = starts_o[starts_o > fall]
    table["run"] = ramps(times, [after_o[release_edges - 1] + 30e-12], [1.0])
    after_e = starts_e[starts_e > fall]
    first_rx = after_e[release_edges + 2 + rx_lag] + 40e-12
    rises = first_rx + 4 * PERIOD * np.arange(10)
    toggles = np.sort(np.concatenate([rises, rises + 2 * PERIOD]))
    table["rx_clk"] = ramps(times, toggles, np.arange(toggles.size) % 2 == 0)
    first_bit = 2 * (early + release_edges) + 8 * word_delay
    words = np.zeros((10, 8))
    words[1:] = sent[first_bit:first_bit + 72].reshape(9, 8)
    for index in range(8):
        table[f"d{index}"] = ramps(times, rises - 2 * PERIOD, words[:, index])
    return table, sent


def test_reset_counts_of_a_known_release():
    table, sent = reset_bench()
    counts = demux.reset_counts(table["time"], table, sent, 0.5)
    assert counts == {"release_edges": 3, "first_rx_clk_edges": 5, "first_word_edges": 3, "first_word_rx_clk": 2,
                      "depth_edges": 2}


@pytest.mark.parametrize("release_edges", [2, 4])
def test_reset_counts_follow_another_release(release_edges):
    table, sent = reset_bench(release_edges=release_edges)
    counts = demux.reset_counts(table["time"], table, sent, 0.5)
    assert counts["release_edges"] == release_edges
    assert counts["first_word_edges"] == release_edges
    assert counts["first_rx_clk_edges"] == release_edges + 2


def test_reset_counts_see_a_late_word_and_a_late_clock():
    table, sent = reset_bench(word_delay=1)
    assert demux.reset_counts(table["time"], table, sent, 0.5)["first_word_edges"] == 7
    table, sent = reset_bench(rx_lag=1)
    counts = demux.reset_counts(table["time"], table, sent, 0.5)
    assert counts["first_rx_clk_edges"] == 6
    assert counts["depth_edges"] == 3


def test_edges_before_the_fall_do_not_count():
    """Four CLK_O edges come while RST is high, the last 0.2 ns before it falls; none counts."""
    table, sent = reset_bench(restart=1.1e-9, fall=0.9e-9)
    assert demux.edges_between(table["time"], table["clk_o"], 0.5, 0.0, 0.9e-9) == 4
    assert demux.reset_counts(table["time"], table, sent, 0.5)["release_edges"] == 3


def test_reset_counts_refuse_garbled_input():
    table, sent = reset_bench()
    broken = dict(table, rst=np.zeros_like(table["rst"]))
    with pytest.raises(ValueError):
        demux.reset_counts(table["time"], broken, sent, 0.5)
    never = dict(table, run=np.zeros_like(table["run"]))
    with pytest.raises(ValueError):
        demux.reset_counts(table["time"], never, sent, 0.5)
    zeros = dict(table, **{f"d{index}": np.zeros_like(table["d0"]) for index in range(8)})
    with pytest.raises(ValueError):
        demux.reset_counts(table["time"], zeros, sent, 0.5)
    odd = dict(table, **{f"d{index}": table[f"d{(index + 1) % 8}"] for index in range(8)})
    with pytest.raises(ValueError):
        demux.reset_counts(table["time"], odd, sent, 0.5)


def test_first_word_bit_skips_the_reset_word():
    sent = prbs.prbs7(300)
    words = np.vstack([np.zeros((1, 8)), sent[20:60].reshape(5, 8)])
    assert demux.first_word_bit(words, sent, 0) == (1, 20)
    # PRBS7 repeats: past bit 20 the same words come a period later
    assert demux.first_word_bit(words, sent, 21) == (1, 20 + prbs.PERIOD)
    garbled = words.copy()
    garbled[:, 3] = 1 - garbled[:, 3]
    with pytest.raises(ValueError):
        demux.first_word_bit(garbled, sent, 0)
    with pytest.raises(ValueError):
        demux.first_word_bit(words[:, :7], sent, 0)


def test_held_level_of_a_known_wave():
    times = np.arange(0, 1e-9, STEP)
    wave = np.where((times > 0.4e-9) & (times < 0.5e-9), 0.03, 0.0)
    assert demux.held_level(times, [wave, -wave], 0.2e-9, 0.8e-9) == pytest.approx(0.03)
    assert demux.held_level(times, [wave], 0.6e-9, 0.8e-9) == 0.0
    with pytest.raises(ValueError):
        demux.held_level(times, [np.full_like(times, np.nan)], 0.2e-9, 0.8e-9)
    with pytest.raises(ValueError):
        demux.held_level(times, [wave], 2e-9, 3e-9)
