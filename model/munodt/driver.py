"""The write driver's benches: its two pad edges into 50 ohm (benches/driver_edges.sp), and the capacitance that
it adds to a read pad (benches/driver_pad_cap.sp)."""

from pathlib import Path

import numpy as np

from . import spice
from .corner import BenchError

CODES = 128
LEVELS = ("spice/driver.spice",)


# the bench's constants as the edge deck's defaults hold them
DRIVER_OHM = 100.0            # the logic's outputs
LOAD_OHM = 50.0               # the line, terminated at VDD/2
T_FALL = 250e-12              # UP falls and DN rises
T_RISE = 450e-12              # DN falls and UP rises
T_STOP = 650e-12
T_EDGE = 10e-12
EDGES_DECK = {"driver_ohm": DRIVER_OHM, "load_ohm": LOAD_OHM, "t_fall": T_FALL, "t_rise": T_RISE,
              "t_stop": T_STOP, "t_edge": T_EDGE}
LEGS = 7
COLUMNS = (["pad", "up", "dn", "up_data", "down_data"] + [f"up_leg{leg}" for leg in range(LEGS)]
           + [f"down_leg{leg}" for leg in range(LEGS)] + [f"up_gate{leg}" for leg in range(LEGS)])
LEVEL_WINDOW = 20e-12         # the pad's settled level: its mean over this window before each edge
SETTLED_VOLTS = 2e-3          # and its spread within it
ON_FRACTION = 0.3             # a gate is on past 30 % of its swing from off, about the slvt threshold (0.2 V)

PAD_BIAS = 0.50               # the read eye's centre, the lane's VREF
PAD_CAP_DECK = {"pad_bias": PAD_BIAS, "freq": 3e9}
OPERATING_RTOL = 0.01         # the two terminations of the pad capacitance run, the same circuit


# ------------------------------------------------------------------ edges

def crossing(time, values, level, after, direction):
    """The first crossing of level after the time after, rising (direction +1) or falling (-1), interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    past = values - level
    found = np.flatnonzero((time[:-1] >= after) & (past[:-1] * direction < 0) & (past[1:] * direction >= 0))
    if not found.size:
        word = "rises" if direction > 0 else "falls"
        raise BenchError(f"nothing {word} through {level:.4g} after {after * 1e12:.1f} ps")
    index = found[0]
    return float(time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index]))


def settled_level(time, values, before, name):
    """The mean of values over LEVEL_WINDOW before the time before; it must have settled there."""
    inside = (time >= before - LEVEL_WINDOW) & (time < before)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"{name}: no samples in the {LEVEL_WINDOW * 1e12:.0f} ps before {before * 1e12:.0f} ps")
    window = values[inside]
    if np.ptp(window) > SETTLED_VOLTS:
        raise BenchError(f"{name} moves {np.ptp(window) * 1e3:.1f} mV in the {LEVEL_WINDOW * 1e12:.0f} ps before an edge")
    return float(np.mean(window))


def edge_figures(table, vdd, code, t_fall=T_FALL, t_rise=T_RISE, edge=T_EDGE):
    """The driver's figures from the edge run: {name: value}. table: time, pad, down_data, up_gate0..6,
    up_leg0..6 and down_leg0..6 (currents into and out of the pad); code: E, whose highest leg stands for the
    pull-up's gates. Overlap: on each edge, the time from the turning-on array's gate passing ON_FRACTION of its
    swing to the turning-off array's gate passing it back, positive when both are on together; the larger of
    the two edges."""
    need = ["time", "pad", "down_data"] + [f"up_gate{leg}" for leg in range(LEGS)] + \
        [f"up_leg{leg}" for leg in range(LEGS)] + [f"down_leg{leg}" for leg in range(LEGS)]
    if missing := [name for name in need if name not in table]:
        raise BenchError(f"the edge run has no column {missing[0]}")
    time = np.asarray(table["time"], dtype=float)
    for name in need:
        if np.asarray(table[name]).shape != time.shape or not np.all(np.isfinite(table[name])):
            raise BenchError(f"the edge run's {name} is not a finite column as long as its time")
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise BenchError("the edge run's time does not rise strictly")
    if not 0 < code < CODES:
        raise BenchError(f"the pull-up code {code} has no leg on")
    spice.check_range({name: np.asarray(table[name]) for name in ("pad", "down_data", "up_gate0")}, vdd, "edge run")
    pad = np.asarray(table["pad"], dtype=float)
    up_current = sum(np.asarray(table[f"up_leg{leg}"], dtype=float) for leg in range(LEGS))
    down_current = sum(np.asarray(table[f"down_leg{leg}"], dtype=float) for leg in range(LEGS))

    high = settled_level(time, pad, t_fall, "the pad, high")
    low = settled_level(time, pad, t_rise, "the pad, low")
    if not high - low > 0.1 * vdd:
        raise BenchError(f"the pad swings {(high - low) * 1e3:.0f} mV: high {high:.3f} V, low {low:.3f} V")
    up_high = settled_level(time, up_current * 1e3, t_fall, "the pull-up current (mA)") * 1e-3
    down_low = settled_level(time, down_current * 1e3, t_rise, "the pull-down current (mA)") * 1e-3
    if not (up_high > 0 and down_low > 0):
        raise BenchError(f"an array carries no current where it should pull: up {up_high:.3g} A, down {down_low:.3g} A")

    swing = high - low
    fall = crossing(time, pad, low + 0.2 * swing, t_fall, -1) - crossing(time, pad, low + 0.8 * swing, t_fall, -1)
    rise = crossing(time, pad, low + 0.8 * swing, t_rise, 1) - crossing(time, pad, low + 0.2 * swing, t_rise, 1)
    middle = (high + low) / 2
    fall_delay = crossing(time, pad, middle, t_fall, -1) - (t_fall + edge / 2)
    rise_delay = crossing(time, pad, middle, t_rise, 1) - (t_rise + edge / 2)

    up_gate = np.asarray(table[f"up_gate{int(code).bit_length() - 1}"], dtype=float)
    down_gate = np.asarray(table["down_data"], dtype=float)
    up_on, down_on = vdd * (1 - ON_FRACTION), vdd * ON_FRACTION
    overlap_fall = crossing(time, up_gate, up_on, t_fall, 1) - crossing(time, down_gate, down_on, t_fall, 1)
    overlap_rise = crossing(time, down_gate, down_on, t_rise, -1) - crossing(time, up_gate, up_on, t_rise, -1)
    return {
        "driver_rise_ps": rise * 1e12,
        "driver_fall_ps": fall * 1e12,
        "driver_overlap_ps": max(overlap_fall, overlap_rise) * 1e12,
        "driver_skew_ps": (rise_delay - fall_delay) * 1e12,
        "driver_up_ohm": (vdd - high) / up_high,
        "driver_down_ohm": low / down_low,
    }


def read_edges(folder):
    return spice.read_table(Path(folder) / "driver_edges.txt", COLUMNS)


def edges(corner, folder, code, pull_down):
    """One u = 4 driver at pull-up code E = code and pull-down code F = pull_down into 50 ohm to VDD/2, one falling
    and one rising edge: the figures of edge_figures."""
    params = {**spice.word_params("e", code), **spice.word_params("f", pull_down)}
    spice.run_deck(corner, folder, "driver_edges", "driver_edges", params, levels=LEVELS, constants=EDGES_DECK)
    table = read_edges(folder)
    figures = edge_figures(table, corner.vdd, code)
    plot_edges(table, corner, code, pull_down, figures, Path(folder) / "driver_edges.png")
    return figures


def plot_edges(table, corner, code, pull_down, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"] * 1e12
    shown = (time >= T_FALL * 1e12 - 20) & (time <= T_STOP * 1e12)
    gate = table[f"up_gate{int(code).bit_length() - 1}"]
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(time[shown], table["pad"][shown], color="k", label="pad")
    axis.plot(time[shown], gate[shown], color="tab:red", linewidth=0.8, label="pull-up's largest leg gate")
    axis.plot(time[shown], table["down_data"][shown], color="tab:blue", linewidth=0.8, label="pull-down data switch gate")
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, loc="center right")
    axis.set_title(f"odt bench: driver at {corner.name}, schematic, E = {code}, F = {pull_down}, 50 ohm to VDD/2: fall "
                   f"{figures['driver_fall_ps']:.1f} ps, rise {figures['driver_rise_ps']:.1f} ps (20-80 %)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ------------------------------------------------------------------ pad capacitance

def pad_cap_figures(values):
    """The capacitance that the driver adds to a read pad (fF), from the printed values of the pad capacitance
    run; the two pads' terminations must agree, else an operating point went astray."""
    driver, termination, driver_ohm, termination_ohm = spice.need(
        values, "pad_cap_driver", "pad_cap_termination", "pad_ohm_driver", "pad_ohm_termination")
    numbers = [driver, termination, driver_ohm, termination_ohm]
    if not all(np.isfinite(numbers)) or min(numbers) <= 0:
        raise BenchError(f"the pad capacitance run printed a value that is not a positive number: {numbers}")
    if abs(driver_ohm / termination_ohm - 1) > OPERATING_RTOL:
        raise BenchError(f"the driver's pad terminates at {driver_ohm:.1f} ohm, the bare array's at "
                         f"{termination_ohm:.1f}: the operating points differ")
    return (driver - termination) * 1e15


def pad_cap(corner, folder, code, pull_down):
    """The capacitance (fF) that one u = 4 driver in read mode, at codes E and F, adds to a pad at the read bias
    over the bare termination array."""
    params = {**spice.word_params("e", code), **spice.word_params("f", pull_down)}
    output = spice.run_deck(corner, folder, "driver_pad_cap", "driver_pad_cap", params, levels=LEVELS,
                            constants=PAD_CAP_DECK)
    return pad_cap_figures(spice.measures(output))
