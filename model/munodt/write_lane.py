"""The write lane on transistors: a write burst of PRBS7 from the logic's words through the transmit path, the three
pins' drivers, pads and channel to the bench DRAM, which decides DQ against 0.75 VDDQ at the DQS crossings at its pad.

The burst is the logic's (rtl/write.sv): LEAD TX_CLK periods of the serializer released with TS low and TD parked,
PREAMBLE periods of TS high with TD parked, the data words, POSTAMBLE periods as the preamble. The DRAM counts the
preamble's crossings (DQS_T - DQS_C through zero, either direction, 8 a period) and takes the first data bit at the
next crossing, every later bit at the next one; its decisions are compared with the sent bits in that order, with no
search for an offset, so a slip of DQ against DQS is counted.

Eye at the DRAM pad: each data bit's crossing gives one trace of DQ - 0.75 VDDQ from one UI before to one UI after
it, signed by the bit sent there; width, centre and height are eye.measure's, and the height at the strobe its
height_at_sample, at the crossing itself. The DQS offset is the DQS crossing less the eye centre, positive when the
strobe comes late.
"""

from pathlib import Path

import numpy as np

from . import eye, lane, odt, prbs, ser, spice, write_model
from .corner import ROOT, BenchError, Corner
from .spice import cpu_seconds

UNIT = 1 / 12e9
PERIOD = 8 * UNIT             # TX_CLK
EDGE = 20e-12                 # of the logic's sources, 0 to 100 %
T_ENABLE = ser.EN_TIME        # write mode from here (the deck's default), as in the serializer's clock run
RAMP = 100e-12                # the supplies' ramp from 0 V
RESET_WORDS = ser.RESET_WORDS  # TX_CLK rises with RST high, from the first after EN
LEAD = 1                      # TX_CLK periods of RST low, TS low, TD parked: the post slice falls to the repeated
#                               high level a period before the preamble
PREAMBLE = 1                  # TX_CLK periods of TS high with TD parked before the data: WRITE_STROBE's default
POSTAMBLE = 1                 # and after it
PARK = 1                      # TD's bits outside the data, as the logic parks them (DQ high)
CROSSINGS = 8                 # DQS crossings a TX_CLK period
WORDS = 33                    # data words of a burst, every bit compared
LEAST_BITS = 254              # two whole PRBS7 periods
THRESHOLD = 0.75              # of VDDQ, the DRAM's reference
STROBE_PARKED = 0.1           # V, DQS_T - DQS_C at the DRAM pad, either way, where DQS is parked
LINE_ALLOWANCE = 0.3e-9       # IP pad to DRAM pad, and the driver
WIRE = 0.15e-15
MAX_STEP = 1.8e-12            # the transient's largest step, as the serializer bench's

# from the TX_CLK rise that launches a word to its TD0 at UP, an upper bound: the serializer's 6.6 to 6.7 UI, or the
# stand-in's two TX_CLK periods, and the write gate
LATENCY = {"transistors": ser.LATENCY_UI * UNIT + 0.1e-9, "stand-in": 2 * PERIOD + 0.1e-9}

COLUMNS = ["dq", "dqs_t", "dqs_c", "dq_ip", "dqs_t_ip", "dqs_c_ip", "up_dq", "dn_dq", "up_t", "dn_t", "tx_clk",
           "ivdd", "ivddq"]
LEVELS = ["spice/driver.spice", "spice/pin_drivers.spice", "spice/write_strobe.spice", "spice/gate_timing.spice",
          "spice/tx_path.spice"]
STANDINS = {"tx_path": "benches/standins/tx_path.spice"}
CLOCK_RUN = PERIOD * (RESET_WORDS + 2) + T_ENABLE + 0.3e-9   # the stand-in's


def measure(standins="none"):
    begin = cpu_seconds()
    corner = Corner.from_environment()
    chosen = [] if standins == "none" else standins.split(",")
    if unknown := sorted(set(chosen) - set(STANDINS)):
        raise BenchError(f"no stand-in for {', '.join(unknown)}; there are: {', '.join(STANDINS)}")
    if not chosen:
        refuse_behavioural(corner)
    figures, seconds = simulate(corner, chosen)
    figures.update({f"{part}_cpu_s": value for part, value in seconds.items()})
    figures["write_lane_cpu_s"] = cpu_seconds() - begin
    return figures


def levels(standins):
    """The levels above the cells that the deck includes; the transmit path's stand-in holds its strobe delay."""
    if "tx_path" in standins:
        return ["spice/driver.spice", "spice/pin_drivers.spice", STANDINS["tx_path"]]
    return list(LEVELS)


def ip_text(corner, standins=()):
    chosen = levels(standins)
    if missing := [level for level in chosen if not (ROOT / level).is_file()]:
        raise BenchError(f"the write path's level {missing[0]} is missing")
    return "\n".join([corner.netlist.read_text()] + [(ROOT / level).read_text() for level in chosen])


def refuse_behavioural(corner):
    """The write lane that is signed off holds nothing but transistors, resistors and capacitors inside the IP."""
    if found := spice.foreign_elements(ip_text(corner)):
        raise BenchError(f"the write path holds {len(found)} element(s) that are not transistors, R or C: {found[0]}")


def instances(text, tops):
    """BSIM-CMG instances (N lines) under the given top-level cells, through every level of subcircuits."""
    cells = {name: lines[1:] for name, lines in spice.subcircuits(text).items()}
    counted = {}

    def count(name, path):
        if name not in cells:
            raise BenchError(f"no .subckt {name} to count instances in")
        if name in path:
            raise BenchError(f".subckt {name} holds itself")
        if name not in counted:
            total = 0
            for line in cells[name]:
                first = line.strip()[:1].lower()
                if first == "n":
                    total += 1
                elif first == "x":
                    total += count(spice.instance_cell(line), path | {name})
            counted[name] = total
        return counted[name]

    return sum(count(top, frozenset()) for top in tops)


# ---------------------------------------------------------------- the logic's sources

def burst(sent, periods):
    """The logic's rows of TD (TD0 first), TS and RST: RESET_WORDS periods of reset, then periods of the burst
    (rtl/write.sv): LEAD periods of RST low with TS low and TD parked, PREAMBLE periods of TS high with TD parked, the
    words of sent, POSTAMBLE periods as the preamble, then the serializer in reset with TS low and TD parked. Reset
    and park hold TD at PARK, as the logic does."""
    sent = np.asarray(sent, dtype=np.int8)
    if sent.size == 0 or sent.size % 8:
        raise BenchError(f"{sent.size} bits are not whole words of 8")
    data = sent.reshape(-1, 8)
    if periods < LEAD + PREAMBLE + len(data):
        raise BenchError(f"{periods} TX_CLK periods can't hold the lead-in, the preamble and {len(data)} words")
    parked = np.full((1, 8), PARK, dtype=np.int8)
    after = periods - LEAD - PREAMBLE - len(data)
    rows = np.vstack([np.repeat(parked, RESET_WORDS + LEAD + PREAMBLE, axis=0), data,
                      np.repeat(parked, after, axis=0)])
    sending = PREAMBLE + len(data) + min(POSTAMBLE, after)
    rest = periods - LEAD - sending
    strobe = [0] * (RESET_WORDS + LEAD) + [1] * sending + [0] * rest
    resets = [1] * RESET_WORDS + [0] * (LEAD + sending) + [1] * rest
    return rows, strobe, resets


def standin_rises(corner, folder, standins, stop):
    """The stand-in's TX_CLK rising VDD/2 crossings to stop: a short run of the lane with the words held and RST
    high, its rises measured and carried on at the TX_CLK period. The transistor path's come from the serializer's
    clock run (ser.tx_clock_edges)."""
    quiet = "\n".join([f"vtd{bit} td{bit}_source 0 0" for bit in range(8)] + ["vts ts_source 0 0",
                      f"vrst rst_source 0 pwl(0 0 {RAMP:.5e} {corner.vdd:.4f})"]) + "\n"
    run(corner, folder, "write_clock", quiet, standins, CLOCK_RUN)
    table = spice.read_table(folder / "write_lane.txt", COLUMNS)
    rises = eye.crossings(table["time"], table["tx_clk"], corner.vdd / 2, "rise", "TX_CLK")
    rises = rises[rises > T_ENABLE]
    if rises.size < RESET_WORDS + 1:
        raise BenchError(f"TX_CLK rose {rises.size} times in the {CLOCK_RUN * 1e9:.2f} ns clock run")
    spacing = np.diff(rises)
    if rises.size > 1 and np.max(np.abs(spacing - PERIOD)) > 2e-12:
        raise BenchError(f"TX_CLK's periods are {spacing.min() * 1e12:.1f} to {spacing.max() * 1e12:.1f} ps, "
                         f"not {PERIOD * 1e12:.1f}")
    more = np.arange(1, int(np.ceil((stop - rises[-1]) / PERIOD)) + 2)
    return np.r_[rises, rises[-1] + more * PERIOD]


def run(corner, folder, name, stimulus, standins, stop, code=87, pull_down=60):
    params = {**spice.word_params("e", code), **spice.word_params("f", pull_down), "wl_lane": WIRE,
              "t_stop": stop, "max_step": MAX_STEP}
    return spice.run_deck(corner, folder, name, "write_lane", params, stimulus, levels(standins),
                          constants={"t_enable": T_ENABLE}, minutes=30)


# ---------------------------------------------------------------- measurements

def strobe_crossings(table):
    """DQS_T - DQS_C through zero at the DRAM pad, both directions, from the first time that DQS is driven (the
    difference beyond STROBE_PARKED either way: before write mode both pads sit at VDDQ and their difference at
    zero): every crossing, the preamble's first."""
    lane.check_columns(table, ["dqs_t", "dqs_c"], "DQS at the DRAM pad")
    time, difference = table["time"], table["dqs_t"] - table["dqs_c"]
    parked = np.flatnonzero(np.abs(difference) > STROBE_PARKED)
    if not parked.size:
        raise BenchError("DQS is never driven at the DRAM pad")
    found = eye.crossings(time, difference, 0.0, "both", "DQS at the DRAM pad")
    return found[found > time[parked[0]]]


def data_instants(found, bits, end):
    """The DRAM's sampling instants of a burst's bits among the crossings found: it counts the preamble's
    CROSSINGS * PREAMBLE, takes the first data bit at the next and every later bit at the one after; each at least
    one UI before end and one UI from the next."""
    first = CROSSINGS * PREAMBLE
    taken = np.asarray(found, float)[first:first + bits]
    if taken.size < bits or taken[-1] > end - UNIT:
        raise BenchError(f"the DRAM pad saw {np.count_nonzero(found < end - UNIT)} DQS crossings before the run's "
                         f"last UI, not {first} of preamble and {bits} of data")
    if taken.size > 1 and np.max(np.abs(np.diff(taken) - UNIT)) > 0.25 * UNIT:
        raise BenchError(f"the DQS crossings at the DRAM pad are {np.diff(taken).min() * 1e12:.1f} to "
                         f"{np.diff(taken).max() * 1e12:.1f} ps apart, not one UI")
    return taken


def decisions(table, instants, vddq):
    """DQ at the DRAM pad against THRESHOLD * VDDQ at each instant: 1 above."""
    lane.check_columns(table, ["dq"], "DQ at the DRAM pad")
    if not np.all(np.isfinite(instants)):
        raise BenchError("a sampling instant is not finite")
    return (np.interp(instants, table["time"], table["dq"]) > THRESHOLD * vddq).astype(np.int8)


def errors_at(received, sent):
    """Decisions that differ from the bits sent, in order, bit for bit."""
    received, sent = np.asarray(received), np.asarray(sent)
    if received.shape != sent.shape:
        raise BenchError(f"{received.size} decisions for {sent.size} bits sent")
    if sent.size < LEAST_BITS:
        raise BenchError(f"only {sent.size} bits were compared, fewer than {LEAST_BITS}")
    return int(np.count_nonzero(received != sent))


def dram_eye(time, dq, instants, bits, vddq):
    """The eye of DQ about THRESHOLD * VDDQ at the DRAM pad, folded about the instants."""
    lane.check_columns({"time": time, "dq": dq}, ["dq"], "DQ at the DRAM pad")
    return eye.measure(time, np.asarray(dq, float) - THRESHOLD * vddq, instants, bits, UNIT)


def strobe_offset(one):
    """The DQS crossing less the DQ eye centre (s), from an eye folded about the DQS crossings: positive when the
    strobe comes after the eye centre."""
    if not one.width > 0:
        raise BenchError("the DQ eye at the DRAM pad is closed: no centre to put the strobe in")
    return -one.centre


def pad_delay(table, vdd, vddq, first):
    """Delay of the DRAM pad's DQ behind the IP pad's (s), each timed by its sign against its own threshold:
    the trial delay in 1 ps steps up to 0.5 ns with the best agreement, which must be 75 % of the time or more
    (lone bits that do not reach the DRAM's threshold disagree)."""
    lane.check_columns(table, ["dq", "dq_ip"], "the pads' DQ")
    time = table["time"]
    grid = np.arange(first, time[-1] - 0.5e-9, 1e-12)
    near = np.sign(np.interp(grid, time, table["dq_ip"]) - (vdd + vddq / 2) / 2)
    trials = np.arange(0.0, 0.5e-9, 1e-12)
    score = [np.mean(near * np.sign(np.interp(grid + trial, time, table["dq"]) - THRESHOLD * vddq)) for trial in trials]
    if max(score) < 0.5:
        raise BenchError(f"the DRAM pad's DQ follows the IP pad's in at most {max(score) * 50 + 50:.0f} % of the time")
    return float(trials[int(np.argmax(score))])


def energies(table, instants, delay, vdd, vddq):
    """pJ/bit from the IP's VDD and from VDDQ over the compared bits: VDD's window the compared UIs moved back
    by the pads' delay, VDDQ's (the DRAM's termination) at the DRAM."""
    lane.check_columns(table, ["ivdd", "ivddq"], "the supplies' currents")
    bits = instants.size
    start, stop = instants[0] - UNIT / 2, instants[0] - UNIT / 2 + bits * UNIT
    ip = eye.energy_per_bit(table["time"], -table["ivdd"], vdd, start - delay, stop - delay, bits)
    dram = eye.energy_per_bit(table["time"], -table["ivddq"], vddq, start, stop, bits)
    return ip * 1e12, dram * 1e12


def judge(table, corner, sent):
    """Figures of a burst's run: the DRAM's decisions at its fixed positions against the bits sent (sent), the eye
    folded about those crossings, the pads' delay and the energy."""
    lane.check_columns(table, COLUMNS, "the write lane's table")
    sent = np.asarray(sent, dtype=np.int8)
    instants = data_instants(strobe_crossings(table), sent.size, table["time"][-1])
    received = decisions(table, instants, corner.vddq)
    errors = errors_at(received, sent)
    try:
        one = dram_eye(table["time"], table["dq"], instants, sent, corner.vddq)
    except eye.EyeError as error:
        # a whole-UI slip folds an eye that opens only at the fold's ends
        raise BenchError(f"{errors} of {sent.size} bits in error at the DRAM's fixed positions, and no eye: {error}") \
            from None
    delay = pad_delay(table, corner.vdd, corner.vddq, instants[0] - 2 * UNIT)
    ip, dram = energies(table, instants, delay, corner.vdd, corner.vddq)
    figures = {
        "prbs_bits": received.size,
        "prbs_errors": errors,
        "eye_height_mv": one.height * 1e3,
        "eye_height_at_strobe_mv": one.height_at_sample * 1e3,
        "eye_width_ui": one.width / UNIT,
        "energy_pj_per_bit": ip,
        "vddq_energy_pj_per_bit": dram,
        "pad_delay_ps": delay * 1e12,
    }
    if one.width > 0:
        figures["dqs_offset_signed_ps"] = strobe_offset(one) * 1e12
        figures["dqs_offset_ps"] = abs(figures["dqs_offset_signed_ps"])
    return figures, instants, sent, one


# ---------------------------------------------------------------- the run

def simulate(corner, standins):
    folder = corner.folder
    seconds = {}
    begin = cpu_seconds()
    calibration = odt.calibrate(corner, folder)
    code, pull_down = calibration["pullup"], calibration["pulldown"]
    seconds["held_words"] = cpu_seconds() - begin

    # the model's block run first, so that a failure there costs no lane run
    begin = cpu_seconds()
    steps = write_model.step_run(corner, folder, code, pull_down)
    seconds["model_blocks"] = cpu_seconds() - begin

    begin = cpu_seconds()
    latency = LATENCY["stand-in" if standins else "transistors"]
    count = RESET_WORDS + LEAD + PREAMBLE + WORDS + 8
    if standins:
        stop = T_ENABLE + count * PERIOD
        rises = standin_rises(corner, folder, standins, stop)[:count]
    else:
        rises = ser.tx_clock_edges(corner, folder, count)
    seconds["clock_run"] = cpu_seconds() - begin
    # RST high for RESET_WORDS periods, then the burst from the next TX_CLK rise on, at the logic's clock-to-output
    # at the corner; the run ends half a word after the latest that the last data word can reach the DRAM
    stop = rises[RESET_WORDS] + latency + LINE_ALLOWANCE + (LEAD + PREAMBLE + WORDS + 0.5) * PERIOD
    words = int(np.count_nonzero(rises[RESET_WORDS:] < stop))
    sent = prbs.prbs7(8 * WORDS)
    rows, strobe, resets = burst(sent, words)
    stimulus = ser.td_sources(corner.vdd, rises, rows, strobe, resets, ser.launch_delay(corner.process))

    begin = cpu_seconds()
    run(corner, folder, "write_lane", stimulus, standins, stop, code, pull_down)
    table = lane.resampled(folder / "write_lane.txt", COLUMNS)
    seconds["lane"] = cpu_seconds() - begin
    figures, instants, bits, one = judge(table, corner, sent)
    figures.update({"lane_code": code, "drive_code": pull_down, "words_sent": words,
                    "write_lane_instances": instances(ip_text(corner, standins), ["tx_path", "pin_drivers", "ctle", "dqs_amp"])})

    begin = cpu_seconds()
    figures.update(model_agreement(table, corner, steps, instants, bits, one))
    seconds["model"] = seconds.pop("model_blocks") + cpu_seconds() - begin
    kind = "schematic, stand-in transmit path" if standins else "schematic"
    plot_eye(folder / "eye.png", table, instants, bits, corner, one, kind)
    return figures, seconds


def model_agreement(table, corner, steps, instants, bits, transistor):
    """The model's DRAM pad on the lane's own DQ edges at the IP pad (the main slice's; the post slice's follow one
    UI later), its eye at the lane's DQS crossings against the transistors', and its long run."""
    time = table["time"]
    edges = steps.edges(time, table["dq_ip"], T_ENABLE)
    # the main slice's first edge starts the burst's first 0; the post slice fell at the lead-in's first UI, where
    # the parked bit's inverse reached it while the main slice stayed high
    first_low = int(np.argmax(np.asarray(bits) == 0))
    post_falls = edges[0][0] - (first_low + CROSSINGS * (LEAD + PREAMBLE)) * UNIT
    grid = np.arange(post_falls - 0.1e-9, time[-1], write_model.STEP)
    modelled = dram_eye(grid, steps.with_post(grid, edges, UNIT, post_falls=post_falls), instants, bits, corner.vddq)
    if not transistor.height > 0:
        raise BenchError(f"the transistor eye is closed ({transistor.height * 1e3:.1f} mV): the model has nothing to "
                         f"agree with")
    errors, width, ber = write_model.statistics(modelled.offsets, modelled.traces)
    plot_bathtub(corner.folder / "bathtub.png", modelled.offsets, ber, width, corner)
    return {
        "eye_height_model_mv": modelled.height * 1e3,
        "eye_height_model_error_pct": 100 * abs(modelled.height - transistor.height) / transistor.height,
        "eye_width_model_ui": modelled.width / UNIT,
        "model_long_run_bits": write_model.LONG_RUN_BITS,
        "model_long_run_errors": errors,
        "model_open_1e12_ui": width / UNIT,
        "model_sampler_noise_mv": write_model.SAMPLER_NOISE * 1e3,
        "model_rj_ps": write_model.RJ_DATA * 1e12,
    }


def plot_bathtub(path, offsets, ber, width, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(offsets / UNIT, np.log10(np.maximum(ber, 1e-30)), color="tab:blue")
    axis.axhline(np.log10(write_model.TARGET_BER), color="k", linewidth=0.8)
    axis.set_xlim(-0.6, 0.6)
    axis.set_ylim(-30, 0)
    axis.set_xlabel("sampling phase from the DQS crossing at the DRAM pad (UI)")
    axis.set_ylabel("log10 BER")
    axis.set_title(f"write_lane bench at {corner.name}, model on the lane's DQ edges: {width / UNIT:.3f} UI at 1e-12\n"
                   f"{write_model.RJ_DATA * 1e12:g} ps rms RJ on data and on strobe, {write_model.SAMPLER_NOISE * 1e3:g} mV "
                   f"rms at the DRAM sampler (assumed)", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_eye(path, table, instants, bits, corner, one, kind):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = one.offsets
    traces = np.interp(instants[:, None] + offsets[None, :], table["time"], table["dq"])
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(offsets * 1e12, traces.T, color="tab:blue", linewidth=0.4, alpha=0.3)
    axis.axhline(THRESHOLD * corner.vddq, color="k", linewidth=0.6)
    axis.axvline(0, color="tab:red", linewidth=0.6)
    if one.width > 0:
        axis.axvline(one.centre * 1e12, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlabel("time from the DQS crossing at the DRAM pad (ps)")
    axis.set_ylabel("DQ at the DRAM pad (V)")
    axis.set_title(f"write_lane bench at {corner.name}, {kind}: {one.height * 1e3:.0f} mV by {one.width / UNIT:.2f} UI "
                   f"about 0.75 VDDQ,\n{one.height_at_sample * 1e3:.0f} mV at the DQS crossing, every data bit of "
                   f"the burst ({instants.size})", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    small_png(path)


def small_png(path, colours=64):
    """The plot rewritten on a palette: its blended traces need few colours, and the file a third of the bytes."""
    from PIL import Image

    with Image.open(path) as image:
        palette = image.convert("RGB").quantize(colours)
    palette.save(path, optimize=True)
