import re
from pathlib import Path

import numpy as np
import pytest

from munodt import driver, spice
from munodt.corner import BenchError

VDD = 0.7
HIGH, LOW = 0.525, 0.175
CODE = 87                                  # highest leg on: 6


def ramp(time, points):
    """A piecewise-linear waveform through (time, value) points."""
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def edge_table(fall_span=20e-12, rise_span=25e-12, fall_start=265e-12, rise_start=470e-12,
               overlap_fall=3e-12, overlap_rise=-2e-12):
    """A driver run whose pad ramps linearly: its 20-80 % time is 0.6 of the span. The pull-down's gate passes 30 %
    of VDD 5 ps after each data edge; the pull-up's highest leg's gate passes 70 % of VDD overlap_fall after it
    on the falling edge (turning off), and overlap_rise before it on the rising edge (turning on)."""
    time = np.arange(0, driver.T_STOP, 0.25e-12)
    on = VDD * driver.ON_FRACTION
    table = {"time": time,
             "pad": ramp(time, [(0, HIGH), (fall_start, HIGH), (fall_start + fall_span, LOW),
                                (rise_start, LOW), (rise_start + rise_span, HIGH), (1, HIGH)])}
    # gates: 10 ps ramps through the threshold, placed so that the crossing falls where wanted
    down_on, down_off = driver.T_FALL + 5e-12, driver.T_RISE + 5e-12
    table["down_data"] = ramp(time, [(0, 0), (down_on - 3e-12, 0), (down_on + 7e-12, VDD),
                                     (down_off - 7e-12, VDD), (down_off + 3e-12, 0), (1, 0)])
    up_off = down_on + overlap_fall          # passes 70 % of VDD, rising
    up_on = down_off - overlap_rise          # passes 70 % of VDD, falling
    gate = ramp(time, [(0, 0), (up_off - 7e-12, 0), (up_off + 3e-12, VDD),
                       (up_on - 3e-12, VDD), (up_on + 7e-12, 0), (1, 0)])
    for leg in range(driver.LEGS):
        table[f"up_gate{leg}"] = gate if (CODE >> leg) & 1 else np.full_like(time, VDD)
        # 3.5 mA from the pull-up while high, 3.5 mA into the pull-down while low
        table[f"up_leg{leg}"] = np.full_like(time, 0.5e-3)
        table[f"down_leg{leg}"] = np.full_like(time, 0.5e-3)
    assert ramp([up_off], [(up_off - 7e-12, 0), (up_off + 3e-12, VDD)])[0] == pytest.approx(0.7 * VDD)
    assert on == pytest.approx(ramp([down_on], [(down_on - 3e-12, 0), (down_on + 7e-12, VDD)])[0])
    return table


# ------------------------------------------------------------------ codes

def test_word_params_bit_order():
    assert spice.word_params("f", 60) == {"f0": 0, "f1": 0, "f2": 1, "f3": 1, "f4": 1, "f5": 1, "f6": 0}
    assert spice.word_params("e", 87) == {"e0": 1, "e1": 1, "e2": 1, "e3": 0, "e4": 1, "e5": 0, "e6": 1}


@pytest.mark.parametrize("code", [128, -1, 1.5, "60", True, None])
def test_word_params_refuses(code):
    with pytest.raises(BenchError):
        spice.word_params("f", code)


# ------------------------------------------------------------------ edges

def test_edge_figures_known_answer():
    figures = driver.edge_figures(edge_table(), VDD, CODE)
    assert figures["driver_fall_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["driver_rise_ps"] == pytest.approx(15.0, abs=0.05)
    assert figures["driver_overlap_ps"] == pytest.approx(3.0, abs=0.05)
    # pad midpoints: fall at 265 + 10 ps, rise at 470 + 12.5 ps, each from its data edge's middle (+5 ps)
    assert figures["driver_skew_ps"] == pytest.approx((482.5 - 455) - (275 - 255), abs=0.05)
    assert figures["driver_up_ohm"] == pytest.approx((VDD - HIGH) / 3.5e-3, rel=1e-3)
    assert figures["driver_down_ohm"] == pytest.approx(LOW / 3.5e-3, rel=1e-3)


def test_edge_figures_tell_the_edges_apart():
    figures = driver.edge_figures(edge_table(fall_span=30e-12, rise_span=15e-12), VDD, CODE)
    assert figures["driver_fall_ps"] == pytest.approx(18.0, abs=0.05)
    assert figures["driver_rise_ps"] == pytest.approx(9.0, abs=0.05)


def test_overlap_takes_the_worse_edge_with_its_sign():
    figures = driver.edge_figures(edge_table(overlap_fall=-4e-12, overlap_rise=2.5e-12), VDD, CODE)
    assert figures["driver_overlap_ps"] == pytest.approx(2.5, abs=0.05)
    figures = driver.edge_figures(edge_table(overlap_fall=-4e-12, overlap_rise=-1e-12), VDD, CODE)
    assert figures["driver_overlap_ps"] == pytest.approx(-1.0, abs=0.05)


def test_overlap_follows_the_highest_leg_on():
    table = edge_table()
    table["up_gate6"] = np.full_like(table["time"], VDD)     # a leg that is off never crosses
    with pytest.raises(BenchError):
        driver.edge_figures(table, VDD, CODE)
    assert driver.edge_figures(edge_table(), VDD, CODE)["driver_overlap_ps"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("garble", ["missing", "nan", "time", "no_fall", "unsettled", "no_current", "short"])
def test_edge_figures_refuse_garbled_runs(garble):
    table = edge_table()
    if garble == "missing":
        del table["down_data"]
    elif garble == "nan":
        table["pad"][100] = np.nan
    elif garble == "time":
        table["time"] = table["time"][::-1].copy()
    elif garble == "no_fall":
        table["pad"] = np.full_like(table["time"], HIGH)
    elif garble == "unsettled":
        table["pad"] = table["pad"] + 0.02 * np.sin(table["time"] / 3e-12)
    elif garble == "no_current":
        for leg in range(driver.LEGS):
            table[f"down_leg{leg}"] = -table[f"down_leg{leg}"]
    elif garble == "short":
        table["pad"] = table["pad"][:-1]
    with pytest.raises(BenchError):
        driver.edge_figures(table, VDD, CODE)


def test_crossing_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert driver.crossing(time, values, 0.25, 0.0, 1) == pytest.approx(0.25)
    assert driver.crossing(time, values, 0.25, 0.0, -1) == pytest.approx(1.75)
    assert driver.crossing(time, values, 0.25, 1.8, 1) == pytest.approx(2.25)
    with pytest.raises(BenchError):
        driver.crossing(time, values, 2.0, 0.0, 1)


# ------------------------------------------------------------------ pad capacitance

def cap_values(**changes):
    values = {"pad_cap_driver": 37.4e-15, "pad_cap_termination": 8.2e-15, "pad_ohm_driver": 50.37,
              "pad_ohm_termination": 50.41}
    values.update(changes)
    return values


def test_pad_cap_known_answer():
    assert driver.pad_cap_figures(cap_values()) == pytest.approx(29.2, abs=1e-6)


@pytest.mark.parametrize("changes", [{"pad_ohm_driver": 60.0}, {"pad_cap_driver": -1e-15},
                                     {"pad_cap_termination": float("nan")}])
def test_pad_cap_refuses(changes):
    with pytest.raises(BenchError):
        driver.pad_cap_figures(cap_values(**changes))


def test_pad_cap_refuses_a_missing_value():
    values = cap_values()
    del values["pad_cap_termination"]
    with pytest.raises(BenchError):
        driver.pad_cap_figures(values)


# ------------------------------------------------------------------ the driver on the read pads

ROOT = Path(__file__).resolve().parents[2]


def transistors(cell):
    """BSIM-CMG instances of an xschem leaf."""
    return len(re.findall(r"^C \{asap7/[np]fet\.sym\}", (ROOT / "cells" / f"{cell}.sch").read_text(), re.M))


def test_the_driver_adds_at_most_40_instances_to_a_read_pad_and_says_how_many():
    text = (ROOT / "spice/driver.spice").read_text()
    body = text.split(".subckt driver", 1)[1]
    cells = [spice.instance_cell(line) for line in body.splitlines() if line.startswith(("X", "x"))]
    assert sorted(cells) == ["nmos_array", "odt_array", "predriver", "predriver"]
    added = transistors("nmos_array") + 2 * transistors("predriver")
    assert added == 16 and added <= 40
    assert re.search(rf"\b{added} BSIM-CMG instances", text)


def test_the_lane_ties_every_pull_down_bit_high():
    from munodt import lane

    assert lane.PULL_DOWN == 127
    line = next(line for line in (ROOT / "benches/lane_bench.spice").read_text().replace("\n+", " ").splitlines()
                if line.startswith("Xpins"))
    nodes = line.split()[1:]
    assert nodes[10:17] == [f"c{bit}" for bit in range(7)]
    assert nodes[17:24] == ["f"] * 7
    assert re.search(r"^Vf f_source 0 pwl\(0 0 100p \{vdd\}\)$", (ROOT / "benches/lane_bench.spice").read_text(), re.M)


def test_every_instance_gives_its_subcircuit_all_its_ports():
    """Every X line of the IP's levels and of the lane decks names as many nodes as its subcircuit has ports."""
    texts = [(ROOT / "build/netlists" / name).read_text() for name in sorted(p.name for p in
             (ROOT / "build/netlists").glob("*.spice"))] if (ROOT / "build/netlists").is_dir() else []
    levels = sorted((ROOT / "spice").glob("*.spice"))
    decks = [ROOT / "benches" / name for name in ("lane.sp", "lane_bench.spice", "lane_gate.sp", "write_lane.sp",
                                                  "gate_timing.sp", "ser.sp", "write_strobe.sp")]
    cells = {}
    for text in texts + [path.read_text() for path in levels]:
        for name, lines in spice.subcircuits(text).items():
            cells[name] = len([word for word in lines[0].split()[2:] if "=" not in word])
    assert {"rx_path", "munodt_rx", "tx_path", "tx_path_read", "gate_timing", "pin_drivers", "munodt"} <= set(cells)
    checked = 0
    for path in levels + decks:
        for name, lines in [("deck", path.read_text().replace("\n+", " ").splitlines())] + list(
                spice.subcircuits(path.read_text()).items()):
            for line in lines:
                if line[:1] not in ("X", "x"):
                    continue
                cell = spice.instance_cell(line)
                if cell in cells:
                    nodes = [word for word in line.split()[1:] if "=" not in word][:-1]
                    assert len(nodes) == cells[cell], f"{path.name}: {line}"
                    checked += 1
    assert checked > 40
