"""The lane on transistors: PRBS7 from the DRAM driver through channel and pads to the demux word."""

import dataclasses
from pathlib import Path

import numpy as np

from . import driver, energy, eye, model, odt, prbs, slicer, spice
from .corner import ROOT, BenchError, Corner
from .demux import sample_words
from .pattern import EDGE, FIRST_WORD, LEAST_BITS, RESET, RX_PERIOD, UNIT, WORDS, stimulus, stop_time

PADS = ["dq", "vref", "dqs_t", "dqs_c"]
PROBES = ["xrx.outp", "xrx.outn", "xrx.clk_e", "xrx.clk_o", "rx_clk"] + [f"d{index}" for index in range(8)] + PADS
BLOCKS = ["odt_array", "ctle", "slicer", "strobe", "demux"]
TOP = "rx_path"                   # the receiver less its replica and comparator, off after hold (benches/lane.sp)
RESAMPLE = 0.25e-12               # s, the grid that the waveforms are judged on
WIRE = 0.15e-15                   # wire load on every net of every block
WIRE_2X = 0.30e-15                # lane_wire2x: on the CTLE, the slicers and the strobe path
PULL_DOWN = 127                   # the write drivers' F in the lane: lane_bench.spice ties every bit high


@dataclasses.dataclass(frozen=True)
class Settings:
    """How the lane's transient is stepped; the answers must not depend on it (lane_cost.py runs the lane of an
    earlier commit beside this one and compares crossings, decisions and eyes). breakpoints: the driver sources
    as independent PWL sources, whose every corner (three to four a UI) ngspice steps onto and then restarts
    from a tenth of a step, or as B-sources of the same waveforms, whose corners the step control meets like any
    other change."""
    name: str
    max_step: float                # s, the transient's largest step
    method: str = "trap"
    breakpoints: bool = False

    def lines(self, stop):
        return [f".tran 1p {stop:.4e} 0 {self.max_step * 1e12:.4g}p uic", f".options method={self.method}"]


# Chosen on the transistor lane over its first 3 ns at tt (2 ps step, PWL sources: 6584 Newton iterations):
# B-sources 6001, crossings within 0.07 ps of it; a 2.5 ps step as well 5272, within 0.28 ps, but at ff_cold it
# stops with "timestep too small" at 0.27 ns, at the first slicer decisions, as 3 and 4 ps do at tt; 4 ps runs on
# only with the step held to 2 ps until 1.6 ns, and is then dearer. Newton takes 3.5 iterations a time point at
# reltol 1e-2 as at 1e-3; KLU, bypass, gear and trtol save nothing: the time is in the BSIM-CMG evaluations,
# some 930 devices at every iteration.
CHOSEN = Settings("chosen", max_step=2e-12)


def measure(standins="none", settings=CHOSEN):
    begin = model.cpu_seconds()
    corner = Corner.from_environment()
    chosen = [] if standins == "none" else standins.split(",")
    if unknown := sorted(set(chosen) - set(BLOCKS)):
        raise BenchError(f"no stand-in for {', '.join(unknown)}; there are: {', '.join(BLOCKS)}")
    if not chosen:
        refuse_behavioural(corner)
    figures = simulate(corner, chosen, settings)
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


def ip_text(corner):
    if missing := [level for level in spice.LEVELS if not (ROOT / level).is_file()]:
        raise BenchError(f"the receiver's level {missing[0]} is missing")
    return "\n".join([corner.netlist.read_text()] + [(ROOT / level).read_text() for level in spice.LEVELS])


def refuse_behavioural(corner):
    """The lane that is signed off holds nothing but transistors, resistors and capacitors inside the IP."""
    if found := spice.foreign_elements(ip_text(corner)):
        raise BenchError(f"the receiver holds {len(found)} element(s) that are not transistors, R or C: {found[0]}")


def simulate(corner, standins, settings=CHOSEN, wl_path=WIRE, with_model=True):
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

    stop = stop_time()
    count = int(np.ceil(stop / UNIT)) + 2
    sent, sources = stimulus(count, corner.vddq, settings.breakpoints)
    (corner.folder / "stimulus.spice").write_text(sources)
    body = [spice.include(ROOT / "benches" / "standins" / f"{name}.spice") for name in standins]
    levels = [level for level in spice.LEVELS if Path(level).stem not in standins]
    body += [spice.include(corner.netlist), *(spice.include(ROOT / level) for level in levels),
             spice.include(ROOT / "benches/channel.spice"), spice.include(ROOT / "benches/lane_bench.spice"),
             spice.include(ROOT / "benches/lane.sp"),
             spice.include(corner.folder / "stimulus.spice"),
             model.code_parameters(code),
             f".param t_reset={RESET:.4e} wl_lane={WIRE:.4g} wl_path_lane={wl_path:.4g}",
             ".save " + " ".join(f"v({probe})" for probe in PROBES) + " i(vvdd)",
             *settings.lines(stop),
             ".control", "run",
             "wrdata lane.txt " + " ".join(f"v({probe})" for probe in PROBES) + " i(vvdd)",
             ".endc"]
    # the energy by block, in the lane with its own loads: each block's devices on VDD (see energy.py)
    split = None
    if not standins and with_model:
        branches = energy.supply_branches(ip_text(corner), top=TOP)
        split, control = energy.control_lines(branches, "blocks.txt")
        body[-1:-1] = control                      # before .endc, after the run
        at = body.index(".control")
        body[at:at] = energy.save_lines(branches)
    text = "\n".join([f"* munodt lane at {corner.name}", spice.include(corner.header), *body, ".end", ""])
    spice.run(corner.folder, "lane", text, minutes=40)
    table = read_lane(corner.folder)
    # the slicer input's delay behind the sent bits, which every eye below needs (1 CPU-s a search)
    delay = data_delay(table, sent)
    figures = judge(table, sent, corner, aperture, code, delay)
    if pad_cap is not None:
        figures["driver_pad_cap_dq_ff"] = pad_cap
    if split is not None:
        figures.update(energy_by_block(corner, table, split))
    loads = "" if wl_path == WIRE else f", {wl_path * 1e15:.2f} fF on the CTLE, slicers and strobe path"
    plot_eyes(table, sent, corner, aperture, corner.folder / "eye.png", delay, loads)
    if blocks is not None:
        begin = model.cpu_seconds()
        figures.update(model_agreement(table, sent, corner, aperture, *blocks, delay))
        figures["model_cpu_s"] = block_seconds + model.cpu_seconds() - begin
    return figures


def read_lane(folder):
    """The lane's waveforms on a uniform RESAMPLE grid (see resampled)."""
    return resampled(Path(folder) / "lane.txt", PROBES + ["ivdd"])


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


DATA = [f"d{index}" for index in range(8)]
CLOCKS = ["xrx.clk_e", "xrx.clk_o"]
SLICER_INPUT = ["xrx.outp", "xrx.outn"]


def check_columns(table, names, what="the lane's table"):
    """Every named column of a lane's table (what names it), and its time, present, as long as the time, not empty
    and finite."""
    for name in ["time", *names]:
        if name not in table:
            raise BenchError(f"{what} has no column {name}")
        values = np.asarray(table[name], float)
        if values.shape != np.shape(table["time"]):
            raise BenchError(f"{what}: {name} holds {values.size} points for {np.size(table['time'])} times")
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise BenchError(f"{what}: {name} holds a value that is not finite, or none")


def check_number(value, name):
    if not np.isfinite(value):
        raise BenchError(f"the {name} ({value}) is not finite")


def received_words(table, vdd):
    """D0..D7 sampled at each rising RX_CLK from FIRST_WORD on, as one serial stream, with those RX_CLK edges."""
    check_columns(table, ["rx_clk", *DATA])
    edges = eye.crossings(table["time"], table["rx_clk"], vdd / 2)
    edges = edges[edges >= FIRST_WORD][:WORDS]
    if edges.size < WORDS:
        raise BenchError(f"RX_CLK rose {edges.size} times in the compared window, not {WORDS}")
    stream = sample_words(table["time"], edges, [table[f"d{index}"] for index in range(8)], vdd / 2)
    if stream.size < LEAST_BITS:
        raise BenchError(f"only {stream.size} bits were compared, fewer than {LEAST_BITS}")
    return edges, stream


def data_delay(table, sent):
    """Delay from the driver's bit edges to the lane's slicer input."""
    check_columns(table, SLICER_INPUT)
    return eye.data_delay(table["time"], table["xrx.outp"] - table["xrx.outn"], sent, FIRST_WORD - 1e-9, UNIT)


def sampling_instants(table, corner, aperture):
    """Each slicer's CLK 50 % crossings plus the aperture, over the compared bits."""
    check_columns(table, CLOCKS)
    check_number(aperture, "aperture")
    instants = {}
    for name in ("clk_e", "clk_o"):
        edges = eye.crossings(table["time"], table[f"xrx.{name}"], corner.vdd / 2) + aperture
        instants[name] = edges[(edges > FIRST_WORD) & (edges < table["time"][-1] - 2 * UNIT)]
    return instants


def slicer_eyes(table, sent, corner, aperture, delay, time=None, difference=None):
    """Eye of each slicer over the compared bits: of the lane's slicer input, or of difference on time (the
    model's) at the lane's own sampling instants and bits. delay: data_delay(table, sent)."""
    if time is None:
        check_columns(table, SLICER_INPUT)
        time, difference = table["time"], table["xrx.outp"] - table["xrx.outn"]
    return eye.slicer_eyes(time, difference, sent, sampling_instants(table, corner, aperture), delay,
                           UNIT)


def model_agreement(table, sent, corner, aperture, front, kickback, delay):
    """The model's eye height over the lane's own pattern, clock edges and sampling instants, against the
    transistors', and the kickback dip of both."""
    time = model.model_grid(table["time"][-1])
    clocks = {name: eye.crossings(table["time"], table[f"xrx.clk_{name}"], corner.vdd / 2) for name in ("e", "o")}
    clocks = {name: edges[edges > model.MODEL_FROM] for name, edges in clocks.items()}
    difference, _ = model.waveform(front, kickback, time, sent, clocks, aperture)
    transistor = slicer_eyes(table, sent, corner, aperture, delay)
    modelled = slicer_eyes(table, sent, corner, aperture, delay, time, difference)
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


def compared_window(table):
    return FIRST_WORD, table["time"][-1] - UNIT


def strobe_delay(table, vdd):
    """Mean delay from the DQS pad crossing (DQS_T - DQS_C through zero: rising for CLK_E, falling for CLK_O) to
    the CLK 50 % rising crossing that it makes, over the compared window. Each CLK edge is paired with the last
    pad crossing of its direction before it."""
    check_columns(table, ["dqs_t", "dqs_c", *CLOCKS])
    time, start, stop = table["time"], *compared_window(table)
    pad = table["dqs_t"] - table["dqs_c"]
    delays = []
    for name, edge in (("clk_e", "rise"), ("clk_o", "fall")):
        pads = eye.crossings(time, pad, 0.0, edge, "DQS pad")
        clocks = eye.crossings(time, table[f"xrx.{name}"], vdd / 2, "rise", name)
        for clock in clocks[(clocks > start) & (clocks < stop)]:
            before = pads[pads < clock]
            if not before.size:
                raise BenchError(f"{name} rose at {clock * 1e12:.1f} ps with no DQS pad crossing before it")
            delays.append(clock - before[-1])
    if len(delays) < 2 * WORDS:
        raise BenchError(f"only {len(delays)} CLK edges in the compared window to time the strobe path by")
    return float(np.mean(delays))


def clock_extremes(table):
    """Lowest and highest voltage of CLK_E and CLK_O over the compared window (V), on the resampled grid."""
    check_columns(table, CLOCKS)
    time, (start, stop) = table["time"], compared_window(table)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("the compared window holds no clock samples")
    clocks = [table[f"xrx.{name}"][inside] for name in ("clk_e", "clk_o")]
    return float(min(one.min() for one in clocks)), float(max(one.max() for one in clocks))


def word_margins(table, edges, vdd):
    """Setup and hold of D[7:0] at the rising RX_CLK crossings edges: for each bit and edge, the time from the
    bit's last crossing of VDD/2 before the edge to the edge, and from the edge to its next crossing; the worst of
    each over bits and edges (s). A bit with no crossing on one side of an edge within the run gives that edge
    no figure on that side; a bit that never crosses fails."""
    check_columns(table, DATA)
    edges = eye.finite(edges, "the RX_CLK edges")
    setup, hold = [], []
    for index in range(8):
        changes = eye.crossings(table["time"], table[f"d{index}"], vdd / 2, "both", f"D{index}")
        if not changes.size:
            raise BenchError(f"D{index} never crosses VDD/2: no setup or hold to measure")
        after = np.searchsorted(changes, edges, side="right")
        before = after - 1
        setup += list(edges[before >= 0] - changes[before[before >= 0]])
        hold += list(changes[after[after < changes.size]] - edges[after < changes.size])
    if not setup or not hold:
        raise BenchError("no D transition on one side of every compared RX_CLK edge")
    return float(min(setup)), float(min(hold))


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


def pad_to_slicer_delay(table, sent, delay):
    """Delay of the slicer input behind the DQ pad (against VREF), each timed by the agreement of its sign with the
    sent bits over the compared window. Crossing by crossing fails: at ff_cold the CTLE's peaking puts the slicer
    input's crossing 42 ps before the pad's, beyond half a UI, and a lone bit's pad pulse dips only 26 mV past VREF."""
    check_columns(table, ["dq", "vref", *SLICER_INPUT])
    time, first = table["time"], FIRST_WORD - 1e-9
    pad = correlation_delay(time, table["dq"] - table["vref"], sent, first)
    return correlation_delay(time, table["xrx.outp"] - table["xrx.outn"], sent, first, delay) - pad


def signed_offset(eyes):
    """The eye centre from the sampling instant of the slicer whose offset is larger, with its sign: positive when
    the eye centre comes after the sampling instant, that is when the slicer samples early."""
    return max(eyes.values(), key=lambda one: abs(one.centre)).centre


def judge(table, sent, corner, aperture, code, delay):
    """The lane's figures; delay: data_delay(table, sent). The eye height is read at the eye centre and at each
    slicer's sampling instant, where that slicer's own kickback is; the worse slicer gives each figure."""
    check_columns(table, PROBES + ["ivdd"])
    check_number(aperture, "aperture")
    check_number(delay, "data delay")
    edges, received = received_words(table, corner.vdd)
    _, errors = prbs.align(received, prbs.prbs7(received.size + prbs.PERIOD))
    eyes = slicer_eyes(table, sent, corner, aperture, delay)
    clock_low, clock_high = clock_extremes(table)
    setup, hold = word_margins(table, edges, corner.vdd)
    energy = eye.energy_per_bit(table["time"], -table["ivdd"], corner.vdd, edges[0] - RX_PERIOD, edges[-1], received.size)
    return {
        "prbs_bits": received.size,
        "prbs_errors": errors,
        "eye_height_mv": min(one.height for one in eyes.values()) * 1e3,
        "eye_height_at_sample_mv": min(one.height_at_sample for one in eyes.values()) * 1e3,
        "eye_height_at_sample_e_mv": eyes["clk_e"].height_at_sample * 1e3,
        "eye_height_at_sample_o_mv": eyes["clk_o"].height_at_sample * 1e3,
        "eye_width_ui": min(one.width for one in eyes.values()) / UNIT,
        "sample_offset_ps": max(one.sample_offset for one in eyes.values()) * 1e12,
        "sample_offset_signed_ps": signed_offset(eyes) * 1e12,
        "strobe_delay_ps": strobe_delay(table, corner.vdd) * 1e12,
        "data_delay_ps": pad_to_slicer_delay(table, sent, delay) * 1e12,
        "energy_pj_per_bit": energy * 1e12,
        "lane_code": code,
        "aperture_ps": aperture * 1e12,
        "clock_min_v": clock_low,
        "clock_max_v": clock_high,
        "d_setup_margin_ps": setup * 1e12,
        "d_hold_margin_ps": hold * 1e12,
    }


def energy_by_block(corner, table, blocks):
    """Energy per bit of each block over the window of the lane's energy figure, and the blocks' sum against the
    supply's own current (closure, %)."""
    edges, received = received_words(table, corner.vdd)
    start, stop = edges[0] - RX_PERIOD, edges[-1]
    currents = spice.read_table(corner.folder / "blocks.txt", blocks)
    by_block = {block: eye.energy_per_bit(currents["time"], currents[block], corner.vdd, start, stop, received.size)
                for block in blocks}
    total = eye.energy_per_bit(table["time"], -table["ivdd"], corner.vdd, start, stop, received.size)
    figures = {f"energy_{energy.figure_name(block)}_pj_per_bit": value * 1e12 for block, value in by_block.items()}
    figures["energy_blocks_closure_pct"] = 100 * (sum(by_block.values()) - total) / total
    return figures


def plot_eyes(table, sent, corner, aperture, path, delay, loads=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    eyes = slicer_eyes(table, sent, corner, aperture, delay)
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for axis, (name, one) in zip(axes, eyes.items()):
        axis.plot(one.offsets * 1e12, (one.traces * one.signs[:, None]).T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.3)
        axis.axvline(0, color="k", linewidth=0.6)
        axis.set_title(f"slicer {name[-1]}: {one.height * 1e3:.0f} mV at the centre, {one.width / UNIT:.2f} UI\n"
                       f"{one.height_at_sample * 1e3:.0f} mV at the sampling instant", fontsize=8)
        axis.set_xlabel("time from sampling instant (ps)")
    axes[0].set_ylabel("slicer input (mV)")
    figure.suptitle(f"CTLE output at {corner.name}, transistor lane{loads}, {len(one.signs)} decisions a slicer", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
