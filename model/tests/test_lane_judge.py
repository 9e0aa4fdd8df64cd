"""lane.judge and the functions under it, on lane tables whose every figure is known by construction (design
review D10): unequal slicers in both orders, a known count of bit errors, a supply current that is not steady, a
known aperture, VDD and VDDQ apart, and a NaN or a missing column at every level."""

import numpy as np
import pytest

from munodt import eye, lane
from munodt.corner import BenchError
from waveforms import StandInCorner, known_lane

PS, MV = 1e-12, 1e-3
APERTURE = 3e-12
CODE = 77
# the worse slicer, its sampling instant from its bits' middles (so the sign of the larger offset differs), and
# the bit errors planted in the compared stream
ORDERS = {"e": dict(offset_worse=14e-12, errors=(3, 100, 200)),
          "o": dict(offset_worse=-6e-12, errors=(0, 7, 8, 263))}


@pytest.fixture(scope="module", params=sorted(ORDERS))
def judged(request):
    table, sent, known = known_lane(request.param, APERTURE, **ORDERS[request.param])
    figures = lane.judge(table, sent, StandInCorner, APERTURE, CODE, lane.data_delay(table, sent))
    return request.param, figures, known


@pytest.fixture(scope="module")
def reference():
    return known_lane("e", APERTURE, **ORDERS["e"])


def fresh(reference):
    table, sent, known = reference
    return dict(table), sent, known


# ---------------------------------------------------------------- judge's figures

def test_the_worse_slicer_gives_each_eye_figure(judged):
    """The worse slicer's eye is narrower, lower at its centre and lower still at its instant, and its instant is
    farther from its centre; each figure is the worse slicer's, whichever slicer that is."""
    worse, figures, known = judged
    other = {"e": "o", "o": "e"}[worse]
    assert known.height[worse] < known.height[other] and known.width[worse] < known.width[other]
    assert figures["eye_height_mv"] == pytest.approx(known.height[worse] / MV, abs=1e-6)
    assert figures["eye_height_mv"] == pytest.approx(140.0, abs=1e-6)
    assert figures["eye_width_ui"] == pytest.approx(known.width[worse] / lane.UNIT, abs=1e-9)
    assert figures["eye_width_ui"] == pytest.approx(1 - 8e-12 / lane.UNIT, abs=1e-9)
    assert figures["eye_height_at_sample_mv"] == pytest.approx(known.height_at_sample[worse] / MV, abs=1e-6)
    assert figures["eye_height_at_sample_mv"] == pytest.approx(110.0, abs=1e-6)
    assert figures["sample_offset_ps"] == pytest.approx(abs(known.centre[worse]) / PS, abs=1e-6)
    assert figures["sample_offset_ps"] == pytest.approx(10.0, abs=1e-6)
    assert figures["sample_offset_signed_ps"] == pytest.approx(known.centre[worse] / PS, abs=1e-6)


def test_the_height_at_the_instant_is_given_per_slicer(judged):
    worse, figures, known = judged
    for name in ("e", "o"):
        assert figures[f"eye_height_at_sample_{name}_mv"] == pytest.approx(known.height_at_sample[name] / MV, abs=1e-6)
    assert figures[f"eye_height_at_sample_{worse}_mv"] == pytest.approx(110.0, abs=1e-6)


def test_the_errors_are_counted(judged):
    _, figures, known = judged
    assert figures["prbs_bits"] == 8 * lane.WORDS
    assert figures["prbs_errors"] == known.errors and known.errors > 0


def test_the_energy_over_the_window_of_the_compared_words(judged):
    """The current rises with time, so a window moved by one RX_CLK period, or VDDQ for VDD, or a sign, shows."""
    _, figures, known = judged
    assert figures["energy_pj_per_bit"] == pytest.approx(known.energy / PS, rel=1e-6)
    assert figures["energy_pj_per_bit"] == pytest.approx(0.2216667, rel=1e-6)


def test_timing_figures(judged):
    _, figures, known = judged
    assert figures["strobe_delay_ps"] == pytest.approx(known.strobe_delay / PS, abs=1e-3)
    assert figures["data_delay_ps"] == pytest.approx(known.data_delay / PS, abs=0.05)
    assert figures["d_setup_margin_ps"] == pytest.approx(known.setup / PS, abs=1e-3)
    assert figures["d_hold_margin_ps"] == pytest.approx(known.hold / PS, abs=1e-3)
    assert (figures["clock_min_v"], figures["clock_max_v"]) == pytest.approx((0.0, StandInCorner.vdd), abs=1e-9)
    assert figures["aperture_ps"] == pytest.approx(APERTURE / PS) and figures["lane_code"] == CODE


# ---------------------------------------------------------------- the functions under judge

def test_sampling_instants_are_the_rising_50_percent_crossings_plus_the_aperture(reference):
    table, _, known = reference
    instants = lane.sampling_instants(table, StandInCorner, APERTURE)
    bare = lane.sampling_instants(table, StandInCorner, 0.0)
    for name in ("e", "o"):
        found, expected = instants[f"clk_{name}"], known.instants[name]
        expected = expected[(expected > lane.FIRST_WORD) & (expected < table["time"][-1] - 2 * lane.UNIT)]
        assert found.size == expected.size > 100
        assert np.max(np.abs(found - expected)) < 1e-15
        assert np.max(np.abs(found - bare[f"clk_{name}"] - APERTURE)) < 1e-15


def test_received_words_edges_and_threshold(reference):
    """RX_CLK's 50 % crossings of VDD; D0 held at 0.345 V through one compared word reads 0, and D1 at 0.355 V
    reads 1: VDD / 2 is 0.35 V, VDDQ / 2 0.3325 V."""
    table, _, known = fresh(reference)
    edges, stream = lane.received_words(table, StandInCorner.vdd)
    assert np.max(np.abs(edges - known.rx_edges)) < 1e-15
    word = (known.rx_edges[10] - lane.RX_PERIOD / 2 + 60e-12 < table["time"]) & \
           (table["time"] < known.rx_edges[10] + lane.RX_PERIOD / 2)
    table["d0"] = np.where(word, 0.345, table["d0"])
    table["d1"] = np.where(word, 0.355, table["d1"])
    _, marginal = lane.received_words(table, StandInCorner.vdd)
    assert list(marginal[80:82]) == [0, 1]
    assert np.array_equal(np.delete(marginal, [80, 81]), np.delete(stream, [80, 81]))


def test_strobe_delay_pairs_each_clock_with_its_pad_edge(reference):
    table, _, known = reference
    assert lane.strobe_delay(table, StandInCorner.vdd) == pytest.approx(known.strobe_delay, abs=1e-15)


def test_word_margins_at_vdd_over_2(reference):
    table, _, known = reference
    setup, hold = lane.word_margins(table, known.rx_edges, StandInCorner.vdd)
    assert (setup, hold) == pytest.approx((known.setup, known.hold), abs=1e-15)


# ---------------------------------------------------------------- refusals: a NaN or a missing column

COLUMNS = lane.PROBES + ["ivdd"]


def judge(table, sent):
    return lane.judge(table, sent, StandInCorner, APERTURE, CODE, 170e-12)


# each level with the columns that it reads
LEVELS = {
    "judge": (judge, COLUMNS),
    "received_words": (lambda table, sent: lane.received_words(table, StandInCorner.vdd), ["rx_clk"] + lane.DATA),
    "sampling_instants": (lambda table, sent: lane.sampling_instants(table, StandInCorner, APERTURE), lane.CLOCKS),
    "slicer_eyes": (lambda table, sent: lane.slicer_eyes(table, sent, StandInCorner, APERTURE, 170e-12),
                    lane.CLOCKS + lane.SLICER_INPUT),
    "strobe_delay": (lambda table, sent: lane.strobe_delay(table, StandInCorner.vdd),
                     ["dqs_t", "dqs_c"] + lane.CLOCKS),
    "clock_extremes": (lambda table, sent: lane.clock_extremes(table), lane.CLOCKS),
    "word_margins": (lambda table, sent: lane.word_margins(table, lane.FIRST_WORD + np.arange(33) * lane.RX_PERIOD,
                                                           StandInCorner.vdd), lane.DATA),
    "data_delay": (lambda table, sent: lane.data_delay(table, sent), lane.SLICER_INPUT),
    "pad_to_slicer_delay": (lambda table, sent: lane.pad_to_slicer_delay(table, sent, 170e-12),
                            ["dq", "vref"] + lane.SLICER_INPUT),
}
CASES = [(level, column) for level, (_, columns) in LEVELS.items() for column in ["time"] + columns]


@pytest.mark.parametrize("level, column", CASES)
def test_a_nan_is_refused(reference, level, column):
    table, sent, _ = fresh(reference)
    values = np.array(table[column], float)
    # in the middle of the compared window, where every level reads
    values[values.size // 2 + 7] = np.nan
    table[column] = values
    with pytest.raises(BenchError, match="not finite"):
        LEVELS[level][0](table, sent)


@pytest.mark.parametrize("level, column", CASES)
def test_a_missing_column_is_refused(reference, level, column):
    table, sent, _ = fresh(reference)
    del table[column]
    with pytest.raises(BenchError, match=f"no column {column}"):
        LEVELS[level][0](table, sent)


@pytest.mark.parametrize("what", ["aperture", "delay"])
def test_a_nan_number_is_refused(reference, what):
    table, sent, _ = reference
    aperture, delay = (np.nan, 170e-12) if what == "aperture" else (APERTURE, np.nan)
    with pytest.raises(BenchError, match="not finite"):
        lane.judge(table, sent, StandInCorner, aperture, CODE, delay)
    with pytest.raises(BenchError, match="not finite"):
        lane.slicer_eyes(table, sent, StandInCorner, aperture, delay)


def test_correlation_delay_refuses_a_nan(reference):
    table, sent, _ = reference
    time, values = table["time"], table["dq"] - table["vref"]
    broken = values.copy()
    broken[values.size // 2] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        lane.correlation_delay(time, broken, sent, lane.FIRST_WORD - 1e-9)
    with pytest.raises(BenchError, match="not finite"):
        lane.correlation_delay(time, broken, sent, lane.FIRST_WORD - 1e-9, coarse=100e-12)
    with pytest.raises(BenchError, match="not finite"):
        lane.correlation_delay(time, values, sent, lane.FIRST_WORD - 1e-9, coarse=np.nan)


def test_word_margins_refuse_a_nan_edge(reference):
    table, _, known = reference
    edges = known.rx_edges.copy()
    edges[4] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        lane.word_margins(table, edges, StandInCorner.vdd)


def test_the_model_waveform_on_its_own_grid_is_checked(reference):
    table, sent, _ = reference
    time = table["time"]
    difference = table["xrx.outp"] - table["xrx.outn"]
    difference[difference.size // 2] = np.nan
    with pytest.raises(eye.EyeError, match="not finite"):
        lane.slicer_eyes(table, sent, StandInCorner, APERTURE, 170e-12, time, difference)
