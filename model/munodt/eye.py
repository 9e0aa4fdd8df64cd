"""Eye figures of the slicer input, folded about each slicer's own sampling instants.

Every decision of a slicer gives one trace: the differential slicer input from one UI before to one UI after the
instant that slicer samples (its CLK 50 % crossing plus the aperture time), signed by the bit that was sent. The eye
width is the span around the sampling instant in which every trace keeps its sign, its centre is the middle of that
span, and the eye height is twice the smallest signed value at the centre. The height at the sampling instant is
twice the smallest signed value at the instant itself.
"""

import dataclasses

import numpy as np

from .corner import BenchError


class EyeError(BenchError, ValueError):
    pass


@dataclasses.dataclass
class Eye:
    width: float      # s
    centre: float     # s, from the sampling instant; positive when the eye centre comes after it
    height: float     # V, differential
    offsets: np.ndarray
    traces: np.ndarray    # V, each signed by its bit
    signs: np.ndarray

    @property
    def sample_offset(self):
        return abs(self.centre)

    @property
    def height_at_sample(self):
        """Twice the smallest signed trace at offset 0, the instant itself (V): at a slicer's sampling instant
        its own kickback is in it, wherever the eye's centre lies."""
        worst = self.traces.min(axis=0)
        return 2 * float(np.interp(0.0, self.offsets, worst))


def crossings(time, voltage, level, edge="rise", name="waveform"):
    """Times at which voltage crosses level, by linear interpolation; edge is 'rise', 'fall' or 'both'."""
    try:
        time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    except (TypeError, ValueError):
        raise EyeError(f"{name} is not an array of numbers") from None
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise EyeError(f"{name}: time and values must be one-dimensional, of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError(f"{name} holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise EyeError(f"{name}: time does not rise strictly")
    if edge not in ("rise", "fall", "both"):
        raise EyeError(f"edge is rise, fall or both, not {edge!r}")
    above = voltage > level
    rising, falling = ~above[:-1] & above[1:], above[:-1] & ~above[1:]
    index = np.flatnonzero({"rise": rising, "fall": falling, "both": rising | falling}[edge])
    share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + share * (time[index + 1] - time[index])


def fold(time, voltage, instants, bits, unit, step=0.25e-12):
    """Offsets from -unit to +unit, the traces of voltage about each instant signed by their bits, and the signs."""
    instants, bits = np.asarray(instants, float), np.asarray(bits)
    if instants.shape != bits.shape or instants.size == 0:
        raise EyeError(f"{instants.size} sampling instants for {bits.size} bits")
    if not set(np.unique(bits)) <= {0, 1}:
        raise EyeError("bits must be 0 or 1")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError("a waveform or sampling instant to fold holds a value that is not finite")
    offsets = np.arange(-unit, unit + step / 2, step)
    moments = instants[:, None] + offsets[None, :]
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise EyeError("a sampling instant lies within one UI of the end of the waveform")
    sign = np.where(bits == 1, 1.0, -1.0)
    return offsets, sign[:, None] * np.interp(moments, time, voltage), sign


def measure(time, voltage, instants, bits, unit):
    offsets, traces, signs = fold(time, voltage, instants, bits, unit)
    worst = traces.min(axis=0)
    open_ = worst > 0
    if not open_.any():
        return Eye(0.0, float("nan"), 2 * float(worst.max()), offsets, traces, signs)
    # the open span nearest the sampling instant
    starts = np.flatnonzero(open_ & ~np.r_[False, open_[:-1]])
    ends = np.flatnonzero(open_ & ~np.r_[open_[1:], False])
    nearest = np.argmin([0 if offsets[s] <= 0 <= offsets[e] else min(abs(offsets[s]), abs(offsets[e])) for s, e in zip(starts, ends)])
    first, last = starts[nearest], ends[nearest]
    if first == 0 or last == offsets.size - 1:
        raise EyeError("the eye is open over the whole fold: the traces do not cross, so no edge was seen")
    # edges by interpolation between the grid points around each end
    left = offsets[first - 1] + (offsets[first] - offsets[first - 1]) * (-worst[first - 1]) / (worst[first] - worst[first - 1])
    right = offsets[last] + (offsets[last + 1] - offsets[last]) * worst[last] / (worst[last] - worst[last + 1])
    centre = (left + right) / 2
    height = 2 * float(np.interp(centre, offsets, worst))
    return Eye(float(right - left), float(centre), height, offsets, traces, signs)


def data_delay(time, difference, sent, first, unit):
    """Delay from the driver's bit edges to the slicer input, by correlating its sign with the sent NRZ from first
    on; tried in 1 ps steps up to 2 ns."""
    grid = np.arange(first, time[-1] - 1e-9, 1e-12)
    sign = np.sign(np.interp(grid, time, difference))
    trials = np.arange(0, 2e-9, 1e-12)
    score = [np.mean(sign * (2 * sent[((grid - trial) // unit).astype(int)] - 1)) for trial in trials]
    return float(trials[int(np.argmax(score))])


def slicer_eyes(time, voltage, sent, instants, delay, unit):
    """measure() for each slicer over its instants ({name: instants}), each bit found by the data delay."""
    eyes = {}
    for name, chosen in instants.items():
        index = np.floor((chosen - delay) / unit).astype(int)
        eyes[name] = measure(time, voltage, chosen, sent[index], unit)
    return eyes


def energy_per_bit(time, current, supply, start, stop, bits):
    """Energy drawn from a supply of supply volts between start and stop, per bit. current flows out of the supply."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise EyeError("a current or time to integrate holds a value that is not finite")
    if bits <= 0 or not time[0] <= start < stop <= time[-1]:
        raise EyeError("the energy window lies outside the run, or holds no bit")
    inside = (time >= start) & (time <= stop)
    grid = np.r_[start, time[inside], stop]
    return supply * np.trapezoid(np.interp(grid, time, current), grid) / bits
