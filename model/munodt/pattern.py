"""The lane's pattern and word timing, which the transistor lane and the model share: PRBS7 on DQ with an
edge-aligned DQS pair, the reset, and the words that are compared."""

import numpy as np

from . import prbs

UNIT = 1 / 12e9
EDGE = 20e-12                     # 0 to 100 % of a driver edge
RX_PERIOD = 8 * UNIT
RESET = 1.0e-9
FIRST_WORD = RESET + 2.5e-9       # 42 UI of preamble before the first word compared
WORDS = 33                        # 264 bits compared
LEAST_BITS = 254                  # two whole PRBS7 periods, so each slicer sees every pattern


def stop_time(words=None):
    """End of the lane's transient: half a word past the last word compared."""
    return FIRST_WORD + ((WORDS if words is None else words) + 0.5) * RX_PERIOD


def pwl_points(levels, high):
    """(time, volts) of a waveform through unit-interval levels (0 or 1, times high), each change an EDGE ramp
    centred on its slot's start. It ends on a flat point at the last slot's end: past its last point a B-source's
    pwl goes on along its last segment, which after a change is the ramp."""
    levels = np.asarray(levels).astype(np.int8)
    points = [(0.0, levels[0])]
    for index in np.flatnonzero(np.diff(levels)) + 1:
        middle = index * UNIT
        points += [(middle - EDGE / 2, levels[index - 1]), (middle + EDGE / 2, levels[index])]
    points.append((max(levels.size * UNIT, points[-1][0] + UNIT), levels[-1]))
    return [(time, high * float(level)) for time, level in points]


def stimulus(count, vddq, breakpoints=True):
    """PWL sources for DQ (PRBS7) and the edge-aligned DQS pair, 0 to vddq with 20 ps edges. With breakpoints, as
    independent sources, whose every corner ngspice steps onto and then restarts from a tenth of a step; without,
    the same waveforms as B-sources of time, whose corners the step control meets like any other change."""
    bits = prbs.prbs7(count)
    strobe = np.arange(count) % 2 == 0

    def pwl(levels):
        return " ".join(f"{time:.4e} {volts:.4f}" for time, volts in pwl_points(levels, vddq))

    waveforms = {"dq": pwl(bits), "dqs_t": pwl(strobe), "dqs_c": pwl(~strobe)}
    if breakpoints:
        lines = [f"v{name} {name}_drive 0 pwl({points})" for name, points in waveforms.items()]
    else:
        lines = [f"b{name} {name}_drive 0 v = pwl(time, {points.replace(' ', ', ')})" for name, points in waveforms.items()]
    return bits, "\n".join(lines) + "\n"
