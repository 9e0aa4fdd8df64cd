"""Write strobe bench: the DQS write strobe's delay from the DQ pad to the DQS pads, on transistors, at the
words E and F that the calibration holds at the corner.

The deck is benches/write_strobe.sp: a 6 GHz square wave through two serializer output stages alike, DQ through
its write gate to one driver, DQS through write_strobe and its write gate to the DQS_T and DQS_C drivers, each pad
200 fF and 50 ohm to VDD. The delay is each DQS pad crossing (DQS_T - DQS_C through 0 V) less the DQ pad's crossing
of its mid level in the same direction before it, the mean over whole periods (as many rising edges as falling).

python -m munodt.bench write_strobe [delay] [codes]: delay (the default) gives the figures of the row; codes also
runs the held word E - 4, E - 2, E + 2 and E + 4 at the corner, for the datasheet."""

from pathlib import Path

import numpy as np

from . import odt, spice
from .corner import BenchError, Corner, ROOT

PERIOD = 1 / 6e9                  # DQS at 6 GHz, 1010 at 12 Gb/s
UNIT_INTERVAL = PERIOD / 2
EDGE = 10e-12                     # the source's edges
START = 300e-12                   # first rising source edge
SETTLE_CYCLES = 2                 # periods left out after START
CYCLES = 3                        # periods measured
STOP = 1.3e-9
SERIALIZER_FINS = 10
LOAD_OHM = 50.0
DECK = {"period": PERIOD, "t_edge": EDGE, "t_start": START, "t_stop": STOP, "serializer_fins": SERIALIZER_FINS,
        "load_ohm": LOAD_OHM}
DECK_RTOL = 1e-6                  # the deck writes the period to seven digits

LEVELS = ("spice/driver.spice", "spice/write_strobe.spice")
COLUMNS = ["dq", "dqs_t", "dqs_c", "dq_data", "dqs_data", "stage1", "stage2", "dqs_delayed"]
# write_strobe's input, the nodes between its cells and its output: each cell inverts
CHAIN = ["dqs_data", "stage1", "stage2", "dqs_delayed"]
# the DQS pads follow DQ's polarity: the chain of three cells inverts, and the DQS gate's outputs reach the pads crossed
INVERTING = False
STEADY_SPREAD = 0.2e-12           # delays of the same direction agree within this over the measured periods
CODE_STEPS = (-4, -2, 2, 4)       # the codes part: E + each


# ------------------------------------------------------------------ measurement

def column(table, name, size=None):
    if name not in table:
        raise BenchError(f"the run has no column {name}")
    values = np.asarray(table[name], dtype=float)
    if values.ndim != 1 or (size is not None and values.size != size) or not np.all(np.isfinite(values)):
        raise BenchError(f"the run's {name} is not a finite column as long as its time")
    return values


def crossings(time, values, level):
    """(times, directions): every crossing of level, +1 rising and -1 falling, interpolated."""
    above = values > level
    index = np.flatnonzero(above[:-1] != above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def edge_delays(time, source, target, source_level, target_level, start, cycles, period, inverting, name):
    """Delay of each crossing of source in [start, start + cycles * period) to the first crossing of target after it
    whose direction matches (opposite if inverting), which must come within a period; one rising and one falling
    source crossing a period. Returns (delays, source directions)."""
    source_times, source_directions = crossings(time, source, source_level)
    target_times, target_directions = crossings(time, target, target_level)
    inside = (source_times >= start) & (source_times < start + cycles * period)
    times, directions = source_times[inside], source_directions[inside]
    if np.count_nonzero(directions > 0) != cycles or np.count_nonzero(directions < 0) != cycles:
        raise BenchError(f"{name}: the input crosses {np.count_nonzero(directions > 0)} times up and "
                         f"{np.count_nonzero(directions < 0)} down in {cycles} periods, not once each a period")
    delays = []
    for at, direction in zip(times, directions):
        wanted = -direction if inverting else direction
        later = target_times[(target_times > at) & (target_directions == wanted)]
        if not later.size or later[0] - at >= period:
            word = "rising" if wanted > 0 else "falling"
            raise BenchError(f"{name}: no {word} output crossing within a period after the input's at "
                             f"{at * 1e12:.1f} ps")
        delays.append(later[0] - at)
    delays = np.asarray(delays)
    for sign in (1, -1):
        same = delays[directions == sign]
        if np.ptp(same) > STEADY_SPREAD:
            raise BenchError(f"{name}: the delays of one direction spread {np.ptp(same) * 1e12:.2f} ps over the "
                             f"measured periods: not settled")
    return delays, directions


def pad_figures(table, vdd, start=START + SETTLE_CYCLES * PERIOD, cycles=CYCLES, period=PERIOD,
                inverting=INVERTING):
    """The pads' figures, times in ps: write_strobe_delay_ps, the mean DQS crossing less the DQ crossing before
    it; write_strobe_rise_ps and _fall_ps, that delay after DQ's rising and falling crossings; and
    write_strobe_edge_offset_ps, the largest distance of a DQS crossing from the DQ eye centre about it (the mean
    of the DQ crossings either side). DQ's mid level is the mean of its highest and lowest value from start."""
    time = column(table, "time")
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise BenchError("the run's time does not rise strictly")
    dq, dqs_t, dqs_c = (column(table, name, time.size) for name in ("dq", "dqs_t", "dqs_c"))
    spice.check_range({"dq": dq, "dqs_t": dqs_t, "dqs_c": dqs_c}, vdd, "write strobe run")
    if time[-1] < start + (cycles + 0.75) * period:
        raise BenchError(f"the run ends at {time[-1] * 1e12:.0f} ps, before its last measured period")
    window = time >= start
    high, low = np.max(dq[window]), np.min(dq[window])
    if not high - low > 0.1 * vdd:
        raise BenchError(f"the DQ pad swings {(high - low) * 1e3:.0f} mV")
    differential = dqs_t - dqs_c
    if not (np.max(differential[window]) > 0.1 * vdd and np.min(differential[window]) < -0.1 * vdd):
        raise BenchError(f"the DQS pads swing from {np.min(differential[window]) * 1e3:.0f} to "
                         f"{np.max(differential[window]) * 1e3:.0f} mV differential, not both ways")
    delays, directions = edge_delays(time, dq, differential, (high + low) / 2, 0.0, start, cycles, period,
                                     inverting, "DQ pad to DQS pads")
    dq_times, _ = crossings(time, dq, (high + low) / 2)
    dq_inside = dq_times[(dq_times >= start) & (dq_times < start + cycles * period)]
    offsets = []
    for at, delay in zip(dq_inside, delays):
        after = dq_times[dq_times > at + delay]
        before = dq_times[dq_times < at + delay]
        if not after.size:
            raise BenchError("no DQ pad crossing after the last measured DQS crossing")
        offsets.append(at + delay - (before[-1] + after[0]) / 2)
    return {
        "write_strobe_delay_ps": float(np.mean(delays)) * 1e12,
        "write_strobe_rise_ps": float(np.mean(delays[directions > 0])) * 1e12,
        "write_strobe_fall_ps": float(np.mean(delays[directions < 0])) * 1e12,
        "write_strobe_edge_offset_ps": float(np.max(np.abs(offsets))) * 1e12,
    }


def cell_delay(table, vdd, start=START + SETTLE_CYCLES * PERIOD, cycles=CYCLES, period=PERIOD, chain=CHAIN):
    """The mean delay of one code cell of the chain (ps), input to output at VDD/2, over rising and falling
    edges and every cell."""
    time = column(table, "time")
    if len(chain) < 2:
        raise BenchError("the chain has no cell")
    nodes = [column(table, name, time.size) for name in chain]
    delays = [np.mean(edge_delays(time, before, after, vdd / 2, vdd / 2, start, cycles, period, True,
                                  f"cell {index + 1}")[0])
              for index, (before, after) in enumerate(zip(nodes, nodes[1:]))]
    return float(np.mean(delays)) * 1e12


def instances(text, top="write_strobe"):
    """BSIM-CMG instances in the subcircuit top, its subcircuits expanded, from the netlists' text."""
    found = spice.subcircuits(text)

    def count(name, inside):
        if name not in found:
            raise BenchError(f"no subcircuit {name} in the netlists")
        if name in inside:
            raise BenchError(f"the subcircuit {name} instantiates itself")
        total = 0
        for line in found[name][1:]:
            first = line.split()[0].lower() if line.split() else ""
            if first.startswith("n"):
                total += 1
            elif first.startswith("x"):
                total += count(spice.instance_cell(line), inside | {name})
        return total

    return count(top.lower(), set())


# ------------------------------------------------------------------ runs

def read(folder):
    return spice.read_table(Path(folder) / "write_strobe.txt", COLUMNS)


def run(corner, folder, code, pull_down, name="write_strobe"):
    """One run of benches/write_strobe.sp at the words E = code and F = pull_down; the table that it writes."""
    params = {**spice.word_params("e", code), **spice.word_params("f", pull_down)}
    spice.run_deck(corner, folder, name, "write_strobe", params, levels=LEVELS, constants=DECK, rtol=DECK_RTOL)
    return read(folder)


def plot(table, corner, code, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"] * 1e12
    begin = (START + SETTLE_CYCLES * PERIOD) * 1e12
    shown = (time >= begin) & (time <= begin + 1.5 * PERIOD * 1e12)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(time[shown], table["dq"][shown], color="k", label="DQ pad")
    axis.plot(time[shown], table["dqs_t"][shown], color="tab:red", label="DQS_T pad")
    axis.plot(time[shown], table["dqs_c"][shown], color="tab:blue", label="DQS_C pad")
    axis.plot(time[shown], table["dqs_delayed"][shown], color="tab:gray", linewidth=0.7,
              label="write_strobe output")
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(f"write_strobe bench at {corner.name}, schematic, E = {code}: DQS crossing "
                   f"{figures['write_strobe_delay_ps']:.2f} ps after DQ's (mean), row 49.5 to 57.5 ps", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


PARTS = ("delay", "codes")


def measure(*parts):
    if unknown := [part for part in parts if part not in PARTS]:
        raise BenchError(f"the write_strobe bench has no part {unknown[0]!r}; there are: {', '.join(PARTS)}")
    start = spice.cpu_seconds()
    corner = Corner.from_environment()
    folder = corner.folder
    (folder / "calibration").mkdir(exist_ok=True)
    held = odt.calibrate(corner, folder / "calibration")
    code, pull_down = held["pullup"], held["pulldown"]
    table = run(corner, folder, code, pull_down)
    figures = {"write_strobe_code": code, "write_strobe_drive_code": pull_down}
    figures.update(pad_figures(table, corner.vdd))
    figures["write_strobe_cell_delay_ps"] = cell_delay(table, corner.vdd)
    netlists = Path(corner.netlist).read_text() + (ROOT / "spice/write_strobe.spice").read_text()
    figures["write_strobe_instances"] = instances(netlists)
    plot(table, corner, code, figures, folder / "write_strobe.png")
    figures["write_strobe_cpu_s"] = spice.cpu_seconds() - start
    if "codes" in parts:
        for step in CODE_STEPS:
            if not 0 < code + step < odt.CODES:
                raise BenchError(f"E {step:+d} = {code + step} is not a word of the array")
            stepped = run(corner, folder, code + step, pull_down, f"write_strobe_e{'m' if step < 0 else 'p'}{abs(step)}")
            key = f"write_strobe_delay_e{'minus' if step < 0 else 'plus'}{abs(step)}_ps"
            figures[key] = pad_figures(stepped, corner.vdd)["write_strobe_delay_ps"]
    return figures
