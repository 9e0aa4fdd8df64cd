"""Self-checking bench of munodt_logic, closed around the model: replica, comparator, and the read path as a bench
DRAM, the serializer path of the gate stream, the DQS receiver with its gate, and the demux's latch rings."""

import dataclasses
import heapq
import itertools
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, Event, FallingEdge, First, ReadOnly, RisingEdge, Timer

from munodt import calibration, prbs

# clk 750 MHz and tx_clk 1.5 GHz at exactly 2:1 in a 1 fs precision
CLOCK_FS = 1_333_332
TX_HALF_FS = CLOCK_FS // 4
TX_FS = 2 * TX_HALF_FS
UI_FS = TX_FS / 8
TRAINING = 0xED14
GATE_WORD = 0x3B45
VDD = {"tt": 0.70, "ss_cold": 0.665, "ss_hot": 0.665, "ff_cold": 0.735, "ff_hot": 0.735}
PRBS_BITS = prbs.prbs7(prbs.PERIOD)

REGISTERS = {"CTRL": 0x0, "STATUS": 0x1, "CODE": 0x2, "TIMEOUT_CAL": 0x3, "TIMEOUT_HOLD": 0x4, "TIMEOUT_LOAD": 0x5,
             "TIMEOUT_ALIGN": 0x6, "TIMEOUT_CHECK": 0x7, "RECAL_INTERVAL": 0x8, "CHECK_BITS": 0x9, "ERRCNT": 0xA,
             "BITCNT": 0xB, "LEFTCNT": 0xC, "GATE_TRAIN": 0xD, "WORD": 0xE, "BURST": 0xF, "GATE": 0x10, "MODE": 0x11,
             "TIMEOUT_PULL_DOWN": 0x12, "DRIVE": 0x13, "WRITE": 0x14, "WRITE_STROBE": 0x15, "WRITE_STATUS": 0x16}
IDLE, RECAL, RESTART, CLEAR, WRITE_START = 1, 2, 4, 8, 16
CAL, HOLD, LOAD, ALIGN, CHECK, DONE, FAIL, PULL_DOWN = range(8)
STATE_NAMES = ["CAL", "HOLD", "LOAD", "ALIGN", "CHECK", "DONE", "FAIL", "PULL_DOWN"]
(CAL_TIMEOUT, HOLD_TIMEOUT, LOAD_TIMEOUT, ALIGN_TIMEOUT, CHECK_TIMEOUT, CHECK_ERRORS, FIFO_SLIP, PULL_DOWN_TIMEOUT,
 GATE_NONE, GATE_CHECK) = range(1, 11)
CODE_RESET = 65
OFF, READ, WRITE = 0, 1, 2
HUNDRED = 4
SWEEP = 48                 # gate positions of a training sweep, 0 to 47 UI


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




# The read path around the logic. Times are in fs at the IP's pads: a DQS edge, a DQ bit and the gate's effect on
# the DQS receiver's output are all referred there, so the round trip takes every fixed delay of the path.
LATENCY = 7                # UI, the serializer path's whole UI (the logic's parameter)
RESIDUAL_FS = 21_000       # d, the rest of the serializer path to GATE_T, from a TX_CLK edge
ROUND_TRIP_FS = 20_600_000  # the clk edge that launches dram_read to S, the start of the static driven cycle
DECIDE_UI = 0.5            # a slicer clock's edge decides on DQ half a UI after the pad edge (the strobe's centring)
FINAL_UI = 0.7             # a latch's output is final this long after its clock's pad edge (the demux, brief)
OPEN_UI = 0.3              # a latch newly chosen by its counter shows its slicer's Q this long after the edge


@dataclasses.dataclass
class Burst:
    """One read burst of the bench DRAM: the DRAM timing table, from S, the start of the static driven cycle."""
    command: int           # fs, the clk edge that launched dram_read
    start: float           # S
    bits: list
    long: bool = False     # 1.5-cycle postamble

    @property
    def length(self):
        return len(self.bits)

    @property
    def end(self):
        """Released from here."""
        return self.start + (self.length + (7 if self.long else 5)) * UI_FS

    def changes(self):
        """Every time at which the pads change."""
        ui = [0, 2, 3] + [4 + index for index in range(self.length)] + [4 + self.length]
        if self.long:
            ui.append(5 + self.length)
        return [self.start + slot * UI_FS for slot in ui] + [self.end]

    def pads(self, time):
        """(DQS_T, DQ) at time, or None when released."""
        slot = (time - self.start) / UI_FS
        if slot < 0 or time >= self.end:
            return None
        length = self.length
        if slot < 2:
            return 0, 1
        if slot < 4:
            return int(slot < 3), 1
        if slot < 4 + length:
            index = int(slot - 4)
            return 1 - index % 2, self.bits[index]
        if self.long and slot < 5 + length:
            return 1, 1
        return 0, 1

    def static_windows(self):
        """The gate's windows, (first, last) fs: opening in the static cycle, closing in the postamble's static
        phase after the last bit's edge."""
        close = (3 + self.length, 5 + self.length) if not self.long else (5 + self.length, 7 + self.length)
        return ((self.start, self.start + 2 * UI_FS),
                (self.start + close[0] * UI_FS, self.start + close[1] * UI_FS))


def margin(time, window):
    """UI from time to the nearer end of window; negative outside."""
    return min(time - window[0], window[1] - time) / UI_FS


def ring_slot(index):
    """(slicer, slot) of bit b_index in the demux: slicer index mod 2, slot ((index div 2) + 1) mod 8."""
    return index % 2, (index // 2 + 1) % 8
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


@dataclasses.dataclass(frozen=True)
class PinEdge:
    """A clk edge on which odt_en or drive_en changed, and what the serializer and the read gate were doing."""
    time: int      # fs
    odt_en: int
    drive_en: int
    ser_rst: int
    gate: int      # GATE_T of the bench's serializer path
    restart: int   # the edge of a RESTART's bring-up


def clocks(femtoseconds):
    return femtoseconds / CLOCK_FS




class Bench:
    """The logic's surroundings: replica curve and comparator, and the read path as a DRAM, the serializer path of the
    gate stream, the DQS receiver and the demux."""

    def __init__(self, dut, node, vdd=0.7, offset=0.0, noise=0.0, seed=1, errors=(), source="sequencer",
                 dram=True, ratio=None, tx_phases=(100_000,), round_trip=ROUND_TRIP_FS, latency=LATENCY,
                 residual=RESIDUAL_FS, long=False, delay=None, tx=True):
        self.dut = dut
        self.node = node
        # the pull-down node: NMOS fins that match the PMOS replica at pd_ref; None for an open NMOS replica
        ratio = calibration.PULL_DOWN_RATIOS["tt"] if ratio is None else ratio
        self.down_match = lambda pull_up_word: ratio * pull_up_word
        self.vdd = vdd
        self.offset = offset
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.error_bits = set(errors)
        self.source = source
        self.dram_on = dram
        self.round_trip = round_trip
        self.latency = latency
        self.residual = residual
        self.long = long
        self.delay = delay
        self.tx_on = tx
        self.reset_fixed = None     # rx_rst held at this level in place of the logic's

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
        self.prbs_index = 0
        self.prbs_sessions = 0
        self.session_bit = 0
        self.in_prbs = False
        self.release = 0
        self.gate_sets = []
        self.sweep = []          # {mark, first, word} of each burst read in ALIGN, in order
        # the read path
        self.bursts = []
        self.events = []
        self.sequence = itertools.count()
        self.wake = Event()
        self.gate = 0
        self.gate_next = 0
        self.gate_log = []      # (time, level) of GATE_T
        self.reset = 1
        self.resets = []        # (time, level) of rx_rst
        self.strobe = 0         # the DQS receiver's CKT; CKC is its complement
        self.edges = []         # (time, rising) of CLK_E
        self.even = 0           # counter A, CLK_E falling edges since rx_rst fell
        self.odd = 0            # counter B, CLK_O falling edges since rx_rst fell
        self.q_even = 0
        self.q_odd = 0
        self.latches = [[0] * 8, [0] * 8]
        # the write side: TX_CLK's phase at each start, the transmit side's periods and the write commands
        self.tx_phases = list(tx_phases)
        self.tx_starts = []
        self.slots = []
        self.stream = []        # the periods launched in read mode: the gate stream
        self.commands = []
        self.taken = []
        self.busy_falls = []
        self.pin_edges = []

    # ------------------------------------------------------------ start-up

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.e.value = 0
        dut.o.value = 0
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
        if self.tx_on:
            cocotb.start_soon(self.transmit_clock())
        cocotb.start_soon(self.transmit_monitor())
        cocotb.start_soon(self.busy_monitor())
        cocotb.start_soon(self.receiver())
        cocotb.start_soon(self.dram())
        for _ in range(8):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.release = now()
        cocotb.start_soon(self.monitor())
        cocotb.start_soon(self.pin_monitor())
        # the register port is out of reset from the second clock edge on
        for _ in range(3):
            await FallingEdge(dut.clk)
        if self.long:
            await self.write("BURST", 0x4801)
        if self.delay is not None:
            await self.write("BURST", (self.long << 14) | (self.delay << 8) | 1)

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
                "fail": (value >> 9) & 1, "reading": (value >> 12) & 1, "fifo_error": (value >> 15) & 1}

    async def mode(self):
        value = await self.read("MODE")
        return {"requested": value & 3, "hundred_requested": (value >> 2) & 1, "active": (value >> 4) & 3,
                "hundred": (value >> 6) & 1, "pending": (value >> 7) & 1, "stream_wait": (value >> 8) & 1,
                "read_refused": (value >> 9) & 1}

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


    # ------------------------------------------------------------ the read path

    def schedule(self, time, kind, payload=None):
        heapq.heappush(self.events, (time, next(self.sequence), kind, payload))
        self.wake.set()

    def burst_bits(self, words, training):
        """The data of one burst: the gate's training word, or PRBS7 running on from the last burst that carried it,
        with the planted errors in its first run."""
        if training:
            values = [GATE_WORD] * words
            self.in_prbs = False
        else:
            if not self.in_prbs:
                self.in_prbs, self.session_bit = True, 0
                self.prbs_sessions += 1
            values = []
            for _ in range(words):
                bits = [int(PRBS_BITS[(self.prbs_index + index) % prbs.PERIOD]) for index in range(16)]
                self.prbs_index += 16
                if self.prbs_sessions == 1:
                    bits = [bit ^ ((self.session_bit + index) in self.error_bits) for index, bit in enumerate(bits)]
                self.session_bit += 16
                values.append(sum(bit << index for index, bit in enumerate(bits)))
        self.sent.extend(values)
        return [(value >> index) & 1 for value in values for index in range(16)]

    async def dram(self):
        """The bench DRAM: each dram_read, launched on a rising clk edge, gives a burst round_trip later, BL16 of the
        gate's training word while the logic trains (ALIGN), else BURST WORDS words of the pattern that the logic
        asks for (the training word, or PRBS7 running on)."""
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if not int(dut.dram_read.value):
                continue
            # every read goes out with the gate stream running in read mode
            if not (int(dut.writer.streaming.value) and int(dut.odt_en.value)):
                self.violations.append(f"a read sent at clock {self.clock():.1f} without the gate stream running")
            if not self.dram_on:
                continue
            training_read = int(dut.sequencer.state.value) == ALIGN
            words = 1 if training_read else (int(dut.registers.burst_words.value) or 16)
            if self.source == "sequencer":
                training = not int(dut.pattern.value)
            else:
                training = self.source == "training"
            burst = Burst(now(), now() + self.round_trip, self.burst_bits(words, training), self.long)
            if self.bursts and burst.start < self.bursts[-1].end:
                self.violations.append(f"read at clock {self.clock():.1f} over the last burst")
            self.bursts.append(burst)
            for time in burst.changes():
                self.schedule(time, "pads")

    async def transmit_monitor(self):
        """What each rising TX_CLK edge launches to the serializer, and the gate it makes: GATE_T = read mode AND NOT
        the serializer's output, stream bit k of the word launched at t_n changing at t_n + (LATENCY + k) UI + d; the
        reset parks the output high, which keeps the gate shut."""
        dut = self.dut
        reading = 0
        while True:
            await RisingEdge(dut.tx_clk)
            await ReadOnly()
            launched = now()
            reset, strobe, data = int(dut.ser_rst.value), int(dut.ts.value), int(dut.td.value)
            # the write side's periods; in read mode (as the edge found it) the same registers carry the gate stream
            (self.stream if reading else self.slots).append(Slot(launched, reset, strobe, data))
            reading = int(dut.writer.reading.value)
            mode = int(dut.odt_en.value)
            for index in range(8):
                level = (0 if reset else 1 - ((data >> index) & 1)) & mode
                if level != self.gate_next:
                    self.gate_next = level
                    self.schedule(launched + (self.latency + index) * UI_FS + self.residual, "gate", level)

    def pads(self, time):
        for burst in reversed(self.bursts):
            if burst.start <= time:
                return burst.pads(time)
        return None

    def dq(self, time):
        found = self.pads(time)
        return 1 if found is None else found[1]

    def latch(self, slicer, slot, value, time):
        self.schedule(time, "latch", (slicer, slot, value))

    def strobe_edge(self, time, rising):
        """An edge of CKT, CLK_E: rising, the even slicer decides and counter B steps (CLK_O falls); falling, the odd
        slicer decides (CLK_O rises) and counter A steps. A counter holds at 0 while rx_rst is high; E_A and
        O_(B - 1) are the open latches."""
        self.edges.append((time, rising))
        if rising:
            if not self.reset:
                self.odd += 1
                self.latch(1, (self.odd - 1) % 8, self.q_odd, time + OPEN_UI * UI_FS)
            self.q_even = self.dq(time + DECIDE_UI * UI_FS)
            self.latch(0, self.even % 8, self.q_even, time + FINAL_UI * UI_FS)
        else:
            self.q_odd = self.dq(time + DECIDE_UI * UI_FS)
            self.latch(1, (self.odd - 1) % 8, self.q_odd, time + FINAL_UI * UI_FS)
            if not self.reset:
                self.even += 1
                self.latch(0, self.even % 8, self.q_even, time + OPEN_UI * UI_FS)

    def evaluate(self, time):
        """The DQS receiver's output: the strobe's state while the gate is high and the pins are driven, its last
        level while they are released, and the strobe's static state (CKT low) while the gate is low."""
        pads = self.pads(time)
        if not self.gate:
            level = 0
        elif pads is None:
            level = self.strobe
        else:
            level = pads[0]
        if level != self.strobe:
            self.strobe = level
            self.strobe_edge(time, bool(level))

    async def receiver(self):
        """The DQS receiver and the demux, event by event; rx_rst from the logic as it comes."""
        dut = self.dut
        while True:
            self.wake.clear()
            if self.events:
                wait = round(self.events[0][0]) - now()
                if wait > 0:
                    await First(Timer(wait, "fs"), self.wake.wait(), Edge(dut.rx_rst))
            else:
                await First(self.wake.wait(), Edge(dut.rx_rst))
            reset = int(dut.rx_rst.value) if self.reset_fixed is None else self.reset_fixed
            if reset != self.reset:
                self.reset = reset
                self.resets.append((now(), reset))
                if reset:
                    self.even = self.odd = 0
                    self.latch(0, 0, self.q_even, now() + OPEN_UI * UI_FS)
                    self.latch(1, 7, self.q_odd, now() + OPEN_UI * UI_FS)
            while self.events and round(self.events[0][0]) <= now():
                time, _, kind, payload = heapq.heappop(self.events)
                if kind == "latch":
                    slicer, slot, value = payload
                    self.latches[slicer][slot] = value
                    word = sum(bit << index for index, bit in enumerate(self.latches[slicer]))
                    (dut.o if slicer else dut.e).value = word
                elif kind == "gate":
                    self.gate = payload
                    self.gate_log.append((time, payload))
                    self.evaluate(time)
                else:
                    self.evaluate(time)

    def gate_windows(self):
        """(opened, closed) of GATE_T, each high stretch."""
        windows, opened = [], None
        for time, level in self.gate_log:
            if level and opened is None:
                opened = time
            elif not level and opened is not None:
                windows.append((opened, time))
                opened = None
        return windows

    def burst_gates(self, burst):
        """Gate windows that overlap the burst's driven time."""
        return [(opened, closed) for opened, closed in self.gate_windows()
                if opened < burst.end and closed > burst.start]

    def check_burst_timing(self, bursts):
        """Each burst read at the trained gate: one gate window, opening in the static cycle and closing in the
        postamble's static phase; rx_rst low at least one TX_CLK period before the opening and until the last
        bit's latch is final. Returns the smallest margin, UI."""
        smallest = None
        for burst in bursts:
            gates = self.burst_gates(burst)
            if len(gates) != 1:
                self.violations.append(f"{len(gates)} gate windows on the burst at clock {self.clock_at(burst.start):.1f}")
                continue
            opened, closed = gates[0]
            opening, closing = burst.static_windows()
            found = min(margin(opened, opening), margin(closed, closing))
            smallest = found if smallest is None else min(smallest, found)
            if found <= 0:
                self.violations.append(f"gate {opened:.0f} to {closed:.0f} fs outside the static phases of the burst "
                                       f"at S = {burst.start:.0f} fs")
            falls = [time for time, level in self.resets if not level and time <= opened]
            rises = [time for time, level in self.resets if level and time > opened]
            if not falls or opened - falls[-1] < TX_FS:
                self.violations.append(f"rx_rst fell less than a TX_CLK period before the gate opened at "
                                       f"{opened:.0f} fs")
            final = burst.start + (3 + burst.length + FINAL_UI) * UI_FS
            if not rises or rises[0] < final:
                self.violations.append(f"rx_rst rose before the last bit's latch was final, burst at "
                                       f"{burst.start:.0f} fs")
        return smallest

    def clock_at(self, time):
        return clocks(time - self.release)

    def check_ring(self, burst):
        """The latches after the burst: each of the last sixteen bits in its slot, but E_1, which the last bit's
        CLK_E fall opens to the even slicer's last decision, and O_7, which rx_rst high opens to the odd one's."""
        found = []
        for index in range(burst.length - 16, burst.length):
            slicer, slot = ring_slot(index)
            if (slicer, slot) != (0, 1) and ((slicer, slot) != (1, 7) or not self.reset):
                found.append(self.latches[slicer][slot] == burst.bits[index])
        return all(found)

    async def monitor(self):
        """Once a clock, between edges: state, loads of the hold register, the training's results and the words."""
        dut = self.dut
        code_before = int(dut.code.value)
        drive_before = int(dut.drive_code.value)
        pins_before = self.pins()
        reading_before = int(dut.read_commands.busy.value)
        load_next = False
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
                if not int(dut.rx_rst.value):
                    self.violations.append(f"code loaded at clock {self.clock():.1f} with the demux out of reset")
                if code != int(dut.pd_ref.value):
                    self.violations.append(f"E {code} loaded with pd_ref {int(dut.pd_ref.value)}")
                self.changed.set()
            elif code != code_before or drive != drive_before:
                self.violations.append(f"code changed at clock {self.clock():.1f} outside a load in the idle window")
            # the pins' mode changes only on an edge that finds no read in flight; the pull-up word also on a load
            if reading_before and (pins[:-1] != pins_before[:-1] or (pins[-1] != pins_before[-1] and not load_next)):
                self.violations.append(f"pins changed from {pins_before} to {pins} with a read in flight, clock "
                                       f"{self.clock():.1f}")
            if pins != pins_before:
                self.mode_changes.append((edge, pins))
                self.changed.set()
            code_before, drive_before, pins_before = code, drive, pins
            reading_before = int(dut.read_commands.busy.value)
            load_next = bool(int(dut.hold_load.value)) and bool(int(dut.idle.value))
            if int(dut.gate_training.set_gate.value):
                self.gate_sets.append((edge + CLOCK_FS, int(dut.gate_training.gate_value.value)))
                self.changed.set()

            settled = bool(int(dut.settled.value))
            if settled != self.settled:
                self.settled = settled
                self.ever_settled |= settled
                self.changed.set()
            if state != self.state:
                self.state = state
                self.states.append((edge, state))
                self.changed.set()
            if state == ALIGN and int(dut.fifo_valid.value):
                self.sweep.append(int(dut.fifo_word.value))
            if state in (ALIGN, CHECK, DONE) and int(dut.word_valid.value):
                self.words.append((state, int(dut.word.value)))
                self.changed.set()
            if self.record_trace:
                row = (state, int(dut.rep_count.value), code, int(dut.pd_count.value), drive)
                if row != row_before:
                    self.trace.append(((edge - self.release) * 1e-6, *row))
                    row_before = row

    async def pin_monitor(self):
        """Every clk edge that changes odt_en or drive_en must find the serializer in reset and GATE_T low, but the
        one of a RESTART's bring-up, which cuts a write burst."""
        dut = self.dut
        await ReadOnly()
        before = (int(dut.odt_en.value), int(dut.drive_en.value))
        restart = 0
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            pins = (int(dut.odt_en.value), int(dut.drive_en.value))
            if pins != before:
                edge = PinEdge(now(), *pins, int(dut.ser_rst.value), self.gate, restart)
                self.pin_edges.append(edge)
                if not restart and (not edge.ser_rst or edge.gate):
                    self.violations.append(f"odt_en, drive_en {before} to {pins} at clock {self.clock():.1f} with "
                                           f"ser_rst {edge.ser_rst}, GATE_T {edge.gate}")
            before = pins
            # the value that the next edge samples
            restart = int(dut.sequencer.restart_command.value)

    # ------------------------------------------------------------ write bursts

    async def transmit_clock(self):
        """TX_CLK from the serializer's dividers: it starts TX_START_FS after tck_en rises (or after reset, where
        tck_en is high), at the next phase of the bench's list (the last one repeats), runs at exactly half clk's
        period and stops, low, while tck_en is low."""
        dut = self.dut
        # from the reset that start() applies, so that no clock of an earlier case runs on
        await FallingEdge(dut.clk)
        while True:
            dut.tx_clk.value = 0
            if not int(dut.tck_en.value):
                await RisingEdge(dut.tck_en)
            await Timer(TX_START_FS, "fs")
            phase = self.tx_phases.pop(0) if len(self.tx_phases) > 1 else self.tx_phases[0]
            wait = (phase - now()) % TX_FS
            if wait:
                await Timer(wait, "fs")
            self.tx_starts.append(now())
            while int(dut.tck_en.value):
                dut.tx_clk.value = 1
                await Timer(TX_HALF_FS, "fs")
                dut.tx_clk.value = 0
                await Timer(TX_HALF_FS, "fs")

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
            if any(later.time - earlier.time != TX_FS for earlier, later in zip(lead + run, (lead + run)[1:])):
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
        """Every word of CHECK and DONE, by value, is a run of the words sent, and ALIGN ended on its check's two
        training words at the trained gate."""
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
            checked = [word for state, word in session if state in (CHECK, DONE)]
            aligned = [word for state, word in session if state == ALIGN][-2:]
            assert aligned == [GATE_WORD] * 2, f"ALIGN ended on {[hex(word) for word in aligned]}"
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
    and F within one fin of the NMOS fins that match the PMOS replica at E; both loops within 1 us; then the gate's
    training over the sweep's 48 positions sets GATE at the middle of the passing range within 1 us of the load,
    and CHECK reads its PRBS7 bursts with no error."""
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
    assert int(dut.cal_en.value) == 0 and int(dut.tck_en.value) == 1 and int(dut.done.value) == 1
    bench.check_loop()
    bench.check_words()
    bench.check_clean()
    held_ns = (bench.loads[0].time - bench.release) * 1e-6
    assert held_ns <= 1000.0, f"both loops took {held_ns:.1f} ns"
    first, last, trained, none = await gate_train(bench)
    gate = await bench.read("GATE")
    assert trained and not none and gate == (first + last) // 2 and 0 < first <= last < SWEEP - 1
    train_ns = training_time_ns(bench)
    assert train_ns <= 1000.0, f"the gate's training took {train_ns:.1f} ns"
    log_figure(f"gate training at {corner}", f"passing {first} to {last}, GATE {gate} UI, set {train_ns:.1f} ns "
               "after the load")
    log_figure(f"held code at {corner}", f"{word} after {held_ns:.1f} ns")
    log_figure(f"held pull-down code at {corner}", f"F {drive} for a match of {match:.2f} NMOS fins to E {word}; "
               f"E and F loaded {held_ns:.1f} ns after reset release")

    if bench.record_trace and os.environ.get("LOGIC_FIGURES"):
        # the sweep: each position's word, the preamble's mark, and whether it passed
        assert len(bench.sweep) >= SWEEP
        with open(Path(os.environ["LOGIC_FIGURES"]) / "gate_sweep.csv", "w") as out:
            out.write(f"# munodt_logic gate training at tt, round trip {ROUND_TRIP_FS * 1e-3:.0f} ps, GATE {gate} UI "
                      "(cocotb bench, model around RTL)\n")
            out.write("position,word,mark,passed\n")
            for position, value in enumerate(bench.sweep[:SWEEP]):
                word, mark = value & 0xFFFF, value >> 17
                out.write(f"{position},{word},{mark},{int(word == GATE_WORD and bool(mark))}\n")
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
    assert int(dut.code.value) == CODE_RESET and int(dut.rx_rst.value) == 1 and int(dut.cal_en.value) == 0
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
async def test_code_load_retrains(dut):
    """A recalibrated code is loaded in DONE: the load holds the demux in reset and the read side with it, the gate
    is trained again, and CHECK reads with no slipped word."""
    bench = Bench(dut, tt_curve(), noise=0.2e-3, seed=13)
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
    """Each later state runs into its own time-out and cause: no idle window, no TX_CLK, a training slower than
    ALIGN's time-out (300 clocks, under the sweep's 384), no PRBS7."""
    limits = {"HOLD": ("TIMEOUT_HOLD", 300), "LOAD": ("TIMEOUT_LOAD", 256), "ALIGN": ("TIMEOUT_ALIGN", 300),
              "CHECK": ("TIMEOUT_CHECK", 600)}
    source = {"CHECK": "training"}.get(stuck, "sequencer")
    bench = Bench(dut, tt_curve(), seed=37, source=source, tx=stuck != "LOAD")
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
    bench = Bench(dut, tt_curve(), dram=False)
    await bench.start()
    assert await bench.read("CTRL") == 0x0001, "CTRL after reset"
    # the idle window closed, so that no load puts the requested mode into effect during the case
    await bench.write("CTRL", 0)
    expected = {"TIMEOUT_CAL": 2048, "TIMEOUT_HOLD": 0xFFFF, "TIMEOUT_LOAD": 256,
                "TIMEOUT_ALIGN": 1024, "TIMEOUT_CHECK": 4096, "RECAL_INTERVAL": 0, "CHECK_BITS": 1024, "ERRCNT": 0,
                "BITCNT": 0, "LEFTCNT": 0, "GATE_TRAIN": 0, "WORD": 0, "MODE": 0x0011, "TIMEOUT_PULL_DOWN": 2048,
                "BURST": 0x0801, "GATE": 0}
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



# ================================================================ read bursts and the gate's training

def training_time_ns(bench):
    """From the load of the held words to the edge on which training set GATE."""
    return (bench.gate_sets[-1][0] - bench.loads[-1].time) * 1e-6


async def gate_train(bench):
    """GATE_TRAIN: (first, last, trained, none)."""
    value = await bench.read("GATE_TRAIN")
    return value & 0x3F, (value >> 8) & 0x3F, (value >> 14) & 1, value >> 15


def trained_bursts(bench):
    """The bursts read at the trained gate: ALIGN's check and every later read of the last training."""
    after = bench.gate_sets[-1][0]
    return [burst for burst in bench.bursts if burst.command > after]


async def after_reads(bench, limit=400):
    """Until no read is in flight and the last burst has ended."""
    dut = bench.dut
    await clock_until(dut, lambda: not int(dut.read_commands.busy.value), limit, "no read in flight")
    if bench.bursts:
        await bench.wait_for(lambda: now() > bench.bursts[-1].end, limit, "the last burst's end")
    for _ in range(4):
        await FallingEdge(dut.clk)


async def controller_read(bench):
    """One read_command pulse from the controller; returns the edge that took it."""
    dut = bench.dut
    await FallingEdge(dut.clk)
    dut.read_command.value = 1
    await RisingEdge(dut.clk)
    taken = now()
    await FallingEdge(dut.clk)
    dut.read_command.value = 0
    return taken


async def bring_up(dut, seed, **options):
    bench = Bench(dut, tt_curve(), seed=seed, **options)
    await bench.start()
    state = await bench.finished(4000)
    assert state == DONE, f"ended in {STATE_NAMES[state]}, cause {(await bench.status())['cause']}"
    return bench


@cocotb.test()
async def test_demux_model(dut):
    """The bench's read path against the brief: a burst of L = 32 read with the gate opening at S + 1 UI and closing
    in the postamble: the receiver makes L/2 + 1 evaluate edges on each slicer clock, none on the released pins or at
    the gate's edges; after the preamble, bit b_i sits in slicer i mod 2, slot ((i div 2) + 1) mod 8, final 0.7 UI
    after its edge; slot 0 holds the preamble's 1s until b14 and b15; and the gate opening 1.5 UI late (on DQS_T
    high) makes an extra evaluate edge on CLK_E."""
    bench = Bench(dut, tt_curve(), dram=False, tx=False)
    rng = np.random.default_rng(5)
    bits = [int(bit) for bit in rng.integers(0, 2, 32)]
    start = now() + 10_000_000.0
    burst = Burst(0, start, bits)
    bench.bursts.append(burst)
    bench.reset = bench.reset_fixed = 0
    for time in burst.changes():
        bench.schedule(time, "pads")
    bench.schedule(start + 1.0 * UI_FS, "gate", 1)
    bench.schedule(start + 1.0 * UI_FS + 35 * UI_FS, "gate", 0)
    watched = {}

    async def watch(at, name):
        await Timer(round(at) - now(), "fs")
        watched[name] = (int(dut.e.value), int(dut.o.value))

    cocotb.start_soon(bench.receiver())
    # slot 0 between the preamble and b14; b0 and b1 (slot 1) just before and after final
    cocotb.start_soon(watch(start + 10 * UI_FS, "preamble"))
    cocotb.start_soon(watch(start + (4 + FINAL_UI - 0.05) * UI_FS, "b0 early"))
    cocotb.start_soon(watch(start + (5 + FINAL_UI + 0.05) * UI_FS, "b1 final"))
    await Timer(round(start + 45 * UI_FS) - now(), "fs")
    rises = sum(rising for _, rising in bench.edges)
    falls = sum(not rising for _, rising in bench.edges)
    assert rises == falls == 32 // 2 + 1, (rises, falls)
    assert bench.check_ring(burst), (bench.latches, bits[16:])
    e, o = watched["preamble"]
    assert e & 1 and o & 1, "slot 0 without the preamble's 1s"
    e, o = watched["b1 final"]
    assert (e >> 1) & 1 == bits[0] and (o >> 1) & 1 == bits[1]
    # after the burst the last CLK_E fall has opened E_1 to the even slicer's last decision, b30
    assert int(dut.e.value) >> 1 & 1 == bits[30] and int(dut.o.value) >> 1 & 1 == bits[17]

    # a late gate: opened on DQS_T high in the toggling cycle
    late = Bench(dut, tt_curve(), dram=False, tx=False)
    burst = Burst(0, start + 100 * UI_FS, bits[:16])
    late.bursts.append(burst)
    late.reset = late.reset_fixed = 0
    for time in burst.changes():
        late.schedule(time, "pads")
    late.schedule(burst.start + 2.5 * UI_FS, "gate", 1)
    late.schedule(burst.start + 21.5 * UI_FS, "gate", 0)
    cocotb.start_soon(late.receiver())
    await Timer(round(burst.start + 30 * UI_FS - now()), "fs")
    assert late.edges[0] == (burst.start + 2.5 * UI_FS, True), late.edges[:2]
    assert sum(rising for _, rising in late.edges) == 9


@cocotb.test()
async def test_gate_stream(dut):
    """The read side's stream in read mode after bring-up: ser_rst and ts low, td the gate inverted (low for stream
    positions [P, P + L + 3) of one controller read at GATE = P, td[0] first), rx_rst low from the period before the stream's
    first word until the period after the burst's last sample, and high otherwise."""
    bench = await bring_up(dut, seed=151)
    await after_reads(bench)
    position = await bench.read("GATE")
    await bench.write("BURST", 0x0802)
    first_slot = len(bench.stream)
    taken = await controller_read(bench)
    await after_reads(bench)
    # the words launched for this read: td's zeros (the gate, inverted) contiguous over L + 3 positions, ser_rst and
    # ts low throughout
    launched = [slot for slot in bench.stream[first_slot:] if slot.time > taken]
    bits = [1 - ((slot.data >> index) & 1) for slot in launched for index in range(8)]
    assert all(not slot.reset and not slot.strobe for slot in launched)
    ones = [index for index, bit in enumerate(bits) if bit]
    assert ones and ones == list(range(ones[0], ones[0] + 32 + 3)), f"td zeros at {ones[:3]}..{ones[-3:]}"
    opened, closed = bench.gate_windows()[-1]
    length = (closed - opened) / UI_FS
    assert abs(length - (32 + 3)) < 1e-6, f"the gate was open {length:.3f} UI"
    assert int(dut.ser_rst.value) == 0 and int(dut.ts.value) == 0 and int(dut.rx_rst.value) == 1
    falls = [time for time, level in bench.resets if not level and time > taken]
    rises = [time for time, level in bench.resets if level and time > taken]
    assert len(falls) == 1 and len(rises) == 1, (falls, rises)
    # the fall on the edge before the stream's first word: LATENCY + P UI and d after that word's edge
    lead = (8 + LATENCY + position) * UI_FS + RESIDUAL_FS
    assert abs(opened - falls[0] - lead) < 2, (opened - falls[0]) / UI_FS
    burst = bench.bursts[-1]
    assert bench.check_burst_timing([burst]) > 0
    assert bench.check_ring(burst)
    bench.check_clean()
    log_figure("gate stream", f"GATE {position} UI, gate open {length:.0f} UI for L = 32; rx_rst low "
               f"{(opened - falls[0]) / UI_FS:.1f} UI before the opening to {(rises[0] - closed) / UI_FS:.1f} UI "
               "after the closing")


@cocotb.test()
@cocotb.parametrize(step=list(range(9)))
async def test_round_trip_spread(dut, step):
    """The round trip spread over a whole clk period in 9 steps of 151 ps (1,208 ps, 14.5 UI, at fractions of a
    UI that differ), at TX_CLK phases that differ: the training sets GATE, the gate of every burst at GATE opens
    in the static cycle and closes in the postamble, and CHECK counts its PRBS7 bursts with no error. The margin
    printed is the smallest distance of an opening or a closing from its static phase's ends, in the model."""
    round_trip = ROUND_TRIP_FS + 151_000 * step
    bench = await bring_up(dut, seed=160 + step, round_trip=round_trip, tx_phases=(100_000 + 47_000 * step,))
    await after_reads(bench)
    first, last, trained, none = await gate_train(bench)
    assert trained and not none and last >= first
    assert await bench.read("ERRCNT") == 0 and await bench.read("BITCNT") == 1024
    assert (await bench.status())["fifo_error"] == 0
    gate = await bench.read("GATE")
    assert gate == (first + last) // 2
    smallest = bench.check_burst_timing(trained_bursts(bench))
    time_ns = training_time_ns(bench)
    assert time_ns <= 1000.0
    bench.check_words()
    bench.check_clean()
    log_figure(f"round trip {round_trip * 1e-3:.0f} ps", f"passing {first} to {last}, GATE {gate} UI, margin "
               f"{smallest:.2f} UI, trained {time_ns:.1f} ns after the load, 0 errors in 1024 bits")


@cocotb.test()
async def test_no_burst(dut):
    """No DRAM answers: every position of the sweep fails, and ALIGN ends in FAIL with the gate's own cause."""
    bench = Bench(dut, tt_curve(), seed=171, dram=False)
    await bench.start()
    assert await bench.finished(4000) == FAIL
    status = await bench.status()
    assert status["cause"] == GATE_NONE, status
    first, last, trained, none = await gate_train(bench)
    assert none and not trained
    assert not bench.gate_sets and int(dut.rx_rst.value) == 1
    bench.check_clean()
    log_figure("no burst", f"FAIL cause {status['cause']} after "
               f"{clocks(bench.entered(FAIL)[0] - bench.entered(ALIGN)[0]):.0f} clocks in ALIGN")


@cocotb.test()
async def test_long_postamble(dut):
    """A DRAM with the 1.5-cycle postamble and BURST's LONG set: the gate stays open L + 5 UI and closes in the
    postamble's last static phase; training, CHECK and two controller reads of 4 words read every bit."""
    bench = await bring_up(dut, seed=173, long=True)
    assert await bench.read("ERRCNT") == 0
    await after_reads(bench)
    await bench.write("BURST", 0x4804)
    returned = len(bench.sent)
    for _ in range(2):
        await controller_read(bench)
        for _ in range(12):
            await FallingEdge(dut.clk)
    await after_reads(bench)
    done_words = [value for state, value in bench.words if state == DONE]
    assert done_words[-8:] == bench.sent[returned:], "the controller's reads lost a word"
    opened, closed = bench.gate_windows()[-1]
    assert abs((closed - opened) / UI_FS - (64 + 5)) < 1e-6
    smallest = bench.check_burst_timing(trained_bursts(bench))
    bench.check_words()
    bench.check_clean()
    log_figure("1.5-cycle postamble", f"GATE {await bench.read('GATE')} UI, margin {smallest:.2f} UI, 0 errors")


@cocotb.test()
async def test_controller_reads(dut):
    """After DONE, two controller reads of 8 words each, 15 clocks apart: each burst's 128 bits arrive in order, the
    second read at the first's gate with no training between them."""
    bench = await bring_up(dut, seed=179)
    await after_reads(bench)
    gate = await bench.read("GATE")
    await bench.write("BURST", 0x0808)
    returned = len(bench.sent)
    taken = [await controller_read(bench)]
    for _ in range(13):
        await FallingEdge(dut.clk)
    taken.append(await controller_read(bench))
    await after_reads(bench)
    assert clocks(taken[1] - taken[0]) == 15
    done_words = [value for state, value in bench.words if state == DONE]
    assert done_words[-16:] == bench.sent[returned:], "a word of the controller's reads is missing or out of order"
    assert await bench.read("GATE") == gate and len(bench.gate_sets) == 1
    bursts = bench.bursts[-2:]
    smallest = bench.check_burst_timing(bursts)
    assert bench.check_ring(bursts[-1])
    assert (await bench.status())["fifo_error"] == 0
    bench.check_clean()
    log_figure("controller reads", f"2 bursts of 128 bits in order at GATE {gate} UI, margin {smallest:.2f} UI")


@cocotb.test()
async def test_gate_on_another_read(dut):
    """A coarse delay 8 clocks too long, one training read's spacing: each gate of the sweep meets the next read's
    burst, so the sweep passes, but the check's first read, with no read before it, finds no burst at the trained
    gate (its second would pass on the first's burst), and ALIGN ends in FAIL with the check's own cause."""
    bench = Bench(dut, tt_curve(), seed=181, delay=16)
    await bench.start()
    assert await bench.finished(4000) == FAIL
    status = await bench.status()
    assert status["cause"] == GATE_CHECK, status
    first, last, trained, none = await gate_train(bench)
    assert trained and not none and last - first == 3
    bench.check_clean()
    log_figure("gate on another read's burst", f"sweep passing {first} to {last}, FAIL cause {status['cause']}")


@cocotb.test()
async def test_gate_registers(dut):
    """BURST, GATE and GATE_TRAIN after reset; BURST and GATE written and read back, their unused bits dropped."""
    bench = Bench(dut, tt_curve(), dram=False, tx=False)
    await bench.start()
    await bench.write("CTRL", 0)
    assert await bench.read("BURST") == 0x0801
    assert await bench.read("GATE") == 0
    assert await bench.read("GATE_TRAIN") == 0
    for name, written, read in (("BURST", 0xFFFF, 0x7F0F), ("BURST", 0x4A03, 0x4A03), ("GATE", 0xFFFF, 0x003F),
                                ("GATE", 0x0015, 0x0015)):
        await bench.write(name, written)
        assert await bench.read(name) == read, f"{name} {written:#06x} read {await bench.read(name):#06x}"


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




async def change_mode(bench, value, pins):
    """Writes MODE and waits for the pins (odt_en, drive_en, ctle_en, odt_code)."""
    await bench.write("MODE", value)
    await bench.wait_for(lambda: bench.pins() == pins, 20, f"pins {pins} after MODE {value:#x}")
    mode = await bench.mode()
    assert not mode["pending"] and mode["active"] == value & 3 and mode["hundred"] == value >> 2, mode




@cocotb.test()
async def test_read_write_read(dut):
    """Two controller reads in DONE, write mode for 300 clocks (a read command then sends no read to the DRAM and
    the read side holds rx_rst high), and read mode again with four controller reads, at the gate trained at
    bring-up: every word after bring-up arrives in order."""
    bench = await bring_up(dut, seed=83)
    await after_reads(bench)
    await bench.write("BURST", 0x0802)
    word = bench.loads[0].word
    returned = len(bench.sent)
    for _ in range(2):
        await controller_read(bench)
        for _ in range(10):
            await FallingEdge(dut.clk)
    await after_reads(bench)

    await change_mode(bench, WRITE, (0, 1, 0, word))
    bursts = len(bench.bursts)
    await controller_read(bench)
    for _ in range(300):
        await FallingEdge(dut.clk)
        assert int(dut.rx_rst.value) == 1, "the demux left reset in write mode"
    assert len(bench.bursts) == bursts, "a read went to the DRAM in write mode"

    await change_mode(bench, READ, (1, 0, 1, word))
    for _ in range(4):
        await controller_read(bench)
        for _ in range(10):
            await FallingEdge(dut.clk)
    await after_reads(bench)
    status = await bench.status()
    assert bench.state == DONE and status["fifo_error"] == 0, status
    done_words = [value for state, value in bench.words if state == DONE]
    assert done_words[-12:] == bench.sent[returned:], "a word of the reads before or after write mode is missing"
    bench.check_burst_timing(bench.bursts[-6:])
    bench.check_words()
    bench.check_clean()
    log_figure("read, write, read", f"12 words in order around 300 clocks of write mode at GATE "
               f"{await bench.read('GATE')} UI")


@cocotb.test()
async def test_mode_change_waits_for_read(dut):
    """A write request with a read in flight waits for the read side to finish the burst: the edge after that stops
    the gate stream, and the change takes effect 5 clocks later, with the serializer parked; then the 100 ohm setting (read at E >> 1, write at E), off, and read at E: TX_CLK stops in
    off and restarts at a phase that nobody controls, so a RECAL trains the gate again before a clean read."""
    bench = await bring_up(dut, seed=89)
    word = bench.loads[0].word
    await after_reads(bench)
    await bench.write("BURST", 0x0808)
    await controller_read(bench)
    for _ in range(3):
        await FallingEdge(dut.clk)
    await bench.write("MODE", WRITE)
    mode = await bench.mode()
    assert mode["pending"] and mode["active"] == READ and mode["requested"] == WRITE, mode
    assert int(dut.read_commands.busy.value) and bench.pins() == (1, 0, 1, word), "changed with a read in flight"
    ended = []

    async def busy_end():
        await FallingEdge(dut.read_commands.busy)
        ended.append(now())

    cocotb.start_soon(busy_end())
    await bench.wait_for(lambda: bench.pins() == (0, 1, 0, word), 80, "write mode")
    waited = clocks(bench.mode_changes[-1][0] - ended[0])
    # 1 clock to stop the stream, then PARK_CLOCKS (4) and one for the serializer's reset through two registers
    assert waited == 6, f"write mode {waited} clocks after the read finished"
    done_words = [value for state, value in bench.words if state == DONE]
    assert done_words[-8:] == bench.sent[-8:], "the read was cut"

    await change_mode(bench, READ | HUNDRED, (1, 0, 1, word >> 1))
    await change_mode(bench, WRITE | HUNDRED, (0, 1, 0, word))
    await change_mode(bench, OFF, (0, 0, 0, word))
    await change_mode(bench, READ, (1, 0, 1, word))
    await bench.write("CTRL", IDLE | RECAL)
    await bench.wait_for(lambda: len(bench.entered(DONE)) == 2, 4000, "DONE after RECAL")
    assert len(bench.gate_sets) == 2
    await after_reads(bench)
    returned = len(bench.sent)
    await controller_read(bench)
    await after_reads(bench)
    assert (await bench.status())["fifo_error"] == 0
    done_words = [value for state, value in bench.words if state == DONE]
    assert done_words[-8:] == bench.sent[returned:]
    bench.check_clean()
    log_figure("mode change with a read in flight", f"waited for the read, effect {waited:.0f} clocks after it "
               f"finished; 100 ohm setting odt_code {word >> 1} for E {word}")


# ================================================================ write bursts

async def write_mode(dut, seed, tx_phases=(100_000,)):
    """Bring-up to DONE, the last read ended, then write mode with the transmit side ready."""
    bench = Bench(dut, tt_curve(), seed=seed, tx_phases=tx_phases)
    await bench.start()
    assert await bench.finished(4000) == DONE, f"ended in {STATE_NAMES[bench.state]}"
    await after_reads(bench)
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
    return (burst.first - command) / TX_FS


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
    assert sent[0].first - sent[0].start == (LEAD + 1) * TX_FS, "the data do not follow the lead-in and preamble"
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
    """Write commands refused and flagged: in read mode (TX_CLK running, the serializer carrying the gate stream),
    with WORDS 0, and during a burst; none starts a burst, and CLEAR clears the flag."""
    bench = Bench(dut, tt_curve(), seed=127)
    await bench.start()
    assert await bench.finished(4000) == DONE
    await after_reads(bench)
    await bench.write_command()
    for _ in range(40):
        await FallingEdge(dut.clk)
    status = await bench.write_status()
    assert status["refused"] == 1 and status["busy"] == 0 and status["bursts"] == 0, status
    assert all(slot.reset for slot in bench.slots), "a write burst left in read mode"
    assert int(dut.ser_rst.value) == 0 and int(dut.ts.value) == 0 and int(dut.tck_en.value) == 1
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
    assert int(dut.tck_en.value) == 1
    await controller_read(bench)
    await after_reads(bench)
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
    phases = [start % TX_FS for start in bench.tx_starts]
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
    burst cuts it: the pins go to read mode at once, and the transmit side goes over to the gate stream."""
    bench = await write_mode(dut, seed=139)
    await bench.write("WRITE", 120)
    await bench.write_command()
    await bench.write("CTRL", IDLE | RECAL)
    await bench.wait_for(lambda: len(bench.loads) == 2, 1000, "the load after RECAL")
    sent = bench.written((1, 1))
    assert len(sent) == 1 and sent[0].bits() == prbs_bits(0, 1920)
    assert bench.loads[1].time > bench.busy_falls[-1], "loaded during the write burst"
    assert bench.pins()[:3] == (1, 0, 1) and int(dut.tck_en.value) == 1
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
    assert bench.pins()[:3] == (1, 0, 1) and int(dut.tck_en.value) == 1
    # the read side's stream takes the serializer within two TX_CLK periods: ser_rst low, ts low, the gate closed
    # (td high: the stream is the gate inverted)
    await FallingEdge(dut.clk)
    assert int(dut.ser_rst.value) == 0 and int(dut.ts.value) == 0 and int(dut.td.value) == 0xFF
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
    bench = Bench(dut, tt_curve(), dram=False)
    await bench.start()
    await bench.write("CTRL", 0)
    assert await bench.read("WRITE") == 0x0001
    assert await bench.read("WRITE_STROBE") == 0x0101
    # tck_en high: TX_CLK runs in read mode
    assert await bench.read("WRITE_STATUS") == 0x0010
    for name, written, read in (("WRITE", 0xFFFF, 0x03FF), ("WRITE", 0x02A5, 0x02A5), ("WRITE_STROBE", 0xFFFF, 0x0F0F),
                                ("WRITE_STROBE", 0x0A03, 0x0A03)):
        await bench.write(name, written)
        assert await bench.read(name) == read, f"{name} {written:#06x} read {await bench.read(name):#06x}"
    await bench.write("CTRL", WRITE_START)
    assert await bench.read("CTRL") == 0
    assert await bench.read("WRITE_STATUS") == 0x0014
    # read mode: the serializer carries the gate stream, closed (td high, the gate inverted)
    assert int(dut.ser_rst.value) == 0 and int(dut.ts.value) == 0 and int(dut.td.value) == 0xFF


@cocotb.test()
async def test_write_reader(dut):
    """The bench's reader of the launched periods on made-up periods: a burst of one lead-in period, one preamble
    period, the word 0xED14 and one postamble period gives that word and its bits from bit 0; ts low inside a burst,
    a missing lead-in, ts high or td not parked in the lead-in, a stopped TX_CLK and a postamble that is not parked
    are each a violation; a burst still going is left out."""
    def slots(rows):
        return [Slot(index * TX_FS, *row) for index, row in enumerate(rows)]

    parked = (1, 0, PARK)
    bench = Bench(dut, tt_curve(), dram=False)
    lead = (0, 0, PARK)
    bench.slots = slots([parked, lead, (0, 1, PARK), (0, 1, 0x14), (0, 1, 0xED), (0, 1, PARK), parked, lead,
                         (0, 1, PARK), (0, 1, 0x22)])
    sent = bench.written((1, 1))
    assert len(sent) == 1 and sent[0].words() == [0xED14] and sent[0].index == 1
    assert sent[0].start == TX_FS and sent[0].first == 3 * TX_FS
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
    bench.slots[4] = Slot(bench.slots[4].time + TX_FS, *dataclasses.astuple(bench.slots[4])[1:])
    bench.written((1, 1))
    assert any("stopped" in violation for violation in bench.violations), bench.violations


# ================================================================ the turnaround between write and read mode

def last_bit_out(bench, before):
    """When the last write period launched before `before` has left the serializer's output: its bit 7 ends
    LATENCY + 8 UI and d after its TX_CLK edge, on the bench's serializer path."""
    last = max(slot.time for slot in bench.slots if not slot.reset and slot.time < before)
    return last + (bench.latency + 8) * UI_FS + bench.residual


async def reads_open(bench, limit=20):
    """Until read commands are taken (read mode, the gate stream running as the clk side sees it)."""
    dut = bench.dut
    await clock_until(dut, lambda: int(dut.pins.reads_open.value), limit, "reads open")


async def read_at_once(bench, words):
    """The controller's read on the first edge that takes it after a change to read mode; returns the edge that
    took it and its words."""
    dut = bench.dut
    await reads_open(bench)
    returned = len(bench.sent)
    dut.read_command.value = 1
    await RisingEdge(dut.clk)
    taken = now()
    await FallingEdge(dut.clk)
    dut.read_command.value = 0
    # the read in the coarse delay's shift register from the next edge on
    await FallingEdge(dut.clk)
    await after_reads(bench)
    assert len(bench.sent) == returned + words, "the read went to no DRAM"
    return taken, bench.sent[returned:]


def done_words(bench):
    return [value for state, value in bench.words if state == DONE]


def turnaround_checks(bench):
    """Each change from write to read: odt_en rose at least 16 UI after the write's last bit left the serializer;
    returns the smallest distance (UI)."""
    found = []
    for before, edge in zip(bench.pin_edges, bench.pin_edges[1:]):
        if before.drive_en and edge.odt_en:
            found.append((edge.time - last_bit_out(bench, edge.time)) / UI_FS)
    assert found and min(found) >= 16, f"odt_en {found} UI after the write's last bit"
    return min(found)


@cocotb.test()
async def test_turnaround_write_read_write_read(dut):
    """After bring-up, write mode: a write burst of 5 PRBS7 words, read mode and a read of 4 words on the first edge
    that takes it, write mode and 5 words more, read mode and 4 words: the written bits are the PRBS7 on from its
    start, as the bench takes them from td, the read words those the DRAM sent, each burst's gate in its static
    phases at the GATE of bring-up's training, with no training since; every mode change on an edge with ser_rst
    high and GATE_T low, odt_en at least 16 UI after the write's last bit left the serializer."""
    bench = await write_mode(dut, seed=191)
    word = bench.loads[0].word
    gate = await bench.read("GATE")
    await bench.write("BURST", 0x0804)
    read_words, taken, opened = [], [], []
    for turn in range(2):
        await write_burst(bench, 5)
        asked = now()
        await change_mode(bench, READ, (1, 0, 1, word))
        opened.append(clocks(bench.pin_edges[-1].time - asked))
        command, words = await read_at_once(bench, 4)
        taken.append(clocks(command - bench.pin_edges[-1].time))
        read_words.append(words)
        assert done_words(bench)[-4:] == words, f"read {turn}: {[hex(value) for value in done_words(bench)[-4:]]}"
        if turn == 0:
            asked = now()
            await change_mode(bench, WRITE, (0, 1, 0, word))
            parked = clocks(bench.pin_edges[-1].time - asked)
            await bench.wait_ready()
    sent = bench.written((1, 1))
    assert len(sent) == 2 and sent[0].bits() + sent[1].bits() == prbs_bits(0, 160), "the written bits"
    assert all(len(words) == 4 for words in read_words)
    assert await bench.read("GATE") == gate and len(bench.gate_sets) == 1, "trained again"
    bursts = bench.bursts[-2:]
    smallest = bench.check_burst_timing(bursts)
    assert smallest > 0 and all(bench.check_ring(burst) for burst in bursts[-1:])
    assert (await bench.status())["fifo_error"] == 0
    changes = [(edge.odt_en, edge.drive_en) for edge in bench.pin_edges]
    assert changes == [(0, 1), (1, 0), (0, 1), (1, 0)], changes
    distance = turnaround_checks(bench)
    bench.check_clean()
    log_figure("write, read, write, read", f"160 written bits in order, 128 read bits in order at GATE {gate} UI "
               f"(margin {smallest:.2f} UI); read mode {opened[0]:.0f} clocks after MODE, the first read taken "
               f"{taken[0]:.0f} and {taken[1]:.0f} clocks after odt_en rose; write mode {parked:.0f} clocks after "
               f"MODE; odt_en at least {distance:.1f} UI after the write's last bit left the serializer")


@cocotb.test()
async def test_turnaround_waits_for_write_burst(dut):
    """Read mode asked for 10 clocks into a 30-word write burst: MODE reads it pending and the pins stay in write
    mode to the burst's end, which leaves whole; odt_en then rises with ser_rst high and GATE_T low, at least 16 UI
    after the burst's last bit left the serializer, and a read on the first edge that takes it reads its words."""
    bench = await write_mode(dut, seed=193)
    word = bench.loads[0].word
    await bench.write("BURST", 0x0804)
    await bench.write("WRITE", 30)
    await bench.write_command()
    for _ in range(10):
        await FallingEdge(dut.clk)
    await bench.write("MODE", READ)
    mode = await bench.mode()
    assert mode["pending"] and mode["active"] == WRITE and int(dut.writer.busy.value), mode
    await bench.wait_for(lambda: bench.pins() == (1, 0, 1, word), 200, "read mode")
    rise = bench.pin_edges[-1].time
    sent = bench.written((1, 1))
    assert len(sent) == 1 and sent[0].bits() == prbs_bits(0, 480), "the burst was cut"
    assert rise > bench.busy_falls[-1], "read mode before BUSY fell"
    distance = turnaround_checks(bench)
    parked = min(slot.time for slot in bench.slots if slot.reset and slot.time > sent[0].first)
    _, words = await read_at_once(bench, 4)
    assert done_words(bench)[-4:] == words
    assert bench.check_burst_timing(bench.bursts[-1:]) > 0
    bench.check_clean()
    log_figure("mode change during a write burst", f"odt_en {(rise - parked) / UI_FS:.1f} UI after ser_rst rose, "
               f"{distance:.1f} UI after the last bit left the serializer; 480 bits whole, 64 read after")


@cocotb.test()
async def test_turnaround_waits_for_read_burst(dut):
    """Write mode asked for 3 clocks after a controller read of 8 words: MODE reads it pending and the pins stay in
    read mode until the read side has finished the burst; the gate stream then stops (ser_rst high, td parked) and
    drive_en rises only after the clk side has seen that through its two registers, with GATE_T low; the read's
    words arrive whole and in order, and a write burst after it carries the PRBS7 from its start."""
    bench = await bring_up(dut, seed=197)
    word = bench.loads[0].word
    await after_reads(bench)
    await bench.write("BURST", 0x0808)
    returned = len(bench.sent)
    await controller_read(bench)
    for _ in range(3):
        await FallingEdge(dut.clk)
    await bench.write("MODE", WRITE)
    mode = await bench.mode()
    assert mode["pending"] and mode["active"] == READ and int(dut.read_commands.busy.value), mode
    ended = []

    async def busy_end():
        await FallingEdge(dut.read_commands.busy)
        ended.append(now())

    cocotb.start_soon(busy_end())
    await bench.wait_for(lambda: bench.pins() == (0, 1, 0, word), 80, "write mode")
    rise = bench.pin_edges[-1].time
    assert done_words(bench)[-8:] == bench.sent[returned:], "the read was cut or out of order"
    parked = min(slot.time for slot in bench.slots if slot.reset and slot.time > ended[0])
    assert rise - parked >= 2 * CLOCK_FS, f"drive_en {(rise - parked) / CLOCK_FS:.2f} clocks after ser_rst rose"
    assert all(slot.data == PARK and not slot.strobe for slot in bench.slots if parked <= slot.time <= rise)
    await bench.wait_ready()
    await write_burst(bench, 5)
    sent = bench.written((1, 1))
    assert len(sent) == 1 and sent[0].bits() == prbs_bits(0, 80)
    bench.check_clean()
    log_figure("mode change during a read burst", f"write mode {clocks(rise - ended[0]):.0f} clocks after the read "
               f"finished, {(rise - parked) / CLOCK_FS:.2f} clocks after ser_rst rose; 128 bits read whole, 80 "
               "written after")


@cocotb.test()
async def test_read_refused_before_stream(dut):
    """A controller read on the first edge after the change to read mode, before the gate stream runs, is refused:
    no read goes to the DRAM and MODE's READ REFUSED is set, STREAM WAIT high meanwhile; a read once reads are open
    reads its words at GATE; a read in write mode is refused too, and CLEAR clears the flag."""
    bench = await write_mode(dut, seed=199)
    word = bench.loads[0].word
    await bench.write("BURST", 0x0804)
    assert (await bench.mode())["read_refused"] == 0
    bursts = len(bench.bursts)
    await controller_read(bench)
    assert (await bench.mode())["read_refused"] == 1, "a read in write mode not flagged"
    await bench.write("CTRL", IDLE | CLEAR)
    assert (await bench.mode())["read_refused"] == 0
    await bench.write("MODE", READ)
    await bench.wait_for(lambda: bench.pins() == (1, 0, 1, word), 20, "read mode")
    assert int(dut.odt_en.value) and not int(dut.pins.reads_open.value)
    # on the first edge after the change
    dut.read_command.value = 1
    await RisingEdge(dut.clk)
    taken = now()
    await FallingEdge(dut.clk)
    dut.read_command.value = 0
    assert clocks(taken - bench.pin_edges[-1].time) == 1
    mode = await bench.mode()
    assert mode["read_refused"] == 1 and mode["stream_wait"] == 1 and not mode["pending"], mode
    await reads_open(bench)
    assert (await bench.mode())["stream_wait"] == 0
    assert len(bench.bursts) == bursts, "a refused read went to the DRAM"
    _, words = await read_at_once(bench, 4)
    assert done_words(bench)[-4:] == words
    await bench.write("CTRL", IDLE | CLEAR)
    assert (await bench.mode())["read_refused"] == 0
    bench.check_clean()
    log_figure("read before the gate stream", "refused and flagged one clock after odt_en rose; taken once reads "
               "opened")


@cocotb.test()
async def test_mode_write_on_a_read_edge(dut):
    """MODE write lands on the same clk edge as a controller read: the read goes to the DRAM, and the change waits for
    it as for any read in flight, though the coarse delay's shift register holds it only from the next edge; the
    read's words arrive whole, and write mode follows."""
    bench = await bring_up(dut, seed=211)
    word = bench.loads[0].word
    await after_reads(bench)
    await bench.write("BURST", 0x0804)
    returned = len(bench.sent)
    await FallingEdge(dut.clk)
    dut.reg_addr.value = REGISTERS["MODE"]
    dut.reg_wdata.value = WRITE
    dut.reg_we.value = 1
    dut.read_command.value = 1
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0
    dut.read_command.value = 0
    await bench.wait_for(lambda: bench.pins() == (0, 1, 0, word), 200, "write mode")
    assert len(bench.sent) == returned + 4, "the read went to no DRAM"
    assert done_words(bench)[-4:] == bench.sent[returned:], "the read was cut by the mode change"
    bench.check_clean()
