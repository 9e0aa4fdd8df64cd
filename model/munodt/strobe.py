"""Strobe bench: DQS pads to the slicer clock pins on transistors, at the code that the replica loop holds.

The deck is benches/strobe.sp, a plain ngspice deck; this bench writes the stimulus (the read gate, the DQS
drivers and the move of the IP's VDD) and the parameters of each of its runs, runs them and reads the results.
The receiver is biased (ON) in every run, as for the whole read mode. The supply runs also time the CTLE on
benches/ctle_supply.sp under the same step on VDD."""

import numpy as np

from . import odt, slicer, spice
from .eye import crossings
from .corner import BenchError, Corner, bench_parts

UNIT_INTERVAL = 1 / 12e9
PERIOD = 2 * UNIT_INTERVAL  # DQS at 6 GHz, both edges sample
EDGE = 20e-12
RAMP = 100e-12  # supplies and sources from 0 V
START = 200e-12  # first DQS edge

CYCLES = 8
SETTLE_CYCLES = 3

# read gate low: DQS toggling from START, static (DQS_T low, DQS_C high) for a cycle, then released (both pads
# at VDDQ, as the DRAM's driver off and the ODT leave them); CLK_E must rest low and CLK_O high throughout
GATED_CYCLES = 3
GATED_RELEASE = START + GATED_CYCLES * PERIOD + PERIOD
GATED_SPAN = GATED_RELEASE + 400e-12
GATED_FROM = RAMP + 100e-12  # clocks still settling 80 mV short of their rail at the ramp's end, tt

# read gate opened and closed on a static DQS: released to TOGGLE_STATIC, then driven static; the gate's 50 %
# points, opening first
TOGGLE_STATIC = 300e-12
TOGGLE_GATES = (450e-12, 600e-12, 750e-12, 900e-12)
TOGGLE_SPAN = 1050e-12

# read gate opening as a DRAM's read burst begins (issue 22's DRAM timing): released, then one static cycle
# (DQS_T low, DQS_C high) from OPENING_STATIC, then toggling from OPENING_START; the gate's 50 % in the middle of
# the static cycle, a UI from either pad edge
OPENING_START = 1000e-12      # DQS released for 0.7 ns before its static cycle, 3.5 times the receiver's input zero
OPENING_STATIC = OPENING_START - PERIOD
GATE_OPEN = OPENING_STATIC + UNIT_INTERVAL + EDGE / 2
OPENING_CYCLES = 27            # DQS cycles simulated in all
STEADY_CYCLES = 4              # the last whole cycles give the steady-state timing
STEADY_SPREAD = 0.2e-12        # ... which must agree within this
SETTLED = 1e-12                # an edge is settled within this of the steady-state timing

# supply sensitivity (design review B5): a staircase on the IP's VDD, nominal, down and up, each level held for
# its cycles of DQS, the first after the power-up's SETTLE_CYCLES; the last TIMED_CYCLES of each level are timed
SUPPLY_STEP = 0.035
SUPPLY_LEVELS = (0.0, -SUPPLY_STEP, SUPPLY_STEP)    # the second step is 70 mV, from down to up
SUPPLY_EDGE = 20e-12
LEVEL_CYCLES = 5
TIMED_CYCLES = 3
LEVEL_SPREAD = 0.2e-12          # a level's timed edges agree within this, else it has not settled
SUPPLY_TOLERANCE = 0.1          # the supply seen on the deck's VDD, relative to the step asked for
# The sine: 500 MHz lies at the top of the few hundred MHz where a package's supply resonates, so a path that
# follows it there follows it below; its 2 ns period is 90 times the path's delay, and the step's and the sine's
# sensitivities are printed side by side to show that it does. A period holds 12 DQS cycles, 24 timed edges.
SINE_AMPLITUDE = 0.020
SINE_FREQUENCY = 500e6
SINE_PERIODS = 1
# the CTLE under the same staircase (benches/ctle_supply.sp): on each level, pad edges rising, falling, rising,
# falling, CTLE_SPACING apart after a long run, as in the slicer bench's ctle_delay
CTLE_FIRST = 0.4e-9
CTLE_SPACING = 0.4e-9
CTLE_TOGGLES = 4
CTLE_LEAD = 20e-12              # the CTLE's peaking makes its output cross before its input
CTLE_LEVELS = ["spice/slicer.spice"]
CTLE_COLUMNS = ["in", "ref", "outp", "outn", "vdd"]

PARTS = ("timing", "gate", "supply")   # python -m munodt.bench strobe [PART...]; none named runs all
LEVELS = ["spice/slicer.spice", "spice/strobe.spice"]
# the columns of strobe.txt, as benches/strobe.sp writes them
COLUMNS = ["pad_t", "pad_c", "strobe_en", "clock_true", "clock_complement", "clk_e", "clk_o", "vdd", "vdd_strobe"]
GATED_COLUMNS = ["clk_e", "clk_o"]
PAD_STATIC = 0.25               # DQS_T - DQS_C below -PAD_STATIC of VDD: a driven static DQS
PAD_RELEASED = 0.05             # both pads within this fraction of VDD of it: released


# ------------------------------------------------------------------ measurement

def waveform(time, values, name="waveform"):
    """time and values as equal, finite 1-D arrays, time rising strictly."""
    try:
        time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is not an array of numbers") from None
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise BenchError(f"{name}: time and values must be 1-D, of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise BenchError(f"{name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{name}: time does not rise strictly")
    return time, values


def delays(references, targets, longest, name="delay"):
    """For every reference time, the time to the first target after it. Each must lie within longest, so a
    missed or extra edge fails instead of pairing with the wrong cycle."""
    references, targets = np.asarray(references, dtype=float), np.asarray(targets, dtype=float)
    if references.size == 0:
        raise BenchError(f"{name}: no reference edge")
    found = np.searchsorted(targets, references, side="right")
    if np.any(found >= targets.size):
        raise BenchError(f"{name}: a reference edge at {references[found >= targets.size][0] * 1e12:.1f} ps has no edge after it")
    result = targets[found] - references
    if np.any(result > longest):
        raise BenchError(f"{name}: {result.max() * 1e12:.1f} ps exceeds {longest * 1e12:.1f} ps, an edge is missing")
    if np.unique(found).size != found.size:
        raise BenchError(f"{name}: two reference edges pair with one target edge")
    return result


def spacing_error(first, second, name="spacing"):
    """How far each second edge lies from half way between one first edge and the next: the duty-cycle
    error of the two sampling clocks, signed, positive when the second is late."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.size < 2:
        raise BenchError(f"{name}: two first edges or more are needed")
    errors = []
    for start, stop in zip(first[:-1], first[1:]):
        inside = second[(second > start) & (second < stop)]
        if inside.size != 1:
            raise BenchError(f"{name}: {inside.size} second edges between {start * 1e12:.1f} and {stop * 1e12:.1f} ps, not 1")
        errors.append(inside[0] - (start + stop) / 2)
    return np.array(errors)


def sampling_error(clock_delay, aperture, ctle_delay, unit_interval=UNIT_INTERVAL):
    """Sampling instant from the eye centre: t_CLK + t_ap - t_CTLE - UI/2."""
    return clock_delay + aperture - ctle_delay - unit_interval / 2


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def window(times, start, stop):
    return times[(times > start) & (times < stop)]


# ------------------------------------------------------------------ stimulus

def ramped(level):
    return f"pwl(0 0 {RAMP} {level})"


def read_gate(vdd, enable):
    """The read gate's source: rising with the supplies (enable True), low (False), or toggling in one EDGE at
    each time that enable gives as a 50 % point, rising first (a number or a sequence). The deck takes it
    through the bench's 100 ohm."""
    if enable is True or enable is False:
        level = ramped(vdd) if enable else "0"
    else:
        times = [float(enable)] if np.ndim(enable) == 0 else [float(at) for at in enable]
        if not times or np.any(np.diff(times) <= EDGE) or times[0] <= EDGE / 2:
            raise BenchError(f"read gate times {times} must rise, EDGE or more apart, after 0")
        points, now = [(0.0, 0.0)], 0.0
        for at in times:
            following = vdd if now == 0.0 else 0.0
            points += [(at - EDGE / 2, now), (at + EDGE / 2, following)]
            now = following
        level = "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"
    return f"vstrobe_en strobe_en_source 0 {level}"


def driver(first, second, vddq, cycles):
    """A DQS driver: ramps to first with the supplies, then toggles between first and second from START,
    one EDGE-long ramp every half period."""
    points = [(0.0, 0.0), (RAMP, first * vddq)]
    levels = (first, second)
    for index in range(2 * cycles):
        begin = START + index * PERIOD / 2
        points += [(begin, levels[index % 2] * vddq), (begin + EDGE, levels[(index + 1) % 2] * vddq)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def drivers(high, low, vddq, cycles=CYCLES):
    """Both DQS drivers, into the deck's 40 ohm and pads. DQS_T's driver goes from low to high, DQS_C's the other
    way, both as fractions of VDDQ."""
    return [f"vdrive_{pin} drive_{pin} 0 {driver(first, second, vddq, cycles)}"
            for pin, (first, second) in (("t", (low, high)), ("c", (high, low)))]



def dram_drivers(vddq, cycles, start, static_from=None, release_at=None):
    """Both DQS drivers as a DRAM drives a read burst: released (both at VDDQ) until static_from, if given, then
    static (DQS_T low, DQS_C high); cycles cycles toggling from start, one EDGE-long ramp every half period,
    ending static; released again from release_at, if given. Each change begins at its time."""
    low, high = 0.0, vddq
    true = [(0.0, 0.0), (RAMP, high if static_from is not None else low)]
    complement = [(0.0, 0.0), (RAMP, high)]
    changes = ([(static_from, low, high)] if static_from is not None else [])
    changes += [(start + index * PERIOD / 2, (high, low)[index % 2], (low, high)[index % 2])
                for index in range(2 * cycles)]
    changes += ([(release_at, high, high)] if release_at is not None else [])
    if np.any(np.diff([RAMP] + [at for at, _, _ in changes]) < EDGE):
        raise BenchError("the DQS drivers' changes must follow the ramp and each other by EDGE or more")
    for at, level_t, level_c in changes:
        true += [(at, true[-1][1]), (at + EDGE, level_t)]
        complement += [(at, complement[-1][1]), (at + EDGE, level_c)]
    return [f"vdrive_{pin} drive_{pin} 0 pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"
            for pin, points in (("t", true), ("c", complement))]


STEADY_SUPPLY = "vsupply_move supply_move 0 0"


def clock_stimulus(vdd, vddq):
    """The read gate open with the supplies, DQS toggling for CYCLES cycles from START."""
    return [read_gate(vdd, True), *drivers(1, 0, vddq), STEADY_SUPPLY]


def gated_stimulus(vdd, vddq):
    """Read gate low: DQS toggling GATED_CYCLES cycles from START, static, then released at GATED_RELEASE."""
    return [read_gate(vdd, False), *dram_drivers(vddq, GATED_CYCLES, START, release_at=GATED_RELEASE),
            STEADY_SUPPLY]


def toggle_stimulus(vdd, vddq):
    """DQS released, then static from TOGGLE_STATIC; the read gate opens and closes at TOGGLE_GATES."""
    return [read_gate(vdd, TOGGLE_GATES), *dram_drivers(vddq, 0, TOGGLE_SPAN, static_from=TOGGLE_STATIC),
            STEADY_SUPPLY]


def opening_stimulus(vdd, vddq):
    """A read burst's start: DQS released, static from OPENING_STATIC, toggling from OPENING_START; the read gate
    opens at GATE_OPEN, in the static cycle; OPENING_CYCLES cycles in all."""
    return [read_gate(vdd, GATE_OPEN), *dram_drivers(vddq, OPENING_CYCLES, OPENING_START, OPENING_STATIC),
            STEADY_SUPPLY]


def cycle_time(cycle):
    """The DQS_T pad crossing that begins a DQS cycle."""
    return START + EDGE / 2 + cycle * PERIOD


def boundary(cycle):
    """Half way between the DQS_C crossing that ends cycle - 1 and the DQS_T crossing that begins cycle: where a
    supply step is centred, and where a timed window begins or ends."""
    return cycle_time(cycle) - PERIOD / 4


def staircase(levels=SUPPLY_LEVELS):
    """[(first cycle, end cycle, level)] of the supply staircase: the first level holds SETTLE_CYCLES +
    TIMED_CYCLES cycles, each other LEVEL_CYCLES."""
    spans, begin = [], 0
    for index, level in enumerate(levels):
        end = begin + (SETTLE_CYCLES + TIMED_CYCLES if index == 0 else LEVEL_CYCLES)
        spans.append((begin, end, level))
        begin = end
    return spans


def timed_window(span):
    """The reference times of a level's timed edges, its last TIMED_CYCLES cycles; the window ends an eighth of a
    period before the next step, whose ramp begins SUPPLY_EDGE / 2 before its centre."""
    _, end, _ = span
    return boundary(end - TIMED_CYCLES), boundary(end) - PERIOD / 8


def steps(times, levels, edge=SUPPLY_EDGE):
    """A pwl source into supply_move: 0 V from the start, then a ramp of edge centred on each time to its level."""
    points, level = [(0.0, 0.0)], 0.0
    for at, new in zip(times, levels):
        points += [(at - edge / 2, level), (at + edge / 2, new)]
        level = new
    return "vsupply_move supply_move 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def step_cycles():
    return staircase()[-1][1]


def sine_start():
    return boundary(SETTLE_CYCLES)


def sine_cycles():
    """SETTLE_CYCLES, the sine's periods in DQS cycles, and one more for the last edges to reach the clocks."""
    return SETTLE_CYCLES + round(SINE_PERIODS / SINE_FREQUENCY / PERIOD) + 1


def supply_step_stimulus(vdd, vddq):
    """The read gate open with the supplies, DQS toggling, and VDD stepping through the staircase."""
    spans = staircase()
    return [read_gate(vdd, True), *drivers(1, 0, vddq, step_cycles()),
            steps([boundary(begin) for begin, _, _ in spans[1:]], [level for _, _, level in spans[1:]])]


def supply_sine_stimulus(vdd, vddq):
    """The read gate open with the supplies, DQS toggling, and a sine on VDD from sine_start()."""
    return [read_gate(vdd, True), *drivers(1, 0, vddq, sine_cycles()),
            f"vsupply_move supply_move 0 sin(0 {SINE_AMPLITUDE:.6g} {SINE_FREQUENCY:.6g} {sine_start():.6g})"]


# each run: its stimulus, its stop time, and the start of the strobe current's average
RUNS = {
    "strobe_clock": (clock_stimulus, START + CYCLES * PERIOD, START + SETTLE_CYCLES * PERIOD),
    "strobe_gated": (gated_stimulus, GATED_SPAN, GATED_FROM),
    "strobe_gate_toggle": (toggle_stimulus, TOGGLE_SPAN, TOGGLE_GATES[0]),
    "strobe_opening": (opening_stimulus, OPENING_START + OPENING_CYCLES * PERIOD, GATE_OPEN),
    "strobe_supply_step": (supply_step_stimulus, START + step_cycles() * PERIOD, START + SETTLE_CYCLES * PERIOD),
    "strobe_supply_sine": (supply_sine_stimulus, START + sine_cycles() * PERIOD, START + SETTLE_CYCLES * PERIOD),
}


def run(corner, folder, name, code):
    """One run of benches/strobe.sp: its table (every column of strobe.txt) and its log."""
    stimulus, stop, settled = RUNS[name]
    params = {**odt.code_params(code), "t_stop": repr(stop), "t_settled": repr(settled)}
    output = spice.run_deck(corner, folder, name, "strobe", params, stimulus(corner.vdd, corner.vddq), LEVELS)
    return spice.read_table(folder / "strobe.txt", COLUMNS), output


# ------------------------------------------------------------------ bench

def clock_figures(table, vdd):
    time = table["time"]
    half = vdd / 2
    difference = table["pad_t"] - table["pad_c"]
    # the first cycles settle; the last pad edges get half a period to reach the pins
    after, before = START + SETTLE_CYCLES * PERIOD, time[-1] - PERIOD / 2
    true_rise = window(crossings(time, difference, 0.0, "rise", "DQS pads"), after, before)
    complement_rise = window(crossings(time, difference, 0.0, "fall", "DQS pads"), after, before)
    edges = {name: crossings(time, table[name], half, "rise", name) for name in ("clk_e", "clk_o")}
    # CLK_E is the code cell's inverse of the receiver's complement output
    complement_fall = crossings(time, table["clock_complement"], half, "fall", "clock_complement")

    even = delays(true_rise, edges["clk_e"], PERIOD / 2, "DQS_T to CLK_E")
    odd = delays(complement_rise, edges["clk_o"], PERIOD / 2, "DQS_C to CLK_O")
    receiver = delays(true_rise, complement_fall, PERIOD / 2, "DQS_T to CKC falling")
    chain = delays(true_rise + receiver, edges["clk_e"], PERIOD / 2, "CKC falling to CLK_E")
    duty = spacing_error(window(edges["clk_e"], after, time[-1]), window(edges["clk_o"], after, time[-1]),
                         "CLK_E to CLK_O")
    return {
        "strobe_delay_ps": float(even.mean() * 1e12),
        "strobe_delay_odd_ps": float(odd.mean() * 1e12),
        "dqs_amp_share_ps": float(receiver.mean() * 1e12),
        "code_chain_share_ps": float(chain.mean() * 1e12),
        "clk_duty_error_ps": worst(duty) * 1e12,
        "strobe_cycle_spread_ps": float((np.ptp(even) if even.size > 1 else 0.0) * 1e12),
        "dqs_pad_low_mv": float(table["pad_t"][time > after].min() * 1e3),
    }


def clock_rest(table, vdd, start, name="rest"):
    """The largest excursion of CLK_E from VSS or of CLK_O from VDD from start on: the read gate's rest state, as
    a static DQS (DQS_T low, DQS_C high) leaves the clocks."""
    time, _ = waveform(table["time"], table["clk_e"], "clk_e")
    return slicer.rest_error(time, {"CLK_E": table["clk_e"]}, {"CLK_O": table["clk_o"]}, vdd, start, name)


def gated_rest(table, vdd):
    """The gated run's rest error from GATED_FROM on, once the run is seen to have toggled DQS, held it static
    and released it."""
    time, difference = waveform(table["time"], table["pad_t"] - table["pad_c"], "DQS pads")
    toggles = crossings(time, difference, 0.0, "rise", "DQS pads")
    toggles = toggles[(toggles > START) & (toggles < GATED_RELEASE)]
    if toggles.size != GATED_CYCLES:
        raise BenchError(f"gated run: DQS_T rose across DQS_C {toggles.size} times, not {GATED_CYCLES}")
    static = (time > GATED_RELEASE - PERIOD / 2) & (time < GATED_RELEASE)
    if not np.all(difference[static] < -PAD_STATIC * vdd):
        raise BenchError("gated run: DQS was not static (DQS_T low, DQS_C high) before its release")
    released = time > GATED_RELEASE + PERIOD
    for pad in ("pad_t", "pad_c"):
        if not np.all(np.abs(table[pad][released] - vdd) < PAD_RELEASED * vdd):
            raise BenchError(f"gated run: {pad} did not rest at VDD once released")
    return clock_rest(table, vdd, GATED_FROM, "gated run")


def gate_glitch(table, vdd, gates=TOGGLE_GATES):
    """The largest excursion of CLK_E from VSS or CLK_O from VDD from the read gate's first change on, while it
    opens and closes at gates on a static DQS. The gate must cross VDD/2 near each time given, rising first, and
    DQS must stay static (DQS_T low, DQS_C high) throughout."""
    time, gate = waveform(table["time"], table["strobe_en"], "read gate")
    found = crossings(time, gate, vdd / 2, "both", "read gate")
    rising = crossings(time, gate, vdd / 2, "rise", "read gate")
    if found.size != len(gates) or np.any(np.abs(found - np.asarray(gates)) > EDGE) or rising.size == 0 \
            or rising[0] != found[0]:
        raise BenchError(f"gate toggle run: the read gate crossed VDD/2 at {np.round(found * 1e12, 1)} ps, not at "
                         f"{np.round(np.asarray(gates) * 1e12, 1)} ps rising first")
    start = gates[0] - EDGE
    difference = table["pad_t"] - table["pad_c"]
    if not np.all(difference[time >= start] < -PAD_STATIC * vdd):
        raise BenchError("gate toggle run: DQS was not static (DQS_T low, DQS_C high) while the gate moved")
    return clock_rest(table, vdd, start, "gate toggle run")


def edge_timing(references, clock, stop, period=PERIOD):
    """For each reference edge, the delay to the one clock rising edge before the next reference of its kind
    (one period on), or None where there is none or more than one. References less than a period before stop
    are left out, since their clock edge may fall outside the run."""
    references = np.asarray(references, dtype=float)
    clock = np.asarray(clock, dtype=float)
    result = []
    for reference in references[references < stop - period]:
        inside = clock[(clock > reference) & (clock < reference + period)]
        result.append((float(reference), float(inside[0] - reference) if inside.size == 1 else None))
    return result


def gate_settling(table, vdd, opened):
    """DQS edges from the read gate's opening until CLK_E and CLK_O keep within SETTLED of their steady-state
    timing, and the time from the gate's 50 % to that edge. Each DQS_T rise times CLK_E, each DQS_C rise CLK_O;
    an edge with no clock edge, or two, is unsettled. The steady state is the mean of the last STEADY_CYCLES
    edges of each clock, which must agree within STEADY_SPREAD, else the run is too short to tell."""
    time = table["time"]
    difference = table["pad_t"] - table["pad_c"]
    stop = time[-1]
    edges = []
    steady = {}
    for name, sense in (("clk_e", "rise"), ("clk_o", "fall")):
        references = crossings(time, difference, 0.0, sense, "DQS pads")
        timed = [(at, delay) for at, delay in edge_timing(references, crossings(time, table[name], vdd / 2, "rise",
                                                                                name), stop) if at > opened]
        if len(timed) < STEADY_CYCLES + 1:
            raise BenchError(f"{name}: {len(timed)} DQS edges after the gate opened, too few to judge settling")
        last = [delay for _, delay in timed[-STEADY_CYCLES:]]
        if any(delay is None for delay in last):
            raise BenchError(f"{name}: the last {STEADY_CYCLES} DQS edges do not each give one clock edge")
        if np.ptp(last) > STEADY_SPREAD:
            raise BenchError(f"{name}: still moving {np.ptp(last) * 1e12:.2f} ps over the last {STEADY_CYCLES} "
                             "cycles, the run is too short for a steady state")
        steady[name] = float(np.mean(last))
        edges += [(at, delay is not None and abs(delay - steady[name]) <= SETTLED) for at, delay in timed]
    edges.sort()
    settled = [good for _, good in edges]
    first = len(settled)
    while first > 0 and settled[first - 1]:
        first -= 1
    if first == len(settled):
        raise BenchError("the clocks never settled after the read gate opened")
    return {"gate_settle_edges": first + 1, "gate_settle_ps": (edges[first][0] - opened) * 1e12,
            "gate_first_edge_ps": (edges[0][0] - opened) * 1e12}


# ------------------------------------------------------------------ supply sensitivity

def clock_edges(table, vdd, after):
    """{clock: (reference times, delays)}: each DQS_T pad crossing after `after` to the next CLK_E rise, each DQS_C
    crossing to the next CLK_O rise. Pad crossings in the run's last quarter period are left out, since their
    clock edge may fall outside the run; an edge later than that fails in delays()."""
    time, values = waveform(table["time"], table["pad_t"] - table["pad_c"], "DQS pads")
    found = {}
    for clock, sense in (("clk_e", "rise"), ("clk_o", "fall")):
        references = window(crossings(time, values, 0.0, sense, "DQS pads"), after, time[-1] - PERIOD / 4)
        edges = crossings(time, table[clock], vdd / 2, "rise", clock)
        found[clock] = (references, delays(references, edges, PERIOD / 2, f"DQS to {clock}"))
    return found


def level_delay(references, values, span, count, spread=LEVEL_SPREAD, name="level"):
    """The mean of the values whose reference lies in span (start, stop): there must be count of them, and they
    must agree within spread, else the level has not settled or an edge is missing."""
    references, values = np.asarray(references, dtype=float), np.asarray(values, dtype=float)
    inside = values[(references >= span[0]) & (references < span[1])]
    if inside.size != count:
        raise BenchError(f"{name}: {inside.size} timed edges between {span[0] * 1e12:.1f} and {span[1] * 1e12:.1f} ps, "
                         f"not {count}")
    if not np.all(np.isfinite(inside)):
        raise BenchError(f"{name}: a delay that is not finite")
    if np.ptp(inside) > spread:
        raise BenchError(f"{name}: the timed edges spread {np.ptp(inside) * 1e12:.3f} ps, more than "
                         f"{spread * 1e12:.3f} ps: the delay has not settled on this level")
    return float(inside.mean())


def supply_level(time, supply, span, name="supply"):
    """The mean of a supply waveform over span."""
    time, supply = waveform(time, supply, name)
    inside = supply[(time >= span[0]) & (time < span[1])]
    if inside.size < 2:
        raise BenchError(f"{name}: no samples between {span[0] * 1e12:.1f} and {span[1] * 1e12:.1f} ps")
    return float(inside.mean())


def need_supply_levels(measured, asked, step=SUPPLY_STEP, tolerance=SUPPLY_TOLERANCE, name="supply"):
    """Fail unless each measured level lies where the staircase put it (relative to the first level), within
    tolerance of a step: a deck whose VDD did not move must not read as a path that does not follow it."""
    for got, want in zip(measured[1:], asked[1:]):
        if abs((got - measured[0]) - (want - asked[0])) > tolerance * step:
            raise BenchError(f"{name}: moved {(got - measured[0]) * 1e3:+.2f} mV, not {(want - asked[0]) * 1e3:+.2f} mV")


def sensitivity(delay, base_delay, supply, base_supply):
    """Delay change per supply change, in ps/mV (seconds and volts in)."""
    if abs(supply - base_supply) < 1e-6:
        raise BenchError("the supply did not move between the levels compared")
    return (delay - base_delay) / (supply - base_supply) * 1e12 / 1e3


def staircase_figures(table, vdd, spans=None):
    """Each clock's settled delay on each level of the staircase, and the strobe path's sensitivity to the down
    and to the up step in ps/mV (both clocks' mean). Each level's supply is read on the deck's VDD and on the
    strobe path's supply."""
    spans = staircase() if spans is None else spans
    windows = [timed_window(span) for span in spans]
    edges = clock_edges(table, vdd, windows[0][0])
    supplies = []
    for column in ("vdd", "vdd_strobe"):
        levels = [supply_level(table["time"], table[column], span, column) for span in windows]
        need_supply_levels(levels, [vdd + level for _, _, level in spans], name=column)
        supplies.append(levels)
    supply = supplies[1]
    level_delays = {clock: [level_delay(references, values, span, TIMED_CYCLES, name=f"{clock} level {index}")
                            for index, span in enumerate(windows)]
                    for clock, (references, values) in edges.items()}
    figures = {}
    for index, label in ((1, "down"), (2, "up")):
        figures[f"strobe_supply_{label}_ps_per_mv"] = float(np.mean([
            sensitivity(found[index], found[0], supply[index], supply[0]) for found in level_delays.values()]))
    for index, label in enumerate(("nominal", "down", "up")):
        figures[f"strobe_delay_{label}_ps"] = float(np.mean([found[index] for found in level_delays.values()])) * 1e12
    return figures


def sine_response(times, values, groups, start, frequency=SINE_FREQUENCY, name="sine"):
    """Least-squares fit of values = offset of its group + a sin(w (t - start)) + b cos(w (t - start)), w = 2 pi
    frequency: returns (a, b). The times must span a whole period, and every group must hold four points."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    groups = np.asarray(groups)
    if times.ndim != 1 or times.shape != values.shape or times.shape != groups.shape:
        raise BenchError(f"{name}: times, values and groups must be 1-D and of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise BenchError(f"{name}: a value that is not finite")
    names = np.unique(groups)
    if names.size == 0 or any(np.count_nonzero(groups == group) < 4 for group in names):
        raise BenchError(f"{name}: every group needs four points or more")
    if np.ptp(times) < (1 - 1 / 8) / frequency:
        raise BenchError(f"{name}: the points span {np.ptp(times) * 1e12:.0f} ps, less than a period")
    phase = 2 * np.pi * frequency * (times - start)
    columns = [(groups == group).astype(float) for group in names] + [np.sin(phase), np.cos(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return float(solution[-2]), float(solution[-1])


def sine_figures(table, vdd, start=None, amplitude=SINE_AMPLITUDE, frequency=SINE_FREQUENCY):
    """The strobe path's delay under the sine on VDD: its in-phase sensitivity in ps/mV, its peak-to-peak
    modulation, and its lag behind the supply. Each edge sees the supply half way through the path (its pad
    crossing plus half its delay); the supply's own sine is fitted on the deck's VDD at the same instants."""
    start = sine_start() if start is None else start
    stop = start + SINE_PERIODS / frequency
    edges = clock_edges(table, vdd, start)
    times, values, groups = [], [], []
    for clock, (references, found) in edges.items():
        keep = references < stop
        times.append(references[keep] + found[keep] / 2)
        values.append(found[keep])
        groups += [clock] * int(np.count_nonzero(keep))
    times, values = np.concatenate(times), np.concatenate(values)
    supply = {}
    for column in ("vdd", "vdd_strobe"):
        time, level = waveform(table["time"], table[column], column)
        in_phase, quadrature = sine_response(times, np.interp(times, time, level), groups, start, frequency, column)
        if abs(in_phase - amplitude) > SUPPLY_TOLERANCE * amplitude or abs(quadrature) > SUPPLY_TOLERANCE * amplitude:
            raise BenchError(f"{column}: the sine on the deck reads {in_phase * 1e3:.2f} mV in phase and "
                             f"{quadrature * 1e3:.2f} mV in quadrature, not {amplitude * 1e3:.1f} mV")
        supply[column] = in_phase
    in_phase, quadrature = sine_response(times, values, groups, start, frequency, "strobe delay")
    return {"strobe_sine_ps_per_mv": in_phase / supply["vdd_strobe"] * 1e12 / 1e3,
            "strobe_sine_delay_pp_ps": 2 * float(np.hypot(in_phase, quadrature)) * 1e12,
            "strobe_sine_lag_degrees": lag_degrees(in_phase, quadrature)}


def lag_degrees(in_phase, quadrature):
    """How far a response a sin(wt) + b cos(wt) lags the quasi-static one of its sign, in degrees: a response
    k sin(wt - lag) has a = k cos(lag) and b = -k sin(lag)."""
    sign = 1.0 if in_phase >= 0 else -1.0
    return float(np.degrees(np.arctan2(-quadrature * sign, in_phase * sign)))


def ctle_toggles(levels=SUPPLY_LEVELS):
    """The pad edges of the CTLE's supply run, CTLE_TOGGLES on each level, and the steps between levels."""
    toggles = [CTLE_FIRST + index * CTLE_SPACING for index in range(CTLE_TOGGLES * len(levels))]
    changes = [toggles[index * CTLE_TOGGLES] - CTLE_SPACING / 2 for index in range(1, len(levels))]
    return toggles, changes


def ctle_stimulus(vddq, levels=SUPPLY_LEVELS):
    """The DQ pad toggling between the read levels (from low), and VDD's staircase, for benches/ctle_supply.sp."""
    low, high = vddq * 40 / 90, vddq
    toggles, changes = ctle_toggles(levels)
    return [slicer.source("in", "in", slicer.edges(low, toggles, low, high)), steps(changes, levels[1:])]


def ctle_stop(levels=SUPPLY_LEVELS):
    toggles, _ = ctle_toggles(levels)
    return toggles[-1] + CTLE_SPACING / 2


def ctle_figures(table, vdd, levels=SUPPLY_LEVELS):
    """The CTLE's delay on each level (from IN crossing REF to OUTP - OUTN crossing zero, the mean of its rising
    and falling edges, each kind agreeing within LEVEL_SPREAD) and its sensitivity to the down and the up step in
    ps/mV."""
    time = table["time"]
    toggles, changes = ctle_toggles(levels)
    found = crossings(time, table["in"] - table["ref"], 0.0, "both", "CTLE input")
    if found.size != len(toggles) or np.any(np.abs(found - np.array(toggles)) > slicer.PAD_EDGE):
        raise BenchError(f"CTLE input: {found.size} crossings, not one at each of the {len(toggles)} pad edges")
    output = crossings(time, table["outp"] - table["outn"], 0.0, "both", "CTLE output")
    delay = delays(found - CTLE_LEAD, output, CTLE_SPACING / 2, "CTLE input to output") - CTLE_LEAD
    bounds = [0.0, *changes, time[-1]]
    windows = [(bounds[index] + CTLE_SPACING / 4, bounds[index + 1]) for index in range(len(levels))]
    supply = [supply_level(time, table["vdd"], span, "CTLE vdd") for span in windows]
    need_supply_levels(supply, [vdd + level for level in levels], name="CTLE vdd")
    kinds = []
    for index, span in enumerate(windows):
        inside = (found >= span[0]) & (found < span[1])
        kinds.append([level_delay(found[inside][kind::2], delay[inside][kind::2], span, CTLE_TOGGLES // 2,
                                  name=f"CTLE level {index}, {'rising' if kind == 0 else 'falling'}")
                      for kind in (0, 1)])
    level_delays = [float(np.mean(pair)) for pair in kinds]
    figures = {f"data_supply_{label}_ps_per_mv": sensitivity(level_delays[index], level_delays[0], supply[index],
                                                             supply[0])
               for index, label in ((1, "down"), (2, "up"))}
    # the rising and the falling edge apart, down step: their difference moves the eye's edges, not its centre
    for kind, label in ((0, "rise"), (1, "fall")):
        figures[f"data_supply_{label}_ps_per_mv"] = sensitivity(kinds[1][kind], kinds[0][kind], supply[1], supply[0])
    for index, label in enumerate(("nominal", "down", "up")):
        figures[f"ctle_delay_{label}_ps"] = level_delays[index] * 1e12
    return figures


def ctle_supply(corner, folder):
    """The CTLE's run under the staircase (benches/ctle_supply.sp) and its figures."""
    log = spice.run_deck(corner, folder, "ctle_supply", "ctle_supply", {"t_stop": repr(ctle_stop())},
                         ctle_stimulus(corner.vddq), CTLE_LEVELS)
    table = spice.read_table(folder / "ctle_supply.dat", CTLE_COLUMNS)
    spice.check_range(table, corner.vdd, "ctle_supply")
    return ctle_figures(table, corner.vdd)


def supply_figures(corner, folder, code):
    """Design review B5: the strobe path's and the data path's delay per mV of the IP's VDD, from the settled
    delays before and after a step of SUPPLY_STEP down, and their difference: the strobe path's and the CTLE's
    share of the sampling point's movement against the data eye (the slicer's aperture and the DQ termination's
    pull to VDD are not in it). The up step and the sine are printed beside them."""
    step, _ = run(corner, folder, "strobe_supply_step", code)
    spice.check_range(step, corner.vdd, "strobe_supply_step")
    figures = staircase_figures(step, corner.vdd)
    sine, _ = run(corner, folder, "strobe_supply_sine", code)
    spice.check_range(sine, corner.vdd, "strobe_supply_sine")
    figures.update(sine_figures(sine, corner.vdd))
    figures.update(ctle_supply(corner, folder))
    figures["strobe_supply_ps_per_mv"] = figures["strobe_supply_down_ps_per_mv"]
    figures["data_supply_ps_per_mv"] = figures["data_supply_down_ps_per_mv"]
    figures["sampling_supply_ps_per_mv"] = figures["strobe_supply_ps_per_mv"] - figures["data_supply_ps_per_mv"]
    figures["sampling_supply_up_ps_per_mv"] = (figures["strobe_supply_up_ps_per_mv"]
                                               - figures["data_supply_up_ps_per_mv"])
    return figures


def chosen_parts(parts):
    """The parts of the bench to run, in bench order; none named means all."""
    return bench_parts("strobe", PARTS, parts)


def measure(*parts):
    chosen = chosen_parts(parts)
    corner = Corner.from_environment()
    folder = corner.folder
    code, _ = odt.held_code(corner, folder)
    figures = {"strobe_code": code}
    if "timing" in chosen:
        figures.update(timing_figures(corner, folder, code))
    if "gate" in chosen:
        figures.update(gate_figures(corner, folder, code))
    if "supply" in chosen:
        # supply sensitivity, at the corner that the bench is run at (tt in the design review)
        start = spice.cpu_seconds()
        figures.update(supply_figures(corner, folder, code))
        figures["supply_cpu_s"] = spice.cpu_seconds() - start
    return figures


def gate_figures(corner, folder, code):
    """The read gate's rest state (the gated run) and the largest clock glitch as it opens and closes on a
    static DQS (the gate toggle run), in mV and in % of the corner's VDD."""
    gated, _ = run(corner, folder, "strobe_gated", code)
    spice.check_range(gated, corner.vdd, "strobe_gated")
    rest = gated_rest(gated, corner.vdd)
    toggled, _ = run(corner, folder, "strobe_gate_toggle", code)
    spice.check_range(toggled, corner.vdd, "strobe_gate_toggle")
    glitch = gate_glitch(toggled, corner.vdd)
    return {"gated_rest_mv": rest * 1e3, "gated_rest_pct": rest / corner.vdd * 100,
            "gate_glitch_mv": glitch * 1e3, "gate_glitch_pct": glitch / corner.vdd * 100}


def timing_figures(corner, folder, code):
    """The strobe path's delay, duty cycle, power and settling after the read gate opens in a burst's static
    cycle, and the sampling point's estimate."""
    table, output = run(corner, folder, "strobe_clock", code)
    figures = clock_figures(table, corner.vdd)
    current, = spice.need(spice.measures(output), "strobe_current")
    figures["strobe_power_uw"] = -current * corner.vdd * 1e6

    opening, _ = run(corner, folder, "strobe_opening", code)
    enable = crossings(opening["time"], opening["strobe_en"], corner.vdd / 2, "rise", "read gate")
    if enable.size != 1:
        raise BenchError(f"the read gate crossed VDD/2 upward {enable.size} times, not once")
    figures.update(gate_settling(opening, corner.vdd, float(enable[0])))

    # aperture and CTLE delay from the slicer bench's own runs at this corner
    aperture = slicer.aperture_ps(corner, folder)
    ctle_delay = slicer.ctle_delay(corner, folder)["ctle_delay_ps"]
    figures["slicer_aperture_ps"] = aperture
    figures["ctle_delay_ps"] = ctle_delay
    # single edges without the channel, so an estimate: the lane's own eye is the reference
    figures["strobe_error_ps"] = worst([
        sampling_error(figures[name], aperture, ctle_delay, UNIT_INTERVAL * 1e12)
        for name in ("strobe_delay_ps", "strobe_delay_odd_ps")])
    return figures
