"""The calibration comparator's block at the corner (its systematic offset and noise, which the held code
carries), and the mismatched copies and parallel flip search that the offset bench shares with it.

Mismatch. Each instance gets its own copy of a block and its children, every device with its threshold offset,
the BSIM-CMG instance parameter delvtrand: normal with sigma = 15 mV / sqrt(nfin) (SIGMA_ONE_FIN) from numpy's
generator seeded with the seed number, device by device in netlist order, or planted by device path.

Flip search. Every instance is one copy in a single deck, each with its own input; the input at which each
instance's decision flips is bisected, all instances at once, one run a step (benches/offset_KIND_step.sp).

cal_cmp. SEL low, IN through 100 ohm (RCAL 200 ohm in parallel with the replica at balance) and its switch, PD
through 100 ohm to VSS, EN high through 1 kohm, CLK through its own clock driver; a decision is OUT less its
complement at 200 ps. The offset is V_IN - VDD/2 at the flip, so the reference divider's and the switches' own
errors are in it. The pull-down loop sees the same offset through PD, whose switch matches IN's, and the offset
cancels in its word to first order.
"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from . import spice
from .corner import ROOT, BenchError
from .eye import crossings
from .spice import instance_cell, subcircuits

SIGMA_ONE_FIN = 0.015          # V, threshold sigma of one fin; sigma = SIGMA_ONE_FIN / sqrt(nfin)
SEEDS = tuple(range(1, 41))
REPLICA_NODE_OHM = 100.0       # RCAL 200 ohm in parallel with the replica at balance
ENABLE_OHM = 1000.0            # the logic's enable driver, one for each instance, as the lane drives its enables
OUT_LOAD = 1e-15               # a flip-flop input of the logic on OUT, or the demux on Q and QB
CAL_BRACKET = 0.025            # V at the comparator input: beyond 15 sigma
CAL_RESOLUTION = 0.2e-3        # 0.06 mV rms of quantisation
CLOCK_AT = 5e-12               # the bench clock source starts to rise
STOP = {"ctle": 100e-12, "cal_cmp": 200e-12}   # decisions are read here, once the latches have settled
DECIDED = 0.3                  # of VDD: a latch this far apart at the stop has committed, and regenerates on
# the bench's constants as the fixture's defaults hold them (benches/offset_cal_cmp.sp)
CAL_FIXTURE = {"replica_node_ohm": REPLICA_NODE_OHM, "enable_ohm": ENABLE_OHM, "out_load": OUT_LOAD}
LEVELS = ["spice/slicer.spice"]

NODE_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
INSTANCE_NODE = re.compile(r"^(.*?)_0(\..*|)$")
DEVICE = re.compile(r"^(N\S*)\s(.*\bnfin\s*=\s*)(\S+)(.*)$", re.I)


# ---------------------------------------------------------------- mismatch

def fin_count(text, where):
    try:
        value = float(text.strip("'{}"))
    except ValueError:
        raise BenchError(f"{where}: nfin={text} is not a number, so its mismatch sigma is unknown") from None
    if not value >= 1:
        raise BenchError(f"{where}: nfin={text}")
    return value


@dataclasses.dataclass
class Copy:
    """One instance's own copy of a block and its children, each device with its threshold offset."""
    name: str
    text: str
    shifts: dict  # device path -> (nfin, delvtrand)


def mismatched_copy(cells, top, suffix, draw):
    """Renamed copies of cell top and every cell below it, suffix appended to each name; draw(path, nfin) gives
    each device's delvtrand in V. Paths read as in the netlist: xlatch.Ninput_p."""
    texts, shifts, copied = [], {}, set()

    def copy(name, path):
        if name not in cells:
            raise BenchError(f"no .subckt {name} in the bench's netlist and levels")
        if name in copied:
            raise BenchError(f"{top} holds {name} twice: one copy a cell can't carry two instances' mismatch")
        copied.add(name)
        lines = []
        for line in cells[name]:
            words = line.split()
            first = words[0]
            if first.lower() == ".subckt":
                lines.append(" ".join([first, f"{words[1]}_{suffix}", *words[2:]]))
            elif first[0] in "Nn":
                found = DEVICE.match(line.strip())
                if not found:
                    raise BenchError(f"{name}: a device with no nfin: {line.strip()}")
                device = path + found[1]
                nfin = fin_count(found[3], device)
                shift = float(draw(device, nfin))
                shifts[device] = (nfin, shift)
                lines.append(f"{line.rstrip()} delvtrand={shift:.6e}")
            elif first[0] in "Xx":
                child = instance_cell(line)
                copy(child, f"{path}{first}.")
                lines.append(re.sub(rf"(?i)(\s){re.escape(child)}(\s|$)", rf"\g<1>{child}_{suffix}\2", line, count=1))
            else:
                lines.append(line)
        texts.append("\n".join(lines))

    copy(top.lower(), "")
    return Copy(f"{top}_{suffix}", "\n".join(texts) + "\n", shifts)


def seeded_draw(seed, sigma_one_fin=SIGMA_ONE_FIN):
    """delvtrand of each device in turn: normal, sigma_one_fin / sqrt(nfin), from a generator seeded by seed."""
    generator = np.random.default_rng(seed)
    return lambda device, nfin: generator.normal(0.0, sigma_one_fin / np.sqrt(nfin))


def planted_draw(planted):
    """No mismatch but the offsets planted by device path (for the known-answer tests)."""
    return lambda device, nfin: planted.get(device, 0.0)


def block_cells(corner):
    text = corner.netlist.read_text() + "\n" + "\n".join((ROOT / level).read_text() for level in LEVELS)
    return subcircuits(text)


# ---------------------------------------------------------------- parallel flip search

def bisect(decide, count, bracket, resolution):
    """The input of each of count instances at which its decision turns from False (below) to True (above).

    decide(values) -> one bool an instance; all instances run together, one call a step. Each starts at
    [-bracket, +bracket]. An instance whose search never met one of the two answers has that end of its
    bracket checked by one more call; a flip outside the bracket fails the bench. Returns the middle of each
    last bracket."""
    low, high = np.full(count, -bracket), np.full(count, bracket)
    saw_low, saw_high = np.zeros(count, bool), np.zeros(count, bool)

    def step(values):
        above = np.asarray(decide(values), bool)
        if above.shape != (count,):
            raise BenchError(f"a search step gave {above.shape} decisions, not {count}")
        return above

    while np.max(high - low) > resolution:
        middle = 0.5 * (low + high)
        above = step(middle)
        high, low = np.where(above, middle, high), np.where(above, low, middle)
        saw_high |= above
        saw_low |= ~above
    if not (saw_low.all() and saw_high.all()):
        # only the unconfirmed end matters; an instance that saw both answers is checked at its own middle
        values = np.where(~saw_high, bracket, np.where(~saw_low, -bracket, 0.5 * (low + high)))
        above = step(values)
        if (bad := np.flatnonzero((~saw_high & ~above) | (~saw_low & above))).size:
            raise BenchError(f"instance {int(bad[0])} does not flip within +-{bracket * 1e3:g} mV")
    return 0.5 * (low + high)


def decisions(values, vdd, count, what):
    """True where Q - QB (or OUT - its complement) is high, False where low, from the lines decision_K and
    complement_K; a latch left less than DECIDED x VDD apart fails the bench."""
    out = []
    for k in range(count):
        if f"decision_{k}" not in values or f"complement_{k}" not in values:
            raise BenchError(f"{what}: the run printed no decision_{k} or complement_{k}")
        difference = values[f"decision_{k}"] - values[f"complement_{k}"]
        if abs(difference) < DECIDED * vdd:
            raise BenchError(f"{what}: instance {k} has not decided ({difference:.3g} V apart)")
        out.append(difference > 0)
    return np.array(out)


def nodesets(pairs, vdd):
    """The precharged state as a starting point for the operating point, each node at a fraction of VDD: with
    it Newton needs a few iterations, without it hundreds (the latches have no clean DC solution)."""
    words = [f"v({node})={share * vdd:.4f}" for node, share in pairs]
    return "".join(".nodeset " + " ".join(words[start:start + 8]) + "\n" for start in range(0, len(words), 8))


def precharged(outputs, inner):
    """Nodes of a StrongARM precharged by CLK low, as fractions of VDD: its outputs (named at the level that
    holds them) and its inner nodes."""
    return [(f"{outputs}.{node}", 1) for node in ("sb", "rb")] + [(f"{inner}.{node}", 1) for node in ("drain_p", "drain_n")]


class Search:
    """One run a step of benches/offset_KIND_step.sp: every instance with its own input; each decision read at the
    end of a short transient. The instances (their copies of the blocks, fixtures, measures and starting point)
    are each run's stimulus; the inputs are the deck's parameters input_k. Runs are named NAME_start, NAME_0,
    NAME_1 and so on, NAME the kind unless given."""

    def __init__(self, corner, folder, kind, cells, body, outputs, nodeset, constants, name=None):
        """cells and body: {instance count: deck text} for all instances and for instance 0 alone; constants: the
        bench's values of the fixture's parameters, which the deck's defaults must read as."""
        self.corner, self.folder, self.kind, self.name = corner, folder, kind, name or kind
        self.cells, self.body, self.outputs, self.nodeset = cells, body, outputs, nodeset
        self.constants = {"stop": STOP[kind], "clock_at": CLOCK_AT, **constants}
        self.per_instance = len(nodeset) // len(outputs)
        self.runs, self.state, self.stimulus = 0, None, None

    def instances(self, count, state, measured):
        """The instances as a stimulus: the copies, the instances, the measures if measured, the starting point."""
        at = STOP[self.kind] - 1e-12
        measures = "".join(f".meas tran decision_{k} find v({node}) at={at:.4e}\n"
                           f".meas tran complement_{k} find v({other}) at={at:.4e}\n"
                           for k, (node, other) in enumerate(self.outputs[:count])) if measured else ""
        defaults = "".join(f".param input_{k}=0\n" for k in range(count))
        return self.cells[count] + defaults + self.body[count] + measures + nodesets(state, self.corner.vdd)

    def run(self, name, deck, inputs, stimulus):
        """One run of benches/DECK.sp with the instances of stimulus at inputs; the log's text."""
        params = {f"input_{k}": f"{value:.9f}" for k, value in enumerate(inputs)}
        return spice.run_deck(self.corner, self.folder, name, deck, params, stimulus, LEVELS, self.constants)

    def start(self):
        """Every node of instance 0 at its operating point, copied to every instance as a starting point."""
        name = f"{self.name}_start"
        output = self.run(name, f"offset_{self.kind}_start", [0.0],
                          self.instances(1, self.nodeset[:self.per_instance], False))
        state = []
        for node, value in NODE_VALUE.findall(output):
            if (found := INSTANCE_NODE.match(node.lower())) and np.isfinite(float(value)):
                share = float(value) / self.corner.vdd
                if not -0.2 < share < 1.2:
                    raise BenchError(f"{name}: {node} sits at {float(value):.3g} V, outside the rails")
                state += [(f"{found[1]}_{k}{found[2]}", share) for k in range(len(self.outputs))]
        if not state:
            raise BenchError(f"{name}: the run printed no node voltages")
        return state

    def __call__(self, inputs):
        if self.state is None:
            self.state = self.start()
            self.stimulus = self.instances(len(self.outputs), self.state, True)
        name = f"{self.name}_{self.runs}"
        self.runs += 1
        count = len(self.outputs)
        output = self.run(name, f"offset_{self.kind}_step", inputs, self.stimulus)
        return decisions(spice.measures(output), self.corner.vdd, count, name)


INPUTS = ("IN", "PD")


def cal_search(corner, folder, instances, name=None, inputs=None):
    """cal_cmp an instance in the fixture of benches/offset_cal_cmp.sp, the selected input through the replica
    node's resistance, the other through the same to VSS; input_k is V_IN - VDD/2 (or V_PD - VDD/2). inputs: the
    selected input of each instance, IN (SEL low) or PD (SEL high); IN for all if None. Its runs are named as the
    Search's (name, else cal_cmp)."""
    inputs = ["IN"] * len(instances) if inputs is None else list(inputs)
    if len(inputs) != len(instances) or set(inputs) - set(INPUTS):
        raise BenchError(f"cal_search: inputs {inputs} for {len(instances)} instances, each IN or PD")
    lines = []
    for k, (copy, selected) in enumerate(zip(instances, inputs)):
        # the fixture drives its node in_k; on PD, SEL goes high and the fixture's two nodes change places
        pins = f"in_{k} pd_{k} 0" if selected == "IN" else f"pd_{k} in_{k} vdd"
        lines += [
            f"xfixture_{k} en_source clock_source in_{k} pd_{k} en_{k} clk_{k} out_{k} vdd offset_cal_cmp_fixture "
            f"input={{input_{k}}}",
            f"xcmp_{k} {pins} clk_{k} en_{k} out_{k} vdd 0 {copy.name}",
        ]
    cells = {count: "".join(copy.text for copy in instances[:count]) for count in (1, len(instances))}
    body = {count: "\n".join(lines[:2 * count]) + "\n" for count in (1, len(instances))}
    start = []
    for k in range(len(instances)):
        start += precharged(f"xcmp_{k}", f"xcmp_{k}") + [
            (f"xcmp_{k}.ref", 0.5), (f"xcmp_{k}.sense_ref", 0.5), (f"xcmp_{k}.sense_in", 0.5),
            (f"xcmp_{k}.sel_b", int(inputs[k] == "IN")), (f"xcmp_{k}.sel_buf", int(inputs[k] == "PD")),
            (f"xcmp_{k}.en_b", 0), (f"xcmp_{k}.en_buf", 1), (f"xcmp_{k}.set", 0),
            (f"xcmp_{k}.reset", 0), (f"out_{k}", 0), (f"xcmp_{k}.outb", 1), (f"clk_{k}", 0),
            (f"xfixture_{k}.xclock.mid", 1)]
    return Search(corner, folder, "cal_cmp", cells, body, [(f"out_{k}", f"xcmp_{k}.outb") for k in range(len(instances))],
                  start, CAL_FIXTURE, name)


def cal_cmp_offsets(corner, folder, seeds=SEEDS, planted=None, inputs=None):
    """Input-referred offset of the nominal cal_cmp and of each seed (or, with planted, of instances with no
    mismatch but those offsets, one dict an instance), each through the input that inputs names (IN if None)."""
    cells = block_cells(corner)
    if planted is None:
        draws = [planted_draw({})] + [seeded_draw(seed) for seed in seeds]
    else:
        draws = [planted_draw(one) for one in planted]
    instances = [mismatched_copy(cells, "cal_cmp", f"s{k}", draw) for k, draw in enumerate(draws)]
    flips = bisect(cal_search(corner, folder, instances, inputs=inputs), len(instances), CAL_BRACKET, CAL_RESOLUTION)
    return flips, instances


# ---------------------------------------------------------------- cal_cmp at the corner, for the calibration

NOISE_LOW = 1e6      # Hz: slower noise is a drift that a calibration of about 1 us sees as offset
HOLD_HENRY = 1.0     # holds the integration-phase bias at DC, open at every frequency of the noise run
NOISE_POINTS = 40    # a decade
NOISE_DECK = {"replica_node_ohm": REPLICA_NODE_OHM, "hold_henry": HOLD_HENRY, "noise_bottom": NOISE_LOW,
              "noise_points": NOISE_POINTS}


@dataclasses.dataclass(frozen=True)
class Comparator:
    offset: float          # V, systematic, input-referred: the flip of V_IN - VDD/2, nominal devices
    noise: float           # V rms, input-referred, over NOISE_LOW .. bandwidth
    integration_s: float   # CLK 50 % to the drains' mean at VDD/2
    bandwidth: float       # Hz, 1 / (2 integration_s)


def integration_time(corner, folder, offset):
    """Time from CLK's 50 % rise to the mean of the StrongARM's drain nodes at VDD/2, nominal devices, IN at
    the flip: how long the input pair integrates before the latch takes over."""
    cells = block_cells(corner)
    name = "cal_cmp_timing"
    search = cal_search(corner, folder, [mismatched_copy(cells, "cal_cmp", "timing", planted_draw({}))], name)
    state = search.start()
    search.run(name, "offset_cal_cmp_timing", [offset], search.instances(1, state, False))
    table = spice.read_table(folder / f"{name}.dat", ["clk", "drain_p", "drain_n"])
    spice.check_range(table, corner.vdd, name)
    clock = crossings(table["time"], table["clk"], corner.vdd / 2, "rise")
    drains = crossings(table["time"], 0.5 * (table["drain_p"] + table["drain_n"]), corner.vdd / 2, "fall")
    if len(clock) != 1 or not len(drains):
        raise BenchError(f"{name}: CLK rose {len(clock)} times and the drains fell {len(drains)} times")
    later = drains[drains > clock[0]]
    if not len(later):
        raise BenchError(f"{name}: the drains did not fall after CLK rose")
    return float(later[0] - clock[0])


def pin_noise(folder):
    """rms noise referred to the input pair's gate: the density referred to the source times |source to the gate|
    (interpolated on a log frequency axis), integrated over the noise run's frequencies (trapezoids on its
    log-spaced points)."""
    noise = np.loadtxt(Path(folder) / "cal_cmp_noise.dat", ndmin=2)
    transfer = np.loadtxt(Path(folder) / "cal_cmp_transfer.dat", ndmin=2)
    if noise.shape[1] != 2 or transfer.shape[1] != 2 or min(noise.shape[0], transfer.shape[0]) < 3:
        raise BenchError(f"the noise run wrote {noise.shape} and {transfer.shape} tables, not frequency and value")
    frequency = noise[:, 0]
    if np.any(np.diff(frequency) <= 0) or np.any(np.diff(transfer[:, 0]) <= 0):
        raise BenchError("the noise or transfer run has unordered frequencies")
    if frequency[0] < transfer[0, 0] * (1 - 1e-9) or frequency[-1] > transfer[-1, 0] * (1 + 1e-9):
        raise BenchError("the transfer run does not cover the noise run's frequencies")
    gain = np.interp(np.log(frequency), np.log(transfer[:, 0]), transfer[:, 1])
    density = (noise[:, 1] * gain) ** 2
    if not np.all(np.isfinite(density)):
        raise BenchError("the noise density holds a value that is not a number")
    return float(np.sqrt(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency))))


def cal_cmp_block(corner, folder):
    """Systematic offset and input-referred noise of the cal_cmp cell at the corner, nominal devices.

    Offset: the same flip search as the offset bench, one instance. Noise: ngspice's devices are silent in
    transient, so a .noise run gives the noise at the drains at the start of the integration phase (CLK high, the
    drains and latch nodes held at VDD at DC only), from the devices, the 100 ohm source and the divider's
    resistors. It is referred to the input pair's gate, behind IN's switch and its 1 pF, where a DC shift of IN
    lands whole (the density referred to the source times the source-to-gate transfer from an .ac run), and
    integrated from NOISE_LOW to 1 / (2 t_int), the noise bandwidth of an integration over t_int, the time from
    CLK's 50 % rise to the drains' mean at VDD/2 in a nominal transient at the flip."""
    folder.mkdir(parents=True, exist_ok=True)
    flips, _ = cal_cmp_offsets(corner, folder, planted=[{}])
    offset = float(flips[0])
    t_int = integration_time(corner, folder, offset)
    if not 1e-12 < t_int < STOP["cal_cmp"]:
        raise BenchError(f"cal_cmp integration time {t_int * 1e12:.3g} ps")
    bandwidth = 1 / (2 * t_int)
    params = {"input_level": f"{corner.vdd / 2 + offset:.6f}", "noise_top": f"{bandwidth:.4e}"}
    output = spice.run_deck(corner, folder, "cal_cmp_noise", "offset_cal_cmp_noise", params, constants=NOISE_DECK)
    tail, ref = spice.need(spice.measures(output), "tail_v", "ref_v")
    noise = pin_noise(folder)
    if not 0 < tail < corner.vdd / 2:
        raise BenchError(f"cal_cmp_noise: the tail sits at {tail:.3g} V, not in the integration phase")
    if not (np.isfinite(noise) and 1e-7 < noise < 0.01):
        raise BenchError(f"cal_cmp_noise: input noise {noise} V rms")
    return Comparator(offset, float(noise), t_int, bandwidth)
