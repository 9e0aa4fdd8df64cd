"""Calibration loop of the termination, decision by decision.

A 6-bit up/down counter starts at 32 and drives the replica with 2*count fins (never the dither leg). Every
four clocks the comparator says whether the replica node (replica to VDD, the reference resistor to ground) is
above VDD/2, and the count steps down if it is, up if not. The loop is settled once the last four counts
alternate between two codes n and n+1; its word is then 2n+1, the half-LSB leg filling the gap between the two
codes. While settled, the first decision that repeats the previous direction is "left": it re-opens settling,
and the loop settles again on the next four alternating counts. No window that touches count 0 or 63 is ever
settled, so a reference that the array can't reach runs into the time-out. The RTL (rtl/cal.sv) holds the code
in the lane; this is the model's own copy of the loop.

The pull-down loop is the same loop on its own node: a second PMOS replica at the pull-up word E (its half-LSB leg
driven) to VDD, the NMOS replica on the count to ground. A node above VDD/2 means the NMOS replica is too weak, so
its count steps up; it settles where the NMOS replica matches the PMOS replica at E, F = 2n+1 NMOS fins.
"""

import dataclasses

import numpy as np

COUNT_BITS = 6
COUNT_START = 32
COUNT_TOP = 2 ** COUNT_BITS - 1
CLOCK_NS = 1 / 0.75
CLOCKS_PER_DECISION = 4
WINDOW = 4
TIMEOUT_CLOCKS = 2048
REFERENCE_OHM = 200.0
FINS = 128

# held word E of the transistor replica per corner (odt bench, README results): each replica fin is then
# about REFERENCE_OHM * E ohms
HELD_CODES = {"tt": 87, "ss_cold": 105, "ss_hot": 115, "ff_cold": 71, "ff_hot": 75}

# NMOS replica fins that match the PMOS replica, over the PMOS replica's word, per corner: from the odt bench's
# NMOS replica sweep on the schematic at tt (F = 61 on E = 87) and a DC crossing of both replicas on the schematic
# at the other corners (counts 38, 42, 24 and 26 at ss_cold, ss_hot, ff_cold and ff_hot); an NMOS fin of the leg
# is stronger than a PMOS fin, so F sits well below E.
PULL_DOWN_RATIOS = {"tt": 0.70, "ss_cold": 0.735, "ss_hot": 0.75, "ff_cold": 0.69, "ff_hot": 0.705}


@dataclasses.dataclass(frozen=True)
class Decision:
    index: int
    clock: int
    fins: int  # replica fins while the comparator decided
    above: bool  # replica node above VDD/2: replica too strong
    count: int  # count after the decision
    settled: bool
    left: bool
    word: int | None  # word offered to the hold register, None while not settled


@dataclasses.dataclass(frozen=True)
class Result:
    word: int | None  # held word E in replica fins, None on a time-out
    trace: list[Decision]
    time_ns: float | None  # reset to held code
    timed_out: bool


def step(count, above):
    """The saturating up/down counter."""
    if above:
        return max(count - 1, 0)
    return min(count + 1, COUNT_TOP)


def span(counts):
    return max(counts) - min(counts)


def touches_rail(counts):
    return min(counts) == 0 or max(counts) == COUNT_TOP


def replica_node(fins, fin_ohm, vdd, reference_ohm=REFERENCE_OHM):
    """Replica node of fins parallel fins of fin_ohm each to VDD against the reference resistor to ground."""
    fins = np.asarray(fins, dtype=float)
    return vdd * fins / (fins + fin_ohm / reference_ohm)


def replica_curve(target_fins, vdd, reference_ohm=REFERENCE_OHM):
    """Replica node for 0..127 fins, with the fin resistance that puts the node at VDD/2 at target_fins."""
    return replica_node(np.arange(FINS), target_fins * reference_ohm, vdd, reference_ohm)


def process_curve(corner, vdd, reference_ohm=REFERENCE_OHM):
    """The replica curve of a corner, from its held word with a 200 ohm reference; a reference of another
    value moves the target to HELD_CODES * 200 / reference_ohm fins."""
    return replica_curve(HELD_CODES[corner] * REFERENCE_OHM / reference_ohm, vdd, reference_ohm)


def pull_down_node(fins, match_fins, vdd):
    """Pull-down node for fins NMOS replica fins under the PMOS replica, where match_fins NMOS fins have the PMOS
    replica's resistance: VDD * R_n / (R_p + R_n) with R_n = R_p * match_fins / fins. No fins leave it at VDD."""
    fins = np.asarray(fins, dtype=float)
    return vdd * match_fins / (fins + match_fins)


def pull_down_curve(match_fins, vdd):
    """Pull-down node for 0..127 NMOS replica fins."""
    return pull_down_node(np.arange(FINS), match_fins, vdd)


def pull_down_match(corner, pull_up_word):
    """NMOS replica fins that match the PMOS replica at pull_up_word fins, at a corner."""
    return PULL_DOWN_RATIOS[corner] * pull_up_word


class SettleRule:
    """The settle window and the left rule, one decision at a time."""

    def __init__(self):
        self.history = []
        self.previous_above = None
        self.settled = False
        self.word = None

    def decide(self, count, above):
        """The count after a decision and that decision; returns (settled, left)."""
        repeated = self.previous_above is not None and above == self.previous_above
        self.previous_above = above
        self.history = (self.history + [count])[-WINDOW:]
        left = False
        if self.settled and repeated:
            left, self.settled = True, False
        elif (not self.settled and len(self.history) == WINDOW and span(self.history) == 1
              and not touches_rail(self.history)):
            self.settled, self.word = True, 2 * min(self.history) + 1
        return self.settled, left


def replay(decisions, start_count=COUNT_START):
    """Settled, left and word after each of a list of comparator decisions (True: above), from start_count."""
    rule, count, out = SettleRule(), start_count, []
    for above in decisions:
        count = step(count, above)
        settled, left = rule.decide(count, above)
        out.append((count, settled, left, rule.word if settled else None))
    return out


def calibrate(comparator, idle_window=lambda clock: True, timeout_clocks=TIMEOUT_CLOCKS, decisions_after_hold=0,
              start_count=COUNT_START):
    """Run the loop from reset. comparator(fins) -> True when the replica node is above VDD/2.
    idle_window(clock) -> True while the hold register may load. The trace goes on for decisions_after_hold
    decisions past the load, so that a test can watch the settled loop."""
    count = start_count
    rule = SettleRule()
    held_word = held_clock = None
    trace = []
    index = 0
    stop_clock = timeout_clocks

    while (index + 1) * CLOCKS_PER_DECISION <= stop_clock:
        clock = (index + 1) * CLOCKS_PER_DECISION
        fins = 2 * count
        above = bool(comparator(fins))
        count = step(count, above)
        settled, left = rule.decide(count, above)
        word = rule.word if settled else None
        trace.append(Decision(index, clock, fins, above, count, settled, left, word))

        # hold register: loads at the first clock in the idle window once settled
        if held_word is None and settled:
            load_clock = next((c for c in range(clock, clock + CLOCKS_PER_DECISION) if idle_window(c)), None)
            if load_clock is not None and load_clock < timeout_clocks:
                held_word, held_clock = word, load_clock
                stop_clock = clock + decisions_after_hold * CLOCKS_PER_DECISION
        index += 1

    if held_word is None:
        return Result(None, trace, None, True)
    return Result(held_word, trace, held_clock * CLOCK_NS, False)


def pull_down_replay(decisions, start_count=COUNT_START):
    """replay for the pull-down loop: a node above the threshold steps its count up."""
    return replay([not above for above in decisions], start_count)


def noiseless_above(node, vdd, offset=0.0):
    """The comparator on a replica curve: above VDD/2 + offset means the replica is too strong."""
    def above(fins):
        return bool(node[fins] > vdd / 2 + offset)
    return above
