"""Mode gate bench: the pin's four mode gates (tx_gate) on their pre-drivers, from one run of the plain deck
benches/tx_gate.sp, beside the gate as it was before TERM (tests/cases/tx_gate_before_term.spice).

- The mode table: UP and DN of every gate at each of the eight (TERM, EN, D) states, from operating points; an
  entry counts as an error when it is more than a tenth of VDD off its rail (read: UP 1, DN 0; write: UP D, DN not
  D; off: both 0; TERM and EN both high: as read). The DQS_T gate's D is dqs_split's inverse of the deck's D.
- Write mode: D rises and falls once; each timed gate's D-to-UP and D-to-DN delays, rise and fall, 50 % to 50 %
  from the gate's own D, and the same of the gate before TERM on the same load and source: the difference is what
  TERM adds to D's path.
- Mode changes with D held: TERM and EN swap, read to write and write to read, together and each leading the other
  by SKEW, at D low and at D high; the longest time for which UP and DN of one gate are both above VDD/2, and the
  highest level that they reach together.
- D's input load: the charge that the DQ main gate's D draws over D's rise, over VDD, now and before TERM."""

import numpy as np

from . import ser, spice
from .corner import BenchError, Corner
from .eye import EyeError, crossings

LEVELS = ["tests/cases/tx_gate_before_term.spice"]
PROBES = ["d", "term", "en", "d_t", "d_c", "up_main", "dn_main", "up_post", "dn_post", "up_t", "dn_t", "up_c", "dn_c",
          "d_t_old", "d_c_old", "up_main_old", "dn_main_old", "up_t_old", "dn_t_old", "up_c_old", "dn_c_old",
          "i_main", "i_main_old"]
GATES = ("main", "post", "t", "c")
# the gates timed in write mode, by figure name: (D, UP, DN) now and before TERM
TIMED = {"dq": (("d", "up_main", "dn_main"), ("d", "up_main_old", "dn_main_old")),
         "dqs_t": (("d_t", "up_t", "dn_t"), ("d_t_old", "up_t_old", "dn_t_old")),
         "dqs_c": (("d_c", "up_c", "dn_c"), ("d_c_old", "up_c_old", "dn_c_old"))}
INVERTED = {"t"}               # dqs_split's T: the gate's D is the deck's D inverted

EDGE = ser.SOURCE_EDGE         # 20 ps, 0 to 100 %: the serializer's output and the logic's
D_RISE, D_FALL = 150e-12, 450e-12
SWAP_FIRST = 750e-12           # the first mode change, after D's pulse has settled
SWAP_SPACING = 150e-12
SKEW = 20e-12                  # one edge: the logic's TERM and EN need not change together
ORDERS = ("together", "term_first", "en_first")
TAIL = 100e-12
OFF_RAIL = 0.10                # an entry off its rail by more than this share of VDD


def swap(instant, to_read, order, skew=SKEW):
    """((instant, TERM level), (instant, EN level)) of one mode change, levels 0 or 1, each a ramp of EDGE from its
    instant: to read, TERM rises and EN falls; to write, the other way; the one named first by order leads by skew."""
    if order not in ORDERS:
        raise BenchError(f"a mode change's order is one of {', '.join(ORDERS)}, not {order!r}")
    term_at = instant + (skew if order == "en_first" else 0.0)
    en_at = instant + (skew if order == "term_first" else 0.0)
    return (term_at, int(to_read)), (en_at, int(not to_read))


def schedule():
    """(TERM changes, EN changes, D changes, mode changes, stop), each change (instant, level 0 or 1), each mode change
    (instant, to read): write mode with D low and D's pulse; then at D low, each order to read and back to write;
    to read, D's rise there; then at D high, each order to write and back to read."""
    term, en = [(0.0, 0)], [(0.0, 1)]
    data = [(0.0, 0), (D_RISE, 1), (D_FALL, 0)]
    changes, instant = [], SWAP_FIRST

    def change(to_read, order):
        nonlocal instant
        term_change, en_change = swap(instant, to_read, order)
        term.append(term_change)
        en.append(en_change)
        changes.append((instant, to_read))
        instant += SWAP_SPACING

    for order in ORDERS:
        change(True, order)
        change(False, order)
    change(True, "together")
    data.append((instant - SWAP_SPACING / 2, 1))
    for order in ORDERS:
        change(False, order)
        change(True, order)
    return term, en, data, changes, instant + TAIL


def source(name, node, changes, vdd, edge=EDGE):
    """A PWL source 'vNAME NODE 0 dc LEVEL pwl(...)' of changes (instant, 0 or 1), its DC level the first."""
    instants, levels = zip(*sorted(changes))
    levels = vdd * np.asarray(levels, float)
    return f"v{name} {node} 0 dc {levels[0]:.6g} pwl({ser.pwl(instants, levels, edge)})"


def stimulus(vdd):
    term, en, data, _, _ = schedule()
    return [source("term", "term", term, vdd), source("en", "en", en, vdd), source("d", "d", data, vdd)]


def measure():
    begin = spice.cpu_seconds()
    corner = Corner.from_environment()
    _, _, _, changes, stop = schedule()
    log = spice.run_deck(corner, corner.folder, "tx_gate", "tx_gate", params={"t_stop": f"{stop * 1e12:.3f}p"},
                         stimulus=stimulus(corner.vdd), levels=LEVELS, minutes=10)
    table = spice.read_table(corner.folder / "tx_gate.txt", PROBES)
    spice.check_range({key: value for key, value in table.items() if not key.startswith("i_")}, corner.vdd, "tx_gate")
    try:
        states = mode_states(log)
        figures = {"mode_table_errors": mode_table_errors(states, corner.vdd),
                   "mode_table_entries": 2 * len(GATES) * len(states)}
        figures.update(write_delays(table, corner.vdd))
        # the write-mode part ends, and the mode changes' part begins, a quarter spacing before the first change
        split = changes[0][0] - SWAP_SPACING / 4
        modes = [window(table, key, split) for key in GATES]
        figures["mode_overlap_ps"] = max(overlap(*part, corner.vdd / 2) for part in modes) * 1e12
        figures["mode_both_peak_pct"] = max(both_peak(*part[1:]) for part in modes) / corner.vdd * 100
        figures["data_overlap_ps"] = max(overlap(*window(table, key, 0.0, split), corner.vdd / 2)
                                         for key in GATES) * 1e12
        loads = [input_charge(table["time"], table[name], D_RISE - EDGE, D_RISE + 5 * EDGE) / corner.vdd
                 for name in ("i_main", "i_main_old")]
    except (ValueError, EyeError) as error:
        raise BenchError(f"tx_gate: {error}") from None
    figures["d_load_ff"], figures["d_load_before_term_ff"] = loads[0] * 1e15, loads[1] * 1e15
    figures["d_load_ratio"] = loads[0] / loads[1]
    (corner.folder / "mode_table.md").write_text(table_text(states, corner))
    figures["tx_gate_instances"] = ser.instances(corner.netlist.read_text(), ("tx_gate",))
    figures["tx_gate_cpu_s"] = spice.cpu_seconds() - begin
    return figures


def window(table, gate, start, stop=np.inf):
    """(time, UP, DN) of one of GATES from start to stop (s)."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    return table["time"][inside], table[f"up_{gate}"][inside], table[f"dn_{gate}"][inside]


# ---------------------------------------------------------------- measures

def finite(values, name):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is empty or holds a value that is not finite")
    return values


def expected(term, en, d):
    """(UP, DN) of the mode gate, 0 or 1: UP = TERM or (EN and D), DN = EN and not TERM and not D."""
    if any(bit not in (0, 1) for bit in (term, en, d)):
        raise ValueError(f"TERM, EN and D are 0 or 1, not {term}, {en}, {d}")
    return int(term or (en and d)), int(en and not term and not d)


def mode_states(log):
    """The deck's operating points: a list of ((TERM, EN, D), {gate: (D, UP, DN)}), one for each state, in order;
    each of the eight states once."""
    states = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "mode_state":
            continue
        if len(words) != 4 + 4 * len(GATES):
            raise ValueError(f"a mode_state line has {len(words)} words: {line.strip()}")
        levels = {}
        for index, gate in enumerate(GATES):
            part = words[4 + 4 * index: 8 + 4 * index]
            if part[0] != {"main": "main", "post": "post", "t": "dqs_t", "c": "dqs_c"}[gate]:
                raise ValueError(f"a mode_state line names {part[0]} where {gate} stands: {line.strip()}")
            levels[gate] = tuple(float(word) for word in part[1:])
        states.append((tuple(int(word) for word in words[1:4]), levels))
    if sorted(state for state, _ in states) != [(t, e, d) for t in (0, 1) for e in (0, 1) for d in (0, 1)]:
        raise ValueError(f"the run printed {len(states)} mode states, not each of the eight once")
    return states


def mode_table_errors(states, vdd, share=OFF_RAIL):
    """Entries (UP or DN of one gate in one state) more than share of VDD off the rail that the mode table gives."""
    if not vdd > 0:
        raise ValueError(f"VDD is {vdd}")
    errors = 0
    for (term, en, d), levels in states:
        for gate, (_, up, dn) in levels.items():
            wanted = expected(term, en, 1 - d if gate in INVERTED else d)
            for level, rail in zip(finite([up, dn], f"{gate}'s levels"), wanted):
                errors += int(abs(level - rail * vdd) > share * vdd)
    return errors


def delays(time, data, out, threshold, data_edge, out_edge):
    """For each crossing of threshold by data in data_edge, the time to out's first crossing in out_edge after it (s);
    out must cross once after each data edge, before the next data edge of either direction."""
    time, data, out = finite(time, "the time"), finite(data, "D"), finite(out, "the output")
    found = crossings(time, data, threshold, data_edge, "D")
    if found.size == 0:
        raise ValueError(f"D has no {data_edge} at {threshold:.3g} V")
    every = crossings(time, data, threshold, "both", "D")
    answers = crossings(time, out, threshold, out_edge, "the output")
    result = []
    for instant in found:
        later = every[every > instant]
        limit = later[0] if later.size else time[-1]
        after = answers[(answers > instant) & (answers <= limit)]
        if after.size != 1:
            raise ValueError(f"the output crossed {after.size} times in {out_edge} after D's {data_edge} at "
                             f"{instant * 1e12:.1f} ps")
        result.append(after[0] - instant)
    return np.array(result)


def gate_delays(time, data, up, dn, vdd):
    """{up_rise, up_fall, dn_rise, dn_fall} of a gate in write mode (s), each the one D edge's: UP follows D, DN
    its inverse."""
    half = vdd / 2
    found = {"up_rise": delays(time, data, up, half, "rise", "rise"),
             "up_fall": delays(time, data, up, half, "fall", "fall"),
             "dn_rise": delays(time, data, dn, half, "fall", "rise"),
             "dn_fall": delays(time, data, dn, half, "rise", "fall")}
    if any(values.size != 1 for values in found.values()):
        raise ValueError("D must rise and fall once in write mode")
    return {key: float(values[0]) for key, values in found.items()}


def added(now, before):
    """{edge: now - before} (s) over the same edges, and the largest of them."""
    if set(now) != set(before) or not now:
        raise ValueError("the delays now and before TERM must name the same edges")
    difference = {key: float(finite([now[key]], key)[0] - finite([before[key]], key)[0]) for key in now}
    return difference, max(difference.values())


def write_delays(table, vdd):
    """Figures of the write-mode part: each timed gate's delays now, before TERM and added (ps), and the largest
    added (added_delay_ps)."""
    inside = table["time"] < SWAP_FIRST - SWAP_SPACING / 4
    time = table["time"][inside]
    figures, worst = {}, []
    for name, (now, before) in TIMED.items():
        found = [gate_delays(time, *(table[probe][inside] for probe in probes), vdd) for probes in (now, before)]
        difference, largest = added(*found)
        worst.append(largest)
        for edge in found[0]:
            figures[f"{name}_{edge}_ps"] = found[0][edge] * 1e12
            figures[f"{name}_{edge}_before_term_ps"] = found[1][edge] * 1e12
            figures[f"{name}_{edge}_added_ps"] = difference[edge] * 1e12
    figures["added_delay_ps"] = max(worst) * 1e12
    return figures


def overlap(time, up, dn, threshold):
    """The longest span for which up and dn are both above threshold (s); 0 if they never are together."""
    time, up, dn = finite(time, "the time"), finite(up, "UP"), finite(dn, "DN")
    if not time.shape == up.shape == dn.shape:
        raise ValueError("UP, DN and the time must be as long as each other")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("the time must rise")
    both = np.minimum(up, dn)
    starts = list(crossings(time, both, threshold, "rise", "UP and DN"))
    ends = list(crossings(time, both, threshold, "fall", "UP and DN"))
    if both[0] > threshold:
        starts.insert(0, time[0])
    if both[-1] > threshold:
        ends.append(time[-1])
    if len(starts) != len(ends):
        raise ValueError("UP and DN's spans above the threshold do not pair up")
    return max((end - start for start, end in zip(starts, ends)), default=0.0)


def both_peak(up, dn):
    """The highest level that UP and DN reach together: the largest over time of the lower of the two (V)."""
    up, dn = finite(up, "UP"), finite(dn, "DN")
    if up.shape != dn.shape:
        raise ValueError("UP and DN must be as long as each other")
    return float(np.max(np.minimum(up, dn)))


def input_charge(time, current, start, stop):
    """The charge drawn through a 0 V source from start to stop (C), its sign dropped."""
    time, current = finite(time, "the time"), finite(current, "the current")
    if time.shape != current.shape:
        raise ValueError("the current must be as long as the time")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the span {start * 1e12:.1f} to {stop * 1e12:.1f} ps is not inside the run")
    inside = (time > start) & (time < stop)
    at = np.r_[start, time[inside], stop]
    value = np.r_[np.interp(start, time, current), current[inside], np.interp(stop, time, current)]
    return abs(float(np.trapezoid(value, at)))


def table_text(states, corner):
    """The mode table as the run found it, for the datasheet (V)."""
    lines = [f"Mode table at {corner.name}, tx_gate bench, schematic: each gate's UP and DN (V) from operating points",
             "", "| TERM | EN | D | " + " | ".join(f"{gate} UP, DN" for gate in GATES) + " |",
             "|---|---|---|" + "---|" * len(GATES)]
    for (term, en, d), levels in states:
        cells = [f"{levels[gate][1]:.3f}, {levels[gate][2]:.3f}" for gate in GATES]
        lines.append(f"| {term} | {en} | {d} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
