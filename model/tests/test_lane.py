import numpy as np
import pytest

from munodt import lane, prbs
from munodt.corner import BenchError

VDD = 0.7


def demux_table(words, sent):
    """RX_CLK at 1.5 GHz and D0..D7 carrying consecutive bits of sent, changing at the falling RX_CLK."""
    step = 1e-12
    time = np.arange(0, lane.FIRST_WORD + (words + 1) * lane.RX_PERIOD, step)
    phase = (time % lane.RX_PERIOD) / lane.RX_PERIOD
    table = {"time": time, "rx_clk": np.where(phase < 0.5, VDD, 0.0)}
    word = ((time + lane.RX_PERIOD / 2) // lane.RX_PERIOD).astype(int)
    for index in range(8):
        table[f"d{index}"] = VDD * sent[(8 * word + index) % sent.size]
    return table


def test_received_words_recover_the_sent_stream():
    sent = prbs.prbs7(127 * 4)
    edges, stream = lane.received_words(demux_table(lane.WORDS, sent), VDD)
    assert stream.size == 8 * lane.WORDS and edges.size == lane.WORDS
    assert prbs.align(stream, prbs.prbs7(stream.size + prbs.PERIOD))[1] == 0


def test_fewer_than_254_bits_are_refused(monkeypatch):
    monkeypatch.setattr(lane, "WORDS", 31)
    sent = prbs.prbs7(127 * 4)
    with pytest.raises(BenchError, match="fewer than 254"):
        lane.received_words(demux_table(31, sent), VDD)


def test_a_short_run_is_refused():
    sent = prbs.prbs7(127 * 4)
    with pytest.raises(BenchError, match="RX_CLK rose"):
        lane.received_words(demux_table(lane.WORDS - 5, sent), VDD)


def test_stimulus_is_prbs7_with_an_edge_aligned_strobe():
    bits, text = lane.stimulus(20, 0.7)
    assert np.array_equal(bits, prbs.prbs7(20))
    lines = dict(line.split(" ", 1) for line in text.strip().splitlines())
    strobe = [float(word) for word in lines["vdqs_t"].split("pwl(")[1].rstrip(")").split()]
    times, levels = strobe[0::2], strobe[1::2]
    assert levels[0] == pytest.approx(0.7) and times[1] == pytest.approx(lane.UNIT - lane.EDGE / 2, rel=1e-3)
    assert levels[2] == pytest.approx(0.0) and times[2] == pytest.approx(lane.UNIT + lane.EDGE / 2, rel=1e-3)
