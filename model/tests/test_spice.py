import numpy as np
import pytest

from munodt import spice
from munodt.corner import BenchError

GOOD = "Doing analysis at TEMP = 25\nNo. of Data Rows : 120\ntd = 1.250000e-11 targ= 3e-11 trig= 1.75e-11\n"


def test_a_clean_log_passes_and_gives_its_measures():
    spice.check("deck", GOOD, 0)
    assert spice.measures(GOOD + "gain = -3.5\n") == {"td": 1.25e-11, "gain": -3.5}


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1 a b nothere", "Timestep too small; time = 1e-9",
                                  "run simulation(s) aborted", "Unable to open input file x.spice",
                                  "meas tran td when v(a)=0.35 rise=1 failed!", "Error: measure  td  :no such vector"])
def test_an_error_line_fails(line):
    with pytest.raises(BenchError):
        spice.check("deck", GOOD + line + "\n", 0)


def test_an_exit_code_or_no_analysis_fails():
    with pytest.raises(BenchError):
        spice.check("deck", GOOD, 1)
    with pytest.raises(BenchError):
        spice.check("deck", "Circuit: * empty\n", 0)


def test_recovered_gmin_stepping_is_no_error():
    spice.check("deck", "Warning: singular matrix:  check node a\nNote: Starting gmin stepping\n" + GOOD, 0)


def test_need_names_what_is_missing():
    with pytest.raises(BenchError, match="gain"):
        spice.need({"td": 1.0}, "td", "gain")


def test_read_table_takes_every_other_column(tmp_path):
    path = tmp_path / "t.txt"
    np.savetxt(path, [[0, 1, 0, 10], [1e-12, 2, 1e-12, 20]])
    table = spice.read_table(path, ["a", "b"])
    assert list(table["a"]) == [1, 2] and list(table["b"]) == [10, 20] and list(table["time"]) == [0, 1e-12]
    with pytest.raises(BenchError):
        spice.read_table(path, ["a"])
    with pytest.raises(BenchError):
        spice.read_table(tmp_path / "missing.txt", ["a"])


def test_read_table_drops_a_repeated_time_point(tmp_path):
    # as ngspice wrote the last point of an aperture run twice at ff_hot with doubled wire loads
    path = tmp_path / "run.dat"
    path.write_text(" 1.0e-10 0.1 1.0e-10 0.5\n 2.0e-10 0.2 2.0e-10 0.6\n 4.3333300000e-10 0.7 4.3333300000e-10 0.8\n"
                    " 4.3333300000e-10 0.7 4.3333300000e-10 0.8\n")
    table = spice.read_table(path, ["a", "b"])
    assert list(table["time"]) == [1.0e-10, 2.0e-10, 4.333330e-10]
    assert list(table["b"]) == [0.5, 0.6, 0.8]


# ---------------------------------------------------------------- plain decks in benches/

@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("24408.3p", 24408.3e-12), ("1.5meg", 1.5e6), ("100", 100.0),
                                         ("0.7", 0.7), ("10.9n", 10.9e-9), ("1f", 1e-15), ("1e-9", 1e-9)])
def test_spice_numbers_read_with_their_scale(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["{vdd}", "vdd", "", "1..2"])
def test_a_parameter_expression_is_no_number(text):
    assert spice.spice_number(text) is None


DECK = """* a deck
.param stop=100p                  ; a comment = 5
.param pad_ohm=25 out_load=1f
.csparam stop={stop} top={vdd - 0.005}
vin a 0 {pad_ohm}
"""


def test_deck_params_read_the_defaults_and_keep_a_param_over_its_csparam(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "BENCHES", tmp_path)
    (tmp_path / "bench.sp").write_text(DECK)
    assert spice.deck_params("bench") == {"stop": "100p", "pad_ohm": "25", "out_load": "1f", "top": "{vdd - 0.005}"}
    spice.need_deck_params("bench", {"stop": 100e-12, "pad_ohm": 25.0})


@pytest.mark.parametrize("expected", [{"stop": 101e-12}, {"missing": 1.0}, {"top": 0.695}])
def test_a_deck_that_disagrees_with_its_bench_fails(tmp_path, monkeypatch, expected):
    monkeypatch.setattr(spice, "BENCHES", tmp_path)
    (tmp_path / "bench.sp").write_text(DECK)
    with pytest.raises(BenchError):
        spice.need_deck_params("bench", expected)


def test_the_top_file_includes_the_deck_then_gives_its_parameters(tmp_path, monkeypatch):
    from munodt.corner import Corner
    monkeypatch.setattr(spice, "BENCHES", tmp_path)
    (tmp_path / "bench.sp").write_text(DECK)
    corner = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    lines = spice.bench_top("a run", corner, "bench", {"stop": "200p"}, levels=["spice/slicer.spice"]).splitlines()
    assert lines[0] == "* a run" and lines[-1] == ".end"
    assert lines[1].endswith('header.spice"') and lines[2].endswith('cells.spice"') and "slicer.spice" in lines[3]
    assert lines[4].endswith('bench.sp"') and lines[5] == ".param stop=200p"
    with pytest.raises(BenchError):
        spice.bench_top("a run", corner, "absent", {})


def test_the_block_decks_agree_with_their_benches():
    """Each deck that the termination, demux, model and offset benches run is there and reads as their constants."""
    from munodt import demux, model, odt, offset
    spice.need_deck_params("odt_replica", {"rcal_ohm": odt.RCAL_OHM, "driver_ohm": odt.SOURCE_OHM,
                                           "code_time": odt.STEP_PS * 1e-12, "codes": odt.CODES})
    spice.need_deck_params("odt_pins", {"driver_ohm": odt.SOURCE_OHM, "sweep_start": odt.SWEEP_START,
                                        "sweep_step": odt.SWEEP_STEP, "sweep_margin": odt.SWEEP_TOP_MARGIN})
    spice.need_deck_params("demux", demux.DECK, rtol=demux.DECK_TOLERANCE)
    spice.need_deck_params("model_front_dc", {"sweep_points": 201})
    spice.need_deck_params("model_front_tran", {"stop": model.TRAIN_AT + model.TRAIN_BITS * model.UNIT + 0.3e-9},
                           rtol=1e-9)
    for deck in ("model_kickback_clocked", "model_kickback_rest"):
        spice.need_deck_params(deck, {"stop": model.KICK_START + len(model.KICK_LEVELS) * model.KICK_SEGMENT}, rtol=1e-9)
    for kind in ("ctle", "cal_cmp"):
        spice.need_deck_params(f"offset_{kind}", {"stop": offset.STOP[kind], "clock_at": offset.CLOCK_AT}, rtol=1e-9)
    spice.need_deck_params("offset_ctle", {"vref": offset.VREF, "pad_ohm": offset.PAD_OHM, "out_load": offset.OUT_LOAD})
    spice.need_deck_params("offset_cal_cmp", {"replica_node_ohm": offset.REPLICA_NODE_OHM,
                                              "enable_ohm": offset.ENABLE_OHM, "out_load": offset.OUT_LOAD})
    spice.need_deck_params("offset_ctle_gain", {"vref": offset.VREF, "pad_ohm": offset.PAD_OHM, "dc_step": offset.DC_STEP})
    spice.need_deck_params("offset_cal_cmp_noise", {"replica_node_ohm": offset.REPLICA_NODE_OHM,
                                                    "hold_henry": offset.HOLD_HENRY, "noise_bottom": offset.NOISE_LOW,
                                                    "noise_points": offset.NOISE_POINTS})
    for deck in ("model_front_noise", "offset_ctle_start", "offset_ctle_step", "offset_cal_cmp_start",
                 "offset_cal_cmp_step", "offset_cal_cmp_timing", "demux_divider"):
        assert (spice.BENCHES / f"{deck}.sp").is_file()
