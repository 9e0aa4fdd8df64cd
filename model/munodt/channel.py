"""Bench channel: the stripline's loss at 6 GHz, and its pulse response against the inverse FFT of its S21."""

import numpy as np

from . import spice
from .corner import ROOT, BenchError, run_folder

LINE = ROOT / "benches" / "channel.spice"

UNIT_INTERVAL = 83.333e-12
EDGE = 20e-12
START = 50e-12
NYQUIST = 6e9

# FFT period and step; the .ac grid is the FFT's own, so S21 needs no interpolation there
SPAN = 8e-9
STEP = 0.25e-12
TOP = 100e9

# transient step bound, as ASAP7 transistor runs need
MAX_STEP = 1e-12

# the pulse peak, where the two responses are compared
PEAK_FRACTION = 0.1

TERMINATION = 50.0


def vector(name, values):
    """values as a finite 1-D float or complex array of at least two points."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is not an array of numbers") from None
    if array.dtype.kind not in "iufc":
        raise BenchError(f"{name} is not an array of numbers")
    if array.ndim != 1 or array.size < 2:
        raise BenchError(f"{name} must be 1-D with two points or more, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise BenchError(f"{name} holds a value that is not finite")
    return array


def frequency_grid(frequency, transfer):
    frequency = vector("frequency", frequency).astype(float)
    transfer = vector("S21", transfer).astype(complex)
    if frequency.size != transfer.size:
        raise BenchError(f"{frequency.size} frequencies but {transfer.size} values of S21")
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the frequencies must be non-negative and rise strictly")
    return frequency, transfer


def insertion_loss_db(frequency, s21, at):
    """-20 log10 |S21| at the frequency at, interpolated in dB."""
    frequency, s21 = frequency_grid(frequency, s21)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz is outside the S21 data, {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(s21)
    if np.any(magnitude == 0):
        raise BenchError("S21 is zero at some frequency")
    return float(np.interp(at, frequency, -20 * np.log10(magnitude)))


def trapezoid(time, start, width, edge):
    """A unit pulse with linear edges, width measured at half height."""
    time = vector("time", time).astype(float)
    if width <= edge or edge <= 0:
        raise BenchError(f"a pulse of {width:g} s needs edges shorter than itself, not {edge:g} s")
    corners = [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
    return np.interp(time, corners, [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def response_by_fft(frequency, transfer, step, stimulus):
    """stimulus (sampled every step from t = 0) through transfer, by FFT.

    Magnitude and unwrapped phase are interpolated onto the FFT grid; transfer is taken as zero above its
    last frequency. Below a first frequency above zero, the magnitude is held and the phase goes to the
    multiple of pi nearest its straight-line extrapolation. The response is periodic in the span, so the
    span must hold the delay and the tail."""
    frequency, transfer = frequency_grid(frequency, transfer)
    stimulus = vector("stimulus", stimulus).astype(float)
    if not step > 0:
        raise BenchError(f"the time step must be positive, not {step!r}")
    magnitude, phase = np.abs(transfer), np.unwrap(np.angle(transfer))
    if frequency[0] > 0:
        slope = (phase[1] - phase[0]) / (frequency[1] - frequency[0])
        at_zero = np.pi * np.round((phase[0] - slope * frequency[0]) / np.pi)
        frequency, magnitude, phase = np.r_[0.0, frequency], np.r_[magnitude[0], magnitude], np.r_[at_zero, phase]

    grid = np.fft.rfftfreq(stimulus.size, step)
    inside = grid <= frequency[-1]
    spectrum = np.zeros(grid.size, complex)
    spectrum[inside] = np.interp(grid[inside], frequency, magnitude) * np.exp(1j * np.interp(grid[inside], frequency, phase))
    return np.fft.irfft(np.fft.rfft(stimulus) * spectrum, stimulus.size)


def pulse_error_pct(reference, response, fraction=PEAK_FRACTION):
    """Worst |response - reference| where reference exceeds fraction of its peak, in % of that peak."""
    reference = vector("reference pulse", reference).astype(float)
    response = vector("compared pulse", response).astype(float)
    if reference.size != response.size:
        raise BenchError(f"the pulses have {reference.size} and {response.size} samples")
    peak = reference.max()
    if not peak > 0:
        raise BenchError("the reference pulse has no positive peak")
    region = reference > fraction * peak
    return float(100 * np.abs(response - reference)[region].max() / peak)


def table(path, columns):
    try:
        return spice.read_table(path, columns)
    except ValueError as error:
        raise BenchError(f"{path} is unreadable: {error}") from None


def loss_plot(path, frequency, s21, at, loss):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = frequency <= 30e9
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency[shown] / 1e9, -20 * np.log10(np.abs(s21[shown])), color="tab:blue")
    axes.plot([at / 1e9], [loss], "o", color="tab:red")
    axes.annotate(f"{loss:.2f} dB at {at / 1e9:g} GHz", (at / 1e9, loss), xytext=(10, -4), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("Stripline between 50 ohm terminations, pads excluded")
    axes.set_xlim(0, 30)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def measure():
    folder = run_folder()
    if not LINE.is_file():
        raise BenchError(f"{LINE} does not exist")
    samples = int(round(SPAN / STEP))
    points = int(round(TOP * SPAN)) + 1

    # S21 from DC on the FFT grid
    spice.run_deck(None, folder, "channel_ac", "channel_s21",
                   constants={"points": points, "top": TOP, "termination": TERMINATION})
    ac = table(folder / "s21.txt", ["real", "imaginary"])
    frequency = ac["time"]
    s21 = 2 * (ac["real"] + 1j * ac["imaginary"])
    if frequency.size != points:
        raise BenchError(f"the .ac run gave {frequency.size} points, not {points}")
    loss = insertion_loss_db(frequency, s21, NYQUIST)

    # S21 is cut off above TOP, so it must be negligible there
    if abs(s21[-1]) > 1e-3 * abs(s21).max():
        raise BenchError(f"S21 is only {-20 * np.log10(abs(s21[-1])):.1f} dB down at {TOP / 1e9:g} GHz; the FFT would ring")

    # the same pulse in time, from the 50 ohm source
    width = UNIT_INTERVAL - EDGE
    spice.run_deck(None, folder, "channel_pulse", "channel_pulse", rtol=1e-4,
                   constants={"t_start": START - EDGE / 2, "edge": EDGE, "width": width, "step": STEP, "span": SPAN,
                              "max_step": MAX_STEP, "termination": TERMINATION})
    transient = table(folder / "pulse.txt", ["out"])
    simulated_time, simulated = vector("time", transient["time"]), vector("v(out)", transient["out"])
    if simulated_time[-1] < SPAN * (1 - 1e-9) or np.any(np.diff(simulated_time) < 0):
        raise BenchError("the transient run did not cover its span in time order")
    time = np.arange(samples) * STEP
    by_fft = response_by_fft(frequency, s21 / 2, STEP, trapezoid(time, START, UNIT_INTERVAL, EDGE))
    error = pulse_error_pct(by_fft, np.interp(time, simulated_time, simulated))

    # the FFT response is periodic in SPAN, so its tail must have died out
    if np.abs(by_fft[time > 0.9 * SPAN]).max() > 0.01 * by_fft.max():
        raise BenchError(f"the pulse response has not settled within {SPAN * 1e9:g} ns")

    loss_plot(folder / "channel_loss.png", frequency, s21, NYQUIST, loss)
    return {"il_6ghz_db": loss, "pulse_fft_error_pct": error}
