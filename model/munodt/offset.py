"""Offset bench: threshold mismatch on every device, seeds 1..40 at the corner.

Mismatch. Each seed draws a threshold offset for every FinFET of the blocks under test, the BSIM-CMG instance
parameter delvtrand, normal with sigma = 15 mV / sqrt(nfin) (SIGMA_ONE_FIN), from numpy's generator seeded with
the seed number, device by device in netlist order. With these models delvtrand = +x lowers an NMOS's threshold
by x: the device carries the current it would carry with its gate x higher (the unit tests plant one on an input
device and check that the flip moves by x).

CTLE and slicer. Every seed is one instance in a single deck: the CTLE against VREF 0.50 V, both inputs through
the pad's 25 ohm, driving the slicer level (StrongARM and SR latch, clocked through its own copy of the bench's
two-inverter clock driver) and the second slicer in precharge, as in the receiver at any instant. The CTLE input
differential IN - REF at which the clocked slicer's decision flips is bisected, all seeds at once, one run a
step; a decision is Q - QB at 100 ps, which must be 0.3 VDD or more either way (DECIDED). The offset referred to the slicer
input is that differential times the CTLE's DC gain at the corner (nominal devices, slicers as load):
offset = G_dc * (V_IN - V_REF) at the flip, positive when IN must sit above REF for Q to go high.

cal_cmp. Every seed is one instance: SEL low, IN through 100 ohm (RCAL 200 ohm in parallel with the replica at
balance) and its input switch, PD through 100 ohm to VSS, EN high through 1 kohm, CLK through its own clock
driver; a decision is OUT less its complement at 200 ps. The offset is V_IN - VDD/2 at the flip, so the reference
divider's and the switches' own errors are in it.

Each figure is |mean| + 3 sigma over the seeds (sigma with n - 1); the nominal instance (no mismatch) is printed
apart. A least-squares fit of the seeds' offsets on the threshold differences of the matched pairs shows which
pairs dominate. The bench also prints the model's ODT with the comparator at its mean - 3 sigma offset
(odt_at_cal_offset_min_ohm) and at its mean + 3 sigma offset (odt_at_cal_offset_max_ohm): the replica sweep on
transistors, the RTL of the loop in Icarus at that offset (no noise), and the DQ pin array at the held code with
its pad at VDD/2, as the odt bench computes them; and the DQ pin's driver pull-down at those offsets
(ron_pd_at_cal_offset_min_ohm, ron_pd_at_cal_offset_max_ohm): the pull-down replica sweep at that held word, the RTL
on both tables at the same offset, and the NMOS array at the held F. The offset moves E, but F is calibrated
against the PMOS replica at E through the same comparator, so it cancels in the pull-down to first order. It prints
the CPU time of each part.

Parts: `python -m munodt.bench offset [PART...]` runs the parts named, in the bench's order, none named meaning all:
ctle (CTLE and slicer), cal_cmp (the comparator) and odt (the model's ODT and pull-down at the comparator's spread,
which needs cal_cmp). A part run alone gives the figures that it gives in the whole bench: each draws its own seeds.

The decks are benches/offset_*.sp: the fixtures around an instance, the sources and the analyses. This module
writes what varies: each run's instances (the mismatched copies of the blocks, their measures and starting
point) as its stimulus file, and the inputs as its parameters.
"""

import numpy as np

from . import logic, odt, spice
from .comparator import (LEVELS, OUT_LOAD, SEEDS, SIGMA_ONE_FIN, Search, bisect, block_cells, cal_cmp_offsets,
                         mismatched_copy, planted_draw, precharged, seeded_draw)
from .corner import ROOT, BenchError, Corner, bench_parts
from .spice import cpu_seconds

VREF = 0.50                    # the bench VREF, as the slicer bench's CTLE decks hold it
PAD_OHM = 25.0                 # 50 ohm ODT in parallel with the 50 ohm channel, the source of IN and REF
CTLE_BRACKET = 0.060           # V at the CTLE input, either side of zero: far beyond 6 sigma
CTLE_RESOLUTION = 1.0e-3       # V at the CTLE input: about 0.6 mV at the slicer, 0.16 mV rms of quantisation
PARTS = ("ctle", "cal_cmp", "odt")   # python -m munodt.bench offset [PART...]; none named runs all three
CELLS = {"ctle": ["ctle", "strongarm", "sr_latch"], "cal_cmp": ["cal_cmp"], "odt": ["odt_array", "nmos_array"]}
# the bench's constants as the fixture's defaults hold them (benches/offset_ctle.sp)
CTLE_FIXTURE = {"vref": VREF, "pad_ohm": PAD_OHM, "out_load": OUT_LOAD}


def ctle_search(corner, folder, instances):
    """CTLE and two slicers an instance, each its own copies, in the fixture of benches/offset_ctle.sp; input_k
    is IN - REF at the CTLE."""
    lines = []
    for k, (ctle, evaluating, resting) in enumerate(instances):
        lines += [
            f"xfixture_{k} ref_source clock_source in_{k} ref_{k} clk_{k} q_{k} qb_{k} qr_{k} qbr_{k} vdd "
            f"offset_ctle_fixture input={{input_{k}}}",
            f"xctle_{k} in_{k} ref_{k} outp_{k} outn_{k} en vdd 0 {ctle.name}",
            f"xslicer_{k} outp_{k} outn_{k} clk_{k} q_{k} qb_{k} vdd 0 {evaluating.name}",
            f"xrest_{k} outp_{k} outn_{k} 0 qr_{k} qbr_{k} vdd 0 {resting.name}",
        ]
    cells = {count: "".join(copy.text for instance in instances[:count] for copy in instance)
             for count in (1, len(instances))}
    body = {count: "\n".join(lines[:4 * count]) + "\n" for count in (1, len(instances))}
    start = []
    for k in range(len(instances)):
        start += precharged(f"xslicer_{k}", f"xslicer_{k}.xlatch") + precharged(f"xrest_{k}", f"xrest_{k}.xlatch")
        start += [(f"q_{k}", 0), (f"qb_{k}", 1), (f"qr_{k}", 0), (f"qbr_{k}", 1), (f"clk_{k}", 0),
                  (f"xfixture_{k}.xclock.mid", 1)]
    return Search(corner, folder, "ctle", cells, body, [(f"q_{k}", f"qb_{k}") for k in range(len(instances))],
                  start, CTLE_FIXTURE)


# ---------------------------------------------------------------- the CTLE's DC gain

DC_STEP = 0.005   # V either side of VREF at IN
GAIN_DECK = {"vref": VREF, "pad_ohm": PAD_OHM, "dc_step": DC_STEP}


def ctle_dc_gain(corner, folder):
    """DC gain (OUTP - OUTN)/(IN - REF) of the nominal CTLE, from IN at VREF -+ DC_STEP, both slicers in
    precharge as its load (benches/offset_ctle_gain.sp)."""
    output = spice.run_deck(corner, folder, "ctle_dc_gain", "offset_ctle_gain", levels=LEVELS, constants=GAIN_DECK)
    gain, output_offset, common_mode = spice.need(spice.measures(output), "dc_gain", "output_offset", "common_mode")
    if not 0.05 < gain < 20:
        raise BenchError(f"ctle_dc_gain: the CTLE's DC gain reads {gain:.4g}")
    if not 0.2 * corner.vdd < common_mode < corner.vdd:
        raise BenchError(f"ctle_dc_gain: the output common mode sits at {common_mode:.3g} V")
    return gain, output_offset


# ---------------------------------------------------------------- statistics

def three_sigma(values):
    """(|mean| + 3 sigma, mean, sigma) of a sample, sigma with n - 1."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("the offsets hold fewer than two values or one that is not a number")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return abs(mean) + 3 * sigma, mean, sigma


def ctle_slicer_offsets(corner, folder, seeds=SEEDS):
    """Offset at the slicer input of the nominal instance and of each seed, and the DC gain that refers them."""
    cells = block_cells(corner)
    instances = []
    for seed in (0, *seeds):
        draw = planted_draw({}) if seed == 0 else seeded_draw(seed)
        # one generator a seed, drawn in this order: the CTLE, the clocked slicer, the resting slicer
        instances.append((mismatched_copy(cells, "ctle", f"s{seed}", draw),
                          mismatched_copy(cells, "slicer", f"s{seed}", draw),
                          mismatched_copy(cells, "slicer", f"r{seed}", draw)))
    flips = bisect(ctle_search(corner, folder, instances), len(instances), CTLE_BRACKET, CTLE_RESOLUTION)
    gain, _ = ctle_dc_gain(corner, folder)
    return gain * flips[0], gain * flips[1:], gain, instances


# ---------------------------------------------------------------- which devices dominate

CTLE_PAIRS = [("ctle", "Nin", "Nref"), ("ctle", "Ntail_in", "Ntail_ref"),
              ("slicer", "xlatch.Ninput_p", "xlatch.Ninput_n"), ("slicer", "xlatch.Nlatch_p", "xlatch.Nlatch_n"),
              ("slicer", "xlatch.Npull_p", "xlatch.Npull_n"), ("slicer", "xlatch.Npre_sb", "xlatch.Npre_rb"),
              ("slicer", "xlatch.Npre_dp", "xlatch.Npre_dn")]
CAL_PAIRS = [("cal_cmp", "Ninput_p", "Ninput_n"), ("cal_cmp", "Nlatch_p", "Nlatch_n"), ("cal_cmp", "Npull_p", "Npull_n"),
             ("cal_cmp", "Npre_sb", "Npre_rb"), ("cal_cmp", "Npre_dp", "Npre_dn"), ("cal_cmp", "Nsw_top", "Nsw_bottom")]


def shares(offsets, copies, pairs):
    """Least-squares fit of the seeds' offsets on each pair's threshold difference (a - b): per pair, the
    sensitivity and the sigma it brings (sensitivity x the difference's sample sigma), and the fit's R^2.
    copies: {block: [Copy for each seed]}. An estimate over the seeds, printed to show what dominates."""
    offsets = np.asarray(offsets, dtype=float)
    columns = []
    for block, first, second in pairs:
        columns.append([copy.shifts[first][1] - copy.shifts[second][1] for copy in copies[block]])
    regressors = np.column_stack([np.ones(offsets.size)] + [np.asarray(column) for column in columns])
    if regressors.shape[1] >= offsets.size:
        raise BenchError("more pairs than seeds: the fit is not determined")
    fit, *_ = np.linalg.lstsq(regressors, offsets, rcond=None)
    residual = offsets - regressors @ fit
    r2 = 1 - float(residual.var() / offsets.var())
    rows = [(f"{block} {first}/{second}", float(slope), float(abs(slope) * np.std(column, ddof=1)))
            for (block, first, second), slope, column in zip(pairs, fit[1:], columns)]
    return sorted(rows, key=lambda row: -row[2]), r2


def print_shares(title, rows, r2):
    print(f"{title} (fit over the seeds, R^2 = {r2:.3f}):")
    for name, slope, sigma in rows:
        print(f"  {name:40s} {slope:+.3f} V/V  {1e3 * sigma:.2f} mV sigma")


# ---------------------------------------------------------------- the model's ODT at the comparator's spread

def odt_at_offsets(corner, folder, offsets):
    """The DQ pin's ODT and driver pull-down (pad at VDD/2) at the words that the RTL holds with the comparator at
    each offset: ([ODT ohm], [pull-down ohm]), one an offset."""
    node = odt.run_replica(corner, folder)
    ohms, pulldowns = [], []
    for index, offset in enumerate(offsets):
        held = logic.held_code(node, corner.vdd, folder / f"logic_{index}", offset=offset)
        pad, current = odt.run_pins(corner, folder, held.word, f"odt_pins_{index}")["dq"]
        ohms.append(float(odt.large_signal_ohm([pad], [current], corner.vdd)[0]))
        pd_node, _ = odt.run_pulldown(corner, folder, held.word, f"odt_pulldown_{index}")
        both = odt.held_both(node, pd_node, held.word, corner.vdd, folder / f"logic_both_{index}", offset)
        pad, current = odt.run_drive(corner, folder, held.word, both.pull_down_word, f"odt_drive_{index}")["dq"]
        pulldowns.append(float(odt.pulldown_pin_ohm([pad], [current])[0]))
    return ohms, pulldowns


# ---------------------------------------------------------------- bench

def histogram_plot(path, corner, ctle=None, cal=None):
    """The offset distributions over the seeds of the parts that ran, each with its |mean| + 3 sigma and limit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    panels = [(values, limit, title) for values, limit, title in
              ((ctle, 20.0, "CTLE and slicer, at the slicer input"), (cal, 8.0, "cal_cmp, at its input"))
              if values is not None]
    figure, axes = plt.subplots(1, len(panels), figsize=(4 * len(panels), 3), squeeze=False)
    for axis, (values, limit, title) in zip(axes[0], panels):
        values = 1e3 * np.asarray(values)
        total, mean, sigma = three_sigma(values)
        axis.hist(values, bins=16, color="0.6")
        for edge in (mean - 3 * sigma, mean + 3 * sigma):
            axis.axvline(edge, color="k", linestyle="--", linewidth=0.8)
        axis.axvline(limit, color="r", linewidth=0.8)
        axis.axvline(-limit, color="r", linewidth=0.8)
        axis.set_title(f"{title}\n|mean| + 3 sigma = {total:.2f} mV (limit {limit:g})", fontsize=8)
        axis.set_xlabel("offset (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel(f"seeds of {len(panels[0][0])}", fontsize=8)
    figure.suptitle(f"Offset bench at {corner}, schematic, seeds {SEEDS[0]}..{SEEDS[-1]}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def require_cells(corner, parts):
    text = corner.netlist.read_text().lower()
    names = [name for part in parts for name in CELLS[part]]
    if missing := [name for name in names if f".subckt {name} " not in text]:
        raise BenchError(f"the bench's netlist holds no {', '.join(missing)}: list it among the bench's cells")
    if found := spice.foreign_elements(corner.netlist.read_text() + "\n" + (ROOT / LEVELS[0]).read_text()):
        raise BenchError(f"the blocks hold {len(found)} element(s) that are not transistors, R or C: {found[0]}")


def chosen_parts(parts):
    """The parts of the bench to run, in bench order; none named means all. The odt part takes the comparator's
    spread, so it needs the cal_cmp part."""
    chosen = bench_parts("offset", PARTS, parts)
    if "odt" in chosen and "cal_cmp" not in chosen:
        raise BenchError("the offset bench's odt part sets the ODT at the comparator's spread: name cal_cmp too")
    return chosen


def measure(*parts):
    chosen = chosen_parts(parts)
    corner = Corner.from_environment()
    folder = corner.folder
    begin = cpu_seconds()
    require_cells(corner, chosen)
    print(f"mismatch: delvtrand on every FinFET, normal, sigma = {SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin), "
          f"seeds {SEEDS[0]}..{SEEDS[-1]}")
    figures, cpu, offsets, cal_flips = {}, {}, None, None

    if "ctle" in chosen:
        nominal, offsets, gain, instances = ctle_slicer_offsets(corner, folder)
        ctle_3sigma, ctle_mean, ctle_sigma = three_sigma(offsets)
        print(f"CTLE DC gain {gain:.4f}; offset referred to the slicer input = gain x (IN - REF) at the flip")
        print("slicer-input offsets (mV): " + " ".join(f"{1e3 * value:.2f}" for value in offsets))
        print_shares("CTLE and slicer, at the slicer input", *shares(
            offsets, {"ctle": [one[0] for one in instances[1:]], "slicer": [one[1] for one in instances[1:]]},
            CTLE_PAIRS))
        figures.update({
            "offset_3sigma_mv": 1e3 * ctle_3sigma,
            "offset_mean_mv": 1e3 * ctle_mean,
            "offset_sigma_mv": 1e3 * ctle_sigma,
            "offset_nominal_mv": 1e3 * nominal,
            "ctle_dc_gain": gain,
        })
        cpu["ctle_slicer_cpu_s"] = cpu_seconds() - begin

    if "cal_cmp" in chosen:
        start = cpu_seconds()
        cal_flips, cal_instances = cal_cmp_offsets(corner, folder)
        cal_3sigma, cal_mean, cal_sigma = three_sigma(cal_flips[1:])
        print("cal_cmp offsets (mV): " + " ".join(f"{1e3 * value:.3f}" for value in cal_flips[1:]))
        print_shares("cal_cmp, at its input", *shares(cal_flips[1:], {"cal_cmp": cal_instances[1:]}, CAL_PAIRS))
        figures.update({
            "cal_offset_3sigma_mv": 1e3 * cal_3sigma,
            "cal_offset_mean_mv": 1e3 * cal_mean,
            "cal_offset_sigma_mv": 1e3 * cal_sigma,
            "cal_offset_nominal_mv": 1e3 * cal_flips[0],
            "cal_samples": len(cal_flips) - 1,
        })
        cpu["cal_cmp_cpu_s"] = cpu_seconds() - start
    if offsets is not None:
        figures["samples"] = len(offsets)
    histogram_plot(folder / "offset.png", corner.name, offsets, None if cal_flips is None else cal_flips[1:])

    if "odt" in chosen:
        start = cpu_seconds()
        spread = [cal_mean - 3 * cal_sigma, cal_mean + 3 * cal_sigma]
        (low, high), (pd_low, pd_high) = odt_at_offsets(corner, folder, spread)
        figures.update({
            "odt_at_cal_offset_min_ohm": low,
            "odt_at_cal_offset_max_ohm": high,
            "ron_pd_at_cal_offset_min_ohm": pd_low,
            "ron_pd_at_cal_offset_max_ohm": pd_high,
        })
        cpu["odt_cpu_s"] = cpu_seconds() - start
    return {**figures, **cpu, "offset_cpu_s": cpu_seconds() - begin}
