"""Serializer bench: the transmit clock receiver and the 8:1 serializer on transistors, from the TCK pair to OUT,
OUT_POST_B and DQS, with PRBS7 words after a reset.

Two runs of the plain deck benches/ser.sp: a short one of the clock path alone (the words low, RST high), which
gives TX_CLK's rising edges at the corner (tx_clock_edges), then the words: RST high for RESET_WORDS TX_CLK
periods, then WORDS words of PRBS7, TD0 first, with TS high from the first word on, then RST high again (the end of
a burst: OUT and OUT_POST_B park high from the UI after the last word's TD7). Every source changes
the logic's clock-to-output after a TX_CLK rise, as the logic's flops launch it (td_sources)."""

import numpy as np

from . import prbs, spice
from .corner import ROOT, BenchError, Corner
from .eye import crossings

PERIOD = 1 / 6e9               # CK
UNIT = PERIOD / 2              # one UI at 12 Gb/s
WORD = 4 * PERIOD              # TX_CLK
RAMP = 100e-12                 # supplies from 0 V
EN_TIME = 490e-12              # EN rises in TCK_T's low half (478 to 542 ps), so the first CK pulse is whole
PARK_FROM = EN_TIME - PERIOD   # with EN low: one whole TCK period, after the supplies have settled
TCK_SHARPNESS = 2.5            # the TCK legs are tanh(2.5 sin): 12.6 ps from 20 to 80 %
DQS_LOAD = 15.8e-15            # a u = 1 code cell's input
DECK = {"ramp": RAMP, "period": PERIOD, "tck_sharpness": TCK_SHARPNESS, "en_time": EN_TIME, "dqs_load": DQS_LOAD}
DECK_TOLERANCE = 1e-5          # the deck gives its times to 1 fs
# the logic's clock-to-output after TX_CLK's rise: the routed block's td, ts and ser_rst at the flow's slow and fast
# libraries (181 to 243 and 87 to 114 ps), the latest at the slow corners and the earliest at the fast, the middle
# of the whole span at tt
SOURCE_DELAY = {"ss": 243e-12, "tt": 165e-12, "ff": 87e-12}
SOURCE_EDGE = 20e-12
CLOCK_RUN = 2 * WORD + 400e-12  # the clock path's run after EN: three TX_CLK rises
RESET_WORDS = 2                # TX_CLK periods with RST high after the first TX_CLK edge
WORDS = 12                     # words of PRBS7 after the reset
LEAST_BITS = 96
EDGE_SPREAD = 1e-12            # TX_CLK's edges a word apart, within this, in the clock path's run
# TX_CLK's rises in the words' run, within this of the clock path's run that timed the words: the words' own edges
# move TX_CLK by up to 1.4 ps (ss_hot), against some 80 ps of margin on either side of the 8:4 stage's window
SAME_CLOCK_SPREAD = 3e-12
SETTLE = 5 * PERIOD            # CK settles after EN before its duty cycle is read
PARKED_UI = 2                  # UIs after the last word in which OUT and OUT_POST_B must be parked high
LATENCY_UI = 7                 # the first word's TD0 starts this many UI after its TX_CLK edge (cells/ser.sch)
PROBES = ["ck", "ckb", "tx_clk", "en", "rst", "ts", "td0", "out", "dqs", "ivser", "clk4", "out_post_b"]
SER_CELLS = ("tck_amp", "ser")


def measure():
    begin = spice.cpu_seconds()
    corner = Corner.from_environment()
    clock_table = clock_path_run(corner, corner.folder)
    edges = edges_of(clock_table, corner.vdd, RESET_WORDS + WORDS + 2)
    try:
        current, off = parked(clock_table, corner.vdd)
    except ValueError as error:
        raise BenchError(f"ser_clock: {error}") from None
    words = prbs.prbs7(8 * WORDS).reshape(WORDS, 8)
    launch = edges[RESET_WORDS]
    # the last word out, and two UI more
    stop = launch + (8 * WORDS + LATENCY_UI + 2) * UNIT
    resets = [1] * RESET_WORDS + [0] * WORDS + [1, 1]
    held = np.zeros((RESET_WORDS, 8), dtype=np.int8)
    all_words = np.vstack([held, words, np.zeros((2, 8), dtype=np.int8)])
    strobe = [0] * RESET_WORDS + [1] * WORDS + [0, 0]
    stimulus = td_sources(corner.vdd, edges, all_words, strobe, resets, launch_delay(corner.process))
    spice.run_deck(corner, corner.folder, "ser", "ser", params={"t_stop": f"{stop * 1e12:.3f}p"},
                   stimulus=stimulus, levels=(), constants=DECK, rtol=DECK_TOLERANCE, minutes=15)
    table = spice.read_table(corner.folder / "ser.txt", PROBES)
    spice.check_range({key: value for key, value in table.items() if key != "ivser"}, corner.vdd, "ser")
    try:
        same_clock(table["time"], table["tx_clk"], corner.vdd / 2, edges)
        figures = judge(table, corner.vdd, launch, words.reshape(-1), WORDS - 1)
    except ValueError as error:
        raise BenchError(f"ser: {error}") from None
    plot_eye(table, corner, figures, corner.folder / "ser_eye.png")
    del figures["ser_first_bit_s"]
    figures.update({"disabled_current_ua": current * 1e6, "ck_parked_mv": off * 1e3})
    figures["ser_instances"] = instances(corner.netlist.read_text(), SER_CELLS)
    figures["ser_cpu_s"] = spice.cpu_seconds() - begin
    return figures


def tx_clock_edges(corner, folder, count):
    """TX_CLK's first count rising edges (s) at the corner, from a short run of benches/ser.sp with the words low
    and RST high (clock_path_run): the run's edges, then whole TX_CLK periods on from its last. The deck's TCK
    source and EN time must be those of the bench that uses the edges; each edge is checked a period from the one
    before."""
    return edges_of(clock_path_run(corner, folder), corner.vdd, count)


def clock_path_run(corner, folder):
    """The clock path's run, its table: EN rises at EN_TIME and the run stops three TX_CLK rises later."""
    stop = EN_TIME + CLOCK_RUN
    flat = np.zeros((1, 8), dtype=np.int8)
    spice.run_deck(corner, folder, "ser_clock", "ser", params={"t_stop": f"{stop * 1e12:.3f}p"},
                   stimulus=td_sources(corner.vdd, np.array([EN_TIME]), flat, [0], [1], 0.0), constants=DECK,
                   rtol=DECK_TOLERANCE, minutes=10)
    table = spice.read_table(folder / "ser.txt", PROBES)
    spice.check_range({key: value for key, value in table.items() if key != "ivser"}, corner.vdd, "ser_clock")
    return table


def edges_of(table, vdd, count):
    if count < 1:
        raise BenchError(f"{count} TX_CLK edges asked for")
    try:
        found = crossings(table["time"], table["tx_clk"], vdd / 2, "rise", "TX_CLK")
    except ValueError as error:
        raise BenchError(f"ser_clock: {error}") from None
    return extend_edges(found, count)


def parked(table, vdd, begin=PARK_FROM, end=EN_TIME):
    """With EN low: the receiver's and serializer's mean supply current (A), and the largest distance of CK from
    ground and of CKB from VDD (V), over [begin, end], a whole TCK period, so that the current that TCK couples in
    averages out."""
    time = table["time"]
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise ValueError("too few points with EN low")
    current = -np.trapezoid(table["ivser"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    off = max(np.max(np.abs(table["ck"][inside])), np.max(np.abs(vdd - table["ckb"][inside])))
    return float(current), float(off)


def extend_edges(found, count):
    """count rising edges: the found ones, checked a TX_CLK period apart from the second on, then whole periods on
    from the last. The first edge after EN may come a few ps early (3.8 ps at ss_hot): the dividers start from
    their held state, and the first period is not yet the steady one."""
    found = np.asarray(found, float)
    if found.size < 3:
        raise BenchError(f"TX_CLK rose {found.size} times in the clock path's run, too few to time the words")
    if np.any(np.abs(np.diff(found[1:]) - WORD) > EDGE_SPREAD) or abs(found[1] - found[0] - WORD) > 10 * EDGE_SPREAD:
        raise BenchError("TX_CLK's edges are not a period apart: " + ", ".join(f"{edge * 1e12:.1f}" for edge in found))
    more = found[-1] + WORD * np.arange(1, max(count - found.size, 0) + 1)
    return np.concatenate([found, more])[:count]


def same_clock(times, tx_clk, threshold, edges, spread=SAME_CLOCK_SPREAD):
    """TX_CLK's rises in a run, each within spread of the edges that timed its sources."""
    rises = crossings(times, tx_clk, threshold, "rise", "TX_CLK")
    expected = np.asarray(edges, float)
    expected = expected[expected < times[-1] - 1e-12]
    if rises.size != expected.size or np.any(np.abs(rises - expected) > spread):
        raise ValueError("TX_CLK's rises differ from the clock path's run, which timed the words")


def pwl(instants, levels, edge):
    """A PWL text that starts at levels[0] and ramps to levels[k] over edge from instants[k] on."""
    points, last = [(0.0, levels[0])], levels[0]
    for instant, value in zip(instants, levels):
        if value != last:
            points += [(instant, last), (instant + edge, value)]
            last = value
    return " ".join(f"{time * 1e12:.3f}p {value:.4g}" for time, value in points)


def launch_delay(process):
    """The logic's clock-to-output at the corner's process (s)."""
    if process not in SOURCE_DELAY:
        raise BenchError(f"no clock-to-output of the logic is given for process {process!r}")
    return SOURCE_DELAY[process]


def logic_sources(vdd, edges, words, others, delay, edge=SOURCE_EDGE):
    """The logic's outputs as PWL sources: vtd0..vtd7 from words (rows of 8 bits, TD0 first) and one source for each
    (name, values) of others (vNAME on NAME_source), row k launched delay after TX_CLK rising edge k (edges, s), with
    ramps of edge; before the first edge each source sits at its first value. The serializer, gate timing and lane
    benches all drive their logic nets with it."""
    words = np.asarray(words)
    edges = np.asarray(edges, float)
    if words.ndim != 2 or words.shape[1] != 8 or not set(np.unique(words)) <= {0, 1}:
        raise BenchError("the words must be rows of 8 bits of 0 and 1")
    if any(len(values) != len(words) for _, values in others) or len(words) > edges.size:
        counts = " and ".join(f"{len(values)} {name}" for name, values in others)
        raise BenchError(f"{len(words)} words, {counts} values for {edges.size} edges")
    instants = edges[:len(words)] + delay
    lines = [f"vtd{bit} td{bit}_source 0 pwl({pwl(instants, vdd * words[:, bit], edge)})" for bit in range(8)]
    lines += [f"v{name} {name}_source 0 pwl({pwl(instants, vdd * np.asarray(values), edge)})" for name, values in others]
    return lines


def td_sources(vdd, edges, words, strobe, resets, delay, edge=SOURCE_EDGE):
    """The stimulus of benches/ser.sp: vtd0..vtd7, vts and vrst (logic_sources)."""
    return logic_sources(vdd, edges, words, [("ts", strobe), ("rst", resets)], delay, edge)


def instances(netlist, cells):
    """BSIM-CMG instances (N lines) in the named subcircuits of a netlist."""
    found = spice.subcircuits(netlist)
    if missing := [cell for cell in cells if cell not in found]:
        raise BenchError(f"the netlist has no subcircuit {missing[0]}")
    return sum(1 for cell in cells for line in found[cell] if line[:1] in "Nn")


def duty_error(times, clock, threshold, start):
    """Mean high time less half the mean period of a clock after start (s)."""
    rises = crossings(times, clock, threshold, "rise")
    rises = rises[rises > start]
    falls = crossings(times, clock, threshold, "fall")
    if rises.size < 3:
        raise ValueError("the clock has fewer than three rising edges to time")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError("the clock's falls do not alternate with its rises")
    return float(np.mean(falls - rises[:-1]) - np.mean(np.diff(rises)) / 2)


def clock_to_output(times, clocks, output, threshold, start):
    """Median delay from the last CK or CKB rise to each crossing of output after start."""
    edges = np.sort(np.concatenate([crossings(times, clock, threshold, "rise") for clock in clocks]))
    changes = crossings(times, output, threshold, "both")
    changes = changes[changes > max(start, edges[0] if edges.size else np.inf)]
    if changes.size == 0:
        raise ValueError("the output never changes after the clocks start")
    delays = changes - edges[np.searchsorted(edges, changes) - 1]
    return float(np.median(delays))


def sample_bits(times, wave, threshold, first, count, unit=UNIT):
    """count bits of wave, sampled at first + (k + 1/2) unit."""
    instants = first + (np.arange(count) + 0.5) * unit
    if instants[-1] > times[-1]:
        raise ValueError(f"{count} bits from {first * 1e12:.1f} ps run past the waveform's end")
    return (np.interp(instants, times, wave) > threshold).astype(np.int8)


def strobe_phase_errors(times, dqs, threshold, first, count, unit=UNIT):
    """UIs, of count from first (a word's TD0), in which DQS sampled mid-UI is not high in the even UIs (TD0, TD2,
    TD4, TD6) and low in the odd ones: so that a DRAM takes each word's first bit after a rising DQS."""
    if not (np.all(np.isfinite(np.asarray(times, float))) and np.all(np.isfinite(np.asarray(dqs, float)))):
        raise ValueError("DQS or its time holds a value that is not finite")
    expected = (np.arange(count) % 2 == 0).astype(np.int8)
    return int(np.count_nonzero(sample_bits(times, dqs, threshold, first, count, unit) != expected))


def pulse_widths(times, wave, threshold, begin, end, unit=UNIT):
    """Shortest and longest span between successive crossings within [begin, end] that is under 1.5 unit: the
    single-UI pulses (s)."""
    changes = crossings(times, wave, threshold, "both")
    changes = changes[(changes >= begin) & (changes <= end)]
    spans = np.diff(changes)
    single = spans[spans < 1.5 * unit]
    if single.size == 0:
        raise ValueError("no single-UI pulse in the window")
    return float(single.min()), float(single.max())


def judge(table, vdd, launch, sent, last_word):
    """Figures of the words' run: launch is the TX_CLK edge of the first word after the reset, sent its bits
    (TD0 first), last_word the index of the last word whose bits are all counted."""
    time = table["time"]
    half = vdd / 2
    start = EN_TIME + SETTLE
    duty = max(abs(duty_error(time, table[name], half, start)) for name in ("ck", "ckb"))
    delay = clock_to_output(time, (table["ck"], table["ckb"]), table["out"], half, start)
    dqs_delay = clock_to_output(time, (table["ck"], table["ckb"]), table["dqs"], half, start)
    # UIs start on CK and CKB rises; the first word's TD0 starts on the clock edge LATENCY_UI after the CK rise
    # that made the launch edge (TX_CLK lags its CK rise by the dividers and a buffer)
    first = first_bit_edge(time, table["ck"], table["ckb"], half, launch) + delay
    count = 8 * (last_word + 1)
    received = sample_bits(time, table["out"], half, first, count)
    # sent one PRBS7 period longer than received, so that every offset can be tried
    offset, errors = prbs.align(received, prbs.prbs7(count + prbs.PERIOD))
    window = (first, first + count * UNIT)
    shortest, longest = pulse_widths(time, table["out"], half, *window)
    dqs_shortest, _ = pulse_widths(time, table["dqs"], half, *window)
    held = reset_held(time, table["out"], half, start, first - UNIT / 2)
    post_errors = post_cursor_errors(time, table["out"], table["out_post_b"], half, first, count)
    post_held = reset_held(time, table["out_post_b"], half, start, first - UNIT / 2)
    park_errors = parked_after(time, table["out"], table["out_post_b"], half, first + count * UNIT)
    post_delay = clock_to_output(time, (table["ck"], table["ckb"]), table["out_post_b"], half, start)
    strobe_held = reset_held(time, vdd - table["dqs"], half, start, first - UNIT / 2)
    # received bit k is sent bit k + offset, so the first whole word's TD0 is received bit (-offset) mod 8
    strobe_errors = strobe_phase_errors(time, table["dqs"], half, first + (-offset % 8) * UNIT, count - 8)
    setup, hold = input_window(time, table["clk4"], table["td0"], half, launch)
    inside = (time >= window[0]) & (time <= window[1])
    energy = -np.trapezoid(table["ivser"][inside], time[inside]) * vdd
    return {"ser_bits": received.size, "ser_errors": errors, "ser_offset_bits": offset, "ser_first_bit_s": first,
            "ser_latency_ui": (first - launch) / UNIT - offset,
            "ser_width_min_ui": shortest / UNIT, "ser_width_max_ui": longest / UNIT,
            "ck_duty_error_ps": duty * 1e12, "dqs_width_min_ui": dqs_shortest / UNIT,
            "ser_clock_to_out_ps": delay * 1e12, "dqs_clock_to_out_ps": dqs_delay * 1e12,
            "td_setup_ps": setup * 1e12, "td_hold_ps": hold * 1e12,
            "ser_reset_low_ps": held * 1e12, "dqs_reset_high_ps": strobe_held * 1e12,
            "ser_energy_pj_per_bit": energy / received.size * 1e12, "ser_post_errors": post_errors,
            "ser_post_skew_ps": (post_delay - delay) * 1e12, "ser_post_reset_low_ps": post_held * 1e12,
            "ser_post_park_errors": park_errors, "dqs_phase_errors": strobe_errors}


def post_cursor_errors(times, out, out_post_b, threshold, first, count, unit=UNIT):
    """UIs, of count from first, in which OUT_POST_B is not the inverse of OUT one UI earlier; the first compares
    with OUT's parked bit before first. Both sampled mid-UI."""
    earlier = sample_bits(times, out, threshold, first - unit, count, unit)
    post = sample_bits(times, out_post_b, threshold, first, count, unit)
    return int(np.count_nonzero(post != 1 - earlier))


def parked_after(times, out, out_post_b, threshold, begin, count=PARKED_UI, unit=UNIT):
    """UIs, of count from begin (the UI after a burst's last bit), in which OUT or OUT_POST_B is not parked high,
    sampled mid-UI."""
    low = [1 - sample_bits(times, wave, threshold, begin, count, unit) for wave in (out, out_post_b)]
    return int(np.count_nonzero(low[0] | low[1]))


def first_bit_edge(times, ck, ckb, threshold, launch):
    """The CK or CKB rise on which the word launched on TX_CLK edge launch starts at OUT: LATENCY_UI after the last
    CK rise before launch."""
    rises = crossings(times, ck, threshold, "rise")
    if not np.any(rises < launch):
        raise ValueError("no CK rise before the launch edge")
    target = rises[rises < launch][-1] + LATENCY_UI * UNIT
    edges = np.sort(np.concatenate([rises, crossings(times, ckb, threshold, "rise")]))
    nearest = edges[np.argmin(np.abs(edges - target))]
    if abs(nearest - target) > UNIT / 4:
        raise ValueError(f"no clock edge within a quarter UI of {target * 1e12:.1f} ps")
    return float(nearest)


def input_window(times, clock, data, threshold, begin):
    """A B bit's window at the 8:4 stage: the shortest span from a data change to the next fall of clock (its
    setup; the bit shows while clock is low) and from a rise of clock to the next data change (its hold), over
    the data changes after begin (s)."""
    falls = crossings(times, clock, threshold, "fall")
    rises = crossings(times, clock, threshold, "rise")
    changes = crossings(times, data, threshold, "both")
    changes = changes[changes > begin]
    setups = [falls[falls > change][0] - change for change in changes if np.any(falls > change)]
    holds = [change - rises[rises < change][-1] for change in changes if np.any(rises < change)]
    if not setups or not holds:
        raise ValueError("the data never changed between clock edges")
    return float(min(setups)), float(min(holds))


def reset_held(times, wave, threshold, begin, end):
    """Time that wave spends below threshold within [begin, end] (s): zero when OUT stays parked high."""
    grid = np.linspace(begin, end, max(int((end - begin) / 0.25e-12), 2))
    if end <= begin or grid[-1] > times[-1]:
        raise ValueError("the reset window is empty or past the waveform's end")
    return float(np.count_nonzero(np.interp(grid, times, wave) < threshold) * (grid[1] - grid[0]))


def plot_eye(table, corner, figures, path):
    """OUT and DQS over two UI from each UI start of the compared bits, on the bench's own run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"]
    first = figures["ser_first_bit_s"]
    offsets = np.arange(-0.5 * UNIT, 1.5 * UNIT, 0.25e-12)
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 2.8), dpi=100, sharey=True)
    for axis, name in zip(axes, ("out", "out_post_b", "dqs")):
        for index in range(int(figures["ser_bits"]) - 1):
            start = first + index * UNIT
            axis.plot(offsets * 1e12, np.interp(start + offsets, time, table[name]), color="k", linewidth=0.3,
                      alpha=0.4)
        axis.set_xlabel("ps from the UI start")
        axis.set_title(f"{name.upper()} at {corner.name}, schematic", fontsize=8)
    axes[0].set_ylabel("V")
    figure.suptitle(f"ser bench: {int(figures['ser_bits'])} PRBS7 bits, {int(figures['ser_errors'])} errors, "
                    f"shortest UI {figures['ser_width_min_ui']:.3f}, CK duty error "
                    f"{figures['ck_duty_error_ps']:.2f} ps; OUT_POST_B {int(figures['ser_post_errors'])} errors, "
                    f"{figures['ser_post_skew_ps']:+.1f} ps from OUT", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
