import numpy as np
import pytest

from munodt import burst, prbs
from munodt.corner import BenchError
from munodt.pattern import UNIT

SENT = prbs.prbs7(burst.FIRST_BITS + burst.SECOND_BITS)


def received(data, place, words):
    """A burst's words as the demux gives them: a word of reset zeros, DQ's idle ones, data from bit place."""
    stream = np.ones(8 * words, np.int8)
    stream[:8] = 0
    stream[place:place + data.size] = data[:stream.size - place]
    return stream.reshape(-1, 8)


def first_data():
    return SENT[:burst.FIRST_BITS]


def second_data():
    return SENT[burst.FIRST_BITS:]


# ------------------------------------------------------------------ the place and the held comparison

def test_finds_the_place_of_the_first_burst():
    assert burst.find_place(received(first_data(), 8, 8), first_data()) == (8, 0)
    assert burst.find_place(received(first_data(), 10, 9), first_data()) == (10, 0)


def test_the_place_survives_a_bit_error():
    words = received(first_data(), 8, 8)
    words[3, 5] ^= 1
    assert burst.find_place(words, first_data()) == (8, 1)


def test_a_second_burst_at_the_held_place_has_no_errors():
    assert burst.held_compare(received(second_data(), 8, 18), second_data(), 8) == (128, 0)


def test_a_second_burst_one_bit_late_counts_errors():
    bits, errors = burst.held_compare(received(second_data(), 9, 18), second_data(), 8)
    data = second_data()
    # each bit against the one before it, the first against DQ's idle one
    assert (bits, errors) == (128, np.count_nonzero(np.r_[1, data[:-1]] != data))
    assert 56 <= errors <= 72


def test_a_second_burst_a_word_late_is_not_realigned():
    bits, errors = burst.held_compare(received(second_data(), 16, 19), second_data(), 8)
    assert bits == 128 and errors >= 50


def test_a_missing_last_word_counts_as_errors():
    words = received(second_data(), 8, 18)[:-2]
    assert burst.held_compare(words, second_data(), 8) == (128, 8)


def test_a_first_burst_whose_last_word_never_came_is_placed_with_its_errors():
    # two bits late, so that its last two bits would sit in a word after the last RX_CLK edge
    assert burst.find_place(received(first_data(), 10, 7), first_data()) == (10, 2)


def test_settling_counts_edges_and_the_worst_data_edge():
    delays = [30, 14, 25, 19, 22, 21, 20.5, 21.2] + [20.8, 21.0] * 10
    timed = [(index * 1e-11, ("clk_e", "clk_o")[index % 2], delay * 1e-12) for index, delay in enumerate(delays)]
    edges, error = burst.settling(timed)
    # the steady delays are 20.8 ps (CLK_E) and 21.0 ps (CLK_O); the first edge within 1 ps for good is the 6th
    assert edges == 6
    assert error * 1e12 == pytest.approx(0.3)


def test_settling_fails_on_a_missed_edge():
    timed = [(index * 1e-11, ("clk_e", "clk_o")[index % 2], 21e-12) for index in range(20)]
    timed[9] = (9e-11, "clk_o", np.inf)
    with pytest.raises(BenchError, match="missed"):
        burst.settling(timed)


def test_garbled_first_burst_fails():
    rng = np.random.default_rng(5)
    with pytest.raises(BenchError, match="nowhere"):
        burst.find_place(rng.integers(0, 2, (8, 8)).astype(np.int8), first_data())


def test_a_short_first_burst_fails():
    with pytest.raises(BenchError, match="fewer"):
        burst.find_place(received(first_data(), 8, 8)[:5], first_data())


def test_an_ambiguous_place_fails():
    with pytest.raises(BenchError, match="equally"):
        burst.find_place(np.ones((4, 8), np.int8), np.ones(8, np.int8))


# ------------------------------------------------------------------ the schedule and stimulus

def test_schedule_follows_the_preamble_and_postamble():
    first, second = burst.schedule()
    for one in (first, second):
        assert one.toggle % 2 == 0
        assert one.toggle * UNIT - one.gate_open >= burst.PARK
        assert one.data - one.toggle == 2 * burst.PREAMBLE == 6
        assert one.park - one.data - one.bits == 2 * burst.POSTAMBLE == 14
        assert one.gate_open + 0.3e-9 < one.reset_fall < one.toggle * UNIT - UNIT
        assert one.park * UNIT < one.reset_rise < one.gate_close
    assert second.gate_open - first.gate_close == pytest.approx(burst.GAP)
    assert (first.first, second.first) == (0, burst.FIRST_BITS)


def test_levels_park_dqs_and_hold_dq_high_outside_data():
    bursts = burst.schedule()
    dq, dqs = burst.levels(bursts, SENT, 300)
    first, second = bursts
    assert np.all(dqs[:first.toggle] == 0) and np.all(dqs[first.park:second.toggle] == 0)
    assert list(dqs[first.toggle:first.toggle + 4]) == [1, 0, 1, 0]
    # the last postamble slot leaves DQS_T low, so parking makes no edge
    assert dqs[first.park - 1] == 0 and dqs[first.park - 2] == 1
    assert np.all(dq[:first.data] == 1) and np.all(dq[first.data + first.bits:second.data] == 1)
    assert np.array_equal(dq[second.data:second.data + second.bits], SENT[48:176])
    # data bit 0 of each burst is sent with DQS_T high: an even bit, taken on CLK_E
    assert dqs[first.data] == 1 and dqs[second.data] == 1


def test_stimulus_controls():
    bursts = burst.schedule()
    _, text = burst.stimulus(bursts, SENT, 0.7, 0.7)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert set(lines) == {"bdq", "bdqs_t", "bdqs_c", "vgate", "vreset"}
    gate = np.array(lines["vgate"].split("pwl(")[1].rstrip(")").split(), float).reshape(-1, 2)
    reset = np.array(lines["vreset"].split("pwl(")[1].rstrip(")").split(), float).reshape(-1, 2)
    # the gate at 50 % rises at each opening; RST is high until after it
    assert np.interp(bursts[0].gate_open + 15e-12, *gate.T) == pytest.approx(0.7)
    assert np.interp(bursts[0].gate_open + 15e-12, *reset.T) == pytest.approx(0.7)
    assert np.interp(bursts[0].reset_fall + 15e-12, *reset.T) == pytest.approx(0.0)
    # between the bursts RST is high and the gate low
    middle = (bursts[0].gate_close + bursts[1].gate_open) / 2
    assert np.interp(middle, *gate.T) == 0 and np.interp(middle, *reset.T) == pytest.approx(0.7)


# ------------------------------------------------------------------ reading the run

def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        burst.read_burst(tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "burst.txt").write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(BenchError, match="columns"):
        burst.read_burst(tmp_path)


def test_table_with_nan_fails(tmp_path):
    rows = []
    for index in range(6):
        time = index * 1e-12
        values = [0.1] * len(burst.PROBES)
        if index == 3:
            values[2] = float("nan")
        rows.append(" ".join(f"{time} {value}" for value in values))
    (tmp_path / "burst.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(BenchError, match="not finite"):
        burst.read_burst(tmp_path)


def test_pwl_ends_flat_after_its_last_change():
    """Past its last point a B-source's pwl goes on along its last segment, so the last point must hold the level."""
    values = np.array([0, 0, 1, 1, 0], np.int8)
    numbers = [float(one) for one in burst.pwl(values, 0.7).split(",")]
    points = np.array(numbers).reshape(-1, 2)
    assert points[-1, 1] == points[-2, 1] == 0.0
    assert points[-1, 0] >= values.size * burst.UNIT - 1e-15
    assert points[-1, 0] > points[-2, 0]
