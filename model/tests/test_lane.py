import numpy as np
import pytest

from munodt import lane, model, prbs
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


# model agreement, on a synthetic lane whose model is known

class ScaledFront:
    """Stands in for the model's front end: the lane's own slicer input, scaled."""

    def __init__(self, table, scale):
        self.table, self.scale = table, scale

    def output(self, time, bits):
        difference = self.table["xrx.outp"] - self.table["xrx.outn"]
        return self.scale * np.interp(time, self.table["time"], difference)


def synthetic_lane(delay=170e-12, amplitude=0.1, step=0.5e-12):
    stop = lane.FIRST_WORD + (lane.WORDS + 0.5) * lane.RX_PERIOD
    time = np.arange(0, stop, step)
    sent = prbs.prbs7(int(np.ceil(stop / lane.UNIT)) + 2)
    level = np.where(sent == 1, amplitude, -amplitude)
    difference = np.full_like(time, level[0])
    for index in range(1, sent.size):
        if level[index] != level[index - 1]:
            difference += np.clip((time - index * lane.UNIT - delay) / 20e-12 + 0.5, 0, 1) * (level[index] - level[index - 1])
    table = {"time": time, "xrx.outp": difference / 2, "xrx.outn": -difference / 2}
    for name, phase in (("clk_e", 40e-12), ("clk_o", 40e-12 + lane.UNIT)):
        table[f"xrx.{name}"] = np.where(((time - phase) % (2 * lane.UNIT)) < lane.UNIT, VDD, 0.0)
    return table, sent


def zero_kickback():
    offsets = np.arange(-model.KICK_BEFORE, lane.UNIT - model.KICK_BEFORE, model.STEP)
    flat = (np.array([0.01, 0.1]), np.zeros((2, offsets.size)))
    return model.Kickback(offsets, {name: {True: flat, False: flat} for name in ("e", "o")}, {"e": 0.0, "o": lane.UNIT})


class Typical:
    vdd = VDD


@pytest.mark.parametrize("scale, error", [(1.0, 0.0), (1.1, 10.0), (0.8, 20.0)])
def test_model_agreement_compares_the_same_instants(scale, error):
    table, sent = synthetic_lane()
    figures = lane.model_agreement(table, sent, Typical, 3e-12, ScaledFront(table, scale), zero_kickback())
    transistor = min(one.height for one in lane.slicer_eyes(table, sent, Typical, 3e-12).values())
    assert transistor == pytest.approx(0.2, rel=0.01)
    assert figures["eye_height_model_mv"] == pytest.approx(scale * transistor * 1e3, rel=0.01)
    assert figures["eye_height_model_error_pct"] == pytest.approx(error, abs=0.3)
    assert figures["kickback_dip_mv"] == pytest.approx(0.0, abs=0.01)


def test_model_agreement_refuses_a_closed_transistor_eye():
    table, sent = synthetic_lane()
    table["xrx.outp"] = table["xrx.outp"] * 0 + 0.01
    table["xrx.outn"] = table["xrx.outn"] * 0
    with pytest.raises(BenchError):
        lane.model_agreement(table, sent, Typical, 3e-12, ScaledFront(table, 1.0), zero_kickback())
