"""Gate timing bench: the read gate in one-UI steps from the transmit clock, on transistors (gate_timing: tck_amp,
ser and read_gate), from the TCK pair and the logic's gate stream to GATE_T on the DQS receiver's EN.

Two runs of the plain deck benches/gate_timing.sp: a short one of the clock path alone (RST high, MODE and the words
low), which gives TX_CLK's rising edges at the corner, then the gate stream. Every source changes the logic's
clock-to-output after a TX_CLK rise (the ser bench's convention, ser.launch_delay). The stream, in stream positions
p = 8 n + k (bit k of the word launched on TX_CLK rise n):

- RST high for the first RESET_WORDS words (OUT parks high, the gate shut) with MODE low, then a gate pulse with MODE
  still low:
  GATE_T must stay low throughout (gate_closed_mv);
- MODE high from word MODE_WORD on;
- SWEEP_COUNT pulses of SWEEP_WIDTH UI, SWEEP_SPACING UI apart, so that each opens and closes one position later in
  its word than the one before: their openings and their closings each run over SWEEP_COUNT consecutive positions,
  every bit of a word and a word boundary among them;
- one long gate of LONG_WIDTH UI.

An edge of GATE_T for stream position p comes at t_n + (LATENCY + k) UI + d, t_n the run's own TX_CLK rise n at
VDD/2. LATENCY is the integer nearest the median lag; d is each edge's residual. Moving a gate by one position moves
its edge by a step of one UI plus the change of d from one position to the next."""

import numpy as np

from . import ser, spice
from .corner import BenchError, Corner
from .eye import crossings

UNIT = ser.UNIT
WORD = ser.WORD
EN_LOAD = 0.70e-15             # the DQS receiver's EN: 0.47 fF by charge at tt today, and half again
DECK = {**{key: ser.DECK[key] for key in ("ramp", "period", "tck_sharpness", "en_time")}, "en_load": EN_LOAD}
DECK_TOLERANCE = 1e-5          # the deck gives its times to 1 fs
LEVELS = ["spice/gate_timing.spice"]
PROBES = ["tx_clk", "rst", "mode", "td0", "out", "gate_t", "ivgt"]
CELLS = ("tck_amp", "ser", "read_gate")

RESET_WORDS = 2                # words with RST high, MODE low
CLOSED_GATE = (20, 24)         # a gate pulse in the stream while MODE is still low
MODE_WORD = 4                  # MODE rises with this word
SWEEP_FIRST = 51               # word 6, bit 3
SWEEP_COUNT = 10
SWEEP_SPACING = 9              # one more than a word: each pulse one position later in its word
SWEEP_WIDTH = 4
LONG_OPEN = 153                # word 19, bit 1
LONG_WIDTH = 131
TAIL_WORDS = 2                 # words of zeros after the long gate's last
LOW, HIGH = 0.2, 0.8           # GATE_T's edge times between these fractions of VDD


def gates():
    """(opening, closing) stream positions of the gates sent with MODE high: the sweep, then the long gate."""
    sweep = [(SWEEP_FIRST + SWEEP_SPACING * index, SWEEP_FIRST + SWEEP_SPACING * index + SWEEP_WIDTH)
             for index in range(SWEEP_COUNT)]
    return sweep + [(LONG_OPEN, LONG_OPEN + LONG_WIDTH)]


def stream(spans, words):
    """Words (rows of 8 bits, td[0] first) of the logic's gate stream for a gate open over each [opening, closing) of
    spans. The stream is the gate inverted: read_gate opens on the serializer's OUT low, so that a serializer parked
    high by its RST keeps the gate shut."""
    bits = np.ones(8 * words, dtype=np.int8)
    for opening, closing in spans:
        if not 0 <= opening < closing <= bits.size:
            raise BenchError(f"a gate [{opening}, {closing}) does not fit in {words} words")
        bits[opening:closing] = 0
    return bits.reshape(words, 8)


def measure():
    begin = spice.cpu_seconds()
    corner = Corner.from_environment()
    spans = gates()
    words = -(-spans[-1][1] // 8) + TAIL_WORDS
    edges = ser.edges_of(clock_path_run(corner), corner.vdd, words)
    resets = [1] * RESET_WORDS + [0] * (words - RESET_WORDS)
    mode = [0] * MODE_WORD + [1] * (words - MODE_WORD)
    stimulus = gate_sources(corner.vdd, edges, stream([CLOSED_GATE] + spans, words), mode, resets,
                            ser.launch_delay(corner.process))
    stop = edges[words - 1] + WORD / 2
    spice.run_deck(corner, corner.folder, "gate_timing", "gate_timing", params={"t_stop": f"{stop * 1e12:.3f}p"},
                   stimulus=stimulus, levels=LEVELS, constants=DECK, rtol=DECK_TOLERANCE, minutes=20)
    table = spice.read_table(corner.folder / "gate_timing.txt", PROBES)
    spice.check_range({key: value for key, value in table.items() if key != "ivgt"}, corner.vdd, "gate_timing")
    try:
        ser.same_clock(table["time"], table["tx_clk"], corner.vdd / 2, edges)
        figures = judge(table, corner.vdd, spans)
    except ValueError as error:
        raise BenchError(f"gate_timing: {error}") from None
    plot_sweep(table, corner, figures, corner.folder / "gate_sweep.png")
    for key in [key for key in figures if key.startswith("_")]:
        del figures[key]
    figures["gate_instances"] = ser.instances(corner.netlist.read_text(), CELLS)
    figures["gate_cpu_s"] = spice.cpu_seconds() - begin
    return figures


def clock_path_run(corner):
    """The clock path's run, its table: EN rises at EN_TIME, RST high, MODE and the words low; three TX_CLK rises."""
    stop = ser.EN_TIME + ser.CLOCK_RUN
    stimulus = gate_sources(corner.vdd, np.array([ser.EN_TIME]), np.zeros((1, 8), dtype=np.int8), [0], [1], 0.0)
    spice.run_deck(corner, corner.folder, "gate_timing_clock", "gate_timing", params={"t_stop": f"{stop * 1e12:.3f}p"},
                   stimulus=stimulus, levels=LEVELS, constants=DECK, rtol=DECK_TOLERANCE, minutes=10)
    table = spice.read_table(corner.folder / "gate_timing.txt", PROBES)
    spice.check_range({key: value for key, value in table.items() if key != "ivgt"}, corner.vdd, "gate_timing_clock")
    return table


def gate_sources(vdd, edges, words, mode, resets, delay, edge=ser.SOURCE_EDGE):
    """The stimulus of benches/gate_timing.sp: vtd0..vtd7, vmode and vrst (ser.logic_sources)."""
    return ser.logic_sources(vdd, edges, words, [("mode", mode), ("rst", resets)], delay, edge)


# ---------------------------------------------------------------- measures

def finite(values, name):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is empty or holds a value that is not finite")
    return values


def gate_edges(times, gate, threshold, spans, begin):
    """(openings, closings) of GATE_T after begin (s): its rises and falls at threshold, one each for each span,
    each rise before its fall and the fall before the next rise."""
    rises = crossings(times, gate, threshold, "rise", "GATE_T")
    falls = crossings(times, gate, threshold, "fall", "GATE_T")
    rises, falls = rises[rises > begin], falls[falls > begin]
    if rises.size != len(spans) or falls.size != len(spans):
        raise ValueError(f"GATE_T rose {rises.size} and fell {falls.size} times for {len(spans)} gates")
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise ValueError("GATE_T's rises and falls do not alternate")
    return rises, falls


def lags(instants, positions, launches, unit=UNIT):
    """Each edge's time after the TX_CLK rise that launched its word, less k UI: instant - launches[p // 8] - (p % 8)
    unit, for the edge of stream position p (s)."""
    instants, launches = finite(instants, "the edges"), finite(launches, "the TX_CLK rises")
    positions = np.asarray(positions)
    if positions.shape != instants.shape or not np.issubdtype(positions.dtype, np.integer) or np.any(positions < 0):
        raise ValueError("each edge needs a stream position, an integer from 0")
    if np.any(positions // 8 >= launches.size):
        raise ValueError("an edge's word has no TX_CLK rise")
    return instants - launches[positions // 8] - (positions % 8) * unit


def latency(lag, unit=UNIT):
    """LATENCY: the whole number of UI nearest the median lag."""
    return int(np.rint(np.median(finite(lag, "the lags")) / unit))


def residuals(lag, whole, unit=UNIT):
    """d = lag - LATENCY UI (s)."""
    return finite(lag, "the lags") - whole * unit


def steps(residual, unit=UNIT):
    """The steps of a sweep whose edges are at consecutive stream positions: one UI plus the change of d (s)."""
    residual = finite(residual, "the residuals")
    if residual.size < 2:
        raise ValueError("a sweep needs two positions for a step")
    return unit + np.diff(residual)


def worst(values):
    """The value of largest magnitude, its sign kept."""
    values = finite(values, "the values")
    return float(values[np.argmax(np.abs(values))])


def width_errors(openings, closings, widths, unit=UNIT):
    """Each gate's open time at GATE_T less its width in the stream (s)."""
    openings, closings, widths = (finite(value, name) for value, name in
                                  ((openings, "the openings"), (closings, "the closings"), (widths, "the widths")))
    if not openings.shape == closings.shape == widths.shape:
        raise ValueError("each gate needs an opening, a closing and a width")
    return closings - openings - widths * unit


def edge_times(times, wave, vdd, edge, low=LOW, high=HIGH):
    """20 to 80 % times of each rise or fall of wave (s): from the last crossing of the first level before each
    crossing of VDD/2 to the first of the second after it."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    times, wave = finite(times, "the time"), finite(wave, "the waveform")
    start, end = (low, high) if edge == "rise" else (high, low)
    middle = crossings(times, wave, vdd / 2, edge)
    if middle.size == 0:
        raise ValueError(f"the waveform has no {edge}")
    first = crossings(times, wave, start * vdd, edge)
    last = crossings(times, wave, end * vdd, edge)
    spans = []
    for instant in middle:
        before, after = first[first <= instant], last[last >= instant]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"a {edge} at {instant * 1e12:.1f} ps does not reach {int(100 * end)} % of VDD")
        spans.append(after[0] - before[-1])
    return np.array(spans)


def judge(table, vdd, spans, unit=UNIT):
    """Figures of the stream's run: spans are the gates sent with MODE high, the sweep every span but the last."""
    time, gate = table["time"], table["gate_t"]
    half = vdd / 2
    launches = crossings(time, table["tx_clk"], half, "rise", "TX_CLK")
    mode_rise = crossings(time, table["mode"], half, "rise", "MODE")
    if mode_rise.size != 1:
        raise ValueError(f"MODE rose {mode_rise.size} times")
    closed = (time > ser.EN_TIME) & (time < mode_rise[0])
    openings, closings = gate_edges(time, gate, half, spans, mode_rise[0])
    opened = np.array([span[0] for span in spans])
    shut = np.array([span[1] for span in spans])
    lag_open, lag_close = lags(openings, opened, launches, unit), lags(closings, shut, launches, unit)
    whole = latency(np.concatenate([lag_open, lag_close]), unit)
    d_open, d_close = residuals(lag_open, whole, unit), residuals(lag_close, whole, unit)
    both = np.concatenate([d_open, d_close])
    stepped = np.concatenate([steps(d_open[:-1], unit), steps(d_close[:-1], unit)])
    widths = width_errors(openings, closings, shut - opened, unit)
    inside = (time >= openings[0] - 4 * unit) & (time <= closings[-1] + 4 * unit)
    power = -np.trapezoid(table["ivgt"][inside], time[inside]) * vdd / (time[inside][-1] - time[inside][0])
    return {"gate_latency_ui": whole, "gate_residual_ps": abs(worst(both)) * 1e12,
            "gate_residual_min_ps": both.min() * 1e12, "gate_residual_max_ps": both.max() * 1e12,
            "gate_step_min_ps": stepped.min() * 1e12, "gate_step_max_ps": stepped.max() * 1e12,
            "gate_steps_not_monotonic": int(np.count_nonzero(stepped <= 0)),
            "gate_width_error_ps": abs(worst(widths)) * 1e12,
            "gate_rise_ps": edge_times(time, gate, vdd, "rise").max() * 1e12,
            "gate_fall_ps": edge_times(time, gate, vdd, "fall").max() * 1e12,
            "gate_closed_mv": float(np.max(gate[closed])) * 1e3, "gate_edges": 2 * len(spans),
            "gate_timing_power_uw": power * 1e6,
            "_launches": launches, "_openings": openings, "_closings": closings, "_opened": opened}


def plot_sweep(table, corner, figures, path):
    """GATE_T of each sweep pulse against the time from its opening word's TX_CLK rise, less the opening's bit in the
    word, plus the pulse's index, each from 1.5 UI before its opening to 1.5 UI after its closing: one-UI steps
    against the whole-UI grid. The long gate is left out."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"]
    launches, opened = figures["_launches"], figures["_opened"]
    whole = figures["gate_latency_ui"]
    figure, axis = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    for index, position in enumerate(opened[:-1]):
        zero = launches[position // 8] + (position % 8 - index) * UNIT
        window = ((time >= zero + (whole + index - 1.5) * UNIT)
                  & (time <= zero + (whole + index + SWEEP_WIDTH + 1.5) * UNIT))
        axis.plot((time[window] - zero) / UNIT, table["gate_t"][window] + 0.8 * index, linewidth=0.8)
    axis.set_xticks(range(whole - 1, whole + SWEEP_COUNT + SWEEP_WIDTH + 1))
    axis.grid(axis="x", linewidth=0.3)
    axis.set_yticks([])
    axis.set_xlabel("UI after the opening word's TX_CLK rise, less the opening's bit, plus the pulse's index")
    axis.set_ylabel("GATE_T, one pulse a row")
    axis.set_title(f"gate_timing sweep at {corner.name}, schematic: LATENCY {whole} UI, worst |d| "
                   f"{figures['gate_residual_ps']:.1f} ps, steps {figures['gate_step_min_ps']:.1f} to "
                   f"{figures['gate_step_max_ps']:.1f} ps", fontsize=8)
    axis.xaxis.label.set_size(8)
    axis.yaxis.label.set_size(8)
    axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
