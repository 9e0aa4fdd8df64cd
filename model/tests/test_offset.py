"""Offset bench: mismatch copies, the parallel flip search, the statistics, and known answers on transistors."""

import os
from pathlib import Path

import numpy as np
import pytest

from munodt import comparator, logic, offset
from munodt.corner import ROOT, BenchError, Corner

CELLS = """.subckt pair INP INN OUT VDD VSS wl=0.15f
Na out INP tail VSS nmos_lvt nfin=16 l=20n
Nb out INN tail VSS nmos_lvt nfin=4 l=20n
xload out VDD load wl={wl}
Cw1 out VSS 'wl*cap_scale' m=1
.ends
.subckt load A B wl=0.15f
Np A A B B pmos_lvt nfin=1 l=20n
.ends
"""


# ---------------------------------------------------------------- copies and draws

def test_a_copy_renames_the_cell_and_its_children_and_shifts_every_device():
    cells = comparator.subcircuits(CELLS)
    copy = comparator.mismatched_copy(cells, "pair", "s3", lambda device, nfin: 0.001 * nfin)
    assert copy.name == "pair_s3"
    assert ".subckt pair_s3 INP INN OUT VDD VSS" in copy.text
    assert ".subckt load_s3 A B" in copy.text
    assert "xload out VDD load_s3 wl={wl}" in copy.text
    assert copy.shifts == {"Na": (16, 0.016), "Nb": (4, 0.004), "xload.Np": (1, 0.001)}
    assert "nfin=16 l=20n delvtrand=1.600000e-02" in copy.text
    # the child is defined before the cell that uses it, the wire load is untouched
    assert copy.text.index(".subckt load_s3") < copy.text.index(".subckt pair_s3")
    assert "Cw1 out VSS 'wl*cap_scale' m=1" in copy.text


def test_seeded_draws_repeat_and_scale_with_fins():
    first, again = comparator.seeded_draw(7), comparator.seeded_draw(7)
    assert [first("a", 4), first("b", 100)] == [again("a", 4), again("b", 100)]
    draw = comparator.seeded_draw(11)
    many = np.array([draw("n", 25) for _ in range(20000)])
    assert many.std() == pytest.approx(0.015 / 5, rel=0.03)
    assert abs(many.mean()) < 0.0001


def test_a_device_without_a_numeric_fin_count_is_refused():
    cells = comparator.subcircuits(".subckt odd A B u=4\nNx A B B B pmos_lvt nfin='u*2' l=20n\n.ends\n")
    with pytest.raises(BenchError, match="nfin"):
        comparator.mismatched_copy(cells, "odd", "s1", comparator.seeded_draw(1))


def test_an_unknown_child_is_refused():
    cells = comparator.subcircuits(".subckt top A\nxa A missing\n.ends\n")
    with pytest.raises(BenchError, match="missing"):
        comparator.mismatched_copy(cells, "top", "s1", comparator.seeded_draw(1))


# ---------------------------------------------------------------- the search

def test_bisect_finds_every_threshold_within_the_resolution():
    thresholds = np.array([-0.0123, 0.0, 0.0377, -0.059])
    calls = []

    def decide(values):
        calls.append(values.copy())
        return values > thresholds

    found = comparator.bisect(decide, 4, 0.060, 0.1e-3)
    assert np.all(np.abs(found - thresholds) <= 0.05e-3)
    assert len(calls) == 11      # 120 mV down to 0.1 mV, every instance saw both answers


def test_bisect_checks_an_end_that_no_decision_confirmed_and_refuses_a_flip_beyond_it():
    found = comparator.bisect(lambda values: values > 0.0599, 1, 0.060, 1e-3)
    assert found[0] == pytest.approx(0.0599, abs=1e-3)
    with pytest.raises(BenchError, match="does not flip"):
        comparator.bisect(lambda values: values > 0.07, 1, 0.060, 1e-3)
    with pytest.raises(BenchError, match="does not flip"):
        comparator.bisect(lambda values: np.ones(values.shape, bool), 1, 0.060, 1e-3)


def test_decisions_read_the_difference_and_refuse_an_undecided_latch():
    values = {"decision_0": 0.69, "complement_0": 0.01, "decision_1": 0.0, "complement_1": 0.7}
    assert list(comparator.decisions(values, 0.7, 2, "run")) == [True, False]
    with pytest.raises(BenchError, match="not decided"):
        comparator.decisions({"decision_0": 0.5, "complement_0": 0.3}, 0.7, 1, "run")
    with pytest.raises(BenchError, match="printed no"):
        comparator.decisions({"decision_0": 0.5}, 0.7, 1, "run")


def test_three_sigma_is_mean_magnitude_plus_three_sample_sigmas():
    values = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-3
    total, mean, sigma = offset.three_sigma(-values)
    assert mean == pytest.approx(-2.5e-3)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert total == pytest.approx(2.5e-3 + 3 * sigma)
    with pytest.raises(BenchError):
        offset.three_sigma([1.0])


def test_chosen_parts_keep_the_bench_order_and_the_odt_part_needs_the_comparator():
    assert offset.chosen_parts(()) == ["ctle", "cal_cmp", "odt"]
    assert offset.chosen_parts(("cal_cmp",)) == ["cal_cmp"]
    assert offset.chosen_parts(("odt", "cal_cmp")) == ["cal_cmp", "odt"]
    for parts in (("odt",), ("ctle", "odt"), ("comparator",)):
        with pytest.raises(BenchError):
            offset.chosen_parts(parts)


def test_a_part_alone_needs_only_its_own_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cal_cmp IN OUT\nR1 IN OUT 1k\n.ends\n")
    corner = Corner("tt", "tt", 0.7, 25, 1, 1, 0.7, netlist, netlist, tmp_path)
    offset.require_cells(corner, ["cal_cmp"])
    with pytest.raises(BenchError, match="ctle"):
        offset.require_cells(corner, ["ctle", "cal_cmp"])


def test_the_histogram_draws_the_parts_that_ran(tmp_path):
    values = np.linspace(-3e-3, 3e-3, 40)
    offset.histogram_plot(tmp_path / "cal.png", "tt", cal=values)
    offset.histogram_plot(tmp_path / "both.png", "tt", values, values / 3)
    assert (tmp_path / "cal.png").stat().st_size > 1000 and (tmp_path / "both.png").stat().st_size > 1000


def test_the_node_pattern_copies_instance_zero_to_every_instance():
    assert comparator.INSTANCE_NODE.match("xslicer_0.xlatch.drain_p").groups() == ("xslicer", ".xlatch.drain_p")
    assert comparator.INSTANCE_NODE.match("clock_in_0").groups() == ("clock_in", "")
    assert comparator.INSTANCE_NODE.match("en_source") is None


# ---------------------------------------------------------------- the calibration comparator in the loop

def test_noise_rows_repeat_with_the_seed_and_make_one_row_a_decision():
    node = np.linspace(0.30, 0.40, 128)
    noise = logic.decision_noise(1e-3, rows=5)
    assert np.array_equal(noise, logic.decision_noise(1e-3, rows=5))
    table = logic.above_table(node, 0.7, 0.0, noise)
    assert table.shape == (5, 128)
    for row, value in zip(table, noise):
        assert np.array_equal(row, node > 0.35 + value)


# ---------------------------------------------------------------- known answers on transistors

def kit_corner(folder):
    """The typical corner on the kit's models, with the cells that make netlists writes."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
    netlists = [ROOT / "build" / "netlists" / f"{name}.spice" for name in ("ctle", "strongarm", "sr_latch", "cal_cmp")]
    if missing := [path for path in netlists + [pdk / "ngspice" / "7nm_TT.pm"] if not path.is_file()]:
        raise BenchError(f"{missing[0]} is missing: make netlists, and the kit under PDK_ROOT")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk / 'osdi' / 'bsimcmg.osdi'}\n")
    header = folder / "header.spice"
    header.write_text(f".include {pdk / 'ngspice' / '7nm_TT.pm'}\n.option seed=1 method=gear\n.temp 25\n"
                      ".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n.param vddq=0.7\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in netlists))
    return Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 0.7, header, netlist, folder)


def test_a_planted_threshold_on_an_input_device_moves_the_cal_cmp_flip_by_itself(tmp_path, monkeypatch):
    """delvtrand = +5 mV on Ninput_p acts as IN raised by 5 mV, so IN flips 5 mV lower; on Ninput_n, 5 mV
    higher. No other device is shifted. A finer search than the bench's, to hold the answer tighter."""
    monkeypatch.setattr(comparator, "CAL_RESOLUTION", 0.05e-3)
    corner = kit_corner(tmp_path)
    flips, instances = comparator.cal_cmp_offsets(corner, tmp_path, planted=[{}, {"Ninput_p": 0.005},
                                                                          {"Ninput_n": 0.005}])
    assert instances[1].shifts["Ninput_p"][1] == 0.005 and instances[1].shifts["Ninput_n"][1] == 0.0
    resolution = comparator.CAL_RESOLUTION
    assert flips[1] - flips[0] == pytest.approx(-0.005, abs=1.5 * resolution)
    assert flips[2] - flips[0] == pytest.approx(0.005, abs=1.5 * resolution)


def test_a_planted_threshold_on_the_slicer_input_moves_the_ctle_search_by_itself(tmp_path, monkeypatch):
    """delvtrand = +10 mV on the clocked slicer's Ninput_p: the slicer flips 10 mV lower at its input, which the
    search finds at the CTLE input and the DC gain refers back. A finer search than the bench's."""
    monkeypatch.setattr(offset, "CTLE_RESOLUTION", 0.25e-3)
    corner = kit_corner(tmp_path)
    cells = comparator.block_cells(corner)
    instances = []
    for k, planted in enumerate(({}, {"xlatch.Ninput_p": 0.010})):
        draw = comparator.planted_draw(planted)
        instances.append((comparator.mismatched_copy(cells, "ctle", f"s{k}", draw),
                          comparator.mismatched_copy(cells, "slicer", f"s{k}", draw),
                          comparator.mismatched_copy(cells, "slicer", f"r{k}", comparator.planted_draw({}))))
    flips = comparator.bisect(offset.ctle_search(corner, tmp_path, instances), 2, offset.CTLE_BRACKET,
                          offset.CTLE_RESOLUTION)
    gain, _ = offset.ctle_dc_gain(corner, tmp_path)
    assert gain * (flips[1] - flips[0]) == pytest.approx(-0.010, abs=gain * 1.5 * offset.CTLE_RESOLUTION)


def test_shares_recover_known_sensitivities():
    generator = np.random.default_rng(3)
    copies = []
    for _ in range(40):
        a, b, c, d = generator.normal(0, 0.003, 4)
        copies.append(comparator.Copy("x", "", {"Na": (1, a), "Nb": (1, b), "Nc": (1, c), "Nd": (1, d)}))
    offsets = [-1.0 * (cp.shifts["Na"][1] - cp.shifts["Nb"][1]) + 0.3 * (cp.shifts["Nc"][1] - cp.shifts["Nd"][1])
               + 0.001 for cp in copies]
    rows, r2 = offset.shares(offsets, {"x": copies}, [("x", "Nc", "Nd"), ("x", "Na", "Nb")])
    assert r2 == pytest.approx(1.0)
    assert rows[0][0] == "x Na/Nb" and rows[0][1] == pytest.approx(-1.0)
    assert rows[1][1] == pytest.approx(0.3)


def test_pin_noise_integrates_the_density_times_the_transfer(tmp_path):
    """A flat 10 nV/rtHz at the source through a flat transfer of one half, 1 MHz to 10 GHz: 5 nV/rtHz over
    10 GHz less 1 MHz."""
    frequency = np.logspace(6, 10, 161)
    np.savetxt(tmp_path / "cal_cmp_noise.dat", np.column_stack([frequency, np.full(161, 10e-9)]))
    ac = np.logspace(6, 10.02, 170)
    np.savetxt(tmp_path / "cal_cmp_transfer.dat", np.column_stack([ac, np.full(170, 0.5)]))
    assert comparator.pin_noise(tmp_path) == pytest.approx(5e-9 * np.sqrt(1e10 - 1e6), rel=1e-9)
    np.savetxt(tmp_path / "cal_cmp_transfer.dat", np.column_stack([ac[10:], np.full(160, 0.5)]))
    with pytest.raises(BenchError, match="cover"):
        comparator.pin_noise(tmp_path)


def test_the_cal_cmp_offset_is_the_same_through_either_input(tmp_path, monkeypatch):
    """One input pair behind matched switches (review W1): the nominal flip through PD (SEL high) equals the flip
    through IN within the search's resolution, and a planted +5 mV on Ninput_p moves the flip through PD 5 mV
    lower, as through IN."""
    monkeypatch.setattr(comparator, "CAL_RESOLUTION", 0.05e-3)
    corner = kit_corner(tmp_path)
    flips, _ = comparator.cal_cmp_offsets(corner, tmp_path, planted=[{}, {}, {"Ninput_p": 0.005}],
                                          inputs=["IN", "PD", "PD"])
    resolution = comparator.CAL_RESOLUTION
    assert flips[1] - flips[0] == pytest.approx(0.0, abs=1.5 * resolution)
    assert flips[2] - flips[1] == pytest.approx(-0.005, abs=1.5 * resolution)


def test_a_cal_search_refuses_an_input_that_the_comparator_does_not_have(tmp_path):
    copy = comparator.Copy("cal_cmp_s0", "", {})
    with pytest.raises(BenchError):
        comparator.cal_search(None, tmp_path, [copy], inputs=["RCAL"])
    with pytest.raises(BenchError):
        comparator.cal_search(None, tmp_path, [copy, copy], inputs=["IN"])
