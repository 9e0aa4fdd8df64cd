"""The turnaround bench (turnaround.py): its schedule and sources against the logic's conventions, and its measuring
functions with known answers, a factor of 2, a swapped edge, unequal values in both orders, and NaN or missing
input, which fail."""

import re
from pathlib import Path

import numpy as np
import pytest

from munodt import prbs, read_bursts, spice
from munodt import turnaround as ta
from munodt.corner import BenchError
from waveforms import GATE, GATE_DELAY, LATENCY, RISES_FROM, ROUND_TRIP, VDD, pulse_train, pwl_level, ramped

ROOT = Path(__file__).resolve().parents[2]
UNIT = read_bursts.UNIT
PERIOD = 8 * UNIT
RISES = RISES_FROM + np.arange(80) * PERIOD
LAUNCH = 165e-12


def timeline(gate=GATE + 16):
    return ta.schedule(RISES, LATENCY, GATE_DELAY, gate, ROUND_TRIP, LAUNCH)


# ---------------------------------------------------------------- the schedule

def test_the_write_then_the_change_then_the_stream():
    line = timeline()
    assert line.write_first == 4 and line.write_end == 13
    assert line.change == 16 and line.stream == 18
    assert line.mode_time == pytest.approx(RISES[16] + LAUNCH)
    # the write's last period left the serializer (6.7 UI after rise 13) at least 16 UI before the change
    assert line.mode_time - (RISES[13] + 6.7 * UNIT) >= 16 * UNIT
    # the demux reset falls no earlier than the stream's start, and the gate opens after it
    assert line.plan.reset_fall(line.burst) >= line.stream
    assert line.gate_open > RISES[line.stream]
    assert line.burst.bits == 64 and len(line.plan.bursts) == 1


def test_a_short_gate_waits_for_the_stream():
    """A gate early in its stream would need the read command before the stream starts: the command moves later."""
    early = timeline(gate=GATE)
    assert early.plan.bursts[0].command == early.stream - GATE // 8 + read_bursts.RESET_LEAD
    assert early.plan.reset_fall(early.burst) >= early.stream


def test_the_rows_of_the_write_and_the_read():
    line = timeline()
    sent = prbs.prbs7(64)
    rows, strobe, resets, rx_resets = ta.transmit_rows(line, sent)
    assert rows.shape == (line.count, 8)
    # reset, lead-in (SER_RST low, TS low), preamble (TS high), eight words, postamble, reset
    assert list(resets[:14]) == [1, 1, 0, 0] + [0] * 8 + [0, 1]
    assert list(strobe[:14]) == [0, 0, 0, 1] + [1] * 8 + [1, 0]
    assert np.array_equal(rows[4:12].ravel(), sent)
    assert np.all(rows[:4] == 1) and np.all(rows[12:18] == 1)
    # the stream: SER_RST low from the stream's rise on, td the gate inverted
    assert np.all(resets[13:18] == 1) and np.all(resets[18:] == 0)
    for rise in range(18, line.count):
        assert np.array_equal(rows[rise], 1 - read_bursts.stream(line.plan, rise))
    assert np.array_equal(rx_resets, read_bursts.reset_levels(line.plan, line.count))
    with pytest.raises(BenchError, match="64 bits"):
        ta.transmit_rows(line, sent[:56])


def test_the_stimulus_holds_the_mode_change_and_the_drams_termination():
    line = timeline()
    text = ta.stimulus(line, prbs.prbs7(64), VDD, VDD)
    assert pwl_level(text, "vwr_en", 0.3e-9) == 0
    assert pwl_level(text, "vwr_en", line.mode_time - 50e-12) == pytest.approx(VDD)
    assert pwl_level(text, "vwr_en", line.mode_time + 50e-12) == 0
    for name in ("vodt_en", "vctle_en"):
        assert pwl_level(text, name, line.mode_time - 50e-12) == 0
        assert pwl_level(text, name, line.mode_time + 50e-12) == pytest.approx(VDD)
    term = re.search(r"^bdram_term dram_term 0 v = pwl\(time, (.*)\)$", text, re.M)[1]
    values = [float(word) for word in term.split(", ")]
    times, levels = values[0::2], values[1::2]
    assert np.interp(ta.dram_term_off(line) - 20e-12, times, levels) == 1
    assert np.interp(ta.dram_term_off(line) + 20e-12, times, levels) == 0
    # off before the DRAM drives its read preamble
    assert ta.dram_term_off(line) < line.burst.start


def test_the_deck_holds_the_pin_slice_less_its_calibration():
    text = (ROOT / "benches/turnaround.sp").read_text().replace("\n+", " ")
    cells = {spice.instance_cell(line) for line in text.splitlines() if line.startswith("X")}
    assert {"rx_path", "tx_path", "pin_drivers"} <= cells
    assert not {"munodt", "munodt_rx", "odt_array", "cal_cmp"} & cells
    assert ta.TOPS == ["rx_path", "tx_path", "pin_drivers"]
    top = (ROOT / "spice/munodt.spice").read_text().replace("\n+", " ")
    assert {spice.instance_cell(line) for line in top.splitlines() if line.startswith("X")} == {
        "munodt_rx", "tx_path", "pin_drivers"}


# ---------------------------------------------------------------- settle_time

def test_settle_time_known_answer():
    time = np.arange(0, 2e-9, 1e-12)
    wave = VDD - 0.3 * np.exp(-(time - 0.5e-9).clip(0) / 100e-12)     # within 5 % of VDD from 0.5 ns + 186 ps
    found = ta.settle_time(time, wave, 0.5e-9, VDD, 0.05 * VDD)
    assert found == pytest.approx(100e-12 * np.log(0.3 / 0.035), abs=1.5e-12)
    # twice the time constant: twice the time
    slower = VDD - 0.3 * np.exp(-(time - 0.5e-9).clip(0) / 200e-12)
    assert ta.settle_time(time, slower, 0.5e-9, VDD, 0.05 * VDD) == pytest.approx(2 * found, abs=3e-12)


def test_settle_time_takes_the_last_excursion_not_the_first_entry():
    time = np.arange(0, 2e-9, 1e-12)
    wave = np.full(time.size, VDD)
    wave[(time > 0.8e-9) & (time < 0.9e-9)] = 0.5              # a dip after it first came near VDD
    assert ta.settle_time(time, wave, 0.5e-9, VDD, 0.05 * VDD) == pytest.approx(0.4e-9, abs=2e-12)
    # a dip below, not above: the same, from either side
    wave[(time > 0.8e-9) & (time < 0.9e-9)] = 0.9
    assert ta.settle_time(time, wave, 0.5e-9, VDD, 0.05 * VDD) == pytest.approx(0.4e-9, abs=2e-12)


def test_settle_time_fails_on_bad_input():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(BenchError, match="not settled"):
        ta.settle_time(time, np.zeros(time.size), 0.1e-9, VDD, 0.05)
    with pytest.raises(BenchError, match="not finite"):
        ta.settle_time(time, np.full(time.size, VDD), np.nan, VDD, 0.05)
    wave = np.full(time.size, VDD)
    wave[500] = np.nan
    with pytest.raises(Exception, match="not finite|NaN"):
        ta.settle_time(time, wave, 0.1e-9, VDD, 0.05)
    with pytest.raises(BenchError, match="positive"):
        ta.settle_time(time, np.full(time.size, VDD), 0.1e-9, VDD, 0.0)
    with pytest.raises(BenchError, match="ends before"):
        ta.settle_time(time, np.full(time.size, VDD), 2e-9, VDD, 0.05)


# ---------------------------------------------------------------- clock_edges

def clocks(rises_e, rises_o, time):
    return {"time": time, "xrx.clk_e": pulse_train(time, rises_e, 40e-12), "xrx.clk_o": pulse_train(time, rises_o, 40e-12)}


def test_clock_edges_counts_both_edges_of_both_clocks_in_the_window():
    time = np.arange(0, 3e-9, 0.5e-12)
    table = clocks([0.5e-9, 2.5e-9], [1.0e-9], time)
    assert ta.clock_edges(table, 0.2e-9, 2e-9, VDD) == 4          # e: rise and fall; o: rise and fall
    assert ta.clock_edges(table, 0.2e-9, 0.52e-9, VDD) == 1       # e's rise alone
    assert ta.clock_edges(table, 1.2e-9, 2.4e-9, VDD) == 0
    # the same edges on the other clock, and in the other order: the same count
    assert ta.clock_edges(clocks([1.0e-9], [0.5e-9, 2.5e-9], time), 0.2e-9, 2e-9, VDD) == 4
    # a clock resting high makes no edge
    rest = {"time": time, "xrx.clk_e": np.full(time.size, VDD), "xrx.clk_o": np.zeros(time.size)}
    assert ta.clock_edges(rest, 0.2e-9, 2.8e-9, VDD) == 0


def test_clock_edges_fails_on_a_missing_clock_or_nan():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(BenchError):
        ta.clock_edges({"time": time, "xrx.clk_e": np.zeros(time.size)}, 0.1e-9, 0.9e-9, VDD)
    table = {"time": time, "xrx.clk_e": np.zeros(time.size), "xrx.clk_o": np.zeros(time.size)}
    table["xrx.clk_o"][300] = np.nan
    with pytest.raises(BenchError):
        ta.clock_edges(table, 0.1e-9, 0.9e-9, VDD)


# ---------------------------------------------------------------- the write's decisions

def dram_table(line, sent, offset=0.0):
    """The DRAM pad's DQ and DQS as the write would leave them: a preamble of one TX_CLK period (8 crossings), then
    one crossing a UI with DQ's bits centred on them, all before the mode change."""
    time = np.arange(0, line.mode_time + 0.5e-9, 0.5e-12)
    first = 3e-9
    edges = first + np.arange(8 + len(sent) + 4) * UNIT
    strobe = ramped(time, [-1] + [1 if k % 2 == 0 else -1 for k in range(edges.size)], list(edges), 15e-12)
    levels = [1] + [int(bit) for bit in sent] + [1]
    changes = list(first + 8 * UNIT - UNIT / 2 + np.arange(len(sent) + 1) * UNIT + offset)
    dq = ramped(time, levels, changes, 15e-12)
    return {"time": time, "dq": 0.5 + 0.2 * dq, "dqs_t": 0.6 + 0.1 * strobe, "dqs_c": 0.6 - 0.1 * strobe}


def test_write_figures_known_answer_and_an_error():
    line = timeline()
    sent = prbs.prbs7(64)
    assert ta.write_figures(dram_table(line, sent), line, sent, VDD) == (64, 0)
    wrong = sent.copy()
    wrong[[5, 40]] ^= 1
    assert ta.write_figures(dram_table(line, wrong), line, sent, VDD) == (64, 2)
    # DQ half a UI late: every decision lands on a bit edge, about half of them wrong
    late = ta.write_figures(dram_table(line, sent, offset=UNIT / 2 + 2e-12), line, sent, VDD)
    assert late[1] > 10


def test_write_figures_fail_on_too_few_crossings_or_nan():
    line = timeline()
    sent = prbs.prbs7(64)
    table = dram_table(line, sent[:40])
    with pytest.raises(BenchError):
        ta.write_figures(table, line, sent, VDD)
    table = dram_table(line, sent)
    table["dq"][len(table["dq"]) // 2] = np.nan
    with pytest.raises(Exception):
        ta.write_figures(table, line, sent, VDD)
