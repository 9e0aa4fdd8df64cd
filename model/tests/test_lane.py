import numpy as np
import pytest

from munodt import lane, model, prbs
from munodt.corner import BenchError
from waveforms import VDD, demux_table, synthetic_lane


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


def zero_kickback():
    offsets = np.arange(-model.KICK_BEFORE, lane.UNIT - model.KICK_BEFORE, model.STEP)
    flat = (np.array([0.01, 0.1]), np.zeros((2, offsets.size)))
    return model.Kickback(offsets, {name: {True: flat, False: flat} for name in ("e", "o")}, {"e": 0.0, "o": lane.UNIT})


class Typical:
    vdd = VDD


@pytest.mark.parametrize("scale, error", [(1.0, 0.0), (1.1, 10.0), (0.8, 20.0)])
def test_model_agreement_compares_the_same_instants(scale, error):
    table, sent = synthetic_lane()
    figures = lane.model_agreement(table, sent, Typical, 3e-12, ScaledFront(table, scale), zero_kickback(),
                                   lane.data_delay(table, sent))
    transistor = min(one.height for one in lane.slicer_eyes(table, sent, Typical, 3e-12,
                                                            lane.data_delay(table, sent)).values())
    assert transistor == pytest.approx(0.2, rel=0.01)
    assert figures["eye_height_model_mv"] == pytest.approx(scale * transistor * 1e3, rel=0.01)
    assert figures["eye_height_model_error_pct"] == pytest.approx(error, abs=0.3)
    assert figures["kickback_dip_mv"] == pytest.approx(0.0, abs=0.01)


def test_model_agreement_refuses_a_closed_transistor_eye():
    table, sent = synthetic_lane()
    table["xrx.outp"] = table["xrx.outp"] * 0 + 0.01
    table["xrx.outn"] = table["xrx.outn"] * 0
    with pytest.raises(BenchError):
        lane.model_agreement(table, sent, Typical, 3e-12, ScaledFront(table, 1.0), zero_kickback(),
                             lane.data_delay(table, sent))


# word setup and hold, clock extremes (design review B3)

def shifted_words(words, sent, shift):
    """demux_table with every D transition shift later than the falling RX_CLK, and edges ramped over 10 ps."""
    table = demux_table(words, sent)
    time = table["time"]
    for index in range(8):
        level = np.interp(time - shift, time, table[f"d{index}"])
        table[f"d{index}"] = np.convolve(level, np.ones(10) / 10, mode="same")
    return table


@pytest.mark.parametrize("shift", [50e-12, -30e-12])
def test_word_margins_of_a_known_word_timing(shift):
    """D changes shift after the falling RX_CLK, half a word after the rising one: setup is half a word less shift,
    hold half a word plus it; a swapped pair or a factor of 2 is caught."""
    sent = prbs.prbs7(127 * 4)
    table = shifted_words(lane.WORDS + 2, sent, shift)
    edges, _ = lane.received_words(table, VDD)
    setup, hold = lane.word_margins(table, edges, VDD)
    half = lane.RX_PERIOD / 2
    assert setup == pytest.approx(half - shift, abs=1.5e-12)
    assert hold == pytest.approx(half + shift, abs=1.5e-12)


def test_word_margins_take_the_worst_bit():
    sent = prbs.prbs7(127 * 4)
    table = shifted_words(lane.WORDS + 2, sent, 0.0)
    edges, _ = lane.received_words(table, VDD)
    table["d5"] = np.interp(table["time"] - 120e-12, table["time"], table["d5"])
    setup, hold = lane.word_margins(table, edges, VDD)
    assert setup == pytest.approx(lane.RX_PERIOD / 2 - 120e-12, abs=1.5e-12)
    assert hold == pytest.approx(lane.RX_PERIOD / 2, abs=1.5e-12)


def test_word_margins_refuse_a_bit_that_never_changes():
    sent = prbs.prbs7(127 * 4)
    table = demux_table(lane.WORDS + 2, sent)
    table["d3"] = np.zeros_like(table["time"])
    edges, _ = lane.received_words(table, VDD)
    with pytest.raises(BenchError, match="D3 never crosses"):
        lane.word_margins(table, edges, VDD)


def test_word_margins_refuse_a_missing_bit():
    sent = prbs.prbs7(127 * 4)
    table = demux_table(lane.WORDS + 2, sent)
    edges, _ = lane.received_words(table, VDD)
    del table["d7"]
    with pytest.raises(BenchError, match="no column d7"):
        lane.word_margins(table, edges, VDD)


def test_clock_extremes_over_the_compared_window():
    """Clocks that dip to -0.13 V and reach 0.79 V inside the window, and go further outside it, which is not
    counted; the low and high are not swapped."""
    time = np.arange(0, lane.stop_time(), 0.25e-12)
    clock = np.where((time % (2 * lane.UNIT)) < lane.UNIT, VDD, 0.0)
    clock_e = clock.copy()
    clock_e[np.argmin(np.abs(time - (lane.FIRST_WORD + 1e-9)))] = -0.13
    clock_e[np.argmin(np.abs(time - 0.5e-9))] = -0.5            # before the compared window
    clock_o = VDD - clock
    clock_o[np.argmin(np.abs(time - (lane.FIRST_WORD + 2e-9)))] = 0.79
    table = {"time": time, "xrx.clk_e": clock_e, "xrx.clk_o": clock_o}
    assert lane.clock_extremes(table) == pytest.approx((-0.13, 0.79))


def test_clock_extremes_refuse_a_run_that_ends_before_the_window():
    time = np.arange(0, lane.FIRST_WORD - 1e-10, 0.25e-12)
    table = {"time": time, "xrx.clk_e": time * 0, "xrx.clk_o": time * 0}
    with pytest.raises(BenchError):
        lane.clock_extremes(table)
