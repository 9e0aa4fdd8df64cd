
import numpy as np
import pytest

from munodt import calibration, odt
from munodt.corner import BenchError
from waveforms import pwl_level

VDD = 0.7


# ------------------------------------------------------------------ large-signal R

def test_large_signal_ohm_known_answer():
    ohms = odt.large_signal_ohm([0.35, 0.30], [7e-3, 8e-3], VDD)
    assert ohms == pytest.approx([50.0, 50.0])


@pytest.mark.parametrize("pad, current", [
    ([0.35], [-7e-3]),  # current the wrong way
    ([0.35], [np.nan]),
    ([0.6995], [1e-5]),  # within 1 mV of VDD
    ([0.35, 0.30], [7e-3]),
    ([], []),
])
def test_large_signal_ohm_refuses(pad, current):
    with pytest.raises(BenchError):
        odt.large_signal_ohm(pad, current, VDD)


# ------------------------------------------------------------------ linearity

def sweep(low_deviation, high_deviation):
    """R(V) of 50 ohm at VDD/2 that bends linearly to given deviations at 0.30 V and at VDD - 5 mV."""
    pad = np.round(np.arange(0.25, VDD - 0.005 + 1e-9, 0.005), 6)
    deviation = np.where(pad < VDD / 2, low_deviation * (VDD / 2 - pad) / (VDD / 2 - 0.30),
                         high_deviation * (pad - VDD / 2) / (VDD / 2 - 0.005))
    return pad, 50.0 * (1 + deviation / 100)


@pytest.mark.parametrize("low, high, worst", [(12.0, -5.0, 12.0), (5.0, -12.0, -12.0), (-3.0, 2.0, -3.0)])
def test_worst_deviation_picks_the_largest_magnitude(low, high, worst):
    pad, ohms = sweep(low, high)
    assert odt.worst_deviation_pct(pad, ohms, 50.0, 0.30, VDD - 0.005) == pytest.approx(worst, abs=1e-6)


def test_worst_deviation_ignores_points_below_the_low_level():
    pad, ohms = sweep(4.0, -2.0)
    ohms[pad < 0.29] = 90.0
    assert odt.worst_deviation_pct(pad, ohms, 50.0, 0.30, VDD - 0.005) == pytest.approx(4.0, abs=1e-6)


def test_worst_deviation_against_the_reference():
    pad, ohms = sweep(0.0, 0.0)
    assert odt.worst_deviation_pct(pad, ohms, 40.0, 0.30, VDD - 0.005) == pytest.approx(25.0)


@pytest.mark.parametrize("garble", ["descending", "short", "nan", "length"])
def test_worst_deviation_refuses_garbled_sweeps(garble):
    pad, ohms = sweep(4.0, -2.0)
    if garble == "descending":
        pad, ohms = pad[::-1], ohms[::-1]
    elif garble == "short":
        pad, ohms = pad[pad < 0.6], ohms[pad < 0.6]
    elif garble == "nan":
        ohms[40] = np.nan
    elif garble == "length":
        ohms = ohms[:-1]
    with pytest.raises(BenchError):
        odt.worst_deviation_pct(pad, ohms, 50.0, 0.30, VDD - 0.005)


# ------------------------------------------------------------------ replica staircase

def staircase_wave(levels, tau=2e-12, step=odt.STEP_PS * 1e-12):
    time = np.linspace(0, len(levels) * step, len(levels) * 400 + 1)
    value = np.zeros_like(time)
    for code, level in enumerate(levels):
        start = code * step
        previous = levels[code - 1] if code else 0.0
        inside = (time >= start) & (time <= start + step)
        value[inside] = level + (previous - level) * np.exp(-(time[inside] - start) / tau)
    return time, value


def test_staircase_known_levels():
    levels = 0.3 * np.arange(odt.CODES) / odt.CODES + 0.01
    time, value = staircase_wave(levels)
    assert odt.staircase(time, value) == pytest.approx(levels, abs=1e-6)


@pytest.mark.parametrize("garble", ["slow", "truncated", "nan", "unordered"])
def test_staircase_refuses(garble):
    levels = 0.3 * np.arange(odt.CODES) / odt.CODES + 0.01
    time, value = staircase_wave(levels, tau=60e-12 if garble == "slow" else 2e-12)
    if garble == "truncated":
        time, value = time[: len(time) // 2], value[: len(time) // 2]
    elif garble == "nan":
        value[1000] = np.nan
    elif garble == "unordered":
        time[[10, 11]] = time[[11, 10]]
    with pytest.raises(BenchError):
        odt.staircase(time, value)


@pytest.mark.parametrize("code", [1, 2, 5, 64, 87, 127])
def test_replica_stimulus_steps_through_the_codes_in_binary(code):
    deck = odt.replica_codes(VDD)
    when = (code + 0.9) * odt.STEP_PS * 1e-12
    levels = [pwl_level(deck, f"vreplica_c{bit}", when) for bit in range(7)]
    assert sum(2 ** bit for bit, level in enumerate(levels) if level > VDD / 2) == code
    assert all(level in (0.0, VDD) for level in levels)


# ------------------------------------------------------------------ replica and comparator

def test_replica_ohm_known_answer():
    assert odt.replica_ohm([0.35, VDD / 3], VDD) == pytest.approx([200.0, 400.0])


@pytest.mark.parametrize("node", [[0.0], [VDD], [-0.1]])
def test_replica_ohm_refuses(node):
    with pytest.raises(BenchError):
        odt.replica_ohm(node, VDD)


def test_noiseless_comparator_says_too_strong_above_half():
    node = VDD * np.arange(128) / (np.arange(128) + 90.4)
    above = calibration.noiseless_above(node, VDD)
    assert not above(90) and above(92)
    assert calibration.noiseless_above(node, VDD, offset=0.01)(92) is False


# ------------------------------------------------------------------ pin operating points

PIN_LOG = """pin dq 0.7 0.35 0.007
pin dqs_t 0.7 0.35 0.0069
pin dqs_c 0.7 0.35 0.0071
"""


def test_parse_pins_known_answer():
    found = odt.parse_pins(PIN_LOG, VDD)
    assert found["dqs_t"] == (0.35, 0.0069)
    assert odt.large_signal_ohm([found["dq"][0]], [found["dq"][1]], VDD)[0] == pytest.approx(50.0)


@pytest.mark.parametrize("log", [
    PIN_LOG.replace("pin dqs_c 0.7 0.35 0.0071\n", ""),
    PIN_LOG.replace("0.0069", "nan0"),
    PIN_LOG.replace("0.0069", "nan"),
    PIN_LOG.replace("pin dq 0.7", "pin dq 0.665"),
    "",
])
def test_parse_pins_refuses(log):
    with pytest.raises(BenchError):
        odt.parse_pins(log, VDD)


# ------------------------------------------------------------------ held code from the RTL

def test_held_code_comes_from_the_rtl(monkeypatch, tmp_path):
    from munodt import calibration
    from munodt.corner import Corner
    node = calibration.replica_curve(105.0, 0.665)
    monkeypatch.setattr(odt.spice, "run", lambda *arguments, **keywords: "")
    monkeypatch.setattr(odt, "replica_sweep", lambda folder: node)
    from munodt import comparator
    # a quiet comparator with no offset: the static table, as the model's loop
    monkeypatch.setattr(comparator, "cal_cmp_block", lambda corner, folder: comparator.Comparator(0.0, 1e-6, 20e-12, 25e9))
    corner = Corner("ss_cold", "ss", 0.665, 0.0, 1.15, 1.1, 0.665, tmp_path, tmp_path, tmp_path)
    word, details = odt.held_code(corner, tmp_path)
    assert details["noise_margin_sigma"] > odt.NOISE_MARGIN
    assert word == 105
    assert details["node"] is node
    assert 100 < details["time_ns"] < 140
    assert details["trace"][-1].settled and details["trace"][-1].word == 105
    assert (tmp_path / "logic" / "held_code_trace.txt").is_file()


def test_a_comparator_offset_moves_the_held_code(monkeypatch, tmp_path):
    """A threshold two replica steps higher holds a stronger replica: two counts more, four fins."""
    from munodt import calibration, comparator
    from munodt.corner import Corner
    node = calibration.replica_curve(105.0, 0.665)
    step = node[106] - node[104]
    monkeypatch.setattr(odt.spice, "run", lambda *arguments, **keywords: "")
    monkeypatch.setattr(odt, "replica_sweep", lambda folder: node)
    monkeypatch.setattr(comparator, "cal_cmp_block", lambda corner, folder: comparator.Comparator(2 * step, 1e-6, 20e-12, 25e9))
    corner = Corner("ss_cold", "ss", 0.665, 0.0, 1.15, 1.1, 0.665, tmp_path, tmp_path, tmp_path)
    word, _ = odt.held_code(corner, tmp_path)
    assert word == 109


def test_noise_margin_counts_only_the_visited_levels():
    node = np.linspace(0.0, 0.7, 128)
    threshold = (node[64] + node[65]) / 2           # between an even and an odd level
    margin = odt.noise_margin(node, 0.7, threshold - 0.35, 1e-4)
    assert margin == pytest.approx(abs(node[64] - threshold) / 1e-4)
