"""Strobe bench: DQS pads to the slicer clock pins on transistors, at the code that the replica loop holds.

The deck is benches/strobe.sp, a plain ngspice deck; this bench writes the stimulus (the read gate and the DQS
drivers) and the parameters of each of its three runs, runs them and reads the results."""

import numpy as np

from . import odt, slicer, spice
from .eye import crossings
from .corner import BenchError, Corner

UNIT_INTERVAL = 1 / 12e9
PERIOD = 2 * UNIT_INTERVAL  # DQS at 6 GHz, both edges sample
EDGE = 20e-12
RAMP = 100e-12  # supplies and sources from 0 V
START = 200e-12  # first DQS edge

CYCLES = 8
SETTLE_CYCLES = 3
GATED_SPAN = 600e-12
GATED_FROM = RAMP + 100e-12  # clocks still rising 80 mV short of VDD at the ramp's end, tt

# read gate opening from rest: the gate low since power-up (the receiver's bias off), the DRAM driving DQS from
# START, the gate's 50 % a quarter period after a DQS_T edge so that no pad edge meets it
GATE_OPEN = START + EDGE / 2 + 2 * PERIOD + PERIOD / 4
OPENING_CYCLES = 30            # DQS cycles simulated in all
STEADY_CYCLES = 4              # the last whole cycles give the steady-state timing
STEADY_SPREAD = 0.2e-12        # ... which must agree within this
SETTLED = 1e-12                # an edge is settled within this of the steady-state timing

LEVELS = ["spice/slicer.spice", "spice/strobe.spice"]
# the columns of strobe.txt, as benches/strobe.sp writes them
COLUMNS = ["pad_t", "pad_c", "strobe_en", "clock_true", "clock_complement", "clk_e", "clk_o"]
GATED_COLUMNS = ["clk_e", "clk_o"]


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
    """The read gate's source: rising with the supplies (enable True), low (False), or rising in one EDGE from
    the time that enable gives as its 50 % point. The deck takes it through the bench's 100 ohm."""
    if enable is True or enable is False:
        level = ramped(vdd) if enable else "0"
    else:
        level = f"pwl(0 0 {enable - EDGE / 2:.6g} 0 {enable + EDGE / 2:.6g} {vdd})"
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



def clock_stimulus(vdd, vddq):
    """The read gate open with the supplies, DQS toggling for CYCLES cycles from START."""
    return [read_gate(vdd, True), *drivers(1, 0, vddq)]


def gated_stimulus(vdd, vddq):
    """Read gate low with both DQS pads parked at VDDQ, as in the idle window."""
    return [read_gate(vdd, False), *drivers(1, 1, vddq)]


def opening_stimulus(vdd, vddq):
    """The read gate opens at GATE_OPEN from rest while the DRAM drives DQS; OPENING_CYCLES cycles in all."""
    return [read_gate(vdd, GATE_OPEN), *drivers(1, 0, vddq, OPENING_CYCLES)]


# each run: its stimulus, its stop time, and the start of the strobe current's average
RUNS = {
    "strobe_clock": (clock_stimulus, START + CYCLES * PERIOD, START + SETTLE_CYCLES * PERIOD),
    "strobe_gated": (gated_stimulus, GATED_SPAN, GATED_FROM),
    "strobe_opening": (opening_stimulus, START + OPENING_CYCLES * PERIOD, GATE_OPEN),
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


def gated_droop(table, vdd):
    """The most that CLK_E or CLK_O falls below VDD from GATED_FROM on (negative if both stay above)."""
    droops = []
    for name in GATED_COLUMNS:
        time, values = waveform(table["time"], table[name], name)
        settled = values[time >= GATED_FROM]
        if settled.size < 2:
            raise BenchError(f"{name}: the gated run holds no samples after {GATED_FROM * 1e12:.0f} ps")
        droops.append(vdd - settled.min())
    return float(max(droops))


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


def measure():
    corner = Corner.from_environment()
    folder = corner.folder
    code, _ = odt.held_code(corner, folder)

    table, output = run(corner, folder, "strobe_clock", code)
    figures = {"strobe_code": code}
    figures.update(clock_figures(table, corner.vdd))
    current, = spice.need(spice.measures(output), "strobe_current")
    figures["strobe_power_uw"] = -current * corner.vdd * 1e6

    gated, _ = run(corner, folder, "strobe_gated", code)
    figures["gated_clk_droop_mv"] = gated_droop(gated, corner.vdd) * 1e3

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
