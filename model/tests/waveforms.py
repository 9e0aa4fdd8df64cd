"""Waveforms for the unit tests: a deck's PWL source read back, trapezoidal pulse trains, and lane tables of known
figures."""

import dataclasses
import re

import numpy as np

from munodt import lane, prbs, read_bursts

VDD = 0.7


def pwl_level(deck, source, seconds):
    """The level of the PWL voltage source named source in the deck's text at seconds."""
    words = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M)[1].split()
    times = [float(word.rstrip("p")) * (1e-12 if word.endswith("p") else 1) for word in words[0::2]]
    return np.interp(seconds, times, [float(word) for word in words[1::2]])


def pulse_train(time, rises, width, edge=8e-12, vdd=0.7):
    """Trapezoidal pulses rising (50 %) at each of rises, width long at 50 %."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + width - edge / 2, vdd),
                   (rise + width + edge / 2, 0.0)]
    at, level = zip(*points)
    return np.interp(time, at, level)


# ---------------------------------------------------------------- lane tables

class StandInCorner:
    """A corner whose VDDQ differs from VDD, so that a threshold taken from the wrong supply moves a crossing."""
    name = "stand_in"
    vdd = 0.70
    vddq = 0.665
    process = "tt"


def ramped(time, levels, changes, edge):
    """levels[0], then at each of changes a linear ramp of edge (0 to 100 %) to the next level, centred on it."""
    at, value = [time[0]], [float(levels[0])]
    for change, before, after in zip(changes, levels[:-1], levels[1:]):
        if after != before:
            at += [change - edge / 2, change + edge / 2]
            value += [float(before), float(after)]
    at.append(time[-1])
    value.append(float(levels[-1]))
    return np.interp(time, at, value)


def dips(time, centres, depth):
    """Depth at each of centres, flat 1 ps wide and falling to 0 over 1 ps either side; 0 elsewhere."""
    centres = np.sort(np.asarray(centres, float))
    after = np.clip(np.searchsorted(centres, time), 1, centres.size - 1)
    distance = np.minimum(np.abs(time - centres[after - 1]), np.abs(time - centres[after]))
    return depth * np.clip((1.5e-12 - distance) / 1e-12, 0, 1)


RISES_FROM = 0.93e-9       # the stand-in TX_CLK's first rise
LATENCY, GATE_DELAY = 7, -29e-12
ROUND_TRIP = 16.4 * read_bursts.UNIT   # the stand-in's stream rise to S at the DRAM: not a whole number of UI
GATE = 13                  # 1.21 UI after S reaches the pads, 170 ps after the DRAM


def burst_plan(gate=GATE, postamble="half"):
    """A plan on a stand-in TX_CLK: rises a period apart from RISES_FROM, S ROUND_TRIP after the stream's rise."""
    rises = RISES_FROM + np.arange(80) * read_bursts.TX_PERIOD
    return read_bursts.make_plan(rises, lane.COMMAND, LATENCY, GATE_DELAY, gate, ROUND_TRIP, postamble=postamble)


@dataclasses.dataclass
class Known:
    """The answers that a lane table was built to give, per slicer (e, o) where they differ."""
    plan: object
    sent: np.ndarray
    delay: float           # s, sent levels' grid to the slicer input (with the grid's phase)
    rises: dict            # s, CLK 50 % rising crossings
    width: dict            # s
    centre: dict           # s, eye centre from the sampling instant
    height: dict           # V, at the centre
    height_at_sample: dict  # V
    errors: int
    setup: float           # s
    hold: float            # s
    strobe_delay: float    # s
    data_delay: float      # s, slicer input behind the DQ pad
    flight: float          # s, DRAM edge to the DQS crossing at the pads
    first_bit: float       # s, the worst first-bit clock error
    energy: float          # J a bit


def known_bursts(worse="e", aperture=3e-12, errors=(), amplitude=0.1, late_edge=8e-12, offset_worse=14e-12,
                 offset_better=2e-12, centre_dip=0.03, sample_dip=0.045, flight=172e-12, first_shift=(0.6e-12, -1.3e-12),
                 extra_clock=None, pad_shift=None, latch_delay=25e-12, current=(1e-3, 0.2e-3 / 1e-9),
                 gate_current=0.3e-3):
    """Every column that lane.judge reads, on the lane's grid, for the bursts of burst_plan(), with figures known by
    construction.

    The slicer input is NRZ of +-amplitude through the sent levels (1 outside the bursts' data), 20 ps edges, 170 ps
    behind the DRAM's slots. The worse slicer's eye loses late_edge on its left (one transition into one of its bits
    comes that much late), it samples offset_worse after its bits' middles and the other slicer offset_better after,
    and the input dips by centre_dip at the worse slicer's eye centres and by sample_dip at its sampling instants.
    Each slicer's CLK rises (30 ps ramps, high 60 ps) for the preamble's toggle and each of its data bits, the
    aperture before its instant; the better slicer's first data bit's rise comes first_shift[j] late in burst j.
    extra_clock: (slicer, instant) of one more CLK rise. pad_shift: (burst, s), b_0's DQS edge at the pads and CLK_E's
    rise that answers it that much late in that burst, as the channel's pattern-dependent delay would. The DQS pads follow the DRAM's pins flight later (released:
    both at VDDQ), the DQ pad 100 ps behind the slots. Each latch takes its bit latch_delay after the CLK rise of its
    bit (10 ps ramps), the bits at errors (indices into the compared stream) flipped. TX_CLK rises at the plan's
    rises; GATE_T and rx_rst follow the plan. The supply current rises linearly: current = (amplitude, slope); the
    gate timing's is steady."""
    plan = burst_plan()
    unit, vdd, vddq = lane.UNIT, StandInCorner.vdd, StandInCorner.vddq
    last = plan.bursts[-1]
    stop = lane.stop_time(plan)
    time = np.arange(0, stop, lane.RESAMPLE)
    count = int(np.ceil(stop / unit)) + 2
    sent = plan.levels(count)
    physical, pad_delay = 170e-12, 100e-12
    delay = plan.phase + physical
    other = {"e": "o", "o": "e"}[worse]
    offset = {worse: offset_worse, other: offset_better}
    middles = (np.arange(count) + 0.5) * unit + delay

    # the slicers' slots: each burst's preamble toggle, then its data bits
    slots = {"e": [], "o": []}
    firsts = {"e": [], "o": []}
    for burst in plan.bursts:
        begin, _ = plan.data_slots(burst)
        slots["e"].append(begin - 2)
        slots["o"].append(begin - 1)
        for index in range(burst.bits):
            name = "e" if index % 2 == 0 else "o"
            if index < 2:
                firsts[name].append(len(slots[name]))
            slots[name].append(begin + index)
    slots = {name: np.array(one) for name, one in slots.items()}

    # one late transition into a data bit of the worse slicer, mid-burst
    begin, end = plan.data_slots(plan.bursts[0])
    late = next(slot for slot in slots[worse] if begin + 40 < slot < end and sent[slot] != sent[slot - 1])
    changes = np.arange(1, count) * unit + delay
    changes[late - 1] += late_edge
    difference = ramped(time, np.where(sent == 1, amplitude, -amplitude), changes, 20e-12)
    data = {name: np.array([slot for slot in one if any(b <= slot < e for b, e in
                                                       (plan.data_slots(burst) for burst in plan.bursts))])
            for name, one in slots.items()}
    centre = {worse: late_edge / 2 - offset_worse, other: -offset_better}
    worse_instants = middles[data[worse]] + offset[worse]
    difference *= 1 - (dips(time, worse_instants + centre[worse], centre_dip)
                       + dips(time, worse_instants, sample_dip)) / amplitude
    table = {"time": time, "xrx.outp": difference / 2, "xrx.outn": -difference / 2}

    rises = {}
    for name in ("e", "o"):
        one = middles[slots[name]] + offset[name] - aperture
        if name == other:
            for burst_number, place in enumerate(firsts[name]):
                one[place] += first_shift[burst_number]
        if pad_shift is not None and name == "e":
            one[firsts["e"][pad_shift[0]]] += pad_shift[1]
        if extra_clock is not None and extra_clock[0] == name:
            one = np.sort(np.r_[one, extra_clock[1]])
        rises[name] = one
        table[f"xrx.clk_{name}"] = pulse_train(time, one, 60e-12, edge=30e-12, vdd=vdd)

    # the DRAM's pins at the IP's pads: released at VDDQ, driven between VDDQ and 0.3 V
    dq_changes, dqs_changes, on_changes = read_bursts.dram_changes(plan)
    on = ramped(time, [0] + [level for _, level in on_changes], [t + flight for t, _ in on_changes], 20e-12)
    if pad_shift is not None:
        shifted = plan.bursts[pad_shift[0]].bit_edge(0)
        dqs_changes = [(t + pad_shift[1] if t == shifted else t, level) for t, level in dqs_changes]
    dqs = ramped(time, [0] + [level for _, level in dqs_changes], [t + flight for t, _ in dqs_changes], 20e-12)
    low = 0.3
    true = on * (low + (vddq - low) * dqs) + (1 - on) * vddq
    complement = on * (low + (vddq - low) * (1 - dqs)) + (1 - on) * vddq
    table["dqs_t"] = true + 1e-3 * np.sin(2 * np.pi * time / 37e-12) * (1 - on)
    table["dqs_c"] = complement
    pad = ramped(time, np.where(sent == 1, 0.1, -0.1), np.arange(1, count) * unit + plan.phase + pad_delay, 20e-12)
    table["vref"] = np.full_like(time, vddq / 2)
    table["dq"] = vddq / 2 + pad

    # the latches: E_0 and O_0 take the preamble's 1, bit i its slot, latch_delay after its clock's rise
    stream_errors = set(errors)
    writes = {name: [] for name in lane.LATCHES}
    compared = 0
    for burst in plan.bursts:
        begin, _ = plan.data_slots(burst)
        for name, slot in (("e", begin - 2), ("o", begin - 1)):
            writes[f"{name}0"].append((middles[slot] + offset[name] - aperture + latch_delay, 1))
        for index in range(burst.bits):
            name = "e" if index % 2 == 0 else "o"
            bit = int(plan.sent[burst.first + index]) ^ (compared in stream_errors)
            instant = middles[begin + index] + offset[name] - aperture + latch_delay
            writes[f"{name}{(index // 2 + 1) % 8}"].append((instant, bit))
            compared += 1
    changed = {}
    for name, entries in writes.items():
        levels, instants, level = [0], [], 0
        for instant, bit in entries:
            if bit != level:
                instants.append(instant)
                levels.append(bit)
                level = bit
        changed[name] = np.array(instants)
        table[name] = ramped(time, vdd * np.array(levels), instants, 10e-12) if instants else np.zeros_like(time)
    setup, hold = [], []
    for burst, index, name, rise in read_bursts.readout(plan):
        at = plan.rises[rise]
        before, after = changed[name][changed[name] < at], changed[name][changed[name] > at]
        setup += [at - before[-1]] if before.size else []
        hold += [after[0] - at] if after.size else []

    table["tx_clk"] = pulse_train(time, plan.rises[plan.rises < time[-1] - 20e-12], 4 * unit, edge=20e-12, vdd=vdd)
    gate_changes = [(plan.gate_rise(burst, plan.gate), 1) for burst in plan.bursts] + \
                   [(plan.gate_rise(burst, plan.gate + burst.bits + 3), 0) for burst in plan.bursts]
    gate_changes.sort()
    table["gate"] = ramped(time, [0] + [vdd * level for _, level in gate_changes], [t for t, _ in gate_changes], 20e-12)
    resets = read_bursts.reset_levels(plan, plan.rises.size)
    table["rx_rst"] = ramped(time, vdd * resets, plan.rises[1:] + 100e-12, 20e-12)

    low_current, slope = current
    table["ivdd"] = -(low_current + slope * time)
    table["ivdd_gate"] = np.full_like(time, -gate_current)
    windows = [(b * unit + delay, e * unit + delay) for b, e in (plan.data_slots(burst) for burst in plan.bursts)]
    charge = sum(low_current * (b - a) + slope * (b ** 2 - a ** 2) / 2 + gate_current * (b - a) for a, b in windows)
    bits = sum(burst.bits for burst in plan.bursts)

    strobe = []
    for name, direction in (("e", 1), ("o", 0)):
        for burst in plan.bursts:
            for edge in lane.dram_clock_edges(burst)[f"clk_{name}"]:
                slot = plan.slot_of(edge)
                strobe.append(middles[slot] + offset[name] - aperture - edge - flight)
    shifts = [abs(shift) for shift in first_shift]
    return table, Known(
        plan=plan, sent=sent, delay=delay, rises=rises,
        width={worse: unit - late_edge, other: unit}, centre=centre,
        height={worse: 2 * (amplitude - centre_dip), other: 2 * amplitude},
        height_at_sample={worse: 2 * (amplitude - sample_dip), other: 2 * amplitude},
        errors=len(errors), setup=min(setup), hold=min(hold),
        strobe_delay=float(np.mean(strobe)) + (first_shift[0] + first_shift[1]) / len(strobe),
        data_delay=physical - pad_delay, flight=flight, first_bit=max(shifts),
        energy=vdd * charge / bits)
