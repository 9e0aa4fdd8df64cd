"""Waveforms for the unit tests: a deck's PWL source read back, trapezoidal pulse trains, and lane tables of known
figures."""

import dataclasses
import re

import numpy as np

from munodt import lane, prbs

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


class StandInCorner:
    """A corner whose VDDQ differs from VDD, so that a threshold taken from the wrong supply moves a crossing."""
    name = "stand_in"
    vdd = 0.70
    vddq = 0.665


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


@dataclasses.dataclass
class Known:
    """The answers that a lane table was built to give, per slicer (e, o) where they differ."""
    rises: dict            # s, CLK 50 % rising crossings
    instants: dict         # s, rises plus the aperture
    width: dict            # s
    centre: dict           # s, eye centre from the sampling instant
    height: dict           # V, at the centre
    height_at_sample: dict  # V
    rx_edges: np.ndarray   # s, the compared RX_CLK 50 % rising crossings
    errors: int
    setup: float           # s
    hold: float            # s
    strobe_delay: float    # s
    data_delay: float      # s, slicer input behind the DQ pad
    energy: float          # J a bit


def known_lane(worse="e", aperture=3e-12, errors=(), amplitude=0.1, late_edge=8e-12, offset_worse=14e-12,
               offset_better=2e-12, centre_dip=0.03, sample_dip=0.045, clk_high=60e-12, strobe=100e-12,
               d_after_fall=50e-12, current=(1e-3, 0.2e-3 / 1e-9)):
    """Every column that lane.judge reads, on the lane's grid, with figures known by construction.

    The slicer input is PRBS7 NRZ of +-amplitude, 20 ps edges, 170 ps behind the sent bits. The worse slicer's
    eye loses late_edge on its left (one transition into one of its bits comes that much late), it samples
    offset_worse after its bits' middles and the other slicer offset_better after, and the input dips by
    centre_dip at the worse slicer's eye centres and by sample_dip at its sampling instants. CLK rises with 30 ps
    ramps, high for clk_high, the aperture before each instant; the DQS pad crosses strobe before each CLK edge
    (rising for CLK_E, falling for CLK_O). RX_CLK rises a quarter word into each word with 40 ps ramps, and
    D0..D7 change d_after_fall after its falling crossing with 60 ps ramps, carrying PRBS7 with errors (indices
    into the compared stream) flipped. The supply current rises linearly: current = (amplitude, slope)."""
    unit, vdd, vddq = lane.UNIT, StandInCorner.vdd, StandInCorner.vddq
    time = np.arange(0, lane.stop_time(), lane.RESAMPLE)
    sent = prbs.prbs7(int(np.ceil(time[-1] / unit)) + 2)
    delay, pad_delay = 170e-12, 100e-12
    other = {"e": "o", "o": "e"}[worse]
    parity = {"e": 0, "o": 1}
    middles = (np.arange(sent.size) + 0.5) * unit + delay
    offset = {worse: offset_worse, other: offset_better}

    # one late transition into a bit of the worse slicer, mid-window
    late = next(index for index in range(int((lane.FIRST_WORD + 6e-9) / unit), sent.size)
                if index % 2 == parity[worse] and sent[index] != sent[index - 1])
    changes = np.arange(1, sent.size) * unit + delay
    changes[late - 1] += late_edge
    level = np.where(sent == 1, amplitude, -amplitude)
    difference = ramped(time, level, changes, 20e-12)
    instants = {name: middles[parity[name]::2] + offset[name] for name in ("e", "o")}
    centre = {worse: late_edge / 2 - offset_worse, other: -offset_better}
    difference *= 1 - (dips(time, instants[worse] + centre[worse], centre_dip)
                       + dips(time, instants[worse], sample_dip)) / amplitude
    table = {"time": time, "xrx.outp": difference / 2, "xrx.outn": -difference / 2}

    rises = {name: instants[name] - aperture for name in ("e", "o")}
    rises = {name: one[(one > 50e-12) & (one < time[-1] - 100e-12)] for name, one in rises.items()}
    instants = {name: one + aperture for name, one in rises.items()}
    for name in ("e", "o"):
        table[f"xrx.clk_{name}"] = pulse_train(time, rises[name], clk_high, edge=30e-12, vdd=vdd)
    # the DQS pad high from strobe before each CLK_E rise to strobe before the next CLK_O rise
    dqs = pulse_train(time, rises["e"] - strobe, unit + offset["o"] - offset["e"], edge=20e-12, vdd=vddq)
    table["dqs_t"], table["dqs_c"] = dqs, vddq - dqs
    pad_changes = np.arange(1, sent.size) * unit + pad_delay
    table["vref"] = np.full_like(time, vddq / 2)
    table["dq"] = vddq / 2 + ramped(time, np.where(sent == 1, 0.1, -0.1), pad_changes, 20e-12)

    rx = lane.FIRST_WORD + (np.arange(-5, lane.WORDS + 1) + 0.25) * lane.RX_PERIOD
    table["rx_clk"] = pulse_train(time, rx, lane.RX_PERIOD / 2, edge=40e-12, vdd=vdd)
    stream = prbs.prbs7(8 * rx.size + 40)[40:].copy()
    compared = 8 * 5                       # rx[5] is the first compared edge
    for index in errors:
        stream[compared + index] ^= 1
    words = stream.reshape(-1, 8)
    word_changes = rx[1:] - lane.RX_PERIOD / 2 + d_after_fall
    for bit in range(8):
        table[f"d{bit}"] = ramped(time, vdd * words[:, bit], word_changes, 60e-12)

    low, slope = current
    edges = rx[5:5 + lane.WORDS]
    start, stop = edges[0] - lane.RX_PERIOD, edges[-1]
    charge = low * (stop - start) + slope * (stop ** 2 - start ** 2) / 2
    table["ivdd"] = -(low + slope * time)
    return table, sent, Known(
        rises=rises, instants=instants,
        width={worse: unit - late_edge, other: unit}, centre=centre,
        height={worse: 2 * (amplitude - centre_dip), other: 2 * amplitude},
        height_at_sample={worse: 2 * (amplitude - sample_dip), other: 2 * amplitude},
        rx_edges=edges, errors=len(errors),
        setup=lane.RX_PERIOD / 2 - d_after_fall, hold=lane.RX_PERIOD / 2 + d_after_fall,
        strobe_delay=strobe, data_delay=delay - pad_delay, energy=vdd * charge / (8 * lane.WORDS))
