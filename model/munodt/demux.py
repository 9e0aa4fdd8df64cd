"""Demux bench: PRBS7 through the transistor 1:4 demux, the D window at RX_CLK, the capture and retime windows inside,
and the reset: held with the clocks running and resting, then released by a count of CLK_O edges. The deck is
benches/demux.sp; this module writes the slicer outputs and reads the results."""

import numpy as np

from . import prbs, spice
from .corner import ROOT, BenchError, Corner
from .eye import crossings

PERIOD = 1 / 6e9             # CLK_E and CLK_O
WORD = 4 * PERIOD            # RX_CLK
RAMP = 100e-12               # supplies from 0 V, so the run needs no operating point
FIRST_EDGE = 200e-12         # first CLK_E rising edge of the bench sources
EARLY_PULSES = 4             # clock periods while RST is high, before the clocks rest
CLOCK_EDGE = 15e-12          # bench clock source ramps
RELEASE = 3.0e-9             # RST falls while the clocks rest low
RESTART = 3.5e-9             # the clocks start again, CLK_E first
RELEASE_EDGES = 3            # CLK_O edges after RST falls that the demux's synchroniser takes (spice/demux.spice)
# the first word's RX_CLK edge follows the CLK_E edge 2 * RELEASE_EDGES + 3 periods after the restart
FIRST_WORD = RESTART + (RELEASE_EDGES + 5.5) * PERIOD
WORDS = 32
STOP = FIRST_WORD + (WORDS + 0.5) * WORD
SLICER_DELAY = 20e-12        # slicer clock to Q that the stimulus copies
DRIVER_SKEW = 10.7e-12       # clock drivers' extra delay into their pin load, measured at tt
SETUP_NEED = 250e-12         # D valid before the rising RX_CLK
HOLD_NEED = 100e-12          # and after it
LEAST_BITS = 254
PROBES = ["clk_e", "clk_o", "qe", "qo", "rst"] + [f"d{index}" for index in range(8)] + ["rx_clk"]
CAPTURED = [f"bit{index}" for index in range(6)]
INSIDE = ["data_even", "data_odd", "phase_a", "phase_b", "late_a", "late_b"] + CAPTURED + ["run"]
CURRENTS = ["isense_e", "isense_o", "ivdd"]
DECK = {"ramp": RAMP, "period": PERIOD, "first_edge": FIRST_EDGE, "first_edge_o": FIRST_EDGE + PERIOD / 2,
        "early_pulses": EARLY_PULSES, "clock_edge": CLOCK_EDGE, "clock_high": PERIOD / 2 - CLOCK_EDGE,
        "release": RELEASE, "restart": RESTART, "restart_o": RESTART + PERIOD / 2, "stop": STOP}
DECK_TOLERANCE = 1e-5        # the deck gives its times to 1 fs


def measure():
    begin = spice.cpu_seconds()
    corner = Corner.from_environment()
    level = (ROOT / "spice" / "demux.spice").read_text()
    if foreign := spice.foreign_elements(level):
        raise BenchError("spice/demux.spice holds elements other than FinFETs, R, C and X: " + "; ".join(foreign))
    edges = clock_edges()
    # one period more than the run sends, so that every latency can be tried
    sent = prbs.prbs7(2 * edges.size + prbs.PERIOD)
    spice.run_deck(corner, corner.folder, "demux", "demux", stimulus=slicer_outputs(corner.vdd, sent[:2 * edges.size]),
                   levels=["spice/demux.spice"], constants=DECK, rtol=DECK_TOLERANCE)
    table = spice.read_table(corner.folder / "demux.txt", PROBES + INSIDE + CURRENTS)
    figures = judge(table, sent, corner.vdd)
    figures["demux_cpu_s"] = spice.cpu_seconds() - begin
    return figures


def clock_edges():
    """Start instants of the CLK_E source's rising ramps: the early burst, then the train after the rest up to
    the stop. CLK_O's follow each by half a period."""
    early = FIRST_EDGE + PERIOD * np.arange(EARLY_PULSES)
    late = RESTART + PERIOD * np.arange(int(np.ceil((STOP - RESTART) / PERIOD)) + 1)
    return np.concatenate([early, late])


def pwl(instants, levels, edge):
    """A PWL source that ramps to levels[k] over edge, centred on instants[k]."""
    points, last = [(0.0, levels[0])], levels[0]
    for instant, value in zip(instants, levels):
        if value != last:
            points += [(instant - edge / 2, last), (instant + edge / 2, value)]
            last = value
    return " ".join(f"{time * 1e12:.3f}p {value:.4g}" for time, value in points)


def slicer_outputs(vdd, sent, edges=None):
    """The stimulus of benches/demux.sp: the even and odd slicer decisions vqe and vqo, bit 2k on the k-th CLK_E
    edge and bit 2k+1 on the k-th CLK_O edge (clock_edges() unless edges are given), each changing a slicer's
    clock-to-Q after its clock edge (as the bench's clock driver delays it), with 10 ps edges."""
    edges = clock_edges() if edges is None else np.asarray(edges, float)
    edges = edges[:sent.size // 2]
    even = vdd * sent[0::2][:edges.size]
    odd = vdd * sent[1::2][:edges.size]
    lag = CLOCK_EDGE / 2 + DRIVER_SKEW + SLICER_DELAY
    return (f"vqe qe_source 0 pwl({pwl(edges + lag, even, 10e-12)})\n"
            f"vqo qo_source 0 pwl({pwl(edges + PERIOD / 2 + lag, odd, 10e-12)})\n")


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
    return edge_window(times, crossings(times, clock, threshold), data_columns, threshold, start)


def edge_window(times, edges, data_columns, threshold, start=0.0):
    """data_window at the given clock edges: the shortest spans from the last data change to an edge and from it
    to the next change, over the edges with a full period (their median spacing) of waveform on both sides."""
    times, edges = np.asarray(times, float), np.sort(np.asarray(edges, float))
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} clock edges after the start, too few for a window")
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


def both_edges(times, clocks, threshold):
    """Every rising and falling crossing of the given clocks, in time order."""
    return np.sort(np.concatenate([crossings(times, clock, threshold, edge) for clock in clocks
                                   for edge in ("rise", "fall")]))


def release_fall(times, reset, threshold):
    """The instant at which RST falls: its one falling crossing."""
    falls = crossings(times, reset, threshold, "fall")
    if falls.size != 1:
        raise ValueError(f"RST falls {falls.size} times, not once")
    return float(falls[0])


def edges_between(times, clock, threshold, begin, end):
    """The number of rising clock edges after begin and before end."""
    edges = crossings(times, clock, threshold)
    return int(np.count_nonzero((edges > begin) & (edges < end)))


def first_rise(times, wave, threshold, after, name):
    rises = crossings(times, wave, threshold)
    rises = rises[rises > after]
    if rises.size == 0:
        raise ValueError(f"{name} never rises after RST falls")
    return float(rises[0])


def first_word_bit(words, sent, first_bit, span=4):
    """The first word at which the stream of words matches sent for span words on, and the index into sent of
    its b0, searched over one PRBS7 period from first_bit on; a word of reset zeros matches no PRBS7 stretch of
    8 bits."""
    words, sent = np.asarray(words), np.asarray(sent)
    if words.ndim != 2 or words.shape[1] != 8 or words.shape[0] < span:
        raise ValueError("the words must be rows of 8 bits, at least span of them")
    stream = words.reshape(-1)
    for word in range(words.shape[0] - span + 1):
        piece = stream[8 * word:8 * (word + span)]
        for bit in range(first_bit, min(first_bit + prbs.PERIOD, sent.size - piece.size + 1)):
            if np.array_equal(sent[bit:bit + piece.size], piece):
                return word, bit
    raise ValueError("no run of words matches the sent stream")


def reset_counts(times, table, sent, threshold):
    """CLK_O rising edges after RST falls up to the demux's release (run rising), up to the first rising RX_CLK,
    and up to the CLK_E edge that took the first word's b0 (the bits having gone out one a slicer edge, bit 2k
    on the k-th rising CLK_E and bit 2k+1 on the k-th CLK_O); the first word's index among the RX_CLK edges
    after RST falls; and the depth, the CLK_O edges after the one that took the first word's b7 and before the
    RX_CLK edge that registers that word."""
    fall = release_fall(times, table["rst"], threshold)
    release = first_rise(times, table["run"], threshold, fall, "the release")
    first_rx = first_rise(times, table["rx_clk"], threshold, fall, "RX_CLK")
    rx_edges = crossings(times, table["rx_clk"], threshold)
    rx_edges = rx_edges[rx_edges > fall]
    words = sample_words(times, rx_edges, [table[f"d{index}"] for index in range(8)], threshold).reshape(-1, 8)
    even_edges = crossings(times, table["clk_e"], threshold)
    taken_before = 2 * int(np.count_nonzero(even_edges < fall))
    word, bit = first_word_bit(words, sent, taken_before)
    if bit % 2:
        raise ValueError(f"the first word starts on odd bit {bit}")
    first_word = edges_between(times, table["clk_o"], threshold, fall, even_edges[bit // 2])
    last_bit = crossings(times, table["clk_o"], threshold)[(bit + 7) // 2]
    return {"release_edges": edges_between(times, table["clk_o"], threshold, fall, release),
            "first_rx_clk_edges": edges_between(times, table["clk_o"], threshold, fall, first_rx),
            "first_word_edges": first_word, "first_word_rx_clk": word + 1,
            "depth_edges": edges_between(times, table["clk_o"], threshold, last_bit, rx_edges[word])}


def held_level(times, columns, begin, end):
    """The largest magnitude of the columns over [begin, end]."""
    times = np.asarray(times, float)
    inside = (times >= begin) & (times <= end)
    columns = np.asarray(columns, float)
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(columns[:, inside])):
        raise ValueError("no finite waveform over the held span")
    return float(np.max(np.abs(columns[:, inside])))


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
        counts = reset_counts(time, table, sent, vdd / 2)
        # RST high from the ramp through the early burst and the rest, and low until the clocks start again
        held = held_level(time, words + [table["rx_clk"]], 2 * RAMP, RESTART)
        window = (FIRST_WORD, FIRST_WORD + 24 * PERIOD)
        loads = [clock_load(time, table[name], vdd, *window, PERIOD) for name in ("isense_e", "isense_o")]
        delays = [input_delay(time, table[clock], table[data], vdd / 2) for clock, data in (("clk_e", "qe"), ("clk_o", "qo"))]
        even = edge_window(time, both_edges(time, [table["phase_a"], table["phase_b"]], vdd / 2),
                           [table["data_even"]], vdd / 2, start=FIRST_WORD)
        odd = edge_window(time, both_edges(time, [table["late_a"], table["late_b"]], vdd / 2),
                          [table["data_odd"]], vdd / 2, start=FIRST_WORD)
        retime = edge_window(time, crossings(time, table["late_b"], vdd / 2, "fall"),
                             [table[name] for name in CAPTURED], vdd / 2, start=FIRST_WORD)
    except ValueError as error:
        raise BenchError(f"demux: {error}") from None
    if not 15e-12 <= min(delays) <= max(delays) <= 25e-12:
        raise BenchError(f"demux: the slicer outputs change {min(delays) * 1e12:.1f} to {max(delays) * 1e12:.1f} ps "
                         "after their clocks, outside the 15 to 25 ps of the slicers")
    if counts["release_edges"] != RELEASE_EDGES:
        raise BenchError(f"demux: released {counts['release_edges']} CLK_O edges after RST fell, not {RELEASE_EDGES}")
    if counts["first_word_edges"] != counts["release_edges"] or counts["first_rx_clk_edges"] != counts["release_edges"] + 2:
        raise BenchError(f"demux: the first word's b0 came after {counts['first_word_edges']} and the first RX_CLK "
                         f"edge after {counts['first_rx_clk_edges']} CLK_O edges, not {counts['release_edges']} and "
                         f"{counts['release_edges'] + 2} as the release after {counts['release_edges']} makes them")
    inside = time >= FIRST_WORD
    power = -np.trapezoid(table["ivdd"][inside], time[inside]) * vdd / (time[-1] - FIRST_WORD)
    return {"demux_bits": received.size, "demux_errors": errors,
            "setup_margin_ps": (setup - SETUP_NEED) * 1e12, "hold_margin_ps": (hold - HOLD_NEED) * 1e12,
            **counts, "reset_output_max_mv": held * 1e3,
            "clk_e_load_ff": loads[0] * 1e15, "clk_o_load_ff": loads[1] * 1e15,
            "slicer_delay_ps": max(delays) * 1e12, "demux_power_uw": power * 1e6,
            "capture_setup_ps": min(even[0], odd[0]) * 1e12, "capture_hold_ps": min(even[1], odd[1]) * 1e12,
            "retime_setup_ps": retime[0] * 1e12, "retime_hold_ps": retime[1] * 1e12}
