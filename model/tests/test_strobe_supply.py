"""The strobe bench's supply sensitivity (design review B5): synthetic waveforms with known delay shifts."""

from pathlib import Path

import numpy as np
import pytest

from munodt import strobe
from munodt.corner import BenchError
from waveforms import pulse_train

PS = 1e-12
VDD = 0.7
BENCHES = Path(__file__).resolve().parents[2] / "benches"


def pwl(line):
    """The (time, value) points of one pwl source line."""
    numbers = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def source(lines, name):
    return next(line for line in lines if line.split()[:1] == [name])


def strobe_table(lines, stop, delay, step=0.1 * PS):
    """Pads from the stimulus's drivers, VDD from its supply source, and CLK_E and CLK_O rising delay(reference,
    supply) after each DQS_T and DQS_C pad crossing, as the strobe deck writes them."""
    time = np.arange(0.0, stop, step)
    pad_t = np.interp(time, *pwl(source(lines, "vdrive_t")))
    pad_c = np.interp(time, *pwl(source(lines, "vdrive_c")))
    move = source(lines, "vsupply_move")
    if "pwl(" in move:
        supply = VDD + np.interp(time, *pwl(move))
    else:
        supply = VDD + sine_move(time, strobe.sine_start())
    table = {"time": time, "pad_t": pad_t, "pad_c": pad_c, "vdd": supply, "vdd_strobe": supply.copy()}
    for clock, sense in (("clk_e", "rise"), ("clk_o", "fall")):
        references = strobe.crossings(time, pad_t - pad_c, 0.0, sense)
        rises = [at + delay(at, np.interp(at + 10 * PS, time, supply)) for at in references]
        table[clock] = pulse_train(time, rises, strobe.PERIOD / 2, vdd=VDD)
    return table


def sine_move(time, start, amplitude=strobe.SINE_AMPLITUDE, frequency=strobe.SINE_FREQUENCY):
    return np.where(time > start, amplitude * np.sin(2 * np.pi * frequency * (time - start)), 0.0)


def linear(nominal, down, up):
    """A delay of nominal at VDD, moving by down (s/V) below it and by up (s/V) above it."""
    def delay(at, supply):
        move = supply - VDD
        return nominal + (down if move < 0 else up) * move
    return delay


def step_table(delay):
    _, stop, _ = strobe.RUNS["strobe_supply_step"]
    return strobe_table(strobe.supply_step_stimulus(VDD, VDD), stop, delay)


def sine_table(delay):
    _, stop, _ = strobe.RUNS["strobe_supply_sine"]
    return strobe_table(strobe.supply_sine_stimulus(VDD, VDD), stop, delay)


# units and signs

def test_sensitivity_is_in_ps_per_mv_and_signed():
    # 2 ps later for 35 mV less: -0.0571 ps/mV
    assert strobe.sensitivity(22 * PS, 20 * PS, 0.665, 0.700) == pytest.approx(-2 / 35)
    assert strobe.sensitivity(22 * PS, 20 * PS, 0.735, 0.700) == pytest.approx(2 / 35)
    with pytest.raises(BenchError):
        strobe.sensitivity(22 * PS, 20 * PS, 0.700, 0.700)


def test_lag_of_a_response_of_either_sign():
    lag = np.radians(10)
    assert strobe.lag_degrees(np.cos(lag), -np.sin(lag)) == pytest.approx(10)
    assert strobe.lag_degrees(-np.cos(lag), np.sin(lag)) == pytest.approx(10)
    assert strobe.lag_degrees(-1.0, 0.0) == pytest.approx(0)


# stimulus

def test_staircase_steps_lie_between_pad_crossings_and_reach_each_level():
    lines = strobe.supply_step_stimulus(VDD, VDD)
    time, level = pwl(source(lines, "vsupply_move"))
    spans = strobe.staircase()
    assert [level for _, _, level in spans] == [0.0, -0.035, 0.035]
    assert level[0] == 0.0 and time[0] == 0.0
    for begin, _, want in spans[1:]:
        middle = strobe.boundary(begin)
        assert np.interp(middle + strobe.SUPPLY_EDGE, time, level) == pytest.approx(want)
        assert np.interp(middle, time, level) == pytest.approx(want / 2 if begin == spans[1][0] else 0.0, abs=1e-4)
        # a quarter period from the DQS_T crossing after it and from the DQS_C crossing before it
        assert strobe.cycle_time(begin) - middle == pytest.approx(strobe.PERIOD / 4)
    # each timed window lies on its level, after the step, and holds TIMED_CYCLES DQS_T crossings
    for span in spans:
        start, stop = strobe.timed_window(span)
        assert np.ptp(np.interp(np.linspace(start, stop, 50), time, level)) == 0.0
        crossings = strobe.cycle_time(np.arange(40))
        assert np.count_nonzero((crossings >= start) & (crossings < stop)) == strobe.TIMED_CYCLES
    assert strobe.RUNS["strobe_supply_step"][1] == strobe.START + spans[-1][1] * strobe.PERIOD


def test_sine_stimulus_starts_from_zero_after_the_settling_cycles():
    line = source(strobe.supply_sine_stimulus(VDD, VDD), "vsupply_move")
    words = line[line.index("sin(") + 4:line.rindex(")")].split()
    offset, amplitude, frequency, delay = (float(word) for word in words)
    assert (offset, amplitude, frequency) == (0.0, 0.020, 500e6)
    assert delay == pytest.approx(strobe.sine_start(), rel=1e-5)
    assert strobe.START + strobe.SETTLE_CYCLES * strobe.PERIOD > strobe.sine_start() > strobe.RAMP
    # the run holds the whole period and the last edges' clocks
    assert strobe.RUNS["strobe_supply_sine"][1] > strobe.sine_start() + 1 / frequency + strobe.PERIOD / 2


def test_ctle_stimulus_toggles_on_each_level_and_steps_between():
    lines = strobe.ctle_stimulus(VDD)
    toggles, changes = strobe.ctle_toggles()
    assert len(toggles) == strobe.CTLE_TOGGLES * 3 and len(changes) == 2
    time = np.arange(0.0, strobe.ctle_stop(), 0.1 * PS)
    pad = np.interp(time, *pwl(source(lines, "vin")))
    middle = (VDD * 40 / 90 + VDD) / 2
    assert strobe.crossings(time, pad, middle, "both") == pytest.approx(toggles, abs=0.05 * PS)
    assert strobe.crossings(time, pad, middle, "rise")[0] == pytest.approx(toggles[0], abs=0.05 * PS)
    move = np.interp(time, *pwl(source(lines, "vsupply_move")))
    assert move[time < changes[0] - 20 * PS] == pytest.approx(0.0)
    assert move[(time > changes[0] + 20 * PS) & (time < changes[1] - 20 * PS)] == pytest.approx(-0.035)
    assert move[time > changes[1] + 20 * PS] == pytest.approx(0.035)


def test_decks_move_the_ip_supply_only():
    deck = (BENCHES / "strobe.sp").read_text()
    for line in ("esupply_move vdd vdd_ramp supply_move 0 1", "estrobe_supply_move vdd_strobe vdd_strobe_ramp "
                 "supply_move 0 1", "vsupply vdd_ramp 0 pwl(0 0 100p {vdd})", "rdrive_t drive_t pad_t 40.0",
                 "vcode_en code_en_source 0 pwl(0 0 100p {vdd})"):
        assert line in deck
    ctle = (BENCHES / "ctle_supply.sp").read_text()
    assert "esupply_move vdd vdd_fixed supply_move 0 1" in ctle
    assert "vref ref_source 0 dc 0.5" in ctle and "ven en 0 {vdd}" in ctle
    assert "wrdata ctle_supply.dat v(in) v(ref) v(outp) v(outn) v(vdd)" in ctle
    assert strobe.CTLE_COLUMNS == ["in", "ref", "outp", "outn", "vdd"]


# the staircase on the strobe path

def test_staircase_returns_a_known_shift_of_each_sign():
    # 50 ps/V slower below VDD (-0.050 ps/mV), 40 ps/V faster above it (-0.040 ps/mV)
    figures = strobe.staircase_figures(step_table(linear(20 * PS, -50 * PS, -40 * PS)), VDD)
    assert figures["strobe_supply_down_ps_per_mv"] == pytest.approx(-0.050, abs=0.001)
    assert figures["strobe_supply_up_ps_per_mv"] == pytest.approx(-0.040, abs=0.001)
    assert figures["strobe_delay_nominal_ps"] == pytest.approx(20.0, abs=0.02)
    assert figures["strobe_delay_down_ps"] == pytest.approx(21.75, abs=0.02)
    assert figures["strobe_delay_up_ps"] == pytest.approx(18.6, abs=0.02)
    # a path that speeds up as the supply falls reads positive
    figures = strobe.staircase_figures(step_table(linear(20 * PS, 30 * PS, 30 * PS)), VDD)
    assert figures["strobe_supply_down_ps_per_mv"] == pytest.approx(0.030, abs=0.001)


def test_staircase_of_a_path_that_ignores_the_supply_reads_zero():
    figures = strobe.staircase_figures(step_table(linear(20 * PS, 0.0, 0.0)), VDD)
    assert figures["strobe_supply_down_ps_per_mv"] == pytest.approx(0.0, abs=0.001)


def test_staircase_fails_when_the_supply_did_not_move():
    table = step_table(linear(20 * PS, -50 * PS, -40 * PS))
    table["vdd_strobe"] = np.full_like(table["time"], VDD)
    with pytest.raises(BenchError):
        strobe.staircase_figures(table, VDD)
    table = step_table(linear(20 * PS, -50 * PS, -40 * PS))
    table["vdd"] = VDD + (table["vdd"] - VDD) / 2
    with pytest.raises(BenchError):
        strobe.staircase_figures(table, VDD)


def test_staircase_fails_on_a_level_that_has_not_settled():
    def drifting(at, supply):
        return 20 * PS + 0.2 * PS * at / (100 * PS)
    with pytest.raises(BenchError, match="settled"):
        strobe.staircase_figures(step_table(drifting), VDD)


def test_staircase_fails_on_a_missing_clock_edge_or_garbled_input():
    table = step_table(linear(20 * PS, -50 * PS, -40 * PS))
    start, _ = strobe.timed_window(strobe.staircase()[1])
    table["clk_o"] = np.where(table["time"] > start, 0.0, table["clk_o"])
    with pytest.raises(BenchError):
        strobe.staircase_figures(table, VDD)
    table = step_table(linear(20 * PS, -50 * PS, -40 * PS))
    table["clk_e"] = table["clk_e"].copy()
    table["clk_e"][12000] = np.nan
    with pytest.raises(BenchError):
        strobe.staircase_figures(table, VDD)
    table = step_table(linear(20 * PS, -50 * PS, -40 * PS))
    del table["vdd_strobe"]
    with pytest.raises((BenchError, KeyError)):
        strobe.staircase_figures(table, VDD)


def test_level_delay_counts_and_spread():
    references = np.array([1.0, 2.0, 3.0, 4.0])
    assert strobe.level_delay(references, np.array([5.0, 6.0, 6.1, 6.0]) * PS, (1.5, 4.5), 3) == \
        pytest.approx(6.0333 * PS, rel=1e-4)
    with pytest.raises(BenchError):
        strobe.level_delay(references, np.array([5.0, 6.0, 6.1, 6.0]) * PS, (1.5, 3.5), 3)
    with pytest.raises(BenchError):
        strobe.level_delay(references, np.array([5.0, 6.0, 6.5, 6.0]) * PS, (1.5, 4.5), 3)


# the sine on the strobe path

def test_sine_response_of_a_known_sine():
    time = np.linspace(0, 2e-9, 24, endpoint=False)
    phase = 2 * np.pi * 500e6 * (time - 0.1e-9)
    groups = np.array(["even", "odd"] * 12)
    values = np.where(groups == "even", 1.0, 2.0) + 0.3 * np.sin(phase) - 0.1 * np.cos(phase)
    assert strobe.sine_response(time, values, groups, 0.1e-9) == pytest.approx((0.3, -0.1))


@pytest.mark.parametrize("change", [
    lambda time, values, groups: (time[:10], values[:10], groups[:10]),          # less than a period
    lambda time, values, groups: (time, np.r_[values[:-1], np.nan], groups),    # not finite
    lambda time, values, groups: (time, values[:-1], groups),                    # unequal lengths
    lambda time, values, groups: (time, values, np.concatenate([groups[:-1], ["third"]])),  # a group of one
])
def test_sine_response_refuses_short_or_garbled_input(change):
    time = np.linspace(0, 2e-9, 24, endpoint=False)
    groups = np.array(["even", "odd"] * 12)
    values = np.sin(2 * np.pi * 500e6 * time)
    with pytest.raises(BenchError):
        strobe.sine_response(*change(time, values, groups), 0.0)


def test_sine_returns_a_known_modulation():
    # -50 ps/V: -0.050 ps/mV, 2 ps peak to peak on 40 mV
    figures = strobe.sine_figures(sine_table(linear(20 * PS, -50 * PS, -50 * PS)), VDD)
    assert figures["strobe_sine_ps_per_mv"] == pytest.approx(-0.050, abs=0.001)
    assert figures["strobe_sine_delay_pp_ps"] == pytest.approx(2.0, abs=0.05)
    assert abs(figures["strobe_sine_lag_degrees"]) < 3
    figures = strobe.sine_figures(sine_table(linear(20 * PS, 25 * PS, 25 * PS)), VDD)
    assert figures["strobe_sine_ps_per_mv"] == pytest.approx(0.025, abs=0.001)


def test_sine_fails_when_the_supply_carries_no_sine():
    table = sine_table(linear(20 * PS, -50 * PS, -50 * PS))
    table["vdd"] = np.full_like(table["time"], VDD)
    with pytest.raises(BenchError):
        strobe.sine_figures(table, VDD)


# the CTLE under the staircase

def ctle_table(rise, fall, step=0.1 * PS, width=4 * PS):
    """IN from the CTLE stimulus, REF at 0.5 V, and OUTP - OUTN crossing rise[level] after each rising IN
    crossing and fall[level] after each falling one; VDD from the stimulus's staircase."""
    lines = strobe.ctle_stimulus(VDD)
    time = np.arange(0.0, strobe.ctle_stop(), step)
    pad = np.interp(time, *pwl(source(lines, "vin")))
    supply = VDD + np.interp(time, *pwl(source(lines, "vsupply_move")))
    toggles, _ = strobe.ctle_toggles()
    difference = np.full_like(time, -0.2)
    for index, toggle in enumerate(toggles):
        level, rising = index // strobe.CTLE_TOGGLES, index % 2 == 0
        at = toggle + (rise if rising else fall)[level]
        sign = 1 if rising else -1
        difference = np.where(time > toggle - 100 * PS, sign * 0.2 * np.tanh((time - at) / width), difference)
    # the input crosses REF at each toggle's mid-point
    return {"time": time, "in": pad, "ref": np.full_like(time, (VDD * 40 / 90 + VDD) / 2),
            "outp": 0.5 + difference / 2, "outn": 0.5 - difference / 2, "vdd": supply}


def test_ctle_returns_a_known_shift_and_splits_its_edges():
    # rising edges 1 ps later on the down level, falling 0.3 ps earlier; up level 0.7 ps earlier on both
    rise = np.array([-5.0, -4.0, -5.7]) * PS
    fall = np.array([-7.0, -7.3, -7.7]) * PS
    figures = strobe.ctle_figures(ctle_table(rise, fall), VDD)
    assert figures["ctle_delay_nominal_ps"] == pytest.approx(-6.0, abs=0.02)
    assert figures["data_supply_down_ps_per_mv"] == pytest.approx((0.35 / -35), abs=0.0005)
    assert figures["data_supply_up_ps_per_mv"] == pytest.approx(-0.7 / 35, abs=0.0005)
    assert figures["data_supply_rise_ps_per_mv"] == pytest.approx(1.0 / -35, abs=0.0005)
    assert figures["data_supply_fall_ps_per_mv"] == pytest.approx(-0.3 / -35, abs=0.0005)


def test_ctle_fails_on_a_missing_edge_or_a_still_supply():
    rise, fall = np.array([-5.0, -4.0, -5.7]) * PS, np.array([-7.0, -7.3, -7.7]) * PS
    table = ctle_table(rise, fall)
    table["in"] = np.where(table["time"] > 3e-9, table["in"][np.searchsorted(table["time"], 3e-9)], table["in"])
    with pytest.raises(BenchError):
        strobe.ctle_figures(table, VDD)
    table = ctle_table(rise, fall)
    table["vdd"] = np.full_like(table["time"], VDD)
    with pytest.raises(BenchError):
        strobe.ctle_figures(table, VDD)
    table = ctle_table(rise, fall)
    table["outp"] = table["outn"].copy()
    with pytest.raises(BenchError):
        strobe.ctle_figures(table, VDD)


# parts

def test_parts_run_in_bench_order_and_an_unknown_part_fails():
    assert strobe.chosen_parts(()) == ["timing", "gate", "supply"]
    assert strobe.chosen_parts(("supply",)) == ["supply"]
    assert strobe.chosen_parts(("supply", "timing")) == ["timing", "supply"]
    assert strobe.chosen_parts(("supply", "gate")) == ["gate", "supply"]
    with pytest.raises(BenchError):
        strobe.chosen_parts(("sine",))
