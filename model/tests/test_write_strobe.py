import numpy as np
import pytest

from munodt import spice, write_strobe
from munodt.corner import BenchError
from waveforms import pulse_train

VDD = 0.7
PERIOD = write_strobe.PERIOD
UI = write_strobe.UNIT_INTERVAL
FIRST_RISE = 340e-12                      # DQ pad's first rising crossing


def pads(rise_delay=45e-12, fall_delay=37e-12, swap=False):
    """A DQ pad from VDD/2 to VDD, 1010 from FIRST_RISE; DQS_T crossing rise_delay after each DQ rising crossing
    and fall_delay after each falling one, DQS_C its complement."""
    time = np.arange(0, write_strobe.STOP, 0.25e-12)
    rises = FIRST_RISE + PERIOD * np.arange(6)
    dq = VDD / 2 + pulse_train(time, rises, UI, vdd=VDD / 2)
    true = pulse_train(time, rises + rise_delay, UI + fall_delay - rise_delay, vdd=VDD)
    complement = VDD - true
    if swap:
        true, complement = complement, true
    return {"time": time, "dq": dq, "dqs_t": true, "dqs_c": complement}


def test_delay_is_the_mean_of_both_edges():
    figures = write_strobe.pad_figures(pads(), VDD)
    assert figures["write_strobe_delay_ps"] == pytest.approx(41.0, abs=0.01)
    assert figures["write_strobe_rise_ps"] == pytest.approx(45.0, abs=0.01)
    assert figures["write_strobe_fall_ps"] == pytest.approx(37.0, abs=0.01)


def test_edge_offset_from_the_eye_centre():
    # rise: 45 - UI/2 = 3.33 ps; fall: 37 - UI/2 = -4.67 ps
    figures = write_strobe.pad_figures(pads(), VDD)
    assert figures["write_strobe_edge_offset_ps"] == pytest.approx(UI / 2 * 1e12 - 37.0, abs=0.01)


def test_swapped_dqs_pads_read_a_ui_late():
    figures = write_strobe.pad_figures(pads(swap=True), VDD)
    assert figures["write_strobe_delay_ps"] == pytest.approx(41.0 + UI * 1e12, abs=0.01)


def test_inverting_chain_pairs_opposite_edges():
    figures = write_strobe.pad_figures(pads(swap=True), VDD, inverting=True)
    assert figures["write_strobe_delay_ps"] == pytest.approx(41.0, abs=0.01)


def test_dqs_that_stops_fails():
    table = pads()
    stopped = table["time"] > 900e-12
    table["dqs_t"][stopped], table["dqs_c"][stopped] = VDD, 0.0
    with pytest.raises(BenchError, match="no (rising|falling) output crossing"):
        write_strobe.pad_figures(table, VDD)


def test_flat_dqs_fails():
    table = pads()
    table["dqs_t"] = np.full_like(table["time"], VDD)
    with pytest.raises(BenchError, match="DQS pads swing"):
        write_strobe.pad_figures(table, VDD)


def test_missing_or_garbled_column_fails():
    table = pads()
    del table["dqs_c"]
    with pytest.raises(BenchError, match="no column dqs_c"):
        write_strobe.pad_figures(table, VDD)
    table = pads()
    table["dq"][100] = np.nan
    with pytest.raises(BenchError, match="not a finite column"):
        write_strobe.pad_figures(table, VDD)


def test_short_run_fails():
    table = {name: values[:4000] for name, values in pads().items()}
    with pytest.raises(BenchError, match="before its last measured period"):
        write_strobe.pad_figures(table, VDD)


def test_unsettled_delay_fails():
    table = pads()
    late = table["time"] > 1000e-12
    table["dqs_t"][late] = pads(rise_delay=46e-12, fall_delay=38e-12)["dqs_t"][late]
    table["dqs_c"][late] = VDD - table["dqs_t"][late]
    with pytest.raises(BenchError, match="not settled"):
        write_strobe.pad_figures(table, VDD)


def test_cell_delay_over_cells_and_edges():
    time = np.arange(0, write_strobe.STOP, 0.25e-12)
    rises = write_strobe.START + PERIOD * np.arange(7)
    first = pulse_train(time, rises, UI)
    # first cell: 10 ps falling out, 12 ps rising out; second: 16 and 18 ps; each inverts
    middle = VDD - pulse_train(time, rises + 10e-12, UI + 2e-12)
    last = pulse_train(time, rises + 10e-12 + 18e-12, UI + 2e-12 - 2e-12)
    table = {"time": time, "dqs_data": first, "stage1": middle, "dqs_delayed": last}
    assert write_strobe.cell_delay(table, VDD, chain=["dqs_data", "stage1", "dqs_delayed"]) == pytest.approx((11.0 + 17.0) / 2, abs=0.01)


def test_cell_whose_output_stays_fails():
    time = np.arange(0, write_strobe.STOP, 0.25e-12)
    rises = write_strobe.START + PERIOD * np.arange(7)
    table = {"time": time, "dqs_data": pulse_train(time, rises, UI), "stage1": np.full_like(time, VDD),
             "dqs_delayed": pulse_train(time, rises, UI)}
    with pytest.raises(BenchError, match="cell 1: no falling output crossing"):
        write_strobe.cell_delay(table, VDD, chain=["dqs_data", "stage1", "dqs_delayed"])


def test_instances_expand_subcircuits():
    text = """.subckt leaf A B
N1 A B 0 0 nmos_slvt nfin=1 l=20n
N2 A B 0 0 pmos_slvt nfin=1 l=20n
r1 A B 1k
.ends
.subckt write_strobe IN OUT
x1 IN mid leaf
x2 mid OUT leaf u=2
c1 OUT 0 1f
N3 0 OUT 0 0 nmos_slvt nfin=4 l=20n
.ends
"""
    assert write_strobe.instances(text) == 5
    with pytest.raises(BenchError, match="no subcircuit leaf"):
        write_strobe.instances(text.split(".ends", 1)[1])


def test_deck_defaults_are_the_bench_constants():
    spice.need_deck_params("write_strobe", write_strobe.DECK, write_strobe.DECK_RTOL)


def test_product_is_two_cells_and_not_inverting():
    text = (write_strobe.ROOT / "spice/write_strobe.spice").read_text()
    cells = [line for line in spice.subcircuits(text)["write_strobe"] if line.lower().startswith("x")]
    assert len(cells) == len(write_strobe.CHAIN) - 1
    assert not write_strobe.INVERTING
