"""Read bursts on the transistor lane: DQS parked between bursts, the read gate and the receive reset from the
logic, and the second burst's bits taken at the word boundary that the first burst found.

The deck is benches/lane_burst.sp. Each burst, as the bench's DRAM and logic send it:

    gate opens              DQS parked (DQS_T low, DQS_C high), DQ high, RST high
    RST falls               one logic clock later, DQS still parked
    preamble                from 2 UI after RST falls, PREAMBLE DQS cycles toggling, DQ high
    data                    PRBS7, continuing from the burst before
    postamble               POSTAMBLE DQS cycles toggling, DQ high
    RST rises, gate falls   DQS parked again, DQ high, the gate one logic clock after RST

RST waits for the DQS receiver: while its bias comes up from rest, CLK_O drops and rises again about 100 ps after
the gate opens (tt), an edge that the demux's synchroniser would count (Design failures, Read bursts). The
preamble's three CLK_O edges then release the demux (spice/demux.spice), so the first data bit is b0 of the word
that the second RX_CLK edge after RST falls registers. The postamble is the one that the logic's burst window needs:
with FIRST one group before the data, the window ends one group (4 DQS cycles) after the data's last bit, and the
demux registers a group 2.5 cycles after its last bit's CLK_O edge (448 ps at tt), so 6.5 cycles toggle and the
seventh parks DQS_T low. RST rises while DQS is parked and the gate falls one logic clock later, as the logic drives
them, so that the CLK_E edge of the closing gate finds the demux in reset."""

import dataclasses

import numpy as np

from . import eye, lane, model, odt, pattern, prbs, slicer, spice
from .corner import ROOT, BenchError, Corner
from .demux import sample_words
from .pattern import RX_PERIOD, UNIT

CYCLE = 2 * UNIT                  # one DQS cycle
LOGIC_CLOCK = 2 * RX_PERIOD       # the logic's clk, 750 MHz
RESET_DELAY = LOGIC_CLOCK         # gate open to RST falling, one clk: after the DQS receiver's turn-on pulse
PARK = RESET_DELAY + 2 * UNIT     # gate open to the first preamble edge, DQS parked
PREAMBLE = 3                      # DQS cycles: the demux's three release edges on CLK_O
POSTAMBLE = 7                     # DQS cycles: one group past the data and the demux's 2.5 cycles, then park
FIRST_BITS = 48                   # the first burst, to find the word boundary
SECOND_BITS = 128                 # the second burst, compared at that boundary
FIRST_GATE = 300e-12              # the first gate opening, after the supply ramp
GAP = 2e-9                        # gate low between the bursts
RESET_AFTER = 100e-12             # last postamble edge to RST rising: the last word's hold after RX_CLK
GATE_AFTER = RESET_AFTER + LOGIC_CLOCK   # the gate falls one logic clock after RST rises
TAIL = 200e-12                    # the run goes on after the last gate falls
CONTROL_EDGE = 20e-12             # the logic's outputs, 0 to 100 %
SETTLED = 1e-12                   # a preamble edge is settled within this of the burst's steady timing
PROBES = ["xrx.outp", "xrx.outn", "xrx.clk_e", "xrx.clk_o", "rx_clk"] + [f"d{index}" for index in range(8)] + \
         ["dqs_t", "dqs_c", "gate", "reset"]


@dataclasses.dataclass(frozen=True)
class Burst:
    """One read burst on the unit-interval grid: DQS toggles from slot toggle, data from slot data for bits
    slots, DQS parks again at slot park; first: the index into the sent PRBS7 of its first data bit."""
    gate_open: float
    toggle: int
    data: int
    bits: int
    park: int
    first: int

    @property
    def reset_fall(self):
        return self.gate_open + RESET_DELAY

    @property
    def reset_rise(self):
        return self.park * UNIT + RESET_AFTER

    @property
    def gate_close(self):
        return self.park * UNIT + GATE_AFTER


def schedule(first_bits=FIRST_BITS, second_bits=SECOND_BITS):
    """The two bursts: the first gate opening at FIRST_GATE, the second GAP after the first gate falls. Each burst's
    first preamble edge is a DQS_T rise on an even slot, PARK or a little more after its gate opens."""
    bursts, gate_open, first = [], FIRST_GATE, 0
    for bits in (first_bits, second_bits):
        toggle = int(np.ceil((gate_open + PARK) / UNIT))
        toggle += toggle % 2
        data = toggle + 2 * PREAMBLE
        burst = Burst(gate_open, toggle, data, bits, data + bits + 2 * POSTAMBLE, first)
        bursts.append(burst)
        gate_open, first = burst.gate_close + GAP, first + bits
    return bursts


def stop_time(bursts):
    return bursts[-1].gate_close + TAIL


def levels(bursts, sent, count):
    """DQ and DQS_T levels (0 or 1) of each unit interval up to count: DQ high and DQS_T low unless a burst drives
    them; DQS_C is DQS_T's complement throughout."""
    dq, dqs = np.ones(count, np.int8), np.zeros(count, np.int8)
    for burst in bursts:
        if burst.park > count or burst.first + burst.bits > sent.size:
            raise BenchError("a burst runs past the stimulus or the sent pattern")
        toggling = np.arange(burst.toggle, burst.park)
        dqs[toggling] = (toggling - burst.toggle) % 2 == 0
        dq[burst.data:burst.data + burst.bits] = sent[burst.first:burst.first + burst.bits]
    return dq, dqs


def pwl(values, high):
    """The B-source form of pattern.pwl_points."""
    return ", ".join(f"{time:.4e}, {volts:.4f}" for time, volts in pattern.pwl_points(values, high))


def control(name, vdd, changes):
    """A PWL source for a logic output, starting at its level after the ramp; changes: [(50 % instant, level)]."""
    start = changes[0][1] ^ 1
    points = [(0.0, 0.0), (100e-12, start * vdd)]
    for instant, level in changes:
        points += [(instant - CONTROL_EDGE / 2, (level ^ 1) * vdd), (instant + CONTROL_EDGE / 2, level * vdd)]
    return f"v{name} {name}_source 0 pwl(" + " ".join(f"{time:.4e} {value:.4f}" for time, value in points) + ")"


def stimulus(bursts, sent, vdd, vddq):
    """The driver B-sources and the gate and reset sources of benches/lane_burst.sp, and the DQ levels by slot.
    RST is high from the ramp until RESET_DELAY after each gate opens, and again from RESET_AFTER after each
    burst's last postamble edge."""
    count = int(np.ceil(stop_time(bursts) / UNIT)) + 2
    dq, dqs = levels(bursts, sent, count)
    gate = [change for burst in bursts for change in ((burst.gate_open, 1), (burst.gate_close, 0))]
    reset = [change for burst in bursts for change in ((burst.reset_fall, 0), (burst.reset_rise, 1))]
    lines = [f"bdq dq_drive 0 v = pwl(time, {pwl(dq, vddq)})",
             f"bdqs_t dqs_t_drive 0 v = pwl(time, {pwl(dqs, vddq)})",
             f"bdqs_c dqs_c_drive 0 v = pwl(time, {pwl(1 - dqs, vddq)})",
             control("gate", vdd, gate), control("reset", vdd, reset)]
    return dq, "\n".join(lines) + "\n"


# ------------------------------------------------------------------ analysis

def read_burst(folder):
    """The run's waveforms on the lane's grid, through the same spline on the transient's points."""
    return lane.resampled(folder / "burst.txt", PROBES)


def burst_words(table, vdd, begin, end):
    """D[7:0] at each rising RX_CLK between begin (RST falls) and end (RST rises), one row a word, D0 first."""
    edges = eye.crossings(table["time"], table["rx_clk"], vdd / 2)
    edges = edges[(edges > begin) & (edges < end)]
    if edges.size == 0:
        return np.zeros((0, 8), np.int8)
    return sample_words(table["time"], edges, [table[f"d{index}"] for index in range(8)], vdd / 2).reshape(-1, 8)


def find_place(words, data):
    """Where data sits in the stream of words: the bit index into the stream (8 * (group - 1) + offset, group 1
    being the first RX_CLK edge after RST falls) with fewest mismatches, and those mismatches. Every place that
    the data's first word can start from is tried; a data bit beyond the last word received is a mismatch. A tie
    fails, since the boundary would then be a guess, and so do mismatches in more than an eighth of the bits."""
    stream, data = np.asarray(words).reshape(-1), np.asarray(data)
    if data.size == 0 or stream.size < data.size:
        raise BenchError(f"the first burst gave {stream.size} bits, fewer than its {data.size} data bits")
    mismatches = np.array([held_compare(words, data, place)[1] for place in range(stream.size - 7)])
    best = int(np.argmin(mismatches))
    if np.count_nonzero(mismatches == mismatches[best]) > 1:
        raise BenchError(f"the first burst's data fits {np.count_nonzero(mismatches == mismatches[best])} places equally")
    if mismatches[best] > data.size // 8:
        raise BenchError(f"the first burst's data is nowhere in its words: {mismatches[best]} of {data.size} bits differ "
                         "at the best place")
    return best, int(mismatches[best])


def held_compare(words, data, place):
    """The bits at place in the stream of words against data, with no search: (bits compared, errors). A data bit
    beyond the last word received counts as an error."""
    stream, data = np.asarray(words).reshape(-1), np.asarray(data)
    taken = stream[place:place + data.size]
    errors = np.count_nonzero(taken != data[:taken.size]) + data.size - taken.size
    return int(data.size), int(errors)


def clock_timing(table, vdd, gate_open, park):
    """Pad to clock delay of every DQS pad crossing from the gate's opening to park, in time order: each DQS_T
    rise times CLK_E, each fall CLK_O; an edge with no clock rise within half a DQS period gets inf."""
    time, pad = table["time"], table["dqs_t"] - table["dqs_c"]
    timed = []
    for name, edge in (("clk_e", "rise"), ("clk_o", "fall")):
        clocks = eye.crossings(time, table[f"xrx.{name}"], vdd / 2)
        crossings = eye.crossings(time, pad, 0.0, edge)
        for crossing in crossings[(crossings > gate_open) & (crossings < park)]:
            after = clocks[(clocks > crossing) & (clocks < crossing + CYCLE / 2)]
            timed.append((crossing, name, after[0] - crossing if after.size == 1 else np.inf))
    return sorted(timed)


def settling(timed):
    """From clock_timing's edges of one burst: how many edges until every later one keeps within SETTLED of the
    steady delay of its clock (its mean over the burst's later half of edges), and the largest error of an edge
    after the 2 * PREAMBLE preamble edges, that is of a clock that samples data (s)."""
    if len(timed) < 4 * PREAMBLE or not np.all(np.isfinite([delay for _, _, delay in timed])):
        raise BenchError(f"a burst's clocks answered {len(timed)} DQS edges, or missed one")
    later = timed[len(timed) // 2:]
    steady = {name: np.mean([delay for _, which, delay in later if which == name]) for name in ("clk_e", "clk_o")}
    errors = np.array([abs(delay - steady[name]) for _, name, delay in timed])
    good = errors <= SETTLED
    first = good.size
    while first > 0 and good[first - 1]:
        first -= 1
    if first == good.size:
        raise BenchError("the slicer clocks never settled in a burst")
    return first + 1, float(errors[2 * PREAMBLE:].max())


def turn_on(table, vdd, gate_open):
    """Gate's 50 % to CLK_E falling through VDD/2, the clock's answer to the gate opening on a parked DQS."""
    falls = eye.crossings(table["time"], table["xrx.clk_e"], vdd / 2, "fall")
    falls = falls[falls > gate_open - CONTROL_EDGE]
    if falls.size == 0:
        raise BenchError("CLK_E did not fall when the gate opened")
    return float(falls[0] - gate_open)


def parked_rises(table, vdd, burst):
    """CLK_O rising edges while the gate is open and DQS still parked: the receiver's turn-on pulse."""
    rises = eye.crossings(table["time"], table["xrx.clk_o"], vdd / 2)
    return int(np.count_nonzero((rises > burst.gate_open) & (rises < burst.toggle * UNIT)))


def held_outputs(table, begin, end):
    """The highest of D[7:0] and RX_CLK over [begin, end] (V)."""
    inside = (table["time"] >= begin) & (table["time"] <= end)
    if np.count_nonzero(inside) < 10:
        raise BenchError("no samples over the gap")
    return float(max(table[name][inside].max() for name in ["rx_clk"] + [f"d{index}" for index in range(8)]))


def judge(table, bursts, sent, vdd):
    """The bursts' figures: the first burst finds the place, the second is compared there."""
    first, second = bursts
    found_words = burst_words(table, vdd, first.reset_fall, first.reset_rise)
    place, first_errors = find_place(found_words, sent[first.first:first.first + first.bits])
    held_words = burst_words(table, vdd, second.reset_fall, second.reset_rise)
    bits, errors = held_compare(held_words, sent[second.first:second.first + second.bits], place)
    figures = {"burst_bits": bits, "burst_errors": errors, "burst_first_bits": first.bits,
               "burst_first_errors": first_errors, "burst_group": place // 8 + 1, "burst_bit_offset": place % 8,
               "burst_first_words": found_words.shape[0], "burst_second_words": held_words.shape[0]}
    for index, burst in enumerate(bursts, 1):
        figures[f"burst{index}_turn_on_ps"] = turn_on(table, vdd, burst.gate_open) * 1e12
        figures[f"burst{index}_parked_clk_o_rises"] = parked_rises(table, vdd, burst)
        timed = clock_timing(table, vdd, burst.gate_open, burst.park * UNIT)
        edges, error = settling(timed)
        figures[f"burst{index}_settle_edges"] = edges
        figures[f"burst{index}_data_clock_error_ps"] = error * 1e12
    figures["burst_gap_output_max_mv"] = held_outputs(table, first.gate_close + 100e-12, second.gate_open) * 1e3
    return figures


def second_eye(table, driven, corner, aperture, second):
    """The lane's slicer eyes over the second burst's data bits: the sampling instants whose bit is a data bit."""
    difference = table["xrx.outp"] - table["xrx.outn"]
    begin, end = second.data * UNIT, (second.data + second.bits) * UNIT
    delay = eye.data_delay(table["time"], difference, driven, begin, UNIT)
    instants = {}
    for name in ("clk_e", "clk_o"):
        edges = eye.crossings(table["time"], table[f"xrx.{name}"], corner.vdd / 2) + aperture
        index = np.floor((edges - delay) / UNIT)
        instants[name] = edges[(index >= second.data) & (index < second.data + second.bits)]
    eyes = eye.slicer_eyes(table["time"], difference, driven, instants, delay, UNIT)
    return {"burst_eye_height_mv": min(one.height for one in eyes.values()) * 1e3,
            "burst_eye_width_ui": min(one.width for one in eyes.values()) / UNIT}


# ------------------------------------------------------------------ bench

def measure():
    begin = model.cpu_seconds()
    corner = Corner.from_environment()
    lane.refuse_behavioural(corner)
    code, _ = odt.held_code(corner, corner.folder)
    aperture = slicer.aperture_ps(corner, corner.folder) * 1e-12
    bursts = schedule()
    sent = prbs.prbs7(sum(burst.bits for burst in bursts))
    driven, sources = stimulus(bursts, sent, corner.vdd, corner.vddq)
    (corner.folder / "stimulus.spice").write_text(sources)
    body = [spice.include(corner.netlist), *(spice.include(ROOT / level) for level in spice.LEVELS),
            spice.include(ROOT / "benches/channel.spice"), spice.include(ROOT / "benches/lane_bench.spice"),
             spice.include(ROOT / "benches/lane_burst.sp"),
            spice.include(corner.folder / "stimulus.spice"), model.code_parameters(code),
            f".param wl_lane={lane.WIRE:.4g} wl_path_lane={lane.WIRE:.4g}",
            ".save " + " ".join(f"v({probe})" for probe in PROBES),
            *lane.CHOSEN.lines(stop_time(bursts)),
            ".control", "run", "wrdata burst.txt " + " ".join(f"v({probe})" for probe in PROBES), ".endc"]
    text = "\n".join([f"* munodt read bursts at {corner.name}", spice.include(corner.header), *body, ".end", ""])
    spice.run(corner.folder, "burst", text, minutes=30)
    table = read_burst(corner.folder)
    figures = judge(table, bursts, sent, corner.vdd)
    figures.update(second_eye(table, driven, corner, aperture, bursts[1]))
    figures["burst_code"] = code
    figures["burst_cpu_s"] = model.cpu_seconds() - begin
    return figures


if __name__ == "__main__":
    import sys

    from .bench import report

    sys.exit(report("lane_burst", measure))
