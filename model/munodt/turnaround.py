"""Turnaround bench: the pin slice from a write burst to a read burst on one set of drivers, on transistors at tt
(benches/turnaround.sp: rx_path, tx_path and pin_drivers, the pin slice less its replicas and comparator).

Bring-up first, as the lanes do it at the corner: E and F from both calibration loops (odt.calibrate) and the read
gate's position from the logic's training on the model (lane_gate: the gate run on transistors, then the RTL).
Then one run, in TX_CLK rises n (the serializer's clock run times them):

    n < 2                 write mode, the serializer in reset (OUT parks high: DQ and DQS_C driven high, DQS_T low)
    2, 3                  the write's lead-in and preamble (DQS toggling)
    4 .. 11               eight words, 64 PRBS7 bits, to the bench DRAM (its 50 ohm termination on, driver off)
    12                    the postamble; the serializer in reset again from 13
    16                    the mode change (clk timing): WR_EN falls, ODT_EN (TERM, the read gate's MODE) and
                          CTLE_EN rise, 3 TX_CLK periods (24 UI) after SER_RST rose and plus the logic's launch
                          delay: at tt 26 UI after it, 19 UI after the postamble's last bit left the serializer (6.7
                          UI after its rise), sooner than the logic's own 48.8 to 50.8 UI
    18 on                 the gate stream (SER_RST low, gate shut), two TX_CLK rises after the change (the logic:
                          21.2 UI)
    then                  one read burst of 64 bits at the trained GATE, its read-out at the slots that the gate fixes,
                          with no search (the DRAM returns the words written: 40 ohm driver on, termination off)

The DRAM's termination goes off once the write's last bit has passed its pad. Figures: both bursts' bits and errors
(each bit where the circuit uses it: the DRAM's decision at its DQS crossing, the logic's latch at its read-out
rise), the DQS receiver's clock edges from write mode's start to the read gate's opening (none may come, since the
demux would count them), the IP pads as the ODT comes on, and the deck's BSIM-CMG instances (design review D5)."""

import dataclasses
from pathlib import Path

import numpy as np

from . import eye, lane, lane_gate, model, odt, prbs, read_bursts, ser, spice, write_lane
from .corner import BenchError, Corner
from .eye import finite
from .read_bursts import UNIT

ROOT = Path(__file__).resolve().parents[2]
LEVELS = [*spice.LEVELS, "spice/gate_timing.spice", "spice/write_strobe.spice", "spice/tx_path.spice"]
TOPS = ["rx_path", "tx_path", "pin_drivers"]     # the pin slice's parts in the deck
MAX_INSTANCES = 1200                             # design review D5

BITS = 64                          # each burst
WORDS = BITS // 8
RESET_WORDS = ser.RESET_WORDS      # TX_CLK rises with SER_RST high after the dividers start
LEAD, PREAMBLE, POSTAMBLE, PARK = write_lane.LEAD, write_lane.PREAMBLE, write_lane.POSTAMBLE, write_lane.PARK
# TX_CLK periods from the serializer's reset after the write to the mode change: the shortest that keeps the ODT off
# until 16 UI after the postamble's last bit left the serializer (6.7 UI after its rise), shorter than the logic's
# wait (rtl/mode.sv), so the ODT comes on nearer the write's tail than the logic lets it
PARKED = 3
SYNC = 2                           # TX_CLK rises from the mode change to the gate stream's first word (logic: 2.65)
EDGE = ser.SOURCE_EDGE
SETTLED = 0.05                     # of VDD: a pad within this of VDD counts as terminated
PROBES = ["dq", "dqs_t", "dqs_c", "dq_ip", "dqs_t_ip", "dqs_c_ip", "xrx.clk_e", "xrx.clk_o", "tx_clk", "gate",
          "odt_en", "wr_en", "rx_rst"] + lane.LATCHES
CURRENTS = ["ivdd"]
IP_PADS = ["dq_ip", "dqs_t_ip", "dqs_c_ip"]


@dataclasses.dataclass(frozen=True)
class Timeline:
    """The run's schedule: TX_CLK rises (s), the write's first data rise, the rise whose clk-timed change sets the
    read mode, the gate stream's first rise, the read plan, the launch delay of the logic's outputs (s)."""
    rises: np.ndarray
    write_first: int
    change: int
    stream: int
    plan: read_bursts.Plan
    launch: float

    @property
    def write_end(self):
        """The first rise after the write with SER_RST high again."""
        return self.write_first + WORDS + POSTAMBLE

    @property
    def mode_time(self):
        """When the pins' mode changes (s): the logic's flops on the change's edge."""
        return float(self.rises[self.change] + self.launch)

    @property
    def burst(self):
        return self.plan.bursts[0]

    @property
    def gate_open(self):
        """When GATE_T opens for the read burst (s)."""
        return self.plan.gate_rise(self.burst, self.plan.gate)

    @property
    def count(self):
        """TX_CLK rises that the sources cover: to the one after the last read-out."""
        return self.plan.readout_rise(self.burst, self.burst.bits - 1) + 2

    @property
    def stop(self):
        return float(self.rises[self.count - 2] + 100e-12)


def schedule(rises, latency, delay, gate, round_trip, launch):
    """The timeline for a trained gate: the write from rise RESET_WORDS, the change PARKED rises after its reset,
    the stream SYNC rises later, and the read command at the first rise after the change whose rx_rst falls no
    earlier than the stream's start."""
    rises = finite(rises, "the TX_CLK rises")
    write_first = RESET_WORDS + LEAD + PREAMBLE
    change = write_first + WORDS + POSTAMBLE + PARKED
    stream = change + SYNC
    command = max(change + 1, stream - gate // 8 + read_bursts.RESET_LEAD)
    plan = read_bursts.make_plan(rises, command, latency, delay, gate, round_trip, count=1, bits=BITS)
    timeline = Timeline(np.asarray(rises, float), write_first, change, stream, plan, float(launch))
    if plan.reset_fall(timeline.burst) < stream or any(read_bursts.stream(plan, rise).any() for rise in range(stream)):
        raise BenchError("the read gate or the demux reset would move before the gate stream starts")
    return timeline


def transmit_rows(timeline, sent):
    """TD (rows of 8, TD0 first), TS, SER_RST and RX_RST launched at each TX_CLK rise of the timeline."""
    sent = np.asarray(sent, np.int8)
    if sent.size != BITS or not set(np.unique(sent)) <= {0, 1}:
        raise BenchError(f"the write sends {BITS} bits of 0 and 1, not {sent.size}")
    count = timeline.count
    rows = np.full((count, 8), PARK, np.int8)
    strobe = np.zeros(count, np.int8)
    resets = np.ones(count, np.int8)
    first = timeline.write_first
    resets[RESET_WORDS:timeline.write_end] = 0
    strobe[RESET_WORDS + LEAD:timeline.write_end] = 1
    rows[first:first + WORDS] = sent.reshape(WORDS, 8)
    for rise in range(timeline.stream, count):
        resets[rise] = 0
        rows[rise] = read_bursts.td_word(timeline.plan, rise)
    return rows, strobe, resets, read_bursts.reset_levels(timeline.plan, count)


def dram_term_off(timeline, flight=lane_gate.FLIGHT):
    """When the DRAM's termination goes off (s): the write's last period past the DRAM's pad."""
    return float(timeline.rises[timeline.write_end] + ser.LATENCY_UI * UNIT + flight + 2 * UNIT)


def stimulus(timeline, sent, vdd, vddq, enable=write_lane.T_ENABLE):
    """The stimulus file of benches/turnaround.sp: the logic's outputs and the bench DRAM's sources."""
    rows, strobe, resets, rx_resets = transmit_rows(timeline, sent)
    lines = ser.logic_sources(vdd, timeline.rises, rows, [("ts", strobe), ("ser_rst", resets), ("rx_rst", rx_resets)],
                              timeline.launch)
    change = timeline.mode_time
    lines += [f"vwr_en wr_en_source 0 pwl({ser.pwl([0.0, enable, change], [0.0, vdd, 0.0], EDGE)})",
              f"vodt_en odt_en_source 0 pwl({ser.pwl([0.0, change], [0.0, vdd], EDGE)})",
              f"vctle_en ctle_en_source 0 pwl({ser.pwl([0.0, change], [0.0, vdd], EDGE)})"]
    lines += read_bursts.dram_sources(timeline.plan, vddq)
    lines.append(f"bdram_term dram_term 0 v = pwl(time, "
                 f"{read_bursts.pwl_text(1, [(dram_term_off(timeline), 0)], 1.0)})")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- measurements

def window(table, begin, end):
    """The table's rows with begin <= time < end."""
    time = table["time"]
    keep = (time >= begin) & (time < end)
    if np.count_nonzero(keep) < 4:
        raise BenchError(f"the run holds no waveform from {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    return {name: values[keep] for name, values in table.items()}


def write_figures(table, timeline, sent, vddq):
    """(bits, errors): the DRAM's decisions at its DQS crossings before the mode change against the bits sent."""
    part = window(table, 0.0, timeline.mode_time)
    instants = write_lane.data_instants(write_lane.strobe_crossings(part), BITS, timeline.mode_time)
    received = write_lane.decisions(part, instants, vddq)
    sent = np.asarray(sent, np.int8)
    if received.shape != sent.shape:
        raise BenchError(f"{received.size} decisions for {sent.size} bits written")
    return int(received.size), int(np.count_nonzero(received != sent))


def read_figures(table, timeline, vdd):
    """(bits, errors at the read-out's own slots, the shift at which the data fits best, setup, hold)."""
    received, setup, hold = lane.read_out(table, vdd, timeline.plan)
    data = timeline.plan.sent[:BITS]
    errors = read_bursts.compare_at(received[0], data, 0)
    try:
        shift, _ = read_bursts.find_place(received[0], data)
    except BenchError:
        shift = None
    return int(received[0].size), int(errors), shift, setup, hold


def clock_edges(table, begin, end, vdd):
    """Edges of the DQS receiver's clocks (CLK_E, CLK_O through VDD/2, either way) from begin to end."""
    lane_gate.check_columns(table, ["xrx.clk_e", "xrx.clk_o"], "the turnaround's table")
    part = window(table, begin, end)
    return sum(eye.crossings(part["time"], part[name], vdd / 2, "both", name).size
               for name in ("xrx.clk_e", "xrx.clk_o"))


def settle_time(time, wave, start, target, tolerance):
    """From start, the time until the wave comes within tolerance of target and stays there (s); fails if it never
    does, or if the wave or its inputs are not finite."""
    time, wave = eye.waveform(time, wave, "the pad")
    values = finite([start, target, tolerance], "the settling window")
    if not values[2] > 0:
        raise BenchError("the settling tolerance must be positive")
    after = time >= values[0]
    if not after.any():
        raise BenchError("the waveform ends before the settling window starts")
    outside = np.flatnonzero(after & (np.abs(wave - values[1]) > values[2]))
    if outside.size and outside[-1] == time.size - 1:
        raise BenchError("the pad has not settled by the end of the run")
    last = time[outside[-1] + 1] if outside.size else time[np.flatnonzero(after)[0]]
    return float(last - values[0])


def odt_figures(table, timeline, vdd):
    """The IP's pads as the ODT comes on: each pad's level just before the change (V) and its time to within
    SETTLED * VDD of VDD after it (s), before the read burst reaches the pads."""
    # to the read's static cycle at the pads, less a UI: S plus the flight
    end = timeline.burst.start + lane_gate.FLIGHT - UNIT
    part = window(table, timeline.mode_time - 0.2e-9, end)
    figures = {}
    for pad in IP_PADS:
        figures[f"{pad}_before_change_v"] = float(np.interp(timeline.mode_time - 10e-12, part["time"], part[pad]))
        figures[f"{pad}_odt_settle_ps"] = settle_time(part["time"], part[pad], timeline.mode_time, vdd,
                                                      SETTLED * vdd) * 1e12
    return figures


def judge(table, timeline, sent, corner):
    lane_gate.check_columns(table, PROBES + CURRENTS, "the turnaround's table")
    write_bits, write_errors = write_figures(table, timeline, sent, corner.vddq)
    read_bits, read_errors, shift, setup, hold = read_figures(table, timeline, corner.vdd)
    figures = {
        "write_bits": write_bits, "write_errors": write_errors,
        "read_bits": read_bits, "read_errors": read_errors,
        "read_readout_setup_ps": setup * 1e12, "read_readout_hold_ps": hold * 1e12,
        "gap_clock_edges": clock_edges(table, write_lane.T_ENABLE, timeline.gate_open, corner.vdd),
        "mode_change_ns": timeline.mode_time * 1e9,
        "write_end_to_change_ui": (timeline.mode_time - timeline.rises[timeline.write_end]) / UNIT,
        "change_to_read_preamble_ui": (timeline.burst.start + lane_gate.FLIGHT - timeline.mode_time) / UNIT,
    }
    if shift is not None:
        figures["read_best_shift_bits"] = shift
    figures.update(odt_figures(table, timeline, corner.vdd))
    figures["odt_settle_ps"] = max(figures[f"{pad}_odt_settle_ps"] for pad in IP_PADS)
    return figures


# ---------------------------------------------------------------- the run

def ip_text(corner):
    if missing := [level for level in LEVELS if not (ROOT / level).is_file()]:
        raise BenchError(f"the pin slice's level {missing[0]} is missing")
    return "\n".join([corner.netlist.read_text()] + [(ROOT / level).read_text() for level in LEVELS])


def measure():
    begin = model.cpu_seconds()
    corner = Corner.from_environment()
    text = ip_text(corner)
    if found := spice.foreign_elements(text):
        raise BenchError(f"the pin slice holds {len(found)} element(s) that are not transistors, R or C: {found[0]}")
    instances = write_lane.instances(text, TOPS)
    if instances > MAX_INSTANCES:
        raise BenchError(f"the turnaround's deck holds {instances} BSIM-CMG instances, past its {MAX_INSTANCES}")
    folder = corner.folder
    # bring-up's words: E and F, and the gate's position
    calibration = odt.calibrate(corner, folder)
    code, pull_down = calibration["pullup"], calibration["pulldown"]
    rises, latency, delay, strobe = lane_gate.gate_run(corner, folder, code, lane.WIRE)
    training, round_trip = lane_gate.trained_gate(rises, latency, delay, strobe, folder / "gate_training")
    bring_up = model.cpu_seconds() - begin

    timeline = schedule(rises, latency, delay, training.gate, round_trip, ser.launch_delay(corner.process))
    sent = prbs.prbs7(BITS)
    start = model.cpu_seconds()
    spice.run_deck(corner, folder, "turnaround", "turnaround",
                   params={**spice.word_params("e", code), **spice.word_params("f", pull_down),
                           "t_stop": f"{timeline.stop * 1e12:.3f}p"},
                   stimulus=stimulus(timeline, sent, corner.vdd, corner.vddq), levels=LEVELS, minutes=20)
    table = lane.resampled(folder / "turnaround.txt", PROBES + CURRENTS)
    run_seconds = model.cpu_seconds() - start
    figures = judge(table, timeline, sent, corner)
    plot(table, timeline, corner, folder / "turnaround.png")
    figures.update({"lane_code": code, "drive_code": pull_down, "gate_position_ui": training.gate,
                    "instances": instances, "bring_up_cpu_s": bring_up, "run_cpu_s": run_seconds,
                    "turnaround_cpu_s": model.cpu_seconds() - begin})
    return figures


def plot(table, timeline, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"] * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(7.5, 5.2), sharex=True)
    for axis, pad, name in zip(axes, IP_PADS, ("DQ", "DQS_T", "DQS_C")):
        axis.plot(time, table[pad], lw=0.6, color="tab:blue", label=f"{name} at the IP")
        axis.plot(time, table[pad.replace("_ip", "")], lw=0.6, color="tab:orange", alpha=0.8,
                  label=f"{name} at the DRAM")
        axis.axvline(timeline.mode_time * 1e9, color="k", lw=0.7, ls="--")
        axis.set_ylabel("V")
        axis.legend(loc="lower left", fontsize=6, ncol=2)
    axes[0].set_title(f"turnaround at {corner.name}, schematic: write burst, mode change (dashed), read burst",
                      fontsize=8)
    axes[-1].set_xlabel("ns")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    write_lane.small_png(path)
