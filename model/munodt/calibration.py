"""Calibration loop of the termination, decision by decision.

A 6-bit up/down counter starts at 32 and drives the replica with 2*count fins (never the dither leg). Every
four clocks the comparator says whether the replica node (replica to VDD, the reference resistor to ground) is
above VDD/2, and the count steps down if it is, up if not. The loop is settled once the last four counts
alternate between two codes n and n+1, and stays settled while the last four counts span at most three codes;
its word is then 2n+1, the half-LSB leg filling the gap between the two codes. "Left" fires in the decision
whose new count would widen that span past three codes, and no window that touches count 0 or 63 is ever
settled, so a reference that the array can't reach runs into the time-out.
"""

import dataclasses

COUNT_BITS = 6
COUNT_START = 32
COUNT_TOP = 2 ** COUNT_BITS - 1
CLOCK_NS = 1 / 0.75
CLOCKS_PER_DECISION = 4
WINDOW = 4
TIMEOUT_CLOCKS = 2048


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


def calibrate(comparator, idle_window=lambda clock: True, timeout_clocks=TIMEOUT_CLOCKS, decisions_after_hold=0):
    """Run the loop from reset. comparator(fins) -> True when the replica node is above VDD/2.
    idle_window(clock) -> True while the hold register may load. The trace goes on for decisions_after_hold
    decisions past the load, so that a test can watch the settled loop."""
    count = COUNT_START
    history = []
    settled = False
    word = None
    held_word = held_clock = None
    trace = []
    index = 0
    stop_clock = timeout_clocks

    while (index + 1) * CLOCKS_PER_DECISION <= stop_clock:
        clock = (index + 1) * CLOCKS_PER_DECISION
        fins = 2 * count
        above = bool(comparator(fins))
        count = step(count, above)
        history = (history + [count])[-WINDOW:]

        # settle window
        left = False
        if len(history) == WINDOW and touches_rail(history):
            left = settled
            settled, word = False, None
        elif len(history) == WINDOW and span(history) == 1:
            settled, word = True, 2 * min(history) + 1
        elif settled and span(history) > 2:
            left = True
            settled, word = False, None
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
