"""Termination bench: replica sweep, the calibration RTL on it with the cal_cmp cell's offset and noise at the
corner, the pin arrays at the held code. The decks are benches/odt_replica.sp and benches/odt_pins.sp."""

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

PIN_LINE = re.compile(r"^pin\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def bits(code):
    return [(code >> bit) & 1 for bit in range(7)]


def code_params(code):
    """The code's bits as the decks' parameters e0..e6, bit 0 first."""
    return {f"e{bit}": level for bit, level in enumerate(bits(code))}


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
    ends = np.interp((np.arange(codes) + 1) * step - 1e-12, time, node)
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


# ------------------------------------------------------------------ pin arrays

def run_pins(corner, folder, code, name="odt_pins"):
    """The pin arrays of benches/odt_pins.sp at code E: {pin: (pad volts, current into the pad)} with the pad at
    VDD/2, and the DQ pad sweep written to odt_pad_sweep.txt."""
    output = spice.run_deck(corner, folder, name, "odt_pins", code_params(code), constants=PINS_DECK)
    return parse_pins(output, corner.vdd)


def parse_pins(output, vdd):
    """{pin: (pad volts, current into the pad)} from the lines 'pin NAME VDD PAD CURRENT'."""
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
    missing = [pin for pin in PINS if pin not in found]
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


# ------------------------------------------------------------------ bench

def measure():
    corner = Corner.from_environment()
    # the comparator's systematic offset and noise at this corner are in the code; its mismatch is in the offset bench
    code, details = held_code(corner, corner.folder)
    comparator = details["comparator"]
    if details["noise_margin_sigma"] >= NOISE_MARGIN:
        print(f"cal_cmp: every visited replica level lies {details['noise_margin_sigma']:.1f} noise sigma or more from "
              f"the threshold: the static comparator table is exact")
    else:
        print(f"cal_cmp: a visited replica level lies {details['noise_margin_sigma']:.2f} noise sigma from the "
              f"threshold: each decision carries its own noise, seed {logic.NOISE_SEED}")
    count = (code - 1) // 2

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
        "cal_cmp_offset_mv": comparator.offset * 1e3,
        "cal_cmp_noise_mv": comparator.noise * 1e3,
        "cal_cmp_noise_margin_sigma": details["noise_margin_sigma"],
        "cal_cmp_integration_ps": comparator.integration_s * 1e12,
    }
    # the write driver's edges at the held word, on a fixed pull-down code until the calibration's F replaces it
    figures.update(driver.edges(corner, corner.folder, code, driver.fixed_pull_down(corner.name)))
    return figures
