import numpy as np
import pytest

from munodt import eye, prbs, write_lane
from munodt.corner import BenchError
from waveforms import ramped

VDD = 0.7
VDDQ = 0.6                     # unequal to VDD, so that deciding against the wrong supply moves every figure
UNIT = write_lane.UNIT
START = 1.5e-9                 # the first data bit at the DRAM pad
PREAMBLE = write_lane.CROSSINGS * write_lane.PREAMBLE
EDGE = 20e-12
DELAY = 150e-12                # IP pad to DRAM pad


def nrz(time, bits, start, low, high, edge=EDGE, first=1):
    """Levels of bits, bit k from start + k UI, each change an edge-long ramp centred on the bit's start; level
    first before them."""
    levels = np.where(np.r_[first, bits] == 1, high, low)
    return ramped(time, levels, start + np.arange(len(bits)) * UNIT, edge)


def table(bits=None, shift=0.0, strobe_swing=0.2, moved=0.0, low=0.5, high=1.0):
    """A write burst's waveforms: DQ at the DRAM pad between low and high VDDQ, parked high, carrying bits from
    START + moved; DQS undriven (both pads alike) until START - 12 UI, parked low, then toggling from START - 8 UI
    for the preamble's 8 crossings, the bits' and 8 of postamble, parked low after; each crossing shift after the
    middle of a UI. The preamble's first pulse hardly crosses, as a DQS coming out of park does."""
    bits = prbs.prbs7(300) if bits is None else np.asarray(bits)
    time = np.arange(0, START + (bits.size + 10) * UNIT, 0.25e-12)
    toggling = 1 - np.arange(bits.size + 2 * PREAMBLE) % 2
    begin = START - PREAMBLE * UNIT + UNIT / 2 + shift
    strobe = nrz(time, toggling, begin, -strobe_swing, strobe_swing, first=0)
    strobe = np.where(time < START - 12 * UNIT, 0.0, strobe)
    runt = (time > begin) & (time < begin + UNIT)
    strobe = np.where(runt, np.minimum(strobe, 0.01), strobe)
    sent = np.r_[bits, np.ones(PREAMBLE, dtype=int)]
    result = {name: np.zeros(time.size) for name in write_lane.COLUMNS}
    result.update({"time": time, "dq": nrz(time, sent, START + moved, low * VDDQ, high * VDDQ),
                   "dqs_t": VDDQ * 0.75 + strobe / 2, "dqs_c": VDDQ * 0.75 - strobe / 2,
                   "dq_ip": nrz(time, sent, START + moved - DELAY, 0.33, VDD),
                   "ivdd": np.full(time.size, -2e-3), "ivddq": np.full(time.size, -3e-3)})
    return result


def sent():
    return prbs.prbs7(300)


class Corner:
    vdd = VDD
    vddq = VDDQ
    name = "tt"


# ---------------------------------------------------------------- the burst's rows

def test_burst_rows_are_the_logics():
    data = prbs.prbs7(16)
    rows, strobe, resets = write_lane.burst(data, 6)
    reset = write_lane.RESET_WORDS
    assert write_lane.LEAD == 1 and write_lane.PREAMBLE == 1
    assert rows.shape == (reset + 6, 8)
    # reset, lead-in and preamble parked high, then the two data words TD0 first, then parked again
    assert np.all(rows[:reset + 2] == 1)
    assert np.array_equal(rows[reset + 2:reset + 4].reshape(-1), data)
    assert np.all(rows[reset + 4:] == 1)
    # the lead-in released with TS low; TS high over preamble, data and postamble; in reset before and after
    assert strobe == [0] * reset + [0, 1, 1, 1, 1, 0]
    assert resets == [1] * reset + [0, 0, 0, 0, 0, 1]


def test_a_burst_that_does_not_fit_fails():
    with pytest.raises(BenchError, match="can't hold"):
        write_lane.burst(prbs.prbs7(24), 4)
    with pytest.raises(BenchError, match="whole words"):
        write_lane.burst(prbs.prbs7(20), 6)


# ---------------------------------------------------------------- the DRAM's crossings and decisions

def test_strobe_crossings_start_at_the_preamble_and_the_data_after_it():
    """Before write mode both pads sit at the same level; the DRAM counts the preamble's 8, runt included."""
    lane = table()
    found = write_lane.strobe_crossings(lane)
    assert found[0] == pytest.approx(START - 7.5 * UNIT, abs=0.1e-12)
    instants = write_lane.data_instants(found, 300, lane["time"][-1])
    assert instants[0] == pytest.approx(START + 0.5 * UNIT, abs=0.1e-12)
    assert np.allclose(np.diff(instants), UNIT, atol=0.1e-12)


def test_a_strobe_parked_high_counts_the_same():
    lane = table()
    lane["dqs_t"], lane["dqs_c"] = lane["dqs_c"], lane["dqs_t"]
    instants = write_lane.data_instants(write_lane.strobe_crossings(lane), 300, lane["time"][-1])
    assert instants[0] == pytest.approx(START + 0.5 * UNIT, abs=0.1e-12)


def test_a_strobe_never_driven_fails():
    lane = table()
    lane["dqs_c"] = lane["dqs_t"]
    with pytest.raises(BenchError, match="never driven"):
        write_lane.strobe_crossings(lane)


def test_a_strobe_that_skips_a_crossing_in_the_data_fails():
    broken = table()
    time = broken["time"]
    hold = (time > START + 20 * UNIT) & (time < START + 22 * UNIT)
    broken["dqs_t"] = np.where(hold, VDDQ, broken["dqs_t"])
    with pytest.raises(BenchError, match="not one UI"):
        write_lane.judge(broken, Corner, sent())


def test_too_few_crossings_for_the_burst_fail():
    lane = table()
    with pytest.raises(BenchError, match="not 8 of preamble and 320 of data"):
        write_lane.judge(lane, Corner, prbs.prbs7(320))


@pytest.mark.parametrize("moved, ui", [(0.0, 0), (UNIT, 1), (-UNIT, -1)])
def test_data_moved_by_a_ui_against_the_strobe_counts_errors(moved, ui):
    """The DRAM takes the bits at fixed crossings: DQ one UI late gives it each bit's predecessor (the first the
    parked 1), one UI early its successor; the judge then fails with the count, since the eye folded on the sent
    bits opens only at the fold's ends."""
    bits = sent()
    lane = table(moved=moved)
    instants = write_lane.data_instants(write_lane.strobe_crossings(lane), bits.size, lane["time"][-1])
    errors = write_lane.errors_at(write_lane.decisions(lane, instants, VDDQ), bits)
    seen = np.r_[np.ones(1, dtype=int), bits, np.ones(PREAMBLE, dtype=int)][1 - ui:1 - ui + bits.size]
    assert errors == np.count_nonzero(seen != bits)
    if ui:
        assert errors > 100
        with pytest.raises(BenchError, match=f"{errors} of 300 bits in error"):
            write_lane.judge(lane, Corner, bits)
    else:
        assert errors == 0
        assert write_lane.judge(lane, Corner, bits)[0]["prbs_errors"] == 0


def test_a_preamble_crossing_that_is_missed_slips_the_dram():
    """A preamble pulse that does not cross loses two crossings: the DRAM takes each bit two crossings late."""
    lane = table()
    difference = lane["dqs_t"] - lane["dqs_c"]
    time = lane["time"]
    begin = START - PREAMBLE * UNIT + UNIT / 2
    runt = (time > begin - UNIT / 4) & (time < begin + 1.25 * UNIT)
    difference = np.where(runt, np.minimum(difference, -0.01), difference)
    lane["dqs_t"], lane["dqs_c"] = VDDQ * 0.75 + difference / 2, VDDQ * 0.75 - difference / 2
    bits = sent()
    figures, *_ = write_lane.judge(lane, Corner, bits)
    seen = np.r_[bits, np.ones(PREAMBLE, dtype=int)][2:2 + bits.size]
    assert figures["prbs_errors"] == np.count_nonzero(seen != bits) > 100


def test_decisions_find_a_wrong_bit():
    lane = table()
    time = lane["time"]
    flipped = (time > START + 100 * UNIT) & (time < START + 101 * UNIT)
    lane["dq"] = np.where(flipped, 1.5 * VDDQ - lane["dq"], lane["dq"])
    figures, *_ = write_lane.judge(lane, Corner, sent())
    assert figures["prbs_errors"] == 1


@pytest.mark.parametrize("level, decided", [(0.70, 0), (0.80, 1), (0.55, 0)])
def test_decisions_against_three_quarters_of_vddq(level, decided):
    """0.70 and 0.55 VDDQ (0.42 and 0.33 V) are 0s against 0.75 VDDQ (0.45 V) but 1s against half VDDQ (0.30 V);
    0.80 VDDQ (0.48 V) is a 1, but a 0 against 0.75 VDD (0.525 V)."""
    time = np.linspace(0, 1e-9, 11)
    lane = {"time": time, "dq": np.full(time.size, level * VDDQ)}
    assert write_lane.decisions(lane, np.array([0.5e-9]), VDDQ)[0] == decided


def test_every_sent_bit_is_compared_in_order():
    bits = sent()
    figures, instants, compared, _ = write_lane.judge(table(), Corner, bits)
    assert np.array_equal(compared, bits)
    assert instants.size == figures["prbs_bits"] == 300


def test_too_few_bits_fail():
    with pytest.raises(BenchError, match="fewer than 254"):
        write_lane.judge(table(prbs.prbs7(250)), Corner, prbs.prbs7(250))


def test_a_missing_column_fails():
    lane = table()
    del lane["dqs_c"]
    with pytest.raises(BenchError, match="no column dqs_c"):
        write_lane.judge(lane, Corner, sent())


# ---------------------------------------------------------------- the eye

@pytest.mark.parametrize("shift", [6e-12, -6e-12])
def test_the_strobe_offset_from_a_known_eye_centre(shift):
    figures, instants, bits, one = write_lane.judge(table(shift=shift), Corner, sent())
    assert figures["prbs_errors"] == 0
    assert figures["dqs_offset_signed_ps"] == pytest.approx(shift * 1e12, abs=0.2)
    assert figures["dqs_offset_ps"] == pytest.approx(abs(shift) * 1e12, abs=0.2)
    # a trapezoid NRZ between VDDQ/2 and VDDQ: 300 mV about 0.75 VDDQ, its edges through it at the bit boundaries
    assert figures["eye_height_mv"] == pytest.approx(300, abs=1)
    assert figures["eye_height_at_strobe_mv"] == pytest.approx(300, abs=1)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    # steady currents: 2 mA from VDD and 3 mA from VDDQ for a UI each bit
    assert figures["energy_pj_per_bit"] == pytest.approx(VDD * 2e-3 * UNIT * 1e12, rel=1e-4)
    assert figures["vddq_energy_pj_per_bit"] == pytest.approx(VDDQ * 3e-3 * UNIT * 1e12, rel=1e-4)
    assert figures["pad_delay_ps"] == pytest.approx(DELAY * 1e12, abs=1)


def test_a_strobe_on_the_data_edges_is_half_a_ui_off():
    """1 ps before the bit boundary a changing bit is a tenth of the way through its 20 ps edge: 15 mV of its
    150, so 30 mV at the strobe, while the centre keeps 300."""
    figures, *_ = write_lane.judge(table(shift=UNIT / 2 - 1e-12), Corner, sent())
    assert figures["dqs_offset_ps"] == pytest.approx(UNIT / 2 * 1e12 - 1, abs=0.2)
    assert figures["eye_height_mv"] == pytest.approx(300, abs=1)
    assert figures["eye_height_at_strobe_mv"] == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("low, high", [(0.6, 1.0), (0.5, 0.9)])
def test_unequal_eye_sides_take_the_worse(low, high):
    """About 0.75 VDDQ the sides are 0.15 and 0.25 VDDQ, in either order: the height is twice the smaller,
    0.3 VDDQ = 180 mV (half VDDQ or 0.75 VDD would give other heights, or a closed eye)."""
    figures, *_ = write_lane.judge(table(shift=6e-12, low=low, high=high), Corner, sent())
    assert figures["prbs_errors"] == 0
    assert figures["eye_height_mv"] == pytest.approx(180, abs=1)
    assert figures["eye_height_at_strobe_mv"] == pytest.approx(180, abs=1)


def test_a_dip_at_the_strobe_lowers_the_height_there_alone():
    """A 100 mV dip towards the threshold on one one-bit, flat for 1 ps either side of its crossing (6 ps after
    the eye centre): the height at the strobe falls from 300 to 2 * (150 - 100) mV, the centre's stays."""
    bits = sent()
    lane = table(shift=6e-12)
    bit = int(np.flatnonzero(bits[150:] == 1)[0]) + 150
    crossing = START + (bit + 0.5) * UNIT + 6e-12
    distance = np.abs(lane["time"] - crossing)
    lane["dq"] = lane["dq"] - 0.1 * np.clip(2 - distance / 1e-12, 0, 1)
    figures, *_ = write_lane.judge(lane, Corner, bits)
    assert figures["eye_height_mv"] == pytest.approx(300, abs=1)
    assert figures["eye_height_at_strobe_mv"] == pytest.approx(100, abs=0.5)
    assert figures["prbs_errors"] == 0


def test_a_closed_eye_has_no_strobe_offset():
    lane = table()
    instants = write_lane.data_instants(write_lane.strobe_crossings(lane), 300, lane["time"][-1])
    # folded on bits eleven places off the ones on the pad: half of them disagree
    one = write_lane.dram_eye(lane["time"], lane["dq"], instants, prbs.prbs7(400)[11:311], VDDQ)
    assert one.width == 0 and one.height < 0
    with pytest.raises(BenchError, match="closed"):
        write_lane.strobe_offset(one)


# ---------------------------------------------------------------- energy and delay

def test_energy_per_bit_of_ramped_currents():
    """Currents that rise with time, so that a window moved by 8 UI (5 % here) or a supply swapped is caught:
    VDD's window is the compared UIs moved back by the pads' delay, VDDQ's the compared UIs."""
    lane = table()
    time = lane["time"]
    lane["ivdd"], lane["ivddq"] = -2e-3 * time / 1e-9, -3e-3 * (time / 1e-9) ** 2
    instants = write_lane.data_instants(write_lane.strobe_crossings(lane), 300, time[-1])
    ip, dram = write_lane.energies(lane, instants, DELAY, VDD, VDDQ)
    start, stop = START, START + 300 * UNIT
    expected_ip = VDD * 2e-3 / 1e-9 * ((stop - DELAY) ** 2 - (start - DELAY) ** 2) / 2 / 300
    expected_dram = VDDQ * 3e-3 / 1e-18 * (stop ** 3 - start ** 3) / 3 / 300
    assert ip == pytest.approx(expected_ip * 1e12, rel=1e-4)
    assert dram == pytest.approx(expected_dram * 1e12, rel=1e-4)
    moved = VDD * 2e-3 / 1e-9 * ((stop - DELAY + 8 * UNIT) ** 2 - (start - DELAY + 8 * UNIT) ** 2) / 2 / 300
    assert abs(moved / expected_ip - 1) > 0.03


def test_pad_delay_of_a_shifted_copy():
    lane = table()
    assert write_lane.pad_delay(lane, VDD, VDDQ, START - 2 * UNIT) == pytest.approx(DELAY, abs=1e-12)


# ---------------------------------------------------------------- values that are not numbers

@pytest.mark.parametrize("column", ["time"] + write_lane.COLUMNS)
def test_a_nan_in_any_column_fails_the_judge(column):
    lane = table()
    lane[column] = lane[column].copy()
    lane[column][lane["time"].size // 2] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        write_lane.judge(lane, Corner, sent())


def nan_in(column):
    lane = table()
    lane[column] = lane[column].copy()
    lane[column][lane["time"].size // 2] = np.nan
    return lane


@pytest.mark.parametrize("column", ["time", "dqs_t", "dqs_c"])
def test_a_nan_fails_the_crossings(column):
    with pytest.raises(BenchError, match="not finite"):
        write_lane.strobe_crossings(nan_in(column))


@pytest.mark.parametrize("column", ["time", "dq"])
def test_a_nan_fails_the_decisions_and_the_eye(column):
    lane = table()
    instants = write_lane.data_instants(write_lane.strobe_crossings(lane), 300, lane["time"][-1])
    broken = nan_in(column)
    with pytest.raises(BenchError, match="not finite"):
        write_lane.decisions(broken, instants, VDDQ)
    with pytest.raises(BenchError, match="not finite"):
        write_lane.dram_eye(broken["time"], broken["dq"], instants, sent(), VDDQ)
    with pytest.raises(BenchError, match="not finite"):
        eye.measure(broken["time"], broken["dq"], instants, sent(), UNIT)
    with pytest.raises(BenchError, match="not finite"):
        write_lane.decisions(lane, np.r_[instants[:-1], np.nan], VDDQ)


@pytest.mark.parametrize("column", ["time", "dq", "dq_ip"])
def test_a_nan_fails_the_pad_delay(column):
    with pytest.raises(BenchError, match="not finite"):
        write_lane.pad_delay(nan_in(column), VDD, VDDQ, START - 2 * UNIT)


@pytest.mark.parametrize("column", ["time", "ivdd", "ivddq"])
def test_a_nan_fails_the_energy(column):
    lane = table()
    instants = write_lane.data_instants(write_lane.strobe_crossings(lane), 300, lane["time"][-1])
    broken = nan_in(column)
    with pytest.raises(BenchError, match="not finite"):
        write_lane.energies(broken, instants, DELAY, VDD, VDDQ)
    with pytest.raises(BenchError, match="not finite"):
        eye.energy_per_bit(broken["time"], -broken[column if column != "time" else "ivdd"], VDD, START,
                           START + 100 * UNIT, 100)


def test_instances_are_counted_through_the_levels():
    text = """
.subckt leaf a b
N1 a b b b nmos_lvt nfin=2 l=20n
N2 a b b b pmos_lvt nfin=2 l=20n
R1 a b 1k
.ends
.subckt middle a b
X1 a b leaf
X2 a b leaf wl=1f
N3 a a b b nmos_lvt nfin=1 l=20n
.ends
.subckt top a b
Xm a b middle
.ends
"""
    assert write_lane.instances(text, ["top", "leaf"]) == 7
    with pytest.raises(BenchError, match="no .subckt"):
        write_lane.instances(text, ["nowhere"])
