import re

import numpy as np
import pytest

from munodt import tx_gate
from munodt.corner import BenchError

VDD = 0.7
STEP = 0.1e-12


def ramps(time, edges, span=4e-12):
    """A wave from 0 that ramps linearly to each (instant, level) of edges, centred on the instant."""
    points, level = [(0.0, 0.0)], 0.0
    for instant, target in edges:
        points += [(instant - span / 2, level), (instant + span / 2, target)]
        level = target
    at, value = zip(*points)
    return np.interp(time, at, value)


def level_of(line, seconds):
    """The level at seconds of a stimulus line 'vNAME NODE 0 dc LEVEL pwl(t v t v ...)'."""
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    times = [float(word.rstrip("p")) * (1e-12 if word.endswith("p") else 1) for word in words[0::2]]
    return np.interp(seconds, times, [float(word) for word in words[1::2]])


# ---------------------------------------------------------------- the mode table

def test_expected_is_the_mode_table():
    # read, write (D low and high), off, and TERM with EN both high resolving to read
    assert tx_gate.expected(1, 0, 0) == (1, 0)
    assert tx_gate.expected(1, 0, 1) == (1, 0)
    assert tx_gate.expected(0, 1, 0) == (0, 1)
    assert tx_gate.expected(0, 1, 1) == (1, 0)
    assert tx_gate.expected(0, 0, 0) == (0, 0)
    assert tx_gate.expected(0, 0, 1) == (0, 0)
    assert tx_gate.expected(1, 1, 0) == (1, 0)
    assert tx_gate.expected(1, 1, 1) == (1, 0)
    with pytest.raises(ValueError):
        tx_gate.expected(2, 0, 0)


def ideal_states(vdd=VDD):
    """The eight states with every gate at its rails, the DQS_T gate's D inverted."""
    states = []
    for term in (0, 1):
        for en in (0, 1):
            for d in (0, 1):
                levels = {}
                for gate in tx_gate.GATES:
                    own = 1 - d if gate in tx_gate.INVERTED else d
                    up, dn = tx_gate.expected(term, en, own)
                    levels[gate] = (own * vdd, up * vdd, dn * vdd)
                states.append(((term, en, d), levels))
    return states


def log_of(states):
    names = {"main": "main", "post": "post", "t": "dqs_t", "c": "dqs_c"}
    lines = ["Note: vd: dc value used for op instead of transient time=0 value."]
    for (term, en, d), levels in states:
        parts = " ".join(f"{names[gate]} " + " ".join(f"{value:.6e}" for value in levels[gate])
                         for gate in tx_gate.GATES)
        lines.append(f"mode_state {term} {en} {d} {parts}")
    return "\n".join(lines)


def test_mode_states_reads_each_state_once():
    states = ideal_states()
    found = tx_gate.mode_states(log_of(states[::-1]))
    assert sorted(state for state, _ in found) == sorted(state for state, _ in states)
    assert dict(found)[(0, 1, 1)]["t"] == pytest.approx((0.0, 0.0, VDD))
    assert dict(found)[(0, 1, 1)]["c"] == pytest.approx((VDD, VDD, 0.0))
    with pytest.raises(ValueError):
        tx_gate.mode_states(log_of(states[:-1]))
    with pytest.raises(ValueError):
        tx_gate.mode_states(log_of(states + states[:1]))
    with pytest.raises(ValueError):
        tx_gate.mode_states(log_of(states).replace("dqs_c", "dqs_x", 1))
    with pytest.raises(ValueError):
        tx_gate.mode_states(log_of(states) + "\nmode_state 0 0 0 main 0 0")


def with_level(states, state, gate, index, value):
    changed = []
    for key, levels in states:
        levels = dict(levels)
        if key == state:
            entry = list(levels[gate])
            entry[index] = value
            levels[gate] = tuple(entry)
        changed.append((key, levels))
    return changed


def test_mode_table_errors_count_entries_off_their_rail_by_a_tenth_of_vdd():
    states = ideal_states()
    assert tx_gate.mode_table_errors(states, VDD) == 0
    # DN of the main gate high with TERM and EN both high and D low: both arrays on
    assert tx_gate.mode_table_errors(with_level(states, (1, 1, 0), "main", 2, VDD), VDD) == 1
    # a tenth of VDD is the bound, either rail
    assert tx_gate.mode_table_errors(with_level(states, (1, 0, 0), "post", 1, 0.89 * VDD), VDD) == 1
    assert tx_gate.mode_table_errors(with_level(states, (1, 0, 0), "post", 1, 0.91 * VDD), VDD) == 0
    assert tx_gate.mode_table_errors(with_level(states, (0, 0, 1), "c", 2, 0.11 * VDD), VDD) == 1
    assert tx_gate.mode_table_errors(with_level(states, (0, 0, 1), "c", 2, 0.09 * VDD), VDD) == 0
    # a D level out of place is not an entry: UP and DN are
    assert tx_gate.mode_table_errors(with_level(states, (0, 1, 1), "main", 0, 0.0), VDD) == 0
    # the DQS_T gate's D is the inverse: a T gate that followed D itself errs in both outputs of each write state
    wrong = [(key, {**levels, "t": levels["c"]}) for key, levels in states]
    assert tx_gate.mode_table_errors(wrong, VDD) == 4
    # read against twice the supply, every entry due high is off its rail: 4 read states and 2 write states, 4 gates
    assert tx_gate.mode_table_errors(states, 2 * VDD) == 24
    with pytest.raises(ValueError):
        tx_gate.mode_table_errors(with_level(states, (0, 1, 0), "t", 1, np.nan), VDD)
    with pytest.raises(ValueError):
        tx_gate.mode_table_errors(states, 0.0)


# ---------------------------------------------------------------- delays

def gate_waves(d_rise=100e-12, d_fall=300e-12, delays=(9e-12, 5e-12, 6e-12, 11e-12)):
    """D's pulse and UP and DN of a gate whose up_rise, up_fall, dn_rise and dn_fall are delays."""
    up_rise, up_fall, dn_rise, dn_fall = delays
    time = np.arange(0, 500e-12, STEP)
    data = ramps(time, [(d_rise, VDD), (d_fall, 0.0)])
    up = ramps(time, [(d_rise + up_rise, VDD), (d_fall + up_fall, 0.0)])
    dn = VDD - ramps(time, [(d_rise + dn_fall, VDD), (d_fall + dn_rise, 0.0)])
    return time, data, up, dn


def test_gate_delays_time_each_output_edge_from_its_own_d_edge():
    time, data, up, dn = gate_waves()
    found = tx_gate.gate_delays(time, data, up, dn, VDD)
    assert found["up_rise"] == pytest.approx(9e-12, abs=0.02e-12)
    assert found["up_fall"] == pytest.approx(5e-12, abs=0.02e-12)
    assert found["dn_rise"] == pytest.approx(6e-12, abs=0.02e-12)
    assert found["dn_fall"] == pytest.approx(11e-12, abs=0.02e-12)
    # twice the delays read twice
    doubled = tx_gate.gate_delays(*gate_waves(delays=(18e-12, 10e-12, 12e-12, 22e-12)), VDD)
    assert doubled["up_rise"] == pytest.approx(18e-12, abs=0.02e-12)
    assert doubled["dn_fall"] == pytest.approx(22e-12, abs=0.02e-12)


def test_delays_refuse_an_output_that_does_not_follow_and_nan():
    time, data, up, dn = gate_waves()
    # UP that never moves: no rise after D's rise
    with pytest.raises(ValueError):
        tx_gate.gate_delays(time, data, np.zeros_like(up), dn, VDD)
    # UP with the sense of DN: it falls where it should rise
    with pytest.raises(ValueError):
        tx_gate.gate_delays(time, data, dn, up, VDD)
    # D without a fall
    with pytest.raises(ValueError):
        tx_gate.gate_delays(time, ramps(time, [(100e-12, VDD)]), up, dn, VDD)
    # two pulses of D: the delays are of one edge each
    twice = ramps(time, [(100e-12, VDD), (200e-12, 0.0), (300e-12, VDD), (400e-12, 0.0)])
    with pytest.raises(ValueError):
        tx_gate.gate_delays(time, twice, up, dn, VDD)
    with pytest.raises(ValueError):
        tx_gate.delays(time, np.where(time > 200e-12, np.nan, data), up, VDD / 2, "rise", "rise")
    with pytest.raises(ValueError):
        tx_gate.delays(time, data, up, VDD / 2, "rise", "sideways")


def test_added_is_now_less_before_and_its_worst_the_largest():
    now = {"up_rise": 11e-12, "up_fall": 5e-12, "dn_rise": 6e-12, "dn_fall": 9e-12}
    before = {"up_rise": 10e-12, "up_fall": 5.5e-12, "dn_rise": 4e-12, "dn_fall": 9e-12}
    difference, worst = tx_gate.added(now, before)
    assert difference["up_rise"] == pytest.approx(1e-12)
    assert difference["up_fall"] == pytest.approx(-0.5e-12)
    assert worst == pytest.approx(2e-12)
    # the sign: a gate that got faster adds a negative delay, and the worst is the largest, not the largest magnitude
    difference, worst = tx_gate.added(before, now)
    assert difference["dn_rise"] == pytest.approx(-2e-12)
    assert worst == pytest.approx(0.5e-12)
    # the worst whatever the order of the edges
    reversed_now = dict(reversed(list(now.items())))
    assert tx_gate.added(reversed_now, before)[1] == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        tx_gate.added({**now, "up_rise": np.nan}, before)
    with pytest.raises(ValueError):
        tx_gate.added({key: now[key] for key in ("up_rise", "up_fall", "dn_rise")}, before)
    with pytest.raises(ValueError):
        tx_gate.added({}, {})


# ---------------------------------------------------------------- overlap

def test_overlap_is_the_longest_span_of_both_above_the_threshold():
    time = np.arange(0, 400e-12, STEP)
    up = ramps(time, [(50e-12, VDD), (100e-12, 0.0), (200e-12, VDD), (300e-12, 0.0)], span=1e-12)
    # DN high from 97 to 150 ps and from 290 to 350 ps: 3 ps and 10 ps over UP's high spans
    dn = ramps(time, [(97e-12, VDD), (150e-12, 0.0), (290e-12, VDD), (350e-12, 0.0)], span=1e-12)
    assert tx_gate.overlap(time, up, dn, VDD / 2) == pytest.approx(10e-12, abs=0.02e-12)
    assert tx_gate.overlap(time, dn, up, VDD / 2) == pytest.approx(10e-12, abs=0.02e-12)
    # the shorter one first: still the longer is found
    late = ramps(time, [(97e-12, VDD), (150e-12, 0.0), (297e-12, VDD), (350e-12, 0.0)], span=1e-12)
    early = ramps(time, [(90e-12, VDD), (150e-12, 0.0), (297e-12, VDD), (350e-12, 0.0)], span=1e-12)
    assert tx_gate.overlap(time, up, late, VDD / 2) == pytest.approx(3e-12, abs=0.02e-12)
    assert tx_gate.overlap(time, up, early, VDD / 2) == pytest.approx(10e-12, abs=0.02e-12)
    # never together: 0
    assert tx_gate.overlap(time, up, VDD - up, VDD / 2) == 0.0
    # both high from the window's start, and to its end
    assert tx_gate.overlap(time, np.full(time.size, VDD), dn, VDD / 2) == pytest.approx(60e-12, abs=0.02e-12)
    ends_high = ramps(time, [(380e-12, VDD)], span=1e-12)
    assert tx_gate.overlap(time, ends_high, ends_high, VDD / 2) == pytest.approx(time[-1] - 380e-12, abs=0.02e-12)
    with pytest.raises(ValueError):
        tx_gate.overlap(time, np.where(time > 1e-10, np.nan, up), dn, VDD / 2)
    with pytest.raises(ValueError):
        tx_gate.overlap(time[::-1], up, dn, VDD / 2)
    with pytest.raises(ValueError):
        tx_gate.overlap(time, up[:-1], dn, VDD / 2)


def test_both_peak_is_the_highest_level_of_the_lower_output():
    up = np.array([0.0, 0.7, 0.7, 0.3, 0.0])
    dn = np.array([0.7, 0.5, 0.2, 0.6, 0.7])
    assert tx_gate.both_peak(up, dn) == pytest.approx(0.5)
    assert tx_gate.both_peak(dn, up) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        tx_gate.both_peak(up, np.r_[dn[:-1], np.nan])
    with pytest.raises(ValueError):
        tx_gate.both_peak(up, dn[:-1])


def test_input_charge_integrates_the_current_over_the_span():
    time = np.arange(0, 100e-12, STEP)
    current = np.where((time >= 20e-12) & (time < 30e-12), 1e-3, 0.0)
    assert tx_gate.input_charge(time, current, 10e-12, 50e-12) == pytest.approx(10e-15, rel=0.02)
    assert tx_gate.input_charge(time, 2 * current, 10e-12, 50e-12) == pytest.approx(20e-15, rel=0.02)
    # the source's sign convention does not matter
    assert tx_gate.input_charge(time, -current, 10e-12, 50e-12) == pytest.approx(10e-15, rel=0.02)
    # half the pulse inside the span
    assert tx_gate.input_charge(time, current, 25e-12, 50e-12) == pytest.approx(5e-15, rel=0.03)
    with pytest.raises(ValueError):
        tx_gate.input_charge(time, current, 10e-12, 200e-12)
    with pytest.raises(ValueError):
        tx_gate.input_charge(time, current, 50e-12, 10e-12)
    with pytest.raises(ValueError):
        tx_gate.input_charge(time, np.where(time > 40e-12, np.nan, current), 10e-12, 50e-12)


# ---------------------------------------------------------------- the stimulus

def test_schedule_swaps_both_ways_in_every_order_at_d_low_and_high_with_d_held():
    term, en, data, changes, stop = tx_gate.schedule()
    level = lambda changes_of, instant: [lv for at, lv in sorted(changes_of) if at <= instant][-1]
    cases = set()
    for instant, to_read in changes:
        before, after = instant - 1e-12, instant + tx_gate.SKEW + 1e-12
        assert (level(term, before), level(en, before)) == ((0, 1) if to_read else (1, 0))
        assert (level(term, after), level(en, after)) == ((1, 0) if to_read else (0, 1))
        # D does not change within a change's span
        spans = [at for at, _ in data if instant - tx_gate.SWAP_SPACING / 4 < at < after + tx_gate.EDGE]
        assert not spans
        d = level(data, instant)
        terms = [at for at, _ in term if instant <= at <= after]
        ens = [at for at, _ in en if instant <= at <= after]
        order = ("together" if terms[0] == ens[0] else "term_first" if terms[0] < ens[0] else "en_first")
        assert abs(terms[0] - ens[0]) == pytest.approx(0.0 if order == "together" else tx_gate.SKEW, abs=1e-18)
        cases.add((to_read, order, d))
    assert cases >= {(to_read, order, d) for to_read in (True, False) for order in tx_gate.ORDERS for d in (0, 1)}
    # D's pulse is in write mode, before the first change
    assert data[1][0] < data[2][0] < changes[0][0] - tx_gate.SWAP_SPACING / 4
    assert stop > changes[-1][0] + tx_gate.SWAP_SPACING / 2


def test_swap_refuses_an_unknown_order():
    assert tx_gate.swap(1e-9, True, "term_first") == ((1e-9, 1), (1e-9 + tx_gate.SKEW, 0))
    assert tx_gate.swap(1e-9, False, "en_first") == ((1e-9 + tx_gate.SKEW, 0), (1e-9, 1))
    with pytest.raises(BenchError):
        tx_gate.swap(1e-9, True, "sideways")


def test_stimulus_starts_at_its_dc_level_and_follows_the_schedule():
    lines = tx_gate.stimulus(VDD)
    sources = {line.split()[0]: line for line in lines}
    assert set(sources) == {"vterm", "ven", "vd"}
    term, en, data, changes, _ = tx_gate.schedule()
    for name, changes_of in (("vterm", term), ("ven", en), ("vd", data)):
        line = sources[name]
        assert float(line.split()[4]) == pytest.approx(VDD * changes_of[0][1])
        for at, value in changes_of[1:]:
            assert level_of(line, at + tx_gate.EDGE + 1e-12) == pytest.approx(VDD * value)
            assert level_of(line, at - 1e-12) != pytest.approx(VDD * value)
