"""The lane's gate run and the read gate's training on the model at the corner: TX_CLK's rises, the gate stream's
delay (LATENCY UI + d) and the DQS receiver's from a short run of the gate timing block on the receiver's EN
(benches/lane_gate.sp), then the logic's training (logic.gate_training, the RTL in Icarus) on that timing. The lane
takes its gate from here, and so does the model bench, whose gate_train_time row is the training's time."""

import numpy as np

from . import eye, logic, odt, read_bursts, ser, spice
from .corner import BenchError
from .eye import finite
from .read_bursts import UNIT

GATE_LEVEL = "spice/gate_timing.spice"
TX_LEVEL = "spice/tx_path.spice"           # tx_path_read, the transmit path in read mode
# the first read command's TX_CLK rise: the serializer's first word after its reset, which keeps GATE_T shut
COMMAND = ser.RESET_WORDS
# DRAM edge to the DQS crossing at the IP's pads: the bench channel's 160 ps line and the pads; the lane prints the
# crossing it measures (dqs_flight_ps)
FLIGHT = 170e-12
GATE_PROBE = (8, 24)              # the gate run's stream positions with the gate open
GATE_TOGGLE = 16                  # UI from the gate run's launch to the DRAM's first DQS edge: inside the open gate
GATE_COLUMNS = ["tx_clk", "gate", "dqs_t", "dqs_c", "xstrobe.clock_true", "xstrobe.clock_complement"]
# the read path's round trip in the logic's model: the read command's clk edge to S at the IP's pads, near the middle
# of the training's sweep at its BURST DELAY; the bench DRAM's S follows from it (trained_gate)
ROUND_TRIP_PS = 21_630.0
SAME_CLOCK = ser.SAME_CLOCK_SPREAD


def levels_above():
    """The levels above the cells that the lane includes, the gate timing's among them."""
    return [*spice.LEVELS, *[level for level in (GATE_LEVEL, TX_LEVEL) if level not in spice.LEVELS]]


def gate_run(corner, folder, code, wl_path, levels=None):
    """TX_CLK's rises, the gate stream's delay and the DQS receiver's at the corner: the serializer bench's clock
    run for the rises, then benches/lane_gate.sp, the gate timing block on the strobe's EN, its gate open over
    GATE_PROBE's stream positions from rise COMMAND, while the DRAM drives its static cycle but for eight DQS edges
    from GATE_TOGGLE. Returns (rises, LATENCY, d, the receiver's delay from the pads to its outputs)."""
    count = COMMAND + (read_bursts.BURSTS - 1) * read_bursts.SPACING + 40
    rises = ser.tx_clock_edges(corner, folder, count)
    first, last = GATE_PROBE
    rows = COMMAND + last // 8 + 2
    # td, the gate stream inverted: low where the gate is open
    positions = 8 * (np.arange(rows)[:, None] - COMMAND) + np.arange(8)[None, :]
    words = np.where((positions >= first) & (positions < last), 0, 1).astype(np.int8)
    resets = [1] * ser.RESET_WORDS + [0] * (rows - ser.RESET_WORDS)
    launch = rises[COMMAND]
    stop = launch + (last + 12) * UNIT
    stimulus = logic_sources(corner.vdd, rises, words, resets, [1] * rows, ser.launch_delay(corner.process))
    stimulus += toggling_dram(corner.vddq, launch + GATE_TOGGLE * UNIT)
    spice.run_deck(corner, folder, "lane_gate", "lane_gate", params={"t_stop": f"{stop * 1e12:.3f}p",
                   "wl_path_lane": f"{wl_path:.4g}", **odt.code_params(code)}, stimulus=stimulus,
                   levels=levels_above() if levels is None else levels, minutes=10)
    table = spice.read_table(folder / "lane_gate.txt", GATE_COLUMNS)
    spice.check_range(table, corner.vdd, "lane_gate")
    try:
        ser.same_clock(table["time"], table["tx_clk"], corner.vdd / 2, rises, SAME_CLOCK)
    except ValueError as error:
        raise BenchError(f"lane_gate: {error}") from None
    total = gate_delay(table, corner.vdd, launch, GATE_PROBE)
    return (rises, *read_bursts.latency_split(total), receiver_delay(table, corner.vdd))


def gate_delay(table, vdd, launch, positions):
    """From a gate run: the mean of GATE_T's rise less position first's and its fall less position last's stream
    time (launch + k UI), that is LATENCY UI + d (s). Only the pulse from half its first position on counts: before
    it GATE_T may still fall from the serializer's reset."""
    first, last = positions
    rise = eye.crossings(table["time"], table["gate"], vdd / 2, "rise", "GATE_T")
    fall = eye.crossings(table["time"], table["gate"], vdd / 2, "fall", "GATE_T")
    after = launch + first * UNIT / 2
    rise, fall = rise[rise > after], fall[fall > after]
    if rise.size != 1 or fall.size != 1 or not fall[0] > rise[0]:
        raise BenchError(f"GATE_T rose {rise.size} and fell {fall.size} times for one gate pulse")
    return float(((rise[0] - launch - first * UNIT) + (fall[0] - launch - last * UNIT)) / 2)


def receiver_delay(table, vdd, edges=8, settle=2):
    """From a gate run: the mean delay from each DQS edge at the pads (DQS_T - DQS_C through zero) to the DQS
    receiver's output that it raises, CKT for a rising edge and CKC for a falling one, where the gate acts, over the
    edges after the first settle (s). The first toggle after the static cycle is a runt at the pads (50 to 120 mV),
    whose zero crossing the receiver's output leads by up to 10 ps (lane gate run, tt); at ff_cold the third edge's
    output led its pad crossing by 0.2 ps (CI run of fb01435). So each pad edge takes the output rise within half a
    UI of it, either side: an output's rises are two UI apart."""
    check_columns(table, GATE_COLUMNS, "the gate run's table")
    pads = read_bursts.strobe_crossings(table["time"], table["dqs_t"] - table["dqs_c"])
    if pads.size != edges:
        raise BenchError(f"{pads.size} DQS edges at the pads in the gate run, not {edges}")
    outputs = {+1: eye.crossings(table["time"], table["xstrobe.clock_true"], vdd / 2, "rise", "CKT"),
               -1: eye.crossings(table["time"], table["xstrobe.clock_complement"], vdd / 2, "rise", "CKC")}
    delays = []
    for number, pad in enumerate(pads):
        if number < settle:
            continue
        rises = outputs[+1 if number % 2 == 0 else -1]
        after = rises[np.abs(rises - pad) < UNIT / 2]
        if after.size != 1:
            raise BenchError(f"the DQS receiver answered a pad edge {after.size} times within half a UI of it")
        delays.append(after[0] - pad)
    return float(np.mean(delays))


def toggling_dram(vddq, begin):
    """The gate run's DRAM: its static cycle (DQ high, DQS_T low, DQS_C high) throughout, but for four toggling
    cycles from begin: eight DQS edges, while the gate is open."""
    changes = [(begin + k * UNIT, 1 - k % 2) for k in range(8)]
    return (f"bdq dq_drive 0 v = {vddq:.5f}\n"
            f"bdqs_t dqs_t_drive 0 v = pwl(time, {read_bursts.pwl_text(0, changes, vddq)})\n"
            f"bdqs_c dqs_c_drive 0 v = pwl(time, {read_bursts.pwl_text(1, [(at, 1 - v) for at, v in changes], vddq)})\n"
            "bdram_on dram_on 0 v = 1\n")


def trained_gate(rises, latency, delay, strobe, folder):
    """The gate position from the logic's training (logic.gate_training, the RTL in Icarus) on the model at the
    corner: the read path's round trip ROUND_TRIP_PS, the gate stream's LATENCY and d, and the DQS receiver's delay.
    The wrapper takes d >= 0 alone; the gate's place against the static cycle at the receiver's output rests on d
    less that delay, so a negative d goes in as 0 with the receiver's delay as much longer. Returns the training and
    the bench DRAM's round trip: the TX_CLK rise that launches the stream's position 0 to S at the DRAM."""
    values = finite([delay, strobe], "the gate stream's and the receiver's delays")
    residual, strobe = max(values[0], 0.0), values[1] + max(-values[0], 0.0)
    training = logic.gate_training(ROUND_TRIP_PS, latency, residual * 1e12, strobe * 1e12, folder)
    round_trip = (ROUND_TRIP_PS - training.launch_ps) * 1e-12 - FLIGHT
    if not round_trip > 0:
        raise BenchError(f"the model's read command launches its stream {training.launch_ps:.0f} ps after it, past S")
    return training, round_trip


def logic_sources(vdd, rises, words, resets, rx_resets, launch, edge=ser.SOURCE_EDGE):
    """The logic's outputs of benches/lane_bench.spice: vtd0..vtd7 (the gate stream, inverted), vser_rst and vrx_rst,
    each row launched launch after its TX_CLK rise (rises, s), with ramps of edge."""
    lines = ser.logic_sources(vdd, rises, words, [("ser_rst", resets), ("rx_rst", rx_resets)], launch, edge)
    return "\n".join(lines) + "\n"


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
