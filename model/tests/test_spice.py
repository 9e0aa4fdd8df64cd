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
