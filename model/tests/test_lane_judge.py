"""lane.judge and the functions under it, on lane tables of read bursts whose every figure is known by construction
(design review D10): unequal slicers in both orders, a known count of bit errors, a supply current that is not
steady, a known aperture, VDD and VDDQ apart, and a NaN or a missing column at every level."""

import numpy as np
import pytest

from munodt import eye, lane
from munodt.corner import BenchError
from waveforms import StandInCorner, known_bursts

PS, MV = 1e-12, 1e-3
APERTURE = 3e-12
CODE = 77
# the worse slicer, its sampling instant from its bits' middles (so the sign of the larger offset differs), the
# bit errors planted in the compared stream (the first burst's bits first), and the better slicer's first data
# bit's clock shift in each burst (the larger in either burst)
ORDERS = {"e": dict(offset_worse=14e-12, errors=(3, 100, 200), first_shift=(0.6e-12, -1.3e-12)),
          "o": dict(offset_worse=-6e-12, errors=(0, 7, 8, 255), first_shift=(-1.7e-12, 0.4e-12))}


@pytest.fixture(scope="module", params=sorted(ORDERS))
def judged(request):
    table, known = known_bursts(request.param, APERTURE, **ORDERS[request.param])
    figures = lane.judge(table, known.plan, known.sent, StandInCorner, APERTURE, CODE, known.delay)
    return request.param, figures, known


@pytest.fixture(scope="module")
def reference():
    return known_bursts("e", APERTURE, **ORDERS["e"])


def fresh(reference):
    table, known = reference
    return dict(table), known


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


def test_every_bit_of_both_bursts_is_read_and_the_errors_counted(judged):
    _, figures, known = judged
    assert figures["prbs_bits"] == 256 and figures["bursts"] == 2
    assert figures["prbs_errors"] == known.errors and known.errors > 0
    assert figures["burst_shift_bits"] == 0


def test_the_energy_over_the_bursts_data_bits(judged):
    """The current rises with time, so a window moved by a UI, or VDDQ for VDD, or a sign, or the gate timing's
    supply left out, shows."""
    _, figures, known = judged
    assert figures["energy_pj_per_bit"] == pytest.approx(known.energy / PS, rel=1e-6)
    assert figures["energy_pj_per_bit"] == pytest.approx(0.2679444, rel=1e-5)


def test_timing_figures(judged):
    _, figures, known = judged
    assert figures["strobe_delay_ps"] == pytest.approx(known.strobe_delay / PS, abs=1e-3)
    assert figures["data_delay_ps"] == pytest.approx(known.data_delay / PS, abs=0.05)
    assert figures["readout_setup_ps"] == pytest.approx(known.setup / PS, abs=1e-3)
    assert figures["readout_hold_ps"] == pytest.approx(known.hold / PS, abs=1e-3)
    assert (figures["clock_min_v"], figures["clock_max_v"]) == pytest.approx((0.0, StandInCorner.vdd), abs=1e-9)
    assert figures["aperture_ps"] == pytest.approx(APERTURE / PS) and figures["lane_code"] == CODE


def test_burst_figures(judged):
    """One toggling cycle before the first bit, no edge after the last, equal clock edges, the first bit's clock
    error the larger of the two bursts' shifts (either burst)."""
    _, figures, known = judged
    assert figures["preamble_cycles"] == 1.0 and figures["postamble_edges"] == 0
    assert figures["clock_edge_mismatch"] == 0 and figures["gap_clock_rises"] == 0
    assert figures["clock_e_rises_per_burst"] == figures["clock_o_rises_per_burst"] == 65
    assert figures["first_bit_clock_error_ps"] == pytest.approx(known.first_bit / PS, abs=1e-6)
    assert figures["dqs_flight_ps"] == pytest.approx(known.flight / PS, abs=0.01)
    # GATE_T's 50 % point: position 13 is 13 + 7 UI less 29 ps after the command's rise, 1.19 UI after S arrives
    opened = (known.plan.gate_rise(known.plan.bursts[0], 13) - known.plan.bursts[0].start - known.flight) / lane.UNIT
    assert figures["gate_open_min_ui"] == pytest.approx(opened, abs=1e-3)
    assert figures["gate_close_max_ui"] == pytest.approx(opened, abs=1e-3)


@pytest.mark.parametrize("burst", [0, 1])
def test_the_first_bit_clock_is_timed_from_its_dram_edge(burst):
    """b_0's DQS edge reaches the pads 2.5 ps late (the channel's history) and CLK_E follows it: 2.5 ps against the
    DRAM's own edge, none against the edge at the pads."""
    table, known = known_bursts("o", APERTURE, first_shift=(0.0, 0.0), pad_shift=(burst, 2.5e-12))
    figures = lane.burst_figures(table, known.plan, StandInCorner.vdd)
    assert figures["first_bit_clock_error_ps"] == pytest.approx(2.5, abs=1e-6)
    assert figures["first_bit_clock_error_pads_ps"] == pytest.approx(0.0, abs=1e-6)


def test_an_extra_clock_edge_in_a_burst_is_counted():
    plan = known_bursts()[1].plan
    instant = plan.bursts[1].start + lane.FLIGHT + 0.5 * lane.UNIT     # while the gate opens, DQS static
    table, known = known_bursts("e", APERTURE, extra_clock=("o", instant))
    rises = {name: eye.crossings(table["time"], table[f"xrx.clk_{name}"], StandInCorner.vdd / 2) for name in "eo"}
    windows = lane.burst_windows(plan, table["time"][-1])
    assert lane.read_bursts.clock_edge_mismatch(rises["e"], rises["o"], windows)[0] == 1
    with pytest.raises(BenchError, match="answer"):
        lane.burst_figures(table, known.plan, StandInCorner.vdd)


# ---------------------------------------------------------------- the functions under judge

def test_sampling_instants_are_the_rising_50_percent_crossings_plus_the_aperture_on_data_bits(reference):
    table, known = reference
    instants = lane.sampling_instants(table, StandInCorner, APERTURE, known.plan, known.delay)
    bare = lane.sampling_instants(table, StandInCorner, 0.0, known.plan, known.delay)
    for name in ("e", "o"):
        found = instants[f"clk_{name}"]
        expected = known.rises[name][1:65].tolist() + known.rises[name][66:].tolist()
        assert found.size == 128
        assert np.max(np.abs(found - np.array(expected) - APERTURE)) < 1e-15
        assert np.max(np.abs(found - bare[f"clk_{name}"] - APERTURE)) < 1e-15


def test_read_out_thresholds_at_vdd_over_2(reference):
    """A latch held at 0.345 V at its read-out reads 0, at 0.355 V reads 1: VDD / 2 is 0.35 V, VDDQ / 2 0.3325 V."""
    table, known = fresh(reference)
    received, _, _ = lane.read_out(table, StandInCorner.vdd, known.plan)
    reads = lane.read_bursts.readout(known.plan)
    _, index, name, rise = reads[10]
    at = known.plan.rises[rise]
    near = np.abs(table["time"] - at) < 5e-12
    for level, bit in ((0.345, 0), (0.355, 1)):
        table[name] = np.where(near, level, reference[0][name])
        found, _, _ = lane.read_out(table, StandInCorner.vdd, known.plan)
        assert found[0][index] == bit
        assert np.array_equal(np.delete(found[0], index), np.delete(received[0], index))


def test_the_second_burst_is_compared_at_the_first_ones_place():
    """A second burst read two bits late is not searched for again: it counts its misplaced bits."""
    table, known = known_bursts()
    received, _, _ = lane.read_out(table, StandInCorner.vdd, known.plan)
    assert lane.compare(received, known.plan) == (256, 0, 0, 0)
    late = [received[0], np.r_[1, 1, received[1][:-2]]]
    bits, errors, shift, _ = lane.compare(late, known.plan)
    assert shift == 0 and errors > 30


def test_a_tx_clk_that_differs_from_the_clock_run_fails(reference):
    table, known = fresh(reference)
    table["tx_clk"] = np.interp(table["time"] - 4e-12, table["time"], table["tx_clk"])
    with pytest.raises(BenchError, match="TX_CLK"):
        lane.read_out(table, StandInCorner.vdd, known.plan)


def test_strobe_delay_pairs_each_clock_with_its_pad_edge(reference):
    table, known = reference
    windows = lane.burst_windows(known.plan, table["time"][-1])
    assert lane.strobe_delay(table, StandInCorner.vdd, windows) == pytest.approx(known.strobe_delay, abs=1e-15)


def test_data_delay_finds_the_slicer_input_behind_the_levels(reference):
    table, known = reference
    assert lane.data_delay(table, known.plan, known.sent) == pytest.approx(known.delay, abs=1.01e-12)


# ---------------------------------------------------------------- refusals: a NaN or a missing column

COLUMNS = lane.PROBES + lane.CURRENTS


def judge(table, known):
    return lane.judge(table, known.plan, known.sent, StandInCorner, APERTURE, CODE, known.delay)


# each level with the columns that it reads
LEVELS = {
    "judge": (judge, COLUMNS),
    "read_out": (lambda table, known: lane.read_out(table, StandInCorner.vdd, known.plan), ["tx_clk"] + lane.LATCHES),
    "sampling_instants": (lambda table, known: lane.sampling_instants(table, StandInCorner, APERTURE, known.plan,
                                                                      known.delay), lane.CLOCKS),
    "slicer_eyes": (lambda table, known: lane.slicer_eyes(table, known.plan, known.sent, StandInCorner, APERTURE,
                                                          known.delay), lane.CLOCKS + lane.SLICER_INPUT),
    "strobe_delay": (lambda table, known: lane.strobe_delay(table, StandInCorner.vdd,
                                                            lane.burst_windows(known.plan, 30e-9)),
                     ["dqs_t", "dqs_c"] + lane.CLOCKS),
    "clock_extremes": (lambda table, known: lane.clock_extremes(table, lane.burst_windows(known.plan, 30e-9)),
                       lane.CLOCKS),
    "burst_figures": (lambda table, known: lane.burst_figures(table, known.plan, StandInCorner.vdd),
                      ["dqs_t", "dqs_c"] + lane.CLOCKS),
    "gate_placement": (lambda table, known: lane.gate_placement(table, known.plan, StandInCorner.vdd, known.flight),
                       ["gate"]),
    "data_delay": (lambda table, known: lane.data_delay(table, known.plan, known.sent), lane.SLICER_INPUT),
    "pad_to_slicer_delay": (lambda table, known: lane.pad_to_slicer_delay(table, known.plan, known.sent, known.delay),
                            ["dq", "vref"] + lane.SLICER_INPUT),
}
CASES = [(level, column) for level, (_, columns) in LEVELS.items() for column in ["time"] + columns]


@pytest.mark.parametrize("level, column", CASES)
def test_a_nan_is_refused(reference, level, column):
    table, known = fresh(reference)
    values = np.array(table[column], float)
    # inside the second burst, where every level reads
    at = np.searchsorted(table["time"], known.plan.bursts[1].bit_edge(40))
    values[at] = np.nan
    table[column] = values
    with pytest.raises(BenchError, match="not finite"):
        LEVELS[level][0](table, known)


@pytest.mark.parametrize("level, column", CASES)
def test_a_missing_column_is_refused(reference, level, column):
    table, known = fresh(reference)
    del table[column]
    with pytest.raises(BenchError, match=f"no column {column}|{column}"):
        LEVELS[level][0](table, known)


@pytest.mark.parametrize("what", ["aperture", "delay"])
def test_a_nan_number_is_refused(reference, what):
    table, known = reference
    aperture, delay = (np.nan, known.delay) if what == "aperture" else (APERTURE, np.nan)
    with pytest.raises(BenchError, match="not finite"):
        lane.judge(table, known.plan, known.sent, StandInCorner, aperture, CODE, delay)
    with pytest.raises(BenchError, match="not finite"):
        lane.slicer_eyes(table, known.plan, known.sent, StandInCorner, aperture, delay)


def test_correlation_delay_refuses_a_nan(reference):
    table, known = reference
    time, values = table["time"], table["dq"] - table["vref"]
    first = known.plan.bursts[0].bit_edge(0) - 1e-9
    broken = values.copy()
    broken[values.size // 2] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        lane.correlation_delay(time, broken, known.sent, first)
    with pytest.raises(BenchError, match="not finite"):
        lane.correlation_delay(time, broken, known.sent, first, coarse=100e-12)
    with pytest.raises(BenchError, match="not finite"):
        lane.correlation_delay(time, values, known.sent, first, coarse=np.nan)


def test_the_model_waveform_on_its_own_grid_is_checked(reference):
    table, known = reference
    difference = table["xrx.outp"] - table["xrx.outn"]
    difference[difference.size // 2] = np.nan
    with pytest.raises(eye.EyeError, match="not finite"):
        lane.slicer_eyes(table, known.plan, known.sent, StandInCorner, APERTURE, known.delay, table["time"], difference)
