"""Waveforms for the unit tests: a deck's PWL source read back, and trapezoidal pulse trains."""

import re

import numpy as np


def pwl_level(deck, source, seconds):
    """The level of the PWL voltage source named source in the deck's text at seconds."""
    words = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M)[1].split()
    times = [float(word.rstrip("p")) * (1e-12 if word.endswith("p") else 1) for word in words[0::2]]
    return np.interp(seconds, times, [float(word) for word in words[1::2]])


def pulse_train(time, rises, width, edge=8e-12, vdd=0.7):
    """Trapezoidal pulses rising (50 %) at each of rises, width long at 50 %."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + width - edge / 2, vdd),
                   (rise + width + edge / 2, 0.0)]
    at, level = zip(*points)
    return np.interp(time, at, level)
