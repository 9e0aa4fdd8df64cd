"""Model of the read path from block simulations at the corner, bit by bit and statistically.

The DQ pin is the superposition of its rising and falling edge responses, mapped through the termination's static
curve. The CTLE follows its degeneration state: with u = DQ - VREF, v the voltage across the degeneration and y the
differential output,

    dv/dt = K(u - v) (V(u) - v) + m du/dt
    dy/dt = Q(u, v) - y / tau + c du/dt

where V is the DC relation of the CTLE and K, m, Q, tau and c are fitted to its own transient on transistors. Every
slicer decision adds its kickback template at the slicer's clock edge, signed by the decision and sized by the level
it decided on. The statistical eye folds that waveform about each sampling instant and adds Gaussian timing jitter
and the CTLE's output noise.

The block runs are plain decks, benches/model_front_*.sp and benches/model_kickback_*.sp; this module writes their
driver and input sources and reads what they write.
"""

import dataclasses
import math

import numpy as np
from scipy.special import ndtr

from . import eye, lane_gate, odt, pattern, prbs, slicer, spice
from .corner import ROOT, BenchError, Corner
from .spice import cpu_seconds

UNIT = 1 / 12e9
EDGE = 20e-12
STEP = 0.25e-12
LEVELS = ["spice/slicer.spice", "spice/driver.spice", "spice/strobe.spice"]
CELLS = ["odt_array", "ctle", "strongarm", "sr_latch", "dqs_amp", "code_cell"]

# front end bench: power-up with the driver low, one rise, one fall, a training pattern
RISE_AT = 2.2e-9
FALL_AT = 4.4e-9
TRAIN_AT = 6.6e-9
TRAIN_BITS = 48
MODEL_FROM = 0.3e-9          # supplies and references have ramped
TAIL_FIT = 0.8e-9            # the last stretch before the next edge, where one exponential is left
DEGREE = 3                   # of Q; higher degrees extrapolate wildly off the training path
RATE_DEGREE = 2              # of K

# kickback bench: the CTLE input at four levels, both slicers clocking
KICK_START = 0.5e-9
KICK_SEGMENT = 0.5e-9
KICK_SETTLE = 0.2e-9
KICK_LEVELS = (0.9, -0.9, 0.45, -0.45)    # of the CTLE's smaller DC output magnitude at the pad levels
KICK_BEFORE = 20e-12                      # a template starts this long before its CLK 50 % crossing
DECISION_FRACTION = 0.8

# statistical eye and long run
RJ_DATA = 1e-12
RJ_STROBE = 1e-12
TARGET_BER = 1e-12
LONG_RUN_BITS = 1_000_000
SEED = 20261220


# ---------------------------------------------------------------- patterns and stimulus

def training_bits(count, seed=0x1FF):
    """PRBS9 (x^9 + x^5 + 1): a pattern the lane never sends, for fitting the CTLE."""
    state, bits = seed, np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | new) & 0x1FF
        bits[index] = new
    return bits


def nrz_edges(bits, start=0.0, first=0):
    """(time, rising) of every change of level, bits starting at start, the level before them being first."""
    bits = np.asarray(bits)
    before = np.r_[first, bits[:-1]]
    index = np.flatnonzero(bits != before)
    return start + index * UNIT, bits[index] == 1


def pwl(edges, high, low=0.0, first=0):
    """PWL points of a driver from level first, one EDGE-long ramp centred on each edge."""
    level = first
    points = [(0.0, high if level else low)]
    for time, rising in edges:
        points += [(time - EDGE / 2, high if level else low), (time + EDGE / 2, high if rising else low)]
        level = int(rising)
    return " ".join(f"{time:.5e} {value:.5f}" for time, value in points)


def front_edges():
    bits = training_bits(TRAIN_BITS)
    times, rising = nrz_edges(bits, TRAIN_AT, first=0)
    return [(RISE_AT, True), (FALL_AT, False)] + list(zip(times, rising))


def code_parameters(code):
    return ".param " + " ".join(f"{key}={level}" for key, level in odt.code_params(code).items())


# ---------------------------------------------------------------- exponential settling

@dataclasses.dataclass(frozen=True)
class Settling:
    """A waveform as sampled, settling after its last sample toward final with one time constant."""
    time: np.ndarray
    value: np.ndarray
    final: float
    tau: float

    @classmethod
    def fit(cls, time, value, final, span=TAIL_FIT, name="waveform"):
        time, value = np.asarray(time, float), np.asarray(value, float)
        late = time >= time[-1] - span
        remaining = value[late] - final
        if np.max(np.abs(remaining)) < 1e-6:
            return cls(time, value, float(final), 1e-9)
        if np.any(remaining * remaining[-1] <= 0):
            raise BenchError(f"{name} crosses its DC level {final:.4g} V in its last {span * 1e9:.2g} ns")
        slope = np.polyfit(time[late] - time[-1], np.log(np.abs(remaining)), 1)[0]
        if not slope < 0:
            raise BenchError(f"{name} moves away from its DC level {final:.4g} V instead of settling")
        return cls(time, value, float(final), float(-1 / slope))

    def __call__(self, at):
        at = np.asarray(at, float)
        inside = np.interp(at, self.time, self.value)
        beyond = self.final + (self.value[-1] - self.final) * np.exp(-(at - self.time[-1]) / self.tau)
        return np.where(at <= self.time[-1], inside, beyond)


# ---------------------------------------------------------------- termination: DQ by superposition

@dataclasses.dataclass(frozen=True)
class Termination:
    """DQ at the pin: the power-up waveform, plus the odd part of the edge responses at each edge, through the
    static curve of the termination (DC sweep of the driver)."""
    start: Settling
    edge: Settling          # odd part (rise - fall) / 2, from 0 to the full swing
    linear: np.ndarray      # straight line between the DC levels, against the driver level
    curve: np.ndarray       # DC level of the pin, against the same

    @classmethod
    def extract(cls, time, pin, low, high, linear, curve, name="DQ"):
        """From one run: power-up with the driver low, a rise at RISE_AT and a fall at FALL_AT."""
        time, pin = np.asarray(time, float), np.asarray(pin, float)
        before = time < RISE_AT - EDGE / 2
        start = Settling.fit(time[before], pin[before], low, name=f"{name} after power-up")
        span = np.arange(0.0, FALL_AT - RISE_AT - EDGE / 2, STEP)
        rise = np.interp(RISE_AT + span, time, pin) - start(RISE_AT + span)
        rise = Settling.fit(span, rise, high - low, name=f"{name} rising edge")
        span = np.arange(0.0, TRAIN_AT - FALL_AT - EDGE / 2, STEP)
        fall = np.interp(FALL_AT + span, time, pin) - start(FALL_AT + span) - rise(FALL_AT - RISE_AT + span)
        fall = Settling.fit(span, fall, low - high, name=f"{name} falling edge")
        odd = (rise(span) - fall(span)) / 2
        if not 0.5 < odd[-1] / (high - low) < 1.5:
            raise BenchError(f"{name}: the edges reach {odd[-1] * 1e3:.1f} mV of a {(high - low) * 1e3:.1f} mV swing")
        return cls(start, Settling.fit(span, odd, high - low, name=f"{name} edge"), np.asarray(linear, float),
                   np.asarray(curve, float))

    def __call__(self, time, edges):
        time = np.asarray(time, float)
        level = self.start(time)
        for at, rising in edges:
            later = time > at - UNIT
            level[later] += (1 if rising else -1) * self.edge(np.maximum(time[later] - at, 0.0))
        bump = np.interp(level, self.linear, self.curve - self.linear, left=0.0, right=0.0)
        return level + bump


# ---------------------------------------------------------------- CTLE: degeneration state and output

def chebyshev(values, degree):
    """T_0..T_degree of values (already in [-1, 1]), as columns."""
    return np.polynomial.chebyshev.chebvander(np.asarray(values, float), degree)


@dataclasses.dataclass(frozen=True)
class Ctle:
    """The degeneration voltage v relaxes toward its DC value V(u) at a rate K that follows the pair's drive u - v,
    and the input's edges reach it through the pair's gate-source capacitance:

        dv/dt = K(u - v) (V(u) - v) + m du/dt
        dy/dt = Q(u, v) - y / tau + c du/dt

    K is a polynomial of degree RATE_DEGREE, Q one of total degree DEGREE, both on inputs scaled to the range they
    were fitted over. Time is in ns inside."""
    u_range: tuple
    v_range: tuple
    w_range: tuple
    y_range: tuple
    dc_input: np.ndarray    # V(u) as a table
    dc_state: np.ndarray
    rate: np.ndarray        # K coefficients, then m
    output: np.ndarray      # Q coefficients, then -1/tau, then c

    @staticmethod
    def terms():
        return [(i, j) for i in range(DEGREE + 1) for j in range(DEGREE + 1 - i)]

    @staticmethod
    def scaled(values, limits):
        low, high = limits
        return np.clip((2 * np.asarray(values, float) - low - high) / (high - low), -1.05, 1.05)

    def basis(self, u, v):
        first, second = chebyshev(self.scaled(u, self.u_range), DEGREE), chebyshev(self.scaled(v, self.v_range), DEGREE)
        return np.stack([first[..., i] * second[..., j] for i, j in self.terms()], axis=-1)

    def equilibrium(self, u):
        return np.interp(u, self.dc_input, self.dc_state)

    @classmethod
    def fit(cls, u, v, y, dc_input, dc_state, step=STEP):
        u, v, y = (np.asarray(values, float) for values in (u, v, y))
        dc_input, dc_state = np.asarray(dc_input, float), np.asarray(dc_state, float)
        if not (u.shape == v.shape == y.shape and u.size > 100):
            raise BenchError("the CTLE fit needs u, v and y of equal length, over 100 points")
        if not (np.all(np.isfinite(u)) and np.all(np.isfinite(v)) and np.all(np.isfinite(y))):
            raise BenchError("the CTLE's training run holds a value that is not finite")
        if dc_input.shape != dc_state.shape or dc_input.size < 2 or np.any(np.diff(dc_input) <= 0):
            raise BenchError("the CTLE's DC relation needs rising inputs and one state for each")
        if np.ptp(u) < 1e-3 or np.ptp(v) < 1e-4:
            raise BenchError("the CTLE's training run hardly moves its input or its degeneration")
        ns = step * 1e9
        model = cls((u.min(), u.max()), (v.min(), v.max()), ((u - v).min(), (u - v).max()), (y.min(), y.max()),
                    dc_input, dc_state, np.zeros(0), np.zeros(0))
        slope = np.gradient(u, ns)
        toward = chebyshev(cls.scaled(u - v, model.w_range), RATE_DEGREE) * (model.equilibrium(u) - v)[:, None]
        rate, *_ = np.linalg.lstsq(np.c_[toward, slope], np.gradient(v, ns), rcond=None)
        output = ridge(np.c_[model.basis(u, v), y, slope], np.gradient(y, ns))
        if not output[-2] < 0:
            raise BenchError(f"the fitted CTLE output does not decay (1/tau = {-output[-2]:.3g} per ns)")
        return cls(model.u_range, model.v_range, model.w_range, model.y_range, dc_input, dc_state, rate, output)

    @property
    def tau(self):
        return -1e-9 / self.output[-2]

    def run(self, u, v0, y0, step=STEP):
        """The output for u on a uniform grid of step, from the state (v0, y0) at its first point."""
        u = np.asarray(u, float)
        ns = step * 1e9
        first = chebyshev(self.scaled(u, self.u_range), DEGREE)
        # per point, the coefficients of T_j(v) in Q
        by_output = np.zeros((u.size, DEGREE + 1))
        for (i, j), q in zip(self.terms(), self.output[:-2]):
            by_output[:, j] += q * first[:, i]
        decay, feed = self.output[-2], self.output[-1]
        change = np.diff(u, append=u[-1])
        target = self.equilibrium(u)
        rate, through = self.rate[:-1], self.rate[-1]
        v_low, v_high = self.v_range
        w_low, w_high = self.w_range
        v, y = float(v0), float(y0)
        result = np.empty(u.size)
        for index in range(u.size):
            result[index] = y
            x = min(max((2 * v - v_low - v_high) / (v_high - v_low), -1.05), 1.05)
            y += ns * (chebyshev_sum(by_output[index], x) + decay * y) + feed * change[index]
            # exact step of the relaxation, so a fast degeneration stays stable
            w = min(max((2 * (u[index] - v) - w_low - w_high) / (w_high - w_low), -1.05), 1.05)
            speed = max(chebyshev_sum(rate, w), 1e-3)
            v = target[index] + (v - target[index]) * math.exp(-speed * ns) + through * change[index]
        return result


def chebyshev_sum(coefficients, x):
    """sum of coefficients[k] T_k(x), for one float x."""
    total, before, now = coefficients[0], 1.0, x
    for coefficient in coefficients[1:]:
        total += coefficient * now
        before, now = now, 2 * x * now - before
    return total


def ridge(regressors, target, strength=1e-6):
    """Least squares with every column scaled to unit rms and a small ridge, so that nearly collinear columns (a
    degeneration that hardly moves, or one that follows the input) get bounded coefficients."""
    scale = np.sqrt(np.mean(regressors ** 2, axis=0))
    scale[scale == 0] = 1.0
    normal = regressors / scale
    matrix = normal.T @ normal / target.size + strength * np.eye(normal.shape[1])
    return np.linalg.solve(matrix, normal.T @ target / target.size) / scale


# ---------------------------------------------------------------- front end bench

@dataclasses.dataclass(frozen=True)
class FrontEnd:
    termination: Termination
    vref: Settling
    ctle: Ctle
    start_state: tuple          # (v, y) at MODEL_FROM
    dc_pin: np.ndarray          # DC sweep of the driver: pin level,
    dc_output: np.ndarray       # and the CTLE output there
    noise: float                # V rms at the CTLE output
    fit_rms: float              # V, the CTLE model on its own training run

    def dq(self, time, bits, start=0.0):
        times, rising = nrz_edges(bits, start)
        return self.termination(time, list(zip(times, rising)))

    def output(self, time, bits, start=0.0):
        """CTLE output without kickback, for bits from start (bit k over [start + k UI, start + (k + 1) UI)) after
        the lane's power-up at t = 0, on a uniform grid."""
        time = np.asarray(time, float)
        if abs(time[0] - MODEL_FROM) > STEP / 2 or np.any(np.abs(np.diff(time) - STEP) > 1e-15):
            raise BenchError("the model runs on a uniform grid of STEP from MODEL_FROM")
        u = self.dq(time, bits, start) - self.vref(time)
        output = self.ctle.run(u, *self.start_state)
        if not np.all(np.isfinite(output)) or np.max(np.abs(output)) > 2 * np.max(np.abs(self.ctle.y_range)):
            raise BenchError("the CTLE model ran away from the range it was fitted over")
        return output


FRONT_COLUMNS = ["dq", "vref", "outp", "outn", "source_in", "source_ref"]


FRONT_LEVELS = ["spice/slicer.spice", "spice/driver.spice"]


def front_run(corner, folder, code, kind, params=None, stimulus=None, constants=None, rtol=1e-12):
    """One run of the front end bench, benches/model_front_KIND.sp at the held code, named as its deck."""
    values = {**odt.code_params(code), **(params or {})}
    return spice.run_deck(corner, folder, f"model_front_{kind}", f"model_front_{kind}", values, stimulus,
                          FRONT_LEVELS, constants, rtol)


def front_levels(corner, folder, code, points=201):
    """DC sweep of the driver from 0 to VDDQ: the pin, VREF and the CTLE output. Both slicers precharge, since an
    evaluating one has no clean DC solution."""
    front_run(corner, folder, code, "dc", constants={"sweep_points": points})
    table = spice.read_table(folder / "model_front_dc.txt", FRONT_COLUMNS)
    if table["time"].size != points:
        raise BenchError(f"the driver sweep gave {table['time'].size} points, not {points}")
    output = table["outp"] - table["outn"]
    if not np.all(np.diff(table["dq"]) > 0):
        raise BenchError("the pin does not rise with the driver level")
    if np.any(np.diff(output) < -1e-4) or not output[-1] > output[0]:
        raise BenchError("the CTLE output falls as the driver level rises")
    # flat stretches of a saturated output get a slope of 1 nV a step, so that the curve can be inverted
    output = np.maximum.accumulate(output) + 1e-9 * np.arange(output.size)
    return table["time"], table["dq"], table["vref"], output, table["source_in"] - table["source_ref"]


def front_noise(corner, folder, code, level):
    """Output noise of the CTLE, differential, 1 MHz to 100 GHz, with the driver at level (benches/
    model_front_noise.sp)."""
    output = front_run(corner, folder, code, "noise", {"dq_level": f"{level:.6f}"})
    noise, = spice.need(spice.measures(output), "onoise_total")
    if not 0 < noise < 0.1:
        raise BenchError(f"the CTLE output noise reads {noise} V rms")
    return noise


def front_transient(corner, folder, code):
    """Power-up, one rise, one fall and the training pattern (benches/model_front_tran.sp), the driver its
    stimulus."""
    front_run(corner, folder, code, "tran", stimulus=f"vdq dq_drive 0 pwl({pwl(front_edges(), corner.vddq)})\n",
              constants={"stop": TRAIN_AT + TRAIN_BITS * UNIT + 0.3e-9}, rtol=1e-9)
    table = spice.read_table(folder / "model_front.txt", FRONT_COLUMNS)
    spice.check_range(table, corner.vdd, "model_front")
    return table


def front_end(corner, folder, code, fit_check=True):
    """The front end's model from its block runs. fit_check: run the CTLE model on its own training run for
    fit_rms (a second pass of the model, 1.2 CPU-s), which the model bench prints and the lane does not."""
    drive, pin, vref_dc, output_dc, state_dc = front_levels(corner, folder, code)
    low, high = pin[0], pin[-1]
    linear = low + drive / drive[-1] * (high - low)
    table = front_transient(corner, folder, code)
    time = table["time"]
    termination = Termination.extract(time, table["dq"], low, high, linear, pin)
    before = time < RISE_AT - EDGE / 2
    vref = Settling.fit(time[before], table["vref"][before], float(np.mean(vref_dc)), name="VREF after power-up")

    grid = np.arange(MODEL_FROM, time[-1], STEP)
    u = np.interp(grid, time, table["dq"] - table["vref"])
    v = np.interp(grid, time, table["source_in"] - table["source_ref"])
    y = np.interp(grid, time, table["outp"] - table["outn"])
    ctle = Ctle.fit(u, v, y, pin - vref_dc, state_dc)
    fit_rms = float(np.sqrt(np.mean((ctle.run(u, v[0], y[0]) - y) ** 2))) if fit_check else float("nan")

    crossing = float(np.interp(0.0, output_dc, drive))
    noise = front_noise(corner, folder, code, crossing)
    return FrontEnd(termination, vref, ctle, (float(v[0]), float(y[0])), pin, output_dc, noise, fit_rms)


# ---------------------------------------------------------------- kickback and strobe bench

@dataclasses.dataclass(frozen=True)
class Kickback:
    """Templates of the CTLE output's change after a slicer's CLK 50 % crossing, over one UI from KICK_BEFORE
    before it: templates[slicer][decision] is (levels, array of one template per level)."""
    offsets: np.ndarray
    templates: dict
    phases: dict            # CLK 50 % crossing of each slicer, modulo the strobe period, from the DQS driver's t = 0

    def template(self, slicer_name, level):
        """The template for a decision on level, interpolated in its magnitude and held beyond the levels
        measured."""
        levels, shapes = self.templates[slicer_name][bool(level > 0)]
        position = np.interp(abs(level), levels, np.arange(levels.size))
        below = min(int(position), levels.size - 2)
        share = position - below
        return shapes[below] * (1 - share) + shapes[below + 1] * share

    def disturbance(self, time, output, clocks, aperture):
        """Sum of the templates at every clock edge, each chosen by the output (without kickback) at that edge's
        sampling instant: its sign is the decision, its size the level."""
        time = np.asarray(time, float)
        result = np.zeros_like(time)
        for slicer_name, edges in clocks.items():
            edges = np.asarray(edges, float)
            levels = np.interp(edges + aperture, time, output)
            firsts = np.searchsorted(time, edges + self.offsets[0])
            lasts = np.searchsorted(time, edges + self.offsets[-1], side="right")
            for edge, level, first, last in zip(edges, levels, firsts, lasts):
                if last > first:
                    result[first:last] += np.interp(time[first:last] - edge, self.offsets,
                                                    self.template(slicer_name, level))
        return result


def strobe_stimulus(count, vddq):
    """The lane's DQS pair: edge-aligned, DQS_T high in even bits from t = 0."""
    strobe = (np.arange(count) % 2 == 0).astype(int)
    times, rising = nrz_edges(strobe[1:], UNIT, first=strobe[0])
    true = pwl(zip(times, rising), vddq, first=strobe[0])
    complement = pwl(zip(times, ~rising), vddq, first=1 - strobe[0])
    return f"vdqs_t dqs_t_drive 0 pwl({true})\nvdqs_c dqs_c_drive 0 pwl({complement})"


def kickback_levels(front):
    """CTLE input levels for the kickback segments, from the front end's DC curve at the pad levels. A CTLE whose DC
    output keeps one sign over the pad levels (a large offset) gets all four levels on that side."""
    output, pin = front.dc_output, front.dc_pin
    top = min(output[-1], -output[0])
    if top > 0:
        targets = [fraction * top for fraction in KICK_LEVELS]
    else:
        side = output[-1] if abs(output[-1]) > abs(output[0]) else output[0]
        if abs(side) < 1e-3:
            raise BenchError("the CTLE's DC output stays within 1 mV of zero over the pad levels")
        targets = [abs(fraction) * side for fraction in (0.9, 0.7, 0.45, 0.25)]
    return targets, [float(np.interp(target, output, pin)) for target in targets]


def kickback_input(inputs):
    """The CTLE input source of both kickback runs: a level a segment, 25 ps changes between them."""
    points = [(0.0, inputs[0])]
    for index in range(1, len(inputs)):
        change = KICK_START + index * KICK_SEGMENT
        points += [(change - 12.5e-12, inputs[index - 1]), (change + 12.5e-12, inputs[index])]
    return "vin in_drive 0 pwl(" + " ".join(f"{time:.5e} {level:.5f}" for time, level in points) + ")\n"


def kickback_bench(corner, folder, code, front, aperture):
    """The clocked run (benches/model_kickback_clocked.sp) and the run at rest (benches/model_kickback_rest.sp),
    each named as its deck: the input levels the stimulus of both, the DQS pair the clocked run's too."""
    _, inputs = kickback_levels(front)
    stop = KICK_START + len(inputs) * KICK_SEGMENT
    strobe = strobe_stimulus(int(np.ceil(stop / UNIT)) + 2, corner.vddq) + "\n"
    code_values = odt.code_params(code)
    tables = {}
    for clocked, deck, data in ((True, "model_kickback_clocked", "model_kickback"),
                                (False, "model_kickback_rest", "model_kickback_rest")):
        stimulus = (strobe if clocked else "") + kickback_input(inputs)
        spice.run_deck(corner, folder, deck, deck, code_values if clocked else None, stimulus, LEVELS,
                       {"stop": stop}, rtol=1e-9)
        tables[clocked] = spice.read_table(folder / f"{data}.txt", ["outp", "outn", "clk_e", "clk_o", "qe", "qo"])
        spice.check_range(tables[clocked], corner.vdd, data)
    return kickback_templates(tables[True], tables[False], corner.vdd, aperture, len(inputs))


def kickback_templates(clocked, rest, vdd, aperture, segments):
    """Templates from the clocked run less the run at rest, in the settled end of each input segment."""
    time = clocked["time"]
    output = clocked["outp"] - clocked["outn"]
    quiet = np.interp(time, rest["time"], rest["outp"] - rest["outn"])
    change = output - quiet
    offsets = np.arange(-KICK_BEFORE, UNIT - KICK_BEFORE, STEP)
    found = {"e": {True: [], False: []}, "o": {True: [], False: []}}
    phases = {}
    for slicer_name in ("e", "o"):
        edges = eye.crossings(time, clocked[f"clk_{slicer_name}"], vdd / 2, "rise", f"clk_{slicer_name}")
        settled = edges[edges > KICK_START]
        if settled.size < 4:
            raise BenchError(f"the {slicer_name} slicer clock rose {settled.size} times after {KICK_START * 1e9:g} ns")
        period = 2 * UNIT
        phases[slicer_name] = float(np.angle(np.mean(np.exp(2j * np.pi * settled / period))) / (2 * np.pi) % 1 * period)
        for segment in range(segments):
            begin = KICK_START + segment * KICK_SEGMENT + KICK_SETTLE
            end = KICK_START + (segment + 1) * KICK_SEGMENT + offsets[0]
            chosen = edges[(edges > begin) & (edges + offsets[-1] < end)]
            if chosen.size == 0:
                raise BenchError(f"kickback segment {segment} holds no whole {slicer_name} window")
            levels = np.interp(chosen + aperture, time, quiet)
            decided = np.interp(chosen + 0.8 * UNIT, time, clocked[f"q{slicer_name}"]) > DECISION_FRACTION * vdd
            wrong = decided != (levels > 0)
            if wrong.any():
                raise BenchError(f"the {slicer_name} slicer decided against a {levels[wrong][0] * 1e3:.1f} mV input")
            shape = np.mean([np.interp(edge + offsets, time, change) for edge in chosen], axis=0)
            found[slicer_name][bool(levels[0] > 0)].append((float(np.mean(np.abs(levels))), shape))
    templates = {}
    for slicer_name, by_sign in found.items():
        templates[slicer_name] = {}
        for sign, entries in by_sign.items():
            entries.sort(key=lambda entry: entry[0])
            levels = np.array([level for level, _ in entries])
            if levels.size and (levels.size < 2 or np.any(np.diff(levels) <= 0)):
                raise BenchError(f"the {slicer_name} slicer's kickback was not measured at two distinct levels")
            if levels.size:
                templates[slicer_name][sign] = (levels, np.array([shape for _, shape in entries]))
        # decisions of one sign only: the other sign's kickback is taken as its mirror
        for sign in (True, False):
            if sign not in templates[slicer_name]:
                levels, shapes = templates[slicer_name][not sign]
                templates[slicer_name][sign] = (levels, -shapes)
    return Kickback(offsets, templates, phases)


# ---------------------------------------------------------------- waveform and eyes

def model_grid(stop):
    return np.arange(MODEL_FROM, stop, STEP)


def clock_edges(phases, stop, start=MODEL_FROM):
    """Every CLK 50 % crossing of each slicer from start to stop, from their phases in the strobe period."""
    period = 2 * UNIT
    return {name: phase + period * np.arange(math.ceil((start - phase) / period), math.floor((stop - phase) / period) + 1)
            for name, phase in phases.items()}


def waveform(front, kickback, time, bits, clocks, aperture, start=0.0):
    """Model slicer input (CTLE output) and the same without kickback; bit k over [start + k UI, start + (k + 1) UI)."""
    quiet = front.output(time, bits, start)
    return quiet + kickback.disturbance(time, quiet, clocks, aperture), quiet


def compared(instants, stop, start=None):
    start = pattern.FIRST_WORD if start is None else start
    instants = np.asarray(instants, float)
    return instants[(instants > start) & (instants < stop - 2 * UNIT)]


def kickback_dip(one, spacing=5e-12):
    """How far the smallest signed slicer input over the compared bits at the sampling instant lies below the mean
    of the same at spacing either side (V, differential)."""
    worst = one.traces.min(axis=0)
    at = lambda offset: float(np.interp(offset, one.offsets, worst))
    return (at(-spacing) + at(spacing)) / 2 - at(0.0)


# ---------------------------------------------------------------- statistical eye

def q_function(x):
    return ndtr(-np.asarray(x, float))


def ber_curve(offsets, traces, noise, jitter, threshold=0.0, signs=None):
    """BER against sampling phase: every signed trace with Gaussian noise of noise V rms, then Gaussian timing
    jitter of jitter s rms, averaged over the traces. offsets must be a uniform grid. threshold is the slicer's
    decision threshold in V at its input (an input-referred offset); a trace of bit sign s then keeps the margin
    trace - s * threshold, so signs (one +1 or -1 a trace) are needed with a threshold other than 0."""
    offsets, traces = np.asarray(offsets, float), np.atleast_2d(np.asarray(traces, float))
    if traces.shape[1] != offsets.size or offsets.size < 3:
        raise BenchError("each trace needs one value per offset, three offsets or more")
    if threshold != 0.0:
        if signs is None or np.shape(signs) != (traces.shape[0],) or not np.all(np.abs(signs) == 1):
            raise BenchError("a decision threshold other than 0 needs the sign (+1 or -1) of every trace")
        traces = traces - np.asarray(signs, float)[:, None] * threshold
    step = offsets[1] - offsets[0]
    if not step > 0 or np.any(np.abs(np.diff(offsets) - step) > 1e-6 * step):
        raise BenchError("the offsets must be a uniform rising grid")
    if not (noise > 0 and jitter >= 0 and np.all(np.isfinite(traces))):
        raise BenchError("the noise must be positive, the jitter not negative and the traces finite")
    error = q_function(traces / noise).mean(axis=0)
    if jitter == 0:
        return error
    # weights of each grid bin under the jitter density, so the tails are integrated, not sampled
    reach = int(np.ceil(10 * jitter / step))
    edges = (np.arange(-reach, reach + 2) - 0.5) * step
    weights = np.diff(ndtr(edges / jitter))
    padded = np.r_[np.full(reach, error[0]), error, np.full(reach, error[-1])]
    return np.convolve(padded, weights[::-1], mode="valid")[:offsets.size]


def crossing(offsets, log_ber, level, first, second):
    """Where log_ber crosses level between grid points first and second (adjacent), by linear interpolation."""
    a, b = log_ber[first], log_ber[second]
    if (a - level) * (b - level) > 0:
        raise BenchError("no crossing of the BER level between these points")
    if a == b:
        return float(offsets[first])
    return float(offsets[first] + (offsets[second] - offsets[first]) * (level - a) / (b - a))


def opening(offsets, ber, target=TARGET_BER):
    """(left, right) phases of the span around the lowest BER in which BER <= target; None if none reaches it."""
    offsets, ber = np.asarray(offsets, float), np.asarray(ber, float)
    best = int(np.argmin(ber))
    if ber[best] > target:
        return None
    level = math.log10(target)
    log_ber = np.log10(np.maximum(ber, 1e-300))
    left = best
    while left > 0 and ber[left - 1] <= target:
        left -= 1
    right = best
    while right < ber.size - 1 and ber[right + 1] <= target:
        right += 1
    if left == 0 or right == ber.size - 1:
        raise BenchError("the BER stays below the target to the end of the fold: no eye edge was seen")
    return crossing(offsets, log_ber, level, left - 1, left), crossing(offsets, log_ber, level, right, right + 1)


def open_width(offsets, ber, target=TARGET_BER):
    span = opening(offsets, ber, target)
    return 0.0 if span is None else span[1] - span[0]


def long_run(offsets, traces, noise, rj_data, rj_strobe, bits, seed=SEED):
    """Errors over bits decisions, each on one of the traces in turn, at a sampling phase moved by the strobe's
    jitter less the data's, plus the noise."""
    offsets, traces = np.asarray(offsets, float), np.atleast_2d(np.asarray(traces, float))
    generator = np.random.default_rng(seed)
    step = offsets[1] - offsets[0]
    errors = 0
    for begin in range(0, bits, 250_000):
        count = min(250_000, bits - begin)
        which = (begin + np.arange(count)) % traces.shape[0]
        phase = generator.normal(0.0, rj_strobe, count) - generator.normal(0.0, rj_data, count)
        position = np.clip((phase - offsets[0]) / step, 0, offsets.size - 1.000001)
        below = position.astype(int)
        share = position - below
        value = traces[which, below] * (1 - share) + traces[which, below + 1] * share
        value += generator.normal(0.0, noise, count)
        errors += int(np.count_nonzero(value <= 0))
    return errors


def bathtub_plot(path, curves, openings, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for (name, (offsets, ber)), color in zip(curves.items(), ("tab:blue", "tab:orange")):
        axes.plot(offsets / UNIT, np.log10(np.maximum(ber, 1e-30)), color=color, label=f"slicer {name}")
        span = openings[name]
        if span is not None:
            for edge in span:
                axes.axvline(edge / UNIT, color=color, linewidth=0.6, linestyle=":")
            axes.annotate(f"{(span[1] - span[0]) / UNIT:.3f} UI", ((span[0] + span[1]) / 2 / UNIT, -12),
                          xytext=(0, 6 if name == "e" else -14), textcoords="offset points", ha="center", color=color)
    axes.axhline(math.log10(TARGET_BER), color="k", linewidth=0.8)
    axes.set_xlim(-0.6, 0.6)
    axes.set_ylim(-30, 0)
    axes.set_xlabel("sampling phase from the sampling instant (UI)")
    axes.set_ylabel("log10 BER")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ---------------------------------------------------------------- benches

def refuse_behavioural(corner):
    """Every block of the model's benches on transistors."""
    text = corner.netlist.read_text()
    if missing := [name for name in CELLS if f".subckt {name} " not in text.lower()]:
        raise BenchError(f"the bench's netlist holds no {', '.join(missing)}: list it among the bench's cells")
    levels = "\n".join((ROOT / level).read_text() for level in LEVELS)
    if found := spice.foreign_elements(text + "\n" + levels):
        raise BenchError(f"the blocks hold {len(found)} element(s) that are not transistors, R or C: {found[0]}")


def blocks(corner, folder, code, aperture):
    """Front end and kickback at the held code, as the lane needs them."""
    refuse_behavioural(corner)
    front = front_end(corner, folder, code, fit_check=False)
    return front, kickback_bench(corner, folder, code, front, aperture)


def lane_stop():
    return pattern.stop_time()


def measure():
    corner = Corner.from_environment()
    folder = corner.folder
    begin = cpu_seconds()
    refuse_behavioural(corner)
    # both loops from reset on the replica curves (the pull-up's and the pull-down's, on transistors) in Icarus, as
    # the odt bench runs them. cal_time_ns: reset to the load of E, which the sequencer loads with F, so it is also
    # drive_cal_time_ns, reset to both held words
    calibration = odt.calibrate(corner, folder)
    code = calibration["pullup"]
    # the read gate's training, the RTL in Icarus on the read path's timing at the corner: the gate stream's delay
    # and the DQS receiver's from the lane's short gate run at the held code (about a CPU-minute)
    rises, latency, delay, strobe = lane_gate.gate_run(corner, folder, code, wl_path=0.15e-15)
    training, _ = lane_gate.trained_gate(rises, latency, delay, strobe, folder / "gate_training")
    aperture = slicer.aperture_ps(corner, folder) * 1e-12
    front = front_end(corner, folder, code)
    kickback = kickback_bench(corner, folder, code, front, aperture)

    # the lane's pattern and timing, sampled at the strobe bench's clock phases
    stop = lane_stop()
    sent = prbs.prbs7(int(np.ceil(stop / UNIT)) + 2)
    time = model_grid(stop)
    clocks = clock_edges(kickback.phases, stop)
    difference, quiet = waveform(front, kickback, time, sent, clocks, aperture)
    delay = eye.data_delay(time, difference, sent, pattern.FIRST_WORD - 1e-9, UNIT)
    instants = {name: compared(edges + aperture, stop) for name, edges in clocks.items()}
    eyes = eye.slicer_eyes(time, difference, sent, instants, delay, UNIT)

    # statistical eye and long run over the compared bits, both slicers
    jitter = math.hypot(RJ_DATA, RJ_STROBE)
    curves, openings, traces = {}, {}, []
    for name, one in eyes.items():
        ber = ber_curve(one.offsets, one.traces, front.noise, jitter)
        curves[name] = (one.offsets, ber)
        openings[name] = opening(one.offsets, ber)
        traces.append(one.traces)
    offsets = eyes["e"].offsets
    errors = long_run(offsets, np.vstack(traces), front.noise, RJ_DATA, RJ_STROBE, LONG_RUN_BITS)
    widths = {name: 0.0 if span is None else span[1] - span[0] for name, span in openings.items()}
    bathtub_plot(folder / "bathtub.png", curves, openings,
                 f"Model at {corner.name}: {1e3 * front.noise:.2f} mV rms noise, {RJ_DATA * 1e12:g} ps rms RJ on data "
                 f"and on strobe")

    figures = {
        "h_open_1e12_ui": min(widths.values()) / UNIT,
        "cal_time_ns": float(calibration["time_ns"]),
        "drive_cal_time_ns": float(calibration["time_ns"]),
        "gate_train_time_ns": float(training.time_ns),
        "gate_position_ui": training.gate,
        "gate_passing_first_ui": training.first,
        "gate_passing_last_ui": training.last,
        "eye_height_mv": min(one.height for one in eyes.values()) * 1e3,
        "eye_width_ui": min(one.width for one in eyes.values()) / UNIT,
        "kickback_dip_mv": max(kickback_dip(one) for one in eyes.values()) * 1e3,
        "ctle_noise_mv_rms": front.noise * 1e3,
        "rj_data_ps": RJ_DATA * 1e12,
        "rj_strobe_ps": RJ_STROBE * 1e12,
        "long_run_bits": LONG_RUN_BITS,
        "long_run_errors": errors,
        "model_code": code,
        "model_drive_code": calibration["pulldown"],
        "aperture_ps": aperture * 1e12,
        "clock_e_phase_ps": kickback.phases["e"] * 1e12,
        "clock_o_phase_ps": kickback.phases["o"] * 1e12,
        "ctle_fit_rms_mv": front.fit_rms * 1e3,
    }
    # a closed eye has no centre
    if all(one.width > 0 for one in eyes.values()):
        figures["sample_offset_ps"] = max(one.sample_offset for one in eyes.values()) * 1e12
    figures["model_cpu_s"] = cpu_seconds() - begin
    return figures
