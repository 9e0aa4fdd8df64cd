"""The lane on transistors: PRBS7 from the DRAM driver through channel and pads to the demux word."""

from pathlib import Path

import numpy as np

from . import eye, model, odt, prbs, slicer, spice
from .corner import ROOT, BenchError, Corner
from .demux import sample_words

UNIT = 1 / 12e9
EDGE = 20e-12
RX_PERIOD = 8 * UNIT
RESET = 1.0e-9
FIRST_WORD = RESET + 2.5e-9       # 42 UI of preamble before the first word compared
WORDS = 33                        # 264 bits compared
LEAST_BITS = 254                  # two whole PRBS7 periods, so each slicer sees every pattern
PROBES = ["xrx.outp", "xrx.outn", "xrx.clk_e", "xrx.clk_o", "rx_clk"] + [f"d{index}" for index in range(8)]
BLOCKS = ["odt_array", "ctle", "slicer", "strobe", "demux"]


def measure(standins="none"):
    corner = Corner.from_environment()
    chosen = [] if standins == "none" else standins.split(",")
    if unknown := sorted(set(chosen) - set(BLOCKS)):
        raise BenchError(f"no stand-in for {', '.join(unknown)}; there are: {', '.join(BLOCKS)}")
    if not chosen:
        refuse_behavioural(corner)
    return simulate(corner, chosen)


def ip_text(corner):
    if missing := [level for level in spice.LEVELS if not (ROOT / level).is_file()]:
        raise BenchError(f"the receiver's level {missing[0]} is missing")
    return "\n".join([corner.netlist.read_text()] + [(ROOT / level).read_text() for level in spice.LEVELS])


def refuse_behavioural(corner):
    """The lane that is signed off holds nothing but transistors, resistors and capacitors inside the IP."""
    if found := spice.foreign_elements(ip_text(corner)):
        raise BenchError(f"the receiver holds {len(found)} element(s) that are not transistors, R or C: {found[0]}")


def stimulus(count, vddq):
    """PWL sources for DQ (PRBS7) and the edge-aligned DQS pair, 0 to vddq with 20 ps edges."""
    bits = prbs.prbs7(count)
    strobe = np.arange(count) % 2 == 0

    def pwl(levels):
        points = [(0.0, levels[0])]
        for index in range(1, count):
            if levels[index] != levels[index - 1]:
                middle = index * UNIT
                points += [(middle - EDGE / 2, levels[index - 1]), (middle + EDGE / 2, levels[index])]
        return " ".join(f"{time:.4e} {vddq * level:.4f}" for time, level in points)

    lines = [f"vdq dq_drive 0 pwl({pwl(bits)})", f"vdqs_t dqs_t_drive 0 pwl({pwl(strobe)})",
             f"vdqs_c dqs_c_drive 0 pwl({pwl(~strobe)})"]
    return bits, "\n".join(lines) + "\n"


def simulate(corner, standins):
    if "odt_array" in standins:
        code = 90    # development only: the stand-in array takes no code, and the code cells get a mid-range one
    else:
        code, _ = odt.held_code(corner, corner.folder)
    if "slicer" in standins:
        aperture = 0.0
    else:
        aperture = slicer.aperture_ps(corner, corner.folder) * 1e-12

    # the model's blocks first, so that a failure there costs no transistor run
    blocks = None
    if not standins:
        begin = model.cpu_seconds()
        blocks = model.blocks(corner, corner.folder, code, aperture)
        block_seconds = model.cpu_seconds() - begin

    stop = FIRST_WORD + (WORDS + 0.5) * RX_PERIOD
    count = int(np.ceil(stop / UNIT)) + 2
    sent, sources = stimulus(count, corner.vddq)
    (corner.folder / "stimulus.spice").write_text(sources)
    body = [spice.include(ROOT / "benches" / "standins" / f"{name}.spice") for name in standins]
    levels = [level for level in spice.LEVELS if Path(level).stem not in standins]
    body += [spice.include(corner.netlist), *(spice.include(ROOT / level) for level in levels),
             spice.include(ROOT / "benches/channel.spice"), spice.include(ROOT / "benches/lane.sp"),
             spice.include(corner.folder / "stimulus.spice"),
             model.code_parameters(code),
             f".param t_reset={RESET:.4e} wl_lane=0.15f",
             ".save " + " ".join(f"v({probe})" for probe in PROBES) + " i(vvdd)",
             f".tran 1p {stop:.4e} 0 2p uic", ".options method=trap",
             ".control", "run",
             "wrdata lane.txt " + " ".join(f"v({probe})" for probe in PROBES) + " i(vvdd)",
             ".endc"]
    text = "\n".join([f"* munodt lane at {corner.name}", spice.include(corner.header), *body, ".end", ""])
    spice.run(corner.folder, "lane", text, minutes=40)
    table = spice.read_table(corner.folder / "lane.txt", PROBES + ["ivdd"])
    figures = judge(table, sent, corner, aperture, code)
    plot_eyes(table, sent, corner, aperture, corner.folder / "eye.png")
    if blocks is not None:
        begin = model.cpu_seconds()
        figures.update(model_agreement(table, sent, corner, aperture, *blocks))
        figures["model_cpu_s"] = block_seconds + model.cpu_seconds() - begin
    return figures


def received_words(table, vdd):
    """D0..D7 sampled at each rising RX_CLK from FIRST_WORD on, as one serial stream, with those RX_CLK edges."""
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
    return eye.data_delay(table["time"], table["xrx.outp"] - table["xrx.outn"], sent, FIRST_WORD - 1e-9, UNIT)


def sampling_instants(table, corner, aperture):
    """Each slicer's CLK 50 % crossings plus the aperture, over the compared bits."""
    instants = {}
    for name in ("clk_e", "clk_o"):
        edges = eye.crossings(table["time"], table[f"xrx.{name}"], corner.vdd / 2) + aperture
        instants[name] = edges[(edges > FIRST_WORD) & (edges < table["time"][-1] - 2 * UNIT)]
    return instants


def slicer_eyes(table, sent, corner, aperture, time=None, difference=None):
    """Eye of each slicer over the compared bits: of the lane's slicer input, or of difference on time (the
    model's) at the lane's own sampling instants and bits."""
    if time is None:
        time, difference = table["time"], table["xrx.outp"] - table["xrx.outn"]
    return eye.slicer_eyes(time, difference, sent, sampling_instants(table, corner, aperture), data_delay(table, sent),
                           UNIT)


def model_agreement(table, sent, corner, aperture, front, kickback):
    """The model's eye height over the lane's own pattern, clock edges and sampling instants, against the
    transistors', and the kickback dip of both."""
    time = model.model_grid(table["time"][-1])
    clocks = {name: eye.crossings(table["time"], table[f"xrx.clk_{name}"], corner.vdd / 2) for name in ("e", "o")}
    clocks = {name: edges[edges > model.MODEL_FROM] for name, edges in clocks.items()}
    difference, _ = model.waveform(front, kickback, time, sent, clocks, aperture)
    transistor = slicer_eyes(table, sent, corner, aperture)
    modelled = slicer_eyes(table, sent, corner, aperture, time, difference)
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


def judge(table, sent, corner, aperture, code):
    edges, received = received_words(table, corner.vdd)
    _, errors = prbs.align(received, prbs.prbs7(received.size + prbs.PERIOD))
    eyes = slicer_eyes(table, sent, corner, aperture)
    energy = eye.energy_per_bit(table["time"], -table["ivdd"], corner.vdd, edges[0] - RX_PERIOD, edges[-1], received.size)
    return {
        "prbs_bits": received.size,
        "prbs_errors": errors,
        "eye_height_mv": min(one.height for one in eyes.values()) * 1e3,
        "eye_width_ui": min(one.width for one in eyes.values()) / UNIT,
        "sample_offset_ps": max(one.sample_offset for one in eyes.values()) * 1e12,
        "energy_pj_per_bit": energy * 1e12,
        "lane_code": code,
        "aperture_ps": aperture * 1e12,
    }


def plot_eyes(table, sent, corner, aperture, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    eyes = slicer_eyes(table, sent, corner, aperture)
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for axis, (name, one) in zip(axes, eyes.items()):
        axis.plot(one.offsets * 1e12, (one.traces * one.signs[:, None]).T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.3)
        axis.axvline(0, color="k", linewidth=0.6)
        axis.set_title(f"slicer {name[-1]}: {one.height * 1e3:.0f} mV, {one.width / UNIT:.2f} UI", fontsize=9)
        axis.set_xlabel("time from sampling instant (ps)")
    axes[0].set_ylabel("slicer input (mV)")
    figure.suptitle(f"CTLE output at {corner.name}, transistor lane, {len(one.signs)} decisions a slicer", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
