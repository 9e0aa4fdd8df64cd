"""Model of the write path: the DRAM pad's waveform from two step responses, bit by bit and statistically.

One pin's write gate and driver at the held words E and F, on the IP's pad, the stripline and the bench DRAM's
pad (200 fF, 50 ohm to VDDQ), run at the corner (benches/write_step.sp): the gate's data input falls once and
rises once. With e_k the times at which the IP pad crosses its middle level (halfway between its high and its DC
low) and the pin parked high before the first of them,

    v(t) = V_high + sum_k s_k(t - e_k),    s_k = f on a falling edge, r on a rising one

where f is the DRAM pad's change after a falling crossing at t = 0, settling to V_low - V_high (the DC level of
the same pin held low), and r the change after a rising one, settling back to V_high - V_low. They are kept as

    r = o + e,  f = -o + e

with o, half their difference, carried on past the run by one exponential toward V_high - V_low, and e, half
their sum (the two edges' own difference), tapered to zero by EVEN_SPAN: the line's tails of nanoseconds are then
the same for both edges and cancel over a pattern as a linear line's do, where two responses fitted apart would
leave each pair of edges a residue that a long pattern sums. The edges are timed at the IP pad, so the
serializer's and pre-drivers' timing is the lane's own and the model is the driver's edge and the channel. What
superposition leaves out is the driver's dependence on the pad's level at the edge.

Statistical part: the bit-by-bit eye, folded about the DRAM's DQS crossings, with Gaussian timing jitter of
RJ_DATA on the data and RJ_STROBE on the strobe, and the DRAM sampler's input-referred noise SAMPLER_NOISE
(assumed: no DRAM receiver is modelled), gives the BER against sampling phase and a long run of LONG_RUN_BITS.
"""

import dataclasses

import numpy as np

from . import eye, model, spice
from .lane import resampled
from .corner import BenchError
from .model import Settling

STEP = 0.25e-12
LEVELS = ("spice/driver.spice",)

# the step bench's constants as its deck's defaults hold them
T_FALL = 0.2e-9
T_RISE = 2.2e-9
T_STOP = 4.2e-9
T_EDGE = 20e-12
STEP_DECK = {"t_fall": T_FALL, "t_rise": T_RISE, "t_stop": T_STOP, "t_edge": T_EDGE}
COLUMNS = ["dram", "pad_ip", "up", "dn"]
LEVEL_WINDOW = 100e-12        # the settled level: the mean over this window before an edge
SETTLED_VOLTS = 2e-3          # and its spread within it
TAIL_FIT = 1.0e-9             # the last stretch of each response, where one exponential is left
EVEN_SPAN = 0.6e-9            # the edges' own difference, past which the line's tails are the same for both

# statistical part
MAIN_SHARE = 0.75            # DQ's main slice: three of the pin's four
RJ_DATA = model.RJ_DATA
RJ_STROBE = model.RJ_STROBE
SAMPLER_NOISE = 5e-3          # V rms at the DRAM sampler's input, assumed
TARGET_BER = model.TARGET_BER
LONG_RUN_BITS = 1_000_000
SEED = model.SEED


@dataclasses.dataclass(frozen=True)
class Steps:
    high: float               # V, the DRAM pad's settled levels
    low: float
    middle: float             # V, the IP pad's middle level, whose crossings time the edges
    odd: Settling             # half the difference of the rising and falling step responses
    even: np.ndarray          # half their sum on the grid of STEP from 0, tapered to 0 by EVEN_SPAN
    # V, the DRAM pad's DC levels with the main slice up and the post slice down, and the other way round; None
    # leaves the opposed states at their linear shares of the swing
    opposed: tuple = None

    def fall(self, time):
        """Change of the DRAM pad after the IP pad falls through middle at t = 0."""
        return -self.odd(time) + np.interp(time, np.arange(self.even.size) * STEP, self.even, right=0.0)

    def rise(self, time):
        return self.odd(time) + np.interp(time, np.arange(self.even.size) * STEP, self.even, right=0.0)

    @classmethod
    def extract(cls, time, pad, ip, low, ip_low, t_fall=T_FALL, t_rise=T_RISE, name="the DRAM pad"):
        """From one run: the pin high until t_fall, low from then until t_rise, then high. pad and ip: the DRAM's
        and the IP's pads; low and ip_low: their DC levels with the pin held low, which the falling step settles
        to past the run."""
        time, pad, ip = (np.asarray(values, float) for values in (time, pad, ip))
        if not (time.ndim == 1 and time.shape == pad.shape == ip.shape and time.size > 10):
            raise BenchError("the step run needs time, DRAM pad and IP pad columns of equal length")
        if not all(np.all(np.isfinite(values)) for values in (pad, ip, low, ip_low)) or np.any(np.diff(time) <= 0):
            raise BenchError("the step run holds a value that is not finite, or a time that does not rise")
        middle = (settled(time, ip, t_fall, "the IP pad, high") + ip_low) / 2
        falls = eye.crossings(time, ip, middle, "fall", "the IP pad")
        rises = eye.crossings(time, ip, middle, "rise", "the IP pad")
        falls, rises = falls[falls > t_fall], rises[rises > t_rise]
        if not (falls.size and rises.size and falls[0] < t_rise < rises[0]):
            raise BenchError("the IP pad does not fall after t_fall and rise after t_rise")
        fall_at, rise_at = falls[0], rises[0]
        high = settled(time, pad, fall_at, f"{name}, high")
        if not high - low > 0.05:
            raise BenchError(f"{name} swings {(high - low) * 1e3:.1f} mV from high to the held-low level")
        span = np.arange(0.0, rise_at - fall_at, STEP)
        fall = Settling.fit(span, np.interp(fall_at + span, time, pad) - high, low - high, TAIL_FIT,
                            f"{name} after the falling step")
        span = np.arange(0.0, min(time[-1] - rise_at, rise_at - fall_at), STEP)
        rise = np.interp(rise_at + span, time, pad) - high - fall(rise_at - fall_at + span)
        odd = Settling.fit(span, (rise - fall(span)) / 2, high - low, TAIL_FIT, f"{name}'s odd step")
        return cls(high, float(low), float(middle), odd, (rise + fall(span)) / 2 * taper(span))

    def __call__(self, time, edges):
        """The DRAM pad on time for the edges ((time, rising) in time order, falling first, then alternating), the
        pin parked high before the first."""
        time = np.asarray(time, float)
        edges = list(edges)
        if not edges:
            raise BenchError("no edges to superpose")
        at = np.array([when for when, _ in edges], float)
        rising = np.array([bool(up) for _, up in edges])
        if not np.all(np.isfinite(at)) or np.any(np.diff(at) <= 0):
            raise BenchError("the edges' times must be finite and rise strictly")
        if rising[0] or np.any(rising[1:] == rising[:-1]):
            raise BenchError("the edges must alternate, falling first (the pin is parked high)")
        level = np.full(time.size, self.high)
        for when, up in zip(at, rising):
            later = time > when
            level[later] += (self.rise if up else self.fall)(time[later] - when)
        return level

    def with_post(self, time, edges, unit, main=MAIN_SHARE, post_falls=None):
        """The DRAM pad with the pin split into a main slice on the bit and a post slice on the bit before it,
        inverted: each slice's share of the pin's conductance (main and 1 - main) times the whole pin's response to
        that slice's own pattern. The post slice parks high with the main one, so its edges are the main's from the
        second on, one UI later and the other way round. post_falls, if given, is where the post slice fell while
        the main one stayed high (a burst's preamble after the park): its edges are then that fall and the main's
        from the first on. Where the slices oppose each other, the arrays' resistance at the pad's level moves the
        DC level off its linear share; with opposed levels known, that difference is added as a source step
        through the line's normalised step response at each change of state."""
        edges = list(edges)
        if not 0 < main <= 1:
            raise BenchError(f"the main slice's share {main} is not in (0, 1]")
        time = np.asarray(time, float)
        level = main * self(time, edges)
        if post_falls is None:
            post = [(when + unit, not up) for when, up in edges[1:]]
        elif not (np.isfinite(post_falls) and edges and post_falls < edges[0][0]):
            raise BenchError(f"the post slice's fall at {post_falls} s must come before the main slice's first edge")
        else:
            post = [(float(post_falls), False)] + [(when + unit, not up) for when, up in edges]
        level = level + (1 - main) * (self(time, post) if post else np.full(time.shape, self.high))
        if self.opposed is None or not post:
            return level
        swing = self.high - self.low
        offset = {(True, False): self.opposed[0] - (self.low + main * swing),
                  (False, True): self.opposed[1] - (self.low + (1 - main) * swing)}
        changes = sorted([(when, "main", up) for when, up in edges] + [(when, "post", up) for when, up in post])
        state, before = {"main": True, "post": True}, 0.0
        for when, slice_, up in changes:
            state[slice_] = up
            now = offset.get((state["main"], state["post"]), 0.0)
            if now != before:
                later = time > when
                level[later] += (now - before) * -self.fall(time[later] - when) / swing
                before = now
        return level

    def edges(self, time, ip, start):
        """(time, rising) of the IP pad's crossings of middle, from its first falling one after start on."""
        found = eye.crossings(time, ip, self.middle, "both", "the IP pad")
        found = found[found > start]
        rising = np.interp(found, time, np.gradient(np.asarray(ip, float), time)) > 0
        if not np.any(~rising):
            raise BenchError("the IP pad never falls through its middle level")
        first = int(np.flatnonzero(~rising)[0])
        return list(zip(found[first:], rising[first:]))


def taper(span):
    """1 to EVEN_SPAN / 2, then a raised cosine to 0 at EVEN_SPAN."""
    half = EVEN_SPAN / 2
    return np.where(span < half, 1.0, np.where(span < EVEN_SPAN, 0.5 + 0.5 * np.cos(np.pi * (span - half) / half), 0.0))


def settled(time, values, before, name):
    inside = (time >= before - LEVEL_WINDOW) & (time < before)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"{name}: no samples in the {LEVEL_WINDOW * 1e12:.0f} ps before {before * 1e12:.0f} ps")
    if np.ptp(values[inside]) > SETTLED_VOLTS:
        raise BenchError(f"{name} moves {np.ptp(values[inside]) * 1e3:.1f} mV in the "
                         f"{LEVEL_WINDOW * 1e12:.0f} ps before an edge: not settled")
    return float(np.mean(values[inside]))


def step_run(corner, folder, code, pull_down):
    """The step bench at the corner and the held words: Steps."""
    params = {**spice.word_params("e", code), **spice.word_params("f", pull_down)}
    output = spice.run_deck(corner, folder, "write_step", "write_step", params, levels=LEVELS, constants=STEP_DECK)
    low, ip_low, main_up, main_down = spice.need(spice.measures(output), "dram_low", "pad_ip_low", "dram_main_up",
                                                 "dram_main_down")
    table = resampled(folder / "write_step.txt", COLUMNS)
    spice.check_range({**table, "dram_low": np.array([low]), "pad_ip_low": np.array([ip_low]),
                       "dram_main_up": np.array([main_up]), "dram_main_down": np.array([main_down])}, corner.vdd,
                      "write_step")
    steps = Steps.extract(table["time"], table["dram"], table["pad_ip"], low, ip_low)
    if not steps.low < main_down < main_up < steps.high:
        raise BenchError(f"the opposed slices' levels {main_down:.4f} and {main_up:.4f} V do not lie in order between "
                         f"the pin's low {steps.low:.4f} and high {steps.high:.4f} V")
    return dataclasses.replace(steps, opposed=(float(main_up), float(main_down)))


def statistics(offsets, traces, noise=SAMPLER_NOISE, rj_data=RJ_DATA, rj_strobe=RJ_STROBE, bits=LONG_RUN_BITS):
    """The long run's errors over bits, and the span of sampling phase (s) in which the BER is at most
    TARGET_BER (0 if it is nowhere), of signed traces about the sampling instants."""
    ber = model.ber_curve(offsets, traces, noise, float(np.hypot(rj_data, rj_strobe)))
    errors = model.long_run(offsets, traces, noise, rj_data, rj_strobe, bits, SEED)
    return errors, model.open_width(offsets, ber, TARGET_BER), ber
