"""Read bursts at a DRAM's timing, as the lane runs them: the bench DRAM's pins, the logic's gate stream, demux reset
and read-out, and the bursts' own figures.

The DRAM, in UI from S, the start of a burst's static driven cycle at the DRAM:

    before S             released: driver off, the IP's ODT pulls DQ, DQS_T and DQS_C to VDD
    [S, S+2)             static: DQS_T low, DQS_C high, DQ high
    [S+2, S+4)           one toggling cycle: DQS_T high, then low; DQ high
    [S+4+i, S+5+i)       bit b_i; DQS_T rises at S+4+i for even i, falls for odd i
    [S+4+L, S+5+L)       half-cycle postamble: DQS_T low, DQ high
    from S+5+L           released
    (1.5 cycles:         DQS_T high [S+4+L, S+5+L), low [S+5+L, S+7+L), released from S+7+L)

Burst j's stream positions start at TX_CLK rise n_j (the word launched there), and S = t(n_j) + round trip. Stream
position p of
that burst is bit p mod 8 of the word launched at TX_CLK rise n_j + p div 8; GATE_T for it changes at
t(n_j) + (LATENCY + p) UI + d. The logic, for a gate at position P:

    gate stream          open over [P, P + L + 3) (half-cycle postamble) or [P, P + L + 5) (1.5 cycles); td is
                         its inverse (gate_timing takes it inverted, so that its serializer's reset keeps it shut)
    rx_rst               falls with the word launched RESET_LEAD TX_CLK periods before the one that holds P,
                         rises with the TX_CLK rise that reads the burst's last bit
    read-out             b_i from slicer i mod 2, slot ((i div 2) + 1) mod 8, at the first TX_CLK rise at stream
                         position >= P + 6 + i; TX_CLK rise m is at stream position 8 (m - n_j) - LATENCY

P is the logic's trained GATE (logic.gate_training, on the model at the corner).
"""

import dataclasses
import math

import numpy as np

from . import prbs
from .corner import BenchError
from .eye import crossings, finite, waveform

UNIT = 1 / 12e9
TX_PERIOD = 8 * UNIT
EDGE = 20e-12                     # the DRAM's edges and its driver's turn-on and release, 0 to 100 %
BITS = 128                        # a burst
BURSTS = 2
# TX_CLK periods from one read command to the next: the fewest that let the logic read the last bit, raise rx_rst
# and drop it a period before the next gate opens, whatever P; 168 UI, so 35 UI (2.9 ns) of released pins, eleven
# round trips of the 160 ps channel for the ODT to pull the pins to VDD
SPACING = 21
STATIC = 2                        # UI of the static cycle
PREAMBLE = 4                      # UI from S to b_0
POSTAMBLE = {"half": 1, "one_and_half": 3}      # UI driven after the last bit
GATE_AFTER = {"half": 3, "one_and_half": 5}     # the gate open over [P, P + L + this): td low there
READ_AFTER = 6                    # b_i read at stream position >= P + 6 + i
RESET_LEAD = 1                    # TX_CLK periods from rx_rst's fall to the word that opens the gate
SLOTS = 8                         # latches a slicer
# V, DQS_T - DQS_C beyond which the pads count as driven one way: the first toggle after a static cycle reaches
# 0.05 to 0.12 V at the pads (lane and gate run, tt and ss_hot), a released pair rests within 1e-10 V of zero
THRESHOLD = 0.03


@dataclasses.dataclass(frozen=True)
class Burst:
    """One read burst: command, the TX_CLK rise (index) at which its read command crosses into tx_clk; start, S at
    the DRAM (s); first, the index of b_0 in the sent PRBS7."""
    command: int
    start: float
    bits: int = BITS
    first: int = 0
    postamble: str = "half"

    def at(self, ui):
        return self.start + ui * UNIT

    def bit_edge(self, index):
        """The DRAM's edge that starts b_index (s)."""
        return self.at(PREAMBLE + index)

    @property
    def release(self):
        return self.at(PREAMBLE + self.bits + POSTAMBLE[self.postamble])


@dataclasses.dataclass(frozen=True)
class Plan:
    """Everything the lane's run and its judge need of the bursts: the bursts, the TX_CLK rises (s) that time the
    logic, the gate timing's LATENCY (UI) and d (s), the gate position, the sent PRBS7 and the UI grid's phase (S
    of every burst lies on the grid phase + k UI)."""
    bursts: tuple
    rises: np.ndarray
    latency: int
    delay: float
    gate: int
    sent: np.ndarray
    phase: float

    def slot_of(self, time):
        """The UI slot (index into levels) of the grid that holds a time (s)."""
        return int(round((time - self.phase) / UNIT))

    def data_slots(self, burst):
        first = self.slot_of(burst.bit_edge(0))
        return first, first + burst.bits

    def levels(self, count):
        """DQ's level in each UI slot of the grid up to count: 1 where the DRAM drives it high or releases it (VDD
        at both, as VDDQ = VDD), the burst's bits elsewhere."""
        dq = np.ones(count, np.int8)
        for burst in self.bursts:
            begin, end = self.data_slots(burst)
            if end > count:
                raise BenchError("a burst runs past the sent levels")
            dq[begin:end] = self.sent[burst.first:burst.first + burst.bits]
        return dq

    def gate_rise(self, burst, position):
        """The instant at which GATE_T changes for a stream position of a burst (s)."""
        return self.rises[burst.command] + (self.latency + position) * UNIT + self.delay

    def readout_rise(self, burst, index):
        """Index of the TX_CLK rise that reads b_index: the first at stream position >= gate + 6 + index."""
        return burst.command + math.ceil((self.gate + READ_AFTER + index + self.latency) / 8)

    def reset_fall(self, burst):
        return burst.command + self.gate // 8 - RESET_LEAD

    def reset_rise(self, burst):
        return self.readout_rise(burst, burst.bits - 1)


def schedule(rises, command, round_trip, count=BURSTS, bits=BITS, postamble="half"):
    """The bursts: the first one's stream from TX_CLK rise index command, each next SPACING rises later, each S at
    the DRAM round_trip (s) after its stream's rise, the PRBS7 going on from one burst to the next."""
    rises = finite(rises, "the TX_CLK rises")
    last = command + (count - 1) * SPACING
    if command < 0 or last >= rises.size:
        raise BenchError(f"{rises.size} TX_CLK rises for read commands at {command} to {last}")
    round_trip = float(finite([round_trip], "the round trip")[0])
    return tuple(Burst(command + j * SPACING, float(rises[command + j * SPACING] + round_trip), bits, j * bits,
                       postamble) for j in range(count))


def latency_split(total):
    """A gate stream delay (s, TX_CLK rise to GATE_T of the word's bit 0) as (LATENCY, d): LATENCY the whole UI
    nearest it, d the rest, within half a UI."""
    total = float(finite([total], "the gate stream delay")[0])
    latency = int(round(total / UNIT))
    return latency, total - latency * UNIT


def arrival_ui(burst, rises, latency, delay, flight):
    """S at the IP's pads (S plus flight, s) in stream positions of the burst's gate stream."""
    values = finite([delay, flight], "the gate delay and the flight")
    origin = rises[burst.command] + latency * UNIT + values[0]
    return float((burst.start + values[1] - origin) / UNIT)


def make_plan(rises, command, latency, delay, gate, round_trip, count=BURSTS, bits=BITS, postamble="half"):
    bursts = schedule(rises, command, round_trip, count, bits, postamble)
    if gate < 8 * RESET_LEAD:
        raise BenchError(f"the gate position {gate} leaves rx_rst no TX_CLK period to fall before the gate opens")
    phase = bursts[0].start % UNIT
    sent = prbs.prbs7(count * bits)
    plan = Plan(bursts, np.asarray(rises, float), int(latency), float(delay), int(gate), sent, phase)
    for before, after in zip(bursts, bursts[1:]):
        if plan.reset_fall(after) <= plan.reset_rise(before):
            raise BenchError("rx_rst can't rise after a burst's last read-out and fall before the next gate opens")
    needed = max(plan.readout_rise(burst, burst.bits - 1) for burst in bursts)
    if needed >= plan.rises.size:
        raise BenchError(f"the read-out needs TX_CLK rise {needed}, past the {plan.rises.size} given")
    return plan


# ---------------------------------------------------------------- the sources

def td_word(plan, rise):
    """td[7:0] (td[0] first) launched at TX_CLK rise index rise: the gate stream's word, inverted."""
    return 1 - stream(plan, rise)


def stream(plan, rise):
    """The gate stream's word (1 open, bit 0 first) for the word launched at TX_CLK rise index rise."""
    word = np.zeros(8, np.int8)
    for burst in plan.bursts:
        positions = 8 * (rise - burst.command) + np.arange(8)
        word |= ((positions >= plan.gate) & (positions < plan.gate + burst.bits + GATE_AFTER[burst.postamble]))
    return word


def reset_levels(plan, count):
    """rx_rst launched at each of the first count TX_CLK rises: high until a burst's fall, low until its rise."""
    levels = np.ones(count, np.int8)
    for burst in plan.bursts:
        levels[plan.reset_fall(burst):plan.reset_rise(burst)] = 0
    return levels


def pwl_text(start_level, changes, high, edge=EDGE):
    """A B-source pwl(time, ...) table from start_level, ramping over edge centred on each (instant, level) change
    that differs from the level before, ending flat (a B-source's pwl goes on along its last segment)."""
    points, level = [(0.0, start_level)], start_level
    for instant, new in sorted(changes):
        if new != level:
            points += [(instant - edge / 2, level), (instant + edge / 2, new)]
            level = new
    points.append((points[-1][0] + 1e-9, level))
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError("two of the DRAM's changes overlap")
    return ", ".join(f"{time:.6e}, {value * high:.5f}" for time, value in points)


def dram_changes(plan):
    """(DQ, DQS_T, driver on) changes, each a list of (instant, level): the DRAM's drive levels and when it
    drives. While released the levels rest at the postamble's (DQ high, DQS_T low), so that turning on at S is the
    static cycle's edge alone."""
    dq, dqs, on = [], [], []
    for burst in plan.bursts:
        on += [(burst.start, 1), (burst.release, 0)]
        dqs += [(burst.at(2), 1), (burst.at(3), 0)]
        bits = plan.sent[burst.first:burst.first + burst.bits]
        for index, bit in enumerate(bits):
            dq.append((burst.bit_edge(index), int(bit)))
            dqs.append((burst.bit_edge(index), int(index % 2 == 0)))
        after = burst.bit_edge(burst.bits)
        dq.append((after, 1))
        if burst.postamble == "one_and_half":
            dqs += [(after, 1), (after + UNIT, 0)]
    return dq, dqs, on


def dram_sources(plan, vddq):
    """The bench DRAM's B-sources of benches/lane_bench.spice: drive levels dq_drive, dqs_t_drive, dqs_c_drive (0 to
    vddq) and dram_on (0 released, 1 driving)."""
    dq, dqs, on = dram_changes(plan)
    return [f"bdq dq_drive 0 v = pwl(time, {pwl_text(1, dq, vddq)})",
            f"bdqs_t dqs_t_drive 0 v = pwl(time, {pwl_text(0, dqs, vddq)})",
            f"bdqs_c dqs_c_drive 0 v = pwl(time, {pwl_text(1, [(t, 1 - v) for t, v in dqs], vddq)})",
            f"bdram_on dram_on 0 v = pwl(time, {pwl_text(0, on, 1.0)})"]


def readout(plan):
    """(burst, bit index, latch column, TX_CLK rise index) of every data bit, in order."""
    found = []
    for burst in plan.bursts:
        for index in range(burst.bits):
            side = "e" if index % 2 == 0 else "o"
            found.append((burst, index, f"{side}{(index // 2 + 1) % SLOTS}", plan.readout_rise(burst, index)))
    return found


# ---------------------------------------------------------------- the bursts' figures

def strobe_crossings(time, difference, threshold=THRESHOLD):
    """The instants at which DQS_T - DQS_C crosses zero on its way from beyond -threshold to beyond +threshold or
    back: the DQS edges at the pads, none from a released pair resting near zero."""
    time, difference = waveform(time, difference, "DQS_T - DQS_C")
    if not threshold > 0:
        raise BenchError(f"the threshold {threshold} is not positive")
    state, last, found = 0, None, []
    zero = crossings(time, difference, 0.0, "both")
    highs, lows = difference > threshold, difference < -threshold
    for index in np.flatnonzero(highs | lows):
        now = 1 if highs[index] else -1
        if state and now != state:
            between = zero[(zero > last) & (zero < time[index])]
            found.append(between[-1])
        state, last = now, time[index]
    return np.array(found)


def preamble_cycles(edges, first_bit, begin, unit=UNIT):
    """DQS cycles toggled at the pads before a burst's first data bit: half the edges from begin (a time within the
    release before the burst) to half a UI before first_bit (b_0's edge at the pads)."""
    edges = finite(edges, "the DQS edges")
    first_bit, begin = finite([first_bit, begin], "the window")
    return np.count_nonzero((edges > begin) & (edges < first_bit - unit / 2)) / 2


def postamble_edges(edges, last_bit, end, unit=UNIT):
    """DQS edges at the pads after the one that starts a burst's last bit (last_bit, at the pads) up to end (a time
    within the release after the burst)."""
    edges = finite(edges, "the DQS edges")
    last_bit, end = finite([last_bit, end], "the window")
    return int(np.count_nonzero((edges > last_bit + unit / 2) & (edges < end)))


def clock_edge_mismatch(rises_e, rises_o, windows):
    """Rising edges at CLK_O less those at CLK_E within each window (begin, end), absolute, the worst window, and
    the counts of each window."""
    rises_e, rises_o = finite(rises_e, "CLK_E's rises"), finite(rises_o, "CLK_O's rises")
    windows = finite(windows, "the burst windows")
    if windows.ndim != 2 or windows.shape[1] != 2 or windows.shape[0] == 0:
        raise BenchError("the burst windows must be (begin, end) pairs, one or more")
    counts = [(int(np.count_nonzero((rises_e > begin) & (rises_e < end))),
               int(np.count_nonzero((rises_o > begin) & (rises_o < end)))) for begin, end in windows]
    return max(abs(odd - even) for even, odd in counts), counts


def pad_edges(edges, dram_edges, flight, unit=UNIT):
    """Each of the DRAM's DQS edges as it crosses at the IP's pads: the one pad edge within half a UI of the DRAM
    edge plus flight (s)."""
    edges, dram_edges = finite(edges, "the DQS edges"), finite(dram_edges, "the DRAM edges")
    flight = float(finite([flight], "the flight")[0])
    found = []
    for dram in dram_edges:
        near = edges[np.abs(edges - dram - flight) < unit / 2]
        if near.size != 1:
            raise BenchError(f"{near.size} DQS edges at the pads within half a UI of a DRAM edge's arrival")
        found.append(near[0])
    return np.array(found)


def clock_delays(rises, dram_edges, begin, end):
    """Each of a slicer's CLK rises within (begin, end) less the DRAM edge (at the DRAM, or as it crosses at the pads)
    that it answers, paired in order: the k-th rise in the window answers the k-th edge (s)."""
    rises, dram_edges = finite(rises, "the CLK rises"), finite(dram_edges, "the DRAM edges")
    inside = rises[(rises > begin) & (rises < end)]
    if inside.size != dram_edges.size:
        raise BenchError(f"{inside.size} CLK rises in a burst answer {dram_edges.size} DRAM edges")
    delays = inside - dram_edges
    if np.any(delays <= 0):
        raise BenchError("a CLK rise comes before the DRAM edge that it answers")
    return delays


def first_bit_error(delays, first, middle):
    """The clock's delay at a burst's first data bit (index first into delays) against that at a bit in mid-burst,
    absolute (s)."""
    delays = finite(delays, "the clock delays")
    if not (0 <= first < delays.size and 0 <= middle < delays.size):
        raise BenchError(f"bits {first} and {middle} among {delays.size} clock delays")
    return float(abs(delays[first] - delays[middle]))


def find_place(received, data, reach=8):
    """Where data sits in a burst's received bits: the shift (received[k] against data[k + shift], -reach to reach)
    with fewest mismatches, a bit with no partner counting as one, and those mismatches. A tie fails, and so does a
    best place at which more than an eighth of the bits differ."""
    received, data = np.asarray(received), np.asarray(data)
    if received.size == 0 or received.size != data.size:
        raise BenchError(f"{received.size} bits received for {data.size} sent")
    mismatches = np.array([compare_at(received, data, shift) for shift in range(-reach, reach + 1)])
    best = int(np.argmin(mismatches))
    if np.count_nonzero(mismatches == mismatches[best]) > 1:
        raise BenchError(f"the first burst's data fits {np.count_nonzero(mismatches == mismatches[best])} places equally")
    if mismatches[best] > data.size // 8:
        raise BenchError(f"the first burst's data is not in its bits: {mismatches[best]} of {data.size} differ at best")
    return best - reach, int(mismatches[best])


def compare_at(received, data, shift):
    """Mismatches of received[k] against data[k + shift], each data bit with no received partner counting as one."""
    received, data = np.asarray(received), np.asarray(data)
    errors = 0
    for index in range(data.size):
        source = index - shift
        errors += not (0 <= source < received.size and received[source] == data[index])
    return int(errors)
