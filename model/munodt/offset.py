"""Offset bench: threshold mismatch on every device, seeds 1..40 at the corner.

Mismatch. Each seed draws a threshold offset for every FinFET of the blocks under test, the BSIM-CMG instance
parameter delvtrand, normal with sigma = 15 mV / sqrt(nfin) (SIGMA_ONE_FIN), from numpy's generator seeded with
the seed number, device by device in netlist order. With these models delvtrand = +x lowers an NMOS's threshold
by x: the device carries the current it would carry with its gate x higher (the unit tests plant one on an input
device and check that the flip moves by x).

CTLE and slicer. Every seed is one instance in a single deck: the CTLE against VREF 0.50 V, both inputs through
the pad's 25 ohm, driving the slicer level (StrongARM and SR latch, clocked through its own copy of the bench's
two-inverter clock driver) and the second slicer in precharge, as in the receiver at any instant. The CTLE input
differential IN - REF at which the clocked slicer's decision flips is bisected, all seeds at once, one run a
step; a decision is Q - QB at 100 ps, which must be 0.3 VDD or more either way (DECIDED). The offset referred to the slicer
input is that differential times the CTLE's DC gain at the corner (nominal devices, slicers as load):
offset = G_dc * (V_IN - V_REF) at the flip, positive when IN must sit above REF for Q to go high.

cal_cmp. Every seed is one instance: IN through 100 ohm (RCAL 200 ohm in parallel with the replica at balance),
EN high through 1 kohm, CLK through its own clock driver; a decision is OUT less its complement at 200 ps. The
offset is V_IN - VDD/2 at the flip, so the reference divider's own error is in it.

Each figure is |mean| + 3 sigma over the seeds (sigma with n - 1); the nominal instance (no mismatch) is printed
apart. A least-squares fit of the seeds' offsets on the threshold differences of the matched pairs shows which
pairs dominate. The bench also prints the model's ODT with the comparator at its mean - 3 sigma offset
(odt_at_cal_offset_min_ohm) and at its mean + 3 sigma offset (odt_at_cal_offset_max_ohm): the replica sweep on
transistors, the RTL of the loop in Icarus at that offset (no noise), and the DQ pin array at the held code with
its pad at VDD/2, as the odt bench computes them. It prints the CPU time of each part.

The decks are benches/offset_*.sp: the fixtures around an instance, the sources and the analyses. This module
writes what varies: each run's instances (the mismatched copies of the blocks, their measures and starting
point) as its stimulus file, and the inputs as its parameters.
"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from . import odt, slicer, spice
from .spice import cpu_seconds, instance_cell, subcircuits
from .corner import ROOT, BenchError, Corner

SIGMA_ONE_FIN = 0.015          # V, threshold sigma of one fin; sigma = SIGMA_ONE_FIN / sqrt(nfin)
SEEDS = tuple(range(1, 41))
VREF = 0.50                    # the bench VREF, as the slicer bench's CTLE decks hold it
PAD_OHM = 25.0                 # 50 ohm ODT in parallel with the 50 ohm channel, the source of IN and REF
REPLICA_NODE_OHM = 100.0       # RCAL 200 ohm in parallel with the replica at balance
ENABLE_OHM = 1000.0            # the logic's enable driver, one for each instance, as the lane drives its enables
OUT_LOAD = 1e-15               # a flip-flop input of the logic on OUT, or the demux on Q and QB
CTLE_BRACKET = 0.060           # V at the CTLE input, either side of zero: far beyond 6 sigma
CTLE_RESOLUTION = 1.0e-3       # V at the CTLE input: about 0.6 mV at the slicer, 0.16 mV rms of quantisation
CAL_BRACKET = 0.025            # V at the comparator input: beyond 15 sigma
CAL_RESOLUTION = 0.2e-3        # 0.06 mV rms of quantisation
CLOCK_AT = 5e-12               # the bench clock source starts to rise
STOP = {"ctle": 100e-12, "cal_cmp": 200e-12}   # decisions are read here, once the latches have settled
DECIDED = 0.3                  # of VDD: a latch this far apart at the stop has committed, and regenerates on
CELLS = ["ctle", "strongarm", "sr_latch", "cal_cmp", "odt_array"]
# the bench's constants as the fixtures' defaults hold them (benches/offset_ctle.sp, offset_cal_cmp.sp)
CTLE_FIXTURE = {"vref": VREF, "pad_ohm": PAD_OHM, "out_load": OUT_LOAD}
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


def ctle_search(corner, folder, instances):
    """CTLE and two slicers an instance, each its own copies, in the fixture of benches/offset_ctle.sp; input_k
    is IN - REF at the CTLE."""
    lines = []
    for k, (ctle, evaluating, resting) in enumerate(instances):
        lines += [
            f"xfixture_{k} ref_source clock_source in_{k} ref_{k} clk_{k} q_{k} qb_{k} qr_{k} qbr_{k} vdd "
            f"offset_ctle_fixture input={{input_{k}}}",
            f"xctle_{k} in_{k} ref_{k} outp_{k} outn_{k} en vdd 0 {ctle.name}",
            f"xslicer_{k} outp_{k} outn_{k} clk_{k} q_{k} qb_{k} vdd 0 {evaluating.name}",
            f"xrest_{k} outp_{k} outn_{k} 0 qr_{k} qbr_{k} vdd 0 {resting.name}",
        ]
    cells = {count: "".join(copy.text for instance in instances[:count] for copy in instance)
             for count in (1, len(instances))}
    body = {count: "\n".join(lines[:4 * count]) + "\n" for count in (1, len(instances))}
    start = []
    for k in range(len(instances)):
        start += precharged(f"xslicer_{k}", f"xslicer_{k}.xlatch") + precharged(f"xrest_{k}", f"xrest_{k}.xlatch")
        start += [(f"q_{k}", 0), (f"qb_{k}", 1), (f"qr_{k}", 0), (f"qbr_{k}", 1), (f"clk_{k}", 0),
                  (f"xfixture_{k}.xclock.mid", 1)]
    return Search(corner, folder, "ctle", cells, body, [(f"q_{k}", f"qb_{k}") for k in range(len(instances))],
                  start, CTLE_FIXTURE)


def cal_search(corner, folder, instances, name=None):
    """cal_cmp an instance in the fixture of benches/offset_cal_cmp.sp, IN through the replica node's
    resistance; input_k is V_IN - VDD/2. Its runs are named as the Search's (name, else cal_cmp)."""
    lines = []
    for k, copy in enumerate(instances):
        lines += [
            f"xfixture_{k} en_source clock_source in_{k} en_{k} clk_{k} out_{k} vdd offset_cal_cmp_fixture "
            f"input={{input_{k}}}",
            f"xcmp_{k} in_{k} clk_{k} en_{k} out_{k} vdd 0 {copy.name}",
        ]
    cells = {count: "".join(copy.text for copy in instances[:count]) for count in (1, len(instances))}
    body = {count: "\n".join(lines[:2 * count]) + "\n" for count in (1, len(instances))}
    start = []
    for k in range(len(instances)):
        start += precharged(f"xcmp_{k}", f"xcmp_{k}") + [(f"xcmp_{k}.ref", 0.5), (f"xcmp_{k}.en_b", 0), (f"xcmp_{k}.en_buf", 1), (f"xcmp_{k}.set", 0), (f"xcmp_{k}.reset", 0), (f"out_{k}", 0),
                                            (f"xcmp_{k}.outb", 1), (f"clk_{k}", 0), (f"xfixture_{k}.xclock.mid", 1)]
    return Search(corner, folder, "cal_cmp", cells, body, [(f"out_{k}", f"xcmp_{k}.outb") for k in range(len(instances))],
                  start, CAL_FIXTURE, name)


# ---------------------------------------------------------------- the CTLE's DC gain

DC_STEP = 0.005   # V either side of VREF at IN
GAIN_DECK = {"vref": VREF, "pad_ohm": PAD_OHM, "dc_step": DC_STEP}


def ctle_dc_gain(corner, folder):
    """DC gain (OUTP - OUTN)/(IN - REF) of the nominal CTLE, from IN at VREF -+ DC_STEP, both slicers in
    precharge as its load (benches/offset_ctle_gain.sp)."""
    output = spice.run_deck(corner, folder, "ctle_dc_gain", "offset_ctle_gain", levels=LEVELS, constants=GAIN_DECK)
    gain, output_offset, common_mode = spice.need(spice.measures(output), "dc_gain", "output_offset", "common_mode")
    if not 0.05 < gain < 20:
        raise BenchError(f"ctle_dc_gain: the CTLE's DC gain reads {gain:.4g}")
    if not 0.2 * corner.vdd < common_mode < corner.vdd:
        raise BenchError(f"ctle_dc_gain: the output common mode sits at {common_mode:.3g} V")
    return gain, output_offset


# ---------------------------------------------------------------- statistics

def three_sigma(values):
    """(|mean| + 3 sigma, mean, sigma) of a sample, sigma with n - 1."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("the offsets hold fewer than two values or one that is not a number")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return abs(mean) + 3 * sigma, mean, sigma


def ctle_slicer_offsets(corner, folder, seeds=SEEDS):
    """Offset at the slicer input of the nominal instance and of each seed, and the DC gain that refers them."""
    cells = block_cells(corner)
    instances = []
    for seed in (0, *seeds):
        draw = planted_draw({}) if seed == 0 else seeded_draw(seed)
        # one generator a seed, drawn in this order: the CTLE, the clocked slicer, the resting slicer
        instances.append((mismatched_copy(cells, "ctle", f"s{seed}", draw),
                          mismatched_copy(cells, "slicer", f"s{seed}", draw),
                          mismatched_copy(cells, "slicer", f"r{seed}", draw)))
    flips = bisect(ctle_search(corner, folder, instances), len(instances), CTLE_BRACKET, CTLE_RESOLUTION)
    gain, _ = ctle_dc_gain(corner, folder)
    return gain * flips[0], gain * flips[1:], gain, instances


def cal_cmp_offsets(corner, folder, seeds=SEEDS, planted=None):
    """Input-referred offset of the nominal cal_cmp and of each seed (or, with planted, of instances with no
    mismatch but those offsets, one dict an instance)."""
    cells = block_cells(corner)
    if planted is None:
        draws = [planted_draw({})] + [seeded_draw(seed) for seed in seeds]
    else:
        draws = [planted_draw(one) for one in planted]
    instances = [mismatched_copy(cells, "cal_cmp", f"s{k}", draw) for k, draw in enumerate(draws)]
    flips = bisect(cal_search(corner, folder, instances), len(instances), CAL_BRACKET, CAL_RESOLUTION)
    return flips, instances


# ---------------------------------------------------------------- which devices dominate

CTLE_PAIRS = [("ctle", "Nin", "Nref"), ("ctle", "Ntail_in", "Ntail_ref"),
              ("slicer", "xlatch.Ninput_p", "xlatch.Ninput_n"), ("slicer", "xlatch.Nlatch_p", "xlatch.Nlatch_n"),
              ("slicer", "xlatch.Npull_p", "xlatch.Npull_n"), ("slicer", "xlatch.Npre_sb", "xlatch.Npre_rb"),
              ("slicer", "xlatch.Npre_dp", "xlatch.Npre_dn")]
CAL_PAIRS = [("cal_cmp", "Ninput_p", "Ninput_n"), ("cal_cmp", "Nlatch_p", "Nlatch_n"), ("cal_cmp", "Npull_p", "Npull_n"),
             ("cal_cmp", "Npre_sb", "Npre_rb"), ("cal_cmp", "Npre_dp", "Npre_dn"), ("cal_cmp", "Nsw_top", "Nsw_bottom")]


def shares(offsets, copies, pairs):
    """Least-squares fit of the seeds' offsets on each pair's threshold difference (a - b): per pair, the
    sensitivity and the sigma it brings (sensitivity x the difference's sample sigma), and the fit's R^2.
    copies: {block: [Copy for each seed]}. An estimate over the seeds, printed to show what dominates."""
    offsets = np.asarray(offsets, dtype=float)
    columns = []
    for block, first, second in pairs:
        columns.append([copy.shifts[first][1] - copy.shifts[second][1] for copy in copies[block]])
    regressors = np.column_stack([np.ones(offsets.size)] + [np.asarray(column) for column in columns])
    if regressors.shape[1] >= offsets.size:
        raise BenchError("more pairs than seeds: the fit is not determined")
    fit, *_ = np.linalg.lstsq(regressors, offsets, rcond=None)
    residual = offsets - regressors @ fit
    r2 = 1 - float(residual.var() / offsets.var())
    rows = [(f"{block} {first}/{second}", float(slope), float(abs(slope) * np.std(column, ddof=1)))
            for (block, first, second), slope, column in zip(pairs, fit[1:], columns)]
    return sorted(rows, key=lambda row: -row[2]), r2


def print_shares(title, rows, r2):
    print(f"{title} (fit over the seeds, R^2 = {r2:.3f}):")
    for name, slope, sigma in rows:
        print(f"  {name:40s} {slope:+.3f} V/V  {1e3 * sigma:.2f} mV sigma")


# ---------------------------------------------------------------- the model's ODT at the comparator's spread

def odt_at_offsets(corner, folder, offsets):
    """The DQ pin's ODT (pad at VDD/2) at the code that the RTL holds with the comparator at each offset."""
    node = odt.run_replica(corner, folder)
    from . import logic
    ohms = []
    for index, offset in enumerate(offsets):
        held = logic.held_code(node, corner.vdd, folder / f"logic_{index}", offset=offset)
        pad, current = odt.run_pins(corner, folder, held.word, f"odt_pins_{index}")["dq"]
        ohms.append(float(odt.large_signal_ohm([pad], [current], corner.vdd)[0]))
    return ohms


# ---------------------------------------------------------------- bench

def histogram_plot(path, corner, ctle, cal):
    """The two offset distributions over the seeds, each with its |mean| + 3 sigma and limit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    for axis, values, limit, title in ((axes[0], ctle, 20.0, "CTLE and slicer, at the slicer input"),
                                       (axes[1], cal, 8.0, "cal_cmp, at its input")):
        values = 1e3 * np.asarray(values)
        total, mean, sigma = three_sigma(values)
        axis.hist(values, bins=16, color="0.6")
        for edge in (mean - 3 * sigma, mean + 3 * sigma):
            axis.axvline(edge, color="k", linestyle="--", linewidth=0.8)
        axis.axvline(limit, color="r", linewidth=0.8)
        axis.axvline(-limit, color="r", linewidth=0.8)
        axis.set_title(f"{title}\n|mean| + 3 sigma = {total:.2f} mV (limit {limit:g})", fontsize=8)
        axis.set_xlabel("offset (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel(f"seeds of {len(ctle)}", fontsize=8)
    figure.suptitle(f"Offset bench at {corner}, schematic, seeds {SEEDS[0]}..{SEEDS[-1]}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def require_cells(corner):
    text = corner.netlist.read_text().lower()
    if missing := [name for name in CELLS if f".subckt {name} " not in text]:
        raise BenchError(f"the bench's netlist holds no {', '.join(missing)}: list it among the bench's cells")
    if found := spice.foreign_elements(corner.netlist.read_text() + "\n" + (ROOT / LEVELS[0]).read_text()):
        raise BenchError(f"the blocks hold {len(found)} element(s) that are not transistors, R or C: {found[0]}")


def measure():
    corner = Corner.from_environment()
    folder = corner.folder
    begin = cpu_seconds()
    require_cells(corner)
    print(f"mismatch: delvtrand on every FinFET, normal, sigma = {SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin), "
          f"seeds {SEEDS[0]}..{SEEDS[-1]}")

    nominal, offsets, gain, instances = ctle_slicer_offsets(corner, folder)
    ctle_3sigma, ctle_mean, ctle_sigma = three_sigma(offsets)
    print(f"CTLE DC gain {gain:.4f}; offset referred to the slicer input = gain x (IN - REF) at the flip")
    print("slicer-input offsets (mV): " + " ".join(f"{1e3 * value:.2f}" for value in offsets))
    print_shares("CTLE and slicer, at the slicer input", *shares(
        offsets, {"ctle": [one[0] for one in instances[1:]], "slicer": [one[1] for one in instances[1:]]}, CTLE_PAIRS))
    ctle_cpu = cpu_seconds() - begin

    cal_flips, cal_instances = cal_cmp_offsets(corner, folder)
    cal_3sigma, cal_mean, cal_sigma = three_sigma(cal_flips[1:])
    print("cal_cmp offsets (mV): " + " ".join(f"{1e3 * value:.3f}" for value in cal_flips[1:]))
    print_shares("cal_cmp, at its input", *shares(cal_flips[1:], {"cal_cmp": cal_instances[1:]}, CAL_PAIRS))
    cal_cpu = cpu_seconds() - begin - ctle_cpu

    histogram_plot(folder / "offset.png", corner.name, offsets, cal_flips[1:])
    low, high = odt_at_offsets(corner, folder, [cal_mean - 3 * cal_sigma, cal_mean + 3 * cal_sigma])
    return {
        "offset_3sigma_mv": 1e3 * ctle_3sigma,
        "offset_mean_mv": 1e3 * ctle_mean,
        "offset_sigma_mv": 1e3 * ctle_sigma,
        "offset_nominal_mv": 1e3 * nominal,
        "ctle_dc_gain": gain,
        "cal_offset_3sigma_mv": 1e3 * cal_3sigma,
        "cal_offset_mean_mv": 1e3 * cal_mean,
        "cal_offset_sigma_mv": 1e3 * cal_sigma,
        "cal_offset_nominal_mv": 1e3 * cal_flips[0],
        "samples": len(offsets),
        "odt_at_cal_offset_min_ohm": low,
        "odt_at_cal_offset_max_ohm": high,
        "ctle_slicer_cpu_s": ctle_cpu,
        "cal_cmp_cpu_s": cal_cpu,
        "offset_cpu_s": cpu_seconds() - begin,
    }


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
    slicer.check_range(table, corner.vdd, name)
    from .eye import crossings
    clock = crossings(table["time"], table["clk"], corner.vdd / 2, "rise")
    drains = crossings(table["time"], 0.5 * (table["drain_p"] + table["drain_n"]), corner.vdd / 2, "fall")
    if len(clock) != 1 or not len(drains):
        raise BenchError(f"{name}: CLK rose {len(clock)} times and the drains fell {len(drains)} times")
    later = drains[drains > clock[0]]
    if not len(later):
        raise BenchError(f"{name}: the drains did not fall after CLK rose")
    return float(later[0] - clock[0])


def pin_noise(folder):
    """rms noise referred to the IN pin: the density referred to the source times |source to IN| (interpolated on
    a log frequency axis), integrated over the noise run's frequencies (trapezoids on its log-spaced points)."""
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
    resistors. It is referred to the IN pin (behind its 1 pF: the density referred to the source times the
    source-to-pin transfer from an .ac run) and integrated from NOISE_LOW to 1 / (2 t_int), the noise
    bandwidth of an integration over t_int, the time from CLK's 50 % rise to the drains' mean at VDD/2 in a
    nominal transient at the flip."""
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
