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


def bench_folder(tmp_path, monkeypatch):
    """benches/ in tmp_path/benches holding bench.sp (DECK, writing out.dat and including part.spice), and a run
    folder tmp_path/run."""
    from munodt.corner import Corner
    benches = tmp_path / "benches"
    benches.mkdir()
    monkeypatch.setattr(spice, "BENCHES", benches)
    (benches / "part.spice").write_text(".param part_ohm=50\n")
    (benches / "bench.sp").write_text(DECK + ".include part.spice\n.control\nrun\nwrdata out.dat v(a)\n.endc\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", folder)


def test_a_run_writes_its_top_file_and_stimulus_in_order(tmp_path, monkeypatch):
    corner = bench_folder(tmp_path, monkeypatch)
    ran = {}

    def capture(folder, name, text, minutes=30):
        ran[name] = text
        return ""

    monkeypatch.setattr(spice, "run", capture)
    spice.run_deck(corner, corner.folder, "one", "bench", {"stop": "200p", "input_0": "0.1"},
                   ["vin a 0 1", ".param input_0=0"], levels=["spice/slicer.spice"])
    lines = ran["one"].splitlines()
    assert lines[0] == "* one: benches/bench.sp at tt" and lines[-1] == ".end"
    assert lines[1].endswith('header.spice"') and lines[2].endswith('cells.spice"') and "slicer.spice" in lines[3]
    assert lines[4].endswith('benches/bench.sp"')
    assert lines[5] == f'.include "{corner.folder / "one_stimulus.spice"}"'
    assert lines[6] == ".param stop=200p input_0=0.1" and len(lines) == 8
    assert (corner.folder / "one_stimulus.spice").read_text() == "vin a 0 1\n.param input_0=0\n"
    # a run with no stimulus includes none, and leaves no other run's file under its name
    (corner.folder / "two_stimulus.spice").write_text("vin a 0 2\n")
    spice.run_deck(corner, corner.folder, "two", "bench")
    assert "stimulus" not in ran["two"] and not (corner.folder / "two_stimulus.spice").exists()
    assert ".param" not in ran["two"]


def test_a_run_removes_the_decks_outputs_and_checks_its_constants_first(tmp_path, monkeypatch):
    corner = bench_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: "")
    (corner.folder / "out.dat").write_text("0 0\n")
    spice.run_deck(corner, corner.folder, "one", "bench", constants={"stop": 100e-12, "part_ohm": 50.0})
    assert not (corner.folder / "out.dat").exists()
    with pytest.raises(BenchError, match="part_ohm"):
        spice.run_deck(corner, corner.folder, "one", "bench", constants={"part_ohm": 51.0})


@pytest.mark.parametrize("params, match", [({"stpo": "1"}, "no .param stpo"),
                                           ({"top": "1"}, "no .param top"),       # a .csparam is no .param
                                           ({"input_1": "1"}, "no .param input_1")])
def test_a_run_refuses_a_parameter_that_neither_deck_nor_stimulus_defines(tmp_path, monkeypatch, params, match):
    corner = bench_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: pytest.fail("ran"))
    with pytest.raises(BenchError, match=match):
        spice.run_deck(corner, corner.folder, "one", "bench", params, ".param input_0=0\n")


def test_a_run_is_refused_a_missing_deck_a_name_that_shadows_an_include_or_a_deck_that_includes_a_run_file(
        tmp_path, monkeypatch):
    corner = bench_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: pytest.fail("ran"))
    with pytest.raises(BenchError, match="missing"):
        spice.run_deck(corner, corner.folder, "one", "absent")
    (spice.BENCHES / "outer.sp").write_text(".include bench.sp\n")
    with pytest.raises(BenchError, match="can't be named bench"):
        spice.run_deck(corner, corner.folder, "bench", "outer")
    (spice.BENCHES / "old.sp").write_text(".include old_stimulus.spice\n")
    with pytest.raises(BenchError, match="not in benches"):
        spice.run_deck(corner, corner.folder, "one", "old")


def test_deck_params_follow_the_decks_includes(tmp_path, monkeypatch):
    bench_folder(tmp_path, monkeypatch)
    (spice.BENCHES / "outer.sp").write_text(".include bench.sp\n.param outer=2\n")
    assert spice.deck_params("outer") == {"stop": "100p", "pad_ohm": "25", "out_load": "1f", "top": "{vdd - 0.005}",
                                          "part_ohm": "50", "outer": "2"}
    assert spice.included_names("outer") == {"bench.sp", "part.spice"}


def test_every_deck_reads_whole_from_benches_and_the_block_decks_agree_with_their_benches():
    """Each deck under benches/ includes only files of benches/ (a run's stimulus comes from its top file), and
    each deck that the termination, demux, model and offset benches run reads as their constants."""
    from munodt import comparator, demux, model, odt, offset
    decks = sorted(path.stem for path in spice.BENCHES.glob("*.sp"))
    for deck in decks:
        spice.deck_text(deck)
    spice.need_deck_params("odt_replica", odt.REPLICA_DECK)
    spice.need_deck_params("odt_pins", odt.PINS_DECK)
    spice.need_deck_params("demux", demux.DECK, rtol=demux.DECK_TOLERANCE)
    spice.need_deck_params("demux_hold", demux.HOLD_DECK, rtol=demux.DECK_TOLERANCE)
    spice.need_deck_params("model_front_dc", {"sweep_points": 201})
    spice.need_deck_params("model_front_tran", {"stop": model.TRAIN_AT + model.TRAIN_BITS * model.UNIT + 0.3e-9},
                           rtol=1e-9)
    for deck in ("model_kickback_clocked", "model_kickback_rest"):
        spice.need_deck_params(deck, {"stop": model.KICK_START + len(model.KICK_LEVELS) * model.KICK_SEGMENT}, rtol=1e-9)
    for kind, fixture in (("ctle", offset.CTLE_FIXTURE), ("cal_cmp", comparator.CAL_FIXTURE)):
        for deck in (f"offset_{kind}_start", f"offset_{kind}_step"):
            spice.need_deck_params(deck, {"stop": comparator.STOP[kind], "clock_at": comparator.CLOCK_AT, **fixture})
    spice.need_deck_params("offset_cal_cmp_timing", {"stop": comparator.STOP["cal_cmp"], "clock_at": comparator.CLOCK_AT,
                                                     **comparator.CAL_FIXTURE})
    spice.need_deck_params("offset_ctle_gain", offset.GAIN_DECK)
    spice.need_deck_params("offset_cal_cmp_noise", comparator.NOISE_DECK)
    for deck in ("model_front_noise",):
        assert deck in decks
