from pathlib import Path

import numpy as np
import pytest

from munodt import strobe
from munodt.corner import BenchError, Corner
from waveforms import pulse_train

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"

PS = 1e-12


def ramp_clock(period, high_time, edge, cycles, delay=0.0, step=0.1 * PS, vdd=0.7):
    """A trapezoidal clock with known 50 % crossings: rise at delay + k*period + edge/2."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high_time) / edge, 0, 1)
    return time, vdd * (up - down)


# crossings

def test_crossings_rising_and_falling_of_a_known_clock():
    time, clock = ramp_clock(100 * PS, 50 * PS, 10 * PS, 4, delay=7 * PS)
    rises = strobe.crossings(time, clock, 0.35, "rise")
    falls = strobe.crossings(time, clock, 0.35, "fall")
    assert rises == pytest.approx(7 * PS + 5 * PS + np.arange(4) * 100 * PS, abs=0.01 * PS)
    assert falls == pytest.approx(7 * PS + 55 * PS + np.arange(4) * 100 * PS, abs=0.01 * PS)


def test_crossings_interpolate_between_points():
    rises = strobe.crossings([0.0, 10 * PS], [0.0, 1.0], 0.25, "rise")
    assert rises == pytest.approx([2.5 * PS])
    assert strobe.crossings([0.0, 10 * PS], [0.0, 1.0], 0.25, "fall").size == 0


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 1.0], [0, 1, 0]),
    ([0.0, 2.0, 1.0], [0, 1, 0]),
    ([0.0, 1.0], [0, 1, 0]),
    ([0.0, 1.0, 2.0], [0, np.nan, 0]),
    ([0.0], [0]),
    (["a", "b"], [0, 1]),
])
def test_crossings_refuse_garbled_input(time, values):
    with pytest.raises(BenchError):
        strobe.crossings(time, values, 0.5, "rise")


# delays

def test_delays_pair_each_reference_with_the_next_target():
    references = np.array([10.0, 110.0, 210.0]) * PS
    targets = np.array([5.0, 55.0, 155.0, 255.0]) * PS
    assert strobe.delays(references, targets, 80 * PS) == pytest.approx([45 * PS] * 3)


def test_delays_of_two_known_clocks_are_not_doubled_or_negated():
    time, reference = ramp_clock(166.67 * PS, 83.33 * PS, 20 * PS, 5)
    _, late = ramp_clock(166.67 * PS, 83.33 * PS, 10 * PS, 5, delay=45 * PS)
    result = strobe.delays(strobe.crossings(time, reference, 0.35, "rise"), strobe.crossings(time, late, 0.35, "rise"), 83 * PS)
    assert result == pytest.approx(45 * PS + 5 * PS - 10 * PS, abs=0.02 * PS)


def test_delays_fail_on_a_missing_edge():
    references = np.array([10.0, 110.0, 210.0]) * PS
    with pytest.raises(BenchError):
        strobe.delays(references, np.array([55.0, 255.0]) * PS, 80 * PS)
    with pytest.raises(BenchError):
        strobe.delays(references, np.array([55.0, 155.0]) * PS, 80 * PS)
    with pytest.raises(BenchError):
        strobe.delays(np.array([]), np.array([55.0]) * PS, 80 * PS)


def test_delays_fail_when_two_references_share_a_target():
    with pytest.raises(BenchError):
        strobe.delays(np.array([10.0, 20.0]) * PS, np.array([40.0]) * PS, 80 * PS)


# duty cycle

def test_spacing_error_of_a_skewed_odd_clock():
    even = np.array([0.0, 166.0, 332.0]) * PS
    assert strobe.spacing_error(even, even[:-1] + 85 * PS) == pytest.approx([2 * PS, 2 * PS])
    assert strobe.spacing_error(even, even[:-1] + 80 * PS) == pytest.approx([-3 * PS, -3 * PS])


def test_spacing_error_fails_on_a_missing_or_extra_edge():
    even = np.array([0.0, 166.0, 332.0]) * PS
    with pytest.raises(BenchError):
        strobe.spacing_error(even, np.array([83.0]) * PS)
    with pytest.raises(BenchError):
        strobe.spacing_error(even, np.array([83.0, 90.0, 249.0]) * PS)
    with pytest.raises(BenchError):
        strobe.spacing_error(even[:1], np.array([83.0]) * PS)


# sampling error and worst pick

def test_sampling_error_signs():
    # 50 ps to the pin, 4 ps aperture, 10 ps CTLE, UI 83.333 ps: 44 - 41.67
    assert strobe.sampling_error(50.0, 4.0, 10.0, 83.333) == pytest.approx(2.3335)
    assert strobe.sampling_error(40.0, 4.0, 10.0, 83.333) == pytest.approx(-7.6665)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert strobe.worst([1.5, -3.0]) == -3.0
    assert strobe.worst([-3.0, 1.5]) == -3.0
    assert strobe.worst([4.0, -2.0]) == 4.0
    assert strobe.worst([-2.0, 4.0]) == 4.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf]])
def test_worst_refuses_empty_or_non_finite(values):
    with pytest.raises(BenchError):
        strobe.worst(values)


# whole clock measurement on synthetic waveforms

def synthetic_clocks(vdd=0.7):
    """Pads crossing at START + 10 ps; CKT rising 12 ps and CKC falling 10 ps after DQS_T crosses; CLK_E rising
    18 ps after DQS_T, CLK_O 19 ps after DQS_C."""
    period, edge = strobe.PERIOD, 20 * PS
    cycles = strobe.CYCLES + 1
    time, pad_t = ramp_clock(period, period / 2, edge, cycles, delay=strobe.START)
    low = vdd * 40 / 90
    pad_t = low + pad_t * (vdd - low) / vdd
    pad_c = vdd + low - pad_t
    crossing = strobe.START + edge / 2

    def clock(after):
        return ramp_clock(period, period / 2, 8 * PS, cycles, delay=crossing + after - 4 * PS, vdd=vdd)[1]

    return {"time": time, "pad_t": pad_t, "pad_c": pad_c, "clock_true": clock(12 * PS),
            "clock_complement": vdd - clock(10 * PS), "clk_e": clock(18 * PS), "clk_o": clock(period / 2 + 19 * PS)}


def test_clock_figures_on_synthetic_waveforms():
    table = synthetic_clocks()
    figures = strobe.clock_figures(table, 0.7)
    assert figures["strobe_delay_ps"] == pytest.approx(18.0, abs=0.05)
    assert figures["strobe_delay_odd_ps"] == pytest.approx(19.0, abs=0.05)
    # the even share is read on CKC falling, not on CKT rising (12 ps)
    assert figures["dqs_amp_share_ps"] == pytest.approx(10.0, abs=0.05)
    assert figures["code_chain_share_ps"] == pytest.approx(8.0, abs=0.05)
    assert figures["clk_duty_error_ps"] == pytest.approx(1.0, abs=0.05)
    assert figures["strobe_cycle_spread_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["dqs_pad_low_mv"] == pytest.approx(0.7 * 40 / 90 * 1e3, abs=0.5)
    assert "code_first_stage_ps" not in figures


@pytest.mark.parametrize("name, replacement", [
    ("clock_complement", lambda table: table["clock_true"]),     # CKC of the wrong sense
    ("clk_e", lambda table: table["clk_o"]),                      # CLK_E on the DQS_C edge
    ("clk_o", lambda table: table["clk_e"]),                      # CLK_O on the DQS_T edge
    ("clk_e", lambda table: 0.7 - table["clk_e"]),                # CLK_E inverted
    ("clk_o", lambda table: np.where(table["time"] > 700 * PS, 0.7, table["clk_o"])),  # CLK_O stops
])
def test_clock_figures_fail_on_a_swapped_or_missing_edge(name, replacement):
    table = synthetic_clocks()
    table[name] = replacement(table)
    with pytest.raises(BenchError):
        strobe.clock_figures(table, 0.7)


def test_clock_figures_fail_on_a_dead_clock():
    time = np.linspace(0, strobe.START + strobe.CYCLES * strobe.PERIOD, 20000)
    _, pad_t = ramp_clock(strobe.PERIOD, strobe.PERIOD / 2, 20 * PS, strobe.CYCLES + 1, delay=strobe.START,
                          step=time[1] - time[0])
    pad_t = pad_t[:time.size]
    flat = np.zeros_like(time)
    table = {"time": time, "pad_t": pad_t, "pad_c": 0.7 - pad_t, "clock_true": flat, "clock_complement": flat,
             "clk_e": flat, "clk_o": flat}
    with pytest.raises(BenchError):
        strobe.clock_figures(table, 0.7)


def test_clock_figures_fail_on_garbled_input():
    table = synthetic_clocks()
    table["clk_e"] = table["clk_e"].copy()
    table["clk_e"][5000] = np.nan
    with pytest.raises(BenchError):
        strobe.clock_figures(table, 0.7)
    table = synthetic_clocks()
    table["clk_o"] = table["clk_o"][:-1]
    with pytest.raises(BenchError):
        strobe.clock_figures(table, 0.7)


# gated clocks: the rest state, CLK_E low and CLK_O high

def pad_table(stimulus, vdd=0.7, step=0.25 * PS, stop=1e-9):
    """Pads and read gate from a run's own stimulus: each driver's level mapped to the pad's read levels (low
    40/90 of VDD, high VDD), as the 40 ohm driver and the ODT set them; the gate as its source gives it."""
    time = np.arange(0.0, stop, step)
    low = vdd * 40 / 90
    table = {"time": time}
    for pin in ("t", "c"):
        drive = np.interp(time, *pwl_points(stimulus, f"vdrive_{pin}"))
        table[f"pad_{pin}"] = np.where(time < strobe.RAMP, drive, low + drive * (vdd - low) / vdd)
    gate = next(line for line in stimulus if line.startswith("vstrobe_en "))
    table["strobe_en"] = np.zeros_like(time) if gate.endswith(" 0 0") else \
        np.interp(time, *pwl_points(stimulus, "vstrobe_en"))
    return table


def resting(table, vdd=0.7, bumps=()):
    """CLK_E at VSS and CLK_O rising to VDD with the ramp, with (clock, time, height) pulses of 10 ps: up on CLK_E,
    down on CLK_O."""
    time = table["time"]
    table["clk_e"] = np.zeros_like(time)
    table["clk_o"] = vdd * np.clip(time / strobe.RAMP, 0, 1)
    for clock, at, height in bumps:
        sign = 1.0 if clock == "clk_e" else -1.0
        table[clock] = table[clock] + sign * height * ((time >= at) & (time < at + 10 * PS))
    return table


def gated_table(vdd=0.7, bumps=()):
    return resting(pad_table(strobe.gated_stimulus(vdd, vdd), vdd, stop=strobe.GATED_SPAN), vdd, bumps)


def test_rest_error_of_known_excursions_in_either_order():
    time = np.arange(0.0, 100 * PS, PS)
    low, high = np.zeros_like(time), np.full_like(time, 0.7)
    up, down = low.copy(), high.copy()
    up[50], down[60] = 0.030, 0.7 - 0.012
    assert strobe.slicer.rest_error(time, {"a": up}, {"b": down}, 0.7, 0.0) == pytest.approx(0.030)
    up[50], down[60] = 0.012, 0.7 - 0.030
    assert strobe.slicer.rest_error(time, {"a": up}, {"b": down}, 0.7, 0.0) == pytest.approx(0.030)
    # two of a kind, the larger second, then first
    assert strobe.slicer.rest_error(time, {"a": low, "b": up}, {}, 0.7, 0.0) == pytest.approx(0.012)
    assert strobe.slicer.rest_error(time, {"b": up, "a": low}, {}, 0.7, 0.0) == pytest.approx(0.012)


def test_rest_error_signs_and_start():
    time = np.arange(0.0, 100 * PS, PS)
    # beyond the rails counts as well, never negative; on the wrong rail: the whole supply
    assert strobe.slicer.rest_error(time, {"a": np.full_like(time, -0.005)}, {}, 0.7, 0.0) == pytest.approx(0.005)
    assert strobe.slicer.rest_error(time, {}, {"b": np.full_like(time, 0.704)}, 0.7, 0.0) == pytest.approx(0.004)
    under = np.zeros_like(time)
    under[30], under[60] = -0.008, 0.003
    assert strobe.slicer.rest_error(time, {"a": under}, {}, 0.7, 0.0) == pytest.approx(0.008)
    assert strobe.slicer.rest_error(time, {"a": -under}, {}, 0.7, 0.0) == pytest.approx(0.008)
    assert strobe.slicer.rest_error(time, {"a": np.full_like(time, 0.7)}, {}, 0.7, 0.0) == pytest.approx(0.7)
    assert strobe.slicer.rest_error(time, {}, {"b": np.zeros_like(time)}, 0.7, 0.0) == pytest.approx(0.7)
    # an excursion before start is left out, one at start is not
    up = np.zeros_like(time)
    up[20], up[40] = 0.050, 0.020
    assert strobe.slicer.rest_error(time, {"a": up}, {}, 0.7, 30 * PS) == pytest.approx(0.020)
    assert strobe.slicer.rest_error(time, {"a": up}, {}, 0.7, 20 * PS) == pytest.approx(0.050)


@pytest.mark.parametrize("case", ["nan", "inf", "short", "none", "late", "time", "vdd"])
def test_rest_error_refuses_missing_or_garbled_input(case):
    time = np.arange(0.0, 100 * PS, PS)
    low, high, vdd, start = {"a": np.zeros_like(time)}, {"b": np.full_like(time, 0.7)}, 0.7, 0.0
    if case == "nan":
        low["a"][10] = np.nan
    elif case == "inf":
        high["b"][10] = np.inf
    elif case == "short":
        high["b"] = high["b"][:-1]
    elif case == "none":
        low, high = {}, {}
    elif case == "late":
        start = 200 * PS
    elif case == "time":
        time = time[::-1].copy()
    else:
        vdd = np.nan
    with pytest.raises(BenchError):
        strobe.slicer.rest_error(time, low, high, vdd, start)


def test_gated_rest_of_known_excursions():
    assert strobe.gated_rest(gated_table(), 0.7) == pytest.approx(0.0, abs=1e-12)
    assert strobe.gated_rest(gated_table(bumps=[("clk_o", 300 * PS, 0.030)]), 0.7) == pytest.approx(0.030)
    assert strobe.gated_rest(gated_table(bumps=[("clk_e", 450 * PS, 0.012), ("clk_o", 300 * PS, 0.005)]),
                             0.7) == pytest.approx(0.012)
    assert strobe.gated_rest(gated_table(bumps=[("clk_e", 450 * PS, 0.005), ("clk_o", 300 * PS, 0.012)]),
                             0.7) == pytest.approx(0.012)
    # after the release too; the power-up ramp itself is not an excursion
    released = strobe.GATED_RELEASE + 200 * PS
    assert strobe.gated_rest(gated_table(bumps=[("clk_e", released, 0.020)]), 0.7) == pytest.approx(0.020)
    assert strobe.gated_rest(gated_table(bumps=[("clk_e", 20 * PS, 0.010)]), 0.7) == pytest.approx(0.0, abs=1e-12)


def test_gated_rest_of_the_old_rest_state_is_the_whole_supply():
    # both clocks high, as the receiver rested before: CLK_E is a whole supply from its rest
    table = gated_table()
    table["clk_e"] = table["clk_o"].copy()
    assert strobe.gated_rest(table, 0.7) == pytest.approx(0.7)
    table = gated_table()
    table["clk_o"], table["clk_e"] = table["clk_e"].copy(), table["clk_o"].copy()
    assert strobe.gated_rest(table, 0.7) == pytest.approx(0.7)


@pytest.mark.parametrize("case", ["nan", "reversed", "short", "never released", "never static", "no toggles"])
def test_gated_rest_refuses_garbled_or_wrong_runs(case):
    table = gated_table()
    time = table["time"]
    if case == "nan":
        table["clk_o"][-10] = np.nan
    elif case == "reversed":
        table["time"] = time[::-1].copy()
    elif case == "short":
        table = {name: values[time < strobe.GATED_FROM] for name, values in table.items()}
    elif case == "never released":
        table["pad_t"] = np.where(time > strobe.GATED_RELEASE, 0.7 * 40 / 90, table["pad_t"])
    elif case == "never static":
        table["pad_t"] = np.where(time > strobe.START + strobe.GATED_CYCLES * strobe.PERIOD, 0.7, table["pad_t"])
    else:
        table["pad_t"] = np.where(time < strobe.GATED_RELEASE, 0.7 * 40 / 90, table["pad_t"])
    with pytest.raises(BenchError):
        strobe.gated_rest(table, 0.7)


def toggle_table(vdd=0.7, bumps=()):
    return resting(pad_table(strobe.toggle_stimulus(vdd, vdd), vdd, stop=strobe.TOGGLE_SPAN), vdd, bumps)


def test_gate_glitch_of_known_bumps_in_either_order():
    first = strobe.TOGGLE_GATES[0]
    assert strobe.gate_glitch(toggle_table(), 0.7) == pytest.approx(0.0, abs=1e-12)
    assert strobe.gate_glitch(toggle_table(bumps=[("clk_e", first + 5 * PS, 0.040)]), 0.7) == pytest.approx(0.040)
    assert strobe.gate_glitch(toggle_table(bumps=[("clk_o", strobe.TOGGLE_GATES[1], 0.025),
                                                  ("clk_e", strobe.TOGGLE_GATES[2], 0.010)]), 0.7) == \
        pytest.approx(0.025)
    assert strobe.gate_glitch(toggle_table(bumps=[("clk_o", strobe.TOGGLE_GATES[1], 0.010),
                                                  ("clk_e", strobe.TOGGLE_GATES[2], 0.025)]), 0.7) == \
        pytest.approx(0.025)
    # before the gate's first change (the pads going static) it is not the gate's glitch
    assert strobe.gate_glitch(toggle_table(bumps=[("clk_e", strobe.TOGGLE_STATIC, 0.050)]), 0.7) == \
        pytest.approx(0.0, abs=1e-12)


def test_gate_glitch_of_a_clock_that_follows_the_gate_is_the_whole_supply():
    # CLK_O following the gate, as when the gated outputs rest low: a whole edge at each change
    table = toggle_table()
    table["clk_o"] = np.where(table["strobe_en"] > 0.35, 0.7, 0.0)
    assert strobe.gate_glitch(table, 0.7) == pytest.approx(0.7)


@pytest.mark.parametrize("case", ["nan", "falls first", "missing change", "dqs toggles", "late gate"])
def test_gate_glitch_refuses_garbled_or_wrong_runs(case):
    table = toggle_table()
    time = table["time"]
    gates = strobe.TOGGLE_GATES
    if case == "nan":
        table["clk_e"][-5] = np.nan
    elif case == "falls first":
        table["strobe_en"] = 0.7 - table["strobe_en"]
    elif case == "missing change":
        table["strobe_en"] = np.where(time > gates[2], 0.7, table["strobe_en"])
    elif case == "dqs toggles":
        table["pad_t"] = np.where((time > gates[1]) & (time < gates[2]), 0.7, table["pad_t"])
    else:
        gates = tuple(at + 3 * strobe.EDGE for at in gates)
    with pytest.raises(BenchError):
        strobe.gate_glitch(table, 0.7, gates)


# deck and stimulus

DECK = (Path(__file__).resolve().parents[2] / "benches" / "strobe.sp").read_text()


def pwl_points(lines, source):
    """The (time, value) points of a source's pwl in deck or stimulus lines."""
    if isinstance(lines, str):
        lines = lines.splitlines()
    line = next(line for line in lines if line.split()[:1] == [source])
    numbers = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_deck_holds_no_source_inside_the_strobe_and_drives_both_pads():
    assert "xstrobe pad_t pad_c strobe_en strobe_on" in DECK
    # the receiver biased with the supplies in every run
    assert "vstrobe_on strobe_on_source 0 pwl(0 0 100p {vdd})" in DECK
    assert "rstrobe_on strobe_on_source strobe_on 100.0" in DECK
    assert "rdrive_t drive_t pad_t 40.0" in DECK and "rdrive_c drive_c pad_c 40.0" in DECK
    assert "odt_array u=4" in DECK
    assert "even_middle" not in DECK
    for bit in range(7):
        assert f"vcode_c{bit} code_c{bit}_source 0 pwl(0 0 100p {{e{bit}*vdd}})" in DECK
    # code 87 = 1010111: C0 C1 C2 C4 C6 high
    assert strobe.odt.code_params(87) == {f"e{bit}": level for bit, level in enumerate([1, 1, 1, 0, 1, 0, 1])}


def test_clock_stimulus_pads_toggle_at_known_instants():
    lines = strobe.clock_stimulus(0.7, 0.6)
    stop = strobe.START + strobe.CYCLES * strobe.PERIOD
    time = np.arange(0.0, stop, 0.1 * PS)
    true = np.interp(time, *pwl_points(lines, "vdrive_t"))
    complement = np.interp(time, *pwl_points(lines, "vdrive_c"))
    first = strobe.START + strobe.EDGE / 2
    expected = first + np.arange(strobe.CYCLES) * strobe.PERIOD
    assert strobe.crossings(time, true, 0.3, "rise") == pytest.approx(expected, abs=0.05 * PS)
    assert strobe.crossings(time, true, 0.3, "fall") == pytest.approx(expected + strobe.PERIOD / 2, abs=0.05 * PS)
    assert strobe.crossings(time, complement, 0.3, "fall") == pytest.approx(expected, abs=0.05 * PS)
    # before START: DQS_T low, DQS_C ramped to VDDQ with the supplies
    assert true[time < strobe.START].max() == pytest.approx(0.0)
    assert complement[(time >= strobe.RAMP) & (time < strobe.START)] == pytest.approx(0.6)


def test_gated_stimulus_holds_the_read_gate_low_toggles_dqs_then_releases_it():
    lines = strobe.gated_stimulus(0.7, 0.7)
    assert "vstrobe_en strobe_en_source 0 0" in lines
    table = pad_table(lines, stop=strobe.GATED_SPAN, step=0.1 * PS)
    time, difference = table["time"], table["pad_t"] - table["pad_c"]
    first = strobe.START + strobe.EDGE / 2
    assert strobe.crossings(time, difference, 0.0, "rise") == \
        pytest.approx(first + np.arange(strobe.GATED_CYCLES) * strobe.PERIOD, abs=0.05 * PS)
    # static from the ramp to START and after the last toggle, both at VDD once released
    static = ((time > strobe.RAMP) & (time < strobe.START)) | \
        ((time > strobe.START + strobe.GATED_CYCLES * strobe.PERIOD) & (time < strobe.GATED_RELEASE))
    assert np.all(difference[static] < -0.3)
    released = time > strobe.GATED_RELEASE + strobe.EDGE
    assert table["pad_t"][released] == pytest.approx(0.7) and table["pad_c"][released] == pytest.approx(0.7)
    assert strobe.GATED_FROM <= strobe.START and strobe.GATED_RELEASE + strobe.PERIOD < strobe.GATED_SPAN


def test_toggle_stimulus_moves_the_gate_only_on_a_static_dqs():
    lines = strobe.toggle_stimulus(0.7, 0.7)
    table = pad_table(lines, stop=strobe.TOGGLE_SPAN, step=0.1 * PS)
    time = table["time"]
    gate = strobe.crossings(time, table["strobe_en"], 0.35, "both")
    assert gate == pytest.approx(strobe.TOGGLE_GATES, abs=0.05 * PS)
    assert strobe.crossings(time, table["strobe_en"], 0.35, "rise") == pytest.approx(strobe.TOGGLE_GATES[0::2],
                                                                                    abs=0.05 * PS)
    # released before TOGGLE_STATIC, static from it, the gate moving only after the pads settle
    released = (time > strobe.RAMP) & (time < strobe.TOGGLE_STATIC)
    assert table["pad_t"][released] == pytest.approx(0.7) and table["pad_c"][released] == pytest.approx(0.7)
    driven = time > strobe.TOGGLE_STATIC + strobe.EDGE
    assert np.all(table["pad_t"][driven] == pytest.approx(0.7 * 40 / 90)) and np.all(table["pad_c"][driven] == 0.7)
    assert strobe.TOGGLE_GATES[0] - strobe.EDGE > strobe.TOGGLE_STATIC + strobe.PERIOD / 2
    assert strobe.TOGGLE_GATES[-1] + strobe.PERIOD / 2 < strobe.TOGGLE_SPAN


def test_dram_drivers_refuse_changes_closer_than_an_edge():
    with pytest.raises(BenchError):
        strobe.dram_drivers(0.7, 2, strobe.START, static_from=strobe.START - 5 * PS)
    with pytest.raises(BenchError):
        strobe.dram_drivers(0.7, 2, strobe.START, release_at=strobe.START + 1.5 * strobe.PERIOD)


def test_read_gate_toggles_at_its_times_and_refuses_bad_ones():
    line = strobe.read_gate(0.7, (200 * PS, 300 * PS))
    time, level = pwl_points([line], "vstrobe_en")
    fine = np.arange(0.0, 400 * PS, 0.1 * PS)
    gate = np.interp(fine, time, level)
    assert strobe.crossings(fine, gate, 0.35, "rise") == pytest.approx([200 * PS], abs=0.05 * PS)
    assert strobe.crossings(fine, gate, 0.35, "fall") == pytest.approx([300 * PS], abs=0.05 * PS)
    assert strobe.read_gate(0.7, 200 * PS) == strobe.read_gate(0.7, [200 * PS])
    for times in ([300 * PS, 200 * PS], [200 * PS, 210 * PS], [5 * PS], []):
        with pytest.raises(BenchError):
            strobe.read_gate(0.7, times)


@pytest.mark.parametrize("make", [strobe.clock_stimulus, strobe.gated_stimulus, strobe.toggle_stimulus,
                                  strobe.opening_stimulus, strobe.supply_step_stimulus,
                                  strobe.supply_sine_stimulus])
def test_runs_start_from_zero_with_every_source_ramped(make):
    tran = [line for line in DECK.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].split()[-1] == "uic"
    for line in DECK.splitlines() + make(0.7, 0.7):
        words = line.split()
        if words and words[0].startswith("v"):
            source = " ".join(words[3:])
            # the supply's sine is 0 V until its delay, after the settling cycles
            assert source == "0" or source.startswith("pwl(0 0 ") or source.startswith("sin(0 "), line
    # the deck's ramp is the bench's RAMP; the supply's move adds to it
    assert "vsupply vdd_ramp 0 pwl(0 0 100p {vdd})" in DECK and strobe.RAMP == 100e-12
    assert "vstrobe_supply vdd_strobe_ramp 0 pwl(0 0 100p {vdd})" in DECK
    assert strobe.RAMP < strobe.START < strobe.START + strobe.SETTLE_CYCLES * strobe.PERIOD
    assert strobe.RAMP < strobe.GATED_FROM < strobe.GATED_SPAN


def test_clock_stimulus_opens_the_read_gate_with_the_supplies():
    assert f"vstrobe_en strobe_en_source 0 pwl(0 0 {strobe.RAMP} 0.7)" in strobe.clock_stimulus(0.7, 0.7)


def test_deck_writes_the_columns_that_the_bench_reads_and_measures_the_strobe_supply():
    lines = DECK.splitlines()
    assert [line for line in lines if line.startswith("wrdata ")] == [
        "wrdata strobe.txt " + " ".join(f"v(xstrobe.{name})" if name.startswith("clock_") else f"v({name})"
                                        for name in strobe.COLUMNS)]
    assert "meas tran strobe_current avg i(vstrobe_supply) from=t_settled to=t_stop" in lines
    assert {"t_stop", "t_settled"} <= set(strobe.spice.parameters(DECK, csparams=False))
    assert set(strobe.GATED_COLUMNS) <= set(strobe.COLUMNS)


class Stop(Exception):
    pass


def test_each_run_sets_its_stop_time_and_parameters_that_the_deck_defines(tmp_path, monkeypatch):
    decks = {}

    def capture(folder, name, text, minutes=30):
        decks[name] = text
        raise Stop

    monkeypatch.setattr(strobe.spice, "run", capture)
    corner = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 0.7, CASES / "header_tt.spice", tmp_path / "cells.spice", tmp_path)
    for name, (_, stop, settled) in strobe.RUNS.items():
        with pytest.raises(Stop):
            strobe.run(corner, tmp_path, name, 87)
        assert f"t_stop={stop!r} t_settled={settled!r}" in decks[name]
        assert (tmp_path / f"{name}_stimulus.spice").read_text().startswith("vstrobe_en strobe_en_source 0 ")
    assert strobe.RUNS["strobe_opening"][1] == strobe.OPENING_START + strobe.OPENING_CYCLES * strobe.PERIOD
    assert strobe.RUNS["strobe_gated"][1] == strobe.GATED_SPAN
    assert strobe.RUNS["strobe_gate_toggle"][1] == strobe.TOGGLE_SPAN


# read gate opening from rest

def opening_table(late_e=(), late_o=(), missing_o=(), drift=0.0, vdd=0.7):
    """Pads and gate as in the opening run; CLK_E 18 ps after each DQS_T rise, CLK_O 19 ps after each DQS_C rise,
    from the gate on. late_x: {edge index: extra delay}; missing_o: CLK_O edges left out; drift moves each later
    edge."""
    table = pad_table(strobe.opening_stimulus(vdd, vdd), vdd, stop=strobe.RUNS["strobe_opening"][1])
    time, period = table["time"], strobe.PERIOD
    crossing = strobe.OPENING_START + strobe.EDGE / 2
    opened = strobe.GATE_OPEN
    true = crossing + np.arange(strobe.OPENING_CYCLES) * period
    complement = true + period / 2
    rises_e = [at + 18 * PS + dict(late_e).get(index, 0.0) + drift * index for index, at in enumerate(true)]
    rises_o = [at + 19 * PS + dict(late_o).get(index, 0.0) + drift * index for index, at in enumerate(complement)
               if index not in missing_o]
    table["clk_e"] = pulse_train(time, rises_e, period / 2)
    table["clk_o"] = vdd - pulse_train(time, [at - period / 2 for at in rises_o], period / 2)
    return table, opened


def test_edge_timing_pairs_one_clock_edge_a_reference():
    references = np.array([10.0, 176.0, 343.0, 510.0]) * PS
    clock = np.array([30.0, 196.0, 200.0, 363.0]) * PS
    timed = strobe.edge_timing(references, clock, 600 * PS, 166.67 * PS)
    assert [at for at, _ in timed] == pytest.approx(references[:3])
    assert timed[0][1] == pytest.approx(20 * PS)
    assert timed[1][1] is None            # two clock edges in its period
    assert timed[2][1] == pytest.approx(20 * PS)
    # 510 ps lies less than a period before the end and is left out; a reference with no clock edge is None
    assert strobe.edge_timing(np.array([10.0]) * PS, np.array([]), 600 * PS)[0][1] is None


def test_gate_settling_of_clocks_steady_from_the_first_edge():
    table, opened = opening_table()
    figures = strobe.gate_settling(table, 0.7, opened)
    assert figures["gate_settle_edges"] == 1
    # the first DQS edge after the gate is DQS_T's rise that ends the static cycle, a UI after it
    assert figures["gate_settle_ps"] == pytest.approx(strobe.UNIT_INTERVAL / PS, abs=0.05)
    assert figures["gate_first_edge_ps"] == pytest.approx(strobe.UNIT_INTERVAL / PS, abs=0.05)


def test_gate_settling_counts_late_and_missing_edges():
    # CLK_O: edge 0 missing, edge 1 late by 3 ps; CLK_E: edge 1 late by 1.5 ps, edge 2 by 0.5 ps (settled)
    table, opened = opening_table(late_e={1: 1.5 * PS, 2: 0.5 * PS}, late_o={1: 3 * PS}, missing_o=(0,))
    figures = strobe.gate_settling(table, 0.7, opened)
    # DQS edges in order: E0 C0 E1 C1 E2 ...; the last unsettled one is C1, the fourth, so the fifth settles
    assert figures["gate_settle_edges"] == 5
    assert figures["gate_settle_ps"] == pytest.approx((strobe.UNIT_INTERVAL + 4 * strobe.PERIOD / 2) / PS, abs=0.05)


def test_gate_settling_fails_when_the_clocks_still_move():
    table, opened = opening_table(drift=0.1 * PS)
    with pytest.raises(BenchError):
        strobe.gate_settling(table, 0.7, opened)


def test_gate_settling_fails_on_a_dead_clock():
    table, opened = opening_table()
    table["clk_o"] = np.zeros_like(table["time"])
    with pytest.raises(BenchError):
        strobe.gate_settling(table, 0.7, opened)


def test_opening_stimulus_opens_the_gate_once_in_the_static_cycle_after_a_release():
    lines = strobe.opening_stimulus(0.7, 0.7)
    table = pad_table(lines, stop=strobe.RUNS["strobe_opening"][1], step=0.1 * PS)
    fine = table["time"]
    assert strobe.crossings(fine, table["strobe_en"], 0.35, "rise") == pytest.approx([strobe.GATE_OPEN], abs=0.05 * PS)
    assert strobe.crossings(fine, table["strobe_en"], 0.35, "fall").size == 0
    # released (both at VDD) from the ramp to the static cycle, DQS_T low and DQS_C high through it
    released = (fine > strobe.RAMP) & (fine < strobe.OPENING_STATIC)
    assert table["pad_t"][released] == pytest.approx(0.7) and table["pad_c"][released] == pytest.approx(0.7)
    static = (fine > strobe.OPENING_STATIC + strobe.EDGE) & (fine < strobe.OPENING_START)
    assert np.all(table["pad_t"][static] - table["pad_c"][static] < -0.3)
    difference = table["pad_t"] - table["pad_c"]
    rises = strobe.crossings(fine, difference, 0.0, "rise")
    rises = rises[rises > strobe.OPENING_STATIC]
    assert rises == pytest.approx(strobe.OPENING_START + strobe.EDGE / 2
                                  + np.arange(strobe.OPENING_CYCLES) * strobe.PERIOD, abs=0.05 * PS)
    # the gate's 50 % a UI from the pad edges either side of it
    assert strobe.GATE_OPEN - (strobe.OPENING_STATIC + strobe.EDGE / 2) == pytest.approx(strobe.UNIT_INTERVAL)
    assert rises[0] - strobe.GATE_OPEN == pytest.approx(strobe.UNIT_INTERVAL, abs=0.05 * PS)
