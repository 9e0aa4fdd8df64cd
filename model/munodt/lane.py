"""The lane on transistors: read bursts of PRBS7 at a DRAM's timing, from the DRAM's drivers through channel and
pads to the demux's latches, read out at the logic's instants.

Two bursts of 128 bits, the DRAM's pins released between them (read_bursts.py has the timing). The read gate is
GATE_T of the gate timing block, fed the logic's gate stream at its clock-to-output after each TX_CLK rise; the
gate position is the logic's training (logic.gate_training, the RTL in Icarus) on the model at the corner, whose
gate stream and receiver delays come from a short run of the lane's own (benches/lane_gate.sp). Every data bit of
every burst is read from its latch at the logic's read-out instant; the first burst finds where its data sits in
its bits, the second is compared there.
"""

import dataclasses
from pathlib import Path

import numpy as np

from . import driver, energy, eye, logic, model, odt, read_bursts, ser, slicer, spice
from .corner import ROOT, BenchError, Corner
from .eye import finite
from .read_bursts import UNIT
from .lane_gate import (COMMAND, FLIGHT, GATE_COLUMNS, GATE_LEVEL, GATE_PROBE, GATE_TOGGLE, ROUND_TRIP_PS,  # noqa: F401
                        SAME_CLOCK, check_columns, check_number, gate_delay, gate_run, levels_above,
                        logic_sources, receiver_delay, toggling_dram, trained_gate)

PADS = ["dq", "vref", "dqs_t", "dqs_c"]
LATCHES = [f"{side}{slot}" for side in "eo" for slot in range(read_bursts.SLOTS)]
PROBES = ["xrx.outp", "xrx.outn", "xrx.clk_e", "xrx.clk_o", "tx_clk", "gate", "rx_rst"] + LATCHES + PADS
CURRENTS = ["ivdd", "ivdd_gate"]
BLOCKS = ["odt_array", "ctle", "slicer", "strobe", "demux"]
TOP = "rx_path"                   # the receiver less its replica and comparator, off after hold (benches/lane.sp)
PINS = ("pin_drivers", "xpins")   # the pins' drivers and mode gates, and their instance (benches/lane_bench.spice)
RESAMPLE = 0.25e-12               # s, the grid that the waveforms are judged on
WIRE = 0.15e-15                   # wire load on every net of every block
WIRE_2X = 0.30e-15                # lane_wire2x: on the CTLE, the slicers and the strobe path
PULL_DOWN = 127                   # the write drivers' F in the lane: lane_bench.spice ties every bit high
LEAST_BITS = 254                  # two whole PRBS7 periods, so each slicer sees every pattern


@dataclasses.dataclass(frozen=True)
class Settings:
    """How the lane's transient is stepped; the answers must not depend on it. breakpoints: the DRAM's sources as
    independent PWL sources or, as here, B-sources of the same waveforms, whose corners the step control meets like
    any other change."""
    name: str
    max_step: float                # s, the transient's largest step
    method: str = "trap"
    breakpoints: bool = False

    def lines(self, stop):
        return [f".tran 1p {stop:.4e} 0 {self.max_step * 1e12:.4g}p uic", f".options method={self.method}"]


# Chosen on the transistor lane over its first 3 ns at tt (lane_cost.py): a 2 ps step with B-source drivers; 2.5 ps
# and longer stop with "timestep too small" at ff_cold at the first slicer decisions.
CHOSEN = Settings("chosen", max_step=2e-12)


def measure(standins="none", postamble="half", settings=CHOSEN):
    """The lane; standins: blocks to stand in for (development), or none; postamble: the DRAM's, half (half a cycle)
    or one_and_half (1.5 cycles, a hand run)."""
    begin = model.cpu_seconds()
    if postamble not in read_bursts.POSTAMBLE:
        raise BenchError(f"no postamble {postamble!r}; there are: {', '.join(read_bursts.POSTAMBLE)}")
    corner = Corner.from_environment()
    chosen = [] if standins == "none" else standins.split(",")
    if unknown := sorted(set(chosen) - set(BLOCKS)):
        raise BenchError(f"no stand-in for {', '.join(unknown)}; there are: {', '.join(BLOCKS)}")
    if not chosen:
        refuse_behavioural(corner)
    figures = simulate(corner, chosen, settings, postamble=postamble)
    figures["lane_cpu_s"] = model.cpu_seconds() - begin
    return figures


def measure_wire2x():
    """The lane with WIRE_2X on every net of the CTLE, the two slicers and the strobe path, the slicer's aperture
    measured again with that load, and no model part (the model's agreement is the lane's)."""
    begin = model.cpu_seconds()
    corner = Corner.from_environment()
    refuse_behavioural(corner)
    figures = simulate(corner, [], CHOSEN, wl_path=WIRE_2X, with_model=False)
    figures["lane_cpu_s"] = model.cpu_seconds() - begin
    return figures


def ip_text(corner, levels=None):
    levels = levels_above() if levels is None else levels
    if missing := [level for level in levels if not (ROOT / level).is_file()]:
        raise BenchError(f"the receiver's level {missing[0]} is missing")
    return "\n".join([corner.netlist.read_text()] + [(ROOT / level).read_text() for level in levels])


def refuse_behavioural(corner):
    """The lane that is signed off holds nothing but transistors, resistors and capacitors inside the IP."""
    if found := spice.foreign_elements(ip_text(corner)):
        raise BenchError(f"the receiver holds {len(found)} element(s) that are not transistors, R or C: {found[0]}")


# ---------------------------------------------------------------- the sources

def lane_stimulus(corner, plan, stop):
    """The lane's stimulus file: the DRAM's sources and the logic's, up to the TX_CLK rise after stop."""
    count = int(np.count_nonzero(plan.rises < stop)) + 1
    words = np.array([read_bursts.td_word(plan, rise) for rise in range(count)])
    resets = [1] * ser.RESET_WORDS + [0] * (count - ser.RESET_WORDS)
    text = logic_sources(corner.vdd, plan.rises, words, resets, read_bursts.reset_levels(plan, count),
                         ser.launch_delay(corner.process))
    return text + "\n".join(read_bursts.dram_sources(plan, corner.vddq)) + "\n"


def stop_time(plan):
    """The run ends after the last read-out and the last release at the pads, whichever comes later."""
    last = plan.bursts[-1]
    return max(plan.rises[plan.readout_rise(last, last.bits - 1)] + 100e-12, last.release + FLIGHT + 6 * UNIT)


# ---------------------------------------------------------------- the run

def simulate(corner, standins, settings=CHOSEN, wl_path=WIRE, with_model=True, postamble="half"):
    if "odt_array" in standins:
        code = 90    # development only: the stand-in array takes no code, and the code cells get a mid-range one
    else:
        code, _ = odt.held_code(corner, corner.folder)
    # the capacitance that the write driver, off, adds to each pad over the bare termination (0.2 CPU-s)
    pad_cap = None if "odt_array" in standins else driver.pad_cap(corner, corner.folder, code, PULL_DOWN)
    if "slicer" in standins:
        aperture = 0.0
    else:
        wire = None if wl_path == WIRE else wl_path
        aperture = slicer.aperture_ps(corner, corner.folder, wire) * 1e-12

    # the model's blocks first, so that a failure there costs no transistor run
    blocks = None
    if not standins and with_model:
        begin = model.cpu_seconds()
        blocks = model.blocks(corner, corner.folder, code, aperture)
        block_seconds = model.cpu_seconds() - begin

    # the levels above the cells, a stand-in's file in place of its block's level
    levels = [f"benches/standins/{name}.spice" for name in standins]
    levels += [level for level in levels_above() if Path(level).stem not in standins]
    begin = model.cpu_seconds()
    rises, latency, delay, strobe = gate_run(corner, corner.folder, code, wl_path, levels)
    training, round_trip = trained_gate(rises, latency, delay, strobe, corner.folder / "gate_training")
    plan = read_bursts.make_plan(rises, COMMAND, latency, delay, training.gate, round_trip, postamble=postamble)
    arrival = read_bursts.arrival_ui(plan.bursts[0], rises, latency, delay, FLIGHT)
    gate_seconds = model.cpu_seconds() - begin
    stop = stop_time(plan)
    (corner.folder / "stimulus.spice").write_text(lane_stimulus(corner, plan, stop))

    probes = " ".join(f"v({probe})" for probe in PROBES) + " i(vvdd) i(vvdd_gate)"
    body = [spice.include(corner.netlist), *(spice.include(ROOT / level) for level in levels),
            spice.include(ROOT / "benches/lane.sp"),
            spice.include(corner.folder / "stimulus.spice"),
            model.code_parameters(code),
            f".param wl_lane={WIRE:.4g} wl_path_lane={wl_path:.4g}",
            f".save {probes}",
            *settings.lines(stop),
            ".control", "run", f"wrdata lane.txt {probes}", ".endc"]
    # the energy by block, in the lane with its own loads: each block's devices on VDD (see energy.py)
    split = None
    if not standins and with_model:
        text = ip_text(corner)
        branches = energy.supply_branches(text, top=TOP) + energy.supply_branches(text, top=PINS[0], path=PINS[1])
        split, control = energy.control_lines(branches, "blocks.txt")
        body[-1:-1] = control                      # before .endc, after the run
        at = body.index(".control")
        body[at:at] = energy.save_lines(branches)
    text = "\n".join([f"* munodt lane at {corner.name}", spice.include(corner.header), *body, ".end", ""])
    spice.run(corner.folder, "lane", text, minutes=40)
    table = read_lane(corner.folder)
    sent = plan.levels(int(np.ceil(table["time"][-1] / UNIT)) + 2)
    # the slicer input's delay behind the sent levels, which every eye below needs (1 CPU-s a search)
    delay_in = data_delay(table, plan, sent)
    figures = judge(table, plan, sent, corner, aperture, code, delay_in)
    figures.update({"gate_position_ui": training.gate, "gate_passing_first_ui": training.first,
                    "gate_passing_last_ui": training.last, "gate_train_time_ns": training.time_ns,
                    "gate_opens_model_ps": training.opens_ps, "gate_arrival_ui": arrival, "gate_latency_ui": latency,
                    "gate_delay_ps": delay * 1e12, "receiver_delay_ps": strobe * 1e12,
                    "dram_round_trip_ui": round_trip / UNIT, "gate_cpu_s": gate_seconds})
    if pad_cap is not None:
        figures["driver_pad_cap_dq_ff"] = pad_cap
    if split is not None:
        figures.update(energy_by_block(corner, table, plan, delay_in, split))
    loads = "" if wl_path == WIRE else f", {wl_path * 1e15:.2f} fF on the CTLE, slicers and strobe path"
    plot_eyes(table, plan, sent, corner, aperture, corner.folder / "eye.png", delay_in, loads)
    plot_burst(table, plan, corner, corner.folder / "burst.png", figures["dqs_flight_ps"] * 1e-12)
    if blocks is not None:
        begin = model.cpu_seconds()
        figures.update(model_agreement(table, plan, sent, corner, aperture, *blocks, delay_in))
        figures["model_cpu_s"] = block_seconds + model.cpu_seconds() - begin
    return figures


def read_lane(folder):
    """The lane's waveforms on a uniform RESAMPLE grid (see resampled)."""
    return resampled(Path(folder) / "lane.txt", PROBES + CURRENTS)


def resampled(path, columns):
    """A run's waveforms on a uniform RESAMPLE grid, through a cubic spline on the transient's own time points.
    Crossings and eye traces are then found on that grid, so that they do not depend on how far apart the time
    points are: a clock edge's crossing, interpolated linearly between points 3 ps apart, lands up to 0.5 ps off
    the same edge's crossing between points 2 ps apart, and through the spline within 0.1 ps."""
    from scipy.interpolate import CubicSpline

    raw = spice.read_table(path, columns)
    time = raw["time"]
    if time.size < 4 or not np.all(np.diff(time) > 0):
        raise BenchError(f"{path}: the time points do not rise strictly")
    for name, values in raw.items():
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{path}: {name} holds a value that is not finite")
    grid = np.arange(time[0], time[-1], RESAMPLE)
    table = {"time": grid}
    table.update({name: CubicSpline(time, values)(grid) for name, values in raw.items() if name != "time"})
    return table


SLICERS = ["clk_e", "clk_o"]
CLOCKS = [f"xrx.{name}" for name in SLICERS]
SLICER_INPUT = ["xrx.outp", "xrx.outn"]


# ---------------------------------------------------------------- windows of the bursts

def burst_windows(plan, end):
    """Each burst's (begin, end): from the TX_CLK rise that drops rx_rst to the one that raises it (or end)."""
    return np.array([(plan.rises[plan.reset_fall(burst)], min(plan.rises[plan.reset_rise(burst)], end))
                     for burst in plan.bursts])


def pad_windows(plan, end):
    """Each burst's window at the pads: from the middle of the release before it (or 1 ns before S arrives, for
    the first) to the middle of the release after it (or end)."""
    arrivals = [burst.start + FLIGHT for burst in plan.bursts]
    releases = [burst.release + FLIGHT for burst in plan.bursts]
    begins = [arrivals[0] - 1e-9] + [(release + arrival) / 2 for release, arrival in zip(releases, arrivals[1:])]
    ends = [(release + arrival) / 2 for release, arrival in zip(releases, arrivals[1:])] + [end]
    return np.array(list(zip(begins, ends)))


# ---------------------------------------------------------------- the read-out

def tx_rises(table, vdd, plan):
    """TX_CLK's rises in the lane's run, each within SAME_CLOCK of the plan's that timed the logic's sources."""
    check_columns(table, ["tx_clk"])
    end = table["time"][-1] - SAME_CLOCK - ser.SOURCE_EDGE
    found = eye.crossings(table["time"], table["tx_clk"], vdd / 2, "rise", "TX_CLK")
    found, expected = found[found < end], plan.rises[plan.rises < end]
    if found.size != expected.size or np.any(np.abs(found - expected) > SAME_CLOCK):
        raise BenchError("TX_CLK's rises in the lane differ from those of the clock run that timed the logic")
    return found


def read_out(table, vdd, plan):
    """Every burst's data bits as the logic reads them: each bit's latch at its read-out TX_CLK rise, against VDD/2;
    and the worst setup (rise less the latch's last crossing before it) and hold (its next crossing after it less
    the rise) over the bits (s). A latch that does not change on one side of a read-out gives it no figure there."""
    check_columns(table, LATCHES)
    rises = tx_rises(table, vdd, plan)
    changes = {name: eye.crossings(table["time"], table[name], vdd / 2, "both", name) for name in LATCHES}
    received, setup, hold = [np.zeros(burst.bits, np.int8) for burst in plan.bursts], [], []
    order = {burst: number for number, burst in enumerate(plan.bursts)}
    for burst, index, name, rise in read_bursts.readout(plan):
        if rise >= rises.size:
            raise BenchError(f"the run ends before the TX_CLK rise that reads bit {index}")
        at = rises[rise]
        received[order[burst]][index] = np.interp(at, table["time"], table[name]) > vdd / 2
        before, after = changes[name][changes[name] < at], changes[name][changes[name] > at]
        setup += list(at - before[-1:])
        hold += list(after[:1] - at)
    if not setup or not hold:
        raise BenchError("no latch changed before, or after, any read-out instant")
    return received, float(min(setup)), float(min(hold))


def compare(received, plan):
    """(bits, errors, shift, first-burst errors): the first burst's place found among its bits, every burst
    compared at it."""
    bursts = plan.bursts
    data = [plan.sent[burst.first:burst.first + burst.bits] for burst in bursts]
    shift, first_errors = read_bursts.find_place(received[0], data[0])
    errors = first_errors + sum(read_bursts.compare_at(one, sent, shift) for one, sent in zip(received[1:], data[1:]))
    bits = sum(burst.bits for burst in bursts)
    if bits < LEAST_BITS:
        raise BenchError(f"only {bits} bits were compared, fewer than {LEAST_BITS}")
    return bits, int(errors), shift, first_errors


# ---------------------------------------------------------------- eyes over the data bits

def data_delay(table, plan, sent):
    """Delay from the grid of the sent levels (the DRAM's slots) to the lane's slicer input."""
    check_columns(table, SLICER_INPUT)
    first = plan.bursts[0].bit_edge(0) - 1e-9
    return eye.data_delay(table["time"], table["xrx.outp"] - table["xrx.outn"], sent, first, UNIT)


def sampling_instants(table, corner, aperture, plan, delay):
    """Each slicer's CLK 50 % rising crossings plus the aperture, those whose bit is a burst's data bit."""
    check_columns(table, CLOCKS)
    check_number(aperture, "aperture")
    check_number(delay, "data delay")
    spans = [plan.data_slots(burst) for burst in plan.bursts]
    instants = {}
    for name in SLICERS:
        edges = eye.crossings(table["time"], table[f"xrx.{name}"], corner.vdd / 2) + aperture
        slot = np.floor((edges - delay) / UNIT)
        data = np.zeros(edges.size, bool)
        for begin, end in spans:
            data |= (slot >= begin) & (slot < end)
        instants[name] = edges[data]
    if any(one.size == 0 for one in instants.values()):
        raise BenchError("a slicer has no sampling instant on a data bit")
    return instants


def slicer_eyes(table, plan, sent, corner, aperture, delay, time=None, difference=None):
    """Eye of each slicer over the bursts' data bits: of the lane's slicer input, or of difference on time (the
    model's) at the lane's own sampling instants and bits. delay: data_delay(table, plan, sent)."""
    if time is None:
        check_columns(table, SLICER_INPUT)
        time, difference = table["time"], table["xrx.outp"] - table["xrx.outn"]
    return eye.slicer_eyes(time, difference, sent, sampling_instants(table, corner, aperture, plan, delay), delay,
                           UNIT)


def model_agreement(table, plan, sent, corner, aperture, front, kickback, delay):
    """The model's eye height over the lane's own levels (the bursts, and DQ high where the DRAM drives it high or
    releases it), clock edges and sampling instants, against the transistors', and the kickback dip of both."""
    time = model.model_grid(table["time"][-1])
    clocks = {name: eye.crossings(table["time"], table[f"xrx.clk_{name}"], corner.vdd / 2) for name in ("e", "o")}
    clocks = {name: edges[edges > model.MODEL_FROM] for name, edges in clocks.items()}
    difference, _ = model.waveform(front, kickback, time, sent, clocks, aperture, plan.phase)
    transistor = slicer_eyes(table, plan, sent, corner, aperture, delay)
    modelled = slicer_eyes(table, plan, sent, corner, aperture, delay, time, difference)
    height = min(one.height for one in transistor.values())
    model_height = min(one.height for one in modelled.values())
    if not height > 0:
        raise BenchError(f"the transistor eye is closed ({height * 1e3:.1f} mV), so the model has nothing to agree with")
    return {
        "eye_height_model_mv": model_height * 1e3,
        "eye_height_model_error_pct": 100 * abs(model_height - height) / height,
        "kickback_dip_mv": max(model.kickback_dip(one) for one in transistor.values()) * 1e3,
        "kickback_dip_model_mv": max(model.kickback_dip(one) for one in modelled.values()) * 1e3,
        "eye_width_model_ui": min(one.width for one in modelled.values()) / UNIT,
    }


def correlation_delay(time, values, sent, first, coarse=None):
    """Delay of values' sign behind the sent NRZ from first on: eye.data_delay's best 1 ps trial (coarse, if
    known), then the middle of the best agreement over trials 0.05 ps apart within 1.5 ps of it."""
    time, values = eye.waveform(time, values, "the correlated waveform")
    coarse = eye.data_delay(time, values, sent, first, UNIT) if coarse is None else coarse
    check_number(coarse, "coarse delay")
    chosen = (time >= first) & (time < time[-1] - 1e-9)
    sign = np.sign(values[chosen])
    trials = coarse + np.arange(-1.5e-12, 1.5e-12 + 1e-16, 0.05e-12)
    score = np.array([np.mean(sign * (2 * sent[((time[chosen] - trial) // UNIT).astype(int)] - 1)) for trial in trials])
    return float(np.mean(trials[score == score.max()]))


def pad_to_slicer_delay(table, plan, sent, delay):
    """Delay of the slicer input behind the DQ pad (against VREF), each timed by the agreement of its sign with the
    sent bits over the compared window. Crossing by crossing fails: at ff_cold the CTLE's peaking puts the slicer
    input's crossing 42 ps before the pad's, beyond half a UI, and a lone bit's pad pulse dips only 26 mV past VREF."""
    check_columns(table, ["dq", "vref", *SLICER_INPUT])
    time, first = table["time"], plan.bursts[0].bit_edge(0) - 1e-9
    pad = correlation_delay(time, table["dq"] - table["vref"], sent, first)
    return correlation_delay(time, table["xrx.outp"] - table["xrx.outn"], sent, first, delay) - pad


def signed_offset(eyes):
    """The eye centre from the sampling instant of the slicer whose offset is larger, with its sign: positive when
    the eye centre comes after the sampling instant, that is when the slicer samples early."""
    return max(eyes.values(), key=lambda one: abs(one.centre)).centre


# ---------------------------------------------------------------- the strobe path within the bursts

def strobe_delay(table, vdd, windows):
    """Mean delay from the DQS pad crossing (DQS_T - DQS_C through zero: rising for CLK_E, falling for CLK_O) to
    the CLK 50 % rising crossing that it makes, over the CLK edges within the windows. Each CLK edge is paired with
    the last pad crossing of its direction before it."""
    check_columns(table, ["dqs_t", "dqs_c", *CLOCKS])
    time, pad = table["time"], table["dqs_t"] - table["dqs_c"]
    delays = []
    for name, edge in (("clk_e", "rise"), ("clk_o", "fall")):
        pads = eye.crossings(time, pad, 0.0, edge, "DQS pad")
        clocks = eye.crossings(time, table[f"xrx.{name}"], vdd / 2, "rise", name)
        for begin, end in windows:
            for clock in clocks[(clocks > begin) & (clocks < end)]:
                before = pads[pads < clock]
                if not before.size:
                    raise BenchError(f"{name} rose at {clock * 1e12:.1f} ps with no DQS pad crossing before it")
                delays.append(clock - before[-1])
    if len(delays) < 2 * len(windows):
        raise BenchError(f"only {len(delays)} CLK edges in the bursts to time the strobe path by")
    return float(np.mean(delays))


def clock_extremes(table, windows):
    """Lowest and highest voltage of CLK_E and CLK_O within the windows (V), on the resampled grid."""
    check_columns(table, CLOCKS)
    time = table["time"]
    inside = np.zeros(time.size, bool)
    for begin, end in windows:
        inside |= (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError("the bursts hold no clock samples")
    clocks = [table[name][inside] for name in CLOCKS]
    return float(min(one.min() for one in clocks)), float(max(one.max() for one in clocks))


def dram_clock_edges(burst):
    """The DRAM's DQS edges that each slicer's clock answers in a burst: DQS_T rises (CLK_E) and falls (CLK_O),
    the preamble's toggle first, then the data bits', then a 1.5-cycle postamble's toggle (s)."""
    even = [burst.at(2)] + [burst.bit_edge(index) for index in range(0, burst.bits, 2)]
    odd = [burst.at(3)] + [burst.bit_edge(index) for index in range(1, burst.bits, 2)]
    if burst.postamble == "one_and_half":
        even.append(burst.bit_edge(burst.bits))
        odd.append(burst.bit_edge(burst.bits + 1))
    return {"clk_e": np.array(even), "clk_o": np.array(odd)}


def burst_figures(table, plan, vdd):
    """The bursts' own figures: DQS at the pads (preamble cycles, postamble edges, flight) and the slicer clocks
    within each burst (edge counts, the first data bit's clock against a mid-burst bit's)."""
    check_columns(table, ["dqs_t", "dqs_c", *CLOCKS])
    time, end = table["time"], table["time"][-1]
    edges = read_bursts.strobe_crossings(time, table["dqs_t"] - table["dqs_c"])
    preamble, postamble, flights = [], [], []
    for burst, (begin, finish) in zip(plan.bursts, pad_windows(plan, end)):
        preamble.append(read_bursts.preamble_cycles(edges, burst.bit_edge(0) + FLIGHT, begin))
        postamble.append(read_bursts.postamble_edges(edges, burst.bit_edge(burst.bits - 1) + FLIGHT, finish))
        near = edges[(edges > burst.bit_edge(0) + FLIGHT - UNIT / 2) & (edges < burst.bit_edge(0) + FLIGHT + UNIT / 2)]
        if near.size != 1:
            raise BenchError(f"{near.size} DQS edges at the pads within half a UI of a burst's first bit")
        flights.append(near[0] - burst.bit_edge(0))
    rises = {name: eye.crossings(time, table[f"xrx.{name}"], vdd / 2, "rise", name) for name in SLICERS}
    windows = burst_windows(plan, end)
    mismatch, counts = read_bursts.clock_edge_mismatch(rises["clk_e"], rises["clk_o"], windows)
    # each clock against its own DRAM edge; and, beside it, against that edge's crossing at the pads, which leaves out
    # the channel's pattern-dependent delay
    errors, errors_pads = [], []
    for burst, (begin, finish) in zip(plan.bursts, windows):
        for name, dram in dram_clock_edges(burst).items():
            # index 0 is the preamble's edge, 1 the first data bit's, and the middle one a bit half the burst on
            middle = 1 + burst.bits // 4
            delays = read_bursts.clock_delays(rises[name], dram, begin, finish)
            errors.append(read_bursts.first_bit_error(delays, 1, middle))
            at_pads = read_bursts.pad_edges(edges, dram, FLIGHT)
            delays = read_bursts.clock_delays(rises[name], at_pads, begin, finish)
            errors_pads.append(read_bursts.first_bit_error(delays, 1, middle))
    outside = sum(int(np.count_nonzero(one > windows[0][0])) for one in rises.values()) - sum(map(sum, counts))
    return {
        "bursts": len(plan.bursts),
        "preamble_cycles": max(preamble),
        "postamble_edges": max(postamble),
        "clock_edge_mismatch": mismatch,
        "clock_e_rises_per_burst": min(even for even, _ in counts),
        "clock_o_rises_per_burst": min(odd for _, odd in counts),
        "gap_clock_rises": outside,
        "first_bit_clock_error_ps": max(errors) * 1e12,
        "first_bit_clock_error_pads_ps": max(errors_pads) * 1e12,
        "dqs_flight_ps": float(np.mean(flights)) * 1e12,
    }


def gate_placement(table, plan, vdd, flight):
    """GATE_T's 50 % rise after S at the pads, and its fall after the last bit's DQS edge at the pads, in UI, the
    earliest and latest over the bursts."""
    check_columns(table, ["gate"])
    rises = eye.crossings(table["time"], table["gate"], vdd / 2, "rise", "GATE_T")
    falls = eye.crossings(table["time"], table["gate"], vdd / 2, "fall", "GATE_T")
    opens, closes = [], []
    for burst in plan.bursts:
        arrive = burst.start + flight
        rise = rises[(rises > arrive - 8 * UNIT) & (rises < burst.bit_edge(0) + flight)]
        fall = falls[(falls > burst.bit_edge(0) + flight) & (falls < burst.release + flight + 8 * UNIT)]
        if rise.size != 1 or fall.size != 1:
            raise BenchError(f"GATE_T rose {rise.size} and fell {fall.size} times about a burst")
        opens.append((rise[0] - arrive) / UNIT)
        closes.append((fall[0] - burst.bit_edge(burst.bits - 1) - flight) / UNIT)
    return {"gate_open_min_ui": min(opens), "gate_open_max_ui": max(opens),
            "gate_close_min_ui": min(closes), "gate_close_max_ui": max(closes)}


# ---------------------------------------------------------------- the lane's figures

def data_windows(plan, delay):
    """Each burst's data bits at the slicer input: (begin, end) of its slots, delay behind slot k's k UI (delay holds
    the grid's phase, as data_delay finds it)."""
    return [(begin * UNIT + delay, end * UNIT + delay) for begin, end in (plan.data_slots(burst) for burst in plan.bursts)]


def burst_energy(time, current, vdd, windows, bits):
    """Energy per bit drawn over the windows, summed, over bits (J)."""
    return sum(eye.energy_per_bit(time, current, vdd, begin, end, 1) for begin, end in windows) / bits


def judge(table, plan, sent, corner, aperture, code, delay):
    """The lane's figures; delay: data_delay(table, plan, sent). The eye height is read at the eye centre and at
    each slicer's sampling instant, where that slicer's own kickback is; the worse slicer gives each figure."""
    check_columns(table, PROBES + CURRENTS)
    check_number(aperture, "aperture")
    check_number(delay, "data delay")
    received, setup, hold = read_out(table, corner.vdd, plan)
    bits, errors, shift, first_errors = compare(received, plan)
    eyes = slicer_eyes(table, plan, sent, corner, aperture, delay)
    windows = burst_windows(plan, table["time"][-1])
    clock_low, clock_high = clock_extremes(table, windows)
    current = -(table["ivdd"] + table["ivdd_gate"])
    figures = {
        "prbs_bits": bits,
        "prbs_errors": errors,
        "first_burst_errors": first_errors,
        "burst_shift_bits": shift,
        "eye_height_mv": min(one.height for one in eyes.values()) * 1e3,
        "eye_height_at_sample_mv": min(one.height_at_sample for one in eyes.values()) * 1e3,
        "eye_height_at_sample_e_mv": eyes["clk_e"].height_at_sample * 1e3,
        "eye_height_at_sample_o_mv": eyes["clk_o"].height_at_sample * 1e3,
        "eye_width_ui": min(one.width for one in eyes.values()) / UNIT,
        "sample_offset_ps": max(one.sample_offset for one in eyes.values()) * 1e12,
        "sample_offset_signed_ps": signed_offset(eyes) * 1e12,
        "strobe_delay_ps": strobe_delay(table, corner.vdd, windows) * 1e12,
        "data_delay_ps": pad_to_slicer_delay(table, plan, sent, delay) * 1e12,
        "energy_pj_per_bit": burst_energy(table["time"], current, corner.vdd, data_windows(plan, delay), bits) * 1e12,
        "lane_code": code,
        "aperture_ps": aperture * 1e12,
        "clock_min_v": clock_low,
        "clock_max_v": clock_high,
        "readout_setup_ps": setup * 1e12,
        "readout_hold_ps": hold * 1e12,
    }
    figures.update(burst_figures(table, plan, corner.vdd))
    figures.update(gate_placement(table, plan, corner.vdd, figures["dqs_flight_ps"] * 1e-12))
    return figures


def energy_by_block(corner, table, plan, delay, blocks):
    """Energy per bit of each block over the bursts' data bits, the gate timing's on its own supply, and the rx_path
    blocks' sum against the IP supply's own current (closure, %)."""
    windows = data_windows(plan, delay)
    bits = sum(burst.bits for burst in plan.bursts)
    currents = spice.read_table(corner.folder / "blocks.txt", blocks)
    by_block = {block: burst_energy(currents["time"], currents[block], corner.vdd, windows, bits) for block in blocks}
    total = burst_energy(table["time"], -table["ivdd"], corner.vdd, windows, bits)
    figures = {f"energy_{energy.figure_name(block)}_pj_per_bit": value * 1e12 for block, value in by_block.items()}
    figures["energy_gate_timing_pj_per_bit"] = burst_energy(table["time"], -table["ivdd_gate"], corner.vdd, windows,
                                                            bits) * 1e12
    figures["energy_blocks_closure_pct"] = 100 * (sum(by_block.values()) - total) / total
    return figures


def plot_eyes(table, plan, sent, corner, aperture, path, delay, loads=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    eyes = slicer_eyes(table, plan, sent, corner, aperture, delay)
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for axis, (name, one) in zip(axes, eyes.items()):
        axis.plot(one.offsets * 1e12, (one.traces * one.signs[:, None]).T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.3)
        axis.axvline(0, color="k", linewidth=0.6)
        axis.set_title(f"slicer {name[-1]}: {one.height * 1e3:.0f} mV at the centre, {one.width / UNIT:.2f} UI\n"
                       f"{one.height_at_sample * 1e3:.0f} mV at the sampling instant", fontsize=8)
        axis.set_xlabel("time from sampling instant (ps)")
    axes[0].set_ylabel("slicer input (mV)")
    figure.suptitle(f"CTLE output at {corner.name}, transistor lane{loads}, {len(plan.bursts)} bursts, "
                    f"{len(one.signs)} data bits a slicer", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_burst(table, plan, corner, path, flight):
    """The second burst's start and end at the IP's pads: DQS_T, DQS_C and DQ, GATE_T at the DQS receiver, and the
    slicer clocks, in UI from S at the pads (flight after S at the DRAM)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    burst = plan.bursts[-1]
    arrive = burst.start + flight
    spans = [(-2, 9, "start: release, static cycle, toggle, first bits"),
             (burst.bits - 3, burst.bits + 10, "end: last bits, half-cycle postamble, release")]
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 4.4), dpi=100, sharex="col", sharey="row")
    for column, (first, last, title) in enumerate(spans):
        inside = (table["time"] >= arrive + first * UNIT) & (table["time"] <= arrive + last * UNIT)
        ui = (table["time"][inside] - arrive) / UNIT
        top, bottom = axes[0][column], axes[1][column]
        for name, style in (("dqs_t", "tab:blue"), ("dqs_c", "tab:orange"), ("dq", "tab:green")):
            top.plot(ui, table[name][inside], color=style, linewidth=0.8, label=name.upper())
        for name, style in (("gate", "k"), ("xrx.clk_e", "tab:red"), ("xrx.clk_o", "tab:purple")):
            label = {"gate": "GATE_T", "xrx.clk_e": "CLK_E", "xrx.clk_o": "CLK_O"}[name]
            bottom.plot(ui, table[name][inside], color=style, linewidth=0.8, label=label)
        top.set_title(title, fontsize=8)
        bottom.set_xlabel("UI from S at the pads")
    axes[0][0].set_ylabel("pads (V)")
    axes[1][0].set_ylabel("gate and clocks (V)")
    axes[0][1].legend(fontsize=7, loc="lower right")
    axes[1][1].legend(fontsize=7, loc="center right")
    figure.suptitle(f"Read burst at {corner.name}, transistor lane (schematic), gate position {plan.gate}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
