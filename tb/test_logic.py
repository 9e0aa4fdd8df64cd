"""Self-checking bench of munodt_logic, closed around the model: replica, comparator and the lane's bits."""

import bisect
import collections
import dataclasses
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, Event, FallingEdge, First, ReadOnly, RisingEdge, Timer

from munodt import calibration, prbs

# clk 750 MHz and rx_clk 1.5 GHz at exactly 2:1 in a 1 fs precision
CLOCK_FS = 1_333_332
RX_HALF_FS = CLOCK_FS // 4
RX_FS = 2 * RX_HALF_FS
UI_FS = RX_FS / 8
TRAINING = 0xED14
VDD = {"tt": 0.70, "ss_cold": 0.665, "ss_hot": 0.665, "ff_cold": 0.735, "ff_hot": 0.735}
PRBS_BITS = prbs.prbs7(prbs.PERIOD)

REGISTERS = {"CTRL": 0x0, "STATUS": 0x1, "CODE": 0x2, "TIMEOUT_CAL": 0x3, "TIMEOUT_HOLD": 0x4, "TIMEOUT_LOAD": 0x5,
             "TIMEOUT_ALIGN": 0x6, "TIMEOUT_CHECK": 0x7, "RECAL_INTERVAL": 0x8, "CHECK_BITS": 0x9, "ERRCNT": 0xA,
             "BITCNT": 0xB, "LEFTCNT": 0xC, "ALIGN": 0xD, "WORD": 0xE, "BURST": 0xF, "GATE": 0x10, "MODE": 0x11,
             "TIMEOUT_PULL_DOWN": 0x12, "DRIVE": 0x13, "WRITE": 0x14, "WRITE_STROBE": 0x15, "WRITE_STATUS": 0x16}
IDLE, RECAL, RESTART, CLEAR, WRITE_START = 1, 2, 4, 8, 16
CAL, HOLD, LOAD, ALIGN, CHECK, DONE, FAIL, PULL_DOWN = range(8)
STATE_NAMES = ["CAL", "HOLD", "LOAD", "ALIGN", "CHECK", "DONE", "FAIL", "PULL_DOWN"]
CAL_TIMEOUT, HOLD_TIMEOUT, LOAD_TIMEOUT, ALIGN_TIMEOUT, CHECK_TIMEOUT, CHECK_ERRORS, FIFO_SLIP, PULL_DOWN_TIMEOUT = \
    range(1, 9)
CODE_RESET = 65
OFF, READ, WRITE = 0, 1, 2
HUNDRED = 4


@dataclasses.dataclass(frozen=True)
class Decision:
    time: int      # fs, the clk edge that sampled the comparator
    fins: int      # of the replica that the loop drives
    above: bool
    down: bool = False  # the pull-down loop's decision


@dataclasses.dataclass(frozen=True)
class Load:
    time: int
    word: int      # E
    drive: int = 0  # F


# The DQS receiver and the demux, from transistor runs at tt
TURN_ON_FS = 100_000       # CLK_O's pulse rises this long after the gate opens on a parked DQS (lane_burst)
CLOCK_DELAY_FS = 21_000    # DQS pad to slicer clock (strobe)
RX_DELAY_FS = 31_000       # CLK_E edge to RX_CLK: 448 ps from b7's CLK_O edge, less 2.5 DQS cycles (lane_burst)
RELEASE_EDGE = 3           # CLK_O edge after the fall of rx_rst on which the demux leaves reset (demux)
FIRST_RX_EDGE = 5          # CLK_O edges before the first RX_CLK edge, which registers zeros (demux)
COUNT_WINDOW_FS = 50_000   # a CLK_O edge this close to the fall of rx_rst may count or not


@dataclasses.dataclass(frozen=True)
class Plan:
    """Read bursts of the bench's controller and DRAM. DQS is parked (DQS_T low) outside a burst; a burst toggles
    preamble cycles, the data from skew UI after them, and postamble cycles after the data, then parks again."""
    words: int = 40              # BURST WORDS: 16-bit data words a burst
    preamble: int = 3            # toggling DQS cycles before the data
    skew: int = 0                # UI that the data lag the preamble's end, for other bit offsets
    first: int = 0               # BURST FIRST
    delay: int = 6               # GATE DELAY
    lead: int = CLOCK_FS + round(2 * UI_FS)  # fs from the gate opening to the first toggling DQS edge
    tail: int = 0                # postamble cycles beyond the least that delivers the window's last group
    close_margin: int = 150_000  # fs from the last DQS edge to the rise of rx_rst, at least
    extra: tuple = (0, 1, 19)    # clocks added to the shortest command spacing, in turn
    check_bits: int = 2048
    limit: int = 12              # bursts at most
    prbs_first: bool = False     # the first burst carries PRBS7 in place of the training word
    short: int = 0               # postamble cycles that the second burst lacks

    @property
    def data_slot(self):
        """UI from the first toggling DQS edge to the first data bit."""
        return 2 * self.preamble + self.skew

    @property
    def slip(self):
        """The demux's group 1 begins with the bit of the CLK_E edge after its 3rd CLK_O edge, 8 UI into a
        preamble that starts after rx_rst falls; every CLK_O edge counted earlier moves the groups by 2 bits."""
        return self.data_slot + 2 - 8 * self.first

    @property
    def postamble(self):
        """Toggling cycles after the one that holds the last data bit: the demux registers group G on the CLK_E
        edge after its CLK_O edge 4G + 5, the rising edge of cycle 4G + 5, and DQS then parks with its fall."""
        last_group = self.first + 2 * self.words + 1
        data_cycles = -(-(self.data_slot + 16 * self.words) // 2)
        return 4 * last_group + 6 - data_cycles + self.tail

    @property
    def cycles(self):
        return -(-(self.data_slot + 16 * self.words) // 2) + self.postamble

    @property
    def length(self):
        """GATE LENGTH: one clock of turn-on with rx_rst high, the burst until close_margin after its last edge,
        and the clock in which rx_rst is high again before the gate closes."""
        last_edge = self.lead + (2 * self.cycles - 1) * UI_FS
        return int(np.ceil((last_edge + self.close_margin) / CLOCK_FS)) + 1

    def registers(self):
        assert 0 <= self.slip <= 15, f"the data begin at bit {self.slip} of the window"
        assert self.data_slot + 2 >= 8, "the data begin in group 0, which the demux registers as zeros"
        return {"BURST": 0x8000 | (self.first << 8) | self.words, "GATE": (self.length << 8) | self.delay,
                "CHECK_BITS": self.check_bits}


@dataclasses.dataclass
class Burst:
    opened: int          # fs, the edge on which the gate should open
    start: int = 0       # first toggling DQS edge
    end: int = 0         # last DQS edge


def demux(clk_o, clk_e, fall):
    """RX_CLK edges of the demux as (time, word) from its slicer clocks' rising edges, each (time, bit taken), and
    the fall of its reset. It counts CLK_O edges after the fall, leaves reset on the 3rd, and registers group g on
    the first CLK_E edge after CLK_O edge 4g + 5; group 0 is zeros, and group g holds the bits of CLK_O edges 4g
    to 4g + 3 (b1, b3, b5, b7), each after the bit of the last CLK_E edge before it (b0, b2, b4, b6)."""
    counted = [(time, bit) for time, bit in clk_o if time > fall]
    if len(counted) < RELEASE_EDGE:
        return []
    released = counted[RELEASE_EDGE - 1][0]
    even = [(time, bit) for time, bit in clk_e if time > released]
    even_times = [time for time, _ in even]
    edges = []
    group = 0
    while len(counted) >= 4 * group + FIRST_RX_EDGE:
        after = bisect.bisect_right(even_times, counted[4 * group + FIRST_RX_EDGE - 1][0])
        if after == len(even):
            break
        word = 0
        if group:
            for pair in range(4):
                time, odd = counted[4 * group + pair - 1]
                before = bisect.bisect_left(even_times, time)
                word |= (even[before - 1][1] if before else 0) << (2 * pair) | odd << (2 * pair + 1)
        edges.append((even_times[after] + RX_DELAY_FS, word))
        group += 1
    return edges


# The write side
PARK = 0xFF                # td between bursts and in the pre- and postamble: DQ high, as the serializer parks it
LEAD = 1                   # TX_CLK periods of a burst's lead-in: ser_rst low, ts low, td parked
TX_START_FS = 2_000_000    # tck_en's rise to TX_CLK's first edge, the clock receiver and dividers starting (a
                           # round figure for the bench, not a transistor result)
PRBS, TRAINING_SOURCE, PORT = 0, 1, 2


@dataclasses.dataclass(frozen=True)
class Slot:
    time: int      # fs, the rising TX_CLK edge that launched it
    reset: int     # ser_rst
    strobe: int    # ts
    data: int      # td, bit 0 first


@dataclasses.dataclass(frozen=True)
class SentBurst:
    start: int     # the lead-in's first period: ser_rst falls
    first: int     # the first data period
    data: list     # td of the data periods
    index: int     # of the first period in the bench's slots

    def words(self):
        return [low | high << 8 for low, high in zip(self.data[0::2], self.data[1::2])]

    def bits(self):
        """The serializer's output: td[0] of each period first."""
        return [(value >> index) & 1 for value in self.data for index in range(8)]


def clocks(femtoseconds):
    return femtoseconds / CLOCK_FS


class Bench:
    """The logic's surroundings: replica curve and comparator, DRAM, channel and demux as a bit stream."""

    def __init__(self, dut, node, vdd=0.7, offset=0.0, noise=0.0, seed=1, free_rx=False, offsets=None,
                 errors=(), source="sequencer", lane=True, rx_phase=150_000, plan=None, ratio=None,
                 tx_phases=(100_000,)):
        self.dut = dut
        self.node = node
        # the pull-down node: NMOS fins that match the PMOS replica at pd_ref; None for an open NMOS replica
        ratio = calibration.PULL_DOWN_RATIOS["tt"] if ratio is None else ratio
        self.down_match = lambda pull_up_word: ratio * pull_up_word
        self.vdd = vdd
        self.offset = offset
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.free_rx = free_rx
        self.offsets = list(offsets) if offsets else []
        self.error_bits = set(errors)
        self.source = source
        self.lane_on = lane
        self.rx_phase = rx_phase
        self.plan = plan
        self.bursts = []
        self.in_flight = []
        self.closed = []
        self.resets = []

        self.decisions = []
        self.mode_changes = []
        self.lefts = []
        self.loads = []
        self.states = []
        self.words = []
        self.sent = []
        self.violations = []
        self.trace = []
        self.record_trace = False
        self.state = CAL
        self.settled = False
        self.ever_settled = False
        self.changed = Event()
        self.queue = collections.deque()
        self.prbs_index = 0
        self.prbs_sessions = 0
        self.session_bit = 0
        self.in_prbs = False
        self.release = 0
        # the write side: TX_CLK's phase at each start, the transmit side's periods and the write commands
        self.tx_phases = list(tx_phases)
        self.tx_starts = []
        self.slots = []
        self.commands = []
        self.taken = []
        self.busy_falls = []

    # ------------------------------------------------------------ start-up

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.rx_clk.value = 0
        dut.d.value = 0
        dut.cmp_out.value = 0
        dut.read_command.value = 0
        dut.tx_clk.value = 0
        dut.write_command.value = 0
        dut.wdata.value = 0
        dut.wvalid.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        Clock(dut.clk, CLOCK_FS, unit="fs").start()
        cocotb.start_soon(self.comparator())
        cocotb.start_soon(self.left_monitor())
        cocotb.start_soon(self.transmit_clock())
        cocotb.start_soon(self.transmit_monitor())
        cocotb.start_soon(self.busy_monitor())
        if self.lane_on and not self.plan:
            cocotb.start_soon(self.lane())
        for _ in range(8):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.release = now()
        cocotb.start_soon(self.monitor())
        # the register port is out of reset from the second clock edge on
        for _ in range(3):
            await FallingEdge(dut.clk)
        if self.plan:
            for name, value in self.plan.registers().items():
                await self.write(name, value)
            cocotb.start_soon(self.gate_monitor())
            cocotb.start_soon(self.reset_monitor())
            if self.lane_on:
                cocotb.start_soon(self.controller())

    def clock(self):
        return clocks(now() - self.release)

    def pins(self):
        """odt_en, drive_en, ctle_en, odt_code."""
        dut = self.dut
        return (int(dut.odt_en.value), int(dut.drive_en.value), int(dut.ctle_en.value), int(dut.odt_code.value))

    # ------------------------------------------------------------ register port

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = REGISTERS[name]
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await FallingEdge(dut.clk)
        dut.reg_we.value = 0

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = REGISTERS[name]
        await FallingEdge(dut.clk)
        return int(dut.reg_rdata.value)

    async def status(self):
        value = await self.read("STATUS")
        return {"state": value & 7, "cause": (value >> 3) & 15, "left": (value >> 7) & 1, "done": (value >> 8) & 1,
                "fail": (value >> 9) & 1, "read_gate": (value >> 12) & 1, "fifo_error": (value >> 15) & 1}

    async def mode(self):
        value = await self.read("MODE")
        return {"requested": value & 3, "hundred_requested": (value >> 2) & 1, "active": (value >> 4) & 3,
                "hundred": (value >> 6) & 1, "pending": (value >> 7) & 1}

    # ------------------------------------------------------------ models around the logic

    def down_node(self, fins, pull_up_word):
        """The pull-down node: the PMOS replica at pull_up_word to VDD, fins of the NMOS replica to ground."""
        match = self.down_match(pull_up_word)
        if match is None:      # NMOS replica open: the PMOS replica holds the node at VDD
            return self.vdd
        if match <= 0:         # PMOS replica open: the NMOS replica holds it at ground
            return 0.0
        return float(calibration.pull_down_node(fins, match, self.vdd))

    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            if not int(dut.cal_en.value):
                self.violations.append(f"comparator clocked with cal_en low at clock {self.clock():.1f}")
            down = bool(int(dut.cmp_sel.value))
            if down != bool(int(dut.pd_en.value)) or down != (self.state in (PULL_DOWN, HOLD)):
                self.violations.append(f"comparator on the {'pull-down' if down else 'RCAL'} node with pd_en "
                                       f"{int(dut.pd_en.value)} in {STATE_NAMES[self.state]} at clock "
                                       f"{self.clock():.1f}")
            if down:
                fins = 2 * int(dut.pd_count.value)
                node = self.down_node(fins, int(dut.pd_ref.value))
            else:
                fins = 2 * int(dut.rep_count.value)
                node = float(self.node[fins])
            threshold = self.vdd / 2 + self.offset
            noise = self.rng.normal(0.0, self.noise) if self.noise else 0.0
            above = node + noise > threshold
            dut.cmp_out.value = int(above)
            await FallingEdge(dut.cmp_clk)
            # a load or a time-out on this edge stops the loop and drops the comparison
            await ReadOnly()
            if int((dut.down_loop if down else dut.loop).decided.value):
                self.decisions.append(Decision(now(), fins, above, down))

    async def left_monitor(self):
        while True:
            await RisingEdge(self.dut.left)
            self.lefts.append(now())

    def take_bit(self):
        if not self.queue:
            self.refill()
        return self.queue.popleft()

    def refill(self):
        if self.source == "sequencer":
            send_prbs = bool(int(self.dut.pattern.value))
        else:
            send_prbs = self.source == "prbs"
        if send_prbs:
            if not self.in_prbs:
                self.in_prbs, self.session_bit = True, 0
                self.prbs_sessions += 1
            bits = [int(PRBS_BITS[(self.prbs_index + index) % prbs.PERIOD]) for index in range(16)]
            self.prbs_index += 16
            if self.prbs_sessions == 1:
                bits = [bit ^ ((self.session_bit + index) in self.error_bits) for index, bit in enumerate(bits)]
            self.session_bit += 16
        else:
            self.in_prbs = False
            bits = [(TRAINING >> index) & 1 for index in range(16)]
        self.queue.extend(bits)
        self.sent.append(sum(bit << index for index, bit in enumerate(bits)))

    def restart_demux(self):
        # the demux leaves reset on another bit of the stream
        skip = self.offsets.pop(0) if self.offsets else int(self.rng.integers(8))
        for _ in range(skip):
            self.take_bit()

    async def lane(self):
        dut = self.dut
        period = 2 * RX_HALF_FS
        await Timer(self.rx_phase, "fs")
        stopped = True
        reset_before = 1
        while True:
            reset = int(dut.rx_rst.value)
            running = self.free_rx or (int(dut.read_gate.value) and not reset)
            if not running:
                dut.rx_clk.value = 0
                stopped = True
                await First(Edge(dut.read_gate), Edge(dut.rx_rst))
                wait = (self.rx_phase - now()) % period
                if wait:
                    await Timer(wait, "fs")
                continue
            if stopped or (self.free_rx and reset_before and not reset):
                self.restart_demux()
                stopped = False
            reset_before = reset
            dut.rx_clk.value = 1
            await Timer(RX_HALF_FS, "fs")
            dut.rx_clk.value = 0
            dut.d.value = sum(self.take_bit() << index for index in range(8))
            await Timer(RX_HALF_FS, "fs")

    # ------------------------------------------------------------ read bursts

    def burst_bits(self, training):
        """The data of one burst: the training word, or PRBS7 continuing from the last burst that carried it."""
        plan = self.plan
        if training:
            words = [TRAINING] * plan.words
        else:
            words = []
            for _ in range(plan.words):
                bits = [int(PRBS_BITS[(self.prbs_index + index) % prbs.PERIOD]) for index in range(16)]
                self.prbs_index += 16
                words.append(sum(bit << index for index, bit in enumerate(bits)))
        self.sent.extend(words)
        return [(word >> index) & 1 for word in words for index in range(16)]

    async def controller(self):
        """Read commands from the end of LOAD until DONE or FAIL, spaced by the gate's length plus one clock plus
        the plan's extra clocks in turn; the first burst after each LOAD carries the training word."""
        dut, plan = self.dut, self.plan
        index = 0
        training = not plan.prbs_first
        while index < plan.limit:
            while not (int(dut.sequencer.receiver_on.value) and self.state in (LOAD, ALIGN, CHECK)):
                await FallingEdge(dut.clk)
            while index < plan.limit and self.state in (LOAD, ALIGN, CHECK):
                await self.read_burst(training, plan.short if index == 1 else 0, plan.extra[index % len(plan.extra)])
                index += 1
                training = False
            training = True

    async def read_burst(self, training, short=0, extra=0):
        """One read command and its burst; returns LENGTH + extra clocks after the command, the shortest spacing."""
        dut, plan = self.dut, self.plan
        dut.read_command.value = 1
        await RisingEdge(dut.clk)
        burst = Burst(opened=now() + plan.delay * CLOCK_FS)
        self.bursts.append(burst)
        cocotb.start_soon(self.dram(burst, self.burst_bits(training), short))
        await FallingEdge(dut.clk)
        dut.read_command.value = 0
        for _ in range(plan.length + extra):
            await FallingEdge(dut.clk)

    async def dram(self, burst, data, short=0):
        """The DRAM and the receiver: DQS parked until lead after the gate opens, then the toggling preamble, the
        data skew UI after it and the postamble, and parked again. The slicer clocks follow DQS (CLK_E the rising
        edges of DQS_T, CLK_O its falling ones, each taking the bit that the edge begins), and CLK_O makes one more
        rising edge at the receiver's turn-on; the demux counts its CLK_O edges from the fall of rx_rst, and RX_CLK
        runs only while rx_rst is low."""
        dut, plan = self.dut, self.plan
        burst.start = burst.opened + plan.lead
        cycles = plan.cycles - short
        slots = 2 * cycles
        bits = [int(bit) for bit in self.rng.integers(0, 2, plan.data_slot)] + data
        bits += [int(bit) for bit in self.rng.integers(0, 2, max(0, slots - len(bits)))]
        edges = [burst.start + round(slot * UI_FS) + CLOCK_DELAY_FS for slot in range(slots)]
        clk_e = [(edges[slot], bits[slot]) for slot in range(0, slots, 2)]
        clk_o = [(burst.opened + TURN_ON_FS, int(self.rng.integers(2)))]
        clk_o += [(edges[slot], bits[slot]) for slot in range(1, slots, 2)]
        burst.end = burst.start + round((slots - 1) * UI_FS)

        await Timer(burst.opened - now(), "fs")
        await ReadOnly()
        if not int(dut.read_gate.value):
            self.violations.append(f"the gate closed at its opening, clock {self.clock():.1f}")
            return
        await Timer(1, "fs")
        if int(dut.rx_rst.value):
            await First(FallingEdge(dut.rx_rst), Timer(edges[-1] - now(), "fs"))
            if int(dut.rx_rst.value):
                self.violations.append(f"rx_rst high through the burst opened at clock {self.clock():.1f}")
                return
            fall = now()
        else:
            fall = max(time for time, value in self.resets if not value)
        if burst.start < fall:
            self.violations.append(f"DQS toggled {(fall - burst.start) * 1e-3:.0f} ps before rx_rst fell")
        if any(abs(time - fall) < COUNT_WINDOW_FS for time, _ in clk_o):
            self.violations.append(f"a CLK_O edge within {COUNT_WINDOW_FS * 1e-3:.0f} ps of the fall of rx_rst")

        for time, word in demux(clk_o, clk_e, fall):
            setup = time - round(4 * UI_FS)
            if setup > now():
                await Timer(setup - now(), "fs")
            dut.d.value = word
            await Timer(time - now(), "fs")
            if int(dut.rx_rst.value):
                break
            if not int(dut.read_gate.value):
                self.violations.append(f"RX_CLK edge at clock {self.clock():.1f} with the gate closed")
            dut.rx_clk.value = 1
            await Timer(round(4 * UI_FS), "fs")
            dut.rx_clk.value = 0
        if burst.end >= now():
            await Timer(burst.end - now() + 1, "fs")
        if not int(dut.read_gate.value):
            self.violations.append(f"gate closed at clock {self.clock():.1f} before DQS parked")

    async def gate_monitor(self):
        """Words written and not yet read on each closing of the gate; both FIFO pointers held until it opens
        again, unless a load reset them. rx_rst falls one clock after the gate opens, rises one clock before it
        closes and is high while it is closed; the closing's CLK_E edge finds the demux in reset."""
        dut = self.dut
        fifo = dut.receiver.fifo
        pointers = None
        opened = None
        while True:
            await dut.read_gate.value_change
            await ReadOnly()
            gate = int(dut.read_gate.value)
            reset = int(dut.rx_rst.value)
            held = (int(fifo.write_binary.value), int(fifo.read_binary.value))
            if not reset:
                self.violations.append(f"rx_rst low as the gate {'opened' if gate else 'closed'} at clock "
                                       f"{self.clock():.1f}")
            if gate:
                opened = now()
                if pointers is not None and held != pointers and not self.entered(LOAD, self.closed[-1]):
                    self.violations.append(f"FIFO pointers moved from {pointers} to {held} with the gate closed")
            else:
                self.in_flight.append((held[0] - held[1]) % 8)
                self.closed.append(now())
                pointers = held
                expected = [(opened + CLOCK_FS, 0), (now() - CLOCK_FS, 1)] if opened is not None else []
                seen = [(time, value) for time, value in self.resets if opened is not None and time > opened]
                if seen != expected and not self.entered(LOAD, now()):
                    self.violations.append(f"rx_rst changed at {[(clocks(time - opened), value) for time, value in seen]}"
                                           f" clocks of a gate open {clocks(now() - opened):.0f} clocks")

    async def reset_monitor(self):
        """The changes of rx_rst."""
        while True:
            await self.dut.rx_rst.value_change
            await ReadOnly()
            reset = int(self.dut.rx_rst.value)
            self.resets.append((now(), reset))
            if not reset and not int(self.dut.read_gate.value):
                self.violations.append(f"rx_rst fell with the gate closed at clock {self.clock():.1f}")

    def gaps(self):
        """Parked DQS between bursts, in clk periods."""
        return [(after.start - before.end) / CLOCK_FS for before, after in zip(self.bursts, self.bursts[1:])
                if after.start]

    async def monitor(self):
        """Once a clock, between edges: state, loads of the hold register and the words."""
        dut = self.dut
        code_before = int(dut.code.value)
        drive_before = int(dut.drive_code.value)
        pins_before = self.pins()
        gate_before = int(dut.read_gate.value)
        load_next = False
        reset_before = int(dut.rx_rst.value)
        last_load = None
        row_before = None
        while True:
            await FallingEdge(dut.clk)
            state = int(dut.sequencer.state.value)
            code = int(dut.code.value)
            edge = now() - CLOCK_FS // 2

            drive = int(dut.drive_code.value)
            pins = self.pins()
            if load_next:
                self.loads.append(Load(edge, code, drive))
                last_load = edge
                if int(dut.read_gate.value) or not int(dut.rx_rst.value):
                    self.violations.append(f"code loaded at clock {self.clock():.1f} with the receiver running")
                if code != int(dut.pd_ref.value):
                    self.violations.append(f"E {code} loaded with pd_ref {int(dut.pd_ref.value)}")
                self.changed.set()
            elif code != code_before or drive != drive_before:
                self.violations.append(f"code changed at clock {self.clock():.1f} outside a load in the idle window")
            # the pins' mode changes only on an edge that finds the gate low; the pull-up word also on a load
            if gate_before and (pins[:-1] != pins_before[:-1] or (pins[-1] != pins_before[-1] and not load_next)):
                self.violations.append(f"pins changed from {pins_before} to {pins} with the gate open, clock "
                                       f"{self.clock():.1f}")
            if pins != pins_before:
                self.mode_changes.append((edge, pins))
                self.changed.set()
            code_before, drive_before, pins_before = code, drive, pins
            gate_before = int(dut.read_gate.value)
            load_next = bool(int(dut.hold_load.value)) and bool(int(dut.idle.value))

            reset = int(dut.rx_rst.value)
            if reset_before and not reset and last_load is not None:
                if clocks(edge - last_load) < 4:
                    self.violations.append(f"receiver released {clocks(edge - last_load):.0f} clocks after the load")
                last_load = None
            reset_before = reset

            settled = bool(int(dut.settled.value))
            if settled != self.settled:
                self.settled = settled
                self.ever_settled |= settled
                self.changed.set()
            if state != self.state:
                self.state = state
                self.states.append((edge, state))
                self.changed.set()
            if state in (ALIGN, CHECK, DONE) and int(dut.word_valid.value):
                self.words.append((state, int(dut.word.value)))
            if self.record_trace:
                row = (state, int(dut.rep_count.value), code, int(dut.pd_count.value), drive)
                if row != row_before:
                    self.trace.append(((edge - self.release) * 1e-6, *row))
                    row_before = row

    # ------------------------------------------------------------ write bursts

    async def transmit_clock(self):
        """TX_CLK from the serializer's dividers: it starts TX_START_FS after tck_en rises, at the next phase of the
        bench's list (the last one repeats), runs at exactly half clk's period and stops, low, while tck_en is low."""
        dut = self.dut
        # from the reset that start() applies, so that no clock of an earlier case runs on
        await FallingEdge(dut.clk)
        while True:
            if not int(dut.tck_en.value):
                dut.tx_clk.value = 0
                await RisingEdge(dut.tck_en)
                await Timer(TX_START_FS, "fs")
                phase = self.tx_phases.pop(0) if len(self.tx_phases) > 1 else self.tx_phases[0]
                wait = (phase - now()) % RX_FS
                if wait:
                    await Timer(wait, "fs")
                self.tx_starts.append(now())
                continue
            dut.tx_clk.value = 1
            await Timer(RX_HALF_FS, "fs")
            dut.tx_clk.value = 0
            await Timer(RX_HALF_FS, "fs")

    async def transmit_monitor(self):
        """What each rising TX_CLK edge launches to the serializer."""
        dut = self.dut
        while True:
            await RisingEdge(dut.tx_clk)
            await ReadOnly()
            self.slots.append(Slot(now(), int(dut.ser_rst.value), int(dut.ts.value), int(dut.td.value)))

    async def busy_monitor(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.writer.busy)
            self.busy_falls.append(now())

    async def write_command(self):
        """One clk pulse on write_command; the edge that samples it is kept."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.write_command.value = 1
        await RisingEdge(dut.clk)
        self.commands.append(now())
        await FallingEdge(dut.clk)
        dut.write_command.value = 0

    async def feed(self, words, stall_at=None, stall_clocks=0):
        """The controller's words on wdata, one a clock while wready is high; wvalid low for stall_clocks clocks
        before word stall_at. Each word's taking edge is kept."""
        dut = self.dut
        index, stalled = 0, 0
        while index < len(words):
            await FallingEdge(dut.clk)
            show = not (index == stall_at and stalled < stall_clocks)
            stalled += not show
            dut.wvalid.value = int(show)
            dut.wdata.value = words[index] if show else 0
            if show and int(dut.wready.value):
                self.taken.append(now() + CLOCK_FS // 2)
                index += 1
        await FallingEdge(dut.clk)
        dut.wvalid.value = 0

    async def wait_ready(self, limit=200):
        await clock_until(self.dut, lambda: int(self.dut.writer.ready.value), limit, "the transmit side ready")

    async def wait_idle(self, limit=2000):
        await clock_until(self.dut, lambda: not int(self.dut.writer.busy.value), limit, "the write burst's end")

    async def write_status(self):
        value = await self.read("WRITE_STATUS")
        return {"busy": value & 1, "ready": (value >> 1) & 1, "refused": (value >> 2) & 1,
                "underflow": (value >> 3) & 1, "tck_en": (value >> 4) & 1, "bursts": value >> 8}

    def written(self, *strobes, finished=True):
        """The write bursts in the launched periods: each a run of periods with ser_rst low, its LEAD lead-in
        periods with ts low and td parked, then ts high in all the others: its preamble's parked periods, the data
        and its postamble's parked periods; outside a run ts low and td parked. strobes: (preamble, postamble) of
        each burst in turn, the last for the rest. A run still going at the end is left out when finished."""
        bursts, index, slots = [], 0, self.slots
        while index < len(slots):
            if slots[index].reset:
                if slots[index].strobe or slots[index].data != PARK:
                    self.violations.append(f"ts {slots[index].strobe}, td {slots[index].data:#04x} with ser_rst high")
                index += 1
                continue
            end = index
            while end < len(slots) and not slots[end].reset:
                end += 1
            run = slots[index:end]
            if end == len(slots) and finished:
                break
            preamble, postamble = strobes[min(len(bursts), len(strobes) - 1)]
            lead, run = run[:LEAD], run[LEAD:]
            if len(lead) < LEAD or any(slot.strobe or slot.data != PARK for slot in lead):
                self.violations.append(f"a burst at {lead[0].time} without its {LEAD} lead-in periods of ts low, "
                                       f"td parked")
            if not all(slot.strobe for slot in run):
                self.violations.append(f"ts low inside the burst at {lead[0].time}")
            if any(later.time - earlier.time != RX_FS for earlier, later in zip(lead + run, (lead + run)[1:])):
                self.violations.append(f"TX_CLK stopped inside the burst at {lead[0].time}")
            cut = end == len(slots)
            if cut:
                postamble = 0      # no postamble yet
            edges = run[:preamble] + run[len(run) - postamble:]
            if (not cut and len(run) < preamble + postamble + 2) or any(slot.data != PARK for slot in edges):
                self.violations.append(f"a burst of {len(run)} periods without its {preamble} preamble and "
                                       f"{postamble} postamble periods parked")
            data = run[preamble:len(run) - postamble]
            if data:
                bursts.append(SentBurst(lead[0].time, data[0].time, [slot.data for slot in data], index))
            index = end
        return bursts

    # ------------------------------------------------------------ waiting

    async def wait_for(self, condition, limit, what):
        """Wait until condition() holds, at most limit clocks."""
        deadline = now() + limit * CLOCK_FS
        while not condition():
            remaining = deadline - now()
            if remaining <= 0:
                raise AssertionError(f"{what}: not within {limit} clocks, state {STATE_NAMES[self.state]}")
            self.changed.clear()
            await First(self.changed.wait(), Timer(remaining, "fs"))

    async def until_clock(self, clock):
        while self.clock() < clock:
            await FallingEdge(self.dut.clk)

    async def finished(self, limit=8000):
        await self.wait_for(lambda: self.state in (DONE, FAIL), limit, "DONE or FAIL")
        return self.state

    def entered(self, state, after=0):
        return [time for time, entered in self.states if entered == state and time >= after]

    # ------------------------------------------------------------ checks

    def sessions(self):
        """Each loop's decisions, split where the loop stopped between them."""
        groups = []
        for down in (False, True):
            for decision in (decision for decision in self.decisions if decision.down == down):
                if groups and groups[-1][-1].down == down and \
                        decision.time - groups[-1][-1].time <= 4 * CLOCK_FS + CLOCK_FS // 2:
                    groups[-1].append(decision)
                else:
                    groups.append([decision])
        return groups

    def model_lefts(self):
        """The model's settle rule on the same decisions: the clock edge at which each left must rise, and the
        model's (settled, word) after each decision."""
        lefts, after = [], {}
        for group in self.sessions():
            replay = calibration.pull_down_replay if group[0].down else calibration.replay
            replayed = replay([decision.above for decision in group], start_count=group[0].fins // 2)
            for index, (count, settled, left, word) in enumerate(replayed):
                if index + 1 < len(group):
                    assert group[index + 1].fins == 2 * count, "the RTL counter stepped unlike the model"
                if left:
                    lefts.append(group[index].time + CLOCK_FS)
                after[(group[index].down, group[index].time)] = (settled, word)
        return lefts, after

    def check_loop(self):
        """Left events and held words against the model's settle rule on the same decisions."""
        lefts, after = self.model_lefts()
        extra = sorted(set(self.lefts) - set(lefts))
        missing = sorted(set(lefts) - set(self.lefts))
        assert not extra and not missing, f"left at clocks {self.lefts_in_clocks(extra)} that the model has not, " \
                                          f"and not at {self.lefts_in_clocks(missing)}"
        for load in self.loads:
            for down, held in ((False, load.word), (True, load.drive)):
                last = max(time for loop, time in after if loop == down and time < load.time)
                settled, word = after[(down, last)]
                # the pull-up loop stops on the edge after it settles, so its last word is the held one
                assert settled and word == held, f"held {held}; the model {word} (settled {settled}, pull-down " \
                                                 f"{down})"

    def lefts_in_clocks(self, times):
        return [round(clocks(time - self.release)) for time in times[:8]]

    def check_words(self):
        """Every word of ALIGN's lock and of CHECK, by value, is one of the words sent at a word boundary."""
        sessions, current = [], []
        for state, word in self.words:
            if state == ALIGN and current and current[-1][0] in (CHECK, DONE):
                sessions.append(current)
                current = []
            current.append((state, word))
        if current:
            sessions.append(current)
        assert sessions, "no word was received"
        for session in sessions:
            checked = [word for state, word in session if state == CHECK]
            locked = [word for state, word in session if state == ALIGN][-4:]
            assert locked == [TRAINING] * 4, f"ALIGN locked on {[hex(word) for word in locked]}"
            assert checked, "CHECK received no word"
            assert contains(self.sent, checked), \
                f"CHECK words are not a run of the sent words: {[hex(word) for word in checked[:6]]}"

    def check_clean(self):
        assert not self.violations, "; ".join(self.violations[:4])


def now():
    return round(get_sim_time("fs"))


def contains(sent, received):
    size = len(received)
    return any(sent[start:start + size] == received for start in range(len(sent) - size + 1))


async def clock_until(dut, condition, limit, what):
    """Falling clk edges until condition() holds, at most limit of them."""
    for _ in range(limit):
        if condition():
            return
        await FallingEdge(dut.clk)
    raise AssertionError(f"{what}: not within {limit} clocks")


def log_figure(name, text):
    folder = os.environ.get("LOGIC_FIGURES")
    if folder:
        with open(Path(folder) / "figures.txt", "a") as out:
            out.write(f"{name}: {text}\n")


def tt_curve(target=None):
    return calibration.replica_curve(target, VDD["tt"]) if target else calibration.process_curve("tt", VDD["tt"])


# ================================================================ cases

@cocotb.test()
@cocotb.parametrize(corner=list(calibration.HELD_CODES))
async def test_process(dut, corner):
    """Bring-up to DONE on each corner's replica curves, with comparator offset and noise: E on the PMOS replica's,
    and F within one fin of the NMOS fins that match the PMOS replica at E; both loops within 1 us."""
    vdd = VDD[corner]
    bench = Bench(dut, calibration.process_curve(corner, vdd), vdd, offset=0.4e-3, noise=0.2e-3,
                  seed=len(corner) * 7 + ord(corner[1]), ratio=calibration.PULL_DOWN_RATIOS[corner])
    bench.record_trace = corner == "tt"
    await bench.start()
    assert await bench.finished() == DONE, f"ended in {STATE_NAMES[bench.state]}"

    word, drive = bench.loads[0].word, bench.loads[0].drive
    assert abs(word - calibration.HELD_CODES[corner]) <= 1, f"held {word}"
    match = calibration.pull_down_match(corner, word)
    assert abs(drive - match) <= 1, f"held F {drive}, the match to E {word} is {match:.1f} NMOS fins"
    assert (await bench.read("DRIVE") & 0x7F) == drive == int(dut.drive_code.value)
    assert int(dut.odt_code.value) == word and int(dut.odt_en.value) and int(dut.ctle_en.value)
    assert not int(dut.drive_en.value) and not int(dut.pd_en.value)
    assert await bench.read("ERRCNT") == 0
    assert await bench.read("BITCNT") == 1024
    code = await bench.read("CODE")
    assert (code & 0x7F) == word
    assert int(dut.cal_en.value) == 0 and int(dut.read_gate.value) == 1 and int(dut.done.value) == 1
    bench.check_loop()
    bench.check_words()
    bench.check_clean()
    held_ns = (bench.loads[0].time - bench.release) * 1e-6
    assert held_ns <= 1000.0, f"both loops took {held_ns:.1f} ns"
    log_figure(f"held code at {corner}", f"{word} after {held_ns:.1f} ns")
    log_figure(f"held pull-down code at {corner}", f"F {drive} for a match of {match:.2f} NMOS fins to E {word}; "
               f"E and F loaded {held_ns:.1f} ns after reset release")

    if bench.record_trace and os.environ.get("LOGIC_FIGURES"):
        with open(Path(os.environ["LOGIC_FIGURES"]) / "training_trace.csv", "w") as out:
            out.write("# munodt_logic from reset to DONE on the tt replica curve (cocotb bench, model around RTL)\n")
            out.write("time_ns,state,count,code,pull_down_count,drive_code\n")
            for time, state, count, code, down_count, drive in bench.trace:
                out.write(f"{time:.3f},{state},{count},{code},{down_count},{drive}\n")


@cocotb.test()
@cocotb.parametrize(fraction=[0.3, 1.7, 0.0], opens=[0, 101, 900])
async def test_noisy_target(dut, fraction, opens):
    """Targets between two codes and on a code for both loops, noisy comparator, the idle window opened at several
    clocks."""
    n = 48
    target = 2 * n + fraction
    bench = Bench(dut, tt_curve(target), noise=0.3e-3, seed=int(fraction * 10) + opens)
    # the pull-down loop runs while the window is closed: its target between two codes or on one as well
    down_target = 2 * 40 + fraction
    bench.down_match = lambda pull_up_word: down_target
    await bench.start()
    if opens:
        await bench.write("CTRL", 0)
        await bench.until_clock(opens)
        await bench.write("CTRL", IDLE)
    await bench.wait_for(lambda: bench.loads, 3000, "load")

    load = bench.loads[0]
    assert abs(load.word - target) <= 1.0, f"held {load.word} for a target of {target} fins"
    assert abs(load.drive - down_target) <= 1.0, f"held F {load.drive} for a target of {down_target} fins"
    assert clocks(load.time - bench.release) >= opens
    bench.check_loop()
    bench.check_clean()
    if fraction == 0.0:
        # the pull-down loop's, which runs until the window opens
        decisions = [decision for decision in bench.decisions if decision.time < load.time and decision.down]
        share = len(bench.lefts) / len(decisions)
        log_figure(f"left on a code, window at {opens}", f"{len(bench.lefts)} of {len(decisions)} decisions")
        # A fair coin at count n leaves the settled loop on one decision in eight: the loop is settled half
        # the time, and from there every other decision is a toss at n that repeats with probability 1/2.
        if len(decisions) >= 100:
            assert 0.03 < share < 0.3, f"left on {share:.2f} of the decisions"


@cocotb.test()
@cocotb.parametrize(reference_ohm=[120.0, 139.2, 30000.0])
async def test_unreachable_reference(dut, reference_ohm):
    """References too low (count stuck at 63, or alternating 62/63 at 125 fins) and one too high (alternating
    0/1): CAL times out with its cause."""
    bench = Bench(dut, calibration.process_curve("tt", VDD["tt"], reference_ohm), noise=0.2e-3, seed=5)
    await bench.start()
    assert await bench.finished(3000) == FAIL
    status = await bench.status()
    assert status["state"] == FAIL and status["cause"] == CAL_TIMEOUT, status
    failed = bench.entered(FAIL)[0]
    assert 2048 <= clocks(failed - bench.release) <= 2048 + 3
    assert not bench.loads and not bench.ever_settled
    assert int(dut.code.value) == CODE_RESET and int(dut.read_gate.value) == 0 and int(dut.cal_en.value) == 0
    assert int(dut.drive_code.value) == CODE_RESET and not int(dut.pd_en.value)
    assert not any(decision.down for decision in bench.decisions), "the pull-down loop ran"
    rail = {decision.fins // 2 for decision in bench.decisions[-8:]}
    assert rail <= ({62, 63} if reference_ohm < 200 else {0, 1}), rail
    bench.check_clean()


@cocotb.test()
async def test_left_latency(dut):
    """A step of the NMOS replica while the pull-down loop is settled in HOLD: left rises one clock after the first
    repeated decision, raises no FAIL, and F follows once the loop settles again."""
    bench = Bench(dut, tt_curve(2 * 40 + 1), noise=0.1e-3, seed=11)
    bench.down_match = lambda pull_up_word: 2 * 36 + 1
    await bench.start()
    await bench.write("CTRL", 0)
    await bench.wait_for(lambda: bench.settled and bench.state == HOLD, 1000, "settled in HOLD")
    settled_at = len(bench.decisions)
    await bench.wait_for(lambda: len(bench.decisions) >= settled_at + 10, 200, "ten more decisions")
    stepped = now()
    bench.down_match = lambda pull_up_word: 2 * 32 + 1
    await bench.wait_for(lambda: bench.lefts, 200, "left")

    first = next(index for index, decision in enumerate(bench.decisions)
                 if decision.time > stepped and decision.above == bench.decisions[index - 1].above)
    assert bench.decisions[first].down and bench.decisions[first - 1].down
    latency = clocks(bench.lefts[0] - bench.decisions[first].time)
    log_figure("left latency", f"{latency:.3f} clock ({latency * CLOCK_FS * 1e-6:.3f} ns) after the first repeated "
               "decision")
    assert latency == 1.0, f"left {latency} clocks after the decision"
    assert bench.state == HOLD and not int(dut.fail.value)
    assert int(dut.code.value) == CODE_RESET and int(dut.drive_code.value) == CODE_RESET

    await bench.wait_for(lambda: bench.settled, 400, "settled again")
    await bench.write("CTRL", IDLE)
    await bench.wait_for(lambda: bench.loads, 100, "load")
    assert (bench.loads[0].word, bench.loads[0].drive) == (81, 65)
    assert await bench.read("LEFTCNT") == len(bench.lefts)
    assert (await bench.status())["left"] == 1
    await bench.write("CTRL", IDLE | CLEAR)
    assert await bench.read("LEFTCNT") == 0 and (await bench.status())["left"] == 0
    bench.check_loop()
    bench.check_clean()


@cocotb.test()
async def test_code_load_with_rx_clk_running(dut):
    """A recalibrated code is loaded while rx_clk keeps running: gated load, realign, no slipped word."""
    bench = Bench(dut, tt_curve(), noise=0.2e-3, seed=13, free_rx=True)
    await bench.start()
    assert await bench.finished() == DONE
    bench.node = calibration.process_curve("ss_cold", VDD["tt"])
    done_before = len(bench.entered(DONE))
    await bench.write("CTRL", IDLE | RECAL)
    await bench.wait_for(lambda: len(bench.entered(DONE)) > done_before or bench.state == FAIL, 8000, "DONE again")
    assert bench.state == DONE
    assert [load.word for load in bench.loads] == [87, 105]
    # the bench's NMOS replica keeps the tt ratio: the second match is on the recalibrated E
    matches = [calibration.pull_down_match("tt", word) for word in (87, 105)]
    drives = [load.drive for load in bench.loads]
    assert all(abs(drive - match) <= 1 for drive, match in zip(drives, matches)), (drives, matches)
    assert await bench.read("ERRCNT") == 0
    assert (await bench.status())["fifo_error"] == 0
    bench.check_words()
    bench.check_loop()
    bench.check_clean()


@cocotb.test()
@cocotb.parametrize(offset=list(range(8)))
async def test_align_from_offset(dut, offset):
    """ALIGN from each of the eight group offsets; the words are compared by value."""
    bench = Bench(dut, tt_curve(), seed=17 + offset, offsets=[offset], rx_phase=90_000 + 29_000 * offset)
    await bench.start()
    assert await bench.finished() == DONE
    bench.check_words()
    bench.check_clean()
    assert await bench.read("WORD") in bench.sent


@cocotb.test()
async def test_hold_only_in_idle_window(dut):
    """Short idle windows at odd clocks: the hold register changes only in one, during bring-up and RECAL."""
    bench = Bench(dut, tt_curve(), noise=0.2e-3, seed=19)
    await bench.start()
    await bench.write("CTRL", 0)
    for clock in (37, 150, 397):
        await bench.until_clock(clock)
        await bench.write("CTRL", IDLE)
        await bench.write("CTRL", 0)
    assert await bench.finished() == DONE
    assert len(bench.loads) == 1
    assert 150 < clocks(bench.loads[0].time - bench.release) < 150 + 3

    bench.node = calibration.process_curve("ss_cold", VDD["tt"])
    await bench.write("CTRL", RECAL)
    await bench.wait_for(lambda: bench.settled and bench.state == HOLD, 400, "settled in HOLD")
    quiet = bench.clock()
    await bench.until_clock(quiet + 301)
    assert len(bench.loads) == 1, "loaded with the window closed"
    await bench.write("CTRL", IDLE)
    await bench.write("CTRL", 0)
    await bench.wait_for(lambda: bench.state in (DONE, FAIL) and len(bench.loads) == 2, 4000, "DONE after RECAL")
    assert bench.state == DONE
    assert abs(bench.loads[1].word - 105) <= 1
    bench.check_loop()
    bench.check_clean()


@cocotb.test()
async def test_recal_by_command(dut):
    """RECAL by command tracks from the held count, not from 32."""
    bench = Bench(dut, tt_curve(), noise=0.2e-3, seed=23)
    await bench.start()
    assert await bench.finished() == DONE
    held = bench.loads[0].word
    decided = len(bench.decisions)
    bench.node = tt_curve(2 * 45 + 1)
    await bench.write("CTRL", IDLE | RECAL)
    await bench.wait_for(lambda: len(bench.loads) == 2 and bench.state in (DONE, FAIL), 4000, "DONE after RECAL")
    assert bench.state == DONE
    recal = [decision for decision in bench.decisions[decided:] if not decision.down]
    assert recal[0].fins == held - 1, f"RECAL began at {recal[0].fins} fins"
    assert len(recal) <= 10
    assert bench.loads[1].word == 91
    # the pull-down loop from its held count too, against the new E
    recal_down = [decision for decision in bench.decisions[decided:] if decision.down]
    assert recal_down[0].fins == bench.loads[0].drive - 1, f"pull-down RECAL began at {recal_down[0].fins} fins"
    assert recal_down[0].time > recal[-1].time
    assert abs(bench.loads[1].drive - bench.down_match(91)) <= 1
    bench.check_loop()
    bench.check_words()
    bench.check_clean()


@cocotb.test()
async def test_recal_interval_follows_temperature(dut):
    """The replica moves from the ss_cold to the ss_hot curve after hold; the interval register recalibrates."""
    vdd = VDD["ss_cold"]
    bench = Bench(dut, calibration.process_curve("ss_cold", vdd), vdd, offset=0.4e-3, noise=0.2e-3, seed=29)
    await bench.start()
    await bench.write("RECAL_INTERVAL", 1)
    assert await bench.finished() == DONE
    assert abs(bench.loads[0].word - 105) <= 1
    done = bench.entered(DONE)[0]
    bench.node = calibration.process_curve("ss_hot", vdd)
    decided = len(bench.decisions)

    await bench.wait_for(lambda: bench.state == CAL, 1100, "RECAL from the interval")
    waited = clocks(bench.entered(CAL, done)[0] - done)
    assert 1024 <= waited <= 1024 + 2, f"RECAL {waited} clocks after DONE"
    await bench.write("RECAL_INTERVAL", 0)
    await bench.wait_for(lambda: len(bench.loads) == 2 and bench.state in (DONE, FAIL), 4000, "DONE after RECAL")
    assert bench.state == DONE
    assert bench.decisions[decided].fins == bench.loads[0].word - 1
    assert abs(bench.loads[1].word - 115) <= 1, f"held {bench.loads[1].word} on the hot curve"
    assert abs(bench.loads[1].drive - bench.down_match(bench.loads[1].word)) <= 1
    bench.check_loop()
    bench.check_words()
    bench.check_clean()


@cocotb.test()
async def test_planted_bit_errors(dut):
    """Five bit errors planted in the PRBS7 (two in one word) are counted exactly; CHECK fails with its cause,
    and RESTART brings the link up again on clean data."""
    planted = (400, 555, 556, 800, 1000)
    bench = Bench(dut, tt_curve(), seed=31, errors=planted)
    await bench.start()
    assert await bench.finished() == FAIL
    status = await bench.status()
    assert status["cause"] == CHECK_ERRORS, status
    assert await bench.read("ERRCNT") == len(planted)
    assert await bench.read("BITCNT") == 1024

    await bench.write("CTRL", IDLE | RESTART)
    await bench.wait_for(lambda: bench.state == DONE, 4000, "DONE after RESTART")
    assert bench.decisions[-1].time > bench.entered(FAIL)[0]
    assert await bench.read("ERRCNT") == 0
    bench.check_loop()
    bench.check_clean()


@cocotb.test()
@cocotb.parametrize(stuck=["HOLD", "LOAD", "ALIGN", "CHECK"])
async def test_state_timeout(dut, stuck):
    """Each later state runs into its own time-out and cause: no idle window, no rx_clk, no training word,
    no PRBS7."""
    limits = {"HOLD": ("TIMEOUT_HOLD", 300), "LOAD": ("TIMEOUT_LOAD", 256), "ALIGN": ("TIMEOUT_ALIGN", 1024),
              "CHECK": ("TIMEOUT_CHECK", 600)}
    source = {"ALIGN": "prbs", "CHECK": "training"}.get(stuck, "sequencer")
    bench = Bench(dut, tt_curve(), seed=37, source=source, lane=stuck != "LOAD")
    await bench.start()
    register, limit = limits[stuck]
    if stuck == "HOLD":
        await bench.write("CTRL", 0)
    await bench.write(register, limit)
    assert await bench.finished() == FAIL
    status = await bench.status()
    cause = {"HOLD": HOLD_TIMEOUT, "LOAD": LOAD_TIMEOUT, "ALIGN": ALIGN_TIMEOUT, "CHECK": CHECK_TIMEOUT}[stuck]
    assert status["cause"] == cause, status
    spent = clocks(bench.entered(FAIL)[0] - bench.entered(STATE_NAMES.index(stuck))[0])
    assert limit <= spent <= limit + 2, f"{spent} clocks in {stuck}"
    bench.check_clean()


@cocotb.test()
async def test_register_reset_values(dut):
    """Every register's reset value, and each writable register written and read back."""
    bench = Bench(dut, tt_curve(), lane=False)
    await bench.start()
    assert await bench.read("CTRL") == 0x0001, "CTRL after reset"
    # the idle window closed, so that no load puts the requested mode into effect during the case
    await bench.write("CTRL", 0)
    expected = {"TIMEOUT_CAL": 2048, "TIMEOUT_HOLD": 0xFFFF, "TIMEOUT_LOAD": 256,
                "TIMEOUT_ALIGN": 1024, "TIMEOUT_CHECK": 4096, "RECAL_INTERVAL": 0, "CHECK_BITS": 1024, "ERRCNT": 0,
                "BITCNT": 0, "LEFTCNT": 0, "ALIGN": 0, "WORD": 0, "MODE": 0x0011, "TIMEOUT_PULL_DOWN": 2048}
    for name, value in expected.items():
        assert await bench.read(name) == value, f"{name} = {await bench.read(name):#x} after reset"
    assert (await bench.read("CODE") & 0x7F) == CODE_RESET
    assert await bench.read("DRIVE") == 0x2041
    status = await bench.status()
    assert status["state"] == CAL and status["cause"] == 0 and not status["done"] and not status["fail"]
    for name in ("TIMEOUT_CAL", "TIMEOUT_HOLD", "TIMEOUT_LOAD", "TIMEOUT_ALIGN", "TIMEOUT_CHECK", "RECAL_INTERVAL",
                 "CHECK_BITS", "TIMEOUT_PULL_DOWN"):
        await bench.write(name, 0xA5C3)
        assert await bench.read(name) == 0xA5C3, name
    # MODE: the request reads back at once, mode 3 as off; the mode in effect stays read before DONE
    for written, read in ((0xFFF6, 0x0096), (0x0007, 0x0094), (0x0001, 0x0011)):
        await bench.write("MODE", written)
        assert await bench.read("MODE") == read, f"MODE {written:#06x} read {await bench.read('MODE'):#06x}"


# ================================================================ read bursts

async def run_bursts(dut, plan, seed):
    bench = Bench(dut, tt_curve(), seed=seed, plan=plan)
    await bench.start()
    assert await bench.finished(4000) == DONE, f"ended in {STATE_NAMES[bench.state]}, cause " \
                                               f"{(await bench.status())['cause']}"
    return bench


def check_bursts(bench, status, errors, bits, slip):
    plan = bench.plan
    assert status["fifo_error"] == 0 and errors == 0 and bits == plan.check_bits, (status, errors, bits)
    assert slip == plan.slip, f"slip {slip}, the data begin at bit {plan.slip}"
    # ALIGN locked on the first burst, before the second one's preamble
    assert bench.entered(CHECK)[0] < bench.bursts[1].start, "ALIGN needed more than the first burst"
    bench.check_words()
    bench.check_clean()


@cocotb.test()
async def test_demux_model(dut):
    """The bench's demux against the transistor facts: released on the 3rd CLK_O edge after rx_rst falls, a word
    of zeros on the first RX_CLK edge, data from b0 of group 1 with a 3-cycle preamble from 2 UI after the fall,
    b7's word 448 ps after its CLK_O edge; the turn-on pulse counted moves the data by 2 bits."""
    data = [int(bit) for bit in np.random.default_rng(3).integers(0, 2, 32)]
    bits = [1, 0] * 3 + data + [1, 0] * 8
    start = round(2 * UI_FS)
    edges = [start + round(slot * UI_FS) for slot in range(len(bits))]
    clk_e = [(edges[slot], bits[slot]) for slot in range(0, len(bits), 2)]
    clk_o = [(edges[slot], bits[slot]) for slot in range(1, len(bits), 2)]
    word = [sum(bit << index for index, bit in enumerate(data[8 * group:8 * group + 8])) for group in range(4)]

    rx = demux(clk_o, clk_e, 0)
    assert [value for _, value in rx[:5]] == [0] + word, [hex(value) for _, value in rx[:5]]
    assert rx[0][0] == edges[10] + RX_DELAY_FS, "the first RX_CLK edge is not on the CLK_E edge after CLK_O 5"
    assert abs(rx[1][0] - edges[6 + 7] - 448_000) < 1_000, f"b7 to RX_CLK {(rx[1][0] - edges[13]) * 1e-3:.1f} ps"
    assert all(abs(later - earlier - 8 * UI_FS) < 2 for (earlier, _), (later, _) in zip(rx, rx[1:]))

    pulse = demux([(TURN_ON_FS - start, 1)] + clk_o, clk_e, -start)
    assert pulse[1][1] == (word[0] << 2 | bits[4] | bits[5] << 1) & 0xFF, "the counted pulse moves the data by 2"
    assert pulse[0][0] == edges[8] + RX_DELAY_FS
    assert demux(clk_o, clk_e, edges[-4]) == [], "released with too few CLK_O edges"
    # group 1's b7 is on CLK_O edge 7: it needs edges 8 and 9 and a CLK_E edge after them
    assert [len(demux(clk_o[:count], clk_e, 0)) for count in (4, 5, 8, 9)] == [0, 1, 1, 2]
    assert len(demux(clk_o[:9], clk_e[:9], 0)) == 1


@cocotb.test()
@cocotb.parametrize(slip=[8, 0, 5, 7, 10, 15])
async def test_read_bursts(dut, slip):
    """Read bursts with gaps of the shortest command spacing and of 1 and 19 clocks more: the training word in
    the first burst only, PRBS7 continuing across the others; no error, no FIFO slip, and the first burst's slip
    holds. Slip 8 is the measured timing (3 preamble cycles from 2 UI after rx_rst falls, FIRST 0, the shortest
    postamble); the others lengthen the preamble or skew the data, and change the phase of DQS against clk and
    the postamble's length."""
    preamble, skew, first, after, tail = {8: (3, 0, 0, round(2 * UI_FS), 0), 0: (3, 0, 1, 200_000, 0),
                                          5: (4, 3, 1, 500_000, 2), 7: (4, 5, 1, 300_000, 4),
                                          10: (4, 0, 0, 200_000, 3), 15: (3, 7, 0, 400_000, 0)}[slip]
    plan = Plan(preamble=preamble, skew=skew, first=first, lead=CLOCK_FS + after, tail=tail)
    assert plan.slip == slip
    bench = await run_bursts(dut, plan, seed=41 + slip)
    check_bursts(bench, await bench.status(), await bench.read("ERRCNT"), await bench.read("BITCNT"),
                 await bench.read("ALIGN"))
    gaps = bench.gaps()
    assert len(gaps) >= 4 and min(gaps) < 5.0 and max(gaps) > 20.0, gaps
    log_figure(f"bursts at slip {slip}", f"{len(bench.bursts)} bursts, gaps {', '.join(f'{gap:.2f}' for gap in gaps)} "
               f"clk, gate {plan.length} clk, postamble {plan.postamble} DQS cycles, 0 errors")


@cocotb.test()
@cocotb.parametrize(first=[0, 1])
async def test_read_bursts_from_restart(dut, first):
    """The window from the restart's own group, the demux's word of zeros (FIRST 0, data 3 UI late), or from
    the next (FIRST 1, a 7-cycle preamble and data 1 UI late, so that they begin in group 2)."""
    plan = Plan(first=first, preamble=(3, 7)[first], skew=(3, 1)[first], lead=CLOCK_FS + 250_000)
    bench = await run_bursts(dut, plan, seed=47 + first)
    check_bursts(bench, await bench.status(), await bench.read("ERRCNT"), await bench.read("BITCNT"),
                 await bench.read("ALIGN"))
    log_figure(f"bursts from group {first}", f"{len(bench.bursts)} bursts, slip {plan.slip}, gaps "
               f"{', '.join(f'{gap:.2f}' for gap in bench.gaps())} clk, 0 errors")


@cocotb.test()
@cocotb.parametrize(tail_groups=[0, 1])
async def test_bursts_close_with_words_in_flight(dut, tail_groups):
    """rx_rst rises just after the last DQS edge, with words of the burst still in the FIFO or on their way
    through its pointer's synchroniser; they leave, in order, when the next burst opens the gate. With no
    postamble group beyond the window's last, that group reaches the logic on the last RX_CLK edge."""
    plan = Plan(skew=6, first=1, close_margin=20_000, tail=4 * tail_groups, extra=(0, 5), check_bits=3072)
    bench = await run_bursts(dut, plan, seed=53 + tail_groups)
    check_bursts(bench, await bench.status(), await bench.read("ERRCNT"), await bench.read("BITCNT"),
                 await bench.read("ALIGN"))
    held = bench.in_flight[:len(bench.bursts) - 1]
    assert held and min(held) >= 1, f"words written and unread at each closing: {bench.in_flight}"
    log_figure(f"words in flight at the gate's closing, {tail_groups} postamble groups",
               f"{', '.join(str(count) for count in held)}; gaps {', '.join(f'{gap:.2f}' for gap in bench.gaps())} clk")


@cocotb.test()
async def test_bursts_recal(dut):
    """RECAL in burst mode once the last burst has ended: a new code, the first burst after LOAD carries the
    training word again, and the lane is back in DONE with the same slip and no error."""
    plan = Plan(skew=4, first=1, limit=40)
    bench = await run_bursts(dut, plan, seed=71)
    slip = await bench.read("ALIGN")
    assert slip == plan.slip
    await bench.wait_for(lambda: now() > bench.bursts[-1].end, 100, "the last burst's end")
    bench.node = tt_curve(2 * 45 + 1)
    done_before = len(bench.entered(DONE))
    bursts_before = len(bench.bursts)
    await bench.write("CTRL", IDLE | RECAL)
    await bench.wait_for(lambda: len(bench.entered(DONE)) > done_before or bench.state == FAIL, 4000, "DONE again")
    assert bench.state == DONE and [load.word for load in bench.loads] == [87, 91]
    assert len(bench.bursts) >= bursts_before + 4
    check_bursts(bench, await bench.status(), await bench.read("ERRCNT"), await bench.read("BITCNT"),
                 await bench.read("ALIGN"))
    bench.check_loop()
    log_figure("bursts through RECAL", f"{len(bench.bursts)} bursts, gaps "
               f"{', '.join(f'{gap:.2f}' for gap in bench.gaps())} clk, 0 errors")


@cocotb.test()
@cocotb.parametrize(short=[1, 4])
async def test_burst_postamble_too_short(dut, short):
    """A postamble one DQS cycle or one group (4 cycles) shorter than the least that the window needs: the
    demux never registers the window's last group, the read side meets an empty FIFO inside the burst's run,
    and the lane ends in FAIL with the slip's cause, while the next burst is read."""
    plan = Plan(short=short, close_margin=700_000)
    bench = Bench(dut, tt_curve(), seed=67 + short, plan=plan)
    await bench.start()
    assert await bench.finished(4000) == FAIL
    status = await bench.status()
    assert status["cause"] == 7 and status["fifo_error"] == 1, status
    failed = bench.entered(FAIL)[0]
    # the words still in flight at the gate's closing leave when the next burst opens it, then the FIFO is empty
    assert bench.bursts[1].end < failed < bench.bursts[2].end, "FAIL not in the window after the short burst"
    bench.check_clean()


@cocotb.test()
@cocotb.parametrize(stops=["LOAD", "ALIGN", "CHECK"])
async def test_bursts_stop(dut, stops):
    """Bursts that never arrive end in the existing time-outs: none at all (LOAD), only PRBS7 and no training
    word (ALIGN), and none after the training burst (CHECK)."""
    plan = Plan(limit=1, prbs_first=stops == "ALIGN")
    bench = Bench(dut, tt_curve(), seed=59, plan=plan, lane=stops != "LOAD")
    await bench.start()
    assert await bench.finished(12000) == FAIL
    cause = {"LOAD": LOAD_TIMEOUT, "ALIGN": ALIGN_TIMEOUT, "CHECK": CHECK_TIMEOUT}[stops]
    status = await bench.status()
    assert status["cause"] == cause, status
    limit = {"LOAD": 256, "ALIGN": 1024, "CHECK": 4096}[stops]
    spent = clocks(bench.entered(FAIL)[0] - bench.entered(STATE_NAMES.index(stops))[0])
    assert limit <= spent <= limit + 2, f"{spent} clocks in {stops}"
    assert int(dut.rx_rst.value) == 1 and int(dut.read_gate.value) == 0
    bench.check_clean()


@cocotb.test()
async def test_burst_registers_and_gate(dut):
    """BURST and GATE after reset and written back; in burst mode a read command opens the gate DELAY clocks
    later for LENGTH clocks, rx_rst falls one clock after the gate opens and rises one clock before it closes,
    and a command before the receiver is on opens nothing."""
    bench = Bench(dut, tt_curve(), lane=False, seed=61)
    await bench.start()
    assert await bench.read("BURST") == 0x0001
    assert await bench.read("GATE") == 0x1008
    for name, value in (("BURST", 0x8B7F), ("GATE", 0xFF3F), ("BURST", 0x0A05), ("GATE", 0x2305)):
        await bench.write(name, value)
        assert await bench.read(name) == value, name
    await bench.write("BURST", 0x8305)
    await FallingEdge(dut.clk)
    assert int(dut.read_gate.value) == 0 and int(dut.rx_rst.value) == 1

    async def command():
        dut.read_command.value = 1
        await RisingEdge(dut.clk)
        sampled = now()
        await FallingEdge(dut.clk)
        dut.read_command.value = 0
        return sampled

    sampled = await command()
    for _ in range(12):
        await FallingEdge(dut.clk)
        assert int(dut.read_gate.value) == 0, "gate opened with the receiver off"
    await clock_until(dut, lambda: int(dut.sequencer.receiver_on.value), 1000, "the receiver on")
    sampled = await command()
    gate, reset = [], []
    for _ in range(60):
        await FallingEdge(dut.clk)
        gate.append(int(dut.read_gate.value))
        reset.append(int(dut.rx_rst.value))
    assert 1 in gate, "the gate did not open"
    opened = gate.index(1)
    length = gate[opened:].index(0)
    # seen half a clock after the edge
    assert clocks(now() - sampled) - (60 - opened) + 1 == 5.5 and length == 0x23, (opened, length)
    assert reset == [1] * (opened + 1) + [0] * (length - 2) + [1] * (60 - opened - length + 1), \
        f"rx_rst low from clock {reset.index(0) - opened} of the gate for {reset.count(0)} clocks"


# ================================================================ pull-down loop and the pins' modes

@cocotb.test()
@cocotb.parametrize(open_side=["nmos", "pmos"])
async def test_pull_down_replica_open(dut, open_side):
    """An open replica in the pull-down pair. NMOS replica open: nothing pulls the node down and the second PMOS
    replica holds it at VDD (stuck high), so every decision says too weak and the count saturates at 63. PMOS replica
    open: the NMOS replica holds the node at ground (stuck low) and the count runs to 0. The rail rule never lets
    either settle, and PULL_DOWN ends in FAIL with its own cause after its own time-out; E and F keep their reset
    words and the calibration is switched off."""
    bench = Bench(dut, tt_curve(), noise=0.2e-3, seed=73)
    bench.down_match = (lambda pull_up_word: None) if open_side == "nmos" else (lambda pull_up_word: 0.0)
    await bench.start()
    await bench.write("TIMEOUT_PULL_DOWN", 400)
    assert await bench.finished(3000) == FAIL
    status = await bench.status()
    assert status["state"] == FAIL and status["cause"] == PULL_DOWN_TIMEOUT, status
    spent = clocks(bench.entered(FAIL)[0] - bench.entered(PULL_DOWN)[0])
    assert 400 <= spent <= 400 + 3, f"{spent} clocks in PULL_DOWN"
    assert not bench.loads
    rail = {decision.fins // 2 for decision in bench.decisions[-8:] if decision.down}
    assert rail == ({63} if open_side == "nmos" else {0}), rail
    assert ((await bench.read("DRIVE")) >> 8) & 0x3F == rail.pop()
    assert int(dut.code.value) == CODE_RESET and int(dut.drive_code.value) == CODE_RESET
    assert not int(dut.cal_en.value) and not int(dut.pd_en.value) and not int(dut.cmp_sel.value)
    log_figure(f"pull-down with the {open_side.upper()} replica open", f"count {'63' if open_side == 'nmos' else '0'},"
               f" FAIL cause {status['cause']} after {spent:.0f} clocks in PULL_DOWN")
    bench.check_clean()


@cocotb.test()
@cocotb.parametrize(offset_mv=[-4.0, 4.0])
async def test_pull_down_cancels_offset(dut, offset_mv):
    """The same comparator offset on both loops at tt, near the comparator's 3 sigma. E moves two fins or more its
    way (85 or 89 for 87), but the pull-down node compares against the same shifted threshold, so the offset
    cancels in F to first order: F stays within one fin of the NMOS fins that match the E of an offset-free
    comparator (60.9), nearer to it than an F that followed E (59.5 or 62.3)."""
    bench = Bench(dut, tt_curve(), offset=offset_mv * 1e-3, noise=0.1e-3, seed=79)
    await bench.start()
    await bench.wait_for(lambda: bench.loads, 1000, "load")
    load = bench.loads[0]
    ideal = calibration.pull_down_match("tt", calibration.HELD_CODES["tt"])
    moved = load.word - calibration.HELD_CODES["tt"]
    assert abs(moved) >= 2 and (moved > 0) == (offset_mv > 0), f"E {load.word} for a {offset_mv} mV offset"
    assert abs(load.drive - ideal) <= 1, f"F {load.drive}, {ideal:.2f} NMOS fins match 87 PMOS fins"
    following = calibration.pull_down_match("tt", load.word)
    assert abs(load.drive - ideal) < abs(following - ideal), f"F {load.drive}, {following:.2f} would follow E"
    bench.check_loop()
    bench.check_clean()
    log_figure(f"offset {offset_mv:+.0f} mV on both loops", f"E {load.word} ({moved:+d} fins), F {load.drive} "
               f"({load.drive - ideal:+.2f} fins, {100 * (ideal / load.drive - 1):+.2f} % in resistance, from the "
               f"match {ideal:.2f} to the ideal E)")


async def after_bursts(bench):
    """Until every burst has ended and the gate has closed behind it."""
    await bench.wait_for(lambda: now() > bench.bursts[-1].end, 400, "the last burst's end")
    await clock_until(bench.dut, lambda: not int(bench.dut.read_gate.value), 200, "the gate closed")
    for _ in range(4):
        await FallingEdge(bench.dut.clk)


async def change_mode(bench, value, pins):
    """Writes MODE and waits for the pins (odt_en, drive_en, ctle_en, odt_code)."""
    await bench.write("MODE", value)
    await bench.wait_for(lambda: bench.pins() == pins, 20, f"pins {pins} after MODE {value:#x}")
    mode = await bench.mode()
    assert not mode["pending"] and mode["active"] == value & 3 and mode["hundred"] == value >> 2, mode


@cocotb.test()
async def test_read_write_read_bursts(dut):
    """Burst mode: bring-up on read bursts (the training word in the first only), two read bursts in DONE, write
    mode for 300 clocks (a read command then opens no gate), and read mode again with four read bursts of PRBS7 and
    no training word. Every data word after bring-up arrives in order, at the word boundary ALIGN found, with no
    FIFO slip."""
    plan = Plan(limit=12, extra=(0, 1, 19))
    bench = await run_bursts(dut, plan, seed=83)
    slip = await bench.read("ALIGN")
    word = bench.loads[0].word
    await after_bursts(bench)
    for index in range(2):
        await bench.read_burst(False, extra=plan.extra[index])
    await after_bursts(bench)

    await change_mode(bench, WRITE, (0, 1, 0, word))
    assert int(dut.read_gate.value) == 0 and int(dut.rx_rst.value) == 1
    dut.read_command.value = 1
    await FallingEdge(dut.clk)
    dut.read_command.value = 0
    for _ in range(300):
        await FallingEdge(dut.clk)
        assert int(dut.read_gate.value) == 0 and int(dut.rx_rst.value) == 1, "the gate opened in write mode"

    await change_mode(bench, READ, (1, 0, 1, word))
    returned = len(bench.sent)
    for index in range(4):
        await bench.read_burst(False, extra=plan.extra[index % 3])
    await after_bursts(bench)

    status = await bench.status()
    assert bench.state == DONE and status["fifo_error"] == 0, status
    assert await bench.read("ALIGN") == slip == plan.slip
    done_words = [value for state, value in bench.words if state == DONE]
    # the last burst's last words wait in the FIFO for the next burst to open the gate
    in_flight = bench.in_flight[-1]
    assert contains(bench.sent, done_words), "the words in DONE are not a run of the sent words"
    assert contains(done_words, bench.sent[returned - 2 * plan.words:len(bench.sent) - in_flight]), \
        "a word of the last bursts before write mode or after it is missing"
    bench.check_words()
    bench.check_clean()
    log_figure("read, write, read", f"{len(done_words)} words in DONE in order, {len(bench.sent) - returned} sent "
               f"after 300 clocks of write mode ({in_flight} still in the FIFO for the next burst), slip {slip}, no "
               "FIFO slip")


@cocotb.test()
async def test_mode_change_waits_for_gate(dut):
    """A write request with the gate open waits, and takes effect on the first edge after the gate closes; then the
    100 ohm setting (read at E >> 1, write at E), off, and read at E with a clean burst."""
    plan = Plan(limit=12)
    bench = await run_bursts(dut, plan, seed=89)
    word = bench.loads[0].word
    await after_bursts(bench)

    reading = cocotb.start_soon(bench.read_burst(False))
    await clock_until(dut, lambda: int(dut.read_gate.value), 200, "the gate open")
    for _ in range(5):
        await FallingEdge(dut.clk)
    await bench.write("MODE", WRITE)
    mode = await bench.mode()
    assert mode["pending"] and mode["active"] == READ and mode["requested"] == WRITE, mode
    assert int(dut.read_gate.value) and bench.pins() == (1, 0, 1, word), "changed with the gate open"
    await bench.wait_for(lambda: bench.pins() == (0, 1, 0, word), plan.length + 10, "write mode")
    waited = clocks(bench.mode_changes[-1][0] - bench.closed[-1])
    assert waited == 1, f"write mode {waited} clocks after the gate closed"
    await reading
    await after_bursts(bench)

    await change_mode(bench, READ | HUNDRED, (1, 0, 1, word >> 1))
    await change_mode(bench, WRITE | HUNDRED, (0, 1, 0, word))
    await change_mode(bench, OFF, (0, 0, 0, word))
    await change_mode(bench, READ, (1, 0, 1, word))
    returned = len(bench.sent)
    await bench.read_burst(False)
    await after_bursts(bench)
    assert (await bench.status())["fifo_error"] == 0
    done_words = [value for state, value in bench.words if state == DONE]
    assert contains(bench.sent, done_words)
    assert contains(done_words, bench.sent[returned - plan.words:len(bench.sent) - bench.in_flight[-1]])
    bench.check_clean()
    log_figure("mode change with the gate open", f"waited for the gate, effect 1 clock after it closed; "
               f"100 ohm setting odt_code {word >> 1} for E {word}")


# ================================================================ write bursts

async def write_mode(dut, seed, plan=None, tx_phases=(100_000,)):
    """Bring-up on read bursts to DONE, the last read burst ended, then write mode with the transmit side ready."""
    plan = plan or Plan(limit=12)
    bench = Bench(dut, tt_curve(), seed=seed, plan=plan, tx_phases=tx_phases)
    await bench.start()
    assert await bench.finished(4000) == DONE, f"ended in {STATE_NAMES[bench.state]}"
    await after_bursts(bench)
    word = bench.loads[0].word
    await change_mode(bench, WRITE, (0, 1, 0, word))
    assert int(dut.tck_en.value) == 1
    await bench.wait_ready()
    return bench


async def write_burst(bench, words, source=PRBS, preamble=1, postamble=1, feed=None, stall_at=None,
                      stall_clocks=0):
    """One write burst from write_command, to the end of its postamble; feed: the port's words."""
    await bench.write("WRITE", source << 8 | words)
    await bench.write("WRITE_STROBE", postamble << 8 | preamble)
    feeding = cocotb.start_soon(bench.feed(feed, stall_at, stall_clocks)) if feed is not None else None
    await bench.write_command()
    await bench.wait_idle()
    if feeding:
        await feeding


def prbs_bits(start, count):
    return [int(PRBS_BITS[(start + index) % prbs.PERIOD]) for index in range(count)]


def latency(burst, command):
    """TX_CLK periods from the clk edge that took the command to the burst's first data period."""
    return (burst.first - command) / RX_FS


@cocotb.test()
async def test_write_prbs(dut):
    """In write mode after bring-up on read bursts, a 40-word burst of PRBS7: td, taken at each TX_CLK edge and
    serialised (low half first, td[0] first), is the model's PRBS7 from its start, the same bits as the read
    bursts that the checker locked on and counted with no error in this case's CHECK; ser_rst low from the lead-in
    period to the postamble's last, ts low in the lead-in and high from the preamble on, the data right after the
    preamble, LEAD + 1 periods after ser_rst falls."""
    bench = await write_mode(dut, seed=101)
    await write_burst(bench, 40)
    status = await bench.write_status()
    assert status == {"busy": 0, "ready": 1, "refused": 0, "underflow": 0, "tck_en": 1, "bursts": 1}, status
    sent = bench.written((1, 1))
    assert len(sent) == 1 and len(sent[0].data) == 80, [len(burst.data) for burst in sent]
    assert sent[0].bits() == prbs_bits(0, 640), "the written bits are not PRBS7 from the model's seed"
    assert sent[0].first - sent[0].start == (LEAD + 1) * RX_FS, "the data do not follow the lead-in and preamble"
    assert await bench.read("ERRCNT") == 0 and bench.entered(DONE)
    bench.check_clean()
    log_figure("write burst of PRBS7", f"640 bits equal to the model's PRBS7, first data bit "
               f"{latency(sent[0], bench.commands[0]):.2f} TX_CLK periods after the command's edge")


@cocotb.test()
@cocotb.parametrize(preamble=[4, 0])
async def test_write_training(dut, preamble):
    """A burst of the training word, 8 words: every 16 data bits are 0xED14, bit 0 first; then the register-started
    burst (CTRL WRITE) of PRBS7 with a 4-period preamble or none, and no postamble."""
    bench = await write_mode(dut, seed=103 + preamble)
    await write_burst(bench, 8, source=TRAINING_SOURCE, preamble=2, postamble=3)
    await bench.write("WRITE", PRBS << 8 | 6)
    await bench.write("WRITE_STROBE", preamble)
    await bench.write("CTRL", IDLE | WRITE_START)
    await clock_until(dut, lambda: int(dut.writer.busy.value), 4, "the register's burst")
    await bench.wait_idle()
    first, second = bench.written((2, 3), (preamble, 0))
    assert first.words() == [TRAINING] * 8, [hex(word) for word in first.words()]
    assert second.bits() == prbs_bits(0, 96)
    assert (await bench.write_status())["bursts"] == 2
    bench.check_clean()


@cocotb.test()
@cocotb.parametrize(gap=[0, 37])
async def test_write_bursts_gap(dut, gap):
    """Two PRBS7 bursts of 16 words, the second command as soon as BUSY falls or 37 clocks later: ser_rst high over
    the whole gap, the PRBS7 running on from the first burst, and the second burst's first bit as many TX_CLK
    periods after its command as the first's."""
    bench = await write_mode(dut, seed=107 + gap)
    await write_burst(bench, 16, preamble=3, postamble=2)
    for _ in range(gap):
        await FallingEdge(dut.clk)
    await write_burst(bench, 16, preamble=3, postamble=2)
    sent = bench.written((3, 2))
    assert len(sent) == 2
    assert sent[0].bits() + sent[1].bits() == prbs_bits(0, 512)
    latencies = [latency(burst, command) for burst, command in zip(sent, bench.commands)]
    assert latencies[0] == latencies[1], latencies
    between = bench.slots[sent[0].index + LEAD + 3 + 32 + 2:sent[1].index]
    assert between and all(slot.reset and not slot.strobe and slot.data == PARK for slot in between)
    bench.check_clean()
    log_figure(f"two write bursts, {gap} clocks more than the shortest spacing",
               f"ser_rst high for {len(between)} TX_CLK periods between them; first data bit {latencies[0]:.2f} and "
               f"{latencies[1]:.2f} periods after each command")


@cocotb.test()
@cocotb.parametrize(preamble=[1, 15])
async def test_write_port_words(dut, preamble):
    """100 of the controller's words on wdata, offered at full rate from the command: all of them leave in order,
    with no loss. With a 1-period preamble the port takes one word every clock; a 15-period preamble fills the
    8-word FIFO, and wready holds the port until it has room."""
    bench = await write_mode(dut, seed=109 + preamble)
    rng = np.random.default_rng(preamble)
    words = [int(word) for word in rng.integers(0, 1 << 16, 100)]
    await write_burst(bench, 100, source=PORT, preamble=preamble, feed=words)
    sent = bench.written((preamble, 1))
    assert len(sent) == 1 and sent[0].words() == words, "the port's words did not leave in order"
    spacing = [round((later - earlier) / CLOCK_FS) for earlier, later in zip(bench.taken, bench.taken[1:])]
    status = await bench.write_status()
    assert status["underflow"] == 0 and status["refused"] == 0, status
    if preamble == 1:
        assert set(spacing) == {1}, f"the port waited: {spacing}"
    else:
        assert max(spacing) > 1, "the FIFO never filled"
    bench.check_clean()
    taking = round((bench.taken[-1] - bench.taken[0]) / CLOCK_FS) + 1
    log_figure(f"port words, preamble {preamble}", f"100 words in order; taken over {taking} clocks, "
               f"{sum(step > 1 for step in spacing)} waits")


@cocotb.test()
async def test_write_port_underflow(dut):
    """The controller holds wvalid low for 4 clocks before word 10 of 30: the transmit side finds the FIFO empty,
    sends the park value in those periods and flags UNDERFLOW, and every word still leaves, in order."""
    bench = await write_mode(dut, seed=113)
    rng = np.random.default_rng(7)
    words = [int(word) for word in rng.integers(0, 0xFE, 30) * 0x101]
    await write_burst(bench, 30, source=PORT, feed=words, stall_at=10, stall_clocks=4)
    sent = bench.written((1, 1))
    assert len(sent) == 1
    parked = [index for index, value in enumerate(sent[0].data) if value == PARK]
    data = [value for value in sent[0].data if value != PARK]
    assert parked and data == [byte for word in words for byte in (word & 0xFF, word >> 8)]
    status = await bench.write_status()
    assert status["underflow"] == 1, status
    await bench.write("CTRL", IDLE | CLEAR)
    assert (await bench.write_status())["underflow"] == 0
    bench.check_clean()
    log_figure("port underflow", f"{len(parked)} parked periods inside the burst, 30 words in order, UNDERFLOW set")


@cocotb.test()
async def test_write_refused(dut):
    """Write commands refused and flagged: in read mode (no TX_CLK, ser_rst high), with WORDS 0, and during a
    burst; none starts a burst, and CLEAR clears the flag."""
    bench = Bench(dut, tt_curve(), seed=127, plan=Plan(limit=12))
    await bench.start()
    assert await bench.finished(4000) == DONE
    await after_bursts(bench)
    await bench.write_command()
    for _ in range(40):
        await FallingEdge(dut.clk)
    status = await bench.write_status()
    assert status["refused"] == 1 and status["busy"] == 0 and status["bursts"] == 0, status
    assert not bench.slots and int(dut.ser_rst.value) == 1 and int(dut.tck_en.value) == 0
    await bench.write("CTRL", IDLE | CLEAR)
    assert (await bench.write_status())["refused"] == 0

    word = bench.loads[0].word
    await change_mode(bench, WRITE, (0, 1, 0, word))
    await bench.wait_ready()
    await bench.write("WRITE", 0)
    await bench.write_command()
    for _ in range(20):
        await FallingEdge(dut.clk)
    assert (await bench.write_status())["refused"] == 1 and all(slot.reset for slot in bench.slots)
    await bench.write("CTRL", IDLE | CLEAR)
    await bench.write("WRITE", 20)
    await bench.write_command()
    await bench.write_command()
    status = await bench.write_status()
    assert status["refused"] == 1 and status["busy"] == 1, status
    await bench.wait_idle()
    sent = bench.written((1, 1))
    assert len(sent) == 1 and sent[0].bits() == prbs_bits(0, 320)
    bench.check_clean()


@cocotb.test()
async def test_mode_change_waits_for_write_burst(dut):
    """Read mode asked for during a 60-word write burst waits: the pins, tck_en and the transmit clock stay in write
    mode until the burst has ended, and change on the clock after BUSY falls; a read burst then reads clean."""
    bench = await write_mode(dut, seed=131)
    word = bench.loads[0].word
    await bench.write("WRITE", 60)
    await bench.write_command()
    for _ in range(10):
        await FallingEdge(dut.clk)
    await bench.write("MODE", READ)
    mode = await bench.mode()
    assert mode["pending"] and mode["active"] == WRITE, mode
    await bench.wait_for(lambda: bench.pins() == (1, 0, 1, word), 200, "read mode")
    changed = bench.mode_changes[-1][0]
    sent = bench.written((1, 1))
    assert len(sent) == 1 and sent[0].bits() == prbs_bits(0, 960), "the burst was cut"
    last = bench.slots[sent[0].index + LEAD + 1 + 120].time
    assert changed > last and clocks(changed - bench.busy_falls[-1]) == 1, \
        f"read mode {clocks(changed - bench.busy_falls[-1])} clocks after BUSY fell"
    assert int(dut.tck_en.value) == 0
    await bench.read_burst(False)
    await after_bursts(bench)
    assert (await bench.status())["fifo_error"] == 0 and bench.state == DONE
    done_words = [value for state, value in bench.words if state == DONE]
    assert contains(bench.sent, done_words)
    bench.check_clean()
    log_figure("mode change during a write burst", f"read mode {clocks(changed - last):.2f} clocks after the "
               "postamble's last period, 1 clock after BUSY fell")


@cocotb.test()
async def test_write_tx_clock_restart(dut):
    """Off and back to write mode: TX_CLK stops with tck_en and the transmit side holds the serializer in reset;
    commands are refused until TX_CLK runs again, at another phase, and the transmit side is ready; the burst
    after the restart carries the PRBS7 on from the one before it."""
    bench = await write_mode(dut, seed=137, tx_phases=(100_000, 430_000))
    word = bench.loads[0].word
    await write_burst(bench, 12)
    await change_mode(bench, OFF, (0, 0, 0, word))
    stopped = len(bench.slots)
    for _ in range(30):
        await FallingEdge(dut.clk)
    assert len(bench.slots) == stopped and int(dut.ser_rst.value) == 1 and int(dut.ts.value) == 0
    assert int(dut.td.value) == PARK and (await bench.write_status())["ready"] == 0
    await bench.write("MODE", WRITE)
    await bench.write_command()
    assert (await bench.write_status())["refused"] == 1, "a command before TX_CLK ran was taken"
    await bench.wait_ready()
    await bench.write("CTRL", IDLE | CLEAR)
    await write_burst(bench, 12)
    sent = bench.written((1, 1))
    assert len(sent) == 2 and sent[0].bits() + sent[1].bits() == prbs_bits(0, 384)
    phases = [start % RX_FS for start in bench.tx_starts]
    assert len(phases) == 2 and phases[0] != phases[1], phases
    status = await bench.write_status()
    assert status["bursts"] == 2 and status["underflow"] == 0 and status["refused"] == 0, status
    bench.check_clean()
    log_figure("TX_CLK stopped and restarted", f"phases {phases[0] / 1000:.0f} and {phases[1] / 1000:.0f} ps, "
               f"first data bit {latency(sent[0], bench.commands[0]):.2f} and "
               f"{latency(sent[1], bench.commands[-1]):.2f} periods after the commands")


@cocotb.test()
async def test_write_cut_and_load_waits(dut):
    """RECAL during a write burst: the load waits for the burst's end, which leaves whole. RESTART during the next
    burst cuts it: the pins go to read mode at once, and the transmit side is reset with ser_rst high."""
    bench = await write_mode(dut, seed=139)
    await bench.write("WRITE", 120)
    await bench.write_command()
    await bench.write("CTRL", IDLE | RECAL)
    await bench.wait_for(lambda: len(bench.loads) == 2, 1000, "the load after RECAL")
    sent = bench.written((1, 1))
    assert len(sent) == 1 and sent[0].bits() == prbs_bits(0, 1920)
    assert bench.loads[1].time > bench.busy_falls[-1], "loaded during the write burst"
    assert bench.pins()[:3] == (1, 0, 1) and int(dut.tck_en.value) == 0
    # write mode again in DONE, as MODE still asks
    await bench.wait_for(lambda: len(bench.entered(DONE)) == 2, 4000, "DONE after RECAL")
    await bench.wait_for(lambda: bench.pins()[:3] == (0, 1, 0), 400, "write mode again")
    await bench.wait_ready()
    await bench.write("WRITE", 60)
    await bench.write_command()
    for _ in range(12):
        await FallingEdge(dut.clk)
    await bench.write("CTRL", IDLE | RESTART)
    await FallingEdge(dut.clk)
    assert bench.pins()[:3] == (1, 0, 1) and int(dut.tck_en.value) == 0
    assert int(dut.ser_rst.value) == 1 and int(dut.ts.value) == 0 and int(dut.td.value) == PARK
    # the clk side empties on the next edge
    await FallingEdge(dut.clk)
    assert not int(dut.writer.busy.value)
    cut = bench.written((1, 1), finished=False)
    assert len(cut) == 2 and 0 < len(cut[1].data) < 120, [len(burst.data) for burst in cut]
    assert cut[1].bits() == prbs_bits(1920, len(cut[1].data) * 8)
    bench.check_clean()
    log_figure("write burst through RECAL and RESTART", f"load {clocks(bench.loads[1].time - bench.busy_falls[0]):.0f} "
               f"clocks after the burst's end; RESTART cut the next burst after {len(cut[1].data) // 2} words")


@cocotb.test()
async def test_write_registers(dut):
    """WRITE, WRITE_STROBE and WRITE_STATUS after reset, written and read back; CTRL's WRITE bit does not read
    back, and refused outside write mode it sets REFUSED."""
    bench = Bench(dut, tt_curve(), lane=False)
    await bench.start()
    await bench.write("CTRL", 0)
    assert await bench.read("WRITE") == 0x0001
    assert await bench.read("WRITE_STROBE") == 0x0101
    assert await bench.read("WRITE_STATUS") == 0x0000
    for name, written, read in (("WRITE", 0xFFFF, 0x03FF), ("WRITE", 0x02A5, 0x02A5), ("WRITE_STROBE", 0xFFFF, 0x0F0F),
                                ("WRITE_STROBE", 0x0A03, 0x0A03)):
        await bench.write(name, written)
        assert await bench.read(name) == read, f"{name} {written:#06x} read {await bench.read(name):#06x}"
    await bench.write("CTRL", WRITE_START)
    assert await bench.read("CTRL") == 0
    assert await bench.read("WRITE_STATUS") == 0x0004
    assert int(dut.ser_rst.value) == 1 and int(dut.ts.value) == 0 and int(dut.td.value) == PARK


@cocotb.test()
async def test_write_reader(dut):
    """The bench's reader of the launched periods on made-up periods: a burst of one lead-in period, one preamble
    period, the word 0xED14 and one postamble period gives that word and its bits from bit 0; ts low inside a burst,
    a missing lead-in, ts high or td not parked in the lead-in, a stopped TX_CLK and a postamble that is not parked
    are each a violation; a burst still going is left out."""
    def slots(rows):
        return [Slot(index * RX_FS, *row) for index, row in enumerate(rows)]

    parked = (1, 0, PARK)
    bench = Bench(dut, tt_curve(), lane=False)
    lead = (0, 0, PARK)
    bench.slots = slots([parked, lead, (0, 1, PARK), (0, 1, 0x14), (0, 1, 0xED), (0, 1, PARK), parked, lead,
                         (0, 1, PARK), (0, 1, 0x22)])
    sent = bench.written((1, 1))
    assert len(sent) == 1 and sent[0].words() == [0xED14] and sent[0].index == 1
    assert sent[0].start == RX_FS and sent[0].first == 3 * RX_FS
    assert sent[0].bits() == [(0xED14 >> index) & 1 for index in range(16)]
    assert bench.violations == []
    assert len(bench.written((1, 1), finished=False)) == 2

    for rows, what in (([parked, lead, (0, 1, PARK), (0, 0, 0x14), (0, 1, 0xED), (0, 1, PARK), parked], "ts low"),
                       ([parked, lead, (0, 1, PARK), (0, 1, 0x14), (0, 1, 0xED), (0, 1, 0x33), parked], "postamble"),
                       ([parked, lead, (0, 1, 0x14), (0, 1, 0xED), (0, 1, PARK), parked], "preamble"),
                       ([parked, (0, 1, PARK), (0, 1, 0x14), (0, 1, 0xED), (0, 1, PARK), parked], "no lead-in"),
                       ([parked, (0, 1, PARK), (0, 1, PARK), (0, 1, 0x14), (0, 1, 0xED), (0, 1, PARK), parked],
                        "ts high in the lead-in"),
                       ([parked, (0, 0, 0x14), (0, 1, PARK), (0, 1, 0x14), (0, 1, 0xED), (0, 1, PARK), parked],
                        "lead-in not parked"),
                       ([parked, (1, 1, PARK), parked], "ts high with ser_rst high")):
        bench.violations = []
        bench.slots = slots(rows)
        bench.written((1, 1))
        assert bench.violations, f"{what} passed"
    bench.violations = []
    bench.slots = slots([parked, lead, (0, 1, PARK), (0, 1, 0x14), (0, 1, 0xED), (0, 1, PARK), parked])
    bench.slots[4] = Slot(bench.slots[4].time + RX_FS, *dataclasses.astuple(bench.slots[4])[1:])
    bench.written((1, 1))
    assert any("stopped" in violation for violation in bench.violations), bench.violations
