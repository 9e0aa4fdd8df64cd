"""Demux bench: PRBS7 through the transistor 1:4 demux and its dividers, and the D window at RX_CLK. The decks are
benches/demux.sp and benches/demux_divider.sp; this module writes the slicer outputs and reads the results."""

import numpy as np

from . import prbs, spice
from .corner import ROOT, BenchError, Corner
from .eye import crossings

PERIOD = 1 / 6e9             # CLK_E and CLK_O
WORD = 4 * PERIOD            # RX_CLK
RAMP = 100e-12               # supplies from 0 V, so the run needs no operating point
FIRST_EDGE = 200e-12         # first CLK_E rising edge of the bench sources
CLOCK_EDGE = 15e-12          # bench clock source ramps
RELEASE = FIRST_EDGE + 3.25 * PERIOD    # RST falls a quarter period after a CLK_E edge
FIRST_WORD = RELEASE + 3 * WORD         # reset synchroniser, then one word of reset zeros
WORDS = 32
STOP = FIRST_WORD + (WORDS + 0.5) * WORD
SLICER_DELAY = 20e-12        # slicer clock to Q that the stimulus copies
DRIVER_SKEW = 10.7e-12       # clock drivers' extra delay into their pin load, measured at tt
SETUP_NEED = 250e-12         # D valid before the rising RX_CLK
HOLD_NEED = 100e-12          # and after it
LEAST_BITS = 254
PROBES = ["clk_e", "clk_o", "qe", "qo"] + [f"d{index}" for index in range(8)] + ["rx_clk"]
SHIFT = [f"even{index}" for index in range(4)] + [f"odd{index}" for index in range(4)]
INSIDE = ["quarter", "clock_late", "load"] + SHIFT
CURRENTS = ["isense_e", "isense_o", "ivdd"]
DIVIDER_GHZ = [6, 9, 12, 15, 18, 21]  # the clocks of benches/demux_divider.sp, in the order of its wrdata line
DIVIDER_START = 0.5e-9       # reset released at 0.3 ns
DECK = {"ramp": RAMP, "period": PERIOD, "first_edge": FIRST_EDGE, "first_edge_o": FIRST_EDGE + PERIOD / 2,
        "clock_edge": CLOCK_EDGE, "clock_high": PERIOD / 2 - CLOCK_EDGE, "release": RELEASE, "stop": STOP}
DECK_TOLERANCE = 1e-5        # the deck gives its times to 1 fs


def measure():
    corner = Corner.from_environment()
    level = (ROOT / "spice" / "demux.spice").read_text()
    if foreign := spice.foreign_elements(level):
        raise BenchError("spice/demux.spice holds elements other than FinFETs, R, C and X: " + "; ".join(foreign))
    count = int(np.ceil(STOP / PERIOD)) * 2 + 2
    # one period more than the run sends, so that every latency can be tried
    sent = prbs.prbs7(count + prbs.PERIOD)
    spice.run_deck(corner, corner.folder, "demux", "demux", stimulus=slicer_outputs(corner.vdd, sent[:count]),
                   levels=["spice/demux.spice"], constants=DECK, rtol=DECK_TOLERANCE)
    table = spice.read_table(corner.folder / "demux.txt", PROBES + INSIDE + CURRENTS)
    figures = judge(table, sent, corner.vdd)
    spice.run_deck(corner, corner.folder, "divider", "demux_divider")
    table = spice.read_table(corner.folder / "divider.txt", [f"{kind}{ghz}" for ghz in DIVIDER_GHZ for kind in ("clock", "out")])
    figures["div2_fmax_ghz"] = divider_limit(table, corner.vdd)
    return figures


def pwl(instants, levels, edge):
    """A PWL source that ramps to levels[k] over edge, centred on instants[k]."""
    points, last = [(0.0, levels[0])], levels[0]
    for instant, value in zip(instants, levels):
        if value != last:
            points += [(instant - edge / 2, last), (instant + edge / 2, value)]
            last = value
    return " ".join(f"{time * 1e12:.3f}p {value:.4g}" for time, value in points)


def slicer_outputs(vdd, sent):
    """The stimulus of benches/demux.sp: the even and odd slicer decisions vqe and vqo, each changing a slicer's
    clock-to-Q after its clock edge (as the bench's clock driver delays it), with 10 ps edges."""
    edges = FIRST_EDGE + PERIOD * np.arange(sent.size // 2)
    even = vdd * sent[0::2][:edges.size]
    odd = vdd * sent[1::2][:edges.size]
    lag = CLOCK_EDGE / 2 + DRIVER_SKEW + SLICER_DELAY
    return (f"vqe qe_source 0 pwl({pwl(edges + lag, even, 10e-12)})\n"
            f"vqo qo_source 0 pwl({pwl(edges + PERIOD / 2 + lag, odd, 10e-12)})\n")


def divides(times, clock, out, threshold, start):
    """Whether out rises once for every two rising clock edges after start, at an even pace."""
    edges = crossings(times, clock, threshold)
    edges = edges[edges >= start]
    rises = crossings(times, out, threshold)
    rises = rises[rises >= start]
    if edges.size < 8:
        raise ValueError(f"{edges.size} rising clock edges after the start, too few to judge a divider")
    if abs(rises.size - edges.size / 2) > 1 or rises.size < 3:
        return False
    period = 2 * float(np.median(np.diff(edges)))
    return bool(np.all(np.abs(np.diff(rises) - period) < 0.15 * period))


def divider_limit(table, vdd):
    """The highest tried clock frequency up to which div2 divides at every tried frequency."""
    passed = 0
    for ghz in DIVIDER_GHZ:
        try:
            if not divides(table["time"], table[f"clock{ghz}"], table[f"out{ghz}"], vdd / 2, start=DIVIDER_START):
                break
        except ValueError as error:
            raise BenchError(f"divider: {error}") from None
        passed = ghz
    return passed


def recover_bits(times, clock, data_columns, threshold, start=0.0):
    """The data columns sampled at each rising clock edge after start, in column order, as one serial stream."""
    if not np.all(np.isfinite(np.asarray(clock, float))):
        raise ValueError("the clock is not finite")
    edges = crossings(times, clock, threshold)
    edges = edges[edges >= start]
    if edges.size == 0:
        raise ValueError("the clock has no rising edge after the start")
    return sample_words(times, edges, data_columns, threshold)


def sample_words(times, edges, data_columns, threshold):
    """The data columns sampled at the given clock edges, in column order, as one serial stream."""
    columns = np.asarray(data_columns, float)
    times = np.asarray(times, float)
    if columns.ndim != 2 or columns.shape[1] != times.size or not np.all(np.isfinite(columns)):
        raise ValueError("data columns must be finite and as long as the time axis")
    samples = np.array([np.interp(edges, times, column) for column in columns])
    return (samples > threshold).T.reshape(-1).astype(np.int8)


def count_errors(received, sent):
    """Latency and mismatches of received against sent, the latency being the shift of best correlation."""
    received, sent = np.asarray(received), np.asarray(sent)
    if received.ndim != 1 or sent.ndim != 1 or not set(np.unique(received)) | set(np.unique(sent)) <= {0, 1}:
        raise ValueError("received and sent must be one-dimensional streams of 0 and 1")
    if received.size < prbs.PERIOD:
        raise ValueError(f"{received.size} bits are fewer than one PRBS7 period")
    offset, errors = prbs.align(received, sent)
    return errors, offset


def data_window(times, clock, data_columns, threshold, start=0.0):
    """Shortest spans from the last data change to a rising clock edge, and from it to the next data change.
    Only edges with a full clock period of waveform on both sides count; a change a period or more away bounds
    nothing."""
    times = np.asarray(times, float)
    edges = crossings(times, clock, threshold)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising clock edges after the start, too few for a window")
    period = float(np.median(np.diff(edges)))
    edges = edges[(edges - period >= start) & (edges + period <= times[-1])]
    changes = np.sort(np.concatenate([np.concatenate([crossings(times, column, threshold),
                                                      crossings(times, column, threshold, "fall")])
                                      for column in np.asarray(data_columns, float)]))
    if edges.size == 0 or changes.size == 0:
        raise ValueError("no clock edge with data changes around it")
    before = [edge - changes[changes < edge][-1] for edge in edges if np.any(changes < edge)]
    after = [changes[changes > edge][0] - edge for edge in edges if np.any(changes > edge)]
    before = [span for span in before if span < period]
    after = [span for span in after if span < period]
    if len(before) < edges.size / 4 or len(after) < edges.size / 4:
        raise ValueError("the data changed in fewer than a quarter of the clock periods")
    return min(before), min(after)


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
    changes = np.sort(np.concatenate([crossings(times, data, threshold), crossings(times, data, threshold, "fall")]))
    delays = [change - edges[edges < change][-1] for change in changes if np.any(edges < change)]
    delays = [delay for delay in delays if delay < PERIOD / 2]
    if not delays:
        raise ValueError("the data never changed after a clock edge")
    return float(np.mean(delays))


def judge(table, sent, vdd):
    time = table["time"]
    words = [table[f"d{index}"] for index in range(8)]
    try:
        received = recover_bits(time, table["rx_clk"], words, vdd / 2, start=FIRST_WORD)[:WORDS * 8]
        if received.size < LEAST_BITS:
            raise BenchError(f"only {received.size} bits were recovered, fewer than {LEAST_BITS}")
        errors, _ = count_errors(received, sent)
        setup, hold = data_window(time, table["rx_clk"], words, vdd / 2, start=FIRST_WORD)
        window = (FIRST_WORD, FIRST_WORD + 24 * PERIOD)
        loads = [clock_load(time, table[name], vdd, *window, PERIOD) for name in ("isense_e", "isense_o")]
        delays = [input_delay(time, table[clock], table[data], vdd / 2) for clock, data in (("clk_e", "qe"), ("clk_o", "qo"))]
        retime = data_window(time, table["clock_late"], [table["quarter"]], vdd / 2, start=FIRST_WORD)
        load = data_window(time, table["load"], [table[name] for name in SHIFT], vdd / 2, start=FIRST_WORD)
    except ValueError as error:
        raise BenchError(f"demux: {error}") from None
    if not 15e-12 <= min(delays) <= max(delays) <= 25e-12:
        raise BenchError(f"demux: the slicer outputs change {min(delays) * 1e12:.1f} to {max(delays) * 1e12:.1f} ps "
                         "after their clocks, outside the 15 to 25 ps of the slicers")
    inside = time >= FIRST_WORD
    power = -np.trapezoid(table["ivdd"][inside], time[inside]) * vdd / (time[-1] - FIRST_WORD)
    return {"demux_bits": received.size, "demux_errors": errors,
            "setup_margin_ps": (setup - SETUP_NEED) * 1e12, "hold_margin_ps": (hold - HOLD_NEED) * 1e12,
            "clk_e_load_ff": loads[0] * 1e15, "clk_o_load_ff": loads[1] * 1e15,
            "slicer_delay_ps": max(delays) * 1e12, "demux_power_uw": power * 1e6,
            "retime_setup_ps": retime[0] * 1e12, "load_setup_ps": load[0] * 1e12, "load_hold_ps": load[1] * 1e12}
