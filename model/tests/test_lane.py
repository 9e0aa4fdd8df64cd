import numpy as np
import pytest

from munodt import lane, model, read_bursts
from munodt.corner import BenchError
from waveforms import StandInCorner, burst_plan, known_bursts, pulse_train, pwl_level, ramped

UNIT = lane.UNIT


# ---------------------------------------------------------------- model agreement over the bursts' data bits

class ScaledFront:
    """Stands in for the model's front end: the lane's own slicer input, scaled; it checks the grid's phase."""

    def __init__(self, table, scale, phase):
        self.table, self.scale, self.phase = table, scale, phase

    def output(self, time, bits, start=0.0):
        assert start == self.phase
        difference = self.table["xrx.outp"] - self.table["xrx.outn"]
        return self.scale * np.interp(time, self.table["time"], difference)


def zero_kickback():
    offsets = np.arange(-model.KICK_BEFORE, UNIT - model.KICK_BEFORE, model.STEP)
    flat = (np.array([0.01, 0.1]), np.zeros((2, offsets.size)))
    return model.Kickback(offsets, {name: {True: flat, False: flat} for name in ("e", "o")}, {"e": 0.0, "o": UNIT})


@pytest.fixture(scope="module")
def bursts():
    return known_bursts("e", centre_dip=0.0, sample_dip=0.0, late_edge=0.0)


@pytest.mark.parametrize("scale, error", [(1.0, 0.0), (1.1, 10.0), (0.8, 20.0)])
def test_model_agreement_compares_the_same_instants(bursts, scale, error):
    table, known = bursts
    figures = lane.model_agreement(table, known.plan, known.sent, StandInCorner, 3e-12,
                                   ScaledFront(table, scale, known.plan.phase), zero_kickback(), known.delay)
    transistor = min(one.height for one in lane.slicer_eyes(table, known.plan, known.sent, StandInCorner, 3e-12,
                                                            known.delay).values())
    assert transistor == pytest.approx(0.2, rel=0.01)
    assert figures["eye_height_model_mv"] == pytest.approx(scale * transistor * 1e3, rel=0.01)
    assert figures["eye_height_model_error_pct"] == pytest.approx(error, abs=0.3)
    assert figures["kickback_dip_mv"] == pytest.approx(0.0, abs=0.01)


def test_model_agreement_refuses_a_closed_transistor_eye(bursts):
    table, known = bursts
    table = dict(table)
    table["xrx.outp"] = table["xrx.outp"] * 0 + 0.01
    table["xrx.outn"] = table["xrx.outn"] * 0
    with pytest.raises(BenchError):
        lane.model_agreement(table, known.plan, known.sent, StandInCorner, 3e-12,
                             ScaledFront(table, 1.0, known.plan.phase), zero_kickback(), known.delay)


def test_the_model_front_end_takes_the_grids_phase():
    """Bit k of the model's DQ over [start + k UI, ...): its edges move with start."""
    times, rising = model.nrz_edges(np.array([0, 1, 1, 0]), 30e-12)
    assert times == pytest.approx([30e-12 + UNIT, 30e-12 + 3 * UNIT]) and list(rising) == [True, False]


# ---------------------------------------------------------------- clocks within the bursts

def test_clock_extremes_within_the_bursts():
    """Clocks that dip to -0.13 V and reach 0.79 V inside a burst, and go further between the bursts, which is not
    counted; the low and high are not swapped."""
    plan = burst_plan()
    windows = lane.burst_windows(plan, 30e-9)
    time = np.arange(0, 30e-9, 0.25e-12)
    clock = np.where((time % (2 * UNIT)) < UNIT, 0.7, 0.0)
    clock_e, clock_o = clock.copy(), 0.7 - clock
    clock_e[np.argmin(np.abs(time - (windows[0][0] + 1e-9)))] = -0.13
    clock_e[np.argmin(np.abs(time - (windows[0][1] + 0.5e-9)))] = -0.5        # between the bursts
    clock_o[np.argmin(np.abs(time - (windows[1][0] + 2e-9)))] = 0.79
    clock_o[np.argmin(np.abs(time - 0.5e-9))] = 0.9                             # before the first
    table = {"time": time, "xrx.clk_e": clock_e, "xrx.clk_o": clock_o}
    assert lane.clock_extremes(table, windows) == pytest.approx((-0.13, 0.79))
    with pytest.raises(BenchError):
        lane.clock_extremes(table, [(31e-9, 32e-9)])


def test_the_windows_of_each_burst():
    plan = burst_plan()
    windows = lane.burst_windows(plan, 31e-9)
    for (begin, end), burst in zip(windows, plan.bursts):
        assert begin == plan.rises[plan.reset_fall(burst)]
        assert begin < burst.start and end > burst.release
    assert windows[-1][1] <= 31e-9
    pads = lane.pad_windows(plan, 30e-9)
    assert pads[0][1] == pads[1][0]
    assert plan.bursts[0].release + lane.FLIGHT < pads[0][1] < plan.bursts[1].start + lane.FLIGHT


# ---------------------------------------------------------------- the gate's delay and position

def gate_table(rise, fall, launch=1e-9):
    time = np.arange(0, 4e-9, 0.25e-12)
    return {"time": time, "gate": pulse_train(time, [launch + rise], fall - rise, edge=20e-12, vdd=0.7)}


@pytest.mark.parametrize("delay", [590e-12, 545e-12])
def test_gate_delay_is_the_mean_of_rise_and_fall(delay):
    """Stream positions 8 and 11: GATE_T rises 8 UI plus the delay after the launch, and falls 11 UI plus the delay
    plus 4 ps (a slower fall): the delay found is the delay plus 2 ps, not twice it, nor the fall's alone."""
    table = gate_table(8 * UNIT + delay, 11 * UNIT + delay + 4e-12)
    assert lane.gate_delay(table, 0.7, 1e-9, (8, 11)) == pytest.approx(delay + 2e-12, abs=0.01e-12)


def test_gate_delay_refuses_a_missing_or_broken_pulse():
    table = gate_table(8 * UNIT + 590e-12, 11 * UNIT + 590e-12)
    flat = dict(table, gate=np.zeros_like(table["time"]))
    with pytest.raises(BenchError, match="GATE_T rose 0"):
        lane.gate_delay(flat, 0.7, 1e-9, (8, 11))
    broken = dict(table, gate=np.where(table["time"] > 2e-9, np.nan, table["gate"]))
    with pytest.raises(BenchError, match="not finite"):
        lane.gate_delay(broken, 0.7, 1e-9, (8, 11))


class Training:
    def __init__(self, gate, launch_ps):
        self.gate, self.launch_ps = gate, launch_ps


@pytest.mark.parametrize("delay, strobe, residual_ps, strobe_ps", [(-9e-12, 12e-12, 0.0, 21.0),
                                                                    (5e-12, 12e-12, 5.0, 12.0)])
def test_trained_gate_passes_a_negative_d_as_a_longer_receiver_delay(monkeypatch, tmp_path, delay, strobe,
                                                                     residual_ps, strobe_ps):
    """The wrapper takes d >= 0: d - strobe, on which the gate's place rests, is kept (-21 ps either way for the
    first case); the bench DRAM's S is the model's round trip less the launch, less the flight."""
    seen = {}

    def training(round_trip_ps, latency_ui, residual, strobe_delay, folder):
        seen.update(round_trip=round_trip_ps, latency=latency_ui, residual=residual, strobe=strobe_delay)
        return Training(24, 19_100.0)

    monkeypatch.setattr(lane.logic, "gate_training", training)
    found, round_trip = lane.trained_gate(None, 7, delay, strobe, tmp_path)
    assert found.gate == 24 and seen["latency"] == 7 and seen["round_trip"] == lane.ROUND_TRIP_PS
    assert seen["residual"] == pytest.approx(residual_ps) and seen["strobe"] == pytest.approx(strobe_ps)
    assert round_trip == pytest.approx((lane.ROUND_TRIP_PS - 19_100.0) * 1e-12 - lane.FLIGHT, abs=1e-18)
    with pytest.raises(BenchError, match="not finite"):
        lane.trained_gate(None, 7, np.nan, strobe, tmp_path)


def test_the_logic_trains_the_gate_inside_the_static_cycle(tmp_path):
    """The RTL's training in Icarus on the model: the trained GATE opens the gate at the receiver's output within the
    static cycle (0 to 2 UI after it starts there), the middle of its passing range, and the bench DRAM's round trip
    from the stream's rise is not a whole number of UI."""
    training, round_trip = lane.trained_gate(None, 7, -9e-12, 12e-12, tmp_path)
    assert training.first <= training.gate <= training.last and training.gate >= 8
    assert 0 < training.opens_ps < 2 * UNIT * 1e12
    assert 0.05 < (round_trip / UNIT) % 1 < 0.95


def test_receiver_delay_pairs_each_pad_edge_with_its_output():
    """Eight DQS edges at the pads; CKT rises 14 ps after each rising one, CKC 18 ps after each falling one, but for
    the first two (a runt, which the receiver leads): 16 ps, not twice it nor one side's alone. A missing output
    edge and a NaN fail."""
    time = np.arange(0, 2.5e-9, 0.25e-12)
    edges = 0.5e-9 + np.arange(8) * UNIT
    pad = ramped(time, [-0.35, 0.35] * 4 + [-0.35], edges, 20e-12)
    true, complement = edges[0::2] + 14e-12, edges[1::2] + 18e-12
    true[0] -= 25e-12
    table = {"time": time, "tx_clk": time * 0, "gate": time * 0, "dqs_t": 0.35 + pad / 2, "dqs_c": 0.35 - pad / 2,
             "xstrobe.clock_true": pulse_train(time, true, 40e-12),
             "xstrobe.clock_complement": pulse_train(time, complement, 40e-12)}
    assert lane.receiver_delay(table, 0.7) == pytest.approx(16e-12, abs=0.05e-12)
    # an output that leads its pad's crossing (ISI after the static cycle moves the crossing) counts, signed: the
    # third edge's CKT 0.5 ps before its pad in place of 14 ps after it lowers the mean by 14.5 / 6 ps
    early = true.copy()
    early[1] = edges[2] - 0.5e-12
    leading = dict(table, **{"xstrobe.clock_true": pulse_train(time, early, 40e-12)})
    assert lane.receiver_delay(leading, 0.7) == pytest.approx(16e-12 - 14.5e-12 / 6, abs=0.05e-12)
    # an output a whole UI late belongs to no pad edge
    late = true.copy()
    late[2] = edges[4] + UNIT - 1e-12
    with pytest.raises(BenchError, match="answered a pad edge 0 times"):
        lane.receiver_delay(dict(table, **{"xstrobe.clock_true": pulse_train(time, late, 40e-12)}), 0.7)
    broken = dict(table, **{"xstrobe.clock_complement": pulse_train(time, complement[:-1], 40e-12)})
    with pytest.raises(BenchError, match="answered a pad edge 0 times"):
        lane.receiver_delay(broken, 0.7)
    broken = dict(table, dqs_t=np.where(time > 1e-9, np.nan, table["dqs_t"]))
    with pytest.raises(BenchError, match="not finite"):
        lane.receiver_delay(broken, 0.7)
    with pytest.raises(BenchError, match="not 8"):
        lane.receiver_delay(dict(table, dqs_t=np.where(time > 0.8e-9, 0.0, table["dqs_t"])), 0.7)


def test_the_gate_runs_dram_toggles_eight_times():
    text = lane.toggling_dram(0.7, 1e-9)
    points = [float(word) for word in text.splitlines()[1].split("pwl(time, ")[1].rstrip(")").split(", ")]
    times, volts = np.array(points[0::2]), np.array(points[1::2])
    assert np.count_nonzero(np.diff(volts)) == 8 and volts[0] == 0 and volts[-1] == 0
    assert times[1] == pytest.approx(1e-9 - 10e-12) and times[-2] == pytest.approx(1e-9 + 7 * UNIT + 10e-12)


# ---------------------------------------------------------------- the logic's sources

def test_logic_sources_launch_each_word_after_its_rise():
    rises = 1e-9 + np.arange(6) * read_bursts.TX_PERIOD
    words = np.zeros((6, 8), np.int8)
    words[3, 5] = 1
    text = lane.logic_sources(0.7, rises, words, [1, 1, 0, 0, 0, 0], [1, 1, 1, 0, 0, 1], 165e-12)
    launch = rises[3] + 165e-12
    assert pwl_level(text, "vtd5", launch - 1e-12) == 0 and pwl_level(text, "vtd5", launch + 21e-12) == 0.7
    assert pwl_level(text, "vtd4", launch + 21e-12) == 0
    assert pwl_level(text, "vser_rst", rises[2] + 164e-12) == 0.7 and pwl_level(text, "vser_rst", rises[2] + 186e-12) == 0
    assert pwl_level(text, "vrx_rst", rises[3] + 186e-12) == 0 and pwl_level(text, "vrx_rst", rises[5] + 186e-12) == 0.7
    with pytest.raises(BenchError):
        lane.logic_sources(0.7, rises[:3], words, [1] * 6, [1] * 6, 165e-12)


def test_the_lane_stimulus_holds_the_dram_and_the_logic():
    plan = burst_plan()
    text = lane.lane_stimulus(StandInCorner, plan, lane.stop_time(plan))
    names = [line.split()[0] for line in text.strip().splitlines()]
    assert names == [f"vtd{bit}" for bit in range(8)] + ["vser_rst", "vrx_rst", "bdq", "bdqs_t", "bdqs_c", "bdram_on"]
    first = plan.bursts[0]
    # the gate word that holds position 13 leaves the logic at its clock-to-output at tt (165 ps), inverted: td5 low
    launch = plan.rises[first.command + 1] + 165e-12
    assert pwl_level(text, "vtd5", launch - 1e-12) == pytest.approx(0.7)
    assert pwl_level(text, "vtd5", launch + 21e-12) == 0
    assert pwl_level(text, "vtd4", launch + 21e-12) == pytest.approx(0.7)


def test_the_run_ends_after_the_last_read_out_and_release():
    plan = burst_plan()
    last = plan.bursts[-1]
    stop = lane.stop_time(plan)
    assert stop >= plan.rises[plan.readout_rise(last, 127)] + 100e-12
    assert stop >= last.release + lane.FLIGHT + 6 * UNIT


def test_gate_delay_leaves_out_the_fall_from_the_reset():
    """GATE_T high from the serializer's reset until a UI before the launch, then the probe's pulse."""
    table = gate_table(8 * UNIT + 590e-12, 11 * UNIT + 590e-12)
    table["gate"] = np.maximum(table["gate"], np.where(table["time"] < 1e-9 - UNIT, 0.7, 0.0))
    assert lane.gate_delay(table, 0.7, 1e-9, (8, 11)) == pytest.approx(590e-12, abs=0.01e-12)


def test_a_longer_postamble_adds_one_edge_to_each_clock():
    plan = burst_plan(postamble="one_and_half")
    burst = plan.bursts[0]
    edges = lane.dram_clock_edges(burst)
    assert edges["clk_e"].size == edges["clk_o"].size == 66
    assert edges["clk_e"][-1] == pytest.approx(burst.bit_edge(128)) and edges["clk_o"][-1] == pytest.approx(burst.bit_edge(129))
    assert lane.dram_clock_edges(burst_plan().bursts[0])["clk_e"].size == 65


def test_the_lane_refuses_an_unknown_postamble():
    with pytest.raises(BenchError, match="no postamble"):
        lane.measure("none", "two")
