"""Termination and driver pull-down bench.

The pull-up: the replica sweep against RCAL, the calibration RTL on it with the cal_cmp cell's offset and noise at
the corner, the pin arrays at the held word E. The pull-down (design review W1): at E, a sweep of the NMOS replica's
count under the second PMOS replica on a node of its own, the RTL on both comparator tables, which holds E and F
together, the pins' NMOS arrays at F and the PMOS arrays at E >> 1 (the 100 ohm setting). The decks are
benches/odt_replica.sp, odt_pins.sp, odt_pulldown.sp and odt_drive.sp.

cal_time_ns is the time from reset release to the load of the held word E; the sequencer loads F on the same edge,
so drive_cal_time_ns, reset to both held words, is the same figure. Before the pull-down loop, cal_time_ns ended at
the pull-up's own load."""

import re
from pathlib import Path

import numpy as np

from . import comparator, driver, logic, spice
from .corner import BenchError, Corner

RCAL_OHM = 200.0  # external precision part, the same at every corner
CODES = 128
PIN_UNITS = 4
SOURCE_OHM = 100.0  # code and enable drivers of the bench
LOW_LEVEL = 0.30  # lowest pad level of the read swing
SWEEP_START = 0.25
SWEEP_STEP = 0.005
SWEEP_TOP_MARGIN = 0.005  # (VDD - V)/I is 0/0 at VDD itself
PINS = ("dq", "dqs_t", "dqs_c")
STEP_PS = 250  # one code of the replica staircase
EDGE_PS = 10
SETTLE_POINT = 0.8
SETTLE_VOLTS = 50e-6  # a fin moves the replica node by about 2 mV
NOISE_MARGIN = 6.0  # noise sigmas from the threshold to every visited replica level beyond which decisions are static

COUNTS = 64  # the pull-down loop's count; the NMOS replica gets 2 x count fins, never its half-LSB leg F0
DRIVE_PINS = ("dq", "dqs_t", "dqs_c", "dq_100")
DRIVE_SWEEP_START = 0.005  # V/I is 0/0 at 0 V

PIN_LINE = re.compile(r"^pin\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def bits(code):
    return [(code >> bit) & 1 for bit in range(7)]


def code_params(code):
    """The code's bits as the decks' parameters e0..e6, bit 0 first."""
    return spice.word_params("e", code)


def pins(prefix):
    return " ".join([f"{prefix}_en"] + [f"{prefix}_c{bit}" for bit in range(7)])


# ------------------------------------------------------------------ replica

def replica_codes(vdd):
    """The stimulus of benches/odt_replica.sp: the code sources vreplica_c0..6, stepping E through 0..127, one code
    every STEP_PS with EDGE_PS edges."""
    lines = []
    for bit in range(7):
        points = ["0 0"]
        for code in range(CODES):
            level = vdd * bits(code)[bit]
            points.append(f"{code * STEP_PS + EDGE_PS}p {level:.6g} {(code + 1) * STEP_PS}p {level:.6g}")
        lines.append(f"vreplica_c{bit} replica_c{bit}_source 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


# the bench's constants as the decks' defaults hold them
REPLICA_DECK = {"rcal_ohm": RCAL_OHM, "driver_ohm": SOURCE_OHM, "code_time": STEP_PS * 1e-12, "codes": CODES}
PINS_DECK = {"driver_ohm": SOURCE_OHM, "sweep_start": SWEEP_START, "sweep_step": SWEEP_STEP,
             "sweep_margin": SWEEP_TOP_MARGIN}


def run_replica(corner, folder):
    """The replica sweep of benches/odt_replica.sp at the corner, the code staircase its stimulus; its settled
    node at every code."""
    spice.run_deck(corner, folder, "odt_replica", "odt_replica", stimulus=replica_codes(corner.vdd),
                   constants=REPLICA_DECK)
    return replica_sweep(folder)


def step_ends(time, values, codes=CODES, step=STEP_PS * 1e-12):
    """A staircase column's value just before each next code, where staircase() reads the node."""
    return np.interp((np.arange(codes) + 1) * step - 1e-12, np.asarray(time, dtype=float),
                     np.asarray(values, dtype=float))


def staircase(time, node, codes=CODES, step=STEP_PS * 1e-12):
    """The settled level of every step of the staircase: the value just before the next code, checked against
    the value at SETTLE_POINT of the step."""
    time, node = np.asarray(time, dtype=float), np.asarray(node, dtype=float)
    if time.shape != node.shape or time.size < 2:
        raise BenchError("the replica staircase is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(node))):
        raise BenchError("the replica staircase has a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the replica staircase's time is not ascending")
    if time[0] > 0 or time[-1] < codes * step * (1 - 1e-9):
        raise BenchError(f"the replica staircase ends at {time[-1] * 1e9:.3f} ns, before its last code")
    ends = step_ends(time, node, codes, step)
    middles = np.interp((np.arange(codes) + SETTLE_POINT) * step, time, node)
    unsettled = np.flatnonzero(np.abs(ends - middles) > SETTLE_VOLTS)
    if unsettled.size:
        code = int(unsettled[0])
        raise BenchError(f"the replica node moved {abs(ends[code] - middles[code]) * 1e3:.3f} mV late in code {code}")
    return ends


def replica_sweep(folder):
    table = spice.read_table(Path(folder) / "odt_replica.txt", ["node"])
    return staircase(table["time"], table["node"])


def replica_ohm(node, vdd, rcal=RCAL_OHM):
    """Large-signal R of the replica from its node voltage against RCAL."""
    node = np.asarray(node, dtype=float)
    if np.any(node <= 0) or np.any(node >= vdd):
        raise BenchError("a replica node voltage lies outside 0..VDD")
    return (vdd - node) / (node / rcal)


def noise_margin(node, vdd, offset, noise):
    """Distance from the comparator's threshold VDD/2 + offset to the nearest replica-node level that the loop
    visits (even fin counts: the replica never gets the dither leg), in units of the comparator's noise sigma."""
    levels = np.asarray(node, dtype=float)[::2]
    if not noise > 0:
        raise BenchError(f"the comparator's noise reads {noise} V")
    return float(np.min(np.abs(levels - (vdd / 2 + offset))) / noise)


def held_code(corner, folder):
    """Held word E at this corner: the replica sweep on transistors, then the RTL of the calibration loop on it in
    Icarus, with the comparator's systematic offset and input-referred noise from a block simulation of the
    cal_cmp cell at the corner (nominal devices; comparator.cal_cmp_block states the methods). Its mismatch is not
    in the held code: the offset bench gives the ODT at its spread."""
    node = run_replica(corner, folder)
    block = comparator.cal_cmp_block(corner, Path(folder) / "cal_cmp")
    margin = noise_margin(node, corner.vdd, block.offset, block.noise)
    # Beyond NOISE_MARGIN sigma from every visited level the static table is exact; nearer, each decision gets
    # its own noise, drawn from a fixed seed.
    noise = None if margin >= NOISE_MARGIN else logic.decision_noise(block.noise)
    held = logic.held_code(node, corner.vdd, Path(folder) / "logic", offset=block.offset, noise=noise)
    return held.word, {"node": node, "time_ns": held.time_ns, "trace": held.trace, "comparator": block,
                       "noise_margin_sigma": margin}


# ------------------------------------------------------------------ pull-down replica

def pulldown_counts(vdd):
    """The stimulus of benches/odt_pulldown.sp: the count sources vpulldown_f1..6, count bit k on F(k+1), stepping
    the count through 0..63, one count every STEP_PS with EDGE_PS edges."""
    lines = []
    for bit in range(6):
        points = ["0 0"]
        for count in range(COUNTS):
            level = vdd * ((count >> bit) & 1)
            points.append(f"{count * STEP_PS + EDGE_PS}p {level:.6g} {(count + 1) * STEP_PS}p {level:.6g}")
        lines.append(f"vpulldown_f{bit + 1} pulldown_f{bit + 1}_source 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


PULLDOWN_DECK = {"driver_ohm": SOURCE_OHM, "code_time": STEP_PS * 1e-12, "counts": COUNTS}
DRIVE_DECK = {"driver_ohm": SOURCE_OHM, "sweep_start": DRIVE_SWEEP_START, "sweep_step": SWEEP_STEP}


def run_pulldown(corner, folder, word, name="odt_pulldown"):
    """The pull-down replica sweep of benches/odt_pulldown.sp at the corner, the PMOS replica at the word E: the
    settled node and the NMOS replica's current at every count."""
    spice.run_deck(corner, folder, name, "odt_pulldown", code_params(word), pulldown_counts(corner.vdd),
                   constants=PULLDOWN_DECK)
    return pulldown_sweep(folder)


def pulldown_sweep(folder):
    table = spice.read_table(Path(folder) / "odt_pulldown.txt", ["node", "current"])
    node = staircase(table["time"], table["node"], COUNTS)
    return node, step_ends(table["time"], table["current"], COUNTS)


def pulldown_ohm(node, current):
    """V/I of the NMOS replica, node to VSS, I flowing from the node into it."""
    node, current = np.asarray(node, dtype=float), np.asarray(current, dtype=float)
    if node.shape != current.shape or node.size == 0:
        raise BenchError("the pull-down replica's nodes and currents differ in length or are empty")
    if not (np.all(np.isfinite(node)) and np.all(np.isfinite(current))):
        raise BenchError("a pull-down replica node or current is not a number")
    if np.any(node <= 0) or np.any(current <= 0):
        raise BenchError("the NMOS replica does not sink current from a node above VSS: the sign or the data is wrong")
    return node / current


def fin_table(node):
    """The pull-down node for 0..127 NMOS replica fins, as the logic's comparator table takes it, from the node at
    each count: the loop drives 2 x count fins and never F0, so it reads only the even entries, and each odd entry
    repeats the even one below it."""
    node = np.asarray(node, dtype=float)
    if node.shape != (COUNTS,):
        raise BenchError(f"the pull-down sweep has {node.shape} counts, not {COUNTS}")
    return np.repeat(node, 2)


def held_both(node, pd_node, word, vdd, folder, offset=0.0, noise=None):
    """E and F that the RTL holds from reset on the pull-up sweep and on the pull-down sweep taken at the word that
    the pull-up loop settled on alone; that word must be the held E."""
    held = logic.held_codes(node, fin_table(pd_node), vdd, folder, offset=offset, noise=noise)
    if held.pull_up_word != word:
        raise BenchError(f"the RTL held E = {held.pull_up_word} from reset and settled on {word} alone: "
                         f"the pull-down sweep ran at the wrong word")
    if held.pull_down_word is None or not 1 <= held.pull_down_word <= 2 * COUNTS - 1:
        raise BenchError(f"the RTL held no pull-down word ({held.pull_down_word})")
    return held


def calibrate(corner, folder):
    """E and F at this corner: the pull-up replica sweep, the RTL's first settled pull-up word on it (pd_ref), the
    pull-down replica sweep at that word, then the RTL from reset on both comparator tables, with the cal_cmp
    cell's systematic offset and noise at the corner on both (its offset is the same through either input, and
    cancels in F to first order). Noise: each decision gets its own, from a fixed seed, unless every level that
    either loop visits lies NOISE_MARGIN sigma or more from the threshold, where the static tables are exact."""
    folder = Path(folder)
    node = run_replica(corner, folder)
    block = comparator.cal_cmp_block(corner, folder / "cal_cmp")
    margin = noise_margin(node, corner.vdd, block.offset, block.noise)
    noise = None if margin >= NOISE_MARGIN else logic.decision_noise(block.noise)
    first = logic.held_codes(node, None, corner.vdd, folder / "logic_pull_up", offset=block.offset, noise=noise)
    pd_node, pd_current = run_pulldown(corner, folder, first.pull_up_word)
    # the pull-down loop may visit every count
    pd_margin = noise_margin(fin_table(pd_node), corner.vdd, block.offset, block.noise)
    if pd_margin < NOISE_MARGIN and noise is None:
        noise = logic.decision_noise(block.noise)
    held = held_both(node, pd_node, first.pull_up_word, corner.vdd, folder / "logic", block.offset, noise)
    return {"pullup": held.pull_up_word, "pulldown": held.pull_down_word, "node": node, "pd_node": pd_node,
            "pd_current": pd_current, "time_ns": held.time_ns, "held": held, "comparator": block,
            "noise_margin_sigma": min(margin, pd_margin)}


# ------------------------------------------------------------------ pin arrays

def run_pins(corner, folder, code, name="odt_pins"):
    """The pin arrays of benches/odt_pins.sp at code E: {pin: (pad volts, current into the pad)} with the pad at
    VDD/2, and the DQ pad sweep written to odt_pad_sweep.txt."""
    output = spice.run_deck(corner, folder, name, "odt_pins", code_params(code), constants=PINS_DECK)
    return parse_pins(output, corner.vdd)


def parse_pins(output, vdd, expected=PINS):
    """{pin: (pad volts, current of the pad's source)} from the lines 'pin NAME VDD PAD CURRENT'; every pin of
    expected must be there."""
    found = {}
    for name, supply, pad, current in PIN_LINE.findall(output):
        try:
            supply, pad, current = float(supply), float(pad), float(current)
        except ValueError:
            raise BenchError(f"pin {name}: the run printed a value that is not a number") from None
        if not np.all(np.isfinite([supply, pad, current])):
            raise BenchError(f"pin {name}: the run printed a value that is not a number")
        if abs(supply - vdd) > 1e-6:
            raise BenchError(f"pin {name}: the deck ran at VDD = {supply} V, not the corner's {vdd} V")
        found[name] = (pad, current)
    missing = [pin for pin in expected if pin not in found]
    if missing:
        raise BenchError(f"the run printed no operating point for {', '.join(missing)}")
    return found


def large_signal_ohm(pad, current, vdd):
    """(VDD - Vpad)/I of a termination to VDD, I flowing out of the array into the pad."""
    pad, current = np.asarray(pad, dtype=float), np.asarray(current, dtype=float)
    if pad.shape != current.shape or pad.size == 0:
        raise BenchError("pad voltages and currents differ in length or are empty")
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(current))):
        raise BenchError("a pad voltage or current is not a number")
    if np.any(vdd - pad < 1e-3):
        raise BenchError("a pad point lies within 1 mV of VDD, where (VDD - V)/I does not resolve")
    if np.any(current <= 0):
        raise BenchError("the array sinks current at a pad point below VDD: the sign or the data is wrong")
    return (vdd - pad) / current


def worst_deviation_pct(pad, resistance, reference, low, high):
    """The deviation of R from the reference with the largest magnitude, in percent, over low <= V <= high.
    The sweep must be ascending and cover the whole range."""
    pad, resistance = np.asarray(pad, dtype=float), np.asarray(resistance, dtype=float)
    if pad.shape != resistance.shape or pad.size < 2:
        raise BenchError("the pad sweep is empty or its columns differ in length")
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(resistance))):
        raise BenchError("the pad sweep has a value that is not a number")
    if np.any(np.diff(pad) <= 0):
        raise BenchError("the pad sweep is not ascending")
    if pad[0] > low + 1e-9 or pad[-1] < high - 1e-9:
        raise BenchError(f"the pad sweep {pad[0]:.3f}..{pad[-1]:.3f} V does not cover {low:.3f}..{high:.3f} V")
    inside = (pad >= low - 1e-9) & (pad <= high + 1e-9)
    deviation = 100.0 * (resistance[inside] / reference - 1.0)
    return float(deviation[np.argmax(np.abs(deviation))])


def pad_sweep(folder, vdd):
    table = spice.read_table(folder / "odt_pad_sweep.txt", ["current"])
    pad = table["time"]
    return pad, large_signal_ohm(pad, table["current"], vdd)


def run_drive(corner, folder, pullup, pulldown, name="odt_drive"):
    """The pins of benches/odt_drive.sp: pull-downs at F with the pull-ups off at E, and DQ at the 100 ohm setting
    (pull-up at E >> 1): {pin: (pad volts, current of the pad's source)}, the DQ pull-down's sweep written to
    odt_drive_sweep.txt."""
    params = {**code_params(pullup), **spice.word_params("f", pulldown), **spice.word_params("h", pullup >> 1)}
    output = spice.run_deck(corner, folder, name, "odt_drive", params, constants=DRIVE_DECK)
    return parse_pins(output, corner.vdd, DRIVE_PINS)


def pulldown_pin_ohm(pad, current):
    """V/I of a pin's pull-down to VSS, the pad held by a source whose current (into its + terminal) is then
    negative: the array draws it out of the source."""
    pad, current = np.asarray(pad, dtype=float), np.asarray(current, dtype=float)
    if pad.shape != current.shape or pad.size == 0:
        raise BenchError("pad voltages and currents differ in length or are empty")
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(current))):
        raise BenchError("a pad voltage or current is not a number")
    if np.any(pad < 1e-3):
        raise BenchError("a pad point lies within 1 mV of VSS, where V/I does not resolve")
    if np.any(current >= 0):
        raise BenchError("the pull-down sources current at a pad point above VSS: the sign or the data is wrong")
    return pad / -current


def drive_sweep(folder):
    table = spice.read_table(Path(folder) / "odt_drive_sweep.txt", ["current"])
    pad = table["time"]
    return pad, pulldown_pin_ohm(pad, table["current"])


# ------------------------------------------------------------------ bench

def measure():
    corner = Corner.from_environment()
    # the comparator's systematic offset and noise at this corner are in both words; its mismatch is in the offset
    # bench
    details = calibrate(corner, corner.folder)
    code, drive = details["pullup"], details["pulldown"]
    comparator = details["comparator"]
    if details["noise_margin_sigma"] >= NOISE_MARGIN:
        print(f"cal_cmp: every visited replica level of both tables lies {details['noise_margin_sigma']:.1f} noise "
              f"sigma or more from the threshold: the static comparator tables are exact")
    else:
        print(f"cal_cmp: a visited replica level lies {details['noise_margin_sigma']:.2f} noise sigma from the "
              f"threshold: each decision carries its own noise, seed {logic.NOISE_SEED}")
    count = (code - 1) // 2
    drive_count = (drive - 1) // 2
    print(f"held E = {code}, F = {drive}; the pull-down replica node at count {drive_count}: "
          f"{details['pd_node'][drive_count]:.4f} V, at {drive_count + 1}: {details['pd_node'][drive_count + 1]:.4f} V")

    driving = run_drive(corner, corner.folder, code, drive)
    ron = {pin: float(pulldown_pin_ohm([pad], [current])[0]) for pin, (pad, current) in driving.items()
           if pin != "dq_100"}
    pad, current = driving["dq_100"]
    odt_100 = float(large_signal_ohm([pad], [current], corner.vdd)[0])
    pad, resistance = drive_sweep(corner.folder)
    ron_linearity = worst_deviation_pct(pad, resistance, ron["dq"], DRIVE_SWEEP_START, corner.vdd / 2)

    operating = run_pins(corner, corner.folder, code)
    ohms = {pin: float(large_signal_ohm([pad], [current], corner.vdd)[0]) for pin, (pad, current) in operating.items()}

    pad, resistance = pad_sweep(corner.folder, corner.vdd)
    linearity = worst_deviation_pct(pad, resistance, ohms["dq"], LOW_LEVEL, corner.vdd - SWEEP_TOP_MARGIN)

    figures = {
        "odt_dq_ohm": ohms["dq"],
        "odt_dqs_t_ohm": ohms["dqs_t"],
        "odt_dqs_c_ohm": ohms["dqs_c"],
        "cal_code": code,
        "cal_time_ns": details["time_ns"],
        "odt_linearity_pct": linearity,
        "replica_ohm": float(replica_ohm(details["node"][2 * count], corner.vdd)),
        "ron_pd_dq_ohm": ron["dq"],
        "ron_pd_dqs_t_ohm": ron["dqs_t"],
        "ron_pd_dqs_c_ohm": ron["dqs_c"],
        "ron_pd_linearity_pct": ron_linearity,
        "odt_dq_100_ohm": odt_100,
        "drive_code": drive,
        "drive_cal_time_ns": details["time_ns"],
        "pd_replica_ohm": float(pulldown_ohm(details["pd_node"][drive_count], details["pd_current"][drive_count])),
        "cal_cmp_offset_mv": comparator.offset * 1e3,
        "cal_cmp_noise_mv": comparator.noise * 1e3,
        "cal_cmp_noise_margin_sigma": details["noise_margin_sigma"],
        "cal_cmp_integration_ps": comparator.integration_s * 1e12,
    }
    # the write driver's edges at the held words E and F
    figures.update(driver.edges(corner, corner.folder, code, drive))
    return figures
