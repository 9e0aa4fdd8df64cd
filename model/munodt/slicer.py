"""Block bench of the data path front end: CTLE, slicer (StrongARM and SR latch) and the DQS receiver.

The decks are plain ngspice decks under benches/: slicer_timing.sp (aperture and clock-to-Q), ctle_ac.sp,
ctle_delay.sp, dqs_amp.sp and dqs_amp_gated.sp. This bench writes each run's stimulus and parameters, runs it
and reads the results."""

import math

import numpy as np

from . import odt, spice
from .eye import crossings
from .spice import check_range
from .corner import ROOT, BenchError, Corner, bench_parts

UNIT = 1 / 12e9
STROBE_PERIOD = 2 * UNIT
PAD_EDGE = 25e-12              # 0 to 100 % ramp of a data or strobe edge at the pad
SLICER_COMMON_MODE = 0.49      # the CTLE's output common mode
APERTURE_STEP = 0.010          # differential step of the aperture search
APERTURE_RESOLUTION = 0.5e-12
APERTURE_SPANS = ((0.0, UNIT / 16), (UNIT / 16, UNIT / 8))   # the flip is searched for in the first, then the next
# The run starts at its operating point and nothing moves before the first CLK edge, so the edge comes early; the
# decision is read 1.5 UI after the CLK crossing, which lags the source's edge by 11 ps at tt.
APERTURE_FIRST_EDGE = 30e-12
APERTURE_TAIL = 1.75 * UNIT    # the run's stop after the test edge
DECISION_INPUT = 0.030         # half the least eye height, differential
PEAKING_FREQUENCY = 6e9
LEVELS = ["spice/slicer.spice"]
PARTS = ("aperture", "ctle", "clock_to_q", "dqs_amp")   # python -m munodt.bench slicer [PART...]
TIMING_COLUMNS = ["clk", "inp", "inn", "q", "qb"]
PAD_COLUMNS = ["dqs_t", "dqs_c", "ckt", "ckc"]

# ---------------------------------------------------------------- measurement helpers

def first_after(times, start, what):
    later = np.asarray(times)[np.asarray(times) > start]
    if not len(later):
        raise BenchError(f"{what}: no crossing after {start * 1e12:.1f} ps")
    return float(later[0])


def gain_at(frequency, gain_db, at):
    """Gain in dB at frequency at, interpolated on a log frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.shape != gain_db.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("a response needs increasing frequencies and one gain for each")
    if not np.all(np.isfinite(gain_db)):
        raise BenchError("a response holds a gain that is not finite")
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:.3g} Hz lies outside the response, {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(np.interp(math.log10(at), np.log10(frequency), gain_db))


def peaking(frequency, gain_db, at=PEAKING_FREQUENCY):
    """(DC gain, gain at at, peaking) in dB; the lowest frequency stands for DC."""
    dc = gain_at(frequency, gain_db, frequency[0])
    high = gain_at(frequency, gain_db, at)
    return dc, high, high - dc


class FlipOutside(BenchError):
    """The flip lies outside the bracket searched: side is "early" or "late"."""

    def __init__(self, side, message):
        super().__init__(message)
        self.side = side


def find_flip(decide, early, late, resolution):
    """Step time at which decide(step) turns from the new value (True, step early) to the old one (False).

    The flip is bisected within [early, late] to within resolution, and the middle of the last bracket is
    returned. An end of the bracket that no bisection step confirmed is checked afterwards, so a flip outside
    the bracket fails (FlipOutside) at the cost of one more run, and a flip inside costs none."""
    if not late > early:
        raise BenchError(f"the search needs late > early, not {early} and {late}")

    def answer(step):
        found = decide(step)
        if not isinstance(found, (bool, np.bool_)):
            raise BenchError(f"a step at {step * 1e12:.2f} ps gave {found!r}, not a decision")
        return bool(found)

    low, high = early, late
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if answer(middle):
            low = middle
        else:
            high = middle
    if low == early and answer(early) is not True:
        raise FlipOutside("early", f"a step at {early * 1e12:.1f} ps did not give the new value")
    if high == late and answer(late) is not False:
        raise FlipOutside("late", f"a step at {late * 1e12:.1f} ps did not keep the old value")
    return 0.5 * (low + high)


def worst_clock_to_q(clock, q_edges, qb_edges):
    """Longest delay from a CLK edge to the next crossing of Q or of QB, over every CLK edge given."""
    if not len(clock):
        raise BenchError("no CLK edge to time Q from")
    return max(max(first_after(q_edges, edge, "Q") - edge, first_after(qb_edges, edge, "QB") - edge) for edge in clock)


def strobe_delay(up, down, rise_t, rise_c):
    """Mean delay from an upward DQS crossing to CKT rising and from a downward one to CKC rising; the larger."""
    if len(up) < 3 or len(down) < 3:
        raise BenchError(f"too few strobe edges to time ({len(up)} up, {len(down)} down)")
    delay_t = np.mean([first_after(rise_t, edge, "CKT") - edge for edge in up])
    delay_c = np.mean([first_after(rise_c, edge, "CKC") - edge for edge in down])
    return float(max(delay_t, delay_c))


def duty_error(rise_t, fall_t, rise_c, fall_c, period):
    """Worst of the CKT and CKC high times and of the CKT-to-CKC rising spacing, each against half a period.

    Every edge list is in time order over the same stretch of whole periods."""
    errors = []
    for rises, falls in ((rise_t, fall_t), (rise_c, fall_c)):
        for rise in rises:
            later = falls[falls > rise]
            if len(later) and later[0] - rise < period:
                errors.append(abs(later[0] - rise - period / 2))
    for rise in rise_t:
        later = rise_c[rise_c > rise]
        if len(later) and later[0] - rise < period:
            errors.append(abs(later[0] - rise - period / 2))
    if len(errors) < 3:
        raise BenchError(f"too few whole strobe periods to judge the duty cycle ({len(errors)} edges)")
    return max(errors)


# ---------------------------------------------------------------- runs

def run_table(corner, folder, name, deck, columns, stimulus=None, params=None, levels=LEVELS):
    """One transient of benches/DECK.sp, which writes its columns to DECK.dat, and its table, every node
    range-checked. Returns the table and the log."""
    log = spice.run_deck(corner, folder, name, deck, params, stimulus, levels)
    table = spice.read_table(folder / f"{deck}.dat", columns)
    check_range(table, corner.vdd, name)
    return table, log


def source(name, node, levels_and_times):
    """A PWL source into the deck's node_source, where the deck's resistor takes it to node."""
    points = " ".join(f"{time:.5e} {level:.5f}" for time, level in levels_and_times)
    return f"v{name} {node}_source 0 pwl({points})"


def edges(first_level, toggles, low, high):
    """PWL points: starts at first_level, and toggles between low and high at each time, PAD_EDGE wide."""
    level = first_level
    points = [(0.0, level)]
    for time in toggles:
        other = high if level == low else low
        points += [(time - PAD_EDGE / 2, level), (time + PAD_EDGE / 2, other)]
        level = other
    return points


def ctle_ac(corner, folder):
    """DC gain, gain at 6 GHz and peaking from IN (REF at AC ground) to OUTP - OUTN, the output's
    single-ended resistance, common mode and power (benches/ctle_ac.sp). The CTLE drives two slicers, one
    evaluating (latched either way) and one in precharge, as in the lane at any instant."""
    output = spice.run_deck(corner, folder, "ctle_ac", "ctle_ac", levels=LEVELS)
    values = spice.measures(output)
    outp, outn, q_e, qb_e, current, output_ohm = spice.need(values, "outp_v", "outn_v", "q_v", "qb_v", "ctle_current",
                                                           "output_ohm")
    for node, voltage in (("outp", outp), ("outn", outn)):
        if not 0.2 * corner.vdd < voltage < corner.vdd:
            raise BenchError(f"ctle_ac: {node} sits at {voltage:.3g} V, outside the working range")
    if abs(q_e - qb_e) < 0.8 * corner.vdd:
        raise BenchError(f"ctle_ac: the evaluating slicer sits undecided (Q {q_e:.3g} V, QB {qb_e:.3g} V)")
    if not 10 < output_ohm < 1e5:
        raise BenchError(f"ctle_ac: the output resistance reads {output_ohm}")
    data = np.loadtxt(folder / "ctle_ac.dat", ndmin=2)
    if data.shape[1] != 2:
        raise BenchError(f"ctle_ac.dat has {data.shape[1]} columns, not 2")
    dc, high, peak = peaking(data[:, 0], data[:, 1])
    return {"ctle_dc_gain_db": dc, "ctle_gain_6ghz_db": high, "ctle_peaking_db": peak,
            "ctle_common_mode_v": 0.5 * (outp + outn), "ctle_output_ohm": output_ohm,
            "ctle_power_mw": -current * corner.vdd * 1e3}


CTLE_TOGGLES = [0.4e-9, 0.8e-9, 1.2e-9, 1.6e-9]    # within benches/ctle_delay.sp's 2 ns


def ctle_delay(corner, folder):
    """Mean 50 % crossing delay from IN crossing REF to OUTP - OUTN crossing zero, for 25 ps pad ramps
    after long runs at the pad levels, and the swing range of each output over the run
    (benches/ctle_delay.sp). The peaking makes the output cross before the input does, so the delay is
    negative."""
    low, high = corner.vddq * 40 / 90, corner.vddq
    stimulus = [source("in", "in", edges(low, CTLE_TOGGLES, low, high))]
    table, _ = run_table(corner, folder, "ctle_delay", "ctle_delay", ["in", "ref", "outp", "outn"], stimulus)
    time = table["time"]
    found = crossings(time, table["in"] - table["ref"], 0.0, "both")
    output = crossings(time, table["outp"] - table["outn"], 0.0, "both")
    delays = []
    for toggle in CTLE_TOGGLES:
        start = first_after(found, toggle - PAD_EDGE, "ctle_delay input")
        delays.append(first_after(output, start - 20e-12, "ctle_delay output") - start)
    settled = time > 0.3e-9
    return {"ctle_delay_ps": float(np.mean(delays)) * 1e12,
            "ctle_output_low_v": float(min(table["outp"][settled].min(), table["outn"][settled].min())),
            "ctle_output_high_v": float(max(table["outp"][settled].max(), table["outn"][settled].max()))}


def slicer_inputs(step_time, before, after):
    """INP and INN at the source, differential before -> after at step_time; the deck's resistors stand for the
    CTLE's load."""
    cm = SLICER_COMMON_MODE
    edge = 1e-12
    p = [(0.0, cm + before / 2), (step_time - edge / 2, cm + before / 2), (step_time + edge / 2, cm + after / 2)]
    n = [(0.0, cm - before / 2), (step_time - edge / 2, cm - before / 2), (step_time + edge / 2, cm - after / 2)]
    return [source("inp", "inp", p), source("inn", "inn", n)]


def timing_params(stop, wl=None):
    """The slicer timing deck's parameters: its stop time, and the slicer's wire load (F) where one is given."""
    params = {"t_stop": f"{stop:.5e}"}
    if wl is not None:
        params["slicer_wl"] = f"{wl:.4g}"
    return params


def aperture_run(corner, folder, name, step_time, before, after, first_edge, test_edge, wl=None):
    """One aperture step (benches/slicer_timing.sp). wl: the slicer's wire load (F); None keeps the cell's own
    default."""
    clock = f"vclock clock_source 0 pwl(0 0 {first_edge - 5e-12:.5e} 0 {first_edge + 5e-12:.5e} {{vdd}} " \
            f"{first_edge + UNIT - 5e-12:.5e} {{vdd}} {first_edge + UNIT + 5e-12:.5e} 0 " \
            f"{test_edge - 5e-12:.5e} 0 {test_edge + 5e-12:.5e} {{vdd}})"
    table, _ = run_table(corner, folder, name, "slicer_timing", TIMING_COLUMNS,
                         [clock, *slicer_inputs(step_time, before, after)],
                         timing_params(test_edge + APERTURE_TAIL, wl))
    return table


def pin_crossings(time, difference, after, name):
    """Zero crossings of the differential pin voltage after a time; a step that never crossed fails."""
    found = crossings(time, difference, 0.0, "both", name)
    found = found[found > after]
    if not len(found):
        raise BenchError(f"{name}: the step never crossed zero at the pins")
    return found


def single_lag(pins, step_time, name):
    """Lag of the pins' one zero crossing behind the source step."""
    if len(pins) != 1:
        raise BenchError(f"{name}: the step crossed zero {len(pins)} times at the pins, not once")
    lag = float(pins[0] - step_time)
    if not 0 <= lag < UNIT:
        raise BenchError(f"{name}: the pins crossed zero {lag * 1e12:.2f} ps after the source step")
    return lag


def decision(table, vdd, at, name):
    """Q at time at: True high, False low; a latch that has not resolved fails the bench."""
    if not table["time"][0] <= at <= table["time"][-1]:
        raise BenchError(f"{name}: the decision at {at * 1e12:.1f} ps lies outside the run")
    q = float(np.interp(at, table["time"], table["q"]))
    qb = float(np.interp(at, table["time"], table["qb"]))
    if q > 0.8 * vdd and qb < 0.2 * vdd:
        return True
    if q < 0.2 * vdd and qb > 0.8 * vdd:
        return False
    raise BenchError(f"{name}: no decision at {at * 1e12:.1f} ps (Q {q:.3g} V, QB {qb:.3g} V)")


def aperture_ps(corner, folder, wl=None, spans=APERTURE_SPANS):
    """Aperture time t_ap: the time from the CLK 50 % crossing to the differential zero crossing of a
    10 mV step at the slicer pins at which the step stops reaching the decision. Positive: the
    slicer samples after the CLK crossing. Mean of a rising and a falling step. wl: the slicer's wire
    load (F), as the lane_wire2x bench doubles it; None keeps the cell's default.

    The flip is searched for from the CLK crossing to a sixteenth of a UI after it (5.2 ps), and if it lies
    later, in the next sixteenth; at the five corners the mean lies between 2.8 and 4.4 ps. An end that the
    bisection did not confirm is checked, so a flip before the CLK crossing or beyond an eighth of a UI fails the
    bench. Each span's ends are points that the bisection from a whole UI either side of the crossing reaches,
    so its later points and its answer are the same as that search's: 4 runs a step direction where the search
    from a quarter UI either side took 9. Every step time is simulated once.
    spans: the brackets, searched in turn while the flip lies beyond the last one."""
    first_edge, test_edge = APERTURE_FIRST_EDGE, APERTURE_FIRST_EDGE + STROBE_PERIOD
    results = []
    for sign in (1, -1):
        before, after = -sign * APERTURE_STEP, sign * APERTURE_STEP
        direction = "rise" if sign > 0 else "fall"
        count = [0]

        def simulate(step_time):
            name = f"aperture_{direction}_{count[0]}"
            count[0] += 1
            table = aperture_run(corner, folder, name, step_time, before, after, first_edge, test_edge, wl)
            clock = crossings(table["time"], table["clk"], corner.vdd / 2, "rise")
            if len(clock) != 2:
                raise BenchError(f"{name}: CLK rose {len(clock)} times, not twice")
            if decision(table, corner.vdd, clock[1] - 0.2 * UNIT, name) != (sign < 0):
                raise BenchError(f"{name}: the first CLK edge did not take the old value")
            pins = pin_crossings(table["time"], table["inp"] - table["inn"], clock[0] + 0.5 * UNIT, name)
            new = decision(table, corner.vdd, clock[1] + 1.5 * UNIT, name) == (sign > 0)
            return new, clock[1], pins

        # A first run, a UI before the CLK edge, finds the CLK crossing and the lag of the pins behind
        # the source. Only this run must cross once: a step within a few ps of the edge can be crossed
        # back by the StrongARM's kickback through the source resistance (ff, 0 C, R x1.15: twice more,
        # 4 and 5 ps after the step's own crossing).
        first_step = test_edge - UNIT
        _, clock_time, pins = simulate(first_step)
        pin_lag = single_lag(pins, first_step, f"aperture_{direction}_0")

        known = {}

        def decide(offset):
            if offset not in known:
                known[offset] = simulate(clock_time + offset - pin_lag)[0]
            return known[offset]

        for index, span in enumerate(spans):
            try:
                results.append(find_flip(decide, *span, APERTURE_RESOLUTION))
                break
            except FlipOutside as outside:
                if outside.side != "late" or index == len(spans) - 1:
                    raise
    return float(np.mean(results)) * 1e12


def clock_to_q_ps(corner, folder):
    """Worst CLK 50 % to Q or QB 50 % delay, with the input changing sign each cycle at +-30 mV differential
    (benches/slicer_timing.sp)."""
    cycles = 6
    first = 100e-12
    clock = f"vclock clock_source 0 pulse(0 {{vdd}} {first - 5e-12:.5e} 10p 10p {UNIT - 10e-12:.5e} {STROBE_PERIOD:.5e})"
    cm, half = SLICER_COMMON_MODE, DECISION_INPUT / 2
    p, n = [(0.0, cm - half)], [(0.0, cm + half)]
    sign = -1
    for cycle in range(cycles):
        change = first - 0.5 * UNIT + cycle * STROBE_PERIOD
        p += [(change - 1e-12, cm + sign * half), (change + 1e-12, cm - sign * half)]
        n += [(change - 1e-12, cm - sign * half), (change + 1e-12, cm + sign * half)]
        sign = -sign
    table, _ = run_table(corner, folder, "clock_to_q", "slicer_timing", TIMING_COLUMNS,
                         [clock, source("inp", "inp", p), source("inn", "inn", n)],
                         timing_params(first + cycles * STROBE_PERIOD))
    time, level = table["time"], corner.vdd / 2
    clock = crossings(time, table["clk"], level, "rise")
    if len(clock) != cycles:
        raise BenchError(f"clock_to_q: CLK rose {len(clock)} times, not {cycles}")
    for index, edge in enumerate(clock[1:], start=1):
        expected = np.interp(edge - 2e-12, time, table["inp"] - table["inn"]) > 0
        if decision(table, corner.vdd, edge + 0.9 * UNIT, "clock_to_q") != expected:
            raise BenchError(f"clock_to_q: wrong decision at CLK edge {index}")
    # the first edge finds the latch in whatever state the operating point left it
    worst = worst_clock_to_q(clock[1:], crossings(time, table["q"], level, "both"),
                             crossings(time, table["qb"], level, "both"))
    if worst > UNIT:
        raise BenchError(f"clock_to_q: Q took {worst * 1e12:.1f} ps, longer than the CLK high time")
    return worst * 1e12



DQS_CYCLES = 12
DQS_TOGGLES = [200e-12 + index * UNIT for index in range(2 * DQS_CYCLES)]


def dqs_amp_figures(corner, folder, code):
    """Delay from the DQS differential crossing to CKT (and CKC) 50 %, duty-cycle error at 6 GHz,
    power, with a code cell at the held code on each output and the pads at the signal levels
    (benches/dqs_amp.sp)."""
    low, high = corner.vddq * 40 / 90, corner.vddq
    toggles = DQS_TOGGLES
    stimulus = [source("dqs_t", "dqs_t", edges(low, toggles, low, high)),
                source("dqs_c", "dqs_c", edges(high, toggles, low, high))]
    # the current's average leaves out the first two periods, which settle, and the last two
    params = {**odt.code_params(code), "t_stop": f"{toggles[-1] + UNIT:.5e}", "t_from": f"{toggles[4]:.5e}",
              "t_to": f"{toggles[-4]:.5e}"}
    table, output = run_table(corner, folder, "dqs_amp", "dqs_amp", PAD_COLUMNS, stimulus, params, levels=())
    time, level = table["time"], corner.vdd / 2
    start = toggles[4] - UNIT / 2           # the first two periods settle
    stop = toggles[-4] + UNIT / 2

    def window(times):
        return times[(times > start) & (times < stop)]

    difference = table["dqs_t"] - table["dqs_c"]
    up = window(crossings(time, difference, 0.0, "rise"))
    down = window(crossings(time, difference, 0.0, "fall"))
    rise_t, fall_t = crossings(time, table["ckt"], level, "rise"), crossings(time, table["ckt"], level, "fall")
    rise_c, fall_c = crossings(time, table["ckc"], level, "rise"), crossings(time, table["ckc"], level, "fall")
    delay = strobe_delay(up, down, rise_t, rise_c)
    if delay > UNIT / 2:
        raise BenchError(f"dqs_amp: the outputs lag the strobe by {delay * 1e12:.1f} ps, too far to pair the edges")
    # the sampling edge: CKC falls on DQS_T's upward crossing, CKT on DQS_C's, each into its code cell
    sampling = float(max(np.mean([first_after(fall_c, edge, "CKC") - edge for edge in up]),
                         np.mean([first_after(fall_t, edge, "CKT") - edge for edge in down])))
    error = duty_error(window(rise_t), fall_t, window(rise_c), fall_c, STROBE_PERIOD)
    current, = spice.need(spice.measures(output), "amp_current")
    return {"dqs_amp_delay_ps": delay * 1e12, "dqs_amp_sampling_delay_ps": sampling * 1e12,
            "dqs_amp_duty_error_ps": error * 1e12, "dqs_amp_power_mw": -current * corner.vdd * 1e3}


def gated_pads(vddq):
    """The DQS pads of the gated run: toggling at first, then both at VDDQ; (DQS_T, DQS_C) PWL points and the
    time from which both sit at VDDQ."""
    low, high = vddq * 40 / 90, vddq
    toggles = [100e-12 + index * UNIT for index in range(8)]
    idle = toggles[-1] + UNIT
    t_points = edges(low, toggles, low, high) + [(idle, low), (idle + PAD_EDGE, high)]
    c_points = edges(high, toggles, low, high) + [(idle + PAD_EDGE, high)]
    return t_points, c_points, idle


def rest_error(time, low, high, vdd, start, name="rest"):
    """The largest excursion from its rail, either way, of a signal resting low (from VSS) or high (from vdd), from
    start on: low and high are {name: values} on time. The worst over every signal, in volts."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise BenchError(f"{name}: time must be finite, 1-D and rise strictly")
    if not np.isfinite(vdd) or not low and not high:
        raise BenchError(f"{name}: no signal, or a supply that is not finite")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"{name}: no samples after {start * 1e12:.1f} ps")
    errors = []
    for signals, sign in ((low, 1.0), (high, -1.0)):
        for signal, values in signals.items():
            values = np.asarray(values, dtype=float)
            if values.shape != time.shape or not np.all(np.isfinite(values)):
                raise BenchError(f"{name}: {signal} is not a finite waveform on the run's time")
            errors.append(float(np.max(np.abs(values[inside] - (0.0 if sign > 0 else vdd)))))
    return max(errors)


def dqs_amp_gated_mv(corner, folder, code):
    """How far CKT rises above VSS or CKC falls below VDD with EN low and the receiver biased: the pads toggle
    at first, then both sit at VDD (benches/dqs_amp_gated.sp)."""
    t_points, c_points, idle = gated_pads(corner.vddq)
    stimulus = [source("dqs_t", "dqs_t", t_points), source("dqs_c", "dqs_c", c_points)]
    params = {**odt.code_params(code), "t_stop": f"{idle + 1e-9:.5e}"}
    table, _ = run_table(corner, folder, "dqs_amp_gated", "dqs_amp_gated", PAD_COLUMNS, stimulus, params,
                         levels=())
    late = table["time"] > idle + PAD_EDGE
    high = corner.vddq
    if not (np.min(table["dqs_t"][late]) > 0.95 * high and np.min(table["dqs_c"][late]) > 0.95 * high):
        raise BenchError("dqs_amp_gated: the pads did not both reach VDD")
    return 1e3 * rest_error(table["time"], {"CKT": table["ckt"]}, {"CKC": table["ckc"]}, corner.vdd, 0.0,
                            "dqs_amp_gated")


def require_cells(corner, names):
    """Every block on transistors: each cell in the netlist, and nothing but N, R, C and X inside."""
    text = corner.netlist.read_text()
    missing = [name for name in names if f".subckt {name} " not in text.lower()]
    if missing:
        raise BenchError(f"the bench's netlist holds no {', '.join(missing)}: list it among the bench's cells")
    levels = "\n".join((ROOT / level).read_text() for level in LEVELS)
    if found := spice.foreign_elements(text + "\n" + levels):
        raise BenchError(f"the blocks hold {len(found)} element(s) that are not transistors, R or C: {found[0]}")


def chosen_parts(parts):
    """The parts of the bench to run, in bench order; none named means all."""
    return bench_parts("slicer", PARTS, parts)


def measure(*parts):
    chosen = chosen_parts(parts)
    corner = Corner.from_environment()
    require_cells(corner, ["ctle", "strongarm", "sr_latch", "dqs_amp"])
    folder = corner.folder
    figures = {}
    if "aperture" in chosen:
        figures["t_ap_ps"] = aperture_ps(corner, folder)
    if "ctle" in chosen:
        figures.update(ctle_ac(corner, folder))
        figures.update(ctle_delay(corner, folder))
    if "clock_to_q" in chosen:
        figures["clk_to_q_ps"] = clock_to_q_ps(corner, folder)
    if "dqs_amp" in chosen:
        # its load is a code cell at the held code, which the replica gives
        require_cells(corner, ["odt_array", "code_cell"])
        code, _ = odt.held_code(corner, folder)
        figures["dqs_amp_code"] = code
        figures.update(dqs_amp_figures(corner, folder, code))
        figures["dqs_amp_gated_rest_mv"] = dqs_amp_gated_mv(corner, folder, code)
    return figures
