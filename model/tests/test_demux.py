import numpy as np
import pytest

from munodt import demux, prbs

STEP = 0.5e-12
EDGE = 10e-12
UI = demux.UI


def ramps(times, instants, levels, start_level=0.0):
    """A waveform that ramps to levels[k] over EDGE, centred on instants[k]."""
    wave = np.full(times.size, float(start_level))
    last = start_level
    for instant, level in zip(instants, levels):
        share = np.clip((times - instant) / EDGE + 0.5, 0, 1)
        wave = wave + (float(level) - float(last)) * share
        last = level
    return wave


# ---------------------------------------------------------------- the demux model


def test_bit_slots_follow_the_dram_timing():
    sides, slots = demux.bit_slot(np.array([-2, -1, 0, 1, 2, 3, 13, 14, 15, 16, 17]))
    assert list(sides) == [0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1]
    assert list(slots) == [0, 0, 1, 1, 2, 2, 7, 0, 0, 1, 1]


def test_ring_image_of_known_decisions():
    decisions = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 1])
    # decisions 8 and 9 overwrite slots 0 and 1
    assert list(demux.ring_image(decisions, clock_fell=False)) == [0, 1, 0, 1, 1, 0, 1, 0]
    # the clock fell after the last: slot 10 mod 8 = 2 follows the held last decision
    assert list(demux.ring_image(decisions, clock_fell=True)) == [0, 1, 1, 1, 1, 0, 1, 0]
    assert list(demux.ring_image(np.array([1, 0]), clock_fell=False)) == [1, 0, -1, -1, -1, -1, -1, -1]
    with pytest.raises(ValueError):
        demux.ring_image(np.array([]), clock_fell=False)
    with pytest.raises(ValueError):
        demux.ring_image(np.array([1, 2]), clock_fell=False)


def test_the_schedule_is_the_dram_burst_timing():
    plan, early, stop = demux.schedule()
    assert [burst["bits"] for burst in plan] == [16, 64, 64]
    for burst in plan:
        start, edges, index = burst["start"], burst["edges"], burst["index"]
        # preamble's toggle at S+2 and S+3, bit b_i at S+4+i
        assert edges[0] == pytest.approx(start + 2 * UI) and edges[1] == pytest.approx(start + 3 * UI)
        assert edges[index == 5][0] == pytest.approx(start + 9 * UI)
        assert burst["rst_fall"] < start
        extra = 2 if burst["postamble"] > 1 else 0
        assert index[-1] == burst["bits"] - 1 + extra
        if burst["rst_rise"] is not None:
            # RST rises after the last data bit's read, at its edge + 6 UI
            last_bit = edges[index == burst["bits"] - 1][0]
            assert burst["rst_rise"] > last_bit + demux.READ_DELAY
    assert [burst["postamble"] for burst in plan].count(1.5) == 1
    assert plan[-1]["rst_rise"] is None
    assert stop > plan[-1]["last_edge"] + demux.READ_DELAY
    assert early[-1] < plan[0]["rst_fall"]


def test_decisions_are_ones_outside_the_data():
    plan, _, _ = demux.schedule(((4, 0.5), (2, 1.5)))
    sent = np.array([0, 1, 0, 0, 1, 0])
    first, second = demux.decisions(plan, sent)
    assert list(first) == [1, 1, 0, 1, 0, 0]
    assert list(second) == [1, 1, 1, 0, 1, 1]
    with pytest.raises(ValueError):
        demux.decisions(plan, sent[:5])


def pwl_points(line):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return np.array([float(word.rstrip("p")) * 1e-12 for word in words[0::2]]), np.array([float(w) for w in words[1::2]])


def test_the_stimulus_drives_the_bursts():
    plan, early, _ = demux.schedule(((4, 0.5), (4, 1.5)))
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    lines = {line.split()[0]: line for line in demux.stimulus(0.7, plan, early, sent).splitlines()}
    clock_e, clock_o = (pwl_points(lines[name]) for name in ("vclock_e", "vclock_o"))
    for burst, values in zip(plan, demux.decisions(plan, sent)):
        for index, edge, value in zip(burst["index"], burst["edges"], values):
            rising = index % 2 == 0
            after = edge + demux.CLOCK_EDGE
            assert np.interp(after, *clock_e) == pytest.approx(0.7 if rising else 0.0)
            assert np.interp(after, *clock_o) == pytest.approx(0.0 if rising else 0.7)
            data = pwl_points(lines["vqe" if rising else "vqo"])
            complement = pwl_points(lines["vqeb" if rising else "vqob"])
            settled = edge + demux.LAG + demux.DATA_EDGE
            assert np.interp(settled, *data) == pytest.approx(0.7 * value)
            assert np.interp(settled, *complement) == pytest.approx(0.7 * (1 - value))
        # parked between bursts: CLK_E low, CLK_O high; RST high
        if burst["rst_rise"] is not None:
            parked = burst["rst_rise"] + 0.1e-9
            assert np.interp(parked, *clock_e) == 0.0 and np.interp(parked, *clock_o) == pytest.approx(0.7)
            assert np.interp(parked, *pwl_points(lines["vrst"])) == pytest.approx(0.7)
        assert np.interp(burst["start"] + UI, *pwl_points(lines["vrst"])) == 0.0


# ---------------------------------------------------------------- reading


def outputs_bench(levels, change=100e-12):
    """16 outputs on a 1 ns axis, output k stepping to levels[k] at change."""
    times = np.arange(0, 1e-9, STEP)
    return times, [ramps(times, [change], [level]) for level in levels]


def test_read_bits_takes_each_bit_from_its_side_and_slot():
    levels = [1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1]
    times, outputs = outputs_bench(levels)
    sides, slots = np.repeat([0, 1], 8), np.tile(np.arange(8), 2)
    got = demux.read_bits(times, outputs, np.full(16, 0.5e-9), sides, slots, 0.35)
    assert list(got) == levels
    # before the change everything reads 0; a swapped side reads the other slicer's bit
    assert not demux.read_bits(times, outputs, np.full(16, 50e-12), sides, slots, 0.35).any()
    assert list(demux.read_bits(times, outputs, [0.5e-9], [1], [0], 0.35)) == [0]
    assert list(demux.read_bits(times, outputs, [0.5e-9], [0], [0], 0.35)) == [1]


def test_read_bits_refuses_garbled_input():
    times, outputs = outputs_bench([1] * 16)
    broken = [column.copy() for column in outputs]
    broken[5][10] = np.nan
    with pytest.raises(ValueError):
        demux.read_bits(times, broken, [0.5e-9], [0], [5], 0.35)
    with pytest.raises(ValueError):
        demux.read_bits(times, outputs[:15], [0.5e-9], [0], [5], 0.35)
    with pytest.raises(ValueError):
        demux.read_bits(times, outputs, [2e-9], [0], [5], 0.35)
    with pytest.raises(ValueError):
        demux.read_bits(times, outputs, [np.nan], [0], [5], 0.35)


@pytest.mark.parametrize("worst", [1, 4])
def test_write_window_picks_the_shortest_spans(worst):
    """Six latch closes 166.7 ps apart; data changes befores[k] before close k and afters[k] after it."""
    period = demux.PERIOD
    closes = 200e-12 + period * np.arange(6)
    befores, afters = [90e-12] * 6, [70e-12] * 6
    befores[worst], afters[5 - worst] = 60e-12, 40e-12
    times = np.arange(0, closes[-1] + period, STEP)
    instants = np.sort(np.concatenate([closes - np.array(befores), closes + np.array(afters)]))
    data = ramps(times, instants, np.arange(instants.size) % 2 == 0)
    setup, hold = demux.write_window(times, closes, [data], 0.5)
    assert setup == pytest.approx(60e-12, abs=0.5e-12)
    assert hold == pytest.approx(40e-12, abs=0.5e-12)
    # the complement column changes at the same instants: the same spans
    assert demux.write_window(times, closes, [data, 1 - data], 0.5)[0] == pytest.approx(setup, abs=0.5e-12)
    with pytest.raises(ValueError):
        demux.write_window(times, closes, [np.zeros_like(data)], 0.5)
    with pytest.raises(ValueError):
        demux.write_window(times, [], [data], 0.5)


def test_stable_window_of_a_known_bit():
    times = np.arange(0, 3e-9, STEP)
    # the latch opens at 0.2 ns and 1.6 ns; the bit's output changes at 0.35 ns (the old value at 0.25 ns first)
    select = ramps(times, [0.2e-9, 0.4e-9, 1.6e-9], [1, 0, 1])
    output = ramps(times, [0.25e-9, 0.35e-9], [1, 0], start_level=0.0)
    final, reopen = demux.stable_window(times, output, select, 0.3e-9, 0.8e-9, 0.5, 3e-9)
    assert final == pytest.approx(0.35e-9, abs=0.5e-12)
    assert reopen == pytest.approx(1.6e-9, abs=0.5e-12)
    # no reopen before the end, and no change: None
    final, reopen = demux.stable_window(times, np.zeros_like(times), select, 0.3e-9, 0.8e-9, 0.5, 1.5e-9)
    assert final is None and reopen is None


def test_select_at_names_the_one_high_select():
    times = np.arange(0, 1e-9, STEP)
    selects = [np.zeros_like(times) for _ in range(8)]
    selects[3] = ramps(times, [0.2e-9, 0.6e-9], [1, 0])
    selects[4] = ramps(times, [0.6e-9], [1])
    assert demux.select_at(times, selects, 0.4e-9, 0.5) == 3
    assert demux.select_at(times, selects, 0.8e-9, 0.5) == 4
    with pytest.raises(ValueError):
        demux.select_at(times, selects, 0.1e-9, 0.5)
    both = list(selects)
    both[5] = np.ones_like(times)
    with pytest.raises(ValueError):
        demux.select_at(times, both, 0.4e-9, 0.5)


def test_instance_count_of_a_known_netlist():
    netlist = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=1 l=20n
Nn y a vss vss nmos_lvt nfin=1 l=20n
C1 y vss 1f
.ends
.subckt pair a y vdd vss wl=0.15f
X1 a m vdd vss inv
X2 m y vdd vss inv
Nx y a vss vss nmos_lvt nfin=1 l=20n
.ends
.subckt top a y vdd vss
X1 a b vdd vss pair wl={wl}
X2 b y vdd vss pair
R1 a y 1k
.ends
"""
    assert demux.instance_count(netlist, "top") == 10
    assert demux.instance_count(netlist, "pair") == 5
    with pytest.raises(ValueError):
        demux.instance_count(netlist, "missing")
    with pytest.raises(ValueError):
        demux.instance_count(netlist.replace("X2 m y vdd vss inv", "X2 m y vdd vss nand"), "top")


def test_the_demux_is_within_its_budget():
    """The level and the leaf cells as written in the repository, not the netlists: 294 FinFETs, at most 300."""
    import re

    from munodt.corner import ROOT
    text = (ROOT / "spice" / "demux.spice").read_text()
    for cell in ("count_flop", "store_latch"):
        schematic = (ROOT / "cells" / f"{cell}.sch").read_text()
        devices = len(re.findall(r"^C \{asap7/[np]fet\.sym\}", schematic, re.M))
        text += f"\n.subckt {cell} a\n" + "".join(f"N{index} a a a a nmos_lvt\n" for index in range(devices)) + ".ends\n"
    assert demux.instance_count(text, "demux") == 294


# ---------------------------------------------------------------- supply, clocks, the park's run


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


def test_mean_power_of_a_known_current():
    times = np.linspace(0, 1e-9, 101)
    current = np.where(times < 0.5e-9, -10e-6, -30e-6)   # out of the supply's source: it supplies
    assert demux.mean_power(times, current, 0.7, 0.6e-9, 1e-9) == pytest.approx(21e-6)
    assert demux.mean_power(times, current, 0.7, 0, 0.4e-9) == pytest.approx(7e-6)
    with pytest.raises(ValueError):
        demux.mean_power(times, np.full_like(times, np.nan), 0.7, 0, 1e-9)
    with pytest.raises(ValueError):
        demux.mean_power(times, current, 0.7, 0.5e-9, 0.5e-9)


def raw_file(path, names, rows):
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {len(rows)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.asarray(rows, "<f8").tobytes())


def test_last_state_reads_the_last_row(tmp_path):
    names = ["time", "v(a)", "v(xdemux.b)"]
    raw_file(tmp_path / "run.raw", names, [[0, 0.1, 0.2], [1e-12, 0.3, 0.4], [2e-12, 0.5, 0.6]])
    got_names, state = demux.last_state(tmp_path / "run.raw")
    assert got_names == names
    assert list(state) == [2e-12, 0.5, 0.6]
    raw_file(tmp_path / "short.raw", names, [[0, 0.1, 0.2], [1e-12, 0.3, 0.4]])
    (tmp_path / "cut.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    with pytest.raises(demux.BenchError):
        demux.last_state(tmp_path / "cut.raw")
    with pytest.raises(demux.BenchError):
        demux.last_state(tmp_path / "missing.raw")


def test_hold_stimulus_parks_the_sources_and_sets_every_node():
    names = ["time"] + [f"v({name}_source)" for name in ("clock_e", "clock_o", "rst", "qe", "qeb", "qo", "qob")]
    names += ["v(xdemux.e0)", "v(n.xdemux.npr#t)", "i(vdd_demux)"]
    state = np.array([22e-9, 0.0, 0.7, 0.0, 0.7, 0.0, 0.0, 0.7, 0.69, 0.1, -1e-6])
    text = demux.hold_stimulus(names, state)
    assert "vclock_e clock_e_source 0 0\n" in text and "vclock_o clock_o_source 0 0.7\n" in text
    assert "vqe qe_source 0 0.7\n" in text and "vqob qob_source 0 0.7\n" in text
    assert "v(xdemux.e0)=0.69" in text
    assert "#" not in text and "i(vdd_demux)" not in text
    with pytest.raises(demux.BenchError):
        demux.hold_stimulus(names, np.where(np.arange(state.size) == 8, np.nan, state))
