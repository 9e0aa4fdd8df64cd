"""Demux bench: the static one-hot latch demux (spice/demux.spice) in DRAM read bursts, read as the logic reads it.

The demux model: each slicer writes a ring of 8 latches. After RST falls, the decision of the k-th evaluate (rising)
edge of a slicer's clock lands in that side's latch k mod 8, and stays there until the counter comes round again.
With the DRAM's timing the preamble's toggle lands in slot 0 of each side and data bit b_i in side i mod 2, slot
((i div 2) + 1) mod 8. The logic reads bit b_i at its pad edge + 6 UI.

The bench drives the slicer outputs and clocks as the strobe path does in bursts with the clocks parked between them
(CLK_E low, CLK_O high) and RST high; the last burst is followed by 1 us parked and a read of all 16 outputs."""

import numpy as np

from . import prbs, spice
from .corner import ROOT, BenchError, Corner
from .eye import crossings

UI = 1 / 12e9
PERIOD = 2 * UI              # CLK_E and CLK_O
SLOTS = 8                    # latches a side
READ_DELAY = 6 * UI          # the logic reads bit b_i at its pad edge plus this
RAMP = 100e-12               # supplies from 0 V, so the run needs no operating point
CLOCK_EDGE = 15e-12          # bench clock source ramps
DATA_EDGE = 10e-12           # slicer output source ramps
SLICER_DELAY = 20e-12        # slicer clock to Q that the stimulus copies
DRIVER_SKEW = 10.7e-12       # clock drivers' extra delay into their pin load, measured at tt
LAG = DRIVER_SKEW + SLICER_DELAY  # after a clock source's mid-ramp
EARLY_START = 0.3e-9         # clock periods while RST is high, before the first burst
EARLY_PULSES = 4
RST_LEAD = 1.0e-9            # RST falls this long before the burst's static cycle, the clocks parked
RST_TAIL = 12 * UI           # RST rises this long after the last data bit's edge: its read is at 6 UI
GAP = 1.0e-9                 # RST high between bursts, the clocks parked
TAIL = 10 * UI               # the bursts' run goes on this long after the last edge, past the last bit's read
HOLD = 1.0e-6                # parked after the bursts' run (its own run, demux_hold.sp) before the held read
# bursts: data bits, postamble cycles (0.5 or 1.5)
BURSTS = ((16, 0.5), (64, 1.5), (64, 0.5))
LEAST_BITS = 128
LOADS = ("isense_e", "isense_o")
RESET_SLOTS = (0, 7)         # selected in reset: side O's decode is a state later (spice/demux.spice)


def schedule(bursts=BURSTS):
    """Times of the bench: early toggles with RST high, then each burst (S its static cycle's start) as the DRAM
    drives DQS: static [S, S+2 UI), the preamble's toggle (CLK_E rises at S+2, CLK_O at S+3), bit b_i's edge at
    S+4+i UI (CLK_E rises for even i, CLK_O for odd), then a half-cycle postamble (parked) or a 1.5-cycle one (one
    more evaluate edge each side). Returns a list of per-burst dicts (start, fall of RST, rise of RST or None for the
    last, bits, postamble, the evaluate edges of each side in order with their bit index: -2/-1 the preamble, L and
    L+1 the long postamble's), the early edges and the end of the bursts' run."""
    early = EARLY_START + PERIOD * np.arange(EARLY_PULSES)
    time = early[-1] + PERIOD + GAP
    plan = []
    for number, (bits, postamble) in enumerate(bursts):
        fall = time
        start = fall + RST_LEAD
        index = np.arange(-2, bits + (2 if postamble > 1 else 0))
        edges = start + (4 + index) * UI
        last = start + (3 + bits) * UI
        final = number == len(bursts) - 1
        rise = None if final else last + RST_TAIL
        plan.append({"start": start, "rst_fall": fall, "rst_rise": rise, "bits": bits, "postamble": postamble,
                     "index": index, "edges": edges, "last_edge": edges[-1]})
        time = rise + GAP if rise is not None else None
    return plan, early, plan[-1]["last_edge"] + TAIL


STOP = schedule()[2]
DECK = {"ramp": RAMP, "stop": STOP}
HOLD_DECK = {"park": HOLD}
DECK_TOLERANCE = 1e-5        # the deck gives its times to 1 fs


def bit_slot(index):
    """Side (0 even, CLK_E; 1 odd, CLK_O) and slot of bit b_index: slicer i mod 2, slot ((i div 2) + 1) mod 8; the
    preamble's decisions are b_-2 and b_-1 (slot 0), the long postamble's b_L and b_L+1."""
    index = np.asarray(index)
    return index % 2, (index // 2 + 1) % SLOTS


def ring_image(decisions, clock_fell):
    """The demux model for one side: its 8 latches after the decisions of its evaluate edges since RST fell, in
    order. Decision k lands in latch k mod 8; if the clock fell after the last one (CLK_E parks low), the counter
    went on to the next latch, which follows the held last decision. A latch never written is -1."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size == 0 or not set(np.unique(decisions)) <= {0, 1}:
        raise ValueError("decisions must be a non-empty run of 0 and 1")
    image = np.full(SLOTS, -1, dtype=np.int8)
    for edge, decision in enumerate(decisions):
        image[edge % SLOTS] = decision
    if clock_fell:
        image[decisions.size % SLOTS] = decisions[-1]
    return image


def decisions(plan, sent):
    """Each burst's decisions by bit index: DQ high (1) on the preamble's and the long postamble's edges, sent bits
    for the data, taken in order over the bursts."""
    out, taken = [], 0
    for burst in plan:
        values = np.ones(burst["index"].size, dtype=np.int8)
        data = (burst["index"] >= 0) & (burst["index"] < burst["bits"])
        values[data] = sent[taken:taken + burst["bits"]]
        taken += burst["bits"]
        out.append(values)
    if taken > sent.size:
        raise ValueError("fewer sent bits than the bursts hold")
    return out


def measure():
    begin = spice.cpu_seconds()
    corner = Corner.from_environment()
    level = (ROOT / "spice" / "demux.spice").read_text()
    if foreign := spice.foreign_elements(level):
        raise BenchError("spice/demux.spice holds elements other than FinFETs, R, C and X: " + "; ".join(foreign))
    instances = instance_count(corner.netlist.read_text() + "\n" + level, "demux")
    plan, early, _ = schedule()
    sent = prbs.prbs7(sum(burst["bits"] for burst in plan))
    spice.run_deck(corner, corner.folder, "demux", "demux", stimulus=stimulus(corner.vdd, plan, early, sent),
                   levels=["spice/demux.spice"], constants=DECK, rtol=DECK_TOLERANCE)
    table = spice.read_table(corner.folder / "demux.txt", PROBES)
    spice.check_range(table, corner.vdd, "demux")
    names, state = last_state(corner.folder / "demux_end.raw")
    spice.run_deck(corner, corner.folder, "demux_hold", "demux_hold", stimulus=hold_stimulus(names, state),
                   levels=["spice/demux.spice"], constants=HOLD_DECK, rtol=DECK_TOLERANCE)
    held = spice.read_table(corner.folder / "demux_hold.txt", OUTPUTS + ["ivdd"])
    spice.check_range(held, corner.vdd, "demux_hold")
    figures = judge(table, held, plan, early, sent, corner.vdd)
    figures["instances"] = instances
    figures["demux_cpu_s"] = spice.cpu_seconds() - begin
    return figures


OUTPUTS = [f"e{slot}" for slot in range(SLOTS)] + [f"o{slot}" for slot in range(SLOTS)]
SELECTS = [f"sel{slot}_e" for slot in range(SLOTS)] + [f"sel{slot}_o" for slot in range(SLOTS)]
PROBES = ["clk_e", "clk_o", "qe", "qeb", "qo", "qob", "rst"] + OUTPUTS + SELECTS + ["isense_e", "isense_o", "ivdd"]


# ---------------------------------------------------------------- stimulus


def pwl(points):
    """PWL text of (time, value) points."""
    return " ".join(f"{time * 1e12:.3f}p {value:.4g}" for time, value in points)


def steps(start, instants, levels, edge):
    """Points of a wave that starts at start and ramps to levels[k] over edge, centred on instants[k]; a level equal
    to the one before makes no step."""
    points, last = [(0.0, start)], start
    for instant, level in zip(instants, levels):
        if level != last:
            points += [(instant - edge / 2, last), (instant + edge / 2, level)]
            last = level
    return points


def stimulus(vdd, plan, early, sent):
    """The deck's sources: CLK_E (rising on even evaluate edges, falling on odd ones) and CLK_O its complement,
    parked low and high; RST high but in each burst's span; QE, QEB, QO, QOB the decisions a slicer's clock-to-Q
    after their evaluate edges (the early toggles take 1, 0, 0, 1 ...)."""
    toggles, clock = [], []
    for instant in early:
        toggles += [instant, instant + UI]
        clock += [1, 0]
    even = [(instant + LAG, level) for instant, level in zip(early, np.arange(early.size) % 2 == 0)]
    odd = [(instant + UI + LAG, level) for instant, level in zip(early, np.arange(early.size) % 2 == 1)]
    rst = []
    for burst, values in zip(plan, decisions(plan, sent)):
        for index, edge, value in zip(burst["index"], burst["edges"], values):
            toggles.append(edge)
            clock.append(1 if index % 2 == 0 else 0)
            (even if index % 2 == 0 else odd).append((edge + LAG, value))
        rst += [(burst["rst_fall"], 0)] + ([(burst["rst_rise"], 1)] if burst["rst_rise"] is not None else [])
    clock_e = steps(0, toggles, clock, CLOCK_EDGE)
    clock_o = steps(1, toggles, [1 - level for level in clock], CLOCK_EDGE)
    lines = [f"vclock_e clock_e_source 0 pwl({pwl([(t, v * vdd) for t, v in clock_e])})",
             f"vclock_o clock_o_source 0 pwl({pwl([(t, v * vdd) for t, v in clock_o])})",
             f"vrst rst_source 0 pwl({pwl([(t, v * vdd) for t, v in steps(1, *zip(*rst), 20e-12)])})"]
    for name, changes in (("qe", even), ("qo", odd)):
        instants, levels = zip(*changes)
        levels = [int(level) for level in levels]
        lines.append(f"v{name} {name}_source 0 pwl({pwl([(t, v * vdd) for t, v in steps(0, instants, levels, DATA_EDGE)])})")
        lines.append(f"v{name}b {name}b_source 0 "
                     f"pwl({pwl([(t, v * vdd) for t, v in steps(1, instants, [1 - v for v in levels], DATA_EDGE)])})")
    return "\n".join(lines) + "\n"


def last_state(path):
    """Names and last values of every vector of an ngspice binary raw file of one real transient plot."""
    try:
        data = path.read_bytes()
    except OSError:
        raise BenchError(f"{path} was not written") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    lines = data[:marker].decode("latin-1").splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[first:first + count]]
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points or points < 2:
        raise BenchError(f"{path} holds {values.size} values, not {count} x {points}")
    return names, values[-count:]


def hold_stimulus(names, state):
    """The park's sources (clocks parked, RST low, the slicer outputs held) at the last values of the bursts' run,
    and a .ic of every node of the circuit (the simulator's own internal device nodes, with '#', aside)."""
    value = dict(zip(names, state))
    if not np.all(np.isfinite(state)):
        raise BenchError("the bursts' run ended on a value that is not finite")
    lines = [f"v{name} {name}_source 0 {value[f'v({name}_source)']:.6g}"
             for name in ("clock_e", "clock_o", "rst", "qe", "qeb", "qo", "qob")]
    nodes = [f"{name}={value[name]:.6g}" for name in names
             if name.startswith("v(") and "#" not in name and name != "v(0)"]
    lines.append(".ic " + nodes[0])
    lines += [f"+ {node}" for node in nodes[1:]]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- reading


def read_bits(times, outputs, instants, sides, slots, threshold):
    """The logic's read: output (side, slot) sampled at each instant, above threshold = 1. outputs holds 16 columns,
    side 0's slots 0..7 then side 1's."""
    times = np.asarray(times, float)
    columns = np.asarray(outputs, float)
    if columns.shape != (2 * SLOTS, times.size) or not np.all(np.isfinite(columns)):
        raise ValueError("16 finite output columns as long as the time axis are needed")
    if not np.all(np.diff(times) > 0):
        raise ValueError("time does not rise strictly")
    instants = np.asarray(instants, float)
    if not np.all(np.isfinite(instants)) or instants.min() < times[0] or instants.max() > times[-1]:
        raise ValueError("a read instant is outside the waveform")
    rows = np.asarray(sides) * SLOTS + np.asarray(slots)
    return np.array([np.interp(instant, times, columns[row]) > threshold for instant, row in zip(instants, rows)],
                    dtype=np.int8)


def changes(times, wave, threshold):
    """Every crossing of the wave through threshold, in time order."""
    return crossings(times, wave, threshold, "both")


def write_window(times, closes, data, threshold, span=PERIOD):
    """Shortest spans from the last data change to a latch's close, and from the close to the next data change,
    over the closes that have a data change within span on that side; data changes are crossings of any of the
    data columns."""
    closes = np.sort(np.asarray(closes, float))
    moves = np.sort(np.concatenate([changes(times, column, threshold) for column in np.asarray(data, float)]))
    if closes.size == 0 or moves.size == 0:
        raise ValueError("no latch close or no data change")
    before = [close - moves[moves < close][-1] for close in closes if np.any(moves < close)]
    after = [moves[moves > close][0] - close for close in closes if np.any(moves > close)]
    before = [gap for gap in before if gap < span]
    after = [gap for gap in after if gap < span]
    if len(before) < closes.size / 4 or len(after) < closes.size / 4:
        raise ValueError("the data changed near fewer than a quarter of the closes")
    return min(before), min(after)


def stable_window(times, output, select, edge, read, threshold, end):
    """One bit's output: when it became final (its last change from the latch's opening before the edge to the read;
    None if the bit equals the latch's old content) and when the latch next opens (the select's next rise after the
    read and before end; None if none)."""
    opens = crossings(times, select, threshold)
    earlier = opens[opens < edge]
    if earlier.size == 0:
        opened = times[0]
    else:
        opened = earlier[-1]
    moves = changes(times, output, threshold)
    moves = moves[(moves > opened) & (moves <= read)]
    later = opens[(opens > read) & (opens < end)]
    return (float(moves[-1]) if moves.size else None), (float(later[0]) if later.size else None)


def select_at(times, selects, instant, threshold):
    """The one select above threshold at the instant; two or none raise."""
    levels = np.array([np.interp(instant, times, np.asarray(select, float)) for select in selects])
    high = np.flatnonzero(levels > threshold)
    if high.size != 1:
        raise ValueError(f"{high.size} selects are high at {instant * 1e9:.4f} ns, not one")
    return int(high[0])


def instance_count(netlist, top):
    """FinFETs (N lines) in subcircuit top with every subcircuit below it, from the netlist text."""
    cells = spice.subcircuits(netlist)
    if top.lower() not in cells:
        raise ValueError(f"the netlist has no subcircuit {top}")

    def count(name, path):
        if name in path:
            raise ValueError(f"subcircuit {name} contains itself")
        if name not in cells:
            raise ValueError(f"subcircuit {name} is not in the netlist")
        total = 0
        for line in cells[name][1:]:
            first = line.split()[0].lower() if line.split() else ""
            if first.startswith("n"):
                total += 1
            elif first.startswith("x"):
                total += count(spice.instance_cell(line), path | {name})
        return total

    return count(top.lower(), frozenset())


def clock_load(times, current, supply, start, stop, period):
    """Effective capacitance of a clock pin: the charge moved in and out over [start, stop], per cycle and volt."""
    times, current = np.asarray(times, float), np.asarray(current, float)
    inside = (times >= start) & (times <= stop)
    cycles = (stop - start) / period
    if cycles < 1 or np.count_nonzero(inside) < 10 or not np.all(np.isfinite(current[inside])):
        raise ValueError("the clock load needs a whole cycle of finite current")
    return np.trapezoid(np.abs(current[inside]), times[inside]) / (2 * supply * cycles)


def input_delay(times, clock, data, threshold):
    """Mean delay from each rising clock edge to the data changes that follow it within half a period."""
    edges = crossings(times, clock, threshold)
    moves = changes(times, data, threshold)
    delays = [move - edges[edges < move][-1] for move in moves if np.any(edges < move)]
    delays = [delay for delay in delays if delay < PERIOD / 2]
    if not delays:
        raise ValueError("the data never changed after a clock edge")
    return float(np.mean(delays))


def mean_power(times, current, supply, start, stop):
    """Supply power over [start, stop] from the current out of the supply's source (negative while it supplies)."""
    times, current = np.asarray(times, float), np.asarray(current, float)
    inside = (times >= start) & (times <= stop)
    if stop <= start or np.count_nonzero(inside) < 2 or not np.all(np.isfinite(current[inside])):
        raise ValueError("the power needs finite current over a span")
    return -np.trapezoid(current[inside], times[inside]) * supply / (times[inside][-1] - times[inside][0])


def sample_words(times, edges, data_columns, threshold):
    """The data columns sampled at the given instants, in column order, as one serial stream (the lane's read)."""
    columns = np.asarray(data_columns, float)
    times = np.asarray(times, float)
    if columns.ndim != 2 or columns.shape[1] != times.size or not np.all(np.isfinite(columns)):
        raise ValueError("data columns must be finite and as long as the time axis")
    samples = np.array([np.interp(edges, times, column) for column in columns])
    return (samples > threshold).T.reshape(-1).astype(np.int8)


# ---------------------------------------------------------------- judging


def judge(table, held_table, plan, early, sent, vdd):
    time, half = table["time"], vdd / 2
    outputs = [table[name] for name in OUTPUTS]
    selects = [table[name] for name in SELECTS]
    wanted = decisions(plan, sent)
    try:
        errors = preamble_errors = long_errors = bits = 0
        setups, holds, finals, reopens, windows, first_slots, closes = [], [], [], [], [], [], [[], []]
        for number, (burst, values) in enumerate(zip(plan, wanted)):
            sides, slots = bit_slot(burst["index"])
            reads = burst["edges"] + READ_DELAY
            # the long postamble's two decisions are not read: they fall in latches already read
            readable = burst["index"] < burst["bits"]
            got = read_bits(time, outputs, reads[readable], sides[readable], slots[readable], half)
            miss = got != values[readable]
            data = burst["index"][readable] >= 0
            errors += int(np.count_nonzero(miss[data]))
            preamble_errors += int(np.count_nonzero(miss[~data]))
            bits += int(np.count_nonzero(data))
            if burst["postamble"] > 1:
                long_errors += int(np.count_nonzero(miss[data][-16:]))
            end = burst["rst_rise"] if burst["rst_rise"] is not None else time[-1]
            for index, side, slot, edge, read in zip(burst["index"][readable], sides[readable], slots[readable],
                                                     burst["edges"][readable], reads[readable]):
                final, reopen = stable_window(time, outputs[side * SLOTS + slot], selects[side * SLOTS + slot],
                                              edge, read, half, end)
                if final is not None:
                    finals.append(final - edge)
                if reopen is not None:
                    reopens.append(reopen - edge)
                if final is not None and reopen is not None:
                    windows.append(reopen - final)
            for side in (0, 1):
                first = burst["edges"][side]
                first_slots.append(select_at(time, selects[side * SLOTS:(side + 1) * SLOTS], first + UI / 2, half))
                inside = (burst["edges"][0] - UI, end)
                for select in selects[side * SLOTS:(side + 1) * SLOTS]:
                    falls = crossings(time, select, half, "fall")
                    closes[side] += list(falls[(falls > inside[0]) & (falls < inside[1])])
        for side, (q, qb) in enumerate((("qe", "qeb"), ("qo", "qob"))):
            setup, hold = write_window(time, closes[side], [table[q], table[qb]], half)
            setups.append(setup)
            holds.append(hold)
        # RST high with the clocks toggling: both counters in state 0, which selects E0 and O7
        reset_state_errors = 0
        for instant in np.concatenate([early + UI / 2, early + 3 * UI / 2]):
            for side in (0, 1):
                try:
                    slot = select_at(time, selects[side * SLOTS:(side + 1) * SLOTS], instant, half)
                    reset_state_errors += slot != RESET_SLOTS[side]
                except ValueError:
                    reset_state_errors += 1
        # the held read: the last burst's latches after 1 us parked
        last, park = plan[-1], held_table["time"]
        if park[-1] < HOLD * (1 - 1e-6):
            raise ValueError(f"the park ran {park[-1] * 1e9:.1f} ns, not {HOLD * 1e9:.0f}")
        images = [ring_image(wanted[-1][burst_side(last, side)], clock_fell=side == 0) for side in (0, 1)]
        expected = np.concatenate(images)
        held = read_bits(park, [held_table[name] for name in OUTPUTS], np.full(2 * SLOTS, park[-1]),
                         np.repeat([0, 1], SLOTS), np.tile(np.arange(SLOTS), 2), half)
        held_errors = int(np.count_nonzero(held != expected))
        long = max(plan, key=lambda burst: burst["bits"])
        window = (long["edges"][2], long["edges"][2] + 24 * PERIOD)
        loads = [clock_load(time, table[name], vdd, *window, PERIOD) for name in LOADS]
        delays = [input_delay(time, table[clock], table[data], half) for clock, data in (("clk_e", "qe"), ("clk_o", "qo"))]
        power = mean_power(time, table["ivdd"], vdd, long["edges"][2], long["last_edge"])
        park_power = mean_power(park, held_table["ivdd"], vdd, 10e-9, park[-1])
    except ValueError as error:
        raise BenchError(f"demux: {error}") from None
    if bits < LEAST_BITS:
        raise BenchError(f"demux: only {bits} bits were compared, fewer than {LEAST_BITS}")
    check_delays(delays)
    return {"demux_bits": bits, "demux_errors": errors, "preamble_errors": preamble_errors,
            "long_postamble_errors": long_errors, "held_bits": held.size, "held_errors": held_errors,
            "first_edge_slot": max(first_slots), "reset_state_errors": reset_state_errors,
            "write_setup_ps": min(setups) * 1e12, "write_hold_ps": min(holds) * 1e12,
            "bit_final_ps": max(finals) * 1e12, "bit_reopen_ps": min(reopens) * 1e12,
            "stable_window_ps": min(windows) * 1e12,
            "clk_e_load_ff": loads[0] * 1e15, "clk_o_load_ff": loads[1] * 1e15,
            "slicer_delay_ps": max(delays) * 1e12, "demux_power_uw": power * 1e6, "park_power_uw": park_power * 1e6}


def check_delays(delays):
    if not 15e-12 <= min(delays) <= max(delays) <= 25e-12:
        raise BenchError(f"demux: the slicer outputs change {min(delays) * 1e12:.1f} to {max(delays) * 1e12:.1f} ps "
                         "after their clocks, outside the 15 to 25 ps of the slicers")


def burst_side(burst, side):
    """Positions in a burst's decisions of one side's evaluate edges, in order."""
    return np.flatnonzero(burst["index"] % 2 == side)
